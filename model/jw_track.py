"""Twin of rtl/jw_track.sv and of the loop bench's top around it."""

from .common import _int

FRAC_BITS = 6                            # jw_track's FRAC_W


class JwTrack:
    """Bit-exact twin of rtl/jw_track.sv. negedge() is one falling edge of clk with rst_n high."""

    def __init__(self, reset_band=0, reset_fine=0, band_w=5, fine_w=11, frac_w=6, sh_w=3,
                 dec_w=4, bal_w=8):
        self.band_w, self.fine_w, self.frac_w = band_w, fine_w, frac_w
        self.sh_w, self.dec_w, self.bal_w = sh_w, dec_w, bal_w
        self.acc_max = 2 ** (fine_w + frac_w) - 1
        self.half = 1 << (frac_w - 1)
        self.bal_max, self.bal_min = 2 ** (bal_w - 1) - 1, -2 ** (bal_w - 1)
        self.reset_band = _int("reset_band", reset_band, 0, 2**band_w - 1)
        self.reset_fine = _int("reset_fine", reset_fine, 0, 2**fine_w - 1)
        self.reset()

    def reset(self):
        """rst_n low: the flops take their reset values."""
        self.acc = (self.reset_fine << self.frac_w) | self.half
        self.band_q = self.reset_band
        self.dec_cnt = 0
        self.dec_sum = 0
        self.last_vote = 0
        self.upd = 0
        self.vote_bal = 0

    @property
    def fine(self):
        return self.acc >> self.frac_w

    @property
    def band(self):
        return self.band_q

    @property
    def fine_rail(self):
        return int(self.fine in (0, 2**self.fine_w - 1))

    def negedge(self, bb_late, gear=0, en=1, load=0, preset_band=0, preset_fine=0,
                shift_acq=0, shift_trk=4, dec=0):
        bb_late = _int("bb_late", bb_late, 0, 1)
        gear = _int("gear", gear, 0, 1)
        en = _int("en", en, 0, 1)
        load = _int("load", load, 0, 1)
        preset_band = _int("preset_band", preset_band, 0, 2**self.band_w - 1)
        preset_fine = _int("preset_fine", preset_fine, 0, 2**self.fine_w - 1)
        shift_acq = _int("shift_acq", shift_acq, 0, 2**self.sh_w - 1)
        shift_trk = _int("shift_trk", shift_trk, 0, 2**self.sh_w - 1)
        dec = _int("dec", dec, 0, 2**self.dec_w - 1)

        # one vote and the decimated decision (v = -1 when late); the acquisition gear takes every vote
        vote = -1 if bb_late else 1
        sum_now = self.dec_sum + vote
        dec_done = not gear or self.dec_cnt >= dec
        # step of the active gear, 2^(FRAC_W - k), k clamped to FRAC_W
        k = min(shift_trk if gear else shift_acq, self.frac_w)
        step = 1 << (self.frac_w - k)
        # saturating accumulator
        if not dec_done or sum_now == 0:
            acc_next = self.acc
        elif sum_now > 0:
            acc_next = min(self.acc + step, self.acc_max)
        else:
            acc_next = 0 if self.acc < step else self.acc - step
        # vote balance, late = +1, saturating
        if bb_late:
            bal_next = min(self.vote_bal + 1, self.bal_max)
        else:
            bal_next = max(self.vote_bal - 1, self.bal_min)

        if load:
            self.acc = (preset_fine << self.frac_w) | self.half
            self.band_q = preset_band
            self.dec_cnt, self.dec_sum, self.upd, self.vote_bal = 0, 0, 0, 0
        elif en:
            self.acc = acc_next
            self.dec_cnt = 0 if dec_done else self.dec_cnt + 1
            self.dec_sum = 0 if dec_done else sum_now
            self.last_vote = bb_late
            self.upd = int(dec_done)
            self.vote_bal = bal_next
        else:
            self.upd = 0
        return self.outputs()

    def outputs(self):
        return dict(band=self.band, fine=self.fine, fine_rail=self.fine_rail,
                    last_vote=self.last_vote, upd=self.upd, vote_bal=self.vote_bal)


class JwLoopTop:
    """Twin of benches/tb/jw_loop_top.sv: reset until the second rising edge, then one vote a
    falling edge, acquisition gear for votes n < acq_cycles. cycle() is one reference cycle."""

    def __init__(self, preset_band, preset_fine, acq_cycles, shift_acq=0, shift_trk=4, dec_m=1):
        self.preset_band = _int("preset_band", preset_band, 0, 31)
        self.preset_fine = _int("preset_fine", preset_fine, 0, 2047)
        self.acq_cycles = _int("acq_cycles", acq_cycles, 0, 2**16 - 1)
        self.shift_acq = _int("shift_acq", shift_acq, 0, 7)
        self.shift_trk = _int("shift_trk", shift_trk, 0, 7)
        self.dec = _int("dec_m", dec_m, 1, 16) - 1
        self.track = JwTrack(reset_band=preset_band, reset_fine=preset_fine)
        self.n_rise = 0
        self.rst_n = 0
        self.n_vote = 0

    def cycle(self, bb_late):
        """Rising edge, then the falling edge with the sampler's bb_late. Returns the JWTRACE row
        of the edge (vote, band, fine, gear) or None while reset holds (codes at the presets)."""
        # rising edge: both assignments are non-blocking, so each reads the old n_rise
        release = self.n_rise == 1
        if self.n_rise != 2:
            self.n_rise += 1
        if release:
            self.rst_n = 1
        if not self.rst_n:
            return None
        # falling edge: the gear is read from the old n_vote
        gear = int(self.n_vote >= self.acq_cycles)
        self.track.negedge(bb_late, gear=gear, shift_acq=self.shift_acq,
                           shift_trk=self.shift_trk, dec=self.dec)
        if self.n_vote != 2**16 - 1:
            self.n_vote += 1
        return dict(vote=self.track.last_vote, band=self.track.band, fine=self.track.fine,
                    gear=gear)

    @property
    def fine(self):
        return self.track.fine if self.rst_n else self.preset_fine
