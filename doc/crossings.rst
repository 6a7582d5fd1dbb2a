Crossing corners
================

The sign-off corners pair slow devices with heat and low supply, and fast devices with cold and high supply.
The specification's ranges also allow the crossings below, which are run once on each block's shortest
bench, outside CI, by ``make crossings``. Every figure here comes from the runs on the netlists of commit
a2a19a2 described under Runs. In those runs the tank is simulated as extracted from its layout (Magic, wiring
capacitance only), and every other block as its schematic (hand-written SPICE of kit devices with estimated
wire loads). signoff reports the rows as met or missed on the schematic, because not every block is drawn. The
divider and window benches contain no tank and are schematic throughout.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Crossing
     - Devices, supply, temperature, res and cap
     - Arguments to ``signoff sim crossings/aubclk.toml BENCH --samples 0 -j 1``
   * - ss cold
     - ss, 1.71 V, -40 C, high
     - ``--corner ss --at temp=-40``
   * - ff hot, low supply
     - ff, 1.71 V, 125 C, low
     - ``--corner ff --at temp=125 --at vdd=1.71``
   * - tt, res and cap high
     - tt, 1.8 V, 27 C, high
     - ``--corner tt_rc_high``
   * - tt, res and cap low
     - tt, 1.8 V, 27 C, low
     - ``--corner tt_rc_low``
   * - sf
     - sf, 1.8 V, 27 C, nominal
     - ``--corner sf``
   * - fs
     - fs, 1.8 V, 27 C, nominal
     - ``--corner fs``

The configuration crossings/aubclk.toml includes signoff/aubclk.toml, and with it the locked limits, the
benches and the tank's layout key, and adds the four corners that ``--at`` cannot express. It takes the name
aubclk so that the limits it includes remain its own. It also sets ``patience = 2``, which doubles every
bench time-out. The mismatch rows are left out with ``--samples 0``. sf and fs are run on the buffer bench
alone, for the duty cycle, and the divider, window, osc and pump benches at the other four crossings.

``crossings/run.py`` starts each command in its own folder under build/crossings/, up to ``--jobs`` at once
(``JOBS`` of ``make crossings``). It keeps each command's output, the table of rows that signoff leaves and
the CPU time of the run (user and system time of the signoff process and everything it ran, ngspice
included), and writes them with the netlists' digests to a summary named after the benches
(build/crossings/summary-buffer-divider-window-osc-pump.md for the runs below). It exits 1 when a run leaves no
table or a row is not measured. Every ngspice run takes one thread. The osc bench runs up to three decks side
by side, and the other benches one deck at a time.

Runs
----

The runs were made in a checkout of commit a2a19a2 with the window bench added to crossings/run.py, on an
8-core machine shared with other work, by ``make setup layout`` and then ``python3 crossings/run.py --jobs 2
buffer divider window osc pump``. That is what ``make crossings BENCHES="buffer divider window osc pump"
JOBS=2`` runs after drawing the tank. The 22 runs took 5536.5 s of CPU in all, and the command 33.5 minutes of
wall time. Every run left its table and every row was measured, so the command exited 0. Each ``signoff sim``
exited 1 where a row was missed (window at ss cold, osc at every crossing, pump at ss cold and at ff hot with
low supply) and 0 elsewhere. The extracted tank matched its schematic in LVS in every run that contains it.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Netlist
     - sha256, first 12 digits
   * - spice/cml2cmos.sp
     - d77d4bd58f4c
   * - spice/coil.sp
     - 80ebefb4f757
   * - spice/cp.sp
     - 4d26b4c2ec53
   * - spice/div_cml.sp
     - 7fcce5014468
   * - spice/div_tspc.sp
     - ac52e2e8aeac
   * - spice/divider.sp
     - cf237fb09b78
   * - spice/lf.sp
     - 52369d239cd2
   * - spice/outbuf.sp
     - 71fa863ee6fc
   * - spice/pfd.sp
     - 266c81aa7820
   * - spice/pll.sp
     - 60e9b3cfef57
   * - spice/tank.sp
     - 9a0fcc4ab54a
   * - spice/vco.sp
     - d6a66bce5ee7
   * - spice/vco_dac.sp
     - 0e02284b5a04
   * - spice/vmon.sp
     - 06905b83c45f
   * - spice/vnear.sp
     - 95c6bc70c706

spice/tank.sp is the schematic that LVS compares. The simulated tank is extracted from build/layout/tank.gds,
which ``make layout`` draws with layout/tank.py of the same commit.

The CPU and wall time of each run, in seconds, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Bench
     - ss cold
     - ff hot, low supply
     - tt, res and cap high
     - tt, res and cap low
     - sf
     - fs
   * - buffer
     - 19.9, wall 19.6
     - 16.1, wall 15.8
     - 19.6, wall 19.0
     - 18.8, wall 18.2
     - 16.1, wall 15.5
     - 15.6, wall 14.9
   * - divider
     - 147.3, wall 146.5
     - 72.6, wall 72.0
     - 79.5, wall 78.9
     - 76.5, wall 75.9
     -
     -
   * - window
     - 12.1, wall 11.7
     - 11.4, wall 11.0
     - 15.7, wall 15.3
     - 14.7, wall 14.3
     -
     -
   * - osc
     - 796.4, wall 407.1
     - 805.5, wall 419.3
     - 775.4, wall 393.7
     - 783.0, wall 398.5
     -
     -
   * - pump
     - 457.8, wall 456.7
     - 447.2, wall 446.2
     - 463.0, wall 461.8
     - 472.3, wall 471.2
     -
     -

Output buffer and divider
-------------------------

The buffer bench prints the duty cycle of clk_out_p and clk_out_n from 6 to 12 ns, with the extracted tank
driving outbuf. The divider bench drives div_cml from a sine source, so it does not depend on the tank. It
sweeps the input from 4.0 GHz outwards, between bounds of 2 and 8 GHz, and prints the edges of the unbroken
run that divides by exactly 32. A figure of 2 or 8 GHz means that the divider counted correctly at that bound.

.. list-table::
   :header-rows: 1
   :widths: 24 12 11 11 11 11 10 10

   * - Row (figure)
     - Limit
     - ss cold
     - ff hot, low supply
     - tt, res and cap high
     - tt, res and cap low
     - sf
     - fs
   * - duty_cycle (duty_pct, both outputs)
     - 45 to 55 %
     - 50.11 to 50.17, met
     - 50.53 to 50.57, met
     - 49.98 to 50.05, met
     - 49.98 to 50.03, met
     - 50.21 to 50.25, met
     - 49.74 to 49.80, met
   * - divider_low (div_fmin_ok_ghz)
     - at most 3.5 GHz
     - 2, met
     - 2, met
     - 2, met
     - 2, met
     -
     -
   * - divider_high (div_fmax_ok_ghz)
     - at least 4.6 GHz
     - 7.75, met
     - 8, met
     - 8, met
     - 8, met
     -
     -
   * - ref2_standby (ref2_mhz_en_low)
     - 62 to 63 MHz
     - 62.5, met
     - 62.5, met
     - 62.5, met
     - 62.5, met
     -
     -

At ss cold the divider first fails at 7.875 GHz. The first fb edge after the divider's two presets falls 4.004
to 4.007 input cycles apart at every crossing.

Window comparators
------------------

The window bench sweeps vctrl from rail to rail, up and down, across vmon and vnear, each output loaded by a
kit inverter. Its rows hold the distance of each vnear trip inside the vmon trip on its side.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 15 15 14

   * - Row (figure)
     - Limit
     - ss cold
     - ff hot, low supply
     - tt, res and cap high
     - tt, res and cap low
   * - window_inner_low (inner_low_mv)
     - 60 to 140 mV
     - 96, met
     - 96, met
     - 101, met
     - 101, met
   * - window_inner_high (inner_high_mv)
     - 60 to 140 mV
     - 146, missed
     - 86, met
     - 101, met
     - 109, met

vmon's high trip sits at 1.378, 1.377, 1.449 and 1.449 V at the four crossings, within 1 mV of its tap.
vnear's high trip sits at 1.232, 1.291, 1.348 and 1.340 V.

Oscillator
----------

The osc bench measures every band's tuning over the vmon window once the tank's slow bias nodes have settled,
the core's stress and saturation at the crests, the start-up gain at rest and the supply pushing. It
withholds the frequency figures when a bias node sits more than 10 mV from its operating point in a
measuring window. No window was unsettled at any crossing, and the varactor bias stayed within 6.945 mV
(settle_vr_max_mv, at ss cold).

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 15 15 14

   * - Row (figure)
     - Limit
     - ss cold
     - ff hot, low supply
     - tt, res and cap high
     - tt, res and cap low
   * - range_low (fmin_ghz)
     - at most 3.90 GHz
     - 3.408, met
     - 3.774, met
     - 3.413, met
     - 3.757, met
   * - range_high (fmax_ghz)
     - at least 4.10 GHz
     - 4.216, met
     - 4.53, met
     - 4.231, met
     - 4.505, met
   * - band_overlap (overlap_pct)
     - at least 30 %
     - 244.7, met
     - 314.7, met
     - 235.5, met
     - 341.2, met
   * - band_reach_below (reach_min_below_steps)
     - at least 1.1 steps
     - 2.028, met
     - 2.186, met
     - 1.911, met
     - 2.429, met
   * - band_reach_above (reach_min_above_steps)
     - at least 1.1 steps
     - 1.487, met
     - 2.034, met
     - 1.499, met
     - 2.044, met
   * - kvco_least (kvco_mhz_per_v)
     - at least 120 MHz/V
     - 167.6, met
     - 190.4, met
     - 157.3, met
     - 186.8, met
   * - kvco_flatness (kvco_ratio)
     - at most 1.27
     - 7.541, missed
     - 4.034, missed
     - 5.481, missed
     - 4.76, missed
   * - tank_amplitude (amplitude_max_vpk_diff)
     - at most 1.3 V
     - 1.6, missed
     - 1.511, missed
     - 1.676, missed
     - 1.678, missed
   * - tank_saturation (sat_margin_v)
     - at least 0 V
     - -0.2302, missed
     - -0.2392, missed
     - -0.2461, missed
     - -0.2347, missed
   * - tank_stress (vmax_pair_v)
     - at most 1.95 V
     - 1.727, met
     - 1.654, met
     - 1.809, met
     - 1.807, met
   * - tank_stress_all (vmax_pair_tank_v)
     - at most 1.95 V
     - 1.781, met
     - 1.736, met
     - 1.832, met
     - 1.827, met
   * - tank_startup (startup_gain_min)
     - at least 1
     - 1.048, met
     - 1.248, met
     - 1.129, met
     - 1.374, met

The core devices conduct for 50.57, 76.79, 53.14 and 56.69 % of the period (conduction_pct), and the supply
pushing is -165.9, -132.6, -138.6 and -135.6 MHz/V at the four crossings.

Charge pump
-----------

The pump bench prints the pump current at trim code 8, the largest trim step, the PFD overlap, the gate swing
of the pump switches, the move of vctrl with the pump disabled, the hold error after the start-up wait, and
the spur at the lock point of highest gain with the oscillator running. The disabled and hold decks contain
the PFD, pump, filter and vmon but no tank.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 15 15 14

   * - Row (figure)
     - Limit
     - ss cold
     - ff hot, low supply
     - tt, res and cap high
     - tt, res and cap low
   * - ref_spur (spur_dbc)
     - at most -40 dBc
     - -55.95, met
     - -57.18, met
     - -71.52, met
     - -68.88, met
   * - trim_step (trim_step_max_pct)
     - at most 6 %
     - 5.123, met
     - 4.987, met
     - 4.957, met
     - 4.957, met
   * - pfd_overlap (overlap_ps)
     - 100 to 250 ps
     - 183.6, met
     - 146.7, met
     - 152.9, met
     - 153, met
   * - pump_gate_swing (gate_swing_pct)
     - at least 90 %
     - 94.6, met
     - 90.37, met
     - 92.03, met
     - 92.03, met
   * - pump_disabled (disabled_mv)
     - at most 2 mV
     - 0.02919, met
     - 3.531, missed
     - 0.03405, met
     - 0.04157, met
   * - hold_settling (hold_error_mv)
     - at most 10 mV
     - 22.28, missed
     - 3.034, met
     - 7.421, met
     - 2.599, met

The static up and down currents part by 5.8 to 8.7 % at the vmon window ends (pump_mismatch_pct, no row),
while the lock offset stays within 7.9 ps (static_offset_ps).

Misses
------

Six rows are missed, fifteen figures in all, and no row is unmeasured. None of the misses is fixed.

window_inner_high at ss cold (146 mV against at most 140 mV)
   vnear's high trip falls to 1.232 V while vmon's stays at its tap, so the inner window ends 146 mV below
   vhigh. vnear's high comparator is still an nfet pair under a plain pfet mirror, whose trip moves with
   temperature (design failure note, Inner window: high side does not track vmon). At -40 C on slow devices
   the logic therefore flags no lock, and moves to the next lower band at a verdict, with vctrl anywhere
   above 1.232 V, which shortens the part of each band that it will hold. Mismatch, pending as
   window-mismatch, adds to this.

kvco_flatness at every crossing (7.541, 4.034, 5.481 and 4.76 against at most 1.27)
   The row is missed at the sign-off corners too and is pending. At every crossing the worst band is band 14,
   whose Kvco falls near the high trip, where the varactor runs out of range. At ss cold it falls to 25.3 MHz/V
   from 1.306 to 1.357 V against 190.5 MHz/V from 0.655 to 0.855 V. That spread is wider than at the sign-off
   corners (4.812 to 5.802 on the extracted tank in the CI run of commit 31c8c89), so a loop held near the high
   trip at ss cold has the lowest gain of these runs. The model bench, which judges bandwidth and margin, was
   not run at the crossings.

tank_amplitude and tank_saturation at every crossing (1.511 to 1.678 V against at most 1.3 V, -0.2302 to -0.2461 V against at least 0 V)
   Both are missed at the sign-off corners too and are pending. The core is class AB and limited by the rails
   rather than by the bias current, and its devices run in triode at the crests. At ff hot with low supply
   they conduct for 76.79 % of the period. The stress rows still hold, and the least start-up gain, 1.048 at
   ss cold, is the lowest of these runs but above the limit of 1.

hold_settling at ss cold (22.28 mV against at most 10 mV)
   After the start-up wait (64 ref2 cycles at 128.1 MHz, 0.999 us) vctrl sits 22.28 mV above vdd/2 from vdd
   and 13.27 mV below it from 0.
   Both errors are still falling, by a factor of 0.75 and 0.84 over the last 106 ns, so the switched divider
   and C1 have not finished settling (design failure note, Hold misses 10 mV at ss, -40 C). At this run's
   Kvco of 271.2 MHz/V and band step of 42.89 MHz the error is about 0.14 band step at the search's first
   count.

pump_disabled at ff hot with low supply (3.531 mV against at most 2 mV)
   vctrl rises smoothly from the start of the run, 2.67 mV by 8 ns and 0.28 mV over the last 10 ns, with no
   step at any PFD edge. That points at a steady leak into vctrl from the disabled pump at 125 C rather than
   charge from its switches (design failure note, Disabled pump moves vctrl by 3.6 mV at ff, 125 C). The
   sign-off ff corner is cold and does not show it. The logic asserts hold whenever it disables the pump, so in
   use the hold divider drives vctrl toward vdd/2 against the leak. The disabled deck runs without hold, and
   no run here measures the two together.

Earlier runs
------------

The crossings were earlier run on the schematic tank: buffer on the netlists of commit 551ee36, divider on
those of commit 5f36a13, osc on those of commit aa9e465 and pump on those of commit c6f69b8. Buffer and divider
met every row, the divider then being swept from 3.2 to 5.0 GHz. The pump gave the same two misses with the
same figures as here (22.28 and 3.531 mV), since its disabled and hold decks contain no tank. The osc bench
missed kvco_flatness, tank_amplitude and tank_saturation at every crossing as here, and at ss cold it withheld
its frequency figures, because the varactor bias sat up to 12.00 mV off its operating point in 8 windows, so
seven osc rows were not measured there. On the extracted tank, with the sweep in two decks, every osc row is
measured at every crossing. The core's conduction at ff hot with low supply rose from 69.9 to 76.79 % of the
period, and the osc runs took 775.4 to 805.5 s of CPU against 501.7 to 669.0 s. The window bench had not been
run at the crossings before.

Not run
-------

The loop bench is not run at any crossing, because it takes 33 to 44 minutes of CPU a corner (its own cpu_s
at tt, ss and ff). It would be run with ``make crossings BENCHES="loop"``, and note that the loop bench itself
runs up to three ngspice decks at once. The model and drift benches are not run at the crossings either.
