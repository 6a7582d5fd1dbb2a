#ifndef AUBCLK_BRINGUP_H
#define AUBCLK_BRINGUP_H

#include <stdbool.h>
#include <stdint.h>

#include "aubclk_regs.h"

enum aubclk_result {
    AUBCLK_OK = 0,
    AUBCLK_ERROR_ARGUMENT = 1,
    AUBCLK_ERROR_BUS = 2,
    AUBCLK_ERROR_READBACK = 3,
    AUBCLK_ERROR_SEARCH_FAILED = 4,
    AUBCLK_ERROR_REFERENCE_LOST = 5,
    AUBCLK_ERROR_LOSS_OF_LOCK = 6,
    AUBCLK_ERROR_POLL_BOUND = 7,
};

/* each callback returns 0 once its access is done, anything else when the access failed */
struct aubclk_io {
    int (*read)(void *context, unsigned address, uint16_t *value);
    int (*write)(void *context, unsigned address, uint16_t value);
    void *context;
};

struct aubclk_lock {
    unsigned band;
    unsigned trim;
    unsigned count;
    unsigned polls;
};

/* bias is the BIAS code to write: 8, the code at which every datasheet figure holds, as a lower code can leave
   the oscillator dead at the slow corner.
   lock->polls is set on every return but an argument error, and an error leaves the logic as it
   stands, so a search that reaches the poll bound keeps running */
int aubclk_bring_up(const struct aubclk_io *io, unsigned bias, const unsigned table[AUBCLK_TRIM_TABLE_COUNT],
                    bool relock_on_loss, unsigned poll_bound, struct aubclk_lock *lock);

/* a clear locked bit without a sticky bit reads as loss of lock */
int aubclk_check_lock(const struct aubclk_io *io);

const char *aubclk_error_name(int code);

#endif
