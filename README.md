# aubclk

aubclk is a 4.0 GHz integer-N charge-pump PLL in sky130 at 1.8 V. It makes the forwarded clock of a die-to-die link, 3.90 to 4.10 GHz, from a 121.9 to 128.1 MHz package reference with a fixed divide of 32. The oscillator is a complementary cross-coupled LC core whose AC-coupled gates are voltage-biased by four diode-connected replicas, tuned by a 15-element thermometer bank of MIM capacitors and an AC-coupled MOS varactor. Control logic clocked at reference/2 brings the loop up from its registers, and a C routine drives those registers. The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the IP as an integrator uses it: pins, registers, bring-up, every row at every corner, power, area and plots.

```
            +-----+ up/dn +------+ icp  +----+ vctrl +-----------------------+
 ref ---+-->| pfd |------>|  cp  |----->| lf |---+-->| vco: tank, coil, dac  |--+--> outbuf x2 --> clk_out_p/n
        |   +-----+       +------+      +----+   |   +-----------------------+  |
        |      ^ fb         ^ trim, hold, en      +--> vmon  --> vlow, vhigh      |
        |      |                                  +--> vnear --> vnear_low/high   |
        |      |                                          ^ therm[14:0], dac[3:0]|
        |   fb +-- div_tspc x4 <-- cml2cmos <-- div_cml (/2) <-------------------+
        |      +-- div_tspc --> fb2 ---+
        +--------- div_tspc --> ref2 --+--> ctrl (rtl/, sky130hd) <--> registers
```

Every analog block is a hand-written SPICE subcircuit of kit devices under spice/, the tank is drawn by a gdstk script under layout/, and the benches are plain ngspice decks driven by Python command benches under bench/. The logic is SystemVerilog under rtl/, its register map is described once in rtl/registers.toml, and the stock OpenROAD flow routes it (flow/). A sampled z-domain loop model under model/ is fitted to the block benches at each corner, and a cocotb bench under tb/ closes the logic and the C bring-up routine (sw/) around it.

## Results

Worst figure over tt, ss and ff (`.ci/run` of commit a2a19a2, extracted tank and schematic other blocks; model rows from the loop model fitted at each corner; the flow and logic rows from the `.ci/run` of commit 9f2aa5d, which gave the same values for every other row):

| Requirement | Limit | Worst | Status |
|---|---|---|---|
| output range, lowest band's bottom and highest band's top (osc) | 3.90 to 4.10 GHz covered | 3.756 and 4.205 GHz | met |
| band overlap (osc) | at least 30 % of a step | 229.6 % | met |
| loop bandwidth after trim (model) | 2 to 4 MHz | 1.079 to 7.306 MHz | pending |
| phase margin (model) | at least 55 deg | 53.42 deg at ss | pending |
| lock from cold start (model around the RTL) | at most 25 us | 24.21 us | met |
| random jitter, 10 kHz to 62.5 MHz (model, estimate) | at most 1.5 ps | 1.061 ps at ff | met |
| reference spur (pump) | at most -40 dBc | -64.98 dBc | met |
| duty cycle over corners and 30 mismatch samples (buffer) | 45 to 55 % | 48.93 to 50.83 % | met |
| whole-loop power at tt (loop) | at most 30 mW | 12.93 mW | met |
| phase error after settling, every corner (loop) | at most 50 ps | 16.61 ps | met |
| model against transistors (loop) | within 20 % | 5.611 % | met |
| logic bench and reset test | no failure, no unknown output | 0 and 0 | met |
| routed logic: violations, setup and hold slack at slow and fast corners, 5 % derate (flow) | 0, at least 0 ns | 0, 2.728 ns, 0.1006 ns | met |
Only a last line of SIGNOFF PASS is signed off. Every item that is not met stands on signoff/pending, and `signoff run` then ends SIGNOFF OPEN. The oscillator's rows on class C, the flatness of its gain and its supply pushing, and the layout review's cases, are the tank's next step. How each figure is made is in [doc/verification.md](doc/verification.md), the drawn tank in [doc/layout.md](doc/layout.md), the design review in doc/design_review.rst, the crossing runs in doc/crossings.rst and the design failures in doc/failures/.

## Tools

The project needs `signoff`, its sign-off command, installed on the machine. `signoff run signoff/aubclk.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending, the list of figures and parts that are not met or not built yet, and is not a sign-off.

It also needs ngspice 45, the sky130A PDK under $PDK_ROOT, GNU make, Icarus Verilog 13, Verilator 5, Yosys with read_slang and gcc for the logic bench, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME for the flow bench, and Python 3.11 with the packages in requirements.txt (numpy, scipy, matplotlib, pytest, control, cocotb, gdstk), and Magic, netgen and KLayout, which signoff runs on the drawn tank.

## Commands

| Command | What it does |
|---|---|
| `make lock` | Installs the Python packages, runs the loop bench at tt (`signoff sim signoff/aubclk.toml loop --corner tt`, the two-run scheme, 10.5 minutes and 1471 s of ngspice CPU at tt on commit e720d9a, on a machine shared with other bench runs), prints the lock result and writes doc/plots/lock_tt.png from the settling run, also while loop rows are pending |
| `make test` | Installs the Python packages and runs the tests of the project's own measurement, model and logic-bench code |
| `make loop-states` | The loop bench's transistor run at tt from two divider start states (`signoff sim bench/full_loop.toml states --corner tt`), outside CI |
| `make full-loop` | The whole transistor loop for 1.4 us at tt (`signoff sim bench/full_loop.toml loop --corner tt`), outside CI, and its lock plot under build/full_loop/ |
| `make tuning` | Runs the osc bench at tt and writes doc/plots/tuning_tt.png |
| `make noise` | Runs the model bench at tt and writes doc/plots/phase_noise_tt.png |
| `make fits` | Runs the model bench at tt, ss and ff (`make -j2 fits` two at once), copies each corner's fit (loop_params.json, with the sha256 of the netlists it came from) into tests/cases and prints the common trim table, which model/trim.py's TRIM_TABLE must equal; a test fails while it does not |
| `make drift` | Runs the drift bench at one corner (`signoff sim signoff/aubclk.toml drift --corner CORNER`, CORNER=tt by default), which `signoff run` also runs at tt, ss and ff: the band is chosen as the search and the lock verdicts would at -40 C and held at 125 C, and the reverse, at 121.9, 125 and 128.1 MHz, and the row temperature_drift holds the least reach left inside the vmon window (at least 0 steps). At tt it gave 0.802 steps (band 9, 121.9 MHz) in 583 s of ngspice CPU and 5.0 minutes, its two decks side by side (`signoff sim signoff/aubclk.toml drift --corner tt` on commit e720d9a, extracted tank, on a machine shared with other bench runs) |
| `make crossings` | Runs the buffer and divider benches (BENCHES="buffer divider window osc pump" runs every block's bench, JOBS=2 two at once) at the crossing corners, outside CI; results in doc/crossings.rst |
| `make registers` | Writes the register package, tb/regmap.py, sw/aubclk_regs.h and the datasheet's register table from rtl/registers.toml |
| `make flow` | Takes the control logic through the OpenROAD flow into build/flow and times it at the slow and fast corners, as the flow bench does |
| `make sw` | Builds the C bring-up routine into build/sw |
| `make build` | Regenerates the gm/ID tables into build/ and compares them with the committed ones |
| `make layout` | Draws the tank into build/layout/tank.gds, which every sign-off run extracts; the targets that run signoff call it first |
| `make layout-plot` | Writes doc/plots/tank_layout.png from that GDS with KLayout's Python module ($PYTHON_EXE, which defaults to python3) |
| `make signoff` | `signoff run signoff/aubclk.toml`, every bench at every corner |

`.ci/run` installs what it uses, runs `make build`, `make layout` and `make test`, then `signoff run` on each configuration in signoff/ (signoff/aubclk.toml and the tank's signoff/tank.toml), prints signoff/pending and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the parents vco, divider and pll |
| rtl/ | the control logic in SystemVerilog, its register description and generator, and its reference manual rtl/README.md |
| sw/ | the C bring-up routine and the generated register header |
| flow/ | the OpenROAD flow script of the logic, its configuration and constraints |
| tb/ | the cocotb bench of the logic around the loop model, its reset test, the bring-up routine's cases and the logic command bench |
| model/ | the sampled z-domain loop model, its fits, the trim table and the jitter estimate |
| gmid/ | the gm/ID sweep of the kit's nfet_01v8 and pfet_01v8 and its tables (generated by gmid/sweep.py) |
| bench/ | the command benches and their decks, the block runs they share (bench/blocks.py) and the configuration of the whole transistor loop |
| measure/ | the measurements that the benches take from simulated waveforms and sweeps, one module a bench, with the shared edge and trip-point helpers in measure/__init__.py |
| plots/ | the scripts that draw the plots in doc/plots |
| crossings/ | the configuration and script of the crossing runs |
| layout/ | the gdstk script that draws the tank |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, verification notes, tank layout, design review, crossing results, design failure notes (doc/failures/) and plots |
| tests/ | tests of the measurement, model and logic-bench code, with cases/ and the planted faults in faults/ |
