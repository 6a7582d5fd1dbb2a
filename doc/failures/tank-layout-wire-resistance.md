# Wire resistance of the first drawn tank

## Symptom
The first drawn tank passed DRC and LVS and met its range on the capacitance extraction that the sign-off simulates. A review run of Magic's resistance extraction of the same layout (scratch, `parasitics = "rc"`) found no start-up in any band: +2.12 mS of net tank conductance at band 0, tt, against -2.01 mS without wire resistance.

## Cause
The layout had been drawn for connectivity and capacitance. Each core gate was fed from one end of a li bar (about 180 ohm from its coupling capacitor), each finger contacted from one end; the core's supplies ran through one via and a 0.4 um line each (32 to 34 ohm); the fixed capacitors returned through one via2 (15.7 ohm); the varactor gates through single cuts and a bar fed from one end (149 ohm).

## Fix
Gate bars at both ends of every finger of the core, varactors and bank switches, each doubled in met2; a 3 um vss rail on the centre line joined to the nmos sources and to its riser; 3 um supply lines, tracks and risers with via arrays; a met3 strap for the fixed capacitors; via pairs on the bank's paths. Band 0 now starts with wire resistance (-0.83 mS at tt, -0.60 mS at ss), but band 15 still does not (+0.06 and +0.59 mS), because the tank's start-up margin without wire resistance is small at ss. That stays open on signoff/pending as tank-wire-resistance, with the design review's case LR-10.
