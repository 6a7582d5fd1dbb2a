"""Duty cycle and current of the output buffers at the IP ports, driven by the oscillator and loaded by the lane drivers."""

import numpy as np

from bench.measure import crossings, duty_cycle
from bench.spice import Corner, SimulationError, deck, figure, read_table, run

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


def rising_edges(time, wave, level, name):
    edges = crossings(time, wave, level, "rise")
    edges = edges[edges >= SETTLE]
    if edges.size < LEAST_CYCLES + 1:
        raise SimulationError(f"{name} has {edges.size} rising edges after settling")
    return edges


def main():
    corner = Corner()
    run(corner, "buffer", deck_text(corner))
    table = read_table(corner.dir / "buffer.txt")
    time = table["time"]
    settled = time >= SETTLE

    tank = rising_edges(time, table["v(tankp)"] - table["v(tankn)"], 0.0, "tank")
    tank_rate = (tank.size - 1) / (tank[-1] - tank[0])
    swing = [np.ptp(table[f"v(tank{side})"][settled]) / 2 for side in ("p", "n")]

    duties = []
    currents = []
    for side in ("p", "n"):
        name = f"clk_out_{side}"
        wave = table[f"v({name})"]

        # a stuck output is a clock of 0 or 100 % duty, and is printed as such
        if crossings(time[settled], wave[settled], corner.vdd / 2, "both").size == 0:
            duties.append(100.0 * float(wave[settled][-1] > corner.vdd / 2))
            supply = -table[f"i(vbuf{side})"][settled]
            currents.append(np.trapezoid(supply, time[settled]) / (time[-1] - SETTLE))
            continue
        edges = rising_edges(time, wave, corner.vdd / 2, name)

        # a buffer that skips tank cycles can still show a plausible duty cycle
        rate = (edges.size - 1) / (edges[-1] - edges[0])
        if abs(rate / tank_rate - 1) > 0.01:
            raise SimulationError(f"{name} runs at {rate / 1e9:.3f} GHz, the tank at {tank_rate / 1e9:.3f} GHz")

        duties.append(duty_cycle(time, wave, corner.vdd / 2, start=SETTLE, least_cycles=LEAST_CYCLES))
        window = (time >= edges[0]) & (time <= edges[-1])
        supply = -table[f"i(vbuf{side})"][window]
        currents.append(np.trapezoid(supply, time[window]) / (edges[-1] - edges[0]))

    for duty in duties:
        figure("duty_pct", duty)
    for current in currents:
        figure("outbuf_ma", current * 1e3)
    figure("tank_ghz", tank_rate / 1e9)
    figure("tank_peak_v", min(swing))


if __name__ == "__main__":
    main()
