# Tank range after extraction

## Symptom
With the gate wiring mended, the extracted tank's band 0 at vctrl = vdd - 0.35 V ran at 3.903 GHz at ss (bench tank_osc, scratch run), against 4.181 GHz on the schematic and the 4.10 GHz of tank_range_high.

## Cause
The extraction adds about 200 fF of wiring to each tank node (199 fF on outp, 199 fF on outn), some 15 % of the node's capacitance at the top of the range. About 68 fF of it goes to vss, 27 fF to vdd and 28 fF across the varactor coupling capacitor. Magic also counts the overlap of met4 and met3 across every MIM plate as wiring between the two plates: 27.7 fF on a 17.5 um plate, the same on the kit's own generated cap_mim_m3_1 cell, so each bank unit gains about 3.7 fF and each fixed capacitor about 28 fF.

## Fix
The buses were first trimmed to a strip over the bank's plates with a tongue over each larger plate, which took outp's capacitance to vss from 83 to 68 fF. The rest is the wiring that a drawn tank has, so the fixed capacitors xcfp and xcfn, which set band 0, went from 17.5 to 14 um. tank_osc on the extracted tank then gives 4.402, 4.248 and 4.564 GHz at tt, ss and ff (scratch runs of `signoff sim signoff/tank.toml tank_osc`), against 4.376, 4.181 and 4.590 GHz on the old schematic. The finished layout, after its review, gives 4.364, 4.205 and 4.534 GHz in the `.ci/run` of 877230f, against 4.798, 4.595 and 5.021 GHz for its own schematic (`signoff sim signoff/tank.toml tank_osc --schematic`).
