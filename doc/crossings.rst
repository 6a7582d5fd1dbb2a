Crossing corners
================

The sign-off corners pair slow devices with heat and low supply, and fast devices with cold and high supply.
The specification's ranges also allow the crossings below, which are run once on each block's shortest
bench, outside CI, by ``make crossings``. Every figure here comes from the schematic (hand-written SPICE of
kit devices with estimated wire loads), since no layout is extracted yet. The osc runs are of commit
aa9e465, whose tank has the revised bias network (see Oscillator), and the pump runs of commit c6f69b8
(see Charge pump). The other runs are of the netlists of commit 551ee36: the PFD and pump with the two-stage dump buffer, the tank with the isolated varactor well
(its junction to the deep n-well kept as 96 fF), the 0.5 kohm vctrl filter and replicas at 0.65 of the bias
current, div_cml with its 1.09 kohm loads, and the filter with its 0.36 pF c2 plate.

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

The configuration crossings/aubclk.toml includes signoff/aubclk.toml, and with it the locked limits, and
adds the four corners that ``--at`` cannot express. It takes the name aubclk so that the limits it includes
remain its own. It also sets ``patience = 2``, which doubles every bench time-out. The first runs here, on
the tank with the kit's pw2dn diode for the well junction and with 20-minute time-outs, took up to 19
minutes of CPU and 22 minutes of wall time at a crossing on a loaded machine, and one pump run at ff hot
timed out with no figure. The mismatch rows are left out with ``--samples 0``, and sf and fs are run on the
buffer bench alone, for the duty cycle.

``crossings/run.py`` starts each command in its own folder under build/crossings/, up to ``--jobs`` at once
(``JOBS`` of ``make crossings``), and keeps each command's output, the table of rows that signoff leaves and
the CPU time of the run (user and system time of the signoff process and everything it ran, ngspice
included). It exits 1 when a run leaves no table or a row is not measured. The buffer, divider, pump and osc
benches run one ngspice deck at a time. The buffer runs were made in a clean export of commit 551ee36
with the crossings/ files described here, by ``python3 crossings/run.py --jobs 2 buffer pump``, the pump
runs in a clean checkout of commit c6f69b8 by ``python3 crossings/run.py --jobs 3 pump``, and the osc runs in a clean checkout of commit aa9e465 by ``python3 crossings/run.py --jobs 3 osc``, which is
what ``make crossings`` runs with BENCHES and JOBS after its package check. The divider runs were made on commit 5f36a13 by
``python3 crossings/run.py --jobs 3 buffer divider pump``, and the divider's cells and bench are the same in
both commits.

Output buffer and divider
-------------------------

Every figure below is of the schematic, from ``signoff sim crossings/aubclk.toml BENCH --samples 0 -j 1``
with the crossing's arguments from the table above. The buffer bench prints the duty cycle of clk_out_p and
clk_out_n from 6 to 12 ns, and its row holds both to 45 to 55 %. The divider bench drives div_cml from a
sine source, so it does not depend on the tank. It prints the edges of the unbroken band of tried input
frequencies (3.2, 3.5, 4.0, 4.6 and 5.0 GHz) around 4.0 GHz that divides by exactly 32, held to at most 3.5
and at least 4.6 GHz, and ref2 with the divider disabled, held to 62 to 63 MHz.

.. list-table::
   :header-rows: 1
   :widths: 10 16 52 10 12

   * - Bench
     - Crossing
     - Figures
     - Result
     - CPU (s)
   * - buffer
     - ss cold
     - duty_pct 50.11 to 50.20 %, outbuf_ma 0.568, tank_ghz 3.706, tank_peak_v 0.781
     - met
     - 18.9
   * - buffer
     - ff hot, low supply
     - duty_pct 50.54 to 50.60 %, outbuf_ma 0.691, tank_ghz 4.106, tank_peak_v 0.723
     - met
     - 14.5
   * - buffer
     - tt, res and cap high
     - duty_pct 49.97 to 50.06 %, outbuf_ma 0.629 to 0.630, tank_ghz 3.716, tank_peak_v 0.812
     - met
     - 16.0
   * - buffer
     - tt, res and cap low
     - duty_pct 49.95 to 50.02 %, outbuf_ma 0.688, tank_ghz 4.081, tank_peak_v 0.826
     - met
     - 14.2
   * - buffer
     - sf
     - duty_pct 50.21 to 50.28 %, outbuf_ma 0.649 to 0.650, tank_ghz 3.910, tank_peak_v 0.815
     - met
     - 14.7
   * - buffer
     - fs
     - duty_pct 49.68 to 49.76 %, outbuf_ma 0.665, tank_ghz 3.875, tank_peak_v 0.822
     - met
     - 14.1
   * - divider
     - ss cold
     - div_fmin_ok_ghz 3.2, div_fmax_ok_ghz 5.0, ref2_mhz_en_low 62.5, div_ma 1.09, div_off_ua 11.5
     - met
     - 269.2
   * - divider
     - ff hot, low supply
     - div_fmin_ok_ghz 3.2, div_fmax_ok_ghz 5.0, ref2_mhz_en_low 62.5, div_ma 1.27, div_off_ua 172
     - met
     - 268.2
   * - divider
     - tt, res and cap high
     - div_fmin_ok_ghz 3.2, div_fmax_ok_ghz 5.0, ref2_mhz_en_low 62.5, div_ma 1.21, div_off_ua 95.4
     - met
     - 272.5
   * - divider
     - tt, res and cap low
     - div_fmin_ok_ghz 3.2, div_fmax_ok_ghz 5.0, ref2_mhz_en_low 62.5, div_ma 1.42, div_off_ua 95.4
     - met
     - 255.2

The first fb edge after the divider's two presets falls 4.00 to 4.01 input cycles apart at every crossing,
as at tt. Before div_cml took its 1.09 kohm loads the divider failed at ff hot with low supply, because
div_cml lost its state (design failure note, div_cml lost its state at the fast corner when hot). An earlier
set of buffer runs on the class-C tank that has since been withdrawn failed at ss cold, where that tank died
after its kick (design failure note, class-C core, third attempt).

Charge pump
-----------

Every figure below is of the schematic, from ``signoff sim crossings/aubclk.toml pump --samples 0 -j 1``
with the crossing's arguments. The pump bench prints the pump current at trim code 8, the largest trim step,
the PFD overlap, the gate swing of the pump switches, the move of vctrl with the pump disabled, the hold
error after the start-up wait, and the spur at the lock point of highest gain with the oscillator running.

.. list-table::
   :header-rows: 1
   :widths: 14 46 28 12

   * - Crossing
     - Figures
     - Result
     - CPU (s)
   * - ss cold
     - spur_dbc -60.63, trim_step_max_pct 5.132, overlap_ps 183.6, gate_swing_pct 94.61, disabled_mv
       0.029, hold_error_mv 22.28, icp_ua 370.3, pump_mismatch_pct 6.353, static_offset_ps 8.803,
       vmon_high_v 1.378, kvco_mhz_per_v 280.2, cvctrl_pf 0.838
     - hold_settling missed (22.28 mV against at most 10), the others met
     - 446.8
   * - ff hot, low supply
     - spur_dbc -55.85, trim_step_max_pct 4.986, overlap_ps 146.7, gate_swing_pct 90.39, disabled_mv
       3.531, hold_error_mv 3.034, icp_ua 443.0, pump_mismatch_pct 8.473, static_offset_ps 5.736,
       vmon_high_v 1.377, kvco_mhz_per_v 251.1, cvctrl_pf 0.802
     - pump_disabled missed (3.531 mV against at most 2), the others met
     - 492.0
   * - tt, res and cap high
     - spur_dbc -71.09, trim_step_max_pct 4.957, overlap_ps 152.8, gate_swing_pct 92.04, disabled_mv
       0.034, hold_error_mv 7.421, icp_ua 379.4, pump_mismatch_pct 5.916, static_offset_ps 8.094,
       vmon_high_v 1.449, kvco_mhz_per_v 255.7, cvctrl_pf 0.821
     - every row met
     - 436.8
   * - tt, res and cap low
     - spur_dbc -68.52, trim_step_max_pct 4.957, overlap_ps 153.0, gate_swing_pct 92.04, disabled_mv
       0.042, hold_error_mv 2.599, icp_ua 501.9, pump_mismatch_pct 7.159, static_offset_ps 5.318,
       vmon_high_v 1.449, kvco_mhz_per_v 244.6, cvctrl_pf 0.922
     - every row met
     - 459.4

These pump runs are of commit c6f69b8, with the revised vmon and the loop filter's C1 at 37.5 pF, made with
``python3 crossings/run.py --jobs 3 pump`` in a clean checkout. Two rows are missed. At ss cold the hold run
leaves vctrl 22.28 mV above vdd/2 after the 1.05 us wait from vdd, and 13.27 mV below it from 0. Both
errors are still falling at the end of the wait (by a factor of 0.75 and 0.84 over the last 106 ns), so the
switched divider and C1 have not finished settling. With the 30 pF C1 of commit 551ee36 the same run had
left 11.88 and 8.97 mV, so the larger C1 that keeps the phase margin at the vmon high trip at ff (design
failure note, loop filter: phase margin at the vmon high trip at ff) doubled this miss. At ff hot with low
supply the disabled pump moves vctrl by 3.531 mV. In the run of commit 551ee36 vctrl rose smoothly from the
start, before the first reference edge and with no step at any PFD edge, by 2.67 mV in 8 ns and then by
0.32 mV over the last 10 ns, which points at a steady current of the order of 1 uA into vctrl from the
disabled pump at 125 C, rather than at charge from its switches. The sign-off ff corner is cold and does not
show it. Neither is fixed.

The pump bench now lists disabled_mv in as_printed, so signoff judges pump_disabled at every crossing. In
the runs of commit 551ee36 it did not, and signoff printed pump_disabled as not measured at the three
crossings where it was 0.029 to 0.042 mV, taking a figure that far below the 2 mV limit for one printed
without its unit's prefix.

The static up and down currents part by 5.9 to 8.5 % at the vmon window ends (pump_mismatch_pct, no row, on
the pending list as at the sign-off corners), while the lock offset stays within 8.8 ps (static_offset_ps).
vmon's high trip at ss cold is now 1.378 V, at its tap, where the old comparator had tripped at 1.284 V.

Oscillator
----------

Every figure below is of the schematic, from ``signoff sim crossings/aubclk.toml osc --samples 0 -j 1`` with
the crossing's arguments. The osc bench measures every band's tuning over the vmon window once the tank's
slow bias nodes have settled, the core's stress and saturation at the crests, the start-up gain at rest and
the supply pushing. When a bias node sits more than 10 mV from its operating point in a measuring window, it
withholds the frequency figures (range, overlap, reach and Kvco) and leaves them in tuning_figures.csv.

.. list-table::
   :header-rows: 1
   :widths: 14 46 28 12

   * - Crossing
     - Figures
     - Result
     - CPU (s)
   * - ss cold
     - frequency figures withheld, amplitude_max_vpk_diff 1.630 V, sat_margin_v -0.277, vmax_pair_v
       1.732, vmax_pair_tank_v 1.799, startup_gain_min 1.123, tank_ma 3.723, pushing -170.1 MHz/V
     - range_low, range_high, band_overlap, band_reach_below, band_reach_above, kvco_least and
       kvco_flatness not measured; tank_amplitude and tank_saturation missed; tank_stress,
       tank_stress_all and tank_startup met
     - 604.1
   * - ff hot, low supply
     - fmin_ghz 3.751, fmax_ghz 4.589, overlap_pct 289.4, reach 2.100 below and 1.899 above,
       kvco_mhz_per_v 189.4, kvco_ratio 1.448, amplitude_max_vpk_diff 1.553 V, sat_margin_v -0.281,
       vmax_pair_v 1.669, vmax_pair_tank_v 1.738, startup_gain_min 1.343, tank_ma 4.126
     - kvco_flatness, tank_amplitude and tank_saturation missed, the others met
     - 657.5
   * - tt, res and cap high
     - fmin_ghz 3.358, fmax_ghz 4.212, overlap_pct 210.0, reach 1.834 below and 1.367 above,
       kvco_mhz_per_v 147.6, kvco_ratio 2.225, amplitude_max_vpk_diff 1.707 V, sat_margin_v -0.290,
       vmax_pair_v 1.815, vmax_pair_tank_v 1.830, startup_gain_min 1.191, tank_ma 4.003
     - kvco_flatness, tank_amplitude and tank_saturation missed, the others met
     - 669.0
   * - tt, res and cap low
     - fmin_ghz 3.730, fmax_ghz 4.550, overlap_pct 302.7, reach 2.312 below and 1.840 above,
       kvco_mhz_per_v 184.4, kvco_ratio 1.452, amplitude_max_vpk_diff 1.713 V, sat_margin_v -0.282,
       vmax_pair_v 1.814, vmax_pair_tank_v 1.826, startup_gain_min 1.475, tank_ma 4.077
     - kvco_flatness, tank_amplitude and tank_saturation missed, the others met
     - 501.7

These osc runs are of commit aa9e465, whose tank has the shared core gate filters, the filtered vr follower
and the 100 kohm bank resistors (design failure note on the tank bias network), made with ``python3
crossings/run.py --jobs 3 osc`` in a clean checkout. kvco_flatness, tank_amplitude and tank_saturation are
missed at the sign-off corners too, and stand on the pending list. At ss cold the bench withheld its
frequency figures because the varactor bias (vr) sat more than 10 mV, and up to 12.00 mV, from its
operating point in 8 measuring windows, those of the odd bands at vctrl 0.455 V, so seven rows are not
measured there. The withheld figures, which no row judges, are fmin_ghz 3.351, fmax_ghz 4.186, overlap_pct
208.1, reach 1.927 below and 1.287 above, kvco_mhz_per_v 155.9 and kvco_ratio 2.083. At ff hot with low
supply the core devices conduct for 69.9 % of the period (conduction_pct), against 50 to 55 % at the other
crossings. The osc runs on the tank before that revision (commit 551ee36) withheld the same figures at ss
cold, with vr up to 12.98 mV off in 10 windows, and gave the other rows the same verdicts.

Not run
-------

The loop bench is not run at any crossing, because it takes 33 to 44 minutes of CPU a corner (its own cpu_s
at tt, ss and ff). It would be run with ``make crossings BENCHES="loop"``, and note that the loop bench
itself runs up to three ngspice decks at once.
