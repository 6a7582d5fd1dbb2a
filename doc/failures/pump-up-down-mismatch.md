# Pump up and down currents apart at the window edges

The first pump drew 413 uA up and 499 uA down at vctrl = 0.9 V at tt, because the down diode and its sink had different finger widths and every mirror ran at l = 0.5. Matched fingers, l = 1 and an up diode leg 2.5% wider brought the mismatch at vdd/2 within 2%, but only there. In a DC run at ss with static switches and trim code 8, down exceeded up by 6.2% at 0.35 V and fell 7.8% below it at 1.45 V. At the top of the window the up source left saturation, and near both rails the dump buffer lost its gain.

The up source is now servoed to the down sink. A replica of one eighth (up source, both output switches held on, down sink) carries the down current, and a complementary amplifier compares the replica's middle node with vctrl and corrects the up diode's current, so the up source delivers the down current at the vctrl it actually sees. Three attempts failed on the way:

- With a single-pair amplifier of 11 uA tails, the amplifier's output could not pull the up gate below about 0.65 V at the top of the window, and the replica sat 58 mV under vctrl at 1.45 V.
- lvt up sources moved the gate up to about 1.1 V, where the pfet half of the amplifier could not reach it at the bottom of the window (-5% at 0.3 V at ss).
- lvt steering switches of 24 um at l = 0.35 cut the switch drop, but their channel charge (about 60 fC at high vctrl) made the net charge a cycle swing by 20 fC across the window. The first pfet_01v8 switches of 24 um at l = 0.15 did little better (-5 fC at 0.35 V, +5 fC at 0.9 V and -16 fC at 1.45 V at tt with the inputs in phase).

The netlist has lvt up steering switches of 12 um at l = 0.35 (and a replica switch of 1.5 um), widens the up source to 640 um at l = 0.5 so that it stays near saturation behind the larger switch drop, and gives the servo amplifier 45 uA tails with lvt loads. The dump buffer has lvt loads on its nfet pair and an lvt pfet pair. The pump bench prints the mismatch over every trim code at 0.35 V, vdd/2 and vdd - 0.35 V (mismatch_low_pct, mismatch_mid_pct, mismatch_high_pct and pump_mismatch_pct).
