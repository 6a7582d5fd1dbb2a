# div_cml loses its state at the fast corner when hot

At ff with res and cap low, 1.71 V and 125 C, the divider bench divides by 29.2 at 3.2 GHz and gives no more than 3 fb edges from 3.5 to 5.0 GHz (`signoff sim crossings/aubclk.toml divider --corner ff --at temp=125 --at vdd=1.71`). Both outputs of div_cml settle at the same 1.51 V within the first input cycles, so the preset state decays and the latches stay at their balanced point. cml2cmos and the div_tspc chain then get no input. Scratch copies of the 4.0 GHz count deck at ff, 1.71 V give a peak differential output of 0.26 V at 27 C, 0.15 V at 55 C and none at 85, 105 and 125 C, and none at 125 C and 1.89 V either. The regenerative gain of the hold pairs with the low-corner load resistors falls below one as the devices heat, which is the failure of the first cut in divider-cml-hold-gain.md at a corner that the three sign-off corners do not cover. ss at 125 C, with its high-corner resistors, divides from 3.2 to 5.0 GHz.

This is not fixed. div_cml needs more hold gain at the fast, hot, low-resistance crossing.
