"""Feedback divider bench."""

import numpy as np

from bench import spice
import measure
from measure import divider as measure_divider

# The sweep goes out from the centre in 2 GHz steps to the first failure on each side and then halves
# the gap to 125 MHz, so it takes at most 8 count runs. Steps of a binary fraction keep every frequency
# exact. The bounds lie at half and twice the 4.0 GHz centre; the sweep between 1 and 16 GHz took 9 to 13 count
# runs a corner, which the CI run could not afford
CENTRE_GHZ = 4.0
LOW_BOUND_GHZ = 2.0
HIGH_BOUND_GHZ = 8.0
STEP_GHZ = 2.0
RESOLUTION_GHZ = 0.125
AMPLITUDE = 0.5
COMMON_MODE = 0.9
SOURCE_OHMS = 300
SETTLE = 25e-9
RATIO = 32
TOLERANCE = 1e-3
REFERENCE_HZ = 125e6
PRESET_GHZ = 4.0
PRESETS = {"a": (True, (0, 1, 0, 1, 1)), "b": (True, (0, 0, 1, 1, 1))}


def preset(vdd, cml, states, prefix="xdut", fb="fb", fb2="fb2"):
    """.ic of a divider state taken where inp crosses inn upwards.

    cml is the level of the slave output (outp of div_cml), which the master equals at that
    instant, and states holds the state node of each div_tspc, first stage first. Every deck
    that needs a count must preset a state, because the CML latches stay at their balanced
    point in a noiseless simulation.
    """
    swing = 0.4
    values = {}
    for master, slave, level in (("xcml.mp", "cmlp", cml), ("xcml.mn", "cmln", not cml)):
        values[f"{prefix}.{master}"] = vdd if level else vdd - swing
        values[f"{prefix}.{slave}"] = vdd if level else vdd - swing

    # converter input taken 0.18 V either side of its bias, output not yet switched
    values[f"{prefix}.xconv.gp"] = 1.30 if cml else 0.94
    values[f"{prefix}.xconv.gn"] = 0.94 if cml else 1.30
    clock = not cml
    values[f"{prefix}.clk2g"] = vdd if clock else 0.0

    outputs = [f"{prefix}.clk1g", f"{prefix}.clk500m", f"{prefix}.clk250m", fb, fb2]
    for index, (state, output) in enumerate(zip(states, outputs), start=1):
        stage = f"{prefix}.xdiv{index}"
        if clock:
            x, y = False, not state
        else:
            x, y = not state, True
        for node, level in (("x", x), ("y", y), ("state", state)):
            values[f"{stage}.{node}"] = vdd if level else 0.0
        values[output] = 0.0 if state else vdd
        clock = not state
    return ".ic " + " ".join(f"v({node})={value:.3g}" for node, value in values.items())


def loads(vdd_node):
    return "\n".join([
        f"xpfd fb {vdd_node} 0 0 {vdd_node} {vdd_node} pfd_in sky130_fd_sc_hd__nand2_1",
        f"xlogic {vdd_node} fb2 0 0 {vdd_node} {vdd_node} logic_q sky130_fd_sc_hd__dfxtp_1"])


def count_deck(corner, frequency):
    period = 1 / frequency
    step = period / 50
    stop = SETTLE + (4 * 2 * RATIO + RATIO) * period
    body = f"""
vdiv vdiv 0 {corner.vdd}
vload vload 0 {corner.vdd}
ven en 0 {corner.vdd}

* tank-like drive
vinp tankp 0 sin({COMMON_MODE} {AMPLITUDE} {frequency:.6g} 0 0 0)
vinn tankn 0 sin({COMMON_MODE} {AMPLITUDE} {frequency:.6g} 0 0 180)
rinp tankp inp {SOURCE_OHMS}
rinn tankn inn {SOURCE_OHMS}

xdut vdiv 0 en inp inn fb fb2 divider
{loads("vload")}
{preset(corner.vdd, *PRESETS["a"])}
"""
    control = f"""
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata count.dat v(fb) v(fb2) i(vdiv)
"""
    return spice.deck(corner, f"divider count at {frequency / 1e9:.2f} GHz", body, control,
                      parents=("divider",))


def preset_deck(corner, name):
    period = 1 / (PRESET_GHZ * 1e9)
    step = period / 50
    stop = 48 * period
    cml, states = PRESETS[name]
    body = f"""
vdiv vdiv 0 {corner.vdd}
vload vload 0 {corner.vdd}
ven en 0 {corner.vdd}
vinp tankp 0 sin({COMMON_MODE} {AMPLITUDE} {PRESET_GHZ}g 0 0 0)
vinn tankn 0 sin({COMMON_MODE} {AMPLITUDE} {PRESET_GHZ}g 0 0 180)
rinp tankp inp {SOURCE_OHMS}
rinn tankn inn {SOURCE_OHMS}
xdut vdiv 0 en inp inn fb fb2 divider
{loads("vload")}
{preset(corner.vdd, cml, states)}
"""
    control = f"""
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata preset_{name}.dat v(fb)
"""
    return spice.deck(corner, f"divider preset {name}", body, control, parents=("divider",))


def first_feedback_edge(corner, name):
    """Time of the first rising fb edge after a preset, in input cycles, or None when fb does not rise."""
    spice.run(corner, f"preset_{name}", preset_deck(corner, name))
    table = spice.read_table(corner.dir / f"preset_{name}.dat")
    edges = measure.crossings(table["time"], table["v(fb)"], corner.vdd / 2, "rise")
    if edges.size < 1:
        print(f"no fb edge after preset {name}", flush=True)
        return None
    return edges[0] * PRESET_GHZ * 1e9


def disabled_deck(corner):
    period = 1 / REFERENCE_HZ
    step = 20e-12
    stop = SETTLE + 6 * 2 * period
    body = f"""
vdiv vdiv 0 {corner.vdd}
vload vload 0 {corner.vdd}
ven en 0 0

* tank at rest
vinp tankp 0 {COMMON_MODE}
vinn tankn 0 {COMMON_MODE}
rinp tankp inp {SOURCE_OHMS}
rinn tankn inn {SOURCE_OHMS}

* reference through a kit buffer
vref refsrc 0 pulse(0 {corner.vdd} 2n 0.2n 0.2n {period / 2 - 0.2e-9:.4g} {period:.4g})
rref refsrc refbuf 50
xrefbuf refbuf 0 0 vload vload ref sky130_fd_sc_hd__buf_2

xdut vdiv 0 en inp inn fb fb2 divider
xref2 vload 0 ref ref2 div_tspc
xref2logic vload ref2 0 0 vload vload ref2_q sky130_fd_sc_hd__dfxtp_1
{loads("vload")}
"""
    control = f"""
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata disabled.dat v(ref2) v(fb) i(vdiv)
"""
    return spice.deck(corner, "divider disabled, ref2 running", body, control, parents=("divider",))


def counts_right(corner, frequency):
    """Run one input frequency; returns (divides correctly, mean divider current in A)."""
    name = f"count_{frequency / 1e9:.4f}ghz".replace(".", "p")
    text = count_deck(corner, frequency).replace("count.dat", f"{name}.dat")
    spice.run(corner, name, text)
    table = spice.read_table(corner.dir / f"{name}.dat")
    time = table["time"]
    current = -np.mean(table["i(vdiv)"][time >= SETTLE])

    # too few edges is a miscount, not a failed run
    try:
        ratios = measure_divider.count_ratios(time, table["v(fb)"], table["v(fb2)"], corner.vdd / 2,
                                              frequency, SETTLE)
    except measure.MeasureError as error:
        print(f"{frequency / 1e9:.4f} GHz: {error}", flush=True)
        return False, current
    passed = measure_divider.divides(ratios, RATIO, TOLERANCE)
    print(f"{frequency / 1e9:.4f} GHz: fin/fb = {ratios[0]:.4f}, fb/fb2 = {ratios[1]:.4f}, "
          f"{'divides' if passed else 'fails'}", flush=True)
    return passed, current


def sweep(corner):
    """Count runs outwards from the centre to the edge on each side; returns passes and currents by GHz."""
    tried, currents = {}, {}
    for bound in (LOW_BOUND_GHZ, HIGH_BOUND_GHZ):
        while True:
            ghz = measure_divider.next_trial(tried, CENTRE_GHZ, bound, STEP_GHZ, RESOLUTION_GHZ)
            if ghz is None:
                break
            tried[ghz], currents[ghz] = counts_right(corner, ghz * 1e9)
    return tried, currents


def main():
    corner = spice.Corner()

    # count check, swept out to the edges
    tried, currents = sweep(corner)
    low, high, low_failed, high_failed = measure_divider.pass_band(tried, CENTRE_GHZ, LOW_BOUND_GHZ, HIGH_BOUND_GHZ)
    if low > high:
        print(f"the divider does not divide by {RATIO} at {CENTRE_GHZ} GHz", flush=True)
    else:
        for name, last, failed in (("div_fmin_ok_ghz", low, low_failed), ("div_fmax_ok_ghz", high, high_failed)):
            if failed is None:
                print(f"{name}: {last:g} GHz is the sweep's bound, not a failure point", flush=True)
            else:
                print(f"{name}: divides at {last:g} GHz, fails at {failed:g} GHz", flush=True)
    spice.figure("div_fmin_ok_ghz", low, digits=6)
    spice.figure("div_fmax_ok_ghz", high, digits=6)
    if low_failed is not None and low <= high:
        spice.figure("div_fmin_fail_ghz", low_failed, digits=6)
    if high_failed is not None and low <= high:
        spice.figure("div_fmax_fail_ghz", high_failed, digits=6)
    spice.figure("div_runs", len(tried))
    spice.figure("div_ma", currents[CENTRE_GHZ] * 1e3)

    # preset states
    # a divider that stalls leaves these out and goes on to the standby rows
    first_a = first_feedback_edge(corner, "a")
    first_b = first_feedback_edge(corner, "b")
    if first_a is not None:
        spice.figure("preset_a_cycles", first_a)
    if first_b is not None:
        spice.figure("preset_b_cycles", first_b)
    if first_a is not None and first_b is not None:
        spice.figure("preset_step_cycles", first_a - first_b)

    # disabled divider, ref2 from the reference alone
    spice.run(corner, "disabled", disabled_deck(corner))
    table = spice.read_table(corner.dir / "disabled.dat")
    time = table["time"]
    ref2_hz, fb_edges = measure_divider.standby(time, table["v(ref2)"], table["v(fb)"], corner.vdd / 2, SETTLE)
    spice.figure("ref2_mhz_en_low", ref2_hz / 1e6)
    spice.figure("div_off_ua", -np.mean(table["i(vdiv)"][time >= SETTLE]) * 1e6)
    spice.figure("cpu_s", spice.cpu_seconds())
    if fb_edges:
        raise spice.SimulationError(f"fb crosses {fb_edges} times with en low")


if __name__ == "__main__":
    main()
