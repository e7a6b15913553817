"""Bit-exact twin of rtl/jw_track.sv (the skip-referenced tracking filter) and of its bench top."""

from __future__ import annotations

from .common import ModelError


class TrackError(ModelError):
    """A parameter or input the filter cannot take."""


def _int(name, value, lo, hi):
    if isinstance(value, bool) or not hasattr(value, "__index__"):
        raise TrackError(f"{name} must be an integer, got {value!r}")
    value = int(value)
    if not lo <= value <= hi:
        raise TrackError(f"{name} = {value} is outside {lo}..{hi}")
    return value


def _bit(name, value):
    return _int(name, value, 0, 1)


class Track:
    """rtl/jw_track.sv. negedge() is one falling edge of clk with rst_n high; reset() is rst_n low.

    The properties band, fine, trim and inj_en are the codes leaving the logic after the edge (for
    the next window); cls is the class of the decision the edge just took: 'S', 'I' or None.
    """

    def __init__(self, k=8, band_w=5, fine_w=11, trim_w=8, frac_w=6, sh_w=3, dec_w=4, bal_w=8,
                 reset_band=0, reset_fine=0, reset_trim=None, reset_skip=0, reset_ofs_acq=None,
                 reset_inj=0, hop_margin=32):
        self.k = _int("k", k, 0, 2**16)
        if self.k < 3:
            raise TrackError(f"k = {k}: the skip pattern needs k >= 3 (never two skips in a row, "
                             "and a class I decision in every period)")
        self.band_w, self.fine_w, self.trim_w = band_w, fine_w, trim_w
        self.frac_w, self.sh_w, self.dec_w, self.bal_w = frac_w, sh_w, dec_w, bal_w
        self.skip_w = (self.k - 1).bit_length()           # $clog2(K)
        self.acq_w = (trim_w - 1).bit_length()            # $clog2(TRIM_W)
        self.acc_max = 2 ** (fine_w + frac_w) - 1
        self.trim_max = 2**trim_w - 1
        self.half = 1 << (frac_w - 1)
        self.skip_end = (self.k - 1) % 2**self.skip_w
        self.bal_max, self.bal_min = 2 ** (bal_w - 1) - 1, -2 ** (bal_w - 1)
        self.reset_band = _int("reset_band", reset_band, 0, 2**band_w - 1)
        self.reset_fine = _int("reset_fine", reset_fine, 0, 2**fine_w - 1)
        self.reset_trim = _int("reset_trim", 1 << (trim_w - 1) if reset_trim is None else reset_trim,
                               0, self.trim_max)
        self.reset_skip = _int("reset_skip", reset_skip, 0, 2**self.skip_w - 1)
        self.reset_ofs_acq = _int("reset_ofs_acq", trim_w - 1 if reset_ofs_acq is None
                                  else reset_ofs_acq, 0, 2**self.acq_w - 1)
        self.reset_inj = _bit("reset_inj", reset_inj)
        self.hop_margin = _int("hop_margin", hop_margin, 0, 2**fine_w)
        self.reset()

    def reset(self):
        self.acc = (self.reset_fine << self.frac_w) | self.half
        self.band_q = self.reset_band
        self.trim_q = self.reset_trim
        self.inj_q = self.reset_inj
        self.skip_cnt = self.reset_skip
        self.skip_cur = 0
        self.skip_prev = 0
        self.dec_cnt = 0
        self.dec_sum = 0
        self.ofs_sum = 0
        self.ofs_left = self.reset_ofs_acq
        self.last_late = 0
        self.last_s = 0
        self.last_i = 0
        self.upd = 0
        self.bal_s = 0
        self.bal_i = 0
        self.hopped = 0

    @property
    def band(self):
        return self.band_q

    @property
    def fine(self):
        return self.acc >> self.frac_w

    @property
    def trim(self):
        return self.trim_q

    @property
    def inj_en(self):
        return self.inj_q

    @property
    def cls(self):
        return "S" if self.last_s else "I" if self.last_i else None

    @property
    def fine_rail(self):
        return int(self.fine in (0, 2**self.fine_w - 1))

    @property
    def ofs_search(self):
        return int(self.ofs_left != 0)

    def negedge(self, bb_late, inj_on=1, trk_en=1, ofs_en=1, gear=0, load=0, preset_band=0,
                preset_fine=0, preset_trim=128, preset_skip=0, cfg_shift_acq=0, cfg_shift_trk=4,
                cfg_dec=0, cfg_ofs_acq=7, cfg_skip_end=None, hop_en=0, hop_step=0):
        bb_late = _bit("bb_late", bb_late)
        inj_on = _bit("inj_on", inj_on)
        trk_en = _bit("trk_en", trk_en)
        ofs_en = _bit("ofs_en", ofs_en)
        gear = _bit("gear", gear)
        load = _bit("load", load)
        preset_band = _int("preset_band", preset_band, 0, 2**self.band_w - 1)
        preset_fine = _int("preset_fine", preset_fine, 0, 2**self.fine_w - 1)
        preset_trim = _int("preset_trim", preset_trim, 0, self.trim_max)
        preset_skip = _int("preset_skip", preset_skip, 0, 2**self.skip_w - 1)
        cfg_shift_acq = _int("cfg_shift_acq", cfg_shift_acq, 0, 2**self.sh_w - 1)
        cfg_shift_trk = _int("cfg_shift_trk", cfg_shift_trk, 0, 2**self.sh_w - 1)
        cfg_dec = _int("cfg_dec", cfg_dec, 0, 2**self.dec_w - 1)
        cfg_ofs_acq = _int("cfg_ofs_acq", cfg_ofs_acq, 0, 2**self.acq_w - 1)
        skip_end = _int("cfg_skip_end", self.skip_end if cfg_skip_end is None else cfg_skip_end,
                        0, 2**self.skip_w - 1)
        hop_en = _bit("hop_en", hop_en)
        hop_step = _int("hop_step", hop_step, 0, 2**self.fine_w - 1)

        # skip pattern and decision class
        active = trk_en or ofs_en
        skip_next = int(not load and active and self.skip_cnt >= skip_end)
        is_s = not self.skip_cur and self.skip_prev
        is_i = not self.skip_cur and not self.skip_prev

        # tracking loop: class S votes, decimated in the tracking gear (late: -1)
        vote = -1 if bb_late else 1
        sum_now = self.dec_sum + vote
        dec_done = not gear or self.dec_cnt >= cfg_dec
        trk_take = trk_en and is_s
        k = min(cfg_shift_trk if gear else cfg_shift_acq, self.frac_w)
        step = 1 << (self.frac_w - k)
        if not dec_done or sum_now == 0:
            acc_next = self.acc
        elif sum_now > 0:
            acc_next = min(self.acc + step, self.acc_max)
        else:
            acc_next = 0 if self.acc < step else self.acc - step

        # offset loop: the period's class I sum (late: +1), applied at the skipped window's edge
        ofs_vote = (1 if bb_late else -1) if is_i else 0
        ofs_total = self.ofs_sum + ofs_vote
        ofs_apply = ofs_en and self.skip_cur
        ofs_step = 1 << (self.ofs_left - 1) if self.ofs_left else 1
        if not ofs_apply or self.ofs_sum == 0:
            trim_next = self.trim_q
        elif self.ofs_sum > 0:
            trim_next = min(self.trim_q + ofs_step, self.trim_max)
        else:
            trim_next = 0 if self.trim_q < ofs_step else self.trim_q - ofs_step
        ofs_acq_cl = min(cfg_ofs_acq, self.trim_w - 1)

        # band hop near a fine rail (the tracking vote of a hop edge is dropped)
        fine, top, margin = self.fine, 2**self.fine_w - 1, self.hop_margin
        near_low = fine < margin and self.band_q != 0 and fine + hop_step + margin <= top
        near_high = (fine + margin > top and self.band_q != 2**self.band_w - 1
                     and fine >= hop_step + margin)
        hop_go = bool(not load and hop_en and trk_en and inj_on and hop_step
                      and (near_low or near_high))

        # class balances
        bal_s_next, bal_i_next = self.bal_s, self.bal_i
        if is_s:
            bal_s_next = (min(self.bal_s + 1, self.bal_max) if bb_late
                          else max(self.bal_s - 1, self.bal_min))
        if is_i:
            bal_i_next = (min(self.bal_i + 1, self.bal_max) if bb_late
                          else max(self.bal_i - 1, self.bal_min))

        # the flops
        skip_cur = self.skip_cur
        self.inj_q = int(inj_on and not skip_next)
        self.skip_cur = skip_next
        self.skip_prev = skip_cur
        self.last_late = bb_late
        self.last_s = int(is_s)
        self.last_i = int(is_i)
        self.hopped = int(hop_go)

        if load:
            self.acc = (preset_fine << self.frac_w) | self.half
            self.band_q = preset_band
            self.trim_q = preset_trim
            self.skip_cnt = preset_skip
            self.dec_cnt, self.dec_sum, self.ofs_sum = 0, 0, 0
            self.ofs_left = ofs_acq_cl
            self.upd, self.bal_s, self.bal_i = 0, 0, 0
            return

        if active:
            self.skip_cnt = 0 if self.skip_cnt >= skip_end else self.skip_cnt + 1

        acc_old = self.acc
        if trk_take:
            self.acc = acc_next
            self.dec_cnt = 0 if dec_done else self.dec_cnt + 1
            self.dec_sum = 0 if dec_done else sum_now
        self.upd = int(trk_take and dec_done)
        if hop_go and near_low:
            self.band_q -= 1
            self.acc = acc_old + (hop_step << self.frac_w)
        elif hop_go:
            self.band_q += 1
            self.acc = acc_old - (hop_step << self.frac_w)

        if ofs_apply:
            self.trim_q = trim_next
            self.ofs_sum = 0
            if self.ofs_left:
                self.ofs_left -= 1
        else:
            self.ofs_sum = ofs_total if ofs_en else 0

        self.bal_s, self.bal_i = bal_s_next, bal_i_next

    def codes(self):
        """The codes leaving the logic: (band, fine, trim, inj_en)."""
        return self.band, self.fine, self.trim, self.inj_en


class LoopTop:
    """benches/tb/jw_loop_top.sv: reset until the second rising edge, then one decision a falling
    edge; the offset loop runs from the release and the tracking loop joins when its search ends,
    in the acquisition gear for its first acq_s class S decisions. cycle() is one reference cycle."""

    def __init__(self, preset_band, preset_fine, acq_s, shift_acq=0, shift_trk=4, dec_m=1,
                 preset_trim=128, skip_phase=0, k=8, ofs_acq=7):
        self.k = _int("k", k, 3, 2**16)
        self.preset_band = _int("preset_band", preset_band, 0, 31)
        self.preset_fine = _int("preset_fine", preset_fine, 0, 2047)
        self.preset_trim = _int("preset_trim", preset_trim, 0, 255)
        self.skip_phase = _int("skip_phase", skip_phase, 0, self.k - 1)
        self.ofs_acq = _int("ofs_acq", ofs_acq, 0, 7)
        self.acq_s = _int("acq_s", acq_s, 0, 2**16 - 1)
        self.shift_acq = _int("shift_acq", shift_acq, 0, 7)
        self.shift_trk = _int("shift_trk", shift_trk, 0, 7)
        self.dec = _int("dec_m", dec_m, 1, 16) - 1
        self.track = Track(k=self.k, reset_band=self.preset_band, reset_fine=self.preset_fine,
                           reset_trim=self.preset_trim, reset_skip=self.skip_phase,
                           reset_ofs_acq=self.ofs_acq, reset_inj=1)
        self.n_rise = 0
        self.rst_n = 0
        self.n_s = 0
        self.trk_used = 0

    def cycle(self, bb_late):
        """Rising edge, then the falling edge with the sampler's bb_late. Returns the JWTRACE row
        of the edge (vote, cls, band, fine, trim, inj, gear) or None while reset holds."""
        # rising edge: both assignments are non-blocking, so each reads the old n_rise
        release = self.n_rise == 1
        if self.n_rise != 2:
            self.n_rise += 1
        if release:
            self.rst_n = 1
        if not self.rst_n:
            return None

        # falling edge: every non-blocking assignment reads the values before it
        trk_en = 1 - self.track.ofs_search
        gear = int(self.n_s >= self.acq_s)
        count = self.trk_used and self.track.last_s and self.n_s != 2**16 - 1
        self.track.negedge(bb_late, inj_on=1, trk_en=trk_en, ofs_en=1, gear=gear, load=0,
                           preset_band=self.preset_band, preset_fine=self.preset_fine,
                           preset_trim=self.preset_trim, preset_skip=self.skip_phase,
                           cfg_shift_acq=self.shift_acq, cfg_shift_trk=self.shift_trk,
                           cfg_dec=self.dec, cfg_ofs_acq=self.ofs_acq)
        self.trk_used = trk_en
        if count:
            self.n_s += 1
        return dict(vote=self.track.last_late, cls=self.track.cls or "-", band=self.band,
                    fine=self.fine, trim=self.trim, inj=self.inj_en, gear=gear)

    @property
    def band(self):
        return self.track.band if self.rst_n else self.preset_band

    @property
    def fine(self):
        return self.track.fine if self.rst_n else self.preset_fine

    @property
    def trim(self):
        return self.track.trim if self.rst_n else self.preset_trim

    @property
    def inj_en(self):
        return self.track.inj_en if self.rst_n else 1
