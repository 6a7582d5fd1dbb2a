# aubclk

aubclk is a 4.0 GHz integer-N charge-pump PLL in sky130 at 1.8 V. It makes the forwarded clock of a die-to-die link, 3.90 to 4.10 GHz, from a 121.9 to 128.1 MHz package reference with a fixed divide of 32. The oscillator is a complementary cross-coupled LC core whose AC-coupled gates are voltage-biased by four diode-connected replicas, tuned by a 15-element thermometer bank of MIM capacitors and an AC-coupled MOS varactor on vctrl. Every block is a hand-written SPICE subcircuit of kit devices under spice/, and the benches are plain ngspice decks driven by Python command benches under bench/.

```
            +-----+ up/dn +------+ icp  +----+ vctrl +-----------------------+
 ref ---+-->| pfd |------>|  cp  |----->| lf |---+-->| vco: tank, coil, dac  |--+--> outbuf x2 --> clk_out_p/n
        |   +-----+       +------+      +----+   |   +-----------------------+  |
        |      ^ fb         ^ trim, hold, en      +--> vmon --> vlow, vhigh       |
        |      |                                          ^ therm[14:0], dac[3:0]|
        |   fb +-- div_tspc x4 <-- cml2cmos <-- div_cml (/2) <-------------------+
        |      +-- div_tspc --> fb2
        +--------- div_tspc --> ref2
```

## Results

Every figure below comes from the schematic (hand-written SPICE of kit devices with estimated wire loads, no layout is extracted yet), simulated by `signoff sim signoff/aubclk.toml BENCH --corner CORNER` at tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low). `signoff run` in CI repeats the same runs.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low (fmin_ghz) | at most 3.90 GHz | 3.564 | 3.383 | 3.764 | osc |
| range_high (fmax_ghz) | at least 4.10 GHz | 4.416 | 4.229 | 4.622 | osc |
| band_overlap (overlap_pct) | at least 30 % | 216.5 | 184.3 | 247 | osc |
| ref_spur (spur_dbc) | at most -40 dBc | -48.7 | -47.6 | -51.7 | pump |
| duty_cycle (duty_pct, p and n) | 45 to 55 % | 49.9, 50.0 | 49.7, 49.8 | 49.1, 49.1 | buffer |
| duty_cycle_mismatch (30 samples at tt) | 45 to 55 % | 48.98 to 50.93 | | | buffer |
| power (power_mw, whole loop locked) | at most 30 mW | 11.6 | 9.8 | 13.7 | loop |
| lock_typical, lock_corners (phase_error_ps) | at most 50 ps | 26.7 | 45.1 | 12.7 | loop |

Coverage and overlap are taken with vctrl between the vmon trip points, narrowed by an estimated 20 mV comparator offset. The loop bench runs the whole pll on transistors with no behavioural part. It presets band, trim and vctrl to a lock point found by its own short oscillator sweep, sets the divider latches and a tank kick by .ic, and places the reference 0.2 ns ahead of the first feedback edge. The phase error is the largest over the last 32 reference cycles of a 1.4 us closed-loop run. Power at ss and ff is printed but only tt is held to the limit.

The bandwidth, phase margin, lock time, jitter and model agreement rows wait for the z-domain loop model, and the logic and flow rows wait for the SystemVerilog logic. No random jitter figure is given yet. Those rows and every other open item stand on signoff/pending.

The project's own configuration adds rows from the design review:

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| band_reach_below (reach_min_below_steps) | at least 1.1 steps | 1.654 | 1.441 | 1.855 | osc |
| band_reach_above (reach_min_above_steps) | at least 1.1 steps | 1.544 | 1.385 | 1.713 | osc |
| kvco_least (kvco_mhz_per_v) | at least 120 MHz/V | 136.4 | 139.7 | 143.1 | osc |
| kvco_flatness (kvco_ratio), pending | at most 1.27 | 1.37 | 2.06 | 1.19 | osc |
| tank_amplitude (amplitude_max_vpk_diff), pending | at most 1.3 V | 1.69 | 1.53 | 1.81 | osc |
| tank_saturation (sat_margin_v), pending | at least 0 V | -0.25 | -0.27 | -0.19 | osc |
| tank_stress (vmax_pair_v) | at most 1.95 V | 1.82 | 1.70 | 1.94 | osc |
| trim_step (trim_step_max_pct) | at most 6 % | 4.96 | 5.06 | 5.06 | pump |
| divider_low, divider_high | 3.5 to 4.6 GHz divided by 32 | 3.2 to 5.0 | 3.2 to 5.0 | 3.2 to 5.0 | divider |
| ref2_standby (ref2_mhz_en_low) | 62 to 63 MHz | 62.5 | 62.5 | 62.5 | divider |

The tank is voltage-limited rather than current-limited: it draws 3.2 mA at tt (tank_ma) against the 1.8 mA planned, which the power row absorbs. The tuning curves at tt are in doc/plots/tuning_tt.png and the lock transient at tt in doc/plots/lock_tt.png.

## Tools

The project needs `signoff`, its sign-off command, installed on the machine. `signoff run signoff/aubclk.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending, the list of figures and parts that are not met or not built yet, and is not a sign-off.

It also needs ngspice 45, the sky130A PDK under $PDK_ROOT, GNU make and Python 3.11 with the packages in requirements.txt (numpy, scipy, matplotlib, pytest). The loop model will use the control package, which is not installed until that model exists.

## Commands

| Command | What it does |
|---|---|
| `make lock` | Installs the Python packages, runs the whole transistor loop at tt (`signoff sim signoff/aubclk.toml loop --corner tt`, 30 to 40 minutes of CPU), prints the lock result and writes doc/plots/lock_tt.png |
| `make test` | Installs the Python packages and runs the tests of the project's own measurement code |
| `make tuning` | Runs the osc bench at tt and writes doc/plots/tuning_tt.png |
| `make build` | Regenerates the gm/ID tables into build/ and compares them with the committed ones |
| `make signoff` | `signoff run signoff/aubclk.toml`, every bench at every corner |

`.ci/run` installs what it uses, runs `make build` and `make test`, then `signoff run` on each configuration in signoff/, prints signoff/pending and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the parents vco, divider and pll |
| gmid/ | the gm/ID sweep of the kit's nfet_01v8 and pfet_01v8 and its tables (generated by gmid/sweep.py) |
| bench/ | the command benches, their measurements and bench-only behavioural stand-ins (bench/behav/) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failure notes (doc/failures/) and plots |
| tests/ | tests of the measurement code, with cases/ and the planted faults in faults/ |
