# Inner window: mismatch takes most of the margin

With the kit's mismatch models switched on, 30 seeds of vmon and vnear together at tt spread the low separation from 54 to 123 mV (sigma 12.9 mV) and the high one from 81 to 116 mV (sigma 10.3 mV), with vnear's mirrors at w=1 l=1 (nfet) and w=2 l=1 (pfet) as in vmon. One seed fell below the 60 mV floor. The mirror of each comparator carried about half of vnear's trip variance.

vnear's mirrors were made four times larger in area at the same W/L (w=2 l=2 and w=4 l=2), which adds no load on vctrl. vnear's own trip sigma fell from 9.8 to 6.8 mV on the low side and from 6.4 to 4.8 mV on the high side. vmon's trips keep a sigma of about 9 mV each, so the separations still spread by 10 to 11 mV sigma. Over 30 seeds the low separation is then 61 to 120 mV at tt, 56 to 116 mV at ss and 66 to 125 mV at ff, and the high separation 82 to 117 mV at tt, 105 to 141 mV at ss and 67 to 100 mV at ff. The ss seeds still cross both ends of the 60 to 140 mV rows. A larger input pair in vnear (w=4 l=1) lowered the spread by a further 1 mV only, with twice the gate area on vctrl, so it was not kept. The remaining spread is vmon's.

These runs are scratch decks of the two schematic cells with MC_MM_SWITCH set and seeds 1 to 30 in the corner's header, not a bench of the project, and the window rows are held at the three corners without mismatch.
