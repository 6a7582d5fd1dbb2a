# Verification

Every bench is a Python command bench under bench/ that writes plain ngspice decks, runs them one ngspice thread each and takes its figures through the measurements in measure/. signoff runs each bench at tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low), and `signoff sim signoff/aubclk.toml BENCH --corner CORNER` runs one bench at one corner. The decks take ngspice's KLU solver, and its default sparse solver where they run a noise analysis, which KLU refuses. KLU takes the same time points and agreed with the sparse solver to about 1e-5 of a swing on a tuning deck and a whole-pll deck, in 15 to 20 % less CPU. Model figures come from the z-domain loop fitted at each corner to the model bench's own block runs. Jitter and phase noise are estimates from .noise at the oscillator cycle's bias points and the ISF of 20 charge kicks in one transient, not from a noise transient. The figures come from the `.ci/run` of commit a2a19a2 on a clean clone (2026-12-22, 8 cores, empty HOME), whose values.csv is the same, row for row, as that of the `.ci/run` of commit 31c8c89 before it. Every bench simulates the tank extracted from its layout (Magic, wiring capacitance only) and the other blocks as schematics (hand-written SPICE of kit devices with estimated wire loads), which signoff reports as run on the schematic because not every block is drawn. The datasheet gives every row's figures.

## Loop bench

The loop bench (bench/loop.py) follows the specification's two-run scheme, because the whole transistor loop takes 35 to 45 minutes a corner. It first measures the blocks at the corner: the vmon trips, the filter, the divider delay, the delays of the feedback and reference buffers, a band search at vdd/2 and the tuning of the four bands around 4.0 GHz at four vctrl levels inside the vmon window.

The settling run keeps the pfd, pump, filter, vmon and vnear as transistors and replaces the oscillator and the feedback divider by a continuous-time stand-in fitted to those runs. The stand-in integrates the oscillator's phase on a capacitor, divides it by 32, delays it by the divider's delay and reaches the pfd through a kit buffer, with a mim capacitor on vctrl for the varactor's load. The run starts from preset codes and voltages with the reference 0.2 ns ahead and runs 160 reference cycles at the centre lock point and 224 at the edge points, and twice and then four times as many where the means of the last two 32-cycle spans still differ by 2 ps or more. A run that has not settled then gives no figure. The stand-in follows its fitted cubic between the outer tuning levels and goes on along the end slopes outside them, because a cubic can turn over where a tank only flattens. It runs at the lock point nearest vdd/2 at 125 MHz (phase_error_ps, and agreement_pct against the model's response to the same start) and at lock points 50 mV inside both vmon trips, reached by the choice of band and reference frequency (phase_error_low_ps and phase_error_high_ps).

For agreement_pct the loop model of model/ (model/pump.py, the same model that prints the model bench's rows) tunes by the stand-in's own polynomials and takes the pump's charge a period against the phase error from a block run at the centre lock point (the curve deck is in bench/blocks.py, which the model bench shares): ten copies of the pfd and pump, each with its own filter, vmon, vnear and varactor load, fed through the settling run's buffers with the reference from 40 ps behind to 260 ps ahead. The model's step response meets the curve's knees from about -10 to 170 ps of pfd error at every corner, so the curve ends one knee beyond them. The static currents alone left out the pump's switching charge, which sets the lock offset (doc/failures/model-agreement-ss.md).

The transistor run takes the whole pll, every block as transistors, from the centre settling run's vctrl and filter voltages. A 30 ns pre-run with the pump off finds the feedback edges. The reference period is the pre-run's feedback period moved to the filter's preset vctrl by the fitted tuning slope, because during the pre-run vctrl still falls from the tank's start-up kick, which had made the reference about 4 ps a period too fast (doc/failures/loop-ten-cycle-frequency-error.md). Three runs of ten reference cycles follow from the pre-run's state. The control run starts at the settling run's lock offset, and the zero of its charges in each cycle fitted against that cycle's error is the whole pll's own lock offset. The leading and lagging runs start with the reference 50 ps ahead of and behind that offset. They run beside the control run, about the offset that the pre-run aims at, and run again about the control run's own offset only where the two lie more than 2 ps apart. correction_sign is 1 when each preset run's net pump charge opposes its own first error taken from the lock offset. The bench prints the raw errors and the charge of every cycle of the three runs. The runs also give count_error, power_mw (the mean of the two preset runs) and vctrl_ripple_mv, the largest peak-to-peak ripple on vctrl between pump pulses once its mean over one oscillator period is taken out (vmon and vnear sit on the same net). The reference of these runs comes from a behavioural source with the same corners as a pwl, because ngspice stopped the whole pll at a pwl breakpoint in one run or another (doc/failures/loop-transient-breakpoints.md). The bench runs its decks side by side, each in a folder of its own and at most three at once. A run starts as soon as the runs it needs have ended, and a freed slot goes first to the runs on the way to the ten-cycle runs (band search, tuning fit, centre settling run, pre-run). Every figure's run is printed beside it.

`make full-loop` runs the whole transistor loop for 1.4 us at tt (bench/loop_full.py in the configuration bench/full_loop.toml), outside CI. Its last recorded result is a phase error of 26.73 ps at tt, 45.06 ps at ss and 12.72 ps at ff (largest error over the last 32 reference cycles of 1.4 us), from the CI run of commit 0f3b94e, on the first-cut tank, PFD and pump and before vnear and the 1.09 kohm div_cml loads. It has not been run on the netlists of this revision. `make loop-states` ran at tt on the netlists of commit 101fdd4: count_error 0 and correction_sign 1 from both divider start states, first errors within 0.2 ps, and steps that differ by up to 5.2 ps with the phase of fb2 against ref2. Its last run, in a clean clone of commit bb94a32 (1043 s, schematic), gave count_error 0 and correction_sign 1 from both states, vctrl ripple of 16.5 and 16.47 mV and a state difference of 5.182 ps (doc/failures/divider-half-rate-kickback.md).

## Model bench

The model rows (bandwidth_low, bandwidth_high, phase_margin, lock_time and jitter) come from one loop model, the one that agreement_pct checks against the transistors. The model bench (bench/model.py) fits it at each corner to its own block runs: the vmon and vnear trips, the filter, the pump's static currents at every trim code, the divider and pfd delays, the tuning of bands 3 and 12 at seven vctrl levels with the bank fitted between them, the vctrl load and the hold path. The pump's gain at each lock case is its small-signal charge per second of phase error at its lock offset, taken from charge-curve decks (bench/blocks.py) at 50 mV inside each vmon trip and at the lock point nearest vdd/2, at the two trim codes that bracket those applied at the corner, and interpolated between them. Near lock it is 1.2 to 2.0 times the static current (doc/failures/model-charge-gain.md), and the bench prints the gain that it used at each lock case beside the static current and the curve runs. The lock cases are every band at each of 121.9, 125 and 128.1 MHz where it locks inside the vmon window, and at both ends of its lock range where these fall inside the reference range. Every row takes TRIM_TABLE, the table that the bring-up writes, and is the worst over those cases. The corner's own fit is printed beside it (bw_min_fitted_mhz, bw_max_fitted_mhz and pm_min_fitted_deg: 1.204, 6.599 and 56.95 at tt, 1.312, 5.993 and 54.18 at ss, 1.079, 7.306 and 57.73 at ff).

TRIM_TABLE (model/trim.py) is the common fit of the three corner fits in tests/cases/loop_params_{tt,ss,ff}.json, each of which carries the sha256 of spice/*.sp and layout/tank.py that it came from. `make fits` reruns the model bench at tt, ss and ff, copies the fits into tests/cases and prints the common table, and a test holds TRIM_TABLE equal to it and the fits' hashes equal to the netlists'. The table asked for code 15 in most bands before the model took the charge gain, and the pump's reference was raised by 5 % (xrv1 in spice/cp.sp, code 8 now 451.5 uA at tt), so that the table sits inside the codes. Band 0 sits between codes 0 and 1 at ss, so `make fits` is not an exact fixed point there (doc/failures/model-charge-gain.md):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| TRIM_TABLE | 1 | 3 | 2 | 2 | 3 | 4 | 4 | 4 | 5 | 7 | 7 | 10 | 10 | 10 | 15 | 15 |

The bandwidth rows are not met. Kvco at the lock cases runs from about 35 MHz/V at vmon's high trip to about 270 MHz/V near 0.8 V (kvco_flatness, pending), so one trim code a band cannot hold 2 to 4 MHz. The least bandwidth lies at a lock point at the high trip and the greatest near 0.8 to 1.0 V at every corner. A pump reference that follows 1/Kvco met 2 to 4 MHz in the model at every corner on static currents, but it missed lock_edge_high at ss by 2.8 ps and lost about 10 dB of spur margin, so it was not taken (doc/failures/model-bandwidth-margin.md, commit 263fa2b). phase_margin is missed at ss, where the widest loop's crossover nears the filter's pole.

lock_us is the later of the lock flag and the moment the model's phase error stays within 50 ps, worst over cold starts at 121.9, 125 and 128.1 MHz, retries from both rails at each reference, and a relock after a loss of lock, all with the logic's RTL in Icarus closed around the model of the same run (tb/lock_time.py) and with TRIM_TABLE. The acquisition wait in the logic is 176 reference cycles, so that it covers the slowest settling of a retry (doc/failures/logic-acquisition-wait.md).

jitter_ps is the worst over lock cases chosen at each reference: those of least and greatest bandwidth and those nearest each vmon trip. The oscillator's own noise, and its bias network's noise with the core gates' sensitivities, are simulated at the lock point nearest the high trip, where the narrowest loops lie and where the worst case fell at tt, ss and ff, and every case takes them from there with its own Kvco and loop. For the cases near the low trip and mid-window this is an approximation: in the CI run of a2a19a2 their totals are 0.29 to 0.63 ps against the worst case's 0.66 to 1.06 ps, with the bias network at 170 to 610 fs, so the bias share there would have to roughly double before another case became the worst. The pump's and the filter's noise are simulated at each case's own trim and vctrl. The noise currents of outp and outn are summed by one .noise run on their ISF-weighted sum, and the core gates that share filter nodes likewise, and the varactor's noise is taken with its correlation to the core's (doc/failures/model-jitter-correlated-noise.md). The referrals (pump current to time, oscillator and bias noise to phase, the loop's shaping) are in model/jitter.py with their tests. The estimate by source at the worst case, in fs rms from 10 kHz to 62.5 MHz (model bench, estimate from sensitivities and device noise):

| Source | tt | ss | ff |
|---|---|---|---|
| worst lock case | band 8, 124.1 MHz, 1.449 V, trim 5, 1.142 MHz | band 5, 123.1 MHz, 1.377 V, trim 4, 1.3 MHz | band 13, 124 MHz, 1.522 V, trim 10, 1.079 MHz |
| oscillator | 76.77 | 85.13 | 74.38 |
| bias network (replicas, filters and followers) | 718.7 | 626.1 | 1053 |
| pump | 136 | 173.5 | 109.5 |
| filter resistor | 23.57 | 36.34 | 14.6 |
| dividers | 2.728 | 4.015 | 2.06 |
| output buffer | 2.11 | 2.522 | 1.898 |
| total (jitter_ps), ps | 0.7359 | 0.6563 | 1.061 |

At the narrowest loop the bias network's noise, which the loop passes up to its bandwidth, is the largest share. The pump's share fell from 1053 fs at tt with the first-cut PFD's 0.85 ns of up and dn overlap to about 400 fs with the revised PFD's 153 ps (first loop's review, R3-2), and the bias network's fell once the core gates of each polarity shared a two-section filter near 0.8 MHz (R3-5, doc/failures/tank-bias-filters.md); both figures were taken at the widest loop, before the worst case was sought. The model bench's kicks come from a behavioural source, and each kick's charge is read back from the run. The bench prints the ngspice CPU of each step; at tt it took 619.6 s in the `.ci/run` of commit 16a9fe7.

## Logic bench

The logic bench (`signoff sim signoff/aubclk.toml logic`) runs the RTL in Icarus around the loop model with the plan's parameters: Verilator lint, the Yosys read, an Icarus compile, a reset test in five cases, 19 cocotb cases around the model and 7 cases of the C bring-up routine. The model cases cover cold starts at 121.9, 125 and 128.1 MHz, retries from both rails, both ends of the bank, a dead oscillator, references out of reach, loss of lock with and without relock, a reference that stops for 2 us after lock with and without relock, the registers (reset values, read-back, every saturating write, BIAS refused while the oscillator runs and a verdict over the least window of 64 cycles), a restarted verdict and every verdict window offset, with vnear's trips 0.1 V inside vmon's. The bring-up cases call sw/aubclk_bringup.c through ctypes, with cocotb's bridge turning its register callbacks into bus cycles: cold starts at the three references, a dead oscillator, a short poll bound, bad inputs and a stopped reference. The lock cases on the fitted models of each corner run in the model bench, on the fit of the same run, so no committed fit can go stale. The bench took 50.8 s of CPU in the `.ci/run` of commit 9f2aa5d, and the flow bench 493 s.

## Oscillator, pump and window

The tank is voltage-limited rather than current-limited. Its core devices conduct for up to 54.55, 59.25 and 55.53 % of the period at tt, ss and ff (osc bench, conduction_pct, largest device over the bands), and the tank draws 3.812 mA at tt. Of that, about 0.3 mA feeds the two pmos followers that hold the varactor gate bias and the bank supply and the 44 uA reference of the varactor follower's pull-up, and about 0.15 mA the nmos follower that holds the varactors' isolated p-well near 0.42 V. The well keeps every fet on the tank nodes under 1.95 V (tank_stress_all), and the replicas run at 0.65 of the bias current so that every band starts from rest at every corner (tank_startup). A 0.5 kohm resistor between vctrl and the varactors takes the ripple at twice the oscillator frequency on vctrl, which vmon and vnear share, from 98 mV to 14.23 mV peak to peak at tt (loop bench, vctrl_ripple_mv: 14.23, 9.075 and 20.52 mV at tt, ss and ff), and the filter's c2 plate was cut to 0.36 pF for the larger vctrl load. A third attempt at a current-limited class-C core was built and measured but withdrawn, because it broke rows of the loop that are met here. Its netlist is in commit 06c5600, and its figures and the reasons are in doc/failures/vco-class-c-third-attempt.md. The PFD and pump carry a reset chain of two minimum-length inverters with full-swing tapered drivers, switches parked when the pump is disabled, hold by a switched divider, and a two-stage dump buffer that follows vctrl over the whole vmon window. The pump bench's lock offset stays within 9.9 ps at 0.35 V, vdd/2 and vdd - 0.35 V at every corner (static_offset_ps, 9.854 ps at ss), though the static up and down currents still part by about 6 % at the window ends (doc/failures/pump-dump-buffer-range.md, pending). The pump bench takes ref_spur at the lock point of highest gain, with the oscillator running and the feedback at the pump's lock offset. The osc bench also prints the supply pushing (-136.5, -129.5 and -150.4 MHz/V at the band nearest 4.0 GHz at tt, ss and ff) and the loaded Q of everything but the core (6.845, 6.473 and 7.015 at its lowest, held down by the varactor gate resistors, pending as bias-loading). vmon's high comparator, an nfet pair under an lvt pfet mirror with a gain stage, trips within 1 mV of its tap, vdd - 0.35 V, at every corner from -40 to 125 C (doc/failures/vmon-high-hot.md). At ff that puts the top of the window where Kvco falls to about 29 MHz/V, and the loop filter's C1 was raised from 30 to 37.5 pF to keep the phase margin there (doc/failures/loop-filter-high-trip-margin.md). The review's cases and their status are in doc/design_review.rst, and the crossing runs in doc/crossings.rst. The plots are doc/plots/tuning_tt.png (osc bench at tt), doc/plots/lock_tt.png (the loop bench's centre settling run at tt) and doc/plots/phase_noise_tt.png (model bench at tt, estimate) (the tuning plot from the `.ci/run` of 31c8c89, the others from that of 16a9fe7).

## CI time

signoff runs as many benches at once as it may use cores, and each bench runs its independent decks side by side, one ngspice thread a deck and a folder each. A bench's minutes in signoff/aubclk.toml is a wall-clock time-out. It is at least three times the CPU of the bench's slowest corner in the run below, so a machine three times slower still finishes it, and no less than about four times the most that any CI run here has taken. Every bench prints its CPU as cpu_s, its own and its child processes' (the logic bench from its own start). The osc bench runs its sixteen bands as two decks of eight side by side with the tank-at-rest run, and its two supply-pushing runs side by side. More cuts would start the upper bands from rest too soon after the start-up kick, which the core gates' filter nodes fn and fp hold for about 200 ns, and at ss the bench then withheld its frequency figures (doc/failures/ci-slower-machine.md).

| Bench | CPU at tt, s | ss | ff | wall at the slowest corner, s | minutes |
|---|---|---|---|---|---|
| loop | 1593 | 1394 | 2161 | 1239 | 165 |
| osc | 1234 | 1151 | 1395 | 1031 | 95 |
| model | 998.8 | 972.6 | 1104 | 1101 | 75 |
| drift | 686.9 | 542.1 | 805.6 | 726 | 75 |
| pump | 712.6 | 589.7 | 648.3 | 1079 | 50 |
| divider | 86.1 | 151.8 | 85.3 | 211 | 15 |
| logic (tt only) | 48.8 | | | 58 | 15 |
| buffer, a run (3 corners and 30 samples at tt, the samples 11.6 to 20.0 s) | 15.1 | 13.0 | 15.9 | 29 | 10 |
| window | 14.0 | 15.7 | 16.1 | 21 | 5 |
| tank_osc (signoff/tank.toml) | 45.7 | 40.9 | 46.0 | 46 | 10 |

The figures come from the `.ci/run` of commit 31c8c89 quoted above (cpu_s, and wall time from each command's log). The whole `.ci/run` took 41.4 minutes and 286.7 minutes of CPU (283.7 user and 3.0 system, from bash's `times` after it), against 38.4 minutes and 270.5 minutes for cdd289d with the osc bench in one deck on the same machine the same day. The wall time of a run is set by the loop bench, which signoff starts only after the osc, model, pump and buffer runs that come before it in the rows, 18.4 minutes in, and which then took 20.7 minutes at ff. Machines of this kind differ two to three times in speed from one run to the next, and within that run too: the pump bench at tt took 713 s of CPU against 504 s of ngspice CPU in the run of cdd289d, while the loop and drift benches, which ran later, took 20 and 26 % less than there.

The `.ci/run` of commit 9f2aa5d, which added the flow bench (493 s of CPU, 40 minutes declared) and the bring-up cases of the logic bench, took 38.0 minutes and 261.4 minutes of CPU (258.2 user and 3.1 system) on a clean clone on 8 cores, with the loop bench at 1747, 1518 and 2264 s of CPU at tt, ss and ff.

Two cores would need at least 143 minutes for 286.7 minutes of CPU even with neither core ever idle, so CI does not fit two cores in 120 minutes on a machine of this speed. It would need about 16 % less CPU here, and on a machine 2 to 2.7 times slower per process 2.4 to 3.2 times less. The loop bench (86 minutes of CPU over three corners), the osc bench (63) and the model bench (51) are the largest shares.
