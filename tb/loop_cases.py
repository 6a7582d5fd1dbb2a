"""Cases of the logic closed around the loop model."""

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from tb import regmap, variants
from tb.edges import STEP_S
from tb.figures import lock_rise, lock_time, settling
from tb.harness import BIAS_CODE, Bench, base_params, bit, lock_drop, range_table
from tb.record import Record

# bounds in ref2 cycles
LOCK_BOUND = 2000
HOLD_CYCLES = 320
FAIL_BOUND = 1600
DROP_BOUND = 16

LOCK_LIMIT_S = 25e-6
SETTLED_S = 50e-12

# the drift of the loss cases leaves the lock point this far below the vlow trip
LOSS_PAST_V = 0.015

COLD_REFERENCES = {"121m9": 121.9e6, "125m": 125e6, "128m1": 128.1e6}

# a retry's target lies this far past its first band's reach at the rail, so that vctrl rails, and
# the next band holds a step from it, as far as the search can leave a target from its chosen band
RETRY_PAST_STEPS = 0.2
RETRY_STEPS = 1.0
RETRY_SEARCH_STEPS = 0.5


def now_s():
    return get_sim_time("step") * STEP_S


async def expect_lock(bench, record, start, bound=LOCK_BOUND, hold=HOLD_CYCLES):
    """Lock within bound, held for hold cycles without loss; (flag, settling) in seconds from start, or None.

    Settling is the time from which the phase error stays within 50 ps to the end of the hold.
    """
    dut = bench.dut
    cycles = await bench.until(lambda: bit(dut.lock), bound)
    if not record.check("lock within bound", cycles is not None, f"no lock in {bound} ref2 cycles"):
        return None
    rise = now_s()
    await bench.cycles(hold)
    plant = bench.plant
    try:
        flag = lock_time(plant.times, plant.lock, start)
        final = lock_rise(plant.times, plant.lock)
    except ValueError as error:
        record.check("lock held", False, error)
        return None
    record.check("lock held", abs(final - rise) <= bench.period_s, f"lock dropped and rose again at {final * 1e6:.3f} us")
    record.check("no loss_of_lock", max(plant.loss) == 0, "loss_of_lock was raised")
    try:
        settled = settling(plant.times, plant.errors, start, SETTLED_S)
    except ValueError as error:
        record.check("phase error settled within 50 ps", False, error)
        return None
    record.check("lock time within 25 us", max(flag, settled) <= LOCK_LIMIT_S,
                 f"flag {flag * 1e6:.3f} us, settled {settled * 1e6:.3f} us")
    vctrl = plant.vctrl[-1]
    params = plant.params
    record.check("vctrl inside the vmon window", params.vlow_v < vctrl < params.vhigh_v, f"{vctrl:.3f} V")
    return flag, settled


def last_change(plant):
    """Time of the last release or band change."""
    changes = [index for index in range(1, len(plant.bands))
               if plant.bands[index] != plant.bands[index - 1] or plant.released[index] != plant.released[index - 1]]
    if not changes:
        raise ValueError("the loop was never released")
    return plant.times[changes[-1]]


def record_lock(record, bench, start, times):
    """Flag, settling, settling after the last release or band change, band and vctrl."""
    flag, settled = times
    record.figure("lock_s", flag)
    record.figure("settle_s", settled)
    try:
        record.figure("settle_after_change_s", start + settled - last_change(bench.plant))
    except ValueError as error:
        record.check("released", False, error)
    record.figure("vctrl_v", bench.plant.vctrl[-1])


async def expect_failure(bench, record, start, bound=FAIL_BOUND, limit_s=None):
    status = await bench.status_until(regmap.STATUS_SEARCH_FAILED, bound)
    record.check("search_failed within bound", status is not None, f"no search_failed in {bound} ref2 cycles")
    if status is not None and limit_s is not None:
        seconds = now_s() - start
        record.check("search_failed within the lock time", seconds <= limit_s, f"{seconds * 1e6:.3f} us")
    record.check("never locked", max(bench.plant.lock) == 0, "lock was flagged")
    record.check("lock clear with search_failed", not bit(bench.dut.lock), "lock is set")


async def read_band(bench):
    return (await bench.bus.read(regmap.BAND)) & regmap.BAND_BAND_MASK


async def cold_start(dut, name, fref_hz):
    record = Record(f"cold_{name}")
    params = base_params()
    bench = Bench(dut)
    await bench.start(params, fref_hz)
    start = await bench.bring_up()
    times = await expect_lock(bench, record, start)
    if times is not None:
        record_lock(record, bench, start, times)
        record.figure("band", await read_band(bench))
    bench.stop()
    record.verdict()


@cocotb.test()
async def cold_121m9(dut):
    await cold_start(dut, "121m9", COLD_REFERENCES["121m9"])


@cocotb.test()
async def cold_125m(dut):
    await cold_start(dut, "125m", COLD_REFERENCES["125m"])


@cocotb.test()
async def cold_128m1(dut):
    await cold_start(dut, "128m1", COLD_REFERENCES["128m1"])


async def retry(dut, name, fref_hz, low):
    """A first band whose lock point lies beyond a rail, so that the first verdict moves one code.

    The search runs on curves that leave the target half a step below the chosen band, and the
    curves of the retry are put in place at release, so that the search never decides the case.
    """
    record = Record(f"retry_{'low' if low else 'high'}_{name}")
    base = base_params()
    band = variants.search_band(base, fref_hz)
    if low:
        params = variants.past_low_rail(base, fref_hz, band, RETRY_PAST_STEPS, RETRY_STEPS)
        step = 1
    else:
        band = max(band, 1)
        params = variants.past_high_rail(base, fref_hz, band, RETRY_PAST_STEPS, RETRY_STEPS)
        step = -1
    searched = variants.placed_below(base, fref_hz, band, RETRY_SEARCH_STEPS)
    bench = Bench(dut)
    await bench.start(searched, fref_hz)
    start = await bench.bring_up()
    released = await bench.until(lambda: bit(dut.cp_en), LOCK_BOUND)
    if not record.check("released within bound", released is not None, f"no release in {LOCK_BOUND} ref2 cycles"):
        bench.stop()
        record.verdict()
        return
    bench.plant.loop.params = bench.plant.params = params
    times = await expect_lock(bench, record, start)
    plant = bench.plant
    first = plant.released.index(True)
    left = plant.bands[first]
    record.figure("band_left", left)
    record.check(f"search kept band {band}", left == band, f"band {left}")
    found = await read_band(bench)
    record.figure("band", found)
    record.check(f"locked in band {band + step}", found == band + step, f"band {found}")
    changes = sum(1 for before, after in zip(plant.bands[first:], plant.bands[first + 1:]) if before != after)
    record.check("one retry", changes == 1, f"{changes} band changes after release")
    if times is not None:
        record_lock(record, bench, start, times)
    bench.stop()
    record.verdict()


@cocotb.test()
async def retry_low_121m9(dut):
    await retry(dut, "121m9", COLD_REFERENCES["121m9"], True)


@cocotb.test()
async def retry_low_125m(dut):
    await retry(dut, "125m", COLD_REFERENCES["125m"], True)


@cocotb.test()
async def retry_low_128m1(dut):
    await retry(dut, "128m1", COLD_REFERENCES["128m1"], True)


@cocotb.test()
async def retry_high_121m9(dut):
    await retry(dut, "121m9", COLD_REFERENCES["121m9"], False)


@cocotb.test()
async def retry_high_125m(dut):
    await retry(dut, "125m", COLD_REFERENCES["125m"], False)


@cocotb.test()
async def retry_high_128m1(dut):
    await retry(dut, "128m1", COLD_REFERENCES["128m1"], False)


async def end_band(dut, name, band, fref_hz, reachable):
    record = Record(name)
    base = base_params()
    if reachable:
        params = variants.end_reach(base, fref_hz, band, 1.2)
    else:
        params = variants.beyond_reach(base, fref_hz, band, 0.3)
    bench = Bench(dut)
    await bench.start(params, fref_hz)
    start = await bench.bring_up(table=None if reachable else range_table())
    if reachable:
        if await expect_lock(bench, record, start) is not None:
            found = await read_band(bench)
            record.check(f"locked in band {band}", found == band, f"band {found}")
    else:
        await expect_failure(bench, record, start)
        found = await read_band(bench)
        record.check(f"band held at {band}, never wrapped", found == band, f"band {found}")
    bench.stop()
    record.verdict()


@cocotb.test()
async def band0_reaches(dut):
    await end_band(dut, "band0_reaches", 0, 128.1e6, True)


@cocotb.test()
async def band15_reaches(dut):
    await end_band(dut, "band15_reaches", 15, 121.9e6, True)


@cocotb.test()
async def band0_beyond(dut):
    await end_band(dut, "band0_beyond", 0, 128.1e6, False)


@cocotb.test()
async def band15_beyond(dut):
    await end_band(dut, "band15_beyond", 15, 121.9e6, False)


@cocotb.test()
async def dead_oscillator(dut):
    record = Record("dead_oscillator")
    params = base_params()
    bench = Bench(dut)
    await bench.start(params, 125e6, dead=True)
    start = await bench.bring_up()
    await expect_failure(bench, record, start, limit_s=LOCK_LIMIT_S)
    record.check("no fb2 edge", bench.plant.fb2_edges == 0, f"{bench.plant.fb2_edges} edges")
    bench.stop()
    record.verdict()


async def reference_out_of_reach(dut, name, fref_hz):
    record = Record(name)
    params = base_params()
    bench = Bench(dut)
    await bench.start(params, fref_hz)
    start = await bench.bring_up(table=range_table())
    await expect_failure(bench, record, start)
    bench.stop()
    record.verdict()


@cocotb.test()
async def reference_above_bank(dut):
    await reference_out_of_reach(dut, "reference_above_bank", 150e6)


@cocotb.test()
async def reference_below_bank(dut):
    await reference_out_of_reach(dut, "reference_below_bank", 100e6)


async def loss_of_lock(dut, name, relock):
    """A band set by override locks 1.3 steps below its hold point, then the curves rise until
    that lock point lies past the vlow trip (by 17 MHz on the plan's set)."""
    record = Record(name)
    fref_hz = 125e6
    band = 8
    base = base_params()
    step = variants.step_hz(base, band)
    offset = base.ratio * fref_hz + 1.3 * step - variants.hold_hz(base, band)
    params = variants.moved(base, offset, note=f"target 1.3 steps below the hold point of band {band}")
    drift = params.ratio * fref_hz - params.frequency(band, params.vlow_v - LOSS_PAST_V)
    bench = Bench(dut)
    await bench.start(params, fref_hz)
    await bench.bus.write(regmap.BAND, regmap.BAND_OVERRIDE_ENABLE | band << regmap.BAND_OVERRIDE_SHIFT)
    start = await bench.bring_up()
    if await expect_lock(bench, record, start, hold=64) is None:
        bench.stop()
        record.verdict()
        return

    # the override is taken only at a start, so the relock searches
    await bench.bus.write(regmap.BAND, 0)
    if relock:
        await bench.bus.write(regmap.CTRL, regmap.CTRL_ENABLE | regmap.CTRL_RELOCK_ON_LOSS)
    bench.plant.loop.params = variants.moved(params, drift, note=f"drifted {drift / 1e6:.1f} MHz up after lock")
    bench.plant.params = bench.plant.loop.params
    cycles = await bench.until(lambda: bit(dut.loss_of_lock), FAIL_BOUND)
    record.check("loss_of_lock raised", cycles is not None, f"not within {FAIL_BOUND} ref2 cycles")
    record.check("lock cleared with loss_of_lock", not bit(dut.lock), "lock still set")
    if relock:
        lost = now_s()
        if await expect_lock_after_loss(bench, record, lost):
            found = await read_band(bench)
            record.figure("band", found)
            record.check("relocked in another band", found != band, f"band {found}")
            status = await bench.bus.read(regmap.STATUS)
            record.check("loss_of_lock sticky after relock", status & regmap.STATUS_LOSS_OF_LOCK, f"STATUS {status:#06x}")
            await bench.bus.write(regmap.STATUS, regmap.STATUS_LOSS_OF_LOCK)
            status = await bench.bus.read(regmap.STATUS)
            record.check("loss_of_lock cleared by a write of 1", not status & regmap.STATUS_LOSS_OF_LOCK, f"STATUS {status:#06x}")
            record.check("lock kept over the clear", status & regmap.STATUS_LOCKED, f"STATUS {status:#06x}")
    else:
        relocked = await bench.until(lambda: bit(dut.lock), HOLD_CYCLES)
        record.check("no relock without relock_on_loss", relocked is None, f"relocked after {relocked} cycles")
        status = await bench.bus.read(regmap.STATUS)
        record.check("STATUS shows loss_of_lock", status & regmap.STATUS_LOSS_OF_LOCK, f"STATUS {status:#06x}")
    bench.stop()
    record.verdict()


async def expect_lock_after_loss(bench, record, lost):
    dut = bench.dut
    cycles = await bench.until(lambda: bit(dut.lock), LOCK_BOUND)
    if not record.check("relock within bound", cycles is not None, f"no relock in {LOCK_BOUND} ref2 cycles"):
        return False
    seconds = now_s() - lost
    record.figure("relock_s", seconds)
    await bench.cycles(HOLD_CYCLES)
    record.check("relock held", bit(dut.lock), "lock dropped")
    plant = bench.plant
    try:
        settled = settling(plant.times, plant.errors, lost, SETTLED_S)
    except ValueError as error:
        record.check("phase error settled within 50 ps after the relock", False, error)
        return True
    record.figure("relock_settle_s", settled)
    record.check("relock within 25 us", max(seconds, settled) <= LOCK_LIMIT_S,
                 f"flag {seconds * 1e6:.3f} us, settled {settled * 1e6:.3f} us")
    return True


@cocotb.test()
async def loss_without_relock(dut):
    await loss_of_lock(dut, "loss_without_relock", False)


@cocotb.test()
async def loss_and_relock(dut):
    await loss_of_lock(dut, "loss_and_relock", True)


def field(value, shift, mask):
    return (value & mask) >> shift


async def write_read(bus, address, value):
    await bus.write(address, value)
    return await bus.read(address)


# each written value and the value the field must hold after it, written while idle
SATURATING = [
    ("BIAS", regmap.BIAS, regmap.BIAS_DAC_SHIFT, regmap.BIAS_DAC_MASK, [(5, 5), (15, 15), (16, 15), (0xFFF5, 15), (0, 0)]),
    ("LOCK", regmap.LOCK, regmap.LOCK_WINDOW_SHIFT, regmap.LOCK_WINDOW_MASK,
     [(200, 200), (3, 64), (0, 64), (63, 64), (64, 64), (1023, 1023), (1024, 1023), (0xFFFF, 1023)]),
    ("TRIM_TABLE5", regmap.TRIM_TABLE + 5, regmap.TRIM_TABLE_CODE_SHIFT, regmap.TRIM_TABLE_CODE_MASK,
     [(7, 7), (16, 15), (0x8003, 15), (0, 0)]),
    ("BAND override", regmap.BAND, regmap.BAND_OVERRIDE_SHIFT, regmap.BAND_OVERRIDE_MASK,
     [(3 << 8, 3), (0x10 << 8, 15), (0xFF << 8, 15), (0, 0)]),
    ("TRIM override", regmap.TRIM, regmap.TRIM_OVERRIDE_SHIFT, regmap.TRIM_OVERRIDE_MASK,
     [(9 << 8, 9), (0x10 << 8, 15), (0xFFFF, 15), (8 << 8, 8)]),
]


@cocotb.test()
async def registers(dut):
    record = Record("registers")
    params = base_params()
    fref_hz = 125e6
    bench = Bench(dut)
    bus = bench.bus
    await bench.start(params, fref_hz)

    # reset values
    for address, value in regmap.RESET.items():
        found = await bus.read(address)
        record.check(f"reset value of {address:#04x}", found == value, f"{found:#06x}, not {value:#06x}")
    for band in range(regmap.TRIM_TABLE_COUNT):
        found = await bus.read(regmap.TRIM_TABLE + band)
        record.check(f"reset value of TRIM_TABLE{band}", found == regmap.TRIM_TABLE_RESET, f"{found:#06x}")

    # write and read back
    for band in range(regmap.TRIM_TABLE_COUNT):
        await bus.write(regmap.TRIM_TABLE + band, 15 - band)
    for band in range(regmap.TRIM_TABLE_COUNT):
        found = await bus.read(regmap.TRIM_TABLE + band)
        record.check(f"TRIM_TABLE{band} read back", found == 15 - band, f"{found:#06x}")

    # values wider than a field saturate
    for name, address, shift, mask, cases in SATURATING:
        for written, held in cases:
            found = field(await write_read(bus, address, written), shift, mask)
            record.check(f"{name} written {written:#06x} holds {held}", found == held, f"holds {found}")
    await bus.write(regmap.BIAS, 0xFFF5)
    record.check("dac saturates with BIAS", str(dut.dac.value) == "1111", f"dac {dut.dac.value}")
    await bus.write(regmap.BIAS, 5)
    record.check("dac follows BIAS while idle", str(dut.dac.value) == "0101", f"dac {dut.dac.value}")
    found = await write_read(bus, regmap.BAND, 0xFFFF)
    record.check("BAND result ignores writes", field(found, regmap.BAND_BAND_SHIFT, regmap.BAND_BAND_MASK) == 0, f"{found:#06x}")

    # unmapped addresses take no write and read zero
    before = {address: await bus.read(address) for address in sorted(regmap.MAPPED)}
    for address in range(64):
        if address not in regmap.MAPPED:
            await bus.write(address, 0xFFFF)
    for address in range(64):
        found = await bus.read(address)
        if address in regmap.MAPPED:
            record.check(f"{address:#04x} unchanged by unmapped writes", found == before[address], f"{found:#06x}")
        else:
            record.check(f"unmapped {address:#04x} reads zero", found == 0, f"{found:#06x}")
    record.check("no start from unmapped writes", not bit(dut.vco_en), "vco_en set")

    # STATUS and COUNT ignore writes but the clears of the sticky bits
    for address in (regmap.STATUS, regmap.COUNT):
        found = await write_read(bus, address, 0xFFFF)
        record.check(f"{address:#04x} unchanged by writes", found == 0, f"{found:#06x}")

    # the least window: a write of 3 gives a verdict over 64 cycles
    await bus.write(regmap.BAND, 0)
    await bus.write(regmap.TRIM, 0)
    await bus.write(regmap.LOCK, 3)
    start = await bench.bring_up()
    await bench.cycles(200)
    status = await bus.read(regmap.STATUS)
    record.check("searching", status & regmap.STATUS_SEARCHING, f"STATUS {status:#06x}")

    # writes while searching: a second start, a band override and a new BIAS change nothing of the search
    await bus.write(regmap.CTRL, regmap.CTRL_ENABLE | regmap.CTRL_START)
    await bus.write(regmap.BAND, regmap.BAND_OVERRIDE_ENABLE | 3 << regmap.BAND_OVERRIDE_SHIFT)
    bias = await write_read(bus, regmap.BIAS, 9)
    record.check("BIAS not taken while searching", bias == BIAS_CODE, f"reads {bias}")
    record.check("dac kept while searching", int(str(dut.dac.value), 2) == BIAS_CODE, f"dac {dut.dac.value}")
    times = await expect_lock(bench, record, start, hold=32)
    plant = bench.plant
    released = plant.released
    releases = sum(1 for before, after in zip(released, released[1:]) if after and not before)
    record.check("one release, so the second start was ignored", releases == 1, f"{releases} releases")
    band = await read_band(bench)
    record.check("override written while searching not applied", band != 3, f"band {band}")
    if times is not None:
        record.check("lock time as a cold start", max(times) <= LOCK_LIMIT_S, f"{max(times) * 1e6:.3f} us")
        first = released.index(True)
        changes = sum(1 for before, after in zip(plant.bands[first:], plant.bands[first + 1:]) if before != after)
        cycles = (plant.lock.index(1) - first) / 2
        expected = regmap.ACQUIRE_CYCLES + regmap.LOCK_WINDOW_MIN
        record.figure("release_to_lock_cycles", cycles)
        if changes == 0:
            record.check("verdict over the least window of 64", abs(cycles - expected) <= 4,
                         f"{cycles:.0f} ref2 cycles from release to lock, not {expected}")

    # BIAS is not taken while locked, and lock holds
    bias = await write_read(bus, regmap.BIAS, 2)
    record.check("BIAS not taken while locked", bias == BIAS_CODE, f"reads {bias}")
    await bench.cycles(HOLD_CYCLES)
    record.check("lock kept over a BIAS write", bit(dut.lock) and not bit(dut.loss_of_lock),
                 f"lock {dut.lock.value}, loss_of_lock {dut.loss_of_lock.value}")

    # a trim change restarts the verdict, so lock drops and returns
    trim = int(str(dut.trim.value), 2)
    changed = (trim + 1) % 16
    await bus.write(regmap.TRIM, regmap.TRIM_OVERRIDE_ENABLE | changed << regmap.TRIM_OVERRIDE_SHIFT)
    dropped = await bench.until(lambda: not bit(dut.lock), DROP_BOUND)
    record.check("lock drops on a trim change", dropped is not None, "lock kept")
    record.check("trim follows the override", int(str(dut.trim.value), 2) == changed, f"trim {dut.trim.value}")
    back = await bench.until(lambda: bit(dut.lock), 400)
    record.check("lock returns after a trim change", back is not None, "no lock in 400 ref2 cycles")

    # a new window while locked is taken at the next window without a false loss
    window = field(await write_read(bus, regmap.LOCK, 0xFFFF), regmap.LOCK_WINDOW_SHIFT, regmap.LOCK_WINDOW_MASK)
    record.check("LOCK saturates while locked", window == regmap.LOCK_WINDOW_MAX, f"{window}")
    await bench.cycles(2 * regmap.LOCK_WINDOW_MAX + 16)
    record.check("lock kept over a LOCK write", bit(dut.lock) and not bit(dut.loss_of_lock),
                 f"lock {dut.lock.value}, loss_of_lock {dut.loss_of_lock.value}")

    # disable turns everything off, and BIAS is taken again
    await bus.write(regmap.CTRL, 0)
    await bench.cycles(2)
    off = (not bit(dut.vco_en), not bit(dut.cp_en), bit(dut.hold), not bit(dut.lock))
    record.check("disable stops the oscillator and pump and holds vctrl", all(off), f"{off}")
    bias = await write_read(bus, regmap.BIAS, 2)
    record.check("BIAS taken once idle", bias == 2 and str(dut.dac.value) == "0010", f"reads {bias}, dac {dut.dac.value}")
    bench.stop()
    record.verdict()


# the reference stops for this long, about 120 ref2 cycles
STOP_S = 2e-6


async def reference_lost(dut, name, relock):
    """The reference stops after lock and returns after STOP_S."""
    record = Record(name)
    fref_hz = 125e6
    bench = Bench(dut)
    await bench.start(base_params(), fref_hz)
    start = await bench.bring_up(relock=relock)
    if await expect_lock(bench, record, start, hold=64) is None:
        bench.stop()
        record.verdict()
        return
    band = await read_band(bench)

    # the ref2 domain stands still, so only the fb2 watchdog can drop lock
    bench.plant.reference_on = False
    stopped = now_s()
    dropped = await lock_drop(dut, STOP_S)
    if record.check("lock drops without the reference", dropped is not None, f"lock held for {STOP_S * 1e6:.1f} us"):
        record.figure("drop_s", dropped)
        bound = (regmap.WATCHDOG_CYCLES + 4) * 2 / fref_hz * 1.3
        record.check("lock drops within the watchdog's count", dropped <= bound,
                     f"{dropped * 1e9:.0f} ns, bound {bound * 1e9:.0f} ns")
    record.check("loss_of_lock raised without the reference", bit(dut.loss_of_lock), "loss_of_lock low")
    await Timer(max(1, round((stopped + STOP_S - now_s()) / STEP_S)), "step")
    record.check("lock stays low while the reference is stopped", not bit(dut.lock), "lock high")
    record.figure("vctrl_stopped_v", bench.plant.loop.vctrl)
    bench.plant.reference_on = True
    returned = now_s()

    if relock:
        if await expect_lock_after_loss(bench, record, returned):
            record.figure("band", await read_band(bench))
            status = await bench.bus.read(regmap.STATUS)
            record.check("reference_lost sticky after relock", status & regmap.STATUS_REFERENCE_LOST, f"STATUS {status:#06x}")
            record.check("loss_of_lock sticky after relock", status & regmap.STATUS_LOSS_OF_LOCK, f"STATUS {status:#06x}")
    else:
        relocked = await bench.until(lambda: bit(dut.lock), HOLD_CYCLES)
        record.check("no relock without relock_on_loss", relocked is None, f"relocked after {relocked} cycles")
        status = await bench.bus.read(regmap.STATUS)
        record.check("STATUS shows reference_lost", status & regmap.STATUS_REFERENCE_LOST, f"STATUS {status:#06x}")
        record.check("STATUS shows loss_of_lock", status & regmap.STATUS_LOSS_OF_LOCK, f"STATUS {status:#06x}")
        record.check("STATUS not locked", not status & regmap.STATUS_LOCKED, f"STATUS {status:#06x}")
        status = await write_read(bench.bus, regmap.STATUS, regmap.STATUS_REFERENCE_LOST)
        record.check("reference_lost cleared by a write of 1", not status & regmap.STATUS_REFERENCE_LOST, f"STATUS {status:#06x}")
        record.check("loss_of_lock kept over that clear", status & regmap.STATUS_LOSS_OF_LOCK, f"STATUS {status:#06x}")

        # a new start brings the loop back to its band
        await bench.bring_up()
        cycles = await bench.until(lambda: bit(dut.lock), LOCK_BOUND)
        if record.check("lock after a new start", cycles is not None, f"no lock in {LOCK_BOUND} ref2 cycles"):
            found = await read_band(bench)
            record.figure("band_after_start", found)
            record.check("relocked in the band it left or its neighbour", abs(found - band) <= 1, f"band {found}, was {band}")
    bench.stop()
    record.verdict()


@cocotb.test()
async def reference_lost_hold(dut):
    await reference_lost(dut, "reference_lost_hold", False)


@cocotb.test()
async def reference_lost_relock(dut):
    await reference_lost(dut, "reference_lost_relock", True)


@cocotb.test()
async def verdict_restart(dut):
    """A vnear_low pulse inside the first verdict window leaves it inconclusive, so the window restarts."""
    record = Record("verdict_restart")
    params = base_params()
    fref_hz = 125e6
    bench = Bench(dut)
    await bench.start(params, fref_hz)
    start = await bench.bring_up()
    released = await bench.until(lambda: bit(dut.cp_en), LOCK_BOUND)
    if record.check("released within bound", released is not None, f"no release in {LOCK_BOUND} ref2 cycles"):
        await bench.cycles(regmap.ACQUIRE_CYCLES + 40)
        bench.plant.forced["vnear_low"] = True
        bench.plant.drive_monitor()
        await bench.cycles(3)
        bench.plant.forced.clear()
        bench.plant.drive_monitor()
        if await expect_lock(bench, record, start, hold=64) is not None:
            plant = bench.plant
            first = plant.released.index(True)
            cycles = (plant.lock.index(1) - first) / 2
            expected = regmap.ACQUIRE_CYCLES + 2 * (regmap.RESET[regmap.LOCK] >> regmap.LOCK_WINDOW_SHIFT)
            record.check("lock one window late", abs(cycles - expected) <= 4, f"{cycles:.0f} ref2 cycles from release, not {expected}")
            changes = sum(1 for before, after in zip(plant.bands[first:], plant.bands[first + 1:]) if before != after)
            record.check("no band change on an inconclusive verdict", changes == 0, f"{changes} band changes")
    bench.stop()
    record.verdict()


WINDOW_OFFSETS = range(0, 128, 8)


@cocotb.test()
async def window_offsets(dut):
    """Every start offset across a verdict window, with the target 0.9 step below the chosen band."""
    record = Record("window_offsets")
    fref_hz = 121.9e6
    band = 10
    params = variants.placed_below(base_params(), fref_hz, band, 0.9)
    bench = Bench(dut)
    worst = 0.0
    for offset in WINDOW_OFFSETS:
        await bench.start(params, fref_hz, phase_error_s=offset / len(WINDOW_OFFSETS) / fref_hz / 8)
        await bench.cycles(offset)
        start = await bench.bring_up()
        times = await expect_lock(bench, record, start, hold=32)
        if times is None:
            continue
        worst = max(worst, *times)
        plant = bench.plant
        first = plant.released.index(True)
        changes = sum(1 for before, after in zip(plant.bands[first:], plant.bands[first + 1:]) if before != after)
        record.check(f"offset {offset}: no retry", changes == 0, f"{changes} band changes after release")
        record.check(f"offset {offset}: band {band}", plant.bands[-1] == band, f"band {plant.bands[-1]}")
    record.figure("lock_s_worst", worst)
    bench.stop()
    record.verdict()
