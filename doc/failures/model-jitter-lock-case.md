# Jitter at the widest loop

The model bench took its jitter estimate at one lock case, the band whose lock point at 125 MHz lies nearest vdd/2. At tt that is band 6 at 0.979 V, which has the widest loop (5.69 MHz) and so suppresses the oscillator and its bias network the most. The CI run of commit 877230f printed 0.4193 ps at tt, 0.5066 ps at ss and 0.3508 ps at ff from that case.

The estimate is now made at the lock cases of least and greatest bandwidth and, at 121.9, 125 and 128.1 MHz, at the case nearest each vmon trip, and jitter_ps is the worst of them. The oscillator's own noise (kicks and the frozen .noise, about 280 s of CPU a point at tt) is run at three (band, vctrl) points at most, side by side: the lock cases nearest the low trip, vdd/2 and the high trip, taking the narrowest loop where several bands lock at a trip. Each case takes the point nearest its vctrl, and its own Kvco for the varactor and filter shares, its own loop gain and shaping, and its own pump .noise at its trim and vctrl. The log names the point that each case used.

At tt (model bench, `signoff sim signoff/aubclk.toml model --corner tt --out build/sim/noise-tt2`, extracted tank and schematic blocks) the eight cases give the following estimates, from .noise and the ISF.

| Case | Bandwidth (MHz) | Oscillator point | Bias (fs) | Pump (fs) | Total (ps) |
|---|---|---|---|---|---|
| band 9, 122.84 MHz, 1.449 V, trim 15 (least bandwidth) | 1.055 | band 9, 1.449 V | 869.5 | 175.9 | 0.8910 |
| band 6, 125 MHz, 0.979 V, trim 15 (greatest bandwidth) | 5.693 | band 8, 0.900 V | 186.9 | 390.4 | 0.4392 |
| band 6, 121.9 MHz, 0.495 V, trim 15 | 2.899 | band 5, 0.351 V | 321.1 | 284.5 | 0.4344 |
| band 9, 121.9 MHz, 1.112 V, trim 15 | 3.925 | band 8, 0.900 V | 240.5 | 326.4 | 0.4110 |
| band 4, 125 MHz, 0.594 V, trim 12 | 4.684 | band 5, 0.351 V | 230.0 | 374.6 | 0.4470 |
| band 7, 125 MHz, 1.239 V, trim 15 | 3.146 | band 9, 1.449 V | 320.4 | 287.1 | 0.4351 |
| band 2, 128.1 MHz, 0.639 V, trim 10 | 4.917 | band 8, 0.900 V | 219.4 | 387.9 | 0.4540 |
| band 5, 128.1 MHz, 1.360 V, trim 11 | 1.758 | band 9, 1.449 V | 538.3 | 228.6 | 0.5891 |

The worst case is the narrowest loop at every corner. The bias network's noise on the core gates lies mostly below 1 MHz, behind the two-section gate filters, and a loop of about 1 MHz leaves it in.

| Corner | Worst case | Bandwidth (MHz) | Bias (fs) | jitter_ps | One case before | Run |
|---|---|---|---|---|---|---|
| tt | band 9, 122.84 MHz, 1.449 V, trim 15 | 1.055 | 869.5 | 0.891 | 0.4193 | build/sim/noise-tt2 |
| ss | band 5, 123.05 MHz, 1.377 V, trim 15 | 1.342 | 606.3 | 0.6535 | 0.5066 | build/sim/noise-ss |
| ff | band 14, 122.90 MHz, 1.522 V, trim 15 | 0.895 | 1303 | 1.312 | 0.3508 | build/sim/noise-ff |

These runs take the trim table fitted at each corner and the pump's static current as its loop gain. The jitter row (at most 1.5 ps) is met at every corner, and the stretch goal (at most 1.2 ps) is missed at ff. This is not fixed. A wider least bandwidth, a lower corner of the core gates' filters or a quieter ibias would each reduce the bias network's share.

The model bench took 716 s of ngspice CPU and 9.9 minutes at tt before (build/sim/noise-tt-before) and 1179 s and 9.3 minutes with the three points side by side. At ss it takes 1055 s and 7.7 minutes, at ff 1384 s and 10.5 minutes.
