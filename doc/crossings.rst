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
     - duty_pct 49.91 and 49.98 %, outbuf_ma 0.572, tank_ghz 3.729
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner ss --at temp=-40``
   * - output buffer
     - buffer
     - ff hot, low supply
     - duty_pct 50.56 and 50.61 %, outbuf_ma 0.696, tank_ghz 4.138
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner ff --at temp=125 --at vdd=1.71``
   * - output buffer
     - buffer
     - tt, res and cap high
     - duty_pct 49.95 and 50.02 %, outbuf_ma 0.634 to 0.635, tank_ghz 3.743
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner tt_rc_high``
   * - output buffer
     - buffer
     - tt, res and cap low
     - duty_pct 49.91 and 49.97 %, outbuf_ma 0.693, tank_ghz 4.114
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner tt_rc_low``
   * - output buffer
     - buffer
     - sf
     - duty_pct 50.17 and 50.23 %, outbuf_ma 0.655, tank_ghz 3.940
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner sf``
   * - output buffer
     - buffer
     - fs
     - duty_pct 49.66 and 49.72 %, outbuf_ma 0.669 to 0.670, tank_ghz 3.904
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

Every run above uses the netlists with the 1.09 kohm loads in div_cml. Before that change the divider
failed at ff, 125 C and 1.71 V: it divided by 29.2 at 3.2 GHz and gave at most 3 fb edges from 3.5 to
5.0 GHz, because div_cml lost its state. The bench then printed div_fmin_ok_ghz 5.0 and div_fmax_ok_ghz 3.2,
an empty band, which failed divider_low and divider_high, while ref2_standby passed at 62.5 MHz. The cause
and the fix are in the design failure notes (div_cml lost its state at the fast corner when hot).

Blocks not yet run
------------------

The oscillator (osc bench), the charge pump (pump bench) and the whole loop (loop bench) are not yet run at
the crossings, because their netlists are being redesigned and a figure from the netlists as they stand
would not describe the design. They will be run with ``make crossings BENCHES="osc pump loop"`` once their
netlists have settled. The loop bench takes 30 to 40 minutes of CPU for each crossing.
