# Control logic

The control logic brings the loop up and watches it. It is clocked by ref2 (reference/2, about 62.5 MHz), which runs from the reference alone, and reset by the active-low asynchronous rst_n, whose release is synchronised to ref2. fb2 clocks a free-running 12-bit Gray counter and the reference watchdog, and the fb2 domain's reset release goes through a synchroniser of its own. ref2 samples the counter through two flip-flops without a handshake, so a stopped fb2 reads as a zero count. vlow, vhigh, vnear_low and vnear_high are synchronised the same way.

| Module | Contents |
|---|---|
| aubclk_ctrl | top level, Gray-to-binary conversion, thermometer decode |
| aubclk_ctrl_pkg | register addresses, fields, reset values, ranges and sequence lengths, generated from registers.toml |
| aubclk_sequencer | start-up, band search, release, lock verdict, loss of lock |
| aubclk_regs | register block and read port |
| aubclk_gray_counter | fb2 counter |
| aubclk_watchdog | fb2-domain watchdog of the reference |
| aubclk_sync, aubclk_reset_sync | two-stage synchronisers |

## Ports

| Port | Dir | Description |
|---|---|---|
| ref2 | in | clock, reference/2 |
| rst_n | in | asynchronous reset, active low |
| fb2 | in | feedback/2 |
| vlow, vhigh | in | vmon: vctrl below 0.35 V or above vdd - 0.35 V |
| vnear_low, vnear_high | in | vctrl outside the inner window of vnear, about 0.1 V inside the vmon trips |
| addr[5:0], wdata[15:0], write, read | in | register port, sampled on the rising edge of ref2 |
| rdata[15:0] | out | read data, registered on a read |
| therm[14:0] | out | bank elements, band code n turns on n elements, so a larger code lowers the frequency |
| dac[3:0] | out | replica current code (BIAS) |
| trim[3:0] | out | pump current code |
| vco_en, cp_en, hold | out | oscillator and feedback divider enable, pump enable, vctrl held at vdd/2 |
| lock, loss_of_lock | out | as in STATUS |

vnear_low and vnear_high come from vnear, a second window comparator on vctrl whose trips sit about 0.1 V inside those of vmon. In the cocotb bench they are derived from the model's vctrl, at the vnear trips of a fitted set or 0.1 V inside the vmon trips of the plan's set.

## Registers

The register map is described once, in registers.toml. `make registers` (rtl/registers.py) writes from it the package aubclk_ctrl_pkg.sv, the cocotb bench's map tb/regmap.py, the C header sw/aubclk_regs.h and the register table of the datasheet, and tests/test_registers.py fails when any of them differs from what the description gives. Every register is 16 bits wide. Unmapped addresses ignore writes and read as zero. A written value outside a field's range is held at the nearer end of the range, so a verdict window written as 3 is 64 cycles and one written as 1024 is 1023.

A write of CTRL with enable clear stops the oscillator and the pump at once and holds vctrl. start is taken only when the logic is idle, locked, lost or failed, so a second start during a bring-up is ignored. BIAS is taken only while the oscillator is off (idle or failed), because the replica current moves the tank's amplitude and frequency under a running loop. The band override is taken at start and then skips the search and the neighbour retry. The trim override applies at once, and a trim change while the loop is released restarts the acquisition wait, so lock drops and returns after a new verdict. A new LOCK value is taken when the next window starts.

## Bring-up

After BIAS, TRIM_TABLE and CTRL (enable and start) are written, the oscillator and divider are enabled with vctrl held at vdd/2 and the logic waits 64 cycles. The search then sets one band bit at a time from the MSB, waits 8 cycles and counts fb2 over 192 cycles. A bit is kept when the count is at least 191. After four bits the trim of the chosen band is applied, hold is released and the pump is enabled.

The verdict window opens only after an acquisition wait of 176 cycles following release and every band or trim change. Lock is flagged when none of vlow, vhigh, vnear_low and vnear_high was set during the window and the fb2 count differs from the window by at most 1. Once locked, the loop is watched over back-to-back windows, and loss_of_lock is raised on vlow, vhigh or a difference of 2 counts or more.

| Step | Cycles | At 121.9 MHz |
|---|---|---|
| start-up wait | 64 | 1.05 us |
| search, 4 x (8 + 192) | 800 | 13.13 us |
| acquisition wait | 176 | 2.89 us |
| verdict | 128 | 2.10 us |
| lock flagged, no retry | 1168 | 19.16 us |
| one retry, acquisition and verdict again | 304 | 4.99 us |
| lock flagged, one retry | 1472 | 24.15 us |

The acquisition wait is sized by the slowest settling of the phase error to 50 ps after a band change. Over the cold starts and the retries from both rails on the sets fitted by the model bench at tt, ss and ff (commit fd0069c), the slowest is 2.14 us, on the ss set after a retry from the high rail at 125 MHz (band 1 to 0), against a wait of 2.75 us at 128.1 MHz (model, `python3 -m tb.lock_time tests/cases/loop_params_ss.json build/sim/lock-ss`).

## Verdicts that do not lock

A verdict that does not lock moves the band one step in the direction that vctrl shows at the end of the window: vlow or vnear_low selects the next higher code, vhigh or vnear_high the next lower code, without a new hold. With vctrl inside the inner window the sign of a count difference of 2 or more gives the direction. If neither gives a direction, the verdict is inconclusive and the window restarts at once.

The ends of the bank are judged in closed loop. At band 0 or 15, with no band left in the direction shown, search_failed is set only if vlow or vhigh is set at the end of the window. With only the inner flag set and the count within 1, the loop is locked where it is. Codes never wrap. A dead oscillator gives a zero count, the search ends at band 0 and the verdict there finds vhigh, so it ends in search_failed. After 8 verdicts without lock search_failed is set, and a failed search turns the oscillator and the pump off.

On a loss with relock_on_loss set, the whole bring-up is repeated from the start-up wait. Without it the loop keeps its codes and stays unlocked until the next start.

## Lost reference

Every ref2 flip-flop stops with the reference, so the ref2 domain cannot see its own clock stop. A beat flip-flop toggles on every ref2 edge, and the watchdog in the fb2 domain synchronises it and counts fb2 cycles without a change. After 16 such cycles it asserts missing, which drops the lock output and raises the loss_of_lock output at once. missing is held until the ninth beat heard after the reference returns (the first ends the quiet count, and 8 more are counted), so that the ref2 domain samples it through its synchroniser. The ref2 domain then sets the sticky reference_lost bit of STATUS, sets loss_of_lock if the loop was locked, and either repeats the bring-up (relock_on_loss) or stays unlocked until the next start. The watchdog runs only while fb2 does, so it guards a running oscillator, which is the only state in which lock can be asserted.
