"""Register addresses and fields of the logic, as in rtl/aubclk_ctrl_pkg.sv."""

CTRL = 0x00
BIAS = 0x01
BAND = 0x02
TRIM = 0x03
LOCK = 0x04
STATUS = 0x05
TRIM_TABLE = 0x10

ENABLE = 1 << 0
START = 1 << 1
RELOCK_ON_LOSS = 1 << 2

OVERRIDE_ENABLE = 1 << 4
OVERRIDE_SHIFT = 8

SEARCHING = 1 << 0
SEARCH_FAILED = 1 << 1
LOCKED = 1 << 2
LOSS_OF_LOCK = 1 << 3
COUNT_SHIFT = 4

RESET = {CTRL: 0x0000, BIAS: 0x0008, BAND: 0x0000, TRIM: 0x0808, LOCK: 0x0080, STATUS: 0x0000}
TABLE_RESET = 0x0008

MAPPED = set(RESET) | {TRIM_TABLE + band for band in range(16)}

# sequence lengths in ref2 cycles
ACQUIRE_CYCLES = 176
WINDOW_CYCLES = 128
