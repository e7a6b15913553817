"""The loop model's public names in one place, for benches and tests that read them from here."""

from .bandwidth import (DITHER_CYCLES, TRACK_DEC, TRACK_SETTLE_CYCLES, TRACK_SHIFT, Drift, dither_ui,
                        group_gain, loop_gain, skip_dither_ui, skip_loop_gain, skip_track_bw_mhz,
                        track_bw_direct_mhz, track_bw_mhz, track_drift, track_response)
from .common import FREF, LOCK_CYCLES, N_DIV, ModelError
from .detector import TRIM_MID, Detector
from .fit import DETECTOR_KEYS, PARAM_KEYS, WAKE_KEYS, Model, WakeCourse
from .jw_track import FRAC_BITS, JwLoopTop, JwTrack
from .prc import PRC_POINTS, FittedPrc, SinePrc, TablePrc, adler_cycles, phase_map_cycles
from .relock import (RELOCK_SPAN_DEG, RELOCK_STEP_DEG, RELOCK_TAIL_CYCLES, SETTLE_TOL_S, Relock,
                     relock_cycles, wake_injections, relock_from_wake_ns, relock_ns, relock_sweep)
from .settle import Settled, loop_figures, settle
from .step import (FREQ_STEP_CYCLES, PHASE_STEP_CYCLES, freq_step_err_pct, freq_step_shift_ui,
                   phase_step_err_pct, step_trace)
from .sweep import PHASE_TOL_UI, sweep
from .tuning import Tuning, sampler
from .window import (CLASS_I, CLASS_S, SKIP_PERIOD, SKIPPED, Run, SkipRun, Stage, class_lock, lock, run,
                     settle_vote, skip_run)
