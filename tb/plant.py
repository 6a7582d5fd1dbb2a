"""The loop model as the logic's plant: ref2, fb2 and the vmon levels from Loop, codes into it."""

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model.loop import Loop
from tb import vnear
from tb.edges import STEP_S, divide_by_two, period_start, thermometer_count

LATE_STEPS = 2


class PlantError(RuntimeError):
    pass


def level(signal, name):
    text = str(signal.value)
    if text not in ("0", "1"):
        raise PlantError(f"{name} is {text!r}")
    return text == "1"


class Plant:
    """Drives ref2 and fb2 one reference period at a time and samples the logic's outputs."""

    def __init__(self, dut, params, fref_hz, band=8, trim=8, vctrl=None, phase_error_s=0.0, dead=False):
        self.dut = dut
        self.params = params
        self.fref_hz = fref_hz
        self.dead = dead
        vctrl = params.vdd / 2 if vctrl is None else vctrl
        self.loop = Loop(params, fref_hz, band, trim, vctrl, phase_error_s)
        self.index = 0
        self.origin = get_sim_time("step")
        self.ref2 = 0
        self.fb2 = 0
        self.times = []
        self.lock = []
        self.loss = []
        self.vctrl = []
        self.errors = []
        self.bands = []
        self.released = []
        self.fb2_edges = 0
        self.forced = {}
        self.reference_on = True
        dut.ref2.value = 0
        dut.fb2.value = 0
        self.drive_monitor()

    def now_s(self):
        return get_sim_time("step") * STEP_S

    def drive_monitor(self):
        vctrl = self.loop.vctrl
        near_low, near_high = vnear.inner_window(self.params)
        levels = {
            "vlow": self.loop.vlow,
            "vhigh": self.loop.vhigh,
            "vnear_low": vctrl < near_low,
            "vnear_high": vctrl > near_high,
        }
        levels.update(self.forced)
        for name, value in levels.items():
            getattr(self.dut, name).value = int(value)

    def apply(self):
        dut = self.dut
        self.loop.band = thermometer_count(str(dut.therm.value))
        trim = str(dut.trim.value)
        if set(trim) - set("01"):
            raise PlantError(f"trim is {trim!r}")
        self.loop.trim = int(trim, 2)
        self.loop.hold = level(dut.hold, "hold")
        self.loop.pump_on = level(dut.cp_en, "cp_en")
        self.loop.vco_on = level(dut.vco_en, "vco_en") and not self.dead

    async def wait_until(self, step):
        delay = step - get_sim_time("step")
        # an edge within a step of the period's end can round past the next start
        if delay < -LATE_STEPS:
            raise PlantError("the plant fell behind the simulator")
        if delay > 0:
            await Timer(delay, "step")

    async def run(self):
        """Free-running plant, one reference period per turn, until the test ends."""
        while True:
            start = self.origin + period_start(self.index, self.fref_hz)
            await self.wait_until(start)
            self.apply()
            edges = self.loop.period(self.reference_on)
            if self.reference_on:
                self.ref2 ^= 1
                self.dut.ref2.value = self.ref2
            self.times.append(start * STEP_S)
            self.lock.append(int(level(self.dut.lock, "lock")))
            self.loss.append(int(level(self.dut.loss_of_lock, "loss_of_lock")))
            self.vctrl.append(self.loop.vctrl)
            self.errors.append(self.loop.phase_error_s)
            self.bands.append(self.loop.band)
            self.released.append(self.loop.pump_on and not self.loop.hold)
            changes, self.fb2 = divide_by_two(edges, start * STEP_S, self.fb2)
            for step, value in changes:
                await self.wait_until(step)
                self.dut.fb2.value = value
                self.fb2_edges += value
            self.drive_monitor()
            self.index += 1
