# Model against the settling run at ss

The loop bench compares the centre settling run's response to its 0.2 ns start with the model's response to the same start (agreement_pct). At a62e44b the CI run gave 14.07 % at tt, 20.53 % at ss and 11.20 % at ff against the specification's 20 %. The largest difference sat 20 to 24 reference cycles after the start at every corner (42.6 ps at ss), after the first crossing of the error, where the model undershot to -30 ps and the circuit stayed near +10 ps.

Three causes were found by replaying the model on the settling runs and block runs of that CI run.

| Cause | Effect on the model at ss |
|---|---|
| The model's band curve was a spline through the four tuning levels, while the stand-in tunes by the cubic through the same levels. Between the two middle levels (0.59 and 1.15 V) they part by 1.04 MHz at ss, 0.49 MHz at ff and 0.04 MHz at tt. | The model started 1.04 MHz off frequency at the preset vctrl, which the integral path had to unwind as an undershoot of about 9 ps. |
| The pfd and pump lock with fb lagging by 17, 20 and 9 ps at tt, ss and ff, while the model's static mismatch and overlap give -0.2 to 1.4 ps. | The whole tail of the model sat about 20 ps below the circuit at ss. |
| The pump's net charge a period is not the static current times the pulse width. Near the lock offset it grows by 550 to 740 uA a second of error against 354 to 525 uA static, and by about the static current beyond 100 ps (ss). | The model approached the lock offset more slowly than the circuit. |

The pump curve comes from switching transients in the pump, not from the DC currents, so it cannot be taken from the static pump run. The loop bench now measures it as a block run at the centre lock point: thirteen copies of the pfd and pump, each fed by the settling run's reference and feedback buffers and loads, with the reference leading by -250 to 260 ps, each driving its own filter, vmon, vnear and varactor plate preset at the lock point. A 0 V source between pump and filter gives the charge of the second period. The model's step response takes this curve in place of the pump currents and mismatch, and its band curves are the stand-in's own polynomials sampled at 49 points.

With both changes the loop bench gives agreement_pct of 4.602 % at tt, 5.257 % at ss and 2.789 % at ff (schematic, `signoff sim` of the loop bench at ss and ff and of its settling runs alone at tt, with the netlists of a62e44b). The settling runs and every other figure of them are unchanged. The pump curves put the lock offset at 16.6, 19.7 and 8.6 ps, against 16.97, 20.49 and 8.77 ps in the settling runs' last 32 cycles. The largest remaining difference at ss, 11 ps at the ninth cycle, is in the last approach to the lock offset, which the circuit makes faster than the model. The curve's block run adds about 400 to 470 s of ngspice CPU a corner, beside the settling runs. The curve later went from thirteen copies to ten, with the reference leading by -40 to 260 ps, because the model's step response meets the curve only between about -10 and 170 ps of pfd error. Replayed on the curves of the CI run of commit a36c9e5 without the three outer copies, the model gave the same agreement_pct, and the ten-copy deck itself moved agreement_pct from 4.291 to 4.321 % at tt, 6.346 to 6.354 % at ss and 3.53 to 3.358 % at ff (`signoff sim signoff/aubclk.toml loop`, schematic, netlists of commit e882bdd), inside the 0.2 points that a 5 ps step in place of 10 ps moves it at tt.

The changes were weighed one at a time on the settling runs and block runs of the a62e44b CI run (agreement_pct at tt, ss and ff):

| Model | tt | ss | ff |
|---|---|---|---|
| spline through the four levels, static currents and mismatch (a62e44b) | 14.07 | 20.53 | 11.20 |
| stand-in polynomials, static currents and mismatch | 14.58 | 16.85 | 10.06 |
| stand-in polynomials, static currents, a fixed shift of the error by the pump bench's lock offset interpolated to the lock point | 9.90 | 10.41 | 6.59 |
| stand-in polynomials, pump curve with vctrl held by a source | | 5.82 | |
| spline through the four levels, pump curve with vctrl held by a source | | 8.83 | |
| stand-in polynomials, pump curve with the filter and vctrl loads (kept) | 4.60 | 5.26 | 2.79 |

With the two-stage dump buffer, the isolated-well tank and its vctrl filter, the loop bench gives agreement_pct of 4.291 % at tt, 6.346 % at ss and 3.53 % at ff (`.ci/run` of commit a36c9e5, schematic).
