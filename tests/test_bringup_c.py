import re

import pytest

from model.trim import TRIM_TABLE
from tb import bringup, regmap
from tb.bringup import BuildError, Code, Io, Routine

BIAS = 8
BOUND = 50
STICKY = regmap.STATUS_LOSS_OF_LOCK | regmap.STATUS_REFERENCE_LOST
SATURATED = {regmap.BIAS: regmap.BIAS_DAC_MAX,
             **{regmap.TRIM_TABLE + band: regmap.TRIM_TABLE_CODE_MAX for band in range(regmap.TRIM_TABLE_COUNT)}}


class BusFault(RuntimeError):
    pass


class Model:
    """The registers as the logic holds them; STATUS reads follow a script after the start, its last value repeated."""

    def __init__(self, script=(regmap.STATUS_LOCKED,), band=6, trim=4, count=192, fail_at=None, ignored=()):
        self.registers = dict(regmap.RESET)
        for band_index in range(regmap.TRIM_TABLE_COUNT):
            self.registers[regmap.TRIM_TABLE + band_index] = regmap.TRIM_TABLE_RESET
        self.registers[regmap.BAND] = band
        self.registers[regmap.TRIM] = trim << regmap.TRIM_OVERRIDE_SHIFT | trim
        self.registers[regmap.COUNT] = count
        self.script = list(script)
        self.fail_at = fail_at
        self.ignored = set(ignored)
        self.accesses = []
        self.started = False
        self.polls = 0

    def _access(self, kind, address, value=None):
        self.accesses.append((kind, address, value))
        if self.fail_at is not None and len(self.accesses) == self.fail_at:
            raise BusFault(f"{kind} of {address:#04x} failed")

    def read(self, address):
        self._access("read", address)
        if address == regmap.STATUS and self.started:
            value = self.script[min(self.polls, len(self.script) - 1)]
            self.polls += 1
            return value
        return self.registers.get(address, 0)

    def write(self, address, value):
        self._access("write", address, value)
        if address in self.ignored:
            return
        if address == regmap.CTRL:
            self.started = bool(value & regmap.CTRL_START)
            self.registers[address] = value & (regmap.CTRL_ENABLE | regmap.CTRL_RELOCK_ON_LOSS)
        elif address in SATURATED:
            self.registers[address] = min(value, SATURATED[address])

    def writes(self):
        return [(address, value) for kind, address, value in self.accesses if kind == "write"]

    def status_reads(self):
        return sum(1 for kind, address, _ in self.accesses if kind == "read" and address == regmap.STATUS)


@pytest.fixture(scope="session")
def routine(tmp_path_factory):
    return Routine(bringup.build(tmp_path_factory.mktemp("sw")))


def run(routine, model, **options):
    io = Io(model.read, model.write)
    arguments = {"bias": BIAS, "table": TRIM_TABLE, "relock": False, "bound": BOUND, "with_result": True}
    arguments.update(options)
    return routine.bring_up(io, **arguments), io


# bad inputs

@pytest.mark.parametrize("options", [
    {"table": None},
    {"table": [*TRIM_TABLE[:15], 16]},
    {"table": [16, *TRIM_TABLE[1:]]},
    {"bias": 16},
    {"bias": 0xFFFF},
    {"with_result": False},
    {"bound": 0},
], ids=["null table", "last code 16", "first code 16", "bias 16", "bias 0xffff", "null result", "zero bound"])
def test_bad_argument_makes_no_access(routine, options):
    model = Model()
    outcome, io = run(routine, model, **options)
    assert outcome.code == Code.ERROR_ARGUMENT
    assert model.accesses == []
    assert io.accesses == 0


@pytest.mark.parametrize("missing", ["read", "write", "both"])
def test_missing_callback_makes_no_access(routine, missing):
    model = Model()
    io = Io(None if missing in ("read", "both") else model.read, None if missing in ("write", "both") else model.write)
    outcome = routine.bring_up(io, BIAS, TRIM_TABLE, bound=BOUND)
    assert outcome.code == Code.ERROR_ARGUMENT
    assert model.accesses == []
    assert routine.check_lock(io) == Code.ERROR_ARGUMENT
    assert model.accesses == []


def test_null_io(routine):
    assert routine.bring_up(None, BIAS, TRIM_TABLE, bound=BOUND).code == Code.ERROR_ARGUMENT
    assert routine.check_lock(None) == Code.ERROR_ARGUMENT


def test_binding_refuses_a_short_table_or_a_negative_value(routine):
    io = Io(Model().read, Model().write)
    with pytest.raises(ValueError, match="16"):
        routine.bring_up(io, BIAS, TRIM_TABLE[:15], bound=BOUND)
    with pytest.raises(ValueError, match="bias"):
        routine.bring_up(io, -1, TRIM_TABLE, bound=BOUND)
    assert io.accesses == 0


# bus faults and read-back

@pytest.mark.parametrize("fail_at", [1, 2, 3, 4, 35, 36, 37, 38, 39, 40, 42])
def test_failed_access_ends_the_routine(routine, fail_at):
    # access 1 is the CTRL write, 2 and 3 BIAS, 4 to 35 the table, 36 and 37 the clear and the
    # start, 38 and 39 the polls, 40 to 42 the results
    model = Model(script=[regmap.STATUS_SEARCHING, regmap.STATUS_LOCKED], fail_at=fail_at)
    outcome, io = run(routine, model)
    assert outcome.code == Code.ERROR_BUS
    assert len(model.accesses) == fail_at
    assert len(io.errors) == 1 and isinstance(io.errors[0], BusFault)


def test_callback_returning_no_value_fails_the_read(routine):
    model = Model()
    io = Io(lambda address: None, model.write)
    outcome = routine.bring_up(io, BIAS, TRIM_TABLE, bound=BOUND)
    assert outcome.code == Code.ERROR_BUS
    assert isinstance(io.errors[0], ValueError)


@pytest.mark.parametrize("ignored", [regmap.BIAS, regmap.TRIM_TABLE, regmap.TRIM_TABLE + 15])
def test_write_not_taken_is_a_readback_error(routine, ignored):
    model = Model(ignored=[ignored])
    outcome, _ = run(routine, model, bias=3, table=[9] * 16)
    assert outcome.code == Code.ERROR_READBACK
    assert model.writes()[-1][0] == ignored
    assert not model.started


# the sequence

@pytest.mark.parametrize("relock", [False, True])
def test_sequence_of_writes(routine, relock):
    model = Model()
    outcome, _ = run(routine, model, relock=relock)
    assert outcome.code == Code.OK
    start = regmap.CTRL_ENABLE | regmap.CTRL_START | (regmap.CTRL_RELOCK_ON_LOSS if relock else 0)
    table = [(regmap.TRIM_TABLE + band, code) for band, code in enumerate(TRIM_TABLE)]
    assert model.writes() == [(regmap.CTRL, 0), (regmap.BIAS, BIAS), *table, (regmap.STATUS, STICKY), (regmap.CTRL, start)]
    reads = [address for kind, address, _ in model.accesses if kind == "read"]
    assert reads[:17] == [regmap.BIAS, *(regmap.TRIM_TABLE + band for band in range(16))]
    for band, code in enumerate(TRIM_TABLE):
        assert model.registers[regmap.TRIM_TABLE + band] == code


def test_lock_reads_band_trim_and_count(routine):
    searching = [regmap.STATUS_SEARCHING] * 9
    model = Model(script=[*searching, 0, regmap.STATUS_LOCKED], band=11, trim=10, count=191)
    outcome, _ = run(routine, model)
    assert outcome.code == Code.OK
    assert (outcome.band, outcome.trim, outcome.count) == (11, 10, 191)
    assert outcome.polls == 11 == model.polls
    assert [address for _, address, _ in model.accesses[-3:]] == [regmap.BAND, regmap.TRIM, regmap.COUNT]


def test_lock_on_the_last_poll(routine):
    model = Model(script=[regmap.STATUS_SEARCHING] * (BOUND - 1) + [regmap.STATUS_LOCKED])
    outcome, _ = run(routine, model)
    assert outcome.code == Code.OK
    assert outcome.polls == BOUND


@pytest.mark.parametrize("bound", [1, 2, 17, 1000])
def test_never_locking_stops_at_the_bound(routine, bound):
    model = Model(script=[regmap.STATUS_SEARCHING])
    outcome, _ = run(routine, model, bound=bound)
    assert outcome.code == Code.ERROR_POLL_BOUND
    assert outcome.polls == bound == model.polls == model.status_reads()
    assert model.accesses[-1] == ("read", regmap.STATUS, None)


@pytest.mark.parametrize("status, code", [
    (regmap.STATUS_SEARCH_FAILED, Code.ERROR_SEARCH_FAILED),
    (regmap.STATUS_REFERENCE_LOST | regmap.STATUS_LOSS_OF_LOCK, Code.ERROR_REFERENCE_LOST),
    (regmap.STATUS_REFERENCE_LOST | regmap.STATUS_SEARCHING, Code.ERROR_REFERENCE_LOST),
    (regmap.STATUS_LOSS_OF_LOCK, Code.ERROR_LOSS_OF_LOCK),
    (regmap.STATUS_LOSS_OF_LOCK | regmap.STATUS_LOCKED, Code.ERROR_LOSS_OF_LOCK),
], ids=["search_failed", "reference_lost", "reference_lost while searching", "loss_of_lock", "loss_of_lock and locked"])
def test_status_errors(routine, status, code):
    model = Model(script=[regmap.STATUS_SEARCHING] * 4 + [status])
    outcome, _ = run(routine, model)
    assert outcome.code == code
    assert outcome.polls == 5
    assert model.accesses[-1] == ("read", regmap.STATUS, None)


# the check after lock

@pytest.mark.parametrize("status, code", [
    (regmap.STATUS_LOCKED, Code.OK),
    (regmap.STATUS_LOCKED | regmap.STATUS_LOSS_OF_LOCK, Code.ERROR_LOSS_OF_LOCK),
    (regmap.STATUS_LOSS_OF_LOCK | regmap.STATUS_REFERENCE_LOST, Code.ERROR_REFERENCE_LOST),
    (regmap.STATUS_LOCKED | regmap.STATUS_LOSS_OF_LOCK | regmap.STATUS_REFERENCE_LOST, Code.ERROR_REFERENCE_LOST),
    (0, Code.ERROR_LOSS_OF_LOCK),
    (regmap.STATUS_SEARCHING, Code.ERROR_LOSS_OF_LOCK),
    (regmap.STATUS_SEARCH_FAILED, Code.ERROR_LOSS_OF_LOCK),
])
def test_check_lock(routine, status, code):
    model = Model(script=[status])
    model.started = True
    io = Io(model.read, model.write)
    assert routine.check_lock(io) == code
    assert model.accesses == [("read", regmap.STATUS, None)]


def test_check_lock_bus_fault(routine):
    model = Model(fail_at=1)
    assert routine.check_lock(Io(model.read, model.write)) == Code.ERROR_BUS


# names and the binding

def test_every_code_has_its_own_name(routine):
    names = [routine.name(code) for code in Code]
    assert len(set(names)) == len(names)
    assert routine.name(Code.OK) == "ok"
    assert routine.name(Code.ERROR_POLL_BOUND) == "poll bound reached"
    assert routine.name(99) == routine.name(-1) == "unknown error"
    assert "unknown error" not in names


def test_codes_match_the_header():
    text = (bringup.ROOT / "sw" / "aubclk_bringup.h").read_text()
    body = re.search(r"enum aubclk_result \{(.*?)\};", text, re.DOTALL).group(1)
    found = {name: int(value) for name, value in re.findall(r"AUBCLK_(\w+) = (\d+)", body)}
    assert found == {code.name: code.value for code in Code}


def test_build_without_gcc(monkeypatch, tmp_path):
    monkeypatch.setattr(bringup.shutil, "which", lambda name: None)
    with pytest.raises(BuildError, match="gcc is not installed"):
        bringup.build(tmp_path)


def test_build_failure_names_the_compiler_output(monkeypatch, tmp_path):
    source = tmp_path / "broken.c"
    source.write_text("int broken(void) { return; }\n")
    monkeypatch.setattr(bringup, "SOURCE", source)
    with pytest.raises(BuildError, match="gcc exited with 1"):
        bringup.build(tmp_path / "out")


def test_missing_library(tmp_path, monkeypatch):
    with pytest.raises(BuildError, match="no bring-up library"):
        Routine(tmp_path / "missing.so")
    monkeypatch.delenv(bringup.LIBRARY_ENV, raising=False)
    with pytest.raises(BuildError, match=bringup.LIBRARY_ENV):
        bringup.load()
