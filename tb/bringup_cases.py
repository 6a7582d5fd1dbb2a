"""Cases of the C bring-up routine, whose register accesses drive the logic and its plant."""

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.task import bridge, resume
from cocotb.triggers import Timer

from model.trim import TRIM_TABLE
from tb import regmap
from tb.bringup import Code, Io, load
from tb.edges import STEP_S, thermometer_count
from tb.harness import BIAS_CODE, Bench, base_params, bit, lock_drop
from tb.record import Record

# polls of STATUS, two ref2 cycles each
POLL_BOUND = 2000
SHORT_BOUND = 100

LOCK_LIMIT_S = 25e-6
COLD_REFERENCES = {"121m9": 121.9e6, "125m": 125e6, "128m1": 128.1e6}

# the reference stops for about 120 ref2 cycles, and the lock pin is watched without ref2
STOP_S = 2e-6
DROP_LIMIT_S = 1e-6
RETURN_CHECKS = 3


def now_s():
    return get_sim_time("step") * STEP_S


class Driven:
    """The routine in a bridge thread, its callbacks resumed on the bench's register port."""

    def __init__(self, bench, read=True, write=True):
        self.routine = load()
        self.read_bus = resume(bench.bus.read)
        self.write_bus = resume(bench.bus.write)
        self.start_s = None
        self.locked_s = None
        self.polls = 0
        self.io = Io(self.read if read else None, self.write if write else None)

    def read(self, address):
        value = self.read_bus(address)
        if address == regmap.STATUS and self.start_s is not None:
            self.polls += 1
            if value & regmap.STATUS_LOCKED and self.locked_s is None:
                self.locked_s = now_s()
        return value

    def write(self, address, value):
        taken = self.write_bus(address, value)
        if address == regmap.CTRL and value & regmap.CTRL_START:
            self.start_s = taken
        return taken

    async def bring_up(self, bias=BIAS_CODE, table=TRIM_TABLE, relock=False, bound=POLL_BOUND, with_result=True):
        self.start_s = self.locked_s = None
        self.polls = 0
        return await bridge(self.routine.bring_up)(self.io, bias, table, relock, bound, with_result)

    async def check_lock(self):
        return await bridge(self.routine.check_lock)(self.io)

    def errors(self):
        return "; ".join(f"{type(error).__name__}: {error}" for error in self.io.errors) or "none"


def check_code(record, driven, name, found, expected):
    return record.check(f"{name} returns {expected.name}", found == expected,
                        f"{found.name} ({driven.routine.name(found)}), callback errors {driven.errors()}")


async def lock_by_routine(bench, record, driven):
    """Bring-up to lock with the pins and registers compared; the outcome, or None."""
    dut = bench.dut
    outcome = await driven.bring_up()
    if not check_code(record, driven, "bring-up", outcome.code, Code.OK):
        return None
    record.check("lock pin high at return", bit(dut.lock), "lock low")
    band = thermometer_count(str(dut.therm.value))
    trim = int(str(dut.trim.value), 2)
    record.check("band read back equals the therm pins", outcome.band == band, f"BAND {outcome.band}, therm {band}")
    record.check("trim read back equals the trim pins", outcome.trim == trim, f"TRIM {outcome.trim}, pins {trim}")
    record.check("trim from TRIM_TABLE", outcome.trim == TRIM_TABLE[outcome.band],
                 f"trim {outcome.trim}, table {TRIM_TABLE[outcome.band]} in band {outcome.band}")
    window = regmap.RESET[regmap.LOCK] >> regmap.LOCK_WINDOW_SHIFT
    record.check("count within one of the verdict window", abs(outcome.count - window) <= 1, f"COUNT {outcome.count}")
    record.check("polls as counted on the bus", outcome.polls == driven.polls, f"{outcome.polls}, bus {driven.polls}")
    if driven.start_s is None or driven.locked_s is None:
        record.check("start and lock seen on the bus", False, "no start write or no locked STATUS")
        return None
    seconds = driven.locked_s - driven.start_s
    record.check("lock seen within 25 us", seconds <= LOCK_LIMIT_S, f"{seconds * 1e6:.3f} us")
    plant = bench.plant
    lock = plant.lock
    rises = [plant.times[index] for index in range(1, len(lock)) if lock[index] and not lock[index - 1]]
    if record.check("lock pin rose after the start", rises and rises[-1] >= driven.start_s, "no rise"):
        # a poll is two ref2 cycles, and the plant samples lock once a reference period
        late = driven.locked_s - rises[-1]
        record.check("lock seen within a poll of the pin", -bench.period_s / 2 <= late <= 3 * bench.period_s,
                     f"{late * 1e9:.1f} ns")
        record.figure("flag_s", rises[-1] - driven.start_s)
    record.figure("lock_s", seconds)
    record.figure("polls", outcome.polls)
    record.figure("band", outcome.band)
    record.figure("trim", outcome.trim)
    record.figure("count", outcome.count)
    return outcome


async def cold_start(dut, name):
    record = Record(f"bringup_cold_{name}")
    bench = Bench(dut)
    await bench.start(base_params(), COLD_REFERENCES[name])
    driven = Driven(bench)
    if await lock_by_routine(bench, record, driven) is not None:
        await bench.cycles(64)
        found = await driven.check_lock()
        check_code(record, driven, "check after lock", found, Code.OK)
    bench.stop()
    record.verdict()


@cocotb.test()
async def bringup_cold_121m9(dut):
    await cold_start(dut, "121m9")


@cocotb.test()
async def bringup_cold_125m(dut):
    await cold_start(dut, "125m")


@cocotb.test()
async def bringup_cold_128m1(dut):
    await cold_start(dut, "128m1")


@cocotb.test()
async def bringup_dead_oscillator(dut):
    record = Record("bringup_dead_oscillator")
    bench = Bench(dut)
    await bench.start(base_params(), 125e6, dead=True)
    driven = Driven(bench)
    outcome = await driven.bring_up()
    check_code(record, driven, "bring-up", outcome.code, Code.ERROR_SEARCH_FAILED)
    record.check("ended before the bound", outcome.polls < POLL_BOUND, f"{outcome.polls} polls")
    record.check("never locked", max(bench.plant.lock) == 0, "lock was flagged")
    record.check("oscillator off after the failure", not bit(dut.vco_en), "vco_en high")
    if driven.start_s is not None:
        record.figure("fail_s", now_s() - driven.start_s)
    record.figure("polls", outcome.polls)
    bench.stop()
    record.verdict()


@cocotb.test()
async def bringup_short_bound(dut):
    record = Record("bringup_short_bound")
    bench = Bench(dut)
    await bench.start(base_params(), 125e6)
    driven = Driven(bench)
    outcome = await driven.bring_up(bound=SHORT_BOUND)
    check_code(record, driven, "bring-up", outcome.code, Code.ERROR_POLL_BOUND)
    record.check(f"exactly {SHORT_BOUND} polls", outcome.polls == driven.polls == SHORT_BOUND,
                 f"{outcome.polls} by the routine, {driven.polls} on the bus")
    status = await bench.bus.read(regmap.STATUS)
    record.check("logic left searching", status & regmap.STATUS_SEARCHING and not bit(dut.lock), f"STATUS {status:#06x}")
    bench.stop()
    record.verdict()


BAD_INPUTS = [
    ("missing read", {"read": False}, {}),
    ("missing write", {"write": False}, {}),
    ("null table", {}, {"table": None}),
    ("table code 16", {}, {"table": [*TRIM_TABLE[:15], 16]}),
    ("bias 16", {}, {"bias": 16}),
    ("null result", {}, {"with_result": False}),
    ("zero bound", {}, {"bound": 0}),
]


@cocotb.test()
async def bringup_bad_inputs(dut):
    record = Record("bringup_bad_inputs")
    bench = Bench(dut)
    await bench.start(base_params(), 125e6)
    for name, callbacks, options in BAD_INPUTS:
        driven = Driven(bench, **callbacks)
        before = now_s()
        outcome = await driven.bring_up(**{"bias": 3, "table": [15] * 16, **options})
        check_code(record, driven, name, outcome.code, Code.ERROR_ARGUMENT)
        record.check(f"{name}: no bus access", driven.io.accesses == 0, f"{driven.io.accesses} accesses")
        record.check(f"{name}: no simulated time", now_s() == before, f"{(now_s() - before) * 1e9:.1f} ns")

    # the registers still hold their reset values
    for address in (regmap.CTRL, regmap.BIAS, regmap.STATUS, regmap.TRIM_TABLE, regmap.TRIM_TABLE + 15):
        found = await bench.bus.read(address)
        expected = regmap.RESET.get(address, regmap.TRIM_TABLE_RESET)
        record.check(f"{address:#04x} untouched", found == expected, f"{found:#06x}, not {expected:#06x}")
    record.check("oscillator still off", not bit(dut.vco_en), "vco_en high")
    bench.stop()
    record.verdict()


@cocotb.test()
async def bringup_reference_lost(dut):
    record = Record("bringup_reference_lost")
    bench = Bench(dut)
    await bench.start(base_params(), 125e6)
    driven = Driven(bench)
    if await lock_by_routine(bench, record, driven) is None:
        bench.stop()
        record.verdict()
        return
    check_code(record, driven, "check before the stop", await driven.check_lock(), Code.OK)

    # no register access can complete while ref2 stands still
    bench.plant.reference_on = False
    stopped = now_s()
    dropped = await lock_drop(dut, STOP_S)
    if record.check("lock pin drops without the reference", dropped is not None, f"lock held for {STOP_S * 1e6:.1f} us"):
        record.figure("drop_s", dropped)
        record.check("lock drops within 1 us", dropped <= DROP_LIMIT_S, f"{dropped * 1e9:.0f} ns")
    await Timer(max(1, round((stopped + STOP_S - now_s()) / STEP_S)), "step")
    bench.plant.reference_on = True

    # ref2 restarts with the reference, and the stop reaches STATUS through a two-stage synchroniser,
    # so a read within about two ref2 cycles of the return still shows the lock
    found = []
    while len(found) < RETURN_CHECKS and (not found or found[-1] == Code.OK):
        found.append(await driven.check_lock())
    record.figure("checks_before_reference_lost", len(found) - 1)
    check_code(record, driven, f"check within {RETURN_CHECKS} reads of the return", found[-1], Code.ERROR_REFERENCE_LOST)

    # a second bring-up clears the sticky bits and locks again
    outcome = await driven.bring_up()
    if check_code(record, driven, "second bring-up", outcome.code, Code.OK):
        record.figure("relock_s", driven.locked_s - driven.start_s)
        check_code(record, driven, "check after the second bring-up", await driven.check_lock(), Code.OK)
    bench.stop()
    record.verdict()
