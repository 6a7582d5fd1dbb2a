# aubclk

aubclk is a 4.0 GHz integer-N charge-pump PLL in sky130 at 1.8 V. It makes the forwarded clock of a die-to-die link, 3.90 to 4.10 GHz, from a 121.9 to 128.1 MHz package reference with a fixed divide of 32. The oscillator is a complementary cross-coupled LC core whose AC-coupled gates are voltage-biased by four diode-connected replicas, tuned by a 15-element thermometer bank of MIM capacitors and an AC-coupled MOS varactor in an isolated p-well, whose gate bias is held by a pmos follower and which takes vctrl through a 0.5 kohm filter. Every analog block is a hand-written SPICE subcircuit of kit devices under spice/, and the benches are plain ngspice decks driven by Python command benches under bench/. The tank is drawn by a gdstk script under layout/, and every bench simulates its extraction. SystemVerilog logic under rtl/ brings the loop up: it writes the bias code, searches the band with the loop open, applies the pump trim for the band and reports lock. A sampled z-domain loop model under model/ is fitted to the block benches at each corner, and a cocotb bench under tb/ closes the logic around it.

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

Every figure below comes from the `.ci/run` of commit 31c8c89 on a clean clone (2026-12-22, empty HOME, `signoff run signoff/aubclk.toml`: spec in 2349 s and faults in 60 s; the whole `.ci/run` took 41.4 minutes on 8 cores), from the bench in the last column at tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low). Its values.csv is the same as that of the `.ci/run` of cdd289d before it, row for row, except three osc rows (band_reach_above, kvco_least and kvco_flatness), which moved in the fourth digit when the osc sweep was cut into two decks (CI time, below). The commits after it change no deck. `signoff sim signoff/aubclk.toml BENCH --corner CORNER` gives the same figures for one bench and corner. Every bench simulates the tank extracted from its layout (Magic, wiring capacitance only) and the other blocks as schematics (hand-written SPICE of kit devices with estimated wire loads), which signoff reports as run on the schematic because not every block is drawn. The decks take ngspice's KLU solver, and its default sparse solver where they run a noise analysis, which KLU refuses; KLU takes the same time points and agreed with the sparse solver to about 1e-5 of a swing on a tuning deck and a whole-pll deck, in 15 to 20 % less CPU. Model figures come from the z-domain loop fitted at that corner to the model bench's own block runs. Jitter and phase noise are estimates from .noise at the oscillator cycle's bias points and the ISF of 20 charge kicks in one transient, not from a noise transient. The loop bench's rows name the run that made them (settling or transistor).

| Row (figure) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low (fmin_ghz) | at most 3.90 GHz | 3.578 | 3.415 | 3.756 | osc |
| range_high (fmax_ghz) | at least 4.10 GHz | 4.362 | 4.205 | 4.532 | osc |
| band_overlap (overlap_pct) | at least 30 % | 283 | 229.6 | 341.7 | osc |
| vco_phase_noise (vco_pn_1mhz_dbc), estimate | reported | -100.9 | -101.8 | -97.47 | model, at the oscillator point nearest the high trip |
| vco_fom (vco_fom_dbc), estimate | reported | -164.4 | -165.7 | -160.4 | model, as vco_phase_noise |
| ref_spur (spur_dbc) | at most -40 dBc | -70.34 | -64.98 | -70.69 | pump |
| duty_cycle (duty_pct, clk_out_p and clk_out_n) | 45 to 55 % | 49.98, 50.04 | 49.78, 49.84 | 49.13, 49.17 | buffer |
| duty_cycle_mismatch (30 samples at tt, 60 values) | 45 to 55 % | 48.93 to 50.83 | | | buffer |
| power (power_mw), whole loop locked | at most 30 mW at tt (stretch 20) | 12.93 | 11.16 | 15.13 | loop, transistor run |
| lock_typical, lock_corners (phase_error_ps) | at most 50 ps | 6.336 | 16.61 | 4.743 | loop, settling run |
| lock_count (count_error) | 0 cycles | 0 | 0 | 0 | loop, transistor run |
| lock_correction (correction_sign) | 1 | 1 | 1 | 1 | loop, transistor run |
| model_agreement (agreement_pct) | at most 20 % | 3.885 | 5.611 | 3.892 | loop, settling run against the model |
| logic_bench (failures) | 0 | 0 |  |  | logic |
| logic_reset (unknown_outputs) | 0 | 0 |  |  | logic |

The loop rows come from the loop model (model/) fitted at each corner in the model bench, with the pump's charge gain and TRIM_TABLE, as the worst over the lock cases; each cell names the lock case that set it (band, reference, vctrl and trim code), and the paragraphs below say how the model is fitted and checked:

| Row (figure) | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| bandwidth_low (bw_min_mhz), pending | at least 2 MHz | 1.142 (band 8, 124.13 MHz, 1.449 V, trim 5) | 1.3 (band 5, 123.05 MHz, 1.377 V, trim 4) | 1.079 (band 13, 123.99 MHz, 1.522 V, trim 10) | model bench, TRIM_TABLE, least over the lock cases |
| bandwidth_high (bw_max_mhz), pending | at most 4 MHz | 6.513 (band 6, 125.00 MHz, 0.979 V, trim 4) | 6.085 (band 0, 128.10 MHz, 0.797 V, trim 1) | 7.306 (band 13, 121.90 MHz, 0.949 V, trim 10) | model bench, TRIM_TABLE, greatest over the lock cases |
| phase_margin (pm_min_deg), pending at ss | at least 55 deg | 57.29 (band 5, 125.00 MHz, 0.789 V, trim 4) | 53.42 (band 0, 128.10 MHz, 0.797 V, trim 1) | 57.73 (band 12, 121.90 MHz, 0.786 V, trim 10) | model bench, TRIM_TABLE, least over the lock cases |
| lock_time (lock_us) | at most 25 us | 24.21 (the flag of a retry from the low rail at 121.9 MHz) | 24.21 (as at tt) | 24.19 (the flag of a retry from the high rail at 121.9 MHz) | model bench, TRIM_TABLE, the logic's RTL in Icarus around the model, latest of the flag and the 50 ps settling over cold starts, retries and a relock |
| jitter (jitter_ps), estimate | at most 1.5 ps (stretch 1.2) | 0.7359 (band 8, 124.1 MHz, 1.449 V, trim 5) | 0.6563 (band 5, 123.1 MHz, 1.377 V, trim 4) | 1.061 (band 13, 124 MHz, 1.522 V, trim 10) | model bench, TRIM_TABLE, worst over the lock cases of least and greatest bandwidth and nearest each vmon trip at each reference |

The loop bench (bench/loop.py) follows the specification's two-run scheme, because the whole transistor loop takes 35 to 45 minutes a corner. It first measures the blocks at the corner: the vmon trips, the filter, the divider delay, the delays of the feedback and reference buffers, a band search at vdd/2 and the tuning of the four bands around 4.0 GHz at four vctrl levels inside the vmon window.

The settling run keeps the pfd, pump, filter, vmon and vnear as transistors and replaces the oscillator and the feedback divider by a continuous-time stand-in fitted to those runs. The stand-in integrates the oscillator's phase on a capacitor, divides it by 32, delays it by the divider's delay and reaches the pfd through a kit buffer, with a mim capacitor on vctrl for the varactor's load. The run starts from preset codes and voltages with the reference 0.2 ns ahead and runs 160 reference cycles at the centre lock point and 224 at the edge points, and twice and then four times as many where the means of the last two 32-cycle spans still differ by 2 ps or more. A run that has not settled then gives no figure. The stand-in follows its fitted cubic between the outer tuning levels and goes on along the end slopes outside them, because a cubic can turn over where a tank only flattens. It runs at the lock point nearest vdd/2 at 125 MHz (phase_error_ps, and agreement_pct against the model's response to the same start) and at lock points 50 mV inside both vmon trips, reached by the choice of band and reference frequency (phase_error_low_ps and phase_error_high_ps).

For agreement_pct the loop model of model/ (model/pump.py, the same model that prints the model bench's rows) tunes by the stand-in's own polynomials and takes the pump's charge a period against the phase error from a block run at the centre lock point (the curve deck is in bench/blocks.py, which the model bench shares): ten copies of the pfd and pump, each with its own filter, vmon, vnear and varactor load, fed through the settling run's buffers with the reference from 40 ps behind to 260 ps ahead. The model's step response meets the curve's knees from about -10 to 170 ps of pfd error at every corner, so the curve ends one knee beyond them. The static currents alone left out the pump's switching charge, which sets the lock offset (doc/failures/model-agreement-ss.md).

The transistor run takes the whole pll, every block as transistors, from the centre settling run's vctrl and filter voltages. A 30 ns pre-run with the pump off finds the feedback edges. The reference period is the pre-run's feedback period moved to the filter's preset vctrl by the fitted tuning slope, because during the pre-run vctrl still falls from the tank's start-up kick, which had made the reference about 4 ps a period too fast (doc/failures/loop-ten-cycle-frequency-error.md). Three runs of ten reference cycles follow from the pre-run's state. The control run starts at the settling run's lock offset, and the zero of its charges in each cycle fitted against that cycle's error is the whole pll's own lock offset. The leading and lagging runs start with the reference 50 ps ahead of and behind that offset. They run beside the control run, about the offset that the pre-run aims at, and run again about the control run's own offset only where the two lie more than 2 ps apart. correction_sign is 1 when each preset run's net pump charge opposes its own first error taken from the lock offset. The bench prints the raw errors and the charge of every cycle of the three runs. The runs also give count_error, power_mw (the mean of the two preset runs) and vctrl_ripple_mv, the largest peak-to-peak ripple on vctrl between pump pulses once its mean over one oscillator period is taken out (vmon and vnear sit on the same net). The reference of these runs comes from a behavioural source with the same corners as a pwl, because ngspice stopped the whole pll at a pwl breakpoint in one run or another (doc/failures/loop-transient-breakpoints.md). The bench runs its decks side by side, each in a folder of its own and at most three at once. A run starts as soon as the runs it needs have ended, and a freed slot goes first to the runs on the way to the ten-cycle runs (band search, tuning fit, centre settling run, pre-run). Every figure's run is printed beside it.

`make full-loop` runs the whole transistor loop for 1.4 us at tt (bench/loop_full.py in the configuration bench/full_loop.toml), outside CI. Its last recorded result is a phase error of 26.73 ps at tt, 45.06 ps at ss and 12.72 ps at ff (largest error over the last 32 reference cycles of 1.4 us), from the CI run of commit 0f3b94e, on the first-cut tank, PFD and pump and before vnear and the 1.09 kohm div_cml loads. It has not been run on the netlists of this revision. `make loop-states` ran at tt on the netlists of commit 101fdd4: count_error 0 and correction_sign 1 from both divider start states, first errors within 0.2 ps, and steps that differ by up to 5.2 ps with the phase of fb2 against ref2. Its last run, in a clean clone of commit bb94a32 (1043 s, schematic), gave count_error 0 and correction_sign 1 from both states, vctrl ripple of 16.5 and 16.47 mV and a state difference of 5.182 ps (doc/failures/divider-half-rate-kickback.md).

The model rows (bandwidth_low, bandwidth_high, phase_margin, lock_time and jitter) come from one loop model, the one that agreement_pct checks against the transistors. The model bench (bench/model.py) fits it at each corner to its own block runs: the vmon and vnear trips, the filter, the pump's static currents at every trim code, the divider and pfd delays, the tuning of bands 3 and 12 at seven vctrl levels with the bank fitted between them, the vctrl load and the hold path. The pump's gain at each lock case is its small-signal charge per second of phase error at its lock offset, taken from charge-curve decks (bench/blocks.py) at 50 mV inside each vmon trip and at the lock point nearest vdd/2, at the two trim codes that bracket those applied at the corner, and interpolated between them. Near lock it is 1.2 to 2.0 times the static current (doc/failures/model-charge-gain.md), and the bench prints the gain that it used at each lock case beside the static current and the curve runs. The lock cases are every band at each of 121.9, 125 and 128.1 MHz where it locks inside the vmon window, and at both ends of its lock range where these fall inside the reference range. Every row takes TRIM_TABLE, the table that the bring-up writes, and is the worst over those cases. The corner's own fit is printed beside it (bw_min_fitted_mhz, bw_max_fitted_mhz and pm_min_fitted_deg: 1.204, 6.599 and 56.95 at tt, 1.312, 5.993 and 54.18 at ss, 1.079, 7.306 and 57.73 at ff).

TRIM_TABLE (model/trim.py) is the common fit of the three corner fits in tests/cases/loop_params_{tt,ss,ff}.json, each of which carries the sha256 of spice/*.sp and layout/tank.py that it came from. `make fits` reruns the model bench at tt, ss and ff, copies the fits into tests/cases and prints the common table, and a test holds TRIM_TABLE equal to it and the fits' hashes equal to the netlists'. The table asked for code 15 in most bands before the model took the charge gain, and the pump's reference was raised by 5 % (xrv1 in spice/cp.sp, code 8 now 451.5 uA at tt), so that the table sits inside the codes. Band 0 sits between codes 0 and 1 at ss, so `make fits` is not an exact fixed point there (doc/failures/model-charge-gain.md):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| TRIM_TABLE | 1 | 3 | 2 | 2 | 3 | 4 | 4 | 4 | 5 | 7 | 7 | 10 | 10 | 10 | 15 | 15 |

The bandwidth rows are not met. Kvco at the lock cases runs from about 35 MHz/V at vmon's high trip to about 270 MHz/V near 0.8 V (kvco_flatness, pending), so one trim code a band cannot hold 2 to 4 MHz. The least bandwidth lies at a lock point at the high trip and the greatest near 0.8 to 1.0 V at every corner. A pump reference that follows 1/Kvco met 2 to 4 MHz in the model at every corner on static currents, but it missed lock_edge_high at ss by 2.8 ps and lost about 10 dB of spur margin, so it was not taken (doc/failures/model-bandwidth-margin.md, commit 263fa2b). phase_margin is missed at ss, where the widest loop's crossover nears the filter's pole.

lock_us is the later of the lock flag and the moment the model's phase error stays within 50 ps, worst over cold starts at 121.9, 125 and 128.1 MHz, retries from both rails at each reference, and a relock after a loss of lock, all with the logic's RTL in Icarus closed around the model of the same run (tb/lock_time.py) and with TRIM_TABLE. The acquisition wait in the logic is 176 reference cycles, so that it covers the slowest settling of a retry (doc/failures/logic-acquisition-wait.md).

jitter_ps is the worst over lock cases chosen at each reference: those of least and greatest bandwidth and those nearest each vmon trip. The oscillator's own noise, and its bias network's noise with the core gates' sensitivities, are simulated at the lock point nearest the high trip, where the narrowest loops lie and where the worst case fell at tt, ss and ff, and every case takes them from there with its own Kvco and loop. For the cases near the low trip and mid-window this is an approximation: in the CI run above their totals are 0.29 to 0.63 ps against the worst case's 0.66 to 1.06 ps, with the bias network at 170 to 610 fs, so the bias share there would have to roughly double before another case became the worst. The pump's and the filter's noise are simulated at each case's own trim and vctrl. The noise currents of outp and outn are summed by one .noise run on their ISF-weighted sum, and the core gates that share filter nodes likewise, and the varactor's noise is taken with its correlation to the core's (doc/failures/model-jitter-correlated-noise.md). The referrals (pump current to time, oscillator and bias noise to phase, the loop's shaping) are in model/jitter.py with their tests. The estimate by source at the worst case, in fs rms from 10 kHz to 62.5 MHz (model bench, estimate from sensitivities and device noise):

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

At the narrowest loop the bias network's noise, which the loop passes up to its bandwidth, is the largest share. The pump's share fell from 1053 fs at tt with the first-cut PFD's 0.85 ns of up and dn overlap to about 400 fs with the revised PFD's 153 ps (first loop's review, R3-2), and the bias network's fell once the core gates of each polarity shared a two-section filter near 0.8 MHz (R3-5, doc/failures/tank-bias-filters.md); both figures were taken at the widest loop, before the worst case was sought. The model bench's kicks come from a behavioural source, and each kick's charge is read back from the run. The bench prints the ngspice CPU of each step; at tt it took 619.6 s in the CI run.

The logic bench (`signoff sim signoff/aubclk.toml logic`) runs the RTL in Icarus around the loop model with the plan's parameters: Verilator lint, the Yosys read, a reset test in five cases and 17 cocotb cases, among them cold starts at 121.9, 125 and 128.1 MHz, retries from both rails, both ends of the bank, a dead oscillator, references out of reach, loss of lock with and without relock, the registers, a restarted verdict and every verdict window offset, with vnear's trips 0.1 V inside vmon's. The lock cases on the fitted models of each corner run in the model bench, on the fit of the same run, so no committed fit can go stale. The registers are described in rtl/README.md.

The project's own configuration adds rows from the design review, the pump, the window comparator and the temperature drift:

| Row (figure) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| band_reach_below (reach_min_below_steps) | at least 1.1 steps | 2.153 | 1.791 | 2.486 | osc |
| band_reach_above (reach_min_above_steps) | at least 1.1 steps | 1.744 | 1.585 | 1.978 | osc |
| kvco_least (kvco_mhz_per_v) | at least 120 MHz/V | 171.4 | 164.8 | 184.1 | osc |
| kvco_flatness (kvco_ratio), pending, greatest over least Kvco over the whole vmon window of each band | at most 1.27 | 5.056 | 4.812 | 5.802 | osc |
| tank_amplitude (amplitude_max_vpk_diff), pending | at most 1.3 V | 1.676 | 1.523 | 1.792 | osc |
| tank_saturation (sat_margin_v), pending | at least 0 V | -0.2394 | -0.2658 | -0.1746 | osc |
| tank_stress (vmax_pair_v), core | at most 1.95 V | 1.808 | 1.69 | 1.922 | osc |
| tank_stress_all (vmax_pair_tank_v), every fet on the tank nodes | at most 1.95 V | 1.829 | 1.746 | 1.922 | osc |
| tank_startup (startup_gain_min) | at least 1 | 1.243 | 1.072 | 1.685 | osc |
| trim_step (trim_step_max_pct) | at most 6 % | 4.957 | 5.052 | 5.061 | pump |
| pfd_overlap (overlap_ps) | 100 to 250 ps | 152.9 | 192.9 | 126.7 | pump |
| pump_gate_swing (gate_swing_pct) | at least 90 % | 92.03 | 94.16 | 91.39 | pump |
| pump_disabled (disabled_mv) | at most 2 mV | 0.03756 | 0.1289 | 0.04277 | pump |
| hold_settling (hold_error_mv) | at most 10 mV | 4.752 | 8.967 | 3.789 | pump |
| lock_edge_low (phase_error_low_ps) | at most 50 ps | 15.53 | 25.04 | 9.609 | loop, settling run |
| lock_edge_high (phase_error_high_ps) | at most 50 ps | 2.59 | 5.212 | 3.79 | loop, settling run |
| divider_low (div_fmin_ok_ghz), the sweep's 2 GHz bound at every corner, no failure down to it | at most 3.5 GHz | 2 | 2 | 2 | divider |
| divider_high (div_fmax_ok_ghz), the sweep's 8 GHz bound at tt and ff; at ss it fails at 7.875 GHz | at least 4.6 GHz | 8 | 7.75 | 8 | divider |
| ref2_standby (ref2_mhz_en_low) | 62 to 63 MHz | 62.5 | 62.5 | 62.5 | divider |
| window_inner_low (inner_low_mv) | 60 to 140 mV | 101 | 96 | 107 | window |
| window_inner_high (inner_high_mv) | 60 to 140 mV | 105 | 87 | 125 | window |
| temperature_drift (reach_min_steps), the least reach left inside the vmon window with the band frozen from -40 to 125 C and back | at least 0 steps | 0.802 | 0.8847 | 1.092 | drift |

The tank is voltage-limited rather than current-limited. Its core devices conduct for up to 54.55, 59.25 and 55.53 % of the period at tt, ss and ff (osc bench, conduction_pct, largest device over the bands), and the tank draws 3.812 mA at tt. Of that, about 0.3 mA feeds the two pmos followers that hold the varactor gate bias and the bank supply and the 44 uA reference of the varactor follower's pull-up, and about 0.15 mA the nmos follower that holds the varactors' isolated p-well near 0.42 V. The well keeps every fet on the tank nodes under 1.95 V (tank_stress_all), and the replicas run at 0.65 of the bias current so that every band starts from rest at every corner (tank_startup). A 0.5 kohm resistor between vctrl and the varactors takes the ripple at twice the oscillator frequency on vctrl, which vmon and vnear share, from 98 mV to 14.23 mV peak to peak at tt (loop bench, vctrl_ripple_mv: 14.23, 9.075 and 20.52 mV at tt, ss and ff), and the filter's c2 plate was cut to 0.36 pF for the larger vctrl load. A third attempt at a current-limited class-C core was built and measured but withdrawn, because it broke rows of the loop that are met here. Its netlist is in commit 06c5600, and its figures and the reasons are in doc/failures/vco-class-c-third-attempt.md. The PFD and pump carry a reset chain of two minimum-length inverters with full-swing tapered drivers, switches parked when the pump is disabled, hold by a switched divider, and a two-stage dump buffer that follows vctrl over the whole vmon window. The pump bench's lock offset stays within 9.9 ps at 0.35 V, vdd/2 and vdd - 0.35 V at every corner (static_offset_ps, 9.854 ps at ss), though the static up and down currents still part by about 6 % at the window ends (doc/failures/pump-dump-buffer-range.md, pending). The pump bench takes ref_spur at the lock point of highest gain, with the oscillator running and the feedback at the pump's lock offset. The osc bench also prints the supply pushing (-136.5, -129.5 and -150.4 MHz/V at the band nearest 4.0 GHz at tt, ss and ff) and the loaded Q of everything but the core (6.845, 6.473 and 7.015 at its lowest, held down by the varactor gate resistors, pending as bias-loading). vmon's high comparator, an nfet pair under an lvt pfet mirror with a gain stage, trips within 1 mV of its tap, vdd - 0.35 V, at every corner from -40 to 125 C (doc/failures/vmon-high-hot.md). At ff that puts the top of the window where Kvco falls to about 29 MHz/V, and the loop filter's C1 was raised from 30 to 37.5 pF to keep the phase margin there (doc/failures/loop-filter-high-trip-margin.md). The review's cases and their status are in doc/design_review.rst, and the crossing runs in doc/crossings.rst. The plots are doc/plots/tuning_tt.png (osc bench at tt), doc/plots/lock_tt.png (the loop bench's centre settling run at tt) and doc/plots/phase_noise_tt.png (model bench at tt, estimate), all from the CI run above.

## Layout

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

Two cores would need at least 143 minutes for 286.7 minutes of CPU even with neither core ever idle, so CI does not fit two cores in 120 minutes on a machine of this speed. It would need about 16 % less CPU here, and on a machine 2 to 2.7 times slower per process 2.4 to 3.2 times less. The loop bench (86 minutes of CPU over three corners), the osc bench (63) and the model bench (51) are the largest shares.

## Tools

The project needs `signoff`, its sign-off command, installed on the machine. `signoff run signoff/aubclk.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending, the list of figures and parts that are not met or not built yet, and is not a sign-off.

It also needs ngspice 45, the sky130A PDK under $PDK_ROOT, GNU make, Icarus Verilog 13, Verilator 5 and Yosys with read_slang for the logic bench, and Python 3.11 with the packages in requirements.txt (numpy, scipy, matplotlib, pytest, control, cocotb, gdstk), and Magic, netgen and KLayout, which signoff runs on the drawn tank.

## Commands

| Command | What it does |
|---|---|
| `make lock` | Installs the Python packages, runs the loop bench at tt (`signoff sim signoff/aubclk.toml loop --corner tt`, the two-run scheme, 10.5 minutes and 1471 s of ngspice CPU at tt on commit e720d9a, on a machine shared with other bench runs), prints the lock result and writes doc/plots/lock_tt.png from the settling run, also while loop rows are pending |
| `make test` | Installs the Python packages and runs the tests of the project's own measurement, model and logic-bench code |
| `make loop-states` | The loop bench's transistor run at tt from two divider start states (`signoff sim bench/full_loop.toml states --corner tt`), outside CI |
| `make full-loop` | The whole transistor loop for 1.4 us at tt (`signoff sim bench/full_loop.toml loop --corner tt`), outside CI, and its lock plot under build/full_loop/ |
| `make tuning` | Runs the osc bench at tt and writes doc/plots/tuning_tt.png |
| `make noise` | Runs the model bench at tt and writes doc/plots/phase_noise_tt.png |
| `make fits` | Runs the model bench at tt, ss and ff (`make -j2 fits` two at once), copies each corner's fit (loop_params.json, with the sha256 of the netlists it came from) into tests/cases and prints the common trim table, which model/trim.py's TRIM_TABLE must equal; a test fails while it does not |
| `make drift` | Runs the drift bench at one corner (`signoff sim signoff/aubclk.toml drift --corner CORNER`, CORNER=tt by default), which `signoff run` also runs at tt, ss and ff: the band is chosen as the search and the lock verdicts would at -40 C and held at 125 C, and the reverse, at 121.9, 125 and 128.1 MHz, and the row temperature_drift holds the least reach left inside the vmon window (at least 0 steps). At tt it gave 0.802 steps (band 9, 121.9 MHz) in 583 s of ngspice CPU and 5.0 minutes, its two decks side by side (`signoff sim signoff/aubclk.toml drift --corner tt` on commit e720d9a, extracted tank, on a machine shared with other bench runs) |
| `make crossings` | Runs the buffer and divider benches (BENCHES="osc pump" adds more, JOBS=3 runs three at once) at the crossing corners, outside CI; results in doc/crossings.rst |
| `make build` | Regenerates the gm/ID tables into build/ and compares them with the committed ones |
| `make layout` | Draws the tank into build/layout/tank.gds, which every sign-off run extracts; the targets that run signoff call it first |
| `make layout-plot` | Writes doc/plots/tank_layout.png from that GDS with KLayout's Python module ($PYTHON_EXE, which defaults to python3) |
| `make signoff` | `signoff run signoff/aubclk.toml`, every bench at every corner |

`.ci/run` installs what it uses, runs `make build`, `make layout` and `make test`, then `signoff run` on each configuration in signoff/ (signoff/aubclk.toml and the tank's signoff/tank.toml), prints signoff/pending and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the parents vco, divider and pll |
| rtl/ | the control logic in SystemVerilog, with its reference manual rtl/README.md |
| tb/ | the cocotb bench of the logic around the loop model, its reset test and the logic command bench |
| model/ | the sampled z-domain loop model, its fits, the trim table and the jitter estimate |
| gmid/ | the gm/ID sweep of the kit's nfet_01v8 and pfet_01v8 and its tables (generated by gmid/sweep.py) |
| bench/ | the command benches and their decks, the block runs they share (bench/blocks.py) and the configuration of the whole transistor loop |
| measure/ | the measurements that the benches take from simulated waveforms and sweeps, one module a bench, with the shared edge and trip-point helpers in measure/__init__.py |
| plots/ | the scripts that draw the plots in doc/plots |
| crossings/ | the configuration and script of the crossing runs |
| layout/ | the gdstk script that draws the tank |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, crossing results, design failure notes (doc/failures/) and plots |
| tests/ | tests of the measurement, model and logic-bench code, with cases/ and the planted faults in faults/ |
