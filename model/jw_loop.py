"""The loop model's public names in one place, for benches and tests that read them from here."""

from .bandwidth import (FRAC_BITS, group_gain, skip_dither_ui, skip_loop_gain, skip_track_bw_mhz)
from .common import (FREF, LOCK_CYCLES, LOCK_DELAY_SPAN_PS, LOCK_FINE_LSB, N_DIV, ModelError,
                     NotSettled)
from .detector import TRIM_MID, Detector
from .fit import DETECTOR_KEYS, PARAM_KEYS, WAKE_KEYS, Model, WakeCourse
from .prc import PRC_POINTS, FittedPrc, SinePrc, TablePrc, adler_cycles, phase_map_cycles
from .relock import (RELOCK_SPAN_DEG, RELOCK_STEP_DEG, RELOCK_TAIL_CYCLES, SETTLE_TOL_S, Relock,
                     relock_cycles, wake_injections, relock_from_wake_ns, relock_ns, relock_sweep)
from .settle import Judged, Settled, held, judge, settle
from .step import (FREQ_STEP_CYCLES, PHASE_STEP_CYCLES, freq_step_err_pct, freq_step_shift_ui,
                   phase_step_err_pct, step_trace)
from .track import LoopTop, Track, TrackError
from .tuning import Tuning, sampler
from .window import (CLASS_I, CLASS_S, RESET, SKIP_PERIOD, SKIPPED, SkipRun, Stage, class_lock,
                     logic_run, settle_vote, skip_run)
