# aubclk

aubclk is a 4.0 GHz integer-N charge-pump PLL in sky130 at 1.8 V. It makes the forwarded clock of a die-to-die link, 3.90 to 4.10 GHz, from a 121.9 to 128.1 MHz package reference with a fixed divide of 32. The oscillator is a complementary cross-coupled LC core whose AC-coupled gates are voltage-biased by four diode-connected replicas, tuned by a 15-element thermometer bank of MIM capacitors and an AC-coupled MOS varactor in an isolated p-well, whose gate bias is held by a pmos follower and which takes vctrl through a 0.5 kohm filter. Every analog block is a hand-written SPICE subcircuit of kit devices under spice/, and the benches are plain ngspice decks driven by Python command benches under bench/. SystemVerilog logic under rtl/ brings the loop up: it writes the bias code, searches the band with the loop open, applies the pump trim for the band and reports lock. A sampled z-domain loop model under model/ is fitted to the block benches at each corner, and a cocotb bench under tb/ closes the logic around it.

```
            +-----+ up/dn +------+ icp  +----+ vctrl +-----------------------+
 ref ---+-->| pfd |------>|  cp  |----->| lf |---+-->| vco: tank, coil, dac  |--+--> outbuf x2 --> clk_out_p/n
        |   +-----+       +------+      +----+   |   +-----------------------+  |
        |      ^ fb         ^ trim, hold, en      +--> vmon  --> vlow, vhigh      |
        |      |                                  +--> vnear --> vnear_low/high   |
        |      |                                          ^ therm[14:0], dac[3:0]|
        |   fb +-- div_tspc x4 <-- cml2cmos <-- div_cml (/2) <-------------------+
        |      +-- div_tspc --> fb2 ---+
        +--------- div_tspc --> ref2 --+--> ctrl (rtl/, sky130hd) <--> registers
```

## Results

Every figure below comes from the `.ci/run` of commit d1d9c98 on a clean clone (2026-12-21, `signoff run signoff/aubclk.toml`, 2334 s in all), from the bench in the last column at tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low). `signoff sim signoff/aubclk.toml BENCH --corner CORNER` gives the same figures for one bench and corner. Benches simulate the schematic (hand-written SPICE of kit devices with estimated wire loads), since no layout is extracted yet. Model figures come from the z-domain loop fitted at that corner to the model bench's own block runs. Jitter and phase noise are estimates from .noise at the oscillator cycle's bias points and the ISF of 20 charge kicks in one transient, not from a noise transient. The loop rows name the run of the loop bench that made them (settling or transistor).

| Row (figure) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low (fmin_ghz) | at most 3.90 GHz | 3.535 | 3.357 | 3.732 | osc |
| range_high (fmax_ghz) | at least 4.10 GHz | 4.375 | 4.181 | 4.588 | osc |
| band_overlap (overlap_pct) | at least 30 % | 254.9 | 207.5 | 304.6 | osc |
| bandwidth_low (bw_min_mhz), pending | at least 2 MHz | 1.114 | 1.447 | 0.9698 | model |
| bandwidth_high (bw_max_mhz), pending | at most 4 MHz | 5.934 | 5.293 | 5.964 | model |
| phase_margin (pm_min_deg) | at least 55 deg | 59.1 | 58.61 | 57.72 | model |
| lock_time (lock_us) | at most 25 us | 18.42 | 18.42 | 18.42 | model |
| jitter (jitter_ps), estimate | at most 1.5 ps (stretch 1.2) | 0.4412 | 0.4926 | 0.3569 | model |
| vco_phase_noise (vco_pn_1mhz_dbc), estimate | reported | -99.76 | -101.4 | -98.59 | model |
| vco_fom (vco_fom_dbc), estimate | reported | -163.3 | -165.4 | -161.5 | model |
| ref_spur (spur_dbc) | at most -40 dBc | -69.91 | -63.69 | -71.2 | pump |
| duty_cycle (duty_pct, clk_out_n) | 45 to 55 % | 50.0 | 49.83 | 49.11 | buffer |
| duty_cycle_mismatch (30 samples at tt, 60 values) | 45 to 55 % | 48.81 to 50.91 | | | buffer |
| power (power_mw), whole loop locked | at most 30 mW at tt (stretch 20) | 13.14 | 11.4 | 15.38 | loop, transistor run |
| lock_typical, lock_corners (phase_error_ps) | at most 50 ps | 7.531 | 12.39 | 4.297 | loop, settling run |
| lock_count (count_error) | 0 cycles | 0 | 0 | 0 | loop, transistor run |
| lock_correction (correction_sign) | 1 | 1 | 1 | 1 | loop, transistor run |
| model_agreement (agreement_pct) | at most 20 % | 4.514 | 6.641 | 3.765 | loop, settling run against the model |
| logic_bench (failures) | 0 | 0 |  |  | logic |
| logic_reset (unknown_outputs) | 0 | 0 |  |  | logic |

The loop bench (bench/loop.py) follows the specification's two-run scheme, because the whole transistor loop takes 35 to 45 minutes a corner. It first measures the blocks at the corner: the vmon trips, the filter, the divider delay, the delays of the feedback and reference buffers, a band search at vdd/2 and the tuning of the four bands around 4.0 GHz at four vctrl levels inside the vmon window.

The settling run keeps the pfd, pump, filter, vmon and vnear as transistors and replaces the oscillator and the feedback divider by a continuous-time stand-in fitted to those runs. The stand-in integrates the oscillator's phase on a capacitor, divides it by 32, delays it by the divider's delay and reaches the pfd through a kit buffer, with a mim capacitor on vctrl for the varactor's load. The run starts from preset codes and voltages with the reference 0.2 ns ahead and runs 160 reference cycles at the centre lock point and 224 at the edge points, and twice and then four times as many where the means of the last two 32-cycle spans still differ by 2 ps or more. A run that has not settled then gives no figure. The stand-in follows its fitted cubic between the outer tuning levels and goes on along the end slopes outside them, because a cubic can turn over where a tank only flattens. It runs at the lock point nearest vdd/2 at 125 MHz (phase_error_ps, and agreement_pct against the model's response to the same start) and at lock points 50 mV inside both vmon trips, reached by the choice of band and reference frequency (phase_error_low_ps and phase_error_high_ps).

For agreement_pct the model tunes by the stand-in's own polynomials and takes the pump's charge a period against the phase error from a block run at the centre lock point: ten copies of the pfd and pump, each with its own filter, vmon, vnear and varactor load, fed through the settling run's buffers with the reference from 40 ps behind to 260 ps ahead. The model's step response meets the curve's knees from about -10 to 170 ps of pfd error at every corner, so the curve ends one knee beyond them. The static currents alone left out the pump's switching charge, which sets the lock offset (doc/failures/model-agreement-ss.md).

The transistor run takes the whole pll, every block as transistors, from the centre settling run's vctrl and filter voltages. A 30 ns pre-run with the pump off finds the feedback edges and period, and two runs of ten reference cycles follow with the reference 50 ps ahead of and behind the settling run's lock offset. They give count_error, correction_sign and power_mw, and vctrl_ripple_mv, the largest peak-to-peak ripple on vctrl between pump pulses once its mean over one oscillator period is taken out (vmon and vnear sit on the same net). Both runs start from one state, so what they share (the whole pll's small frequency offset from the stand-in at the same vctrl) is taken out, and each run's first error and pump charge are judged against the mean of the two. The reference of these runs comes from a behavioural source with the same corners as a pwl, because ngspice stopped the whole pll at a pwl breakpoint in one run or another (doc/failures/loop-transient-breakpoints.md). The bench runs its decks side by side, each in a folder of its own and at most three at once. A run starts as soon as the runs it needs have ended, and a freed slot goes first to the runs on the way to the ten-cycle runs (band search, tuning fit, centre settling run, pre-run). Every figure's run is printed beside it.

`make full-loop` runs the whole transistor loop for 1.4 us at tt (bench/loop_full.py in the configuration bench/full_loop.toml), outside CI. Its last recorded result is a phase error of 26.73 ps at tt, 45.06 ps at ss and 12.72 ps at ff (largest error over the last 32 reference cycles of 1.4 us), from the CI run of commit 0f3b94e, on the first-cut tank, PFD and pump and before vnear and the 1.09 kohm div_cml loads. It has not been run on the netlists of this revision. `make loop-states` ran at tt on the netlists of commit 101fdd4: count_error 0 and correction_sign 1 from both divider start states, first errors within 0.2 ps, and steps that differ by up to 5.2 ps with the phase of fb2 against ref2. Its last run, in a clean clone of commit bb94a32 (1043 s, schematic), gave count_error 0 and correction_sign 1 from both states, vctrl ripple of 16.5 and 16.47 mV and a state difference of 5.182 ps (doc/failures/divider-half-rate-kickback.md).

The bandwidth rows are not met. Kvco at the model's lock cases runs from about 29 MHz/V at vmon's high trip at ff to about 275 MHz/V near 0.7 V (kvco_flatness, pending), so one trim code a band cannot hold 2 to 4 MHz. The least bandwidth sits at the high trip at every corner. The model bench applies the trim table fitted at each corner (tt: 7 7 7 7 8 14 15 15 15 15 15 15 15 15 15 15). A pump reference that follows 1/Kvco met 2 to 4 MHz in the model at every corner once the up source was widened, but it missed lock_edge_high at ss by 2.8 ps and lost about 10 dB of spur margin, so it was not taken (doc/failures/model-bandwidth-margin.md, commit 263fa2b). The table for the bring-up routine, the common fit over tt, ss and ff, is in model/trim.py:

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| TRIM_TABLE | 7 | 8 | 12 | 12 | 14 | 14 | 15 | 14 | 15 | 15 | 15 | 15 | 15 | 15 | 15 | 15 |

The jitter estimate by source, in fs rms from 10 kHz to 62.5 MHz (model bench):

| Source | tt | ss | ff |
|---|---|---|---|
| oscillator | 36.48 | 44.73 | 34.5 |
| bias network (replicas, filters and followers) | 149.1 | 155.2 | 158.5 |
| pump | 407.5 | 457.3 | 314.1 |
| filter resistor | 70.46 | 86.17 | 49.24 |
| dividers | 5.882 | 7.72 | 4.375 |
| output buffer | 2.08 | 2.396 | 1.869 |
| total (jitter_ps), ps | 0.4412 | 0.4926 | 0.3569 |

The pump's share fell from 1053 fs at tt with the first-cut PFD's 0.85 ns of up and dn overlap to about 400 fs with the revised PFD's 153 ps (first loop's review, R3-2). The bias network's share fell from 497 to 149 fs at tt once the core gates of each polarity shared a two-section filter near 0.8 MHz, the vr follower's gates sat behind 0.2 us filters and the nb mirrors on the varactor bias grew to 2.8 by 8 um (R3-5, doc/failures/tank-bias-filters.md). The model bench's kicks come from a behavioural source, and each kick's charge is read back from the run. The model bench takes 461 to 504 s of ngspice CPU a corner and prints the CPU of each deck.

The logic bench (`signoff sim signoff/aubclk.toml logic`) runs the RTL in Icarus around the loop model with the plan's parameters: Verilator lint, the Yosys read, a reset test in five cases and 20 cocotb cases, among them cold starts at 121.9, 125 and 128.1 MHz (lock in 18.42, 17.96 and 17.53 us), both ends of the bank, a dead oscillator, a reference out of reach, loss of lock and relock, and every verdict window offset. The model bench's lock_us closes the same RTL around the corner's fitted model. It also runs the three cold starts and loss_and_relock on the parameter sets fitted at tt, ss and ff (tests/cases/loop_params_*.json), which lock in the same times without a retry, with vnear at each set's own trips, checked against the window bench's (tests/cases/window_trips.json). The registers are described in rtl/README.md.

The project's own configuration adds rows from the design review, the pump and the window comparator:

| Row (figure) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| band_reach_below (reach_min_below_steps) | at least 1.1 steps | 2.065 | 1.721 | 2.361 | osc |
| band_reach_above (reach_min_above_steps) | at least 1.1 steps | 1.595 | 1.465 | 1.811 | osc |
| kvco_least (kvco_mhz_per_v) | at least 120 MHz/V | 164.9 | 153.6 | 181.2 | osc |
| kvco_flatness (kvco_ratio), pending | at most 1.27 | 1.749 | 1.922 | 1.493 | osc |
| tank_amplitude (amplitude_max_vpk_diff), pending | at most 1.3 V | 1.71 | 1.554 | 1.831 | osc |
| tank_saturation (sat_margin_v), pending | at least 0 V | -0.2862 | -0.3094 | -0.2247 | osc |
| tank_stress (vmax_pair_v), core | at most 1.95 V | 1.815 | 1.697 | 1.928 | osc |
| tank_stress_all (vmax_pair_tank_v), every fet on the tank nodes | at most 1.95 V | 1.828 | 1.744 | 1.93 | osc |
| tank_startup (startup_gain_min) | at least 1 | 1.323 | 1.15 | 1.793 | osc |
| trim_step (trim_step_max_pct) | at most 6 % | 4.957 | 5.059 | 5.063 | pump |
| pfd_overlap (overlap_ps) | 100 to 250 ps | 152.9 | 192.8 | 126.7 | pump |
| pump_gate_swing (gate_swing_pct) | at least 90 % | 92.04 | 94.17 | 91.39 | pump |
| pump_disabled (disabled_mv) | at most 2 mV | 0.03756 | 0.1289 | 0.04277 | pump |
| hold_settling (hold_error_mv) | at most 10 mV | 4.752 | 8.967 | 3.789 | pump |
| lock_edge_low (phase_error_low_ps) | at most 50 ps | 17.21 | 25.92 | 10.95 | loop, settling run |
| lock_edge_high (phase_error_high_ps) | at most 50 ps | 1.675 | 2.94 | 5.215 | loop, settling run |
| divider_low (div_fmin_ok_ghz) | at most 3.5 GHz | 3.2 | 3.2 | 3.2 | divider |
| divider_high (div_fmax_ok_ghz) | at least 4.6 GHz | 5 | 5 | 5 | divider |
| ref2_standby (ref2_mhz_en_low) | 62 to 63 MHz | 62.5 | 62.5 | 62.5 | divider |
| window_inner_low (inner_low_mv) | 60 to 140 mV | 101 | 96 | 107 | window |
| window_inner_high (inner_high_mv) | 60 to 140 mV | 105 | 87 | 125 | window |

The tank is voltage-limited rather than current-limited. Its core devices conduct for up to 53.6, 56.3 and 53.9 % of the period at tt, ss and ff (osc bench, conduction_pct, largest device over the bands), and the tank draws about 4.0 mA at tt. Of that, about 0.3 mA feeds the two pmos followers that hold the varactor gate bias and the bank supply and the 44 uA reference of the varactor follower's pull-up, and about 0.15 mA the nmos follower that holds the varactors' isolated p-well near 0.42 V. The well keeps every fet on the tank nodes under 1.95 V (tank_stress_all), and the replicas run at 0.65 of the bias current so that every band starts from rest at every corner (tank_startup). A 0.5 kohm resistor between vctrl and the varactors takes the ripple at twice the oscillator frequency on vctrl, which vmon and vnear share, from 98 mV to 16.5 mV peak to peak at tt (loop bench, vctrl_ripple_mv: 16.5, 11.14 and 25.86 mV at tt, ss and ff), and the filter's c2 plate was cut to 0.36 pF for the larger vctrl load. A third attempt at a current-limited class-C core was built and measured but withdrawn, because it broke rows of the loop that are met here. Its netlist is in commit 06c5600, and its figures and the reasons are in doc/failures/vco-class-c-third-attempt.md. The PFD and pump carry a reset chain of two minimum-length inverters with full-swing tapered drivers, switches parked when the pump is disabled, hold by a switched divider, and a two-stage dump buffer that follows vctrl over the whole vmon window. The pump bench's lock offset stays within 8.9 ps at 0.35 V, vdd/2 and vdd - 0.35 V at every corner, though the static up and down currents still part by about 6 % at the window ends (doc/failures/pump-dump-buffer-range.md, pending). The pump bench takes ref_spur at the lock point of highest gain, with the oscillator running and the feedback at the pump's lock offset. The osc bench also prints the supply pushing (-141.4, -129.3 and -159.0 MHz/V at the band nearest 4.0 GHz at tt, ss and ff) and the loaded Q of everything but the core (6.70, 6.39 and 6.80 at its lowest, held down by the varactor gate resistors, pending as bias-loading). vmon's high comparator, an nfet pair under an lvt pfet mirror with a gain stage, trips within 1 mV of its tap, vdd - 0.35 V, at every corner from -40 to 125 C (doc/failures/vmon-high-hot.md). At ff that puts the top of the window where Kvco falls to about 29 MHz/V, and the loop filter's C1 was raised from 30 to 37.5 pF to keep the phase margin there (doc/failures/loop-filter-high-trip-margin.md). The review's cases and their status are in doc/design_review.rst, and the crossing runs in doc/crossings.rst. The plots are doc/plots/tuning_tt.png (osc bench at tt), doc/plots/lock_tt.png (the loop bench's centre settling run at tt) and doc/plots/phase_noise_tt.png (model bench at tt, estimate), all from the CI run above.

The drawn tank has a configuration of its own, signoff/tank.toml, which lists the tank with its layout (build/layout/tank.gds, extracted with wiring capacitance) and the coil, bias DAC, output buffers, div_cml and cml2cmos as schematics. Its one row, tank_range_high, holds band 0 at vctrl = vdd - 0.35 V to at least 4.10 GHz. The bench tank_osc (bench/tank_osc.py) runs that band with the osc bench's loads and DAC code for 51.5 ns and takes the frequency over the last 1.5 ns, and it withholds fmax_ghz unless every slow bias node sits within the osc bench's tolerance of its operating point. On the tank extracted from the layout of commit 4ee0882 (`signoff sim signoff/tank.toml tank_osc --corner CORNER`) it gave 4.402, 4.248 and 4.564 GHz at tt, ss and ff in 59 to 66 s of CPU each, against 4.798, 4.595 and 5.019 GHz on the schematic of the same commit (`--schematic`, about 20 s each). The row fails while build/layout/tank.gds is missing.

The benches find the tank's fets by role in the netlist that signoff hands them, by kit model and by the nets of drain, gate, source and body, with drain and source taken either way round. A role is one device in the schematic and one device a finger once extracted (16 for each core nfet and 32 for each core pfet), so the osc bench sums the core's current, gm and gds over fingers and reads vdsat from one finger.

## Tools

The project needs `signoff`, its sign-off command, installed on the machine. `signoff run signoff/aubclk.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending, the list of figures and parts that are not met or not built yet, and is not a sign-off.

It also needs ngspice 45, the sky130A PDK under $PDK_ROOT, GNU make, Icarus Verilog 13, Verilator 5 and Yosys with read_slang for the logic bench, and Python 3.11 with the packages in requirements.txt (numpy, scipy, matplotlib, pytest, control, cocotb).

## Commands

| Command | What it does |
|---|---|
| `make lock` | Installs the Python packages, runs the loop bench at tt (`signoff sim signoff/aubclk.toml loop --corner tt`, the two-run scheme, about 15 minutes), prints the lock result and writes doc/plots/lock_tt.png from the settling run, also while loop rows are pending |
| `make test` | Installs the Python packages and runs the tests of the project's own measurement, model and logic-bench code |
| `make loop-states` | The loop bench's transistor run at tt from two divider start states (`signoff sim bench/full_loop.toml states --corner tt`), outside CI |
| `make full-loop` | The whole transistor loop for 1.4 us at tt (`signoff sim bench/full_loop.toml loop --corner tt`), outside CI, and its lock plot under build/full_loop/ |
| `make tuning` | Runs the osc bench at tt and writes doc/plots/tuning_tt.png |
| `make noise` | Runs the model bench at tt and writes doc/plots/phase_noise_tt.png |
| `make drift` | Runs the drift bench at tt, ss and ff (`signoff sim bench/drift.toml drift --corner CORNER`), outside CI: the band is chosen as the search and the lock verdicts would at -40 C and held at 125 C, and the reverse, at 121.9, 125 and 128.1 MHz, and the row temperature_drift holds the least reach left inside the vmon window (at least 0 steps). Last recorded result, `signoff sim bench/drift.toml drift --corner CORNER` on the netlists of commit fd0069c (schematic): 0.898 steps at tt, 1.042 at ss and 0.9832 at ff, met at every corner, in 640, 503 and 786 s of CPU (pending only because it runs outside CI) |
| `make crossings` | Runs the buffer and divider benches (BENCHES="osc pump" adds more, JOBS=3 runs three at once) at the crossing corners, outside CI; results in doc/crossings.rst |
| `make build` | Regenerates the gm/ID tables into build/ and compares them with the committed ones |
| `make signoff` | `signoff run signoff/aubclk.toml`, every bench at every corner |

`.ci/run` installs what it uses, runs `make build` and `make test`, then `signoff run` on each configuration in signoff/, prints signoff/pending and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the parents vco, divider and pll |
| rtl/ | the control logic in SystemVerilog, with its reference manual rtl/README.md |
| tb/ | the cocotb bench of the logic around the loop model, its reset test and the logic command bench |
| model/ | the sampled z-domain loop model, its fits, the trim table and the jitter estimate |
| gmid/ | the gm/ID sweep of the kit's nfet_01v8 and pfet_01v8 and its tables (generated by gmid/sweep.py) |
| bench/ | the command benches, their measurements, the block runs they share (bench/blocks.py) and the configuration of the whole transistor loop |
| crossings/ | the configuration and script of the crossing runs |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, crossing results, design failure notes (doc/failures/) and plots |
| tests/ | tests of the measurement, model and logic-bench code, with cases/ and the planted faults in faults/ |
