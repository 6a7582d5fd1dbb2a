Design review
=============

The plan was reviewed before design work began by reviewers who had no part in it and worked from the
requirements and the plan alone. Each finding below was shown with a failing case at the worst corner, and the
plan was changed before any block was designed. A second review of the plan and specification followed (cases
R2-1 to R2-3), found by reading without simulation.

The last column names the run or test that covers each case. Where that part of the design is not built yet,
the case stands on signoff/pending and says so here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A lock detector that only compares fb2 and ref2 counts cannot see an offset below 0.39 %. A loop
       railed at the pump's compliance 13 MHz off was flagged as locked and never lost lock.
     - blocks lock time and the logic bench
     - vmon, a window comparator on vctrl at 0.35 V and vdd - 0.35 V, feeds the logic. Lock needs vctrl
       inside the window and a drift of at most 1 count.
     - vmon is transistors (pump bench prints its trip points). The cocotb cases wait for the logic and are
       pending.
   * - DR-2
     - With the varactor gate on the tank common mode, a band tuned 0.11 step above its hold point and
       2.09 steps below, with a Kvco ratio of 2.2.
     - blocks bandwidth and lock time
     - Varactor AC-coupled by cap_mim_m3_1, gate biased from a replica at vdd/2 + Vth.
     - osc bench at tt, ss and ff prints reach below and above the hold point and the Kvco ratio by band,
       held by the rows band_reach_below, band_reach_above and kvco_flatness. The reach is met. The Kvco
       ratio is not (1.37 at tt, 2.06 at ss) and stands on the pending list.
   * - DR-3
     - A bit kept for a count of at least M placed the target up to 1.0 step below the hold point, and
       80 MHz/V reached only 0.82 step at ss.
     - blocks lock time
     - Keep a bit for a count of at least M - 1. Kvco of at least 120 MHz/V at ss.
     - osc bench reach in steps at every corner (rows band_reach_below, band_reach_above, at least 1.1)
       and least Kvco (row kvco_least, at least 120 MHz/V). The cocotb cold start waits for the logic and is
       pending.
   * - DR-4
     - Band 0 was never counted, so a 128.1 MHz reference at ss that band 0 reaches was refused. The
       neighbour retry had no neighbour at the ends and a 4-bit code could wrap.
     - blocks range in use
     - Ends of the bank judged in closed loop, codes clamped to 0 to 15.
     - Logic not built yet, pending.
   * - DR-5
     - Free-running verdict windows straddled the release, so a settled loop could be moved to a neighbour
       band on the sign of a zero drift.
     - blocks lock time
     - The verdict window restarts at release and after every band or trim change.
     - Logic not built yet, pending.
   * - DR-6
     - The first cut's exact crossover was 2.66 MHz, and with a 3-bit trim and a band-keyed table the
       bandwidth fell to 1.6 to 1.95 MHz at ss.
     - blocks bandwidth_low
     - Crossover centred at 2.8 MHz, 4-bit trim in steps of at most 6 %, TRIM_TABLE from the model.
     - pump bench prints the trim steps (row trim_step, at most 6 %). The model bench is not built yet and
       is pending.
   * - DR-7
     - The varactor, pump drains and buffer put 0.2 to 0.3 pF on vctrl, which the filter left out, and the
       margin at ss fell to 51.7 to 54 degrees.
     - blocks phase_margin
     - The vctrl load counts in C2.
     - Pump bench prints the capacitance on vctrl from an .ac port admittance at each corner. The margin
       waits for the model bench.
   * - DR-8
     - At a coupling ratio of 0.85 the class-C core went into triode at every crest at ss, and at ff the
       drain-gate voltage reached 1.95 V.
     - oscillator noise and device stress
     - Coupling cap about equal to the core's gate capacitance, core near 1.8 mA.
     - osc bench at tt, ss and ff prints the least saturation margin, the largest terminal voltage and the
       amplitude (rows tank_saturation, tank_stress, tank_amplitude). The terminal voltage is met. The core
       is still voltage-limited at 1.5 to 1.8 V and in triode at the crests, and those two rows are pending.
   * - DR-9
     - With band, trim and vctrl preset only, the first feedback edge fell anywhere in the period, and a
       4 ns start error saturated the pump.
     - blocks model_agreement and lock_corners
     - Divider latches and a tank kick set by .ic, a 40 ns open-loop pre-run, the reference placed to lead
       the first feedback edge by 0.2 ns.
     - loop bench prints the initial error at every corner.
   * - DR-10
     - ref2 came from a divider enabled with the oscillator, so the logic had no clock at reset.
     - blocks cold start and logic_reset
     - The ref2 divider runs from the reference alone, fb2 feeds a free-running Gray counter.
     - divider bench prints ref2 with the oscillator and feedback divider disabled (row ref2_standby). The
       Icarus reset test waits for the logic.
   * - DR-11
     - Refitting the whole model before a 2 us transistor loop passed the 30 minutes of a run.
     - blocks every loop row by time-out
     - The loop bench fits only what it needs and runs about 1.4 us.
     - loop bench prints its own CPU seconds at each corner.
   * - R2-1
     - A band locked cold at ss keeps about 0.1 step of reach, and warming to 125 C with frozen codes can use
       it up, so vctrl crosses the vmon threshold and the link loses its clock.
     - loss of lock in use
     - Add the drift with frozen codes to each band's required reach, and change band at a tighter vctrl
       window than the one that flags loss.
     - osc bench at ss with frozen codes at -40 and 125 C: a band's hold point rises by up to 0.22 step,
       which leaves at least 0.22 step of reach after a 1.0 step search placement. tt and ff are not run and
       the logic is not built, so the case stays on the pending list.
   * - R2-2
     - A lock verdict window that opens at release sees vctrl's acquisition excursion past the vmon
       threshold, refuses lock and defines no next step.
     - blocks lock from a good start
     - Wait a fixed acquisition time after release or a band change before the window opens, and restart
       the window after an inconclusive verdict.
     - Logic not built yet. The rule is part of the logic's description on the pending list.
   * - R2-3
     - Coverage measured over the pump's compliance (0.3 V to vdd - 0.3 V) counts frequencies that the
       logic refuses, because vmon flags below 0.35 V and above vdd - 0.35 V.
     - range_low and range_high in use
     - Measure coverage and overlap between the vmon trip points, narrowed by an offset allowance.
     - osc bench measures vmon's trip points at each corner and takes coverage inside them.
