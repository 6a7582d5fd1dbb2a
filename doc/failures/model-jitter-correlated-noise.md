# Correlated noise summed as independent

The jitter estimate took the oscillator's noise current into outp and into outn at each state of the cycle from two .noise analyses and added them in power after weighting each by its ISF. The core gates' bias noise was likewise taken gate by gate and added in power. Both are driven in part by the same devices. The tail and supply devices feed both outputs, gn1 and gn2 share the filter node fn, gp1 and gp2 share fp, and fn, fp and the varactor gates' bias vr all follow ibias through its mirrors.

The frozen-bias deck now holds two current-controlled sources on the output probes whose gains are set at each state to isf_p and isf_n, so that one analysis gives the density of isf_p i_p + isf_n i_n. The slow (flicker) part of that sum keeps the sign that the correlation of i_p and i_n gives, which the analyses of i_p and i_n alone supply. The bias deck sums the core gates through noiseless controlled sources weighted by their sensitivities, and a third sum adds the varactor gates' mean at the point's Kvco/f0. From these three densities the bias share follows at each lock case's own Kvco with the correlation kept.

The effect at the worst case at tt (band 9, 122.84 MHz, 1.449 V, model bench, extracted tank), starting from both sums apart, is shown below. Figures are estimates from .noise and the ISF, and the bench log prints the figure with each sum apart on every run.

| Summation | Oscillator (fs) | Bias (fs) | jitter_ps | Run |
|---|---|---|---|---|
| both apart | 88.17 | 460.6 | 0.5014 | build/sim/noise-tt2, log |
| outp and outn as one sum | 79.87 | 460.6 | 0.5000 | build/sim/noise-tt2, log |
| core gates as one sum as well | 79.87 | 831.8 | 0.8543 | build/sim/noise-tt |
| varactor gates with their correlation to the core gates | 79.87 | 869.5 | 0.8910 | build/sim/noise-tt2 |

The common noise of the outputs enters them through nearly opposite ISFs and cancels, so one sum lowers the oscillator's flicker upconversion from 3.9e-19 to 3.2e-21 per Hz at band 9, 1.449 V, while its white diffusion rises by 6 %. The core gates' noise is close to fully correlated below 1 MHz. A change of ibias moves fn and fp in opposite directions, and the nmos and pmos gates, whose sensitivities have opposite signs, turn both into the same frequency change. The core gates' share therefore grows by a factor of 1.8 rather than the 1.4 of two equal gates.
