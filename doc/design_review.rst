Design review
=============

The plan was reviewed before design work began by reviewers who had no part in it and worked from the
requirements and the plan alone. Each finding below was shown with a failing case at the worst corner, and the
plan was changed before any block was designed. A second review of the plan and specification followed (cases
R2-1 to R2-3), found by reading without simulation. A third review (cases R3-1 to R3-14) worked from the
netlists, benches and tests of the first closed loop, with a few short single-corner runs of its blocks.

The last column names the run or test that covers each case. Where a fix is not in the committed netlists, or
its test is not built, the case stands on signoff/pending and says so here. Figures in the tables before the
layout review come from the schematic (hand-written SPICE of kit devices with estimated wire loads) or from the
model fitted to it; the layout review names its own runs.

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
     - vmon is transistors. The logic bench (``signoff sim signoff/aubclk.toml logic``, the RTL closed around
       the model with the plan's parameters) runs band0_beyond and band15_beyond, a target 0.3 step beyond the
       last band's reach, which end in search_failed and never lock, and loss_without_relock and
       loss_and_relock, where a drift after lock that leaves the lock point 15 mV below the vlow trip
       (17.1 MHz on the plan's parameters) raises loss_of_lock and the loop relocks. loss_and_relock also
       runs on the sets fitted at tt, ss and ff and relocks in 17.94, 17.92 and 17.94 us.
   * - DR-2
     - With the varactor gate on the tank common mode, a band tuned 0.11 step above its hold point and
       2.09 steps below, with a Kvco ratio of 2.2.
     - blocks bandwidth and lock time
     - Varactor AC-coupled by cap_mim_m3_1, gate biased from a replica at vdd/2 + Vth.
     - osc bench at tt, ss and ff prints reach below and above the hold point and the Kvco ratio by band,
       held by the rows band_reach_below, band_reach_above and kvco_flatness. The reach is met. The Kvco
       ratio is not (1.37 at tt, 2.06 at ss) and stands on the pending list. A three-slice varactor in a third
       class-C attempt gave 1.76 at tt and was withdrawn (design failure note, class-C core, third attempt).
   * - DR-3
     - A bit kept for a count of at least M placed the target up to 1.0 step below the hold point, and
       80 MHz/V reached only 0.82 step at ss.
     - blocks lock time
     - Keep a bit for a count of at least M - 1. Kvco of at least 120 MHz/V at ss.
     - osc bench reach in steps at every corner (rows band_reach_below, band_reach_above, at least 1.1)
       and least Kvco (row kvco_least, at least 120 MHz/V). The logic keeps a bit at a count of at least 191.
       The logic bench's cold starts at 121.9, 125 and 128.1 MHz lock in 18.42, 17.96 and 17.53 us, and its
       window_offsets case, with the target 0.9 step from the chosen band, locks without a retry (model, plan
       parameters). The same cold starts on the sets fitted at tt, ss and ff lock in 18.42, 17.96 and
       17.53 us without a retry (model, fitted sets).
   * - DR-4
     - Band 0 was never counted, so a 128.1 MHz reference at ss that band 0 reaches was refused. The
       neighbour retry had no neighbour at the ends and a 4-bit code could wrap.
     - blocks range in use
     - Ends of the bank judged in closed loop, codes clamped to 0 to 15.
     - Logic bench cases band0_reaches and band15_reaches lock in the end band, band0_beyond and
       band15_beyond end in search_failed with the code held at 0 or 15, and the registers case clamps
       override values to 15.
   * - DR-5
     - Free-running verdict windows straddled the release, so a settled loop could be moved to a neighbour
       band on the sign of a zero drift.
     - blocks lock time
     - The verdict window restarts at release and after every band or trim change.
     - Logic bench case window_offsets: 16 start offsets across the 128-cycle window at 121.9 MHz with the
       target 0.9 step off, no retry, worst lock 18.42 us (model, plan parameters). The registers case
       checks that a trim change drops lock and that it returns.
   * - DR-6
     - The first cut's exact crossover was 2.66 MHz, and with a 3-bit trim and a band-keyed table the
       bandwidth fell to 1.6 to 1.95 MHz at ss.
     - blocks bandwidth_low
     - Crossover centred at 2.8 MHz, 4-bit trim in steps of at most 6 %, TRIM_TABLE from the model.
     - The model bench (``signoff sim signoff/aubclk.toml model``) evaluates every band that can lock, at both
       ends of its lock range, at 121.9, 125 and 128.1 MHz, with the trim table fitted at the corner:
       bw_min_mhz 1.114, 1.447 and 0.9698 and bw_max_mhz 5.934, 5.293 and 5.964 at tt, ss and ff. bandwidth_low
       is pending: Kvco over a band's lock range spans more than 4:1, so no trim table holds 2 to 4 MHz. A pump
       reference that follows 1/Kvco held 2.33 to 3.48 MHz at every corner in the model once the up source was
       widened, but missed lock_edge_high at ss and was not taken (design failure note, bandwidth and margin
       over the lock range).
   * - DR-7
     - The varactor, pump drains and buffer put 0.2 to 0.3 pF on vctrl, which the filter left out, and the
       margin at ss fell to 51.7 to 54 degrees.
     - blocks phase_margin
     - The vctrl load counts in C2.
     - The model bench takes C2 from the vctrl port admittance by .ac at each lock case's own vctrl:
       pm_min_deg 63.09, 61.29 and 59.0 degrees at tt, ss and ff, met.
   * - DR-8
     - At a coupling ratio of 0.85 the class-C core went into triode at every crest at ss, and at ff the
       drain-gate voltage reached 1.95 V.
     - oscillator noise and device stress
     - Coupling cap about equal to the core's gate capacitance, core near 1.8 mA.
     - osc bench at tt, ss and ff prints the least saturation margin, the largest terminal voltage and the
       amplitude (rows tank_saturation, tank_stress, tank_amplitude). The terminal voltage is met. The core
       is still voltage-limited at 1.5 to 1.8 V and in triode at the crests, and those two rows are pending
       (see R3-3).
   * - DR-9
     - With band, trim and vctrl preset only, the first feedback edge fell anywhere in the period, and a
       4 ns start error saturated the pump.
     - blocks model_agreement and lock_corners
     - Divider latches and a tank kick set by .ic, a 40 ns open-loop pre-run, the reference placed to lead
       the first feedback edge by 0.2 ns.
     - The loop bench's settling run prints initial_error_ps at every corner, and its transistor run presets
       the divider and tank the same way. ``make loop-states`` runs the transistor run at tt from the
       whole-loop presets and from div_cml and fb2 flipped, with the first fb edge 2.7 ns earlier: count 0 and
       correction 1 in both, first errors within 0.2 ps. The steps differ by up to 5.2 ps with the fb2 and ref2
       phase (design failure note, half-rate kickback of the dividers).
   * - DR-10
     - ref2 came from a divider enabled with the oscillator, so the logic had no clock at reset.
     - blocks cold start and logic_reset
     - The ref2 divider runs from the reference alone, fb2 feeds a free-running Gray counter.
     - divider bench prints ref2 with the oscillator and feedback divider disabled (row ref2_standby). The
       Icarus reset test of the logic bench, with fb2 undriven, low, high and toggling and with ref2 still,
       prints unknown_outputs = 0, and its dead_oscillator case ends in search_failed within 25 us.
   * - DR-11
     - Refitting the whole model before a 2 us transistor loop passed the 30 minutes of a run.
     - blocks every loop row by time-out
     - The loop bench in CI is the specification's two-run scheme: a settling run with the oscillator and
       divider fitted at the corner, and ten reference cycles of the whole transistor pll. The whole 1.4 us
       transistor loop is ``make full-loop``, outside CI. The model bench measures only the bands it fits.
     - The loop bench starts each deck as soon as its inputs are there, at most three ngspice runs a corner
       (design failure note, two-run loop bench over its CPU target), and the model bench took 414, 413 and 455 s of ngspice CPU at tt, ss and ff in the CI of a62e44b against
       934, 912 and 1494 s in the CI of 17f1954. Both print their CPU seconds.
   * - R2-1
     - A band locked cold at ss keeps about 0.1 step of reach, and warming to 125 C with frozen codes can use
       it up, so vctrl crosses the vmon threshold and the link loses its clock.
     - loss of lock in use
     - Add the drift with frozen codes to each band's required reach, and change band at a tighter vctrl
       window than the one that flags loss.
     - vnear, a second window comparator at about 0.1 V inside the vmon trips, drives vnear_low and
       vnear_high, and the logic changes band at that inner window while loss of lock stays at the vmon trips.
       The window bench holds each inner trip 60 to 140 mV inside its outer one at tt, ss and ff (101, 96 and
       107 mV low, 105, 87 and 125 mV high). The cocotb plant sets vnear at the trips of the model bench's own
       fit in the model bench's lock cases, and 0.1 V inside the vmon trips for the plan's parameters in the
       logic bench. The drift bench chooses the band by the search's count rule and
       the lock verdicts at -40 C and holds it at 125 C, and the reverse, at 121.9, 125 and 128.1 MHz. The least
       reach left inside the vmon window is the row temperature_drift (at least 0 steps), which signoff judges
       at tt, ss and ff in CI (0.802, 0.8847 and 1.092 steps on the extracted tank, ``signoff sim signoff/aubclk.toml drift --corner CORNER``). vmon's high comparator now trips within 1 mV of its tap from
       -40 to 125 C at every corner (design failure note, vmon: high comparator does not trip at ff and
       125 C).
   * - R2-2
     - A lock verdict window that opens at release sees vctrl's acquisition excursion past the vmon
       threshold, refuses lock and defines no next step.
     - blocks lock from a good start
     - Wait a fixed acquisition time after release or a band change before the window opens, and restart
       the window after an inconclusive verdict.
     - Logic bench case verdict_restart: a 3-cycle excursion in the first window gives lock exactly one window
       later with no band change (model, plan parameters).
   * - R2-3
     - Coverage measured over the pump's compliance (0.3 V to vdd - 0.3 V) counts frequencies that the
       logic refuses, because vmon flags below 0.35 V and above vdd - 0.35 V.
     - range_low and range_high in use
     - Measure coverage and overlap between the vmon trip points, narrowed by an offset allowance.
     - osc bench measures vmon's trip points at each corner and takes coverage inside them.

   * - R3-1
     - The pump's up and down currents part at the vmon window edges (+6.2 % at 0.35 V, -7.8 % at 1.45 V at ss), an
       estimated 86 ps of static offset at an edge lock point.
     - blocks lock_corners at edge lock points
     - A two-stage dump buffer with complementary input pairs and a class-A output holds the dump node within
       2 mV of vctrl from 0.35 V to vdd - 0.35 V, and unequal feeds to the output-switch gates balance the
       switching charge (design failure note, dump buffer range). The static currents still part by about
       6 % at the window ends. Three attempts on the sources made the offset worse, and a filtered servo was
       not taken (design failure note, filtered servo).
     - The pump bench prints mismatch and offset at 0.35 V, vdd/2 and vdd - 0.35 V: offsets of at most 6.9,
       8.9 and 2.7 ps at tt, ss and ff. The settling runs 50 mV inside both trips (rows lock_edge_low and
       lock_edge_high) give 15.9 and 3.1 ps at tt and 26.4 and 2.7 ps at ss. The current mismatch stands on
       the pending list (pump-edge-mismatch).
   * - R3-2
     - The PFD reset chain gives 0.85 ns of up and dn overlap at tt instead of 150 ps, and a design note recorded a
       fix that was never in the netlist.
     - costs margin on offset, spur and jitter
     - A reset chain of two minimum-length inverters, and tapered drivers that turn each output switch on
       before its dump switch turns off. The note states what the netlist holds.
     - The pump bench prints the overlap at the pump's switch gates (row pfd_overlap, 100 to 250 ps: 153,
       193 and 127 ps at tt, ss and ff) and the least gate swing (row pump_gate_swing, at least 90 %: 92.0,
       94.2 and 91.4 %).
   * - R3-3
     - The oscillator runs class AB and rail-limited: 61 % conduction, 3.26 mA, 1.64 V swing.
     - the defining technique is missing
     - Not in the netlist. A third class-C attempt (tail-source core, replica-biased gates, common mode from the
       pmos gates) met 1.0 to 1.3 V and 45 % conduction at tt but failed at ss and ff and in the loop, and
       was withdrawn (design failure note, class-C core, third attempt).
     - Rows tank_amplitude and tank_saturation pending. The osc bench prints by band each core device's
       conduction share (above 10 % of its peak current), the tank current and the small-signal start-up gain
       at rest: 52 to 57 % conduction over bands and corners. With the replicas at 0.65 of the bias current
       every band starts from rest (row tank_startup: 1.32, 1.15 and 1.79 at tt, ss and ff).
   * - R3-4
     - Devices on the tank nodes exceed 1.95 V: varactor gate 2.04 V at tt, div_cml clock gates an estimated 2.08 V
       at ff.
     - reliability
     - The varactors sit in an isolated p-well held near 0.42 V by an nmos follower, and div_cml's clock bias
       sits 0.2 V above its tail bias instead of 0.45 V (design failure note, gates on the tank nodes above
       1.95 V).
     - The osc bench prints the largest terminal-pair voltage of every fet on the tank nodes at both vmon
       window edges (row tank_stress_all: 1.83, 1.75 and 1.92 V at tt, ss and ff). tank_stress holds the core
       (1.81, 1.69 and 1.92 V).
   * - R3-5
     - The bias filters pass noise: gate filter corners at 16 to 29 MHz, 1:50 replicas at minimum length, varactor
       bias on a vdd divider.
     - costs jitter and supply rejection
     - In the netlist.
     - The core gates of each polarity share a two-section filter whose corner is near 0.8 MHz, the vr follower's
       gate and its pull-up's gate sit behind 0.2 us filters, and the nb mirrors on the varactor bias are 2.8 by
       8 um. The model bench's jitter estimate puts the bias network at 152.2, 138.4 and 161.2 fs at tt, ss and
       ff, against 496.7, 398.8 and 408.0 fs before, about 12 % of the jitter power behind the pump
       (``signoff sim signoff/aubclk.toml model``, schematic). It adds the four core gates as independent
       sources, so the figure is on the low side. The osc bench met every row it met before and prints the
       supply pushing at the band nearest 4.0 GHz (-141.7, -127.8 and -159.7 MHz/V). The varactor bias is
       ground-referenced and follower-driven. The model bench's kick run drives its kicks from a behavioural
       source, since a pwl source stopped it at ss and ff (design failure note on the tank bias network).
   * - R3-6
     - Bias resistors load the tank to an effective Q of 8.3 to 8.9.
     - costs start-up margin, noise and power
     - Bank resistors in the netlist, varactor gate resistors pending.
     - The osc bench prints the loaded Q of everything but the core by band. 100 kohm bank resistors raise band
       0's Q from 7.02 to 7.52 at tt. The least Q (band 15, 6.70, 6.39 and 6.80 at tt, ss and ff) is set by
       the 0.76 kohm varactor gate resistors, which take about 12 % of the loss in every band and are held by
       the osc bench's 2.0 ns settle read (R3-8). Pending (bias-loading).
   * - R3-7
     - The hold path settles with about 0.93 us at tt against a 1.05 us start-up wait.
     - costs placement margin and lock time
     - Hold switches a divider of two 0.87 kohm res_high_po resistors onto vctrl, about 1 mA while held. A pump
       that does not run parks its output switches off and its dump switches on through transmission gates.
     - The pump bench runs hold for 64 ref2 cycles at 128.1 MHz from vctrl at 0 and at vdd (row hold_settling,
       at most 10 mV: 4.8, 9.0 and 3.8 mV at tt, ss and ff with the 37.5 pF C1 that the phase margin at the
       vmon high trip needs, design failure note, loop filter: phase margin at the vmon high trip at ff) and
       toggles up and dn with cp_en low (row pump_disabled, at most 2 mV: 0.04, 0.13 and 0.04 mV).
   * - R3-8
     - The osc bench measures before the varactor bias settles.
     - history-dependent error
     - The varactor bias vr followed each vctrl step by about 0.15 and returned with a time constant near
       100 ns. A pmos follower now drives vr and another drives the bank supply vmid, and the replicas only
       set their levels (design failure note, varactor bias settling).
     - The osc bench compares every slow bias node of the tank with its operating point in each measuring
       window and withholds its frequency figures when one is more than 10 mV off. It also judges the
       varactor gates against vr, the varactor node against vctrl and the well against its operating point,
       with 0.76 kohm gate resistors and 2.0 ns of settling a level: the gates sit at most 6.2, 8.4 and
       4.8 mV off at tt, ss and ff, and no window is unsettled.
   * - R3-9
     - Tests that cannot catch a wrong measurement: pytest.approx's default absolute tolerance, symmetric reach
       cases, measurement code in bench scripts.
     - a rule of the specification
     - Every pytest.approx carries rel= and abs=0, because pytest keeps its 1e-12 absolute tolerance beside rel=
       (design failure note, tests hidden by the absolute tolerance). Measurement code of every bench
       is in measure/ with known-answer, both-order and bad-input tests.
     - ``make test``. The osc and pump measurements are in measure/osc.py and measure/pump.py, and
       the reach cases use unequal slopes below and above the hold point in both orders.
   * - R3-10
     - The outbuf fault stopped the buffer bench with an error, so it was not caught.
     - a planted fault not caught
     - A stalled output prints 0 or 100 %, and a miscounting one its worst pulse (measure/buffer.py).
     - The fault outbuf_feedback_node is caught by spec:duty_cycle in signoff run.
   * - R3-11
     - ``make lock`` stopped on a pending row before it wrote its plot.
     - the first thing a user runs
     - The make target draws the plot whenever the run left its data.
     - ``make lock`` on a clean clone.
   * - R3-12
     - The reference spur was measured with the oscillator off and at band 8's Kvco.
     - ref_spur not from the locked loop
     - The pump bench finds the lock point of highest gain from 3.901 to 4.099 GHz inside the vmon window,
       over the bands within 1.5 steps of 4.099 GHz, measures the pump's lock offset there, and takes the ripple with the oscillator
       running at that band and the feedback lagging by that offset.
     - Row ref_spur: -69.6, -63.7 and -70.6 dBc at tt, ss and ff. Six kit mismatch seeds at tt, run outside
       signoff on the first-cut tank, gave -68.9 to -52.6 dBc. No row holds the spur over mismatch
       (pending, ref-spur-mismatch).
   * - R3-13
     - An environment variable could swap behavioural blocks into the loop bench.
     - a figure that can claim transistors falsely
     - The switch and bench/behav/ are removed. The fitted stand-in exists only in the loop bench's settling
       run.
     - The loop bench prints the run that made its figures.
   * - R3-14
     - README figures named no run.
     - a rule of the specification
     - Each README figure names its command, corner and run.
     - README.

Crossing runs
-------------

The crossing runs (doc/crossings.rst) found four cases that the sign-off corners cannot show. Each is minor,
and each that still stands is on signoff/pending under crossings. The runs of commit a2a19a2 take the extracted
tank.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 22 22

   * - ID
     - Failing case
     - Cost
     - Fix
     - Covered by
   * - CR-1
     - At ss, 1.71 V and -40 C the hold leaves vctrl 22.28 mV off vdd/2 after the 64 ref2 cycles of the
       start-up wait at 128.1 MHz (0.999 us), still settling (about 0.14 band step at the search's first
       count). It was 11.88 mV before C1 grew
       from 30 to 37.5 pF for the phase margin at the vmon high trip.
     - placement margin
     - Not fixed.
     - The crossings pump run at ss, -40 C.
   * - CR-2
     - At ff, 1.71 V and 125 C the disabled pump lets vctrl move 3.531 mV in three reference cycles, by a
       steady leak rather than switch charge.
     - a disabled pump that is not quiet when hot
     - Not fixed.
     - The crossings pump run at ff, 125 C.
   * - CR-3
     - At ss, 1.71 V and -40 C the varactor bias sits up to 12.00 mV off its operating point in 8 of the osc
       bench's measuring windows, so the bench withholds its frequency figures there. The withheld values
       meet range, overlap and reach.
     - tuning figures not judged at that crossing
     - Not seen on the extracted tank with the sweep in two decks: every window settled (the varactor bias
       within 6.945 mV) and every osc row was measured at ss, -40 C.
     - The crossings osc run at ss, -40 C (netlists of a2a19a2).
   * - CR-4
     - At ss, 1.71 V and -40 C vnear's high trip falls to 1.232 V while vmon's stays at its tap, so the inner
       window ends 146 mV below vhigh against 60 to 140 mV (window_inner_high). A locked band keeps less reach
       before the verdict moves it, and the lock verdict needs vctrl further from the high trip.
     - placement margin at the top of the window
     - Not fixed.
     - The crossings window run at ss, -40 C.

Layout review
-------------

The drawn tank (layout/tank.py) was reviewed once, after it first passed DRC and LVS, by a reviewer who had no
part in drawing it. The review read the plan's tank row, the schematic, the script, the picture and the
extracted netlists, and worked each case with the capacitance extraction that the benches simulate, a scratch
run of Magic's resistance extraction of the same layout (``parasitics = "rc"`` in a copy of
signoff/tank.toml, not in CI) and short .ac decks of the tank and coil at band 0 and band 15, vctrl at
vdd - 0.35 V, DAC code 8. Start-up is given as the net differential conductance at the small-signal resonance,
negative where the tank starts. The fixes were checked again with the same decks on the revised layout.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 22 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - Each core gate was fed from one li pad at the end of a li bar under 16 or 32 fingers, each finger
       contacted from one end. The resistance extraction put 182 ohm between each nmos coupling capacitor's
       plate and its gates (174 ohm for the pmos), and band 0 lost start-up altogether: +2.12 mS at tt and
       +2.31 mS at ss, against -2.01 and -1.67 mS with capacitance only.
     - the tank does not start
     - Gate bars at both ends of every finger, each doubled in met2 through islands between the sources
       and drains, the lower devices fed from the right end so that no line crosses a gate bar.
     - Scratch re-check on the revised layout (table below).
   * - LR-2
     - The core's supplies reached their ports through one via and a 0.4 um line each (34.1 ohm to vdd,
       31.5 ohm to vss), which took a third of the core's rest current and 1.2 mS of start-up.
     - start-up, current density
     - A 3 um met3 vss rail on the centre line, joined to the nmos sources through via arrays and to its
       riser, and 3 um supply lines, tracks and risers with via arrays.
     - Scratch re-check.
   * - LR-3
     - The fixed capacitors' bottom plates returned through one via2 and a 0.4 um line, 15.7 ohm plate to
       plate, a branch Q near 12.
     - tank Q
     - A 2 um met3 strap joins both plates to the vss rail.
     - Scratch re-check.
   * - LR-4
     - The varactor coupling capacitors reached the varactor gates through single cuts, a 0.4 um line and a
       13.8 um bar fed from one end (149 ohm), and each bank plate reached its switch through single cuts.
     - tank Q
     - Varactor gate bars as the core's, 0.6 um lines, via pairs on every bank path.
     - Scratch re-check.
   * - LR-5
     - At band 0 outn carried 3.7 % more capacitance than outp (1147 against 1105 fF). The bb lead of each
       bank element ran 53 um beside its control line, and the four-finger switch gave bb more junction than
       ba.
     - balance of the tank nodes and of the outbuf loads
     - Single-finger switches, each element's two bias resistors mirrored about the centre line (the ba one
       above the outp bus, the bb one below the outn bus), so that both plates see the same leads; each
       plate now carries 12.2 and 12.3 fF of wiring.
     - Extraction (signoff/tank.toml pex) and the scratch re-check.
   * - LR-6
     - The varactors' isolated p-well reached its hold capacitor xcb, in the bias network, through 404 ohm,
       so xcb could not hold vb at twice the oscillator frequency; the p-well had one tap column and the
       deep n-well ring one contact.
     - varactor bias
     - xcb drawn over the varactors, its bottom plate on the vss rail; ring strapped in met1 on three sides;
       taps contacted at both ends.
     - Scratch re-check (the varactor nets together cost at most 0.07 mS of start-up).
   * - LR-7
     - Each filter's input track ran beside its output in the routing channels: fn to dn1 and dn2 39.5 fF,
       fp to dp1 and dp2 39.0 fF, vsh to vsl 37.0 fF, vpf to vpr 23.4 fF, which caps those filters near
       -40 dB above 50 MHz.
     - bias noise in the jitter band
     - Filtered nodes go to the far end of each channel and of the riser field from the nets that drive
       them; the same rule keeps each follower's gate from its output (vbg from vb, which had made vb drift
       past the osc bench's settling bound).
     - Extraction: each of those pairs now under 1 fF.
   * - LR-8
     - The coil's terminals are at the left edge and the bank runs 92 to 205 um along the buses. By formula
       that is 0.1 to 0.15 nH in the bank's path, 5 to 7 % of the coil, which lowers the range and makes the
       step grow with the code. Capacitance extraction holds no inductance.
     - range, step spread (estimate)
     - Not fixed. Folding the bank about the core, or feeding the coil at the array's centre, is the tank's
       next step.
     - signoff/pending, tank-bus-inductance.
   * - LR-9
     - The tank's configuration, the layout fault and the layout's failure notes were not committed.
     - a clean clone has no tank configuration
     - Committed.
     - .ci/run on a clean clone.
   * - LR-10
     - With the fixes of LR-1 to LR-4 in, Magic's resistance extraction still leaves band 15 without
       start-up: +0.06 mS at tt and +0.59 mS at ss, where the capacitance extraction gives -1.00 and
       -0.43 mS. Zeroing one group of wires at a time at ss, band 15, the supplies cost 0.43 mS (vdd alone
       0.15, vss alone 0.26), the buses 0.26, the core gates 0.15, the bank 0.15 and the varactor nets
       0.02. No single group closes the gap, because the margin without wire resistance is only 0.43 mS
       (the start-up gain of about 1.15 at ss, R4-13).
     - the tank may not start in band 15 at ss on silicon
     - Not fixed. A start-up gain of at least 1.5 (R4-13) is the tank's next step; supply pins beside the
       core and met5 over the buses would take back about half of the wiring's share.
     - signoff/pending, tank-wire-resistance. Not in CI: the sign-off extracts capacitance only.

The re-check ran the same decks and scripts on the revised layout (commit c4d4011), after running them
unchanged on the first reviewed netlists reproduced the review's own figures. G is the net differential
conductance in mS.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - First layout
     - Revised, capacitance only
     - Revised, with wire resistance
   * - G, band 0, tt / ss
     - -2.01 / -1.67 (c), +2.12 / +2.31 (rc)
     - -1.75 / -1.45
     - -0.83 / -0.60
   * - G, band 15, tt / ss
     - -1.26 / -0.65 (c), +2.49 / +2.93 (rc)
     - -1.00 / -0.43
     - +0.06 / +0.59
   * - nmos and pmos coupling plate to gates, ohm
     - 182 / 174
     -
     - 39 / 23
   * - varactor coupling plate to gates, ohm
     - 149
     -
     - 17
   * - core sources to the vdd and vss ports, ohm
     - 34.1 / 31.5
     -
     - 13.3 / 7.5
   * - fixed capacitors' return, ohm
     - 15.7
     -
     - 0.7
   * - varactor well to xcb, ohm
     - 404
     -
     - 341
   * - C(outp) / C(outn), band 0, tt, fF
     - 1105 / 1147
     - 1152 / 1159
     -

Review of the logic, model and corners
--------------------------------------

A fourth review (cases R4-1 to R4-16) read the landed logic, loop model, benches, tests and netlists, with the
committed fitted sets re-evaluated in Python, a pump charge deck and two operating-point decks of the oscillator
at tt, and the window bench at tt and ss. R4-1 to R4-9 are repairs of what was built. R4-10 to R4-16 belong to
the tank's next design step, and those not repaired here stand on signoff/pending. Model figures below come from
the model fitted to the extracted tank (tank extracted, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - Bandwidth and phase margin used the pump's static current, while the model that agreement_pct checks
       used its charge curve, whose slope near lock is 1.4 to 1.8 times the static current.
     - phase_margin printed as met could be missed
     - One loop model under model/. The model bench measures six charge curves a corner (three vctrl points,
       two trim codes) and the loop gain at each lock case is the curve's slope at its lock offset. Bandwidth,
       margin, the trim fit, the cocotb plant and the agreement run's model all take it (design failure note,
       loop gain from the pump's charge curve). Gain over static current is 1.15 to 1.99.
     - The model bench prints the gain, the static current and the curve runs of every lock case.
       tests/test_model_gain.py holds that doubling the slope doubles the crossover. phase_margin is now
       missed at ss (pending).
   * - R4-2
     - The rows used a trim table fitted at each corner, which the chip never gets, and the product's table
       asked for code 15 in 10 of 16 bands at tt.
     - rows did not describe the product
     - Every row and the cocotb cases take TRIM_TABLE, the common fit of the tt, ss and ff fits of this
       revision (``make fits``), and each corner's own fit is printed beside it. The pump's reference was raised
       by 5 % so that the table sits inside the codes.
     - tests/test_model_trim.py holds TRIM_TABLE to the committed fits and the fits to the netlists' hash.
       trim_step stays met (pump bench).
   * - R4-3
     - Jitter was taken at the widest loop, and correlated noise currents and gate noise were summed as
       independent.
     - jitter not at its worst case
     - jitter_ps is the worst over the lock cases of least and greatest bandwidth and nearest each vmon trip at
       each reference. outp and outn, and the core gates, are each one .noise of their weighted sum, and the
       varactor gates keep their correlation with the core gates (design failure notes on jitter at the widest
       loop and on correlated noise summed apart). The oscillator's own and its bias network's noise are
       simulated at the lock point nearest the high trip, where the worst case fell at every corner, and the
       other cases take them from there. The referrals are in model/jitter.py.
     - Model bench, with the worst case and its sources printed. tests/test_model_jitter.py fails on a factor
       of 2 or 2 pi in each referral.
   * - R4-4
     - A stopped reference leaves lock asserted, because every flip-flop that decides lock runs on ref2 (only
       the Gray counter runs on fb2).
     - the link keeps a drifting clock flagged as locked
     - Repaired. A beat flip-flop toggles on every ref2 edge, and a watchdog in the fb2 domain (with its own
       reset synchroniser) counts 16 fb2 cycles without a change, then drops the lock output and raises
       loss_of_lock at once. It holds the flag until the ninth beat after the reference returns, so the ref2
       domain samples it, sets the sticky STATUS.reference_lost and repeats the bring-up with relock_on_loss.
     - Logic bench cases reference_lost_hold and reference_lost_relock: the reference stops for 2 us after
       lock, lock falls 324 ns later, and the loop stays unlocked or relocks as set.
   * - R4-5
     - lock_us was a fixed count of cycles and could not fail on a wrong loop. A retry from a rail settled
       after the acquisition wait.
     - lock flagged before the phase settles
     - lock_us is the later of the flag and the phase error settling within 50 ps, worst over three cold starts,
       retries from both rails at each reference and a relock, on the model bench's own fit. The acquisition
       wait grew from 128 to 176 cycles, which covers the slowest retry (2.14 us at ss) (design failure note,
       acquisition wait).
     - Model bench prints both times for every case. tests/test_tb_figures.py tests the settling time.
   * - R4-6
     - The register map is typed three times, BIAS can be written while locked, LOCK accepts 16 cycles and a
       wide write wraps.
     - bring-up code and RTL can disagree
     - Repaired. rtl/registers.toml describes the map once, and rtl/registers.py writes the SystemVerilog
       package, the bench's Python map, the C header and the datasheet's register table from it. BIAS is
       taken only while the oscillator is off, the least window is 64 cycles, and every wider write
       saturates at its field's range.
     - tests/test_registers.py regenerates every file and fails on a difference; the logic bench's registers
       case writes each bad value and checks the read-back, the dac pins and a 64-cycle verdict.
   * - R4-7
     - correction_sign judged each run against the mean of both, and an earlier wrong-sign charge was taken
       out with the mean, not explained.
     - the row's meaning changed
     - A control run with no preset error finds the whole pll's own lock offset, the two runs are preset 50 ps
       either side of it and each run's net charge is judged against its own error. The wrong-sign charge was
       a frequency error of the reference period, taken from a pre-run still settling from the tank's start-up
       kick, and the period is now moved to the filter's preset by the tuning slope (design failure note,
       ten-cycle runs started with a frequency error).
     - Loop bench prints the control run and each run's raw error and charge.
   * - R4-8
     - The logic bench's fitted-set cases and the vnear trips read JSON made on an earlier commit.
     - stale figures
     - The cold starts, retries and relock run in the model bench on the fit of the same run. The logic bench
       runs on the plan alone with vnear trips 0.1 V inside its vmon trips. The committed fits that hold
       TRIM_TABLE carry the hash of the netlists they came from.
     - Model and logic benches. tests/test_model_trim.py fails on a hash mismatch.
   * - R4-9
     - The halved pump-mirror fault could not fail a passing row.
     - a planted fault left uncaught
     - The fault stays out of signoff/aubclk.toml, because phase_margin is missed at ss on the checked model.
     - signoff/pending (fault-cp-mirror-halved).
   * - R4-10
     - Supply pushing is -129 to -159 MHz/V, as large as Kvco, because the bias references follow vdd.
     - a jitter source larger than the limit
     - The tank's next step: a supply-independent bias or a local regulator, with a row of at most 30 MHz/V.
     - Osc bench prints pushing_mhz_per_v. signoff/pending (supply-pushing).
   * - R4-11
     - Class C is not reached as built, and a replica bias loop slower than the envelope squegs.
     - the product's defining technique is missing
     - The tank's next step.
     - Osc bench rows tank_amplitude and tank_saturation. signoff/pending (class-c-core).
   * - R4-12
     - kvco_flatness was taken within 1.1 steps of the hold point, while the loop lives in the whole vmon
       window.
     - the row did not look where bandwidth is set
     - kvco_flatness is now taken over the whole vmon window of every band, with a level halfway in from each
       end (design failure note, Kvco over the vmon window). The limit stays, and the row is missed.
     - Osc bench. signoff/pending (kvco_flatness).
   * - R4-13
     - Start-up gain is 1.07 at ss, so a coil Q 10 % low may not start.
     - oscillator may not start on a real coil
     - The tank's next step, to at least 1.5 at every corner.
     - Osc bench startup_gain_min. signoff/pending (startup-gain).
   * - R4-14
     - The 0.76 kohm varactor gate resistors take about 12 % of the tank's Q.
     - costs noise, start-up and power
     - The tank's next step, 5 to 10 kohm with a longer settle read.
     - Osc bench tank_q_min. signoff/pending (bias-loading).
   * - R4-15
     - div_fmin_ok_ghz and div_fmax_ok_ghz were the ends of the sweep's grid.
     - figures claimed more than was measured
     - The divider bench sweeps out from 4.0 GHz in 2 GHz steps and halves to 125 MHz at the first failure,
       between bounds of 2 and 8 GHz (between 1 and 16 GHz it took 9 to 13 count runs a corner). A side that
       reaches its bound prints the bound and says so.
     - Divider bench, tests/test_measure_divider.py.
   * - R4-16
     - The well junction was an ideal capacitor at its tt value in every corner.
     - a corner not applied
     - The ideal capacitor left the schematic with the layout, but the capacitance extraction carries the
       well overlap as a fixed capacitance. The tank's next step.
     - signoff/pending (well-junction).

Review of the drawn tank and the checked loop figures
-----------------------------------------------------

A fifth review (cases R5-1 to R5-14) read the layout script and its GDS, the capacitance extraction of a
clean-clone CI run, the loop model with its committed fits, the lock-time runs, the benches and the documents.
It re-evaluated the committed fits in Python and took wire resistance, current density and inductance from the
GDS by measure and formula, without new circuit simulation. The figures in the failing cases are the review's.
R5-1 to R5-5, R5-11 and R5-12 belong to the tank's next step. Every case not repaired stands on signoff/pending
under the key named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - With wire resistance, start-up fails in bands that the range needs, not only band 15.
     - oscillator may not start at ss after extraction
     - Not built yet: the layout repairs of R5-2 and R5-3, the start-up step of R5-12, and the start-up gain
       taken on a tank extracted with resistance.
     - signoff/pending (tank-wire-resistance).
   * - R5-2
     - The core's supply enters at the far corner of the cell (about 70 mV lost at 3.4 mA), the replicas tap
       the rails about 200 um away, and there is no decoupling near the core.
     - a bias error and a supply path no bench sees
     - Not built yet: supply pins or a wide pair beside the core, replica rails from the core's source straps,
       at least 20 pF of decoupling within about 20 um.
     - signoff/pending (supply-route).
   * - R5-3
     - The pmos pair's current runs along a 1.2 um met1 strap and one row of 6 via2 at or above the kit's
       average current limit at 90 C.
     - a reliability failure at temperature
     - Not built yet: straps and via arrays sized for the core's current at 125 C, the worst density printed
       by the layout script.
     - signoff/pending (electromigration).
   * - R5-4
     - The coil's leads and the bus pair add about 0.09 to 0.13 nH in series with the coil, while
       tank_range_high has 2.5 % of margin at ss.
     - range_high may fail on silicon
     - Not built yet: the lead and bus inductance in spice/coil.sp and at least 4 % of range margin at ss.
     - signoff/pending (coil-lead-inductance, tank-bus-inductance).
   * - R5-5
     - The replicas sit 100 to 110 um from the core as single narrow fingers with no dummies, and nothing
       runs the start-up gain over mismatch.
     - the bias ratio drifts
     - Not built yet: replicas beside their core pairs with dummies, and a fixed-seed mismatch run.
     - signoff/pending (replica-matching).
   * - R5-6
     - The lock cases take each band at three reference frequencies and the two trips, and miss the worst
       case between them.
     - the rows miss their own worst case
     - Not built yet: evaluation and trim fit over a sweep of every band's whole lock range.
     - signoff/pending (lock-range-sweep).
   * - R5-7
     - No trim code gives 55 deg in band 0 at ss, and the trim table has no fixed point.
     - phase_margin cannot be met by any table
     - Not built yet: the gain spread cured at its source (R5-11), curve codes fixed or iterated.
     - signoff/pending (trim-fixed-point).
   * - R5-8
     - lock_us is the logic's cycle count, 0.79 us under the limit, and cannot fail on a slow loop.
     - a lock-time row blind to the loop
     - Not built yet: acquisition wait back to 128 cycles, lock_us with its parts, a slow-loop case.
     - signoff/pending (lock-time-margin).
   * - R5-9
     - The jitter search never takes the narrowest loops at the low trip.
     - jitter not at the worst case
     - Not built yet: oscillator and bias noise at the narrowest case near each trip.
     - signoff/pending (jitter-low-trip).
   * - R5-10
     - agreement_pct checks trim 8 at the centre lock point only.
     - the rows' extreme cases are never checked on transistors
     - Not built yet: settling and agreement runs at TRIM_TABLE's code at the centre lock point and at the
       pm_min and bw_max cases.
     - signoff/pending (agreement-cases).
   * - R5-11
     - Within a band, pump gain times Kvco spreads 4.7 to 8.8 to 1, more than a second-order filter holds
       at 55 deg.
     - bandwidth_low, bandwidth_high and phase_margin
     - Not built yet: staggered varactor slices for a Kvco flat within 1.27 over the window.
     - signoff/pending (kvco_flatness, bandwidth_low, bandwidth_high, phase_margin).
   * - R5-12
     - Neither class-C route reaches a start-up gain of 1.5 at ss at its steady current.
     - tank_startup margin
     - Not built yet: a start-up step during the start-up wait.
     - signoff/pending (startup-gain).
   * - R5-13
     - CI had no margin for a slower machine. On an 8-core machine about 2 to 2.7 times slower per process,
       a clean-clone CI run ended SIGNOFF FAIL after 79 minutes, with the osc bench (16 bands in one deck of
       11 to 13 minutes of CPU, 30 minutes declared) timed out at every corner, the pump bench at two and the
       model bench at ff.
     - CI refuses good work
     - Each bench declares minutes of at least three times its CPU at its slowest corner in the CI run that
       the README quotes, and every bench prints its CPU as cpu_s. The osc bench's sweep runs as two decks
       of eight bands side by side with the tank-at-rest run, and the two pushing runs side by side (design
       failure note, CI on a slower machine).
     - Two clean-clone CI runs, one as CI runs it and one restricted to four cores, with each bench's CPU
       and the whole run's CPU in the README (CI time).
   * - R5-14
     - Records that are not true: fit stamps, the lock plot's label, the full-loop configuration on the
       schematic tank, the fb2 reset, and three failure notes without fix or pending row.
     - a reader is misled
     - The fb2 domain's reset (Gray counter and reference watchdog) is released through a synchroniser of its
       own, and the R4-4 row says what the RTL holds. The rest is not built yet.
     - signoff/pending (records); the logic bench's reset cases for the fb2 reset.
