"""Duty cycle and current of the output buffers at the IP ports, driven by the oscillator and loaded by the lane drivers."""

import numpy as np

from bench.spice import Corner, SimulationError, cpu_seconds, deck, figure, read_table, run
from measure import crossings
from measure.buffer import follower_duty

DAC_CODE = 8
BAND = 8
STEP = 4e-12
SETTLE = 6e-9
STOP = 12e-9
LEAST_CYCLES = 16

BODY = """
vdd vdd 0 {vdd}
vbufp vdd_bufp 0 {vdd}
vbufn vdd_bufn 0 {vdd}
vctrl vctrl 0 {hold}

* oscillator and divider
xvco vdd 0 tankp tankn vctrl vdd {dac} {bank} vco
xdiv vdd 0 vdd tankp tankn divp divn div_cml
cw_divp divp 0 10f ; cml2cmos input and 50 um m2
cw_divn divn 0 10f

* buffers into the lane drivers
xbufp vdd_bufp 0 tankp clk_out_p outbuf
xbufn vdd_bufn 0 tankn clk_out_n outbuf
cw_clk_out_p clk_out_p 0 10f ; 100 um m2 to the lane driver
cw_clk_out_n clk_out_n 0 10f
xlanep clk_out_p 0 0 vdd vdd lanep sky130_fd_sc_hd__clkbuf_16
xlanen clk_out_n 0 0 vdd vdd lanen sky130_fd_sc_hd__clkbuf_16
cw_lanep lanep 0 20f ; 100 um m3 to the lane serializers
cw_lanen lanen 0 20f

.ic v(tankp)={kick_high} v(tankn)={kick_low}
"""

CONTROL = """
tran {step} {stop} 0 {step}
wrdata buffer.txt v(tankp) v(tankn) v(clk_out_p) v(clk_out_n) i(vbufp) i(vbufn)
"""


def deck_text(corner):
    vdd = corner.vdd
    dac = " ".join("vdd" if DAC_CODE >> bit & 1 else "0" for bit in range(4))
    bank = " ".join("vdd" if bit < BAND else "0" for bit in range(15))
    body = BODY.format(vdd=vdd, hold=vdd / 2, dac=dac, bank=bank,
                       kick_high=vdd / 2 + 0.1, kick_low=vdd / 2 - 0.1)
    control = CONTROL.format(step=STEP, stop=STOP)
    return deck(corner, "buffer bench", body, control, parents=["vco"])


def main():
    corner = Corner()
    run(corner, "buffer", deck_text(corner))
    table = read_table(corner.dir / "buffer.txt")
    time = table["time"]
    level = corner.vdd / 2

    # the tank is the stimulus, and a tank that stops leaves nothing to measure
    tank = crossings(time, table["v(tankp)"] - table["v(tankn)"], 0.0, "rise")
    tank = tank[tank >= SETTLE]
    if tank.size < LEAST_CYCLES + 1:
        raise SimulationError(f"the tank has {tank.size} rising edges after settling")
    tank_rate = (tank.size - 1) / (tank[-1] - tank[0])
    settled = time >= SETTLE
    swing = [np.ptp(table[f"v(tank{side})"][settled]) / 2 for side in ("p", "n")]

    # whole tank cycles
    window = (time >= tank[0]) & (time <= tank[-1])
    duties = []
    currents = []
    for side in ("p", "n"):
        duty, counted = follower_duty(time, table[f"v(clk_out_{side})"], level, tank, LEAST_CYCLES)
        if not counted:
            print(f"clk_out_{side} does not follow the tank cycle for cycle", flush=True)
        duties.append(duty)
        supply = -table[f"i(vbuf{side})"][window]
        currents.append(np.trapezoid(supply, time[window]) / (tank[-1] - tank[0]))

    for duty in duties:
        figure("duty_pct", duty)
    for current in currents:
        figure("outbuf_ma", current * 1e3)
    figure("tank_ghz", tank_rate / 1e9)
    figure("tank_peak_v", min(swing))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    main()
