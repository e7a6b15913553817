"""jw_ctrl around the edge-by-edge model: the reference clock, the ring's divider edges and the
sampler's decisions, the register bus and the checks every case shares."""

import heapq
import json
import os

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.ring import Ring, RingParams

T_REF_PS = 4000
HALF_PS = T_REF_PS // 2
BB_DELAY_PS = 200        # the sampler's decision after the window

CTRL, CFG0, CFG1, BAND, FINE, STATUS, COUNT = range(7)
ST_LOCKED, ST_CLK_VALID, ST_CAL_DONE, ST_CAL_FAIL, ST_LOL, ST_STBY_ACK, ST_FINE_RAIL, ST_CFG_ERR = range(8)

# sequencer states (jw_seq's enum)
S_IDLE, S_SETTLE, S_BAND, S_FINE, S_CHECK, S_TRACK, S_LOCK, S_FAIL, S_SLEEP, S_WAKE = range(10)

# out_en must stay high at least one lock window once it rises, unless standby takes it down
MIN_ENABLE_CYCLES = 64
# with out_en high the model's ring sits this close to its stable phase; a ring pushed out of lock
# is caught by two bad lock windows, so out_en may stay on an unpulled ring this long
PULLED_UI = 0.25
LOSS_LATENCY_CYCLES = 3 * 64


class CaseFailure(AssertionError):
    pass


def ctrl_word(enable=1, standby=0, auto_recal=1, n=16):
    return (n << 8) | (auto_recal << 2) | (standby << 1) | enable


def record(name, value):
    """A figure the logic bench prints, kept in the file it names."""
    path = os.environ.get("JEWIL_LOGIC_FIGURES")
    if not path:
        return
    figures = {}
    if os.path.exists(path):
        with open(path) as f:
            figures = json.load(f)
    figures[name] = value
    with open(path, "w") as f:
        json.dump(figures, f)


class Env:
    """The DUT with the model's ring at one corner, driven one reference window at a time."""

    def __init__(self, dut, corner="tt", n=16, seed=1, noise_ps=None):
        self.dut = dut
        # the blocks bench hands its own fitted corner over in a file of the same form
        ring_file = os.environ.get("JEWIL_RING_FILE")
        if ring_file:
            corner = os.environ.get("JEWIL_RING_CORNER", corner)
            self.params = RingParams.load(corner, ring_file)
        else:
            self.params = RingParams.load(corner)
        kwargs = {} if noise_ps is None else {"noise_ps": noise_ps}
        self.seed = seed
        self.ring = Ring(self.params, n, seed=seed, **kwargs)
        self.cycle = 0
        self.events = []
        self.order = 0
        self.hooks = []
        self.wake_error_ui = 0.0
        self.div_rst_was = 1
        self.stopped = False
        self.errors = []
        self.out_en_was = 0
        self.out_en_since = 0
        self.out_en_rises = 0
        self.claims = 0
        self.standby_req = 0
        self.checking = True
        self.unpulled = 0

    # ---- checks

    def fail(self, what):
        self.errors.append(f"cycle {self.cycle}: {what}")
        self.dut._log.error(f"cycle {self.cycle}: {what}")

    def check(self, ok, what):
        if not ok:
            self.fail(what)

    def verdict(self):
        if self.errors:
            raise CaseFailure(f"{len(self.errors)} check(s) failed, first: {self.errors[0]}")

    def state(self):
        return int(self.dut.u_seq.state.value)

    def _monitor(self, codes):
        """Every cycle: the output enable's sequence and the ring it enables."""
        out_en = codes["out_en"]
        if out_en and not self.out_en_was:
            self.out_en_rises += 1
            self.out_en_since = self.cycle
        if not out_en and self.out_en_was:
            high = self.cycle - self.out_en_since
            self.check(high >= MIN_ENABLE_CYCLES or self.standby_req,
                       f"out_en high for {high} cycles only (a runt enable)")
        self.out_en_was = out_en
        if not self.checking or not out_en:
            return
        self.check(self.state() == S_LOCK and int(self.dut.u_lock.locked.value) == 1,
                   "out_en without the lock state and a lock claim")
        self.check(not codes["stop"] and not codes["arm"] and not codes["div_rst"],
                   "out_en with STOP, ARM or the divider's reset")
        ring = self.ring
        error = abs(((ring.phi - ring.prc.zero) + 0.5) % 1.0 - 0.5)
        pulled = ring.running and ring.harmonic is None and error < PULLED_UI
        self.unpulled = 0 if pulled else self.unpulled + 1
        self.check(self.unpulled != LOSS_LATENCY_CYCLES,
                   f"out_en on an unpulled ring for {LOSS_LATENCY_CYCLES} cycles")

    # ---- bus

    async def write(self, addr, data):
        """One write on the bus, held over one rising edge of clk_ref."""
        if addr == CTRL:
            self.standby_req = (data >> 1) & 1
        await self.cycles(1, at=1000)
        self.dut.bus_sel.value = 1
        self.dut.bus_we.value = 1
        self.dut.bus_addr.value = addr
        self.dut.bus_wdata.value = data
        await self.cycles(1, at=1000)
        self.dut.bus_sel.value = 0
        self.dut.bus_we.value = 0

    async def read(self, addr):
        await self.cycles(1, at=1000)
        self.dut.bus_addr.value = addr
        await Timer(10, unit="ps")
        return int(self.dut.bus_rdata.value)

    async def status(self, bit):
        return (await self.read(STATUS) >> bit) & 1

    # ---- time

    async def cycles(self, n, at=0):
        """Run n reference windows; with at > 0, stop that many ps after the last one's rising
        edge, else just before the next rising edge."""
        target = self.t0 + (self.cycle + n - (1 if at > 0 else 0)) * T_REF_PS + at
        await self._run_to(target)

    async def until(self, predicate, limit, what):
        """Run until predicate() holds, checked once a window; a case failure after limit windows."""
        for _ in range(limit):
            if predicate():
                return self.cycle
            await self.cycles(1, at=HALF_PS + 10)
        self.fail(f"{what}: not within {limit} cycles (state {self.state()}, band "
                  f"{int(self.dut.band.value)}, fine {int(self.dut.fine.value)})")
        raise CaseFailure(self.errors[-1])

    def _push(self, t, kind, value=None):
        heapq.heappush(self.events, (t, self.order, kind, value))
        self.order += 1

    async def start(self, n_rst_cycles=4):
        dut = self.dut
        dut.clk_ref.value = 0
        dut.rst_n.value = 0
        dut.div_out.value = 0
        dut.bb_late.value = 0
        dut.bus_sel.value = 0
        dut.bus_we.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        # cases run one after another in one simulation, so each keeps its own origin
        await Timer(HALF_PS, unit="ps")
        self.t0 = round(get_sim_time(unit="ps")) + HALF_PS
        self.now = self.t0 - HALF_PS
        self._push(self.t0, "rise")
        await self.cycles(n_rst_cycles - 1, at=HALF_PS + 100)
        dut.rst_n.value = 1
        await self.cycles(4)

    async def _run_to(self, target):
        while True:
            t, _, kind, value = self.events[0]
            if t >= target:
                break
            heapq.heappop(self.events)
            if t > self.now:
                await Timer(t - self.now, unit="ps")
                self.now = t
            self._event(t, kind, value)
        if target > self.now:
            await Timer(target - self.now, unit="ps")
            self.now = target

    def _event(self, t, kind, value):
        dut = self.dut
        if kind == "rise":
            self._window(t)
            dut.clk_ref.value = 1
            self._push(t + HALF_PS, "fall")
            self._push(t + T_REF_PS, "rise")
        elif kind == "fall":
            dut.clk_ref.value = 0
            self._push(t + 1, "controls")
        elif kind == "controls":
            self._controls(t - 1)
        elif kind == "div":
            generation, level = value
            if generation == self.ring_generation:
                dut.div_out.value = level
                if level:
                    self._push(t + 1, "stop_check")
        elif kind == "stop_check":
            if int(dut.stop.value) and self.ring.running:
                self._stop(t - 1)
        elif kind == "bb":
            dut.bb_late.value = value

    ring_generation = 0

    def _codes(self):
        d = self.dut
        names = ("band", "fine", "trim", "inj_en", "stop", "arm", "div_rst", "out_en")
        return {name: int(getattr(d, name).value) for name in names}

    def _window(self, t):
        codes = self._codes()
        self._monitor(codes)
        for hook in self.hooks:
            hook(self)
        ring = self.ring
        if not ring.running and not codes["stop"] and self.stopped:
            ring.wake(self.wake_error_ui)
            self.stopped = False
        class_s = bool(codes["inj_en"] and not getattr(self, "_inj_was", 1))
        self._inj_was = codes["inj_en"]
        assert t - self.t0 == ring.k * T_REF_PS, "the model's window and the clock disagree"
        late = ring.window(codes["band"], codes["fine"], codes["trim"], bool(codes["inj_en"]), class_s)
        self._push(t + BB_DELAY_PS, "bb", late)
        self._schedule(ring.div_edges(), t)
        self.cycle += 1

    def _schedule(self, edges, now):
        for when, level in edges:
            self._push(max(now, self.t0 + round(when * 1e12)), "div", (self.ring_generation, level))

    def _controls(self, t):
        d = self.dut
        div_rst = int(d.div_rst.value)
        if div_rst and not self.div_rst_was:
            self.ring.divider_reset()
            self.ring_generation += 1
            d.div_out.value = 0
        elif not div_rst and self.div_rst_was:
            self.ring.divider_release((t - self.t0) * 1e-12)
            self._schedule(self.ring.div_edges(), t)
        self.div_rst_was = div_rst
        if int(d.stop.value) and self.ring.running:
            self._stop(t)

    def _stop(self, t):
        self.ring.stop((t - self.t0) * 1e-12)
        self.ring_generation += 1
        self.stopped = True

    # ---- steps that cases share

    async def enable(self, n=16, auto_recal=1):
        await self.write(CTRL, ctrl_word(1, 0, auto_recal, n))

    async def lock(self, limit=120000):
        """Run until out_en; the cycle count it took."""
        start = self.cycle
        await self.until(lambda: int(self.dut.out_en.value) == 1, limit, "lock and out_en")
        return self.cycle - start

    def count_exact(self):
        """The last window's count against its length."""
        return int(self.dut.u_window.count.value), int(self.dut.u_window.count_len.value)
