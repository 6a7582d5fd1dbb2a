# div_cml lost its state at the fast corner when hot

At ff with res and cap low, 1.71 V and 125 C, the divider bench divided by 29.2 at 3.2 GHz and gave no more than 3 fb edges from 3.5 to 5.0 GHz (`signoff sim crossings/aubclk.toml divider --corner ff --at temp=125 --at vdd=1.71`). Both outputs of div_cml settled at the same 1.51 V within the first input cycles, so the preset state decayed and the latches stayed at their balanced point. cml2cmos and the div_tspc chain then got no input. Scratch copies of the 4.0 GHz count deck at ff, 1.71 V gave a peak differential output of 0.26 V at 27 C, 0.15 V at 55 C and none at 85, 105 and 125 C, and none at 125 C and 1.89 V either. The regenerative gain of the hold pairs with the low-corner 900 ohm loads fell below one as the devices heated, which is the failure of the first cut in divider-cml-hold-gain.md at a corner that the three sign-off corners do not cover. ss at 125 C, with its high-corner resistors, divided from 3.2 to 5.0 GHz.

In the same scratch decks a tail 25% wider did not restore the state, a hold pair of w=6 did (0.25 V peak), and loads of 1.09 kohm did with the most margin (0.39 V peak at 4.0 GHz). The four loads are now 1.09 kohm (l=5.5), for a swing of about 0.65 V at tt. The divider bench counts by 32 from 3.2 to 5.0 GHz at tt, ss and ff (`signoff sim signoff/aubclk.toml divider --corner tt,ss,ff`) and at every crossing in doc/crossings.rst, and the first fb edge after each preset is where it was at tt (11.57 and 7.567 input cycles).
