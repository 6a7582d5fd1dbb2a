# Tank layout

The tank is the one block that is drawn, as a single cell of 94044 um2 (tank.area_um2, its bounding box). layout/tank.py draws it with gdstk from the sizes in the table at its top and the nets of spice/tank.sp, and `make layout` writes build/layout/tank.gds, which is never committed. The coil stays a pi model outside the cell, and its 10 fF of wiring from the cell's edge is in the coil model (spice/coil.sp).

The two tank nodes are met4 buses that run from the coil's terminals at the left edge, outp above the centre line and outn below it, as a strip over the bank's plates with a tongue over every larger plate. The core pairs sit mirrored about the centre line, the pmos pair beside the nmos pair, with their sources on a strap on the line and each drain taken straight to its bus through met2 and met3. Every finger of the core, the varactors and the bank switches is contacted at both ends, and each gate bar is doubled in met2. Each core gate's 20 kohm filter resistor sits beside its gate line, so that only the filter nodes fn and fp run to the bias network. The varactors share an isolated p-well (a deep n-well with an n-well ring at vdd) with the well's hold capacitor drawn over them. The bank is fifteen columns of 7.5 um. Each switch is a single 20 um finger on the centre line between its two 4.8 um plates, and its two 100 kohm bias resistors are mirrored about the line, the ba one above the outp bus and the bb one below the outn bus, so that both plates see the same leads. The drivers and the control inputs t0 to t14 are at the top edge. A 3 um met3 vss rail runs along the centre line under the core and the bank. The bias network lies in rows below, each over a channel of met3 tracks into which met2 stubs drop, and met4 risers on the right join the channels and carry vdd, vss, vctrl and ibias to their labels at the foot of the cell. Filtered nodes are kept at the far end of each channel and of the riser field from the nets that drive them. doc/plots/tank_layout.png is the drawn cell (`make layout-plot`, KLayout's Python module).

signoff/tank.toml is the tank's configuration of kind analog. It lists the tank with its layout and the coil, bias DAC, output buffers, div_cml and cml2cmos as schematics, and its one row, tank_range_high, holds band 0 at vctrl = vdd - 0.35 V to at least 4.10 GHz. The bench tank_osc (bench/tank_osc.py) runs that band with the osc bench's loads and DAC code for 51.5 ns and withholds fmax_ghz unless every slow bias node sits within the osc bench's tolerance of its operating point. The benches find the tank's fets by role in the netlist that signoff hands them (kit model and the nets of drain, gate, source and body), so the same benches run on the schematic and on the extraction, where each finger is a device of its own. The two pairs of replica nodes that LVS cannot tell apart (dn1 and dn2, dp1 and dp2) carry labels, so that the extraction keeps their names.

| Check (signoff/tank.toml, `.ci/run` of commit 31c8c89) | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | match |
| wiring capacitance (tank.wiring_fF, Magic, capacitance only) | 4509 fF in all; 199 fF on outp and 204 fF on outn |
| tank_range_high (tank_osc.fmax_ghz), extracted tank | 4.364, 4.205 and 4.534 GHz at tt, ss and ff, pending only because the bench's other blocks are not drawn |
| layout fault tank_bank_gate_open (control line t7 stops short of its switch) | caught by lvs |

Extraction moved the oscillator by about 9 %, mostly through the wiring on the tank nodes and Magic's plate-to-plate overlap across every MIM (about 28 fF on a 17.5 um plate, on the kit's own generated cell too). The fixed capacitors xcfp and xcfn went from 17.5 to 14 um to bring the range back (doc/failures/tank-layout-fixed-capacitance.md), so the schematic alone no longer meets range_low at ff. The same netlists, run both ways at tt, ss and ff (schematic: `signoff sim ... --schematic` in the clone of the CI run; extracted: the CI run):

| Figure (runs of commit 877230f, before the loop model took the charge gain and TRIM_TABLE and before kvco_ratio took the whole vmon window) | schematic tt / ss / ff | extracted tt / ss / ff |
|---|---|---|
| tank_osc fmax_ghz | 4.798 / 4.595 / 5.021 | 4.364 / 4.205 / 4.534 |
| osc fmin_ghz | 3.748 / 3.563 / 3.952 | 3.579 / 3.415 / 3.756 |
| osc fmax_ghz | 4.797 / 4.595 / 5.018 | 4.362 / 4.205 / 4.532 |
| osc kvco_mhz_per_v | 197.6 / 182.6 / 216.7 | 171.5 / 165.2 / 184.2 |
| osc kvco_ratio | 1.538 / 1.67 / 1.386 | 1.569 / 1.746 / 1.383 |
| osc amplitude_max_vpk_diff, V | 1.75 / 1.606 / 1.864 | 1.677 / 1.524 / 1.792 |
| osc startup_gain_min | 1.437 / 1.243 / 1.957 | 1.243 / 1.072 / 1.685 |
| model bw_min_mhz and bw_max_mhz, tt | 1.261 and 5.86 | 1.055 and 5.693 |
| model jitter_ps, tt (estimate) | 0.4399 | 0.4193 |
| loop power_mw and phase_error_ps, tt | 13.28 and 8.156 | 12.89 and 6.379 |

The start-up gain lost most, because the extraction adds wiring to the core's gates and drains. A review of the layout against the plan, with a scratch run of Magic's resistance extraction that the sign-off does not make, found that with wire resistance band 15 still does not start at tt or ss; that and the bus inductance stand on signoff/pending (doc/design_review.rst, layout review). The osc bench waits 3 ns at each level and the loop bench's settling run may double twice on the extracted tank (doc/failures/tank-extracted-settling.md). Each finger being a device of its own, the extracted tank took the osc bench at tt from 327 s to 737 s of CPU and the loop bench at tt from 940 s to 1802 s (the schematic runs above against the `.ci/run` of 877230f, which took 33.4 minutes in all). With the model bench's charge curves and jitter cases, the osc bench's whole-window levels, the loop bench's control run and the drift bench added, the `.ci/run` of a8326e3 took 56 minutes on this machine. The oscillator's own noise at one lock point in place of three, the divider sweep between 2 and 8 GHz and the KLU solver brought the `.ci/run` of 16a9fe7 to 30.4 minutes, with the loop bench at tt taking 1390 s of ngspice CPU and the osc bench 663.9 s.
