"""The logic's cases: jw_ctrl with every loop closed around the model of the ring."""

import cocotb

from .bench import (BAND, CFG0, CFG1, COUNT, CTRL, FINE, S_BAND, S_FINE, S_LOCK, S_TRACK, STATUS,
                    ST_CAL_FAIL, ST_CFG_ERR, ST_LOCKED, ST_LOL, ST_STBY_ACK, T_REF_PS, Env,
                    ctrl_word, record)

LOCK_LIMIT = 80000
W_DEFAULT = 64


def cfg0_word(shift_trk=4, shift_acq=0, m=1, k=8, acq_s=16):
    return (acq_s << 24) | (k << 16) | (m << 8) | (shift_acq << 4) | shift_trk


def cfg1_word(w=64, blank=16, ofs_acq=7):
    return (ofs_acq << 24) | (blank << 12) | w


def locked_now(dut):
    return int(dut.out_en.value) == 1


async def locked(dut, n, seed, corner="tt", auto_recal=1):
    """Reset, enable and run to the first lock."""
    env = Env(dut, corner=corner, n=n, seed=seed)
    await env.start()
    await env.enable(n, auto_recal)
    await env.lock(LOCK_LIMIT)
    return env


async def held(env, cycles, what):
    """Lock kept: out_en high and no loss of lock over these cycles."""
    for _ in range(cycles // 16):
        await env.cycles(16)
        if not locked_now(env.dut) or int(env.dut.u_regs.lol.value):
            env.fail(f"{what}: lock lost")
            return


@cocotb.test()
@cocotb.parametrize(n=[12, 13, 14, 15, 16])
async def cold_start(dut, n):
    env = Env(dut, n=n, seed=n)
    await env.start()
    await env.enable(n)
    took = await env.lock(LOCK_LIMIT)
    dut._log.info(f"N = {n}: out_en after {took} cycles, band {int(dut.band.value)}, "
                  f"fine {int(dut.fine.value)}")
    await held(env, 512, "after the claim")
    env.check(await env.status(ST_LOCKED) == 1, "STATUS does not read locked")
    env.verdict()


@cocotb.test()
async def target_between_bands(dut):
    """The target halfway between two bands' mid-fine frequencies (the nearer band and a fine
    search by count must reach it)."""
    env = Env(dut, n=16, seed=21)
    ring, target = env.ring, 16 * 250e6
    low = next(b for b in range(31) if ring.f_free(b, 1024) > target > ring.f_free(b + 1, 1024))
    ring.scale = target / (ring.f_free(low, 1024) * ring.f_free(low + 1, 1024)) ** 0.5
    await env.start()
    await env.enable(16)
    await env.lock(LOCK_LIMIT)
    dut._log.info(f"between bands {low} and {low + 1}: locked on band {int(dut.band.value)}, "
                  f"fine {int(dut.fine.value)}")
    await held(env, 512, "between bands")
    env.verdict()


@cocotb.test()
@cocotb.parametrize(side=["slow", "fast"])
async def target_beyond_bank(dut, side):
    """The ring cannot reach N fref at any code: cal_fail, no claim, injection and outputs off."""
    env = Env(dut, n=16, seed=22)
    env.ring.scale = 0.5 if side == "slow" else 3.0
    await env.start()
    await env.enable(16)
    claimed = False
    for _ in range(2000):
        await env.cycles(32)
        claimed |= int(dut.u_lock.locked.value) == 1 or locked_now(dut)
        if int(dut.u_seq.cal_fail.value):
            break
    flagged = await env.status(ST_CAL_FAIL)
    await env.cycles(64)
    env.check(flagged == 1, "cal_fail not raised")
    env.check(not claimed and await env.status(ST_LOCKED) == 0, "lock claimed")
    env.check(int(dut.inj_en.value) == 0 and int(dut.out_en.value) == 0, "injection or outputs on")
    record(f"cal_fail_{side}", flagged)
    if side == "slow":
        record("cal_fail_flagged", int(flagged == 1 and not claimed and not env.errors))
    env.verdict()


@cocotb.test()
@cocotb.parametrize(auto_recal=[1, 0])
async def loss_of_lock(dut, auto_recal):
    """The ring jumps 2 % fast while locked, beyond the hold range: lol, outputs off; with
    auto_recal a new fine search by count and a new lock, without it tracking and no search."""
    env = await locked(dut, n=16, seed=30 + auto_recal, auto_recal=auto_recal)
    await env.cycles(256)
    env.ring.scale *= 1.02
    await env.until(lambda: int(dut.u_regs.lol.value) == 1, 2000, "loss of lock")
    await env.cycles(4)
    env.check(int(dut.out_en.value) == 0, "out_en on after loss of lock")
    searched = False
    if auto_recal:
        await env.until(lambda: env.state() == S_FINE, 64, "a fine search after loss of lock")
        await env.lock(LOCK_LIMIT)
        await env.write(STATUS, 1 << 4)
        await held(env, 256, "after recalibration")
    else:
        for _ in range(125):
            await env.cycles(16)
            searched |= env.state() in (S_BAND, S_FINE)
        env.check(not searched, "a search by count without auto_recal")
    env.verdict()


@cocotb.test()
async def standby_and_wake(dut):
    """Standby and wake with the ring released -170 to +170 degrees off: relock within the
    blanking and a few windows, STATUS not locked while asleep, no loss of lock."""
    env = await locked(dut, n=16, seed=40)
    worst = 0
    for degrees in (-170, -120, -60, 0, 60, 120, 170):
        await env.write(CTRL, ctrl_word(1, 1, 1, 16))
        await env.until(lambda: int(dut.u_seq.stby_ack.value) == 1, 200, "standby acknowledged")
        env.check(not env.ring.running, "ring running in standby")
        env.check(await env.status(ST_LOCKED) == 0, "STATUS reads locked while asleep")
        env.wake_error_ui = degrees / 360
        await env.cycles(8)
        await env.write(CTRL, ctrl_word(1, 0, 1, 16))
        took = await env.lock(2000)
        worst = max(worst, took)
        env.check(int(dut.u_regs.lol.value) == 0, f"loss of lock on the wake at {degrees} degrees")
        await held(env, 256, f"after the wake at {degrees} degrees")
    record("wake_worst_cycles", worst)
    env.verdict()


@cocotb.test()
async def n_div_in_standby(dut):
    """n_div written asleep: a full calibration on the wake, outputs low until the new lock."""
    env = await locked(dut, n=16, seed=50)
    await env.write(CTRL, ctrl_word(1, 1, 1, 16))
    await env.until(lambda: int(dut.u_seq.stby_ack.value) == 1, 200, "standby acknowledged")
    await env.write(CTRL, ctrl_word(1, 1, 1, 12))
    env.check(await env.status(7) == 0, "n_div refused in standby")
    env.ring.set_n(12)
    await env.cycles(4)
    await env.write(CTRL, ctrl_word(1, 0, 1, 12))
    await env.until(lambda: env.state() == S_BAND, 64, "a band search after the wake")
    took = await env.lock(LOCK_LIMIT)
    env.check(int(dut.n_div.value) == 12, "n_div did not reach the divider")
    await held(env, 512, "at N = 12")
    dut._log.info(f"relocked at N = 12 after {took} cycles")
    env.verdict()


def rise_offset_ps(ring):
    """Where div_out rises in the window in lock: theta = N k - phi crosses the divider's
    threshold (floor(origin) + 2 + m N) at ((threshold + phi) mod N) / N of the window."""
    first = int(ring.origin // 1) + 2
    phi = ring.phi if ring.running else ring.prc.zero
    return (((first + phi) % ring.n) / ring.n * T_REF_PS
            + ring.p.divider_delay_ps + ring.div_extra_ps) % T_REF_PS


@cocotb.test()
async def div_out_at_sampling_edge(dut):
    """div_out's rising edge on clk_ref's rising edge, 3 ps rms of seeded jitter: windows read
    W - 1, W or W + 1 and the lock holds. The divider's extra delay is set from the phase the
    ring will lock at, before injection starts, and trimmed once locked."""
    env = Env(dut, n=16, seed=60)
    ring = env.ring
    await env.start()
    await env.enable(16)
    await env.until(lambda: ring.origin is not None, 200, "the divider's release")
    ring.div_extra_ps = (T_REF_PS - rise_offset_ps(ring)) % T_REF_PS
    await env.lock(LOCK_LIMIT)
    offset = rise_offset_ps(ring)
    ring.div_extra_ps = (ring.div_extra_ps - (offset if offset < T_REF_PS / 2 else offset - T_REF_PS))
    ring.div_jitter_ps = 3.0
    off_by_one = 0
    for _ in range(40):
        await env.until(lambda: int(dut.u_window.done.value) == 1, 200, "a window")
        count, length = env.count_exact()
        off_by_one += int(count != length)
        env.check(abs(count - length) <= 1, f"a window read {count} of {length}")
        env.check(locked_now(dut) and int(dut.u_regs.lol.value) == 0, "lock lost in the aperture")
        await env.cycles(1)
    record("aperture_off_by_one_windows", off_by_one)
    env.check(off_by_one > 0, "no window read W +- 1: the edge is not in the aperture")
    env.verdict()


@cocotb.test()
async def neighbour_harmonic(dut):
    """When injection comes on, the ring is held on N + 1 and then on N - 1 whatever the codes,
    with balanced votes: lock is never claimed."""
    env = Env(dut, n=16, seed=70)
    await env.start()
    await env.enable(16)
    await env.until(lambda: int(dut.inj_en.value) == 1, LOCK_LIMIT, "injection on")
    claimed = False
    for harmonic in (17, 15):
        env.ring.harmonic = harmonic
        for _ in range(300):
            await env.cycles(16)
            claimed |= int(dut.u_lock.locked.value) == 1 or locked_now(dut)
    env.check(not claimed, "lock claimed on a neighbouring harmonic")
    env.verdict()


@cocotb.test()
async def registers_out_of_range(dut):
    """Every field written out of range while locked: cfg_err, the old value kept, lock held."""
    env = await locked(dut, n=16, seed=80)
    bad = [
        (CTRL, ctrl_word(1, 0, 1, 11)), (CTRL, ctrl_word(1, 0, 1, 17)), (CTRL, ctrl_word(1, 0, 1, 12)),
        (CTRL, ctrl_word(1, 0, 1, 16) | 1 << 3), (CTRL, ctrl_word(1, 0, 1, 16) | 1 << 13),
        (CFG0, cfg0_word(shift_trk=7)), (CFG0, cfg0_word(shift_acq=7)), (CFG0, cfg0_word(m=0)),
        (CFG0, cfg0_word(m=17)), (CFG0, cfg0_word(k=2)), (CFG0, cfg0_word(k=17)),
        (CFG0, cfg0_word(acq_s=0)), (CFG0, cfg0_word() | 1 << 3), (CFG0, cfg0_word() | 1 << 21),
        (CFG1, cfg1_word(w=63)), (CFG1, cfg1_word(blank=7)), (CFG1, cfg1_word() | 1 << 10),
        (CFG1, cfg1_word() | 1 << 27), (BAND, 32), (FINE, 2048), (STATUS, 1), (COUNT, 1), (7, 1),
    ]
    kept = {addr: await env.read(addr) for addr in (CTRL, CFG0, CFG1)}
    for addr, data in bad:
        await env.write(addr, data)
        env.check(await env.status(ST_CFG_ERR) == 1, f"register {addr} took {data:#x} without cfg_err")
        for each, value in kept.items():
            env.check(await env.read(each) == value, f"register {each} changed by {addr} <- {data:#x}")
        await env.write(STATUS, 1 << 7)
        env.check(await env.status(ST_CFG_ERR) == 0, "cfg_err does not clear")
    env.check(locked_now(dut) and await env.status(ST_LOL) == 0, "lock lost by refused writes")
    env.verdict()


@cocotb.test()
async def temperature_ramp(dut):
    """ff, N = 12, locked at 0 C and heated to 100 C while locked: the ring slows by the tuning
    bench's drift and the logic follows it through band hops. The ramp takes 240 us, thousands
    of times faster than a package heats, so the tracking gear runs at shift 1."""
    env = await locked(dut, corner="ff", n=12, seed=90)
    await env.write(CFG0, cfg0_word(shift_trk=1))
    ramp, start, bands = 60000, env.cycle, {int(dut.band.value)}

    def heat(e):
        e.ring.temp_c = 100.0 * min(1.0, (e.cycle - start) / ramp)
    env.hooks.append(heat)
    for _ in range((ramp + 2000) // 32):
        await env.cycles(32)
        bands.add(int(dut.band.value))
        if not locked_now(dut):
            env.fail(f"lock lost at {env.ring.temp_c:.1f} C, band {int(dut.band.value)}, "
                     f"fine {int(dut.fine.value)}")
            break
    record("ramp_bands", len(bands))
    env.check(len(bands) > 1, "no band hop over 0-100 C")
    env.check(await env.status(ST_LOL) == 0, "loss of lock during the ramp")
    env.verdict()


@cocotb.test()
async def output_enable_sequence(dut):
    """out_en through a cold start, a band write while locked (outputs off until a new claim)
    and a standby: it rises only in lock with the ring pulled, never as a runt (the shared
    monitor checks every cycle), and falls on the write within two cycles."""
    env = await locked(dut, n=16, seed=100)
    await env.cycles(256)
    await env.write(FINE, int(dut.fine.value) + 16)
    await env.cycles(2)
    env.check(int(dut.out_en.value) == 0, "out_en on after a fine write while locked")
    await env.lock(LOCK_LIMIT)
    await env.cycles(256)
    await env.write(CTRL, ctrl_word(1, 1, 1, 16))
    await env.cycles(2)
    env.check(int(dut.out_en.value) == 0, "out_en on after standby")
    await env.until(lambda: int(dut.u_seq.stby_ack.value) == 1, 200, "standby acknowledged")
    await env.write(CTRL, ctrl_word(1, 0, 1, 16))
    await env.lock(4000)
    await env.cycles(4)
    record("out_en_rises", env.out_en_rises)
    env.check(env.out_en_rises == 3, f"out_en rose {env.out_en_rises} times, expected 3")
    env.verdict()
