Crossing corners
================

The sign-off corners pair slow devices with heat and low supply, and fast devices with cold and high
supply. The specification's ranges also allow the crossings below, which are run once on each block's
shortest bench, outside CI, by ``make crossings``. Every figure here comes from the schematic (hand-written
SPICE of kit devices with estimated wire loads), since no layout is extracted yet.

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
adds the four corners that ``--at`` cannot express. It takes the name aubclk so that the limits it
includes remain its own. The mismatch rows are left out with ``--samples 0``, and sf and fs are run on the
buffer bench alone, for the duty cycle. ``crossings/run.py`` runs one bench at a time and keeps each
command's output and the table of rows that signoff leaves in build/crossings/.

Results
-------

The buffer bench prints the duty cycle of clk_out_p and clk_out_n, and its row holds both to 45 to 55 %.
The divider bench prints the edges of the unbroken band of tried input frequencies (3.2, 3.5, 4.0, 4.6 and
5.0 GHz) around 4.0 GHz that divides by exactly 32, held to at most 3.5 and at least 4.6 GHz, and ref2 with
the divider disabled, held to 62 to 63 MHz.

.. list-table::
   :header-rows: 1
   :widths: 10 8 14 38 10 20

   * - Block
     - Bench
     - Crossing
     - Figures
     - Result
     - Command
   * - output buffer
     - buffer
     - ss cold
     - duty_pct 0 and 0 % (both outputs stay low, the tank dies), outbuf_ma 0.014, tank_peak_v 0.035
     - fail (duty_cycle)
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner ss --at temp=-40``
   * - output buffer
     - buffer
     - ff hot, low supply
     - duty_pct 50.58 and 50.63 %, outbuf_ma 0.687, tank_ghz 4.081, tank_peak_v 0.647
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner ff --at temp=125 --at vdd=1.71``
   * - output buffer
     - buffer
     - tt, res and cap high
     - duty_pct 50.60 and 51.03 %, outbuf_ma 0.622 to 0.625, tank_ghz 3.808, tank_peak_v 0.531
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner tt_rc_high``
   * - output buffer
     - buffer
     - tt, res and cap low
     - duty_pct 50.24 and 50.48 %, outbuf_ma 0.684, tank_ghz 4.107, tank_peak_v 0.671
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner tt_rc_low``
   * - output buffer
     - buffer
     - sf
     - duty_pct 50.80 and 51.19 %, outbuf_ma 0.641 to 0.642, tank_ghz 3.975, tank_peak_v 0.513
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner sf``
   * - output buffer
     - buffer
     - fs
     - duty_pct 49.90 and 50.21 %, outbuf_ma 0.666 to 0.667, tank_ghz 3.950, tank_peak_v 0.585
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner fs``
   * - feedback divider
     - divider
     - ss cold
     - div_fmin_ok_ghz 3.2, div_fmax_ok_ghz 5.0, ref2_mhz_en_low 62.5, div_ma 1.12, div_off_ua 11.5
     - pass
     - ``signoff sim crossings/aubclk.toml divider --samples 0 -j 1 --corner ss --at temp=-40``
   * - feedback divider
     - divider
     - ff hot, low supply
     - div_fmin_ok_ghz 3.2, div_fmax_ok_ghz 5.0, ref2_mhz_en_low 62.5, div_ma 1.33, div_off_ua 172
     - pass
     - ``signoff sim crossings/aubclk.toml divider --samples 0 -j 1 --corner ff --at temp=125 --at vdd=1.71``
   * - feedback divider
     - divider
     - tt, res and cap high
     - div_fmin_ok_ghz 3.2, div_fmax_ok_ghz 5.0, ref2_mhz_en_low 62.5, div_ma 1.24, div_off_ua 95.4
     - pass
     - ``signoff sim crossings/aubclk.toml divider --samples 0 -j 1 --corner tt_rc_high``
   * - feedback divider
     - divider
     - tt, res and cap low
     - div_fmin_ok_ghz 3.2, div_fmax_ok_ghz 5.0, ref2_mhz_en_low 62.5, div_ma 1.48, div_off_ua 95.4
     - pass
     - ``signoff sim crossings/aubclk.toml divider --samples 0 -j 1 --corner tt_rc_low``

The buffer runs use the tank with the current-limited class-C core and measure from 16 to
22 ns. At ss cold that tank decays after its kick to a differential peak of 0.05 V, so both outputs stay low
and the duty cycle reads 0, which is a failure of the tank rather than of the buffer (design failure notes,
class-C tank dies at ss cold and squegs in a mismatch sample). The divider bench drives div_cml from a
sine source and does not depend on the tank.

Every divider run above uses the netlists with the 1.09 kohm loads in div_cml. Before that change the divider
failed at ff, 125 C and 1.71 V: it divided by 29.2 at 3.2 GHz and gave at most 3 fb edges from 3.5 to
5.0 GHz, because div_cml lost its state. The bench then printed div_fmin_ok_ghz 5.0 and div_fmax_ok_ghz 3.2,
an empty band, which failed divider_low and divider_high, while ref2_standby passed at 62.5 MHz. The cause
and the fix are in the design failure notes (div_cml lost its state at the fast corner when hot).

Charge pump
-----------

The pump bench was run at ss cold, at ff hot with low supply and at tt with res and cap high and low on a
revision of the PFD and the pump that has since been withdrawn (commit 06c5600, described in the design
failure notes as the pump and PFD revision withdrawn). The figures below belong to that revision. The first
cut, which spice/pfd.sp and spice/cp.sp hold again, is not run at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Crossing
     - Figures
     - Result
   * - ss cold
     - spur_dbc -47.72, trim_step_max_pct 5.18, overlap_ps 266, pump_mismatch_pct 2.73,
       static_offset_ps 21.7, disabled_mv 0.563, hold_error_mv 10.21, icp_ua 374.6, kvco_mhz_per_v 371.6
     - fail (pfd_overlap, static_offset, hold_settle); ref_spur, trim_step, pump_mismatch, cp_disable pass
   * - ff hot, low supply
     - spur_dbc -66.77, trim_step_max_pct 5.01, overlap_ps 178.1, pump_mismatch_pct 5.77,
       static_offset_ps 9.92, disabled_mv 3.08, hold_error_mv 1.88, icp_ua 438.4, kvco_mhz_per_v 182.7
     - fail (pump_mismatch, cp_disable); ref_spur, trim_step, pfd_overlap, static_offset, hold_settle pass
   * - tt, res and cap high
     - spur_dbc -57.93, trim_step_max_pct 5.00, overlap_ps 194.7, pump_mismatch_pct 1.06,
       static_offset_ps 7.78, disabled_mv 0.293, hold_error_mv 4.24, icp_ua 379.3, kvco_mhz_per_v 221.7
     - pass
   * - tt, res and cap low
     - spur_dbc -67.83, trim_step_max_pct 4.99, overlap_ps 196, pump_mismatch_pct 5.78,
       static_offset_ps 7.87, disabled_mv 0.301, hold_error_mv 1.31, icp_ua 502.2, kvco_mhz_per_v 187.1
     - fail (pump_mismatch); the other pump rows pass

The commands were ``signoff sim crossings/aubclk.toml pump --samples 0 -j 1`` followed by
``--corner ss --at temp=-40``, ``--corner ff --at temp=125 --at vdd=1.71``, ``--corner tt_rc_high`` and ``--corner tt_rc_low``.

Not yet run
-----------

The osc bench, the loop bench and the pump bench on the first-cut pump are not run at the crossings yet. The osc bench takes about 20 minutes and the loop bench 30 to 40 minutes of
CPU for each crossing, and only one simulation was run at a time. The buffer bench's result at ss cold
already shows that the tank does not sustain its oscillation there. They are run with
``make crossings BENCHES="osc pump loop"``.
