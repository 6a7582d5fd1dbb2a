"""Model bench: fits the loop model to the blocks at the corner, then bandwidth, margin and jitter."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import PchipInterpolator

from bench import blocks
from bench.noise import jitter_estimate, log, ngspice_cpu, oscillator_point, report, timed
from bench.spice import Corner, SimulationError, deck, figure, read_table, run
from bench.window import window_trips
import measure
from measure.loop import settled_frequency
from measure.model import pfd_timing, settling_constant
from model import jitter
from model.fit import bank_fit
from model.loop import BANDS, REFERENCES_HZ, lock_cases, trim_table
from model.params import TRIM_CODES, LoopParams, ParamsError
from model.trim import TRIM_TABLE
from model.zdomain import LoopError, open_loop

PERIOD = 1 / 125e6
PFD_LEAD = 0.5e-9
PFD_CYCLES = 3
PFD_STEP = 5e-12
# the pfd can come up with a flip-flop set and take until about 3 ns to reset (ss), so the first reference
# edge waits for that, to avoid a lost edge or a run on the feedback-leading cycle
PFD_START = 6e-9
LOCK_HZ = 4.0e9

# tuning runs: two bands in full, one more at mid vctrl to check the bank fit
MEASURED_BANDS = (3, 12)
CHECK_BAND = 8
BANK_FIT_STEPS = 0.25
# the first point sets the slope at the low vmon trip, and a 30 ns start moved bw_min by 3 % (ff)
TUNING_START_NS = 50.0
LEVEL_SETTLE_NS = 10.0
# a falling band code turns bank switches off, and at ff band 8 then creeps by most of a step with a time
# constant near 40 ns, against well under 1 MHz after 10 ns for a rising code
BANK_RISE_SETTLE_NS = 10.0
BANK_FALL_SETTLE_NS = 40.0
TUNING_HELD_V = 0.03
HOLD_START = 50e-9
HOLD_RUN = 8e-6

def tank_loads(lines):
    """Oscillator lines for the tuning runs: no lane drivers, and div_cml without the stages behind it.

    cml2cmos and the first div_tspc moved band 3 at ff by 46 kHz in the same 30 ns run and took a further
    19 % of the CPU. The kick run keeps them, since the divider's edge jitter is read at cml2cmos.
    """
    dropped = ("xconv", "cw_clk2g", "xdiv1", "cw_clk1g")
    kept = [line for line in blocks.without_lanes(lines) if line.split()[0] not in dropped]
    if len(kept) != len(lines) - 2 - len(dropped):
        raise SimulationError("the oscillator lines do not hold cml2cmos and div_tspc behind div_cml")
    return kept


def clock_source(name, node, vdd, delay):
    # 100 ohm source with 100 ps edges, buffered by a kit cell as the logic would be
    return [f"v{name} {name}_src 0 pulse(0 {vdd:g} {delay:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
            f"r{name} {name}_src {name}_pad 100",
            f"xb{name} {name}_pad 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2"]


def pfd_measure(corner, vctrl):
    """Delay from ref at the pfd to up, and the reset overlap, with the pump as load."""
    vdd = corner.vdd
    body = [f"vdd vdd 0 {vdd:g}"]
    body += clock_source("ref", "ref", vdd, PFD_START) + clock_source("fb", "fb", vdd, PFD_START + PFD_LEAD)
    body += ["xpfd vdd 0 ref fb up upb dn dnb pfd", f"ven en 0 {vdd:g}", "vhold hold 0 0"]
    body += blocks.code_sources("tr", blocks.TRIM_CODE, 4, vdd)
    body += ["xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp", f"vctrl vctrl 0 {vctrl:g}"]
    step = PFD_STEP
    control = (f"tran {step:.4e} {PFD_START + (PFD_CYCLES + 0.4) * PERIOD:.4e} 0 {step:.4e}\n"
               "wrdata pfd_timing.dat v(ref) v(up) v(dn)")
    run(corner, "pfd_timing", deck(corner, "pfd delay and reset overlap", "\n".join(body), control))
    table = read_table(corner.dir / "pfd_timing.dat")
    try:
        return pfd_timing(table["time"], table["v(ref)"], table["v(up)"], table["v(dn)"], vdd / 2)
    except measure.MeasureError as error:
        raise SimulationError(f"pfd timing: {error}") from error


def hold_constant(corner):
    """Time constant of the hold switch pulling the filter from 0 V towards vdd/2, taken on c1's node
    because vctrl itself follows the switch within nanoseconds while c1 holds the loop's state."""
    vdd = corner.vdd
    body = [f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", f"vhold hold 0 pwl(0 0 {HOLD_START:.3e} 0 "
            f"{HOLD_START + 1e-9:.3e} {vdd:g})", "vup up 0 0", f"vupb upb 0 {vdd:g}", "vdn dn 0 0",
            f"vdnb dnb 0 {vdd:g}"] + blocks.code_sources("tr", blocks.TRIM_CODE, 4, vdd)
    body += ["xcp vdd 0 en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp", "xlf vctrl 0 lf",
             "xvmon vdd 0 vctrl vlow vhigh vmon", ".ic v(vctrl)=0 v(xlf.mid)=0"]
    step = 2e-9
    control = f"tran {step:.3e} {HOLD_RUN:.3e} 0 {step:.3e} uic\nwrdata hold.dat v(xlf.mid)"
    run(corner, "hold", deck(corner, "hold switch settling", "\n".join(body), control))
    table = read_table(corner.dir / "hold.dat")
    try:
        tau, final = settling_constant(table["time"], table["v(xlf.mid)"], HOLD_START)
    except measure.MeasureError as error:
        raise SimulationError(f"hold settling: {error}") from error
    if abs(final - vdd / 2) > 0.05:
        raise SimulationError(f"hold settles vctrl at {final:.3f} V, not near vdd/2")
    return tau


def band_curve(corner, band, levels, check_band, check_level):
    """Frequencies of one band at each level (Hz) and the vctrl held at each (V), then the check band's
    frequency and held vctrl at check_level after a long settle, all in one run.

    vctrl reaches the tank through the same feed as the tuning deck of the block measurements.  The
    varactor's rectified current shifts it by some millivolts, so the held values are returned.
    """
    vdd = corner.vdd
    points = [(band, level) for level in levels] + [(check_band, check_level)]
    segments = []
    time = 0.0
    for index, (code, level) in enumerate(points):
        settle = TUNING_START_NS if index == 0 else LEVEL_SETTLE_NS
        if code != band:
            settle = BANK_RISE_SETTLE_NS if code > band else BANK_FALL_SETTLE_NS
        segments.append((code, level, time, time + settle, time + settle + blocks.MEASURE_NS))
        time += settle + blocks.MEASURE_NS
    source = [(0.0, levels[0])]
    for _, level, start, _, _ in segments[1:]:
        source += [(start, source[-1][1]), (start + blocks.EDGE_NS, level)]
    jump = segments[-1][2]
    bank = []
    for bit in range(BANDS - 1):
        before, after = (vdd if band > bit else 0.0), (vdd if check_band > bit else 0.0)
        bank.append(f"vt{bit} t{bit} 0 {blocks.pwl([(0.0, before), (jump, before), (jump + blocks.EDGE_NS, after)])}")
    body = tank_loads(blocks.oscillator_lines(vdd, "vctrl", 8, bank))
    body += [f"vsource feed 0 {blocks.pwl(source)}",
             f"xfeed1 feed vctrl 0 {blocks.FEED_RESISTOR}", f"xfeed2 feed vctrl 0 {blocks.FEED_RESISTOR}",
             f"xplate vctrl 0 {blocks.FEED_PLATE}",
             f".ic v(outp)={vdd / 2 + blocks.KICK:g} v(outn)={vdd / 2 - blocks.KICK:g} v(vctrl)={levels[0]:g}"]
    step = 1 / (50 * blocks.FMAX)
    name = f"band_{band}"
    control = (f"tran {step:.4e} {segments[-1][4] * 1e-9:.4e} 0 {step:.4e}\n"
               f"let swing = v(outp) - v(outn)\nwrdata {name}.dat swing v(vctrl)")
    run(corner, name, deck(corner, f"oscillator tuning, band {band}", "\n".join(body), control, parents=["vco"]))
    table = read_table(corner.dir / f"{name}.dat")
    frequencies, held = [], []
    for code, level, _, start, stop in segments:
        window = (table["time"] >= start * 1e-9) & (table["time"] <= stop * 1e-9)
        held.append(float(np.mean(table["v(vctrl)"][window])))
        if abs(held[-1] - level) > TUNING_HELD_V:
            raise SimulationError(f"band {code}: vctrl held at {held[-1]:.4f} V for a level of {level:.4f} V")
        try:
            frequencies.append(settled_frequency(table["time"], table["swing"], start * 1e-9, stop * 1e-9,
                                                 blocks.SETTLED_SHARE))
        except measure.MeasureError as error:
            raise SimulationError(f"band {code} at {level:.3f} V: {error}") from error
    return np.array(frequencies[:-1]), np.array(held[:-1]), frequencies[-1], held[-1]


def on_levels(frequencies, held, levels):
    """A measured curve moved from the held vctrl values onto the nominal levels."""
    order = np.argsort(held)
    if np.any(np.diff(held[order]) <= 0):
        raise SimulationError("two tuning points were held at the same vctrl")
    curve = PchipInterpolator(held[order], frequencies[order], extrapolate=True)
    return curve(np.asarray(levels))


def tuning_levels(vdd):
    return [round(value, 3) for value in np.linspace(0.3, vdd - 0.3, 7)]


def measure_blocks(corner):
    """LoopParams of the corner from short transistor runs of each block."""
    vdd = corner.vdd
    vlow, vhigh = timed("vmon_dc", blocks.vmon_trips, corner)
    log(f"vmon trips {vlow:.3f} and {vhigh:.3f} V")
    trips = timed("window_dc", window_trips, corner)
    log(f"vnear trips {trips['vnear_low']:.3f} and {trips['vnear_high']:.3f} V")

    r, c1, plate = timed("filter_ac", blocks.filter_values, corner)
    log(f"filter {r / 1e3:.2f} kohm, c1 {c1 * 1e12:.2f} pF, c2 plate {plate * 1e12:.3f} pF")

    up, down = timed("pump_dc", blocks.pump_current, corner, list(range(TRIM_CODES)), vdd / 2)
    icp = (up + down) / 2
    # the sweep at vdd/2 already holds the trim code's currents there
    currents = {vdd / 2: (float(up[blocks.TRIM_CODE]), float(down[blocks.TRIM_CODE]))}
    for level in (vlow, vhigh):
        currents[level] = timed("pump_dc", blocks.pump_current, corner, blocks.TRIM_CODE, level)
    mismatches = []
    for level in (vlow, vdd / 2, vhigh):
        source, sink = currents[level]
        mismatches.append((sink - source) / ((sink + source) / 2))
        log(f"pump at {level:.3f} V, trim {blocks.TRIM_CODE}: up {source * 1e6:.1f} uA, "
            f"down {sink * 1e6:.1f} uA")
    mismatch = float(measure.worst(mismatches))
    log("pump by trim (uA): " + " ".join(f"{value * 1e6:.0f}" for value in icp))

    divider = timed("divider_delay", blocks.divider_delay, corner, LOCK_HZ)
    pfd_delay, overlap = timed("pfd_timing", pfd_measure, corner, vdd / 2)
    log(f"divider delay {divider * 1e12:.0f} ps, pfd delay {pfd_delay * 1e12:.0f} ps, "
        f"overlap {overlap * 1e12:.0f} ps")

    levels = tuning_levels(vdd)
    measured = {}
    checks = []
    middle = len(levels) // 2
    # the measured bands side by side
    with ThreadPoolExecutor(len(MEASURED_BANDS)) as pool:
        runs = timed("bands", lambda: list(pool.map(
            lambda band: band_curve(corner, band, levels, CHECK_BAND, levels[middle]), MEASURED_BANDS)))
    for band, (frequencies, held, check, check_at) in zip(MEASURED_BANDS, runs):
        measured[band] = on_levels(frequencies, held, levels)
        checks.append((check, check_at))
        log(f"band {band:2d} held at " + " ".join(f"{value:.3f}" for value in held) + " V")
    for band in MEASURED_BANDS:
        log(f"band {band:2d} measured: " + " ".join(f"{value / 1e9:.4f}" for value in measured[band]) + " GHz")
    curves = bank_fit(MEASURED_BANDS, [measured[band] for band in MEASURED_BANDS], levels, BANDS)
    step = abs(curves[CHECK_BAND - 1][middle] - curves[CHECK_BAND][middle])
    # band 8 is read once after a jump down the bank and once after a jump up; the tank's slow bias
    # moves it with that history, so the fit is held to the mean of the two readings
    errors = []
    for check, check_at in checks:
        errors.append(float(on_levels(curves[CHECK_BAND], np.asarray(levels), [check_at])[0]) - check)
        log(f"band {CHECK_BAND} measured at {check / 1e9:.4f} GHz ({check_at:.3f} V), fitted "
            f"{errors[-1] / 1e6:+.2f} MHz ({errors[-1] / step:+.2f} step) away")
    error = float(np.mean(errors))
    log(f"band {CHECK_BAND}: fit {error / step:+.2f} step from the mean reading, readings "
        f"{abs(checks[0][0] - checks[1][0]) / step:.2f} step apart by history")
    if abs(error) > BANK_FIT_STEPS * step:
        raise SimulationError(f"bank fit misses band {CHECK_BAND} by {error / step:.2f} step")

    # vctrl load at the lock point nearest vdd/2 and at both trips; the largest counts, being the worst margin
    fitted = LoopParams(corner=corner.name, source="bank fit", vdd=vdd, vctrl_v=levels, band_hz=curves,
                        icp_a=list(icp), mismatch=mismatch, r_ohm=r, c1_f=c1, c2_f=plate, vlow_v=vlow,
                        vhigh_v=vhigh, delay_s=1e-9, overlap_s=0.0, hold_tau_s=1e-6)
    band, lock = oscillator_point(fitted, 125e6)
    loads = [timed("vctrl_ac", blocks.vctrl_capacitance, corner, band, level) for level in (vlow, lock, vhigh)]
    load = max(loads)
    log(f"vctrl load in band {band}: " + ", ".join(f"{value * 1e12:.3f} pF at {level:.3f} V"
                                                  for value, level in zip(loads, (vlow, lock, vhigh))))

    hold = timed("hold", hold_constant, corner)
    log(f"hold time constant {hold * 1e6:.3f} us")
    return LoopParams(corner=corner.name, source=f"signoff sim model --corner {corner.name}", vdd=vdd,
                      vctrl_v=levels, band_hz={code: list(curves[code]) for code in range(BANDS)},
                      icp_a=list(icp), mismatch=mismatch, r_ohm=r, c1_f=c1, c2_f=plate + load,
                      vlow_v=vlow, vhigh_v=vhigh, delay_s=divider + pfd_delay, overlap_s=overlap,
                      hold_tau_s=hold, vnear_low_v=trips["vnear_low"], vnear_high_v=trips["vnear_high"],
                      c2_vctrl_v=sorted((vlow, lock, vhigh)),
                      c2_by_vctrl_f=[plate + value for _, value in sorted(zip((vlow, lock, vhigh), loads))])


def evaluate(params, table, cases):
    results = []
    for band, fref, vctrl in cases:
        bandwidth, margin = open_loop(params, fref, band, table[band], vctrl)
        results.append((band, fref, vctrl, table[band], bandwidth, margin))
        log(f"band {band:2d} at {fref / 1e6:6.2f} MHz, vctrl {vctrl:.3f} V, trim {table[band]:2d}: "
            f"kvco {params.kvco(band, vctrl) / 1e6:5.1f} MHz/V, bandwidth {bandwidth / 1e6:.3f} MHz, "
            f"margin {margin:.1f} deg")
    return results


def main():
    corner = Corner()
    params = measure_blocks(corner)
    path = corner.dir / "loop_params.json"
    params.to_json(path)
    log(f"loop parameters in {path}")

    # the table the bring-up routine would write from this corner's fit
    fitted = trim_table(params, REFERENCES_HZ)
    log("trim table applied, fitted at this corner: " + " ".join(str(code) for code in fitted))
    log("datasheet table for comparison: " + " ".join(str(code) for code in TRIM_TABLE))
    cases = lock_cases(params)
    if not cases:
        raise LoopError("no band locks inside the vmon window at any reference")
    results = evaluate(params, fitted, cases)
    widths = [result[4] for result in results]
    margins = [result[5] for result in results]
    figure("bw_min_mhz", min(widths) / 1e6)
    figure("bw_max_mhz", max(widths) / 1e6)
    figure("pm_min_deg", min(margins))

    try:
        from tb.lock_time import LockTimeError, measure as lock_time, report as lock_report
        from tb.simulate import SimulationError as LogicSimulationError
    except ImportError as error:
        raise SimulationError(f"the lock time bench cannot be loaded: {error}") from error

    # jitter at the lock cases of least and greatest bandwidth and nearest each vmon trip, worst printed
    evaluated = [dict(band=band, fref=fref, vctrl=vctrl, trim=trim, kvco=float(params.kvco(band, vctrl)),
                      gain=params.icp_a[trim], bandwidth=bandwidth, margin=margin)
                 for band, fref, vctrl, trim, bandwidth, margin in results]
    report(corner, jitter_estimate(corner, params, evaluated))
    log(f"ngspice cpu {ngspice_cpu():.1f} s")

    # lock of the logic around this corner's fit: cold starts, retries from both rails and a relock after a loss
    try:
        cases, failures = lock_time(path, corner.dir / "lock_time")
        case, seconds = lock_report(cases, failures, log)
    except (LockTimeError, LogicSimulationError, ValueError) as error:
        raise SimulationError(f"lock time: {error}") from error
    log(f"latest lock, the later of flag and settling: {seconds * 1e6:.3f} us ({case})")
    if failures:
        raise SimulationError(f"lock time: checks failed in {', '.join(failures)}")
    figure("lock_us", seconds * 1e6)



if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ParamsError, LoopError, jitter.JitterError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
