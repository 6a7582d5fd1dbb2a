"""Register port, reset and bring-up around the plant."""

import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.loop import REFERENCES_HZ, trim_table
from model.params import LoopParams
from model.trim import TRIM_TABLE
from tb import regmap
from tb.edges import STEP_S
from tb.plant import Plant

PARAMS_ENV = "AUBCLK_PARAMS"

BIAS_CODE = 8
RESET_CYCLES = 4
PIN_POLL_S = 4e-9


def base_params():
    """The fitted set named by AUBCLK_PARAMS, or the plan's first cut."""
    path = os.environ.get(PARAMS_ENV)
    return LoopParams.from_json(path) if path else LoopParams.plan()


def range_table():
    """The table over the whole reference range, for a case in which no band locks to its own reference."""
    return trim_table(base_params(), REFERENCES_HZ)


class Bus:
    """The register port, driven between ref2 falling edges."""

    def __init__(self, dut):
        self.dut = dut
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.write.value = 0
        dut.read.value = 0

    async def write(self, address, data):
        """Write one register; returns the time of the ref2 edge that takes it, in seconds."""
        dut = self.dut
        await FallingEdge(dut.ref2)
        dut.addr.value = address
        dut.wdata.value = data
        dut.write.value = 1
        await RisingEdge(dut.ref2)
        taken = get_sim_time("step") * STEP_S
        await FallingEdge(dut.ref2)
        dut.write.value = 0
        return taken

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref2)
        dut.addr.value = address
        dut.read.value = 1
        await FallingEdge(dut.ref2)
        dut.read.value = 0
        text = str(dut.rdata.value)
        if set(text) - set("01"):
            raise AssertionError(f"rdata is {text!r} after a read of {address:#04x}")
        return int(text, 2)


class Bench:
    """The logic, its plant and its register port for one case."""

    def __init__(self, dut):
        self.dut = dut
        self.bus = Bus(dut)
        self.plant = None
        self.task = None
        self.period_s = None

    async def start(self, params, fref_hz, dead=False, phase_error_s=0.0):
        """Reset the logic and start a fresh plant; the reset is held for a few ref2 cycles."""
        dut = self.dut
        if self.task is not None:
            self.task.cancel()
        dut.rst_n.value = 0
        for name in ("vlow", "vhigh", "vnear_low", "vnear_high"):
            getattr(dut, name).value = 0
        await Timer(1, "ns")
        self.plant = Plant(dut, params, fref_hz, dead=dead, phase_error_s=phase_error_s)
        self.task = cocotb.start_soon(self.plant.run())
        self.period_s = 2.0 / fref_hz
        for _ in range(RESET_CYCLES):
            await FallingEdge(dut.ref2)
        dut.rst_n.value = 1
        await FallingEdge(dut.ref2)

    async def bring_up(self, relock=False, table=None):
        """BIAS and TRIM_TABLE as the bring-up routine writes them, then CTRL.start; returns the start time."""
        await self.bus.write(regmap.BIAS, BIAS_CODE)
        for band, code in enumerate(table or TRIM_TABLE):
            await self.bus.write(regmap.TRIM_TABLE + band, code)
        ctrl = regmap.CTRL_ENABLE | regmap.CTRL_START | (regmap.CTRL_RELOCK_ON_LOSS if relock else 0)
        return await self.bus.write(regmap.CTRL, ctrl)

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref2)

    async def until(self, predicate, bound):
        """ref2 cycles until predicate holds, or None when the bound is reached first."""
        for cycle in range(1, bound + 1):
            await FallingEdge(self.dut.ref2)
            if predicate():
                return cycle
        return None

    async def status_until(self, mask, bound):
        """Poll STATUS until a bit of mask is set; the value, or None after bound ref2 cycles (two a read)."""
        for _ in range(bound // 2):
            value = await self.bus.read(regmap.STATUS)
            if value & mask:
                return value
        return None

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None


def bit(signal):
    text = str(signal.value)
    if text not in ("0", "1"):
        raise AssertionError(f"{signal._name} is {text!r}")
    return text == "1"


async def lock_drop(dut, bound_s):
    """Seconds until the lock pin falls, or None; polled on a timer, since ref2 may be stopped."""
    waited = 0.0
    while waited < bound_s:
        if not bit(dut.lock):
            return waited
        await Timer(round(PIN_POLL_S / STEP_S), "step")
        waited += PIN_POLL_S
    return None
