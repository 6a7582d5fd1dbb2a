Crossing corners
================

The sign-off corners pair slow devices with heat and low supply, and fast devices with cold and high
supply. The specification's ranges also allow the crossings below, which are run once on each block's
shortest bench, outside CI, by ``make crossings``. Every figure here comes from the schematic (hand-written
SPICE of kit devices with estimated wire loads), since no layout is extracted yet.
The pump and osc runs were made on the first-cut PFD, pump and tank, and have not been rerun since the
PFD and pump revision and the follower-biased varactor bias.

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
     - duty_pct 49.91 and 49.98 %, outbuf_ma 0.572, tank_ghz 3.729, tank_peak_v 0.783
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner ss --at temp=-40``
   * - output buffer
     - buffer
     - ff hot, low supply
     - duty_pct 50.56 and 50.61 %, outbuf_ma 0.696, tank_ghz 4.138, tank_peak_v 0.725
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner ff --at temp=125 --at vdd=1.71``
   * - output buffer
     - buffer
     - tt, res and cap high
     - duty_pct 49.95 and 50.02 %, outbuf_ma 0.634 to 0.635, tank_ghz 3.743, tank_peak_v 0.812
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner tt_rc_high``
   * - output buffer
     - buffer
     - tt, res and cap low
     - duty_pct 49.91 and 49.97 %, outbuf_ma 0.693, tank_ghz 4.114, tank_peak_v 0.829
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner tt_rc_low``
   * - output buffer
     - buffer
     - sf
     - duty_pct 50.17 and 50.23 %, outbuf_ma 0.655, tank_ghz 3.940, tank_peak_v 0.818
     - pass
     - ``signoff sim crossings/aubclk.toml buffer --samples 0 -j 1 --corner sf``
   * - output buffer
     - buffer
     - fs
     - duty_pct 49.66 and 49.72 %, outbuf_ma 0.669 to 0.670, tank_ghz 3.904, tank_peak_v 0.821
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

The buffer runs use the first-cut tank and measure from 6 to 12 ns. An earlier set of buffer runs on the
class-C tank that has since been withdrawn failed at ss cold, where that tank died after its kick (design
failure note, class-C core, third attempt). The divider bench drives div_cml from a sine source and does not
depend on the tank.

Every divider run above uses the netlists with the 1.09 kohm loads in div_cml. Before that change the divider
failed at ff, 125 C and 1.71 V: it divided by 29.2 at 3.2 GHz and gave at most 3 fb edges from 3.5 to
5.0 GHz, because div_cml lost its state. The bench then printed div_fmin_ok_ghz 5.0 and div_fmax_ok_ghz 3.2,
an empty band, which failed divider_low and divider_high, while ref2_standby passed at 62.5 MHz. The cause
and the fix are in the design failure notes (div_cml lost its state at the fast corner when hot).

Charge pump
-----------

The pump bench of the first-cut PFD and pump prints the pump current at trim code 8, its up and down mismatch
at vdd/2, the largest trim step, the vmon trips, the capacitance on vctrl, the oscillator gain and the spur
from the vctrl ripple.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Crossing
     - Figures
     - Result
   * - ss cold
     - spur_dbc -53.69, trim_step_max_pct 5.13, icp_ua 370.3, icp_mismatch_pct -3.12, vmon_low_v 0.3355,
       vmon_high_v 1.284, cvctrl_pf 0.512, kvco_mhz_per_v 173.9
     - pass (ref_spur, trim_step)
   * - ff hot, low supply
     - spur_dbc -45.11, trim_step_max_pct 4.99, icp_ua 443.0, icp_mismatch_pct 2.20, vmon_low_v 0.3375,
       vmon_high_v 1.431, cvctrl_pf 0.545, kvco_mhz_per_v 217.6
     - pass (ref_spur, trim_step)
   * - tt, res and cap high
     - spur_dbc -50.71, trim_step_max_pct 4.96, icp_ua 379.4, icp_mismatch_pct -0.29, vmon_low_v 0.3535,
       vmon_high_v 1.437, cvctrl_pf 0.521, kvco_mhz_per_v 165.2
     - pass (ref_spur, trim_step)
   * - tt, res and cap low
     - spur_dbc -46.82, trim_step_max_pct 4.96, icp_ua 501.9, icp_mismatch_pct -0.58, vmon_low_v 0.3535,
       vmon_high_v 1.421, cvctrl_pf 0.542, kvco_mhz_per_v 203.7
     - pass (ref_spur, trim_step)

At ss cold vmon's high trip falls to 1.284 V, 76 mV below vdd - 0.35 V, because its high comparator's nfet
pair runs in triode (the vmon-high-offset row of the pending list). The spur at ff hot with low supply is
within 5 dB of its limit.

Oscillator
----------

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Crossing
     - Figures
     - Result
   * - ss cold
     - fmin_ghz 3.375, fmax_ghz 4.216, overlap_pct 176.4, reach 1.50 below and 1.29 above, kvco least
       132.1 MHz/V, kvco_ratio 1.357, amplitude 1.616 V, saturation margin -0.256 V, stress 1.736 V
     - range, overlap, reach, kvco_least and tank_stress pass; kvco_flatness, tank_amplitude and
       tank_saturation fail, as at the sign-off corners
   * - ff hot, low supply
     - fmin_ghz 3.782, fmax_ghz 4.640, overlap_pct 242.8, reach 1.75 below and 1.77 above, kvco least
       157.8 MHz/V, kvco_ratio 1.346, amplitude 1.524 V, saturation margin -0.238 V, stress 1.669 V
     - as ss cold

The commands were ``signoff sim crossings/aubclk.toml BENCH --samples 0 -j 1`` followed by
``--corner ss --at temp=-40`` and ``--corner ff --at temp=125 --at vdd=1.71``, for the pump also
``--corner tt_rc_high`` and ``--corner tt_rc_low``.

Not yet run
-----------

The osc bench at tt with res and cap high and low, and the loop bench at every crossing, are not run. The
osc runs were stopped to free the machine for the CI run, and the loop bench takes 30 to 40 minutes of CPU
for each crossing. They are run with ``make crossings BENCHES="osc loop"``.
