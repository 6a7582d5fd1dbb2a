"""Pump bench: currents and trim, PFD overlap, lock offset, disabled pump, hold, vmon trips and the spur at lock."""

import resource
import sys

import numpy as np

from bench import measure
from bench.measure_pump import (bank_lock_points, capacitance, charge_per_period, largest_departure,
                                largest_step_pct, lock_offset, mismatch_pct, monotone_lock, overlap,
                                ripple_amplitude, spur_dbc, trip_point, value_at)
from bench.spice import Corner, SimulationError, deck, figure, read_table, run

FREF = 125e6
PERIOD = 1 / FREF
RATIO = 32
TARGET = FREF * RATIO
TRIM_CODE = 8
BIAS_CODE = 8
BANDS = 16
WINDOW_MARGIN = 0.35
PROBE_BANDS = (0, 15)
CAP_FREQUENCY = 1e6

# lock offset runs: in phase and with the reference leading, vctrl held
LEAD = 25e-12
OFFSET_CYCLES = 2
CHARGE_STEP = 10e-12

# disabled pump, a large lead so that every pulse is wide
DISABLED_LEAD = 1e-9
DISABLED_CYCLES = 4

# start-up wait of the sequencer, 64 ref2 cycles at the lowest reference
HOLD_WAIT = 64 * 2 / 121.9e6
HOLD_STEP = 1e-9

# tuning runs: the first level after the oscillator's start, each later one after a vctrl step
TUNING_LEVELS = 5
TUNING_START = 20e-9
TUNING_SEGMENT = 7e-9
TUNING_WINDOW = 5e-9

# spur run with the oscillator running, whole reference periods after the first
SPUR_CYCLES = 5
SPUR_SKIP = 1
FVCO_MAX = 4.6e9

# each transient runs a little past its last measuring window
TAIL = 0.2e-9


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def window(vdd):
    return [WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN]


def tuning_levels(vdd):
    return list(np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, TUNING_LEVELS))


def trim_sources(vdd, code):
    return "\n".join(f"vtr{index} tr{index} 0 {vdd * bit:g}" for index, bit in enumerate(bits(code, 4)))


def vmon_lines():
    return ("xvmon vdd 0 vctrl vlow vhigh vmon\n"
            "xlow vlow 0 0 vdd vdd low_n sky130_fd_sc_hd__inv_1\n"
            "xhigh vhigh 0 0 vdd vdd high_n sky130_fd_sc_hd__inv_1\n")


def vco_lines(vdd, band, enable="vco_en"):
    """The vco parent with its output buffers, lane drivers and the divider's first stages as loads."""
    bank = " ".join("vdd" if index < band else "0" for index in range(BANDS - 1))
    dac = "\n".join(f"vdac{index} dac{index} 0 {vdd * bit:g}" for index, bit in enumerate(bits(BIAS_CODE, 4)))
    return (f"{dac}\n"
            f"xvco vdd 0 tankp tankn vctrl {enable} dac0 dac1 dac2 dac3 {bank} vco\n"
            "xbufp vdd 0 tankp outp outbuf\n"
            "xbufn vdd 0 tankn outn outbuf\n"
            "xloadp outp 0 0 vdd vdd lanep sky130_fd_sc_hd__clkbuf_16\n"
            "xloadn outn 0 0 vdd vdd lanen sky130_fd_sc_hd__clkbuf_16\n"
            f"xcml vdd 0 {enable} tankp tankn cmlp cmln div_cml\n"
            f"xconv vdd 0 {enable} cmlp cmln clk2g cml2cmos\n"
            "xdiv1 vdd 0 clk2g clk1g div_tspc\n")


def start_state(vdd, level):
    # the PFD has a DC solution with both outputs on, in which the dump buffer is driven away from vctrl
    # and takes 15 ns to slew back, so both start in the state they hold between pulses
    return f".ic v(xpfd.up_n)={vdd:g} v(xpfd.dn_n)={vdd:g} v(xcp.dump)={level:g}"


def clock_source(name, vdd, delay):
    # 100 ohm source with 100 ps edges, buffered by a kit cell as the logic would be
    return (f"v{name} {name}_src 0 pulse(0 {vdd:g} {delay:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})\n"
            f"r{name} {name}_src {name}_pad 100\n"
            f"xb{name} {name}_pad 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\n")


def pump_currents(corner):
    """Up and down current (A) into vctrl held at each window point, for every trim code, switches static."""
    vdd = corner.vdd
    # the code is swept as a voltage and split into bits outside the pump
    lines = [f"vdd vdd 0 {vdd:g}", "vcode code 0 0", f"ven en 0 {vdd:g}", "vhold hold 0 0",
             f"vhi high 0 {vdd:g}", "vlo low 0 0"]
    lines += [f"btr{index} tr{index} 0 v={vdd:g}*(floor(v(code)/{2 ** index}+0.01)"
              f"-2*floor(v(code)/{2 ** (index + 1)}+0.01))" for index in range(4)]
    for point, level in enumerate(window(vdd)):
        lines += [f"vsource{point} source{point} 0 {level:g}", f"vsink{point} sink{point} 0 {level:g}",
                  f"xsource{point} vdd 0 en hold high low low high tr0 tr1 tr2 tr3 source{point} cp",
                  f"xsink{point} vdd 0 en hold low high high low tr0 tr1 tr2 tr3 sink{point} cp"]
    names = " ".join(f"i(vsource{point}) i(vsink{point})" for point in range(3))
    run(corner, "pump_dc", deck(corner, "pump currents", "\n".join(lines), f"dc vcode 0 15 1\nwrdata pump_dc.txt {names}"))
    table = read_table(corner.dir / "pump_dc.txt")
    if not np.array_equal(np.rint(table["v-sweep"]).astype(int), np.arange(16)):
        raise SimulationError("pump_dc did not sweep the 16 trim codes")
    up = np.array([table[f"i(vsource{point})"] for point in range(3)])
    down = np.array([-table[f"i(vsink{point})"] for point in range(3)])
    return up, down


def vmon_trips(corner):
    vdd = corner.vdd
    body = f"vdd vdd 0 {vdd:g}\nvctrl vctrl 0 {vdd / 2:g}\n{vmon_lines()}"
    run(corner, "vmon_dc", deck(corner, "vmon trip points", body,
                                f"dc vctrl 0 {vdd:g} 0.001\nwrdata vmon_dc.txt v(vlow) v(vhigh)"))
    table = read_table(corner.dir / "vmon_dc.txt")
    low = trip_point(table["v-sweep"], table["v(vlow)"], vdd / 2, "fall")
    high = trip_point(table["v-sweep"], table["v(vhigh)"], vdd / 2, "rise")
    return low, high


def pump_pulses(corner, name, level, lead):
    """PFD and pump with vctrl held at level and the reference leading by lead; net charge a period and overlap."""
    vdd = corner.vdd
    body = (f"vdd vdd 0 {vdd:g}\n{clock_source('ref', vdd, 1e-9)}{clock_source('fb', vdd, 1e-9 + lead)}"
            f"xpfd vdd 0 ref fb up upb dn dnb pfd\nven en 0 {vdd:g}\nvhold hold 0 0\n{trim_sources(vdd, TRIM_CODE)}\n"
            f"vport vctrl 0 {level:g}\nxcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp\n{vmon_lines()}"
            f"{start_state(vdd, level)}")
    stop = OFFSET_CYCLES * PERIOD
    control = (f"tran {CHARGE_STEP:g} {stop + TAIL:g} 0 {CHARGE_STEP:g}\n"
               f"wrdata {name}.txt i(vport) v(xcp.so_gate) v(xcp.do_gate)")
    run(corner, name, deck(corner, "pump pulses with vctrl held", body, control))
    table = read_table(corner.dir / f"{name}.txt")
    # current into the port source is charge delivered to vctrl
    start = PERIOD
    charge = charge_per_period(table["time"], table["i(vport)"], start, stop, OFFSET_CYCLES - 1)
    width = overlap(table["time"], table["v(xcp.so_gate)"], table["v(xcp.do_gate)"], vdd / 2, start, stop,
                    OFFSET_CYCLES - 1)
    return charge, width


def disabled_pump(corner):
    """Largest move of vctrl on the filter while the PFD runs with the pump disabled, en low or hold high (V)."""
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd:g}", clock_source("ref", vdd, 1e-9), clock_source("fb", vdd, 1e-9 + DISABLED_LEAD),
             trim_sources(vdd, TRIM_CODE), f"von on 0 {vdd:g}", "voff off 0 0"]
    # one pump with en low, one held; both PFDs see the same clocks
    for tag, enable, hold in (("en", "off", "off"), ("hold", "on", "on")):
        lines += [f"xpfd_{tag} vdd 0 ref fb up_{tag} upb_{tag} dn_{tag} dnb_{tag} pfd",
                  f"xcp_{tag} vdd 0 {enable} {hold} up_{tag} upb_{tag} dn_{tag} dnb_{tag} tr0 tr1 tr2 tr3 vc_{tag} cp",
                  f"xlf_{tag} vc_{tag} 0 lf"]
    lines.append(f".ic v(vc_en)={vdd / 2:g} v(xlf_en.mid)={vdd / 2:g} v(vc_hold)={vdd / 2:g} v(xlf_hold.mid)={vdd / 2:g}")
    stop = DISABLED_CYCLES * PERIOD
    control = f"tran {CHARGE_STEP:g} {stop:g} 0 {CHARGE_STEP:g}\nwrdata disabled.txt v(vc_en) v(vc_hold)"
    run(corner, "disabled", deck(corner, "disabled pump", "\n".join(lines), control))
    table = read_table(corner.dir / "disabled.txt")
    # the first edge is at 1 ns; the start is taken just before it
    return [largest_departure(table["time"], table[column], 0.9e-9) for column in ("v(vc_en)", "v(vc_hold)")]


def hold_settling(corner):
    """vctrl minus vdd/2 at the end of the start-up wait, from vctrl and c1 at 0 and at vdd (V)."""
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", f"vhold hold 0 pwl(0 0 1n 0 1.1n {vdd:g})",
             f"vhi high 0 {vdd:g}", "vlo low 0 0", trim_sources(vdd, TRIM_CODE)]
    ic = []
    for tag, start in (("low", 0.0), ("high", vdd)):
        lines += [f"xcp_{tag} vdd 0 en hold low high low high tr0 tr1 tr2 tr3 vc_{tag} cp",
                  f"xlf_{tag} vc_{tag} 0 lf",
                  f"xvmon_{tag} vdd 0 vc_{tag} vlow_{tag} vhigh_{tag} vmon"]
        ic += [f"v(vc_{tag})={start:g}", f"v(xlf_{tag}.mid)={start:g}"]
    lines.append(".ic " + " ".join(ic))
    stop = HOLD_WAIT + 1.1e-9 + 20e-9
    control = f"tran {HOLD_STEP:g} {stop:g} 0 {HOLD_STEP:g} uic\nwrdata hold.txt v(vc_low) v(vc_high)"
    run(corner, "hold", deck(corner, "hold settling", "\n".join(lines), control))
    table = read_table(corner.dir / "hold.txt")
    at = 1.1e-9 + HOLD_WAIT
    return [value_at(table["time"], table[column], at) - vdd / 2 for column in ("v(vc_low)", "v(vc_high)")]


def tuning(corner, band, levels):
    """Oscillator frequency (Hz) of one band at each vctrl level, stepped in one run with vctrl driven."""
    vdd = corner.vdd
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:]):
        change = TUNING_START + index * TUNING_SEGMENT
        points += [(change, levels[index]), (change + 0.1e-9, level)]
    source = "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"
    body = (f"vdd vdd 0 {vdd:g}\nvvco_en vco_en 0 {vdd:g}\nvctrl vctrl 0 {source}\n{vco_lines(vdd, band)}"
            f".ic v(tankp)={vdd / 2 + 0.2:g} v(tankn)={vdd / 2 - 0.2:g}\n")
    stop = TUNING_START + (len(levels) - 1) * TUNING_SEGMENT
    step = 1 / (50 * FVCO_MAX)
    name = f"tuning_{band}"
    control = (f"tran {step:.4g} {stop + TAIL:g} 0 {step:.4g}\nlet differential = v(tankp) - v(tankn)\n"
               f"linearize differential\nwrdata {name}.txt differential")
    run(corner, name, deck(corner, f"oscillator tuning, band {band}", body, control, parents=["vco"]))
    table = read_table(corner.dir / f"{name}.txt")
    ends = [TUNING_START + index * TUNING_SEGMENT for index in range(len(levels))]
    return np.array([measure.frequency(table["time"], table["differential"], 0.0, start=end - TUNING_WINDOW,
                                       stop=end, least_cycles=12) for end in ends])


def lock_points(corner):
    """(band, vctrl, kvco) of every band that locks to 4.0 GHz inside the vmon window, from two tuning runs."""
    levels = tuning_levels(corner.vdd)
    curves = {band: tuning(corner, band, levels) for band in PROBE_BANDS}
    for band in PROBE_BANDS:
        print(f"# band {band}: " + ", ".join(f"{f / 1e9:.4f} GHz at {v:.3f} V" for v, f in zip(levels, curves[band])),
              file=sys.stderr)
    points = bank_lock_points(PROBE_BANDS, levels, curves, range(BANDS), TARGET, monotone_lock)
    for band, vctrl, kvco in points:
        print(f"# band {band} locks at {vctrl:.3f} V with {kvco / 1e6:.1f} MHz/V", file=sys.stderr)
    if not points:
        raise SimulationError(f"no band reaches {TARGET / 1e9:.2f} GHz inside {levels[0]:.2f} to {levels[-1]:.2f} V")
    return points


def vctrl_load(corner, band, level):
    """Capacitance on vctrl from the pump, vmon and the oscillator's varactor at a lock point (F)."""
    vdd = corner.vdd
    body = (f"vdd vdd 0 {vdd:g}\nven en 0 {vdd:g}\nvhold hold 0 0\nvup up 0 0\nvupb upb 0 {vdd:g}\nvdn dn 0 0\n"
            f"vdnb dnb 0 {vdd:g}\n{trim_sources(vdd, TRIM_CODE)}\nvport vctrl 0 dc {level:g} ac 1\n"
            f"xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp\n{vmon_lines()}"
            f"vvco_en vco_en 0 {vdd:g}\n{vco_lines(vdd, band)}")
    control = (f"ac lin 3 {CAP_FREQUENCY / 2:g} {CAP_FREQUENCY * 1.5:g}\nlet susceptance = -imag(i(vport))\n"
               "let hertz = real(frequency)\nwrdata vctrl_ac.txt hertz susceptance")
    run(corner, "vctrl_ac", deck(corner, "vctrl port admittance", body, control, parents=["vco"]))
    table = read_table(corner.dir / "vctrl_ac.txt")
    values = capacitance(table["hertz"], table["susceptance"])
    if values.size != 3 or np.ptp(values) > 0.05 * abs(values.mean()):
        raise SimulationError(f"vctrl load is not a capacitance: {values}")
    return float(values.mean())


def locked_ripple(corner, band, level, offset):
    """vctrl ripple (V peak) at fref with the oscillator running at a lock point and the pump at its lock offset."""
    vdd = corner.vdd
    body = (f"vdd vdd 0 {vdd:g}\n{clock_source('ref', vdd, 1e-9)}{clock_source('fb', vdd, 1e-9 + offset)}"
            f"xpfd vdd 0 ref fb up upb dn dnb pfd\nven en 0 {vdd:g}\nvhold hold 0 0\n{trim_sources(vdd, TRIM_CODE)}\n"
            f"xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp\nxlf vctrl 0 lf\n{vmon_lines()}"
            f"vvco_en vco_en 0 {vdd:g}\n{vco_lines(vdd, band)}"
            f"{start_state(vdd, level)} v(vctrl)={level:g} v(xlf.mid)={level:g} v(tankp)={vdd / 2 + 0.2:g} "
            f"v(tankn)={vdd / 2 - 0.2:g}\n")
    stop = SPUR_CYCLES * PERIOD
    step = 1 / (50 * FVCO_MAX)
    control = f"tran {step:.4g} {stop + TAIL:g} 0 {step:.4g}\nlinearize v(vctrl)\nwrdata spur_tran.txt v(vctrl)"
    run(corner, "spur_tran", deck(corner, "vctrl ripple at lock", body, control, parents=["vco"]))
    table = read_table(corner.dir / "spur_tran.txt")
    return ripple_amplitude(table["time"], table["v(vctrl)"], FREF, SPUR_SKIP * PERIOD, SPUR_CYCLES * PERIOD)


def main():
    corner = Corner()
    vdd = corner.vdd
    levels = window(vdd)
    names = ("low", "mid", "high")

    # currents, trim and mismatch over the window
    up, down = pump_currents(corner)
    icp = (up + down) / 2
    figure("icp_ua", icp[1][TRIM_CODE] * 1e6)
    figure("trim_step_max_pct", max(largest_step_pct(icp[point], icp[point][TRIM_CODE]) for point in range(3)))
    worst = []
    for point, name in enumerate(names):
        value = measure.worst(mismatch_pct(up[point], down[point]))
        figure(f"mismatch_{name}_pct", value)
        worst.append(value)
    figure("pump_mismatch_pct", abs(measure.worst(worst)))
    for code in range(16):
        print(f"# trim {code:2d}: " + ", ".join(f"up {up[point][code] * 1e6:6.1f} down {down[point][code] * 1e6:6.1f} uA"
                                              f" at {levels[point]:.3f} V" for point in range(3)), file=sys.stderr)

    low, high = vmon_trips(corner)
    figure("vmon_low_v", low)
    figure("vmon_high_v", high)

    # lock offset with vctrl held, in phase and with the reference leading
    offsets = []
    for point, name in enumerate(names):
        charges = []
        for lead in (0.0, LEAD):
            charge, width = pump_pulses(corner, f"pulses_{name}_{round(lead * 1e12)}", levels[point], lead)
            charges.append(charge)
            if name == "mid" and lead > 0:
                figure("overlap_ps", width * 1e12)
        offsets.append(lock_offset([0.0, LEAD], charges))
        print(f"# {levels[point]:.3f} V: {charges[0] * 1e15:+.2f} fC in phase, {charges[1] * 1e15:+.2f} fC "
              f"with the reference {LEAD * 1e12:.0f} ps ahead", file=sys.stderr)
        figure(f"offset_{name}_ps", offsets[-1] * 1e12)
    figure("static_offset_ps", abs(measure.worst(offsets)) * 1e12)

    disturbance = disabled_pump(corner)
    figure("disabled_en_mv", disturbance[0] * 1e3)
    figure("disabled_hold_mv", disturbance[1] * 1e3)
    figure("disabled_mv", abs(measure.worst(disturbance)) * 1e3)

    errors = hold_settling(corner)
    figure("hold_from_0_mv", errors[0] * 1e3)
    figure("hold_from_vdd_mv", errors[1] * 1e3)
    figure("hold_error_mv", abs(measure.worst(errors)) * 1e3)

    # spur at the lock point of the band with the highest gain
    band, vctrl, kvco = max(lock_points(corner), key=lambda point: abs(point[2]))
    offset = float(np.interp(vctrl, levels, offsets))
    figure("lock_band", band)
    figure("lock_vctrl_v", vctrl)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("cvctrl_pf", vctrl_load(corner, band, vctrl) * 1e12)
    amplitude = locked_ripple(corner, band, vctrl, offset)
    figure("ripple_uv", amplitude * 1e6)
    figure("spur_dbc", spur_dbc(kvco, amplitude, FREF))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
