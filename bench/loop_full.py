"""Closed-loop lock of the whole transistor pll at one corner, 1.4 us from a preset start."""

import json
import re
import sys

import numpy as np

from bench.spice import ROOT, Corner, SimulationError, cpu_seconds, deck, figure, read_table, run
import measure
from measure.loop import average_power, settled_errors, solve_lock

FREF = 125e6
PERIOD = 1 / FREF
RATIO = 32
TARGET = RATIO * FREF
STEP = 1 / (50 * TARGET)
BANDS = 16
BIAS_CODE = 8
TRIM_CODE = 8
LEAD = 0.2e-9
PRE_RUN = 40e-9
LOCK_RUN = 1.4e-6
SWEEP_RUN = 20e-9
SWEEP_SETTLE = 8e-9
SWEEP_OFFSET = 0.2
CYCLES = 32
TRIES = 3
KICK = 0.2
SOURCE_EDGE = 100e-12

# a disabled pump still shares charge with vctrl through its switches, so the free-running runs keep the
# reference edge away until the first feedback edge has passed
LATE_REFERENCE = 35e-9

# divider preset: div_cml slave output high, div_tspc state nodes first stage first
CML_HIGH = True
TSPC_STATES = (0, 0, 0, 1, 1)
CML_SWING = 0.4


class Bench:
    cell = "pll"
    parents = ["vco", "divider", "pll"]

    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.sweeps = {}

    def simulate(self, name, title, body, control):
        text = deck(self.corner, title, "\n".join(body), control, parents=self.parents)
        log = run(self.corner, name, text)

        # ngspice drops a preset on a node that is not there with only a warning
        missing = [line.strip() for line in log.splitlines() if "IC on non-existent node" in line]
        if missing:
            raise SimulationError(f"{name}: " + "; ".join(missing[:3]))
        return read_run(self.corner.dir / f"{name}.dat")

    def instance(self, tag, band, cp_en):
        """One pll with its codes as dc sources, lane driver loads and logic loads."""
        high, low = f"{self.vdd}", "0"
        codes = {"vco_en": high, "cp_en": high if cp_en else low, "hold": low}
        codes.update({f"d{i}": high if BIAS_CODE >> i & 1 else low for i in range(4)})
        codes.update({f"tr{i}": high if TRIM_CODE >> i & 1 else low for i in range(4)})
        codes.update({f"t{i}": high if i < band else low for i in range(15)})
        ports = ["vdd", "0", "ref", f"{tag}_clk_out_p", f"{tag}_clk_out_n", "vco_en", "cp_en", "hold"]
        ports += [f"d{i}" for i in range(4)] + [f"tr{i}" for i in range(4)] + [f"t{i}" for i in range(15)]
        # the monitor outputs after the codes (vlow, vhigh and any added since) are read from the pll itself
        header = re.search(r"^\.subckt\s+pll\s+(.*)$", (ROOT / "spice" / "pll.sp").read_text(), re.M)
        outputs = header.group(1).split()[len(ports):] if header else []
        if outputs[:2] != ["fb2", "ref2"]:
            raise SimulationError("spice/pll.sp does not end its ports with fb2, ref2 and the monitor outputs")
        ports += [f"{tag}_{port}" for port in outputs]
        ports = [f"{tag}_{port}" if port in codes else port for port in ports]

        lines = [f"x{tag} " + " ".join(ports) + f" {self.cell}"]
        lines += [f"v{tag}_{name} {tag}_{name} 0 {value}" for name, value in codes.items()]
        for side in ("p", "n"):
            lines.append(f"x{tag}_lane_{side} {tag}_clk_out_{side} 0 0 vbench vbench {tag}_lane_{side} "
                         "sky130_fd_sc_hd__clkbuf_16")
            lines.append(f"c{tag}_lane_{side} {tag}_lane_{side} 0 50f")
        lines += [f"c{tag}_{name} {tag}_{name} 0 2f" for name in outputs]
        return lines

    def supplies(self, ref_delay):
        # the reference buffer and lane drivers sit on their own supply so that power_mw is the loop's alone
        edge = SOURCE_EDGE
        return [f"vpll vdd 0 {self.vdd}",
                f"vbench vbench 0 {self.vdd}",
                f"vsource ref_source 0 pulse(0 {self.vdd} {ref_delay:.6e} {edge} {edge} "
                f"{PERIOD / 2 - edge:.6e} {PERIOD:.6e})",
                "rsource ref_source ref_pad 50",
                "xref_buffer ref_pad 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2"]

    def presets(self, tag, vctrl):
        """vctrl, a tank kick and the latch states of every transistor block that has them."""
        vdd = self.vdd
        nodes = {"vctrl": vctrl, "outp": vdd / 2 + KICK, "outn": vdd / 2 - KICK}

        # pfd at rest with ref and fb low
        nodes.update({"xpfd.ref_set": vdd, "xpfd.ref_setb": 0, "xpfd.fb_set": vdd, "xpfd.fb_setb": 0,
                      "xpfd.up_n": vdd, "xpfd.dn_n": vdd})

        # the cml latches sit at their balanced point in a noiseless run unless a state is preset
        high, low = vdd, vdd - CML_SWING
        level = (high, low) if CML_HIGH else (low, high)
        nodes.update({"xdivider.xcml.mp": level[0], "xdivider.cmlp": level[0],
                      "xdivider.xcml.mn": level[1], "xdivider.cmln": level[1],
                      "xdivider.xconv.gp": (0.72 if CML_HIGH else 0.52) * vdd,
                      "xdivider.xconv.gn": (0.52 if CML_HIGH else 0.72) * vdd,
                      "xdivider.clk2g": 0 if CML_HIGH else vdd})

        # fb starts low and first rises after eight clk2g edges, leaving room for the reference
        clock = not CML_HIGH
        outputs = ["xdivider.clk1g", "xdivider.clk500m", "xdivider.clk250m", "fb", "fb2"]
        for index, (state, output) in enumerate(zip(TSPC_STATES, outputs), start=1):
            nodes.update(self.tspc(f"xdivider.xdiv{index}", clock, state))
            nodes[output] = 0 if state else vdd
            clock = not state
        nodes.update(self.tspc("xref2", False, 1))
        nodes["ref2"] = 0
        # fb2 and ref2 are pll ports, so they carry the bench's net names
        names = {node: f"{tag}_{node}" if node in ("fb2", "ref2") else f"x{tag}.{node}" for node in nodes}
        return [f".ic " + " ".join(f"v({names[node]})={value:.4f}" for node, value in nodes.items())]

    def tspc(self, stage, clock, state):
        x, y = (False, not state) if clock else (not state, True)
        return {f"{stage}.{node}": self.vdd if level else 0.0
                for node, level in (("x", x), ("y", y), ("state", state))}

    def tuning(self, band, vctrl):
        """Free-running frequency of the pll with the pump off, at one band and vctrl preset."""
        # one pll a deck: three in one deck ran five times slower a step than three decks
        key = (band, round(vctrl, 4))
        if key in self.sweeps:
            return self.sweeps[key]
        name = f"sweep_{len(self.sweeps)}"
        body = self.supplies(LATE_REFERENCE) + self.instance("pll", band, cp_en=False) + self.presets("pll", vctrl)
        saves = ["v(xpll.outp)", "v(xpll.outn)", "v(xpll.vctrl)"]
        body.append(".save " + " ".join(saves))
        control = f"tran {STEP:.4e} {SWEEP_RUN:.4e} 0 {STEP:.4e}\nwrdata {name}.dat " + " ".join(saves)
        table = self.simulate(name, f"loop bench sweep, band {band}, vctrl {vctrl:.4f}", body, control)

        time = table["time"]
        start = SWEEP_RUN - SWEEP_SETTLE
        swing = table["v(xpll.outp)"] - table["v(xpll.outn)"]
        frequency = measure.frequency(time, swing, 0.0, start=start, least_cycles=8)

        # the kick and the first dn pulse move charge onto vctrl, so frequency goes with the vctrl measured
        held = float(np.mean(table["v(xpll.vctrl)"][time >= start]))
        if abs(held - vctrl) > 0.15:
            raise SimulationError(f"{name}: vctrl moved from {vctrl:.3f} to {held:.3f} V with the pump off")
        self.sweeps[key] = (frequency, held)
        return frequency, held

    def lock_point(self):
        middle = self.vdd / 2
        probe = [0, 8, 15]
        inverse = np.polyfit(probe, [1 / self.tuning(band, middle)[0] ** 2 for band in probe], 2)
        estimate = 1 / np.sqrt(np.polyval(inverse, np.arange(BANDS)))
        band = int(np.argmin(np.abs(estimate - TARGET)))

        for _ in range(TRIES):
            values = [middle - SWEEP_OFFSET, middle, middle + SWEEP_OFFSET]
            frequencies, held = zip(*[self.tuning(band, value) for value in values])
            vctrl, gain = solve_lock(held, frequencies, TARGET)
            if 0.35 <= vctrl <= self.vdd - 0.35:
                return band, vctrl, gain, frequencies[1]
            # a larger band code lowers the frequency
            band = min(BANDS - 1, band + 1) if frequencies[1] > TARGET else max(0, band - 1)
        raise SimulationError(f"no band locks inside the vmon window, last tried band {band} at {vctrl:.3f} V")

    def first_feedback(self, band, vctrl):
        """Pump off: time of the first feedback edge and the delay of the reference path."""
        source_delay = LATE_REFERENCE
        body = self.supplies(source_delay) + self.instance("pll", band, cp_en=False) + self.presets("pll", vctrl)
        saves = ["v(ref)", "v(xpll.fb)"]
        body.append(".save " + " ".join(saves))
        control = f"tran {STEP:.4e} {PRE_RUN:.4e} 0 {STEP:.4e}\nwrdata pre_run.dat " + " ".join(saves)
        table = self.simulate("pre_run", "loop bench pre-run", body, control)

        level = self.vdd / 2
        ref_edges = measure.crossings(table["time"], table["v(ref)"], level, "rise")
        fb_edges = measure.crossings(table["time"], table["v(xpll.fb)"], level, "rise")
        if ref_edges.size < 1 or fb_edges.size < 1:
            raise SimulationError(f"pre-run gave {ref_edges.size} reference and {fb_edges.size} feedback edges")
        path_delay = ref_edges[0] - (source_delay + SOURCE_EDGE / 2)

        # an earlier feedback edge would set dn for a whole period before the first reference edge
        if fb_edges[0] < path_delay + LEAD + 0.2e-9:
            raise SimulationError(f"first feedback edge at {fb_edges[0] * 1e9:.3f} ns leaves no room for the "
                                  "reference; the divider presets must delay it")
        return fb_edges[0], path_delay

    def lock(self, band, vctrl, first_edge, path_delay):
        ref_delay = first_edge - LEAD - path_delay - SOURCE_EDGE / 2
        body = self.supplies(ref_delay) + self.instance("pll", band, cp_en=True) + self.presets("pll", vctrl)
        saves = ["v(ref)", "v(xpll.fb)", "v(xpll.vctrl)", "i(vpll)"]
        body.append(".save " + " ".join(saves))
        control = f"tran {STEP:.4e} {LOCK_RUN:.4e} 0 {STEP:.4e}\nwrdata lock.dat " + " ".join(saves)
        return self.simulate("lock", "loop bench closed loop", body, control)


def read_run(path):
    """A wrdata table with repeated time points removed; the printed digits can merge very short steps."""
    table = read_table(path)
    keep = np.concatenate(([True], np.diff(table["time"]) > 0))
    return {name: values[keep] for name, values in table.items()}


def write_plot_data(folder, time, vctrl, ref_edges, errors):
    """Phase error at each reference edge, and vctrl averaged over each reference period with its range."""
    rows = []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 3:
            raise SimulationError(f"too few samples between reference edges at {start:.4e} s")
        mean = np.trapezoid(vctrl[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        rows.append((0.5 * (start + stop), mean, vctrl[inside].min(), vctrl[inside].max()))
    np.savetxt(folder / "loop_vctrl.csv", np.array(rows), delimiter=",",
               header="time_s,vctrl_mean_v,vctrl_min_v,vctrl_max_v", comments="")
    np.savetxt(folder / "loop_phase.csv", np.column_stack((ref_edges, errors)), delimiter=",",
               header="ref_edge_s,phase_error_s", comments="")


def main():
    corner = Corner()
    bench = Bench(corner)
    print("run: whole pll closed loop, every block transistors, 1.4 us from a preset start", flush=True)

    band, vctrl, gain, held_frequency = bench.lock_point()
    first_edge, path_delay = bench.first_feedback(band, vctrl)
    before = cpu_seconds()
    table = bench.lock(band, vctrl, first_edge, path_delay)
    lock_cpu = cpu_seconds() - before

    time = table["time"]
    level = corner.vdd / 2
    ref_edges = measure.crossings(time, table["v(ref)"], level, "rise")
    fb_edges = measure.crossings(time, table["v(xpll.fb)"], level, "rise")
    all_errors = measure.phase_error(ref_edges, fb_edges)
    used, errors = settled_errors(ref_edges, fb_edges, time[-1], PERIOD, CYCLES)
    start = used[0] - PERIOD
    power = average_power(time, table["i(vpll)"], corner.vdd, start, used[-1])

    write_plot_data(corner.dir, table["time"], table["v(xpll.vctrl)"], ref_edges, all_errors)

    summary = {"corner": corner.name, "run": "whole transistor pll closed loop", "band": band, "trim": TRIM_CODE,
               "vctrl_lock_v": vctrl, "first_edge_s": first_edge, "reference_path_s": path_delay}
    (corner.dir / "loop_run.json").write_text(json.dumps(summary, indent=1) + "\n")

    # magnitude, so that a lone max cannot be met by a large negative error
    figure("phase_error_ps", np.max(np.abs(errors)) * 1e12)
    figure("initial_error_ps", all_errors[0] * 1e12)
    figure("power_mw", power * 1e3)
    figure("band", band)
    figure("trim", TRIM_CODE)
    figure("vctrl_lock_v", vctrl)
    figure("kvco_mhz_per_v", gain / 1e6)
    figure("fvco_hold_ghz", held_frequency / 1e9)
    figure("lock_cpu_s", lock_cpu)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
