# Disabled pump still moves vctrl

The first transistor sweep of the loop bench at tt (band 8, vctrl preset to 1.1 V, cp_en low, hold low, reference running) failed its own check: vctrl fell by about 80 mV within 4 ns and then wandered by 20 mV. The same run with a behavioural pump stayed within 20 mV of the preset. With cp_en low the pump turns its current sources off but the PFD still drives the steering switches, so every up or dn pulse shares the charge of the floating source node with vctrl. In the band search hold is high and the divider holds vctrl, which hides this. The free-running sweeps and the pre-run now keep the reference edge later than the first feedback edge, so only one dn pulse occurs, and frequency is fitted against the vctrl measured in the window rather than against the preset. At ss that single dn pulse still moved vctrl from 0.855 V to about 0.775 V, which the fit absorbs.
