"""Reset test: every output known after reset, whatever fb2 and ref2 do."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from tb.figures import unknown_outputs
from tb.record import Record

OUTPUTS = ("rdata", "therm", "dac", "trim", "vco_en", "cp_en", "hold", "lock", "loss_of_lock")
REF2_NS = 16
FB2_NS = 15.7
RESET_CYCLES = 5
AFTER_CYCLES = 100


def snapshot(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS}


async def reset_test(dut, name, fb2, ref2_in_reset=True):
    """fb2 is 'z', '0', '1' or 'toggle'; ref2 may stay still until reset is released."""
    record = Record(name)
    dut.rst_n.value = 0
    for signal in ("vlow", "vhigh", "vnear_low", "vnear_high", "write", "read", "addr", "wdata"):
        getattr(dut, signal).value = 0
    if fb2 == "toggle":
        Clock(dut.fb2, FB2_NS, "ns").start()
    elif fb2 in ("0", "1"):
        dut.fb2.value = int(fb2)
    ref2 = Clock(dut.ref2, REF2_NS, "ns")
    if ref2_in_reset:
        ref2.start()
    else:
        dut.ref2.value = 0

    unknown = set()
    await Timer(1, "ns")
    unknown.update(unknown_outputs(snapshot(dut)))
    await Timer(RESET_CYCLES * REF2_NS, "ns")
    unknown.update(unknown_outputs(snapshot(dut)))
    if not ref2_in_reset:
        ref2.start()
        await Timer(RESET_CYCLES * REF2_NS, "ns")
        unknown.update(unknown_outputs(snapshot(dut)))
    dut.rst_n.value = 1
    for _ in range(AFTER_CYCLES):
        await FallingEdge(dut.ref2)
        unknown.update(unknown_outputs(snapshot(dut)))

    record.figure("unknown_outputs", sorted(unknown))
    record.check("every output known", not unknown, ", ".join(sorted(unknown)))
    record.verdict()


@cocotb.test()
async def reset_fb2_undriven(dut):
    await reset_test(dut, "reset_fb2_undriven", "z")


@cocotb.test()
async def reset_fb2_low(dut):
    await reset_test(dut, "reset_fb2_low", "0")


@cocotb.test()
async def reset_fb2_high(dut):
    await reset_test(dut, "reset_fb2_high", "1")


@cocotb.test()
async def reset_fb2_toggling(dut):
    await reset_test(dut, "reset_fb2_toggling", "toggle")


@cocotb.test()
async def reset_ref2_still(dut):
    await reset_test(dut, "reset_ref2_still", "0", ref2_in_reset=False)
