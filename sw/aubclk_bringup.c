#include "aubclk_bringup.h"

#include <stddef.h>

#define STICKY (AUBCLK_STATUS_LOSS_OF_LOCK | AUBCLK_STATUS_REFERENCE_LOST)

static bool io_complete(const struct aubclk_io *io)
{
    return io != NULL && io->read != NULL && io->write != NULL;
}

static int write_register(const struct aubclk_io *io, unsigned address, uint16_t value)
{
    return io->write(io->context, address, value) == 0 ? AUBCLK_OK : AUBCLK_ERROR_BUS;
}

static int read_register(const struct aubclk_io *io, unsigned address, uint16_t *value)
{
    *value = 0;
    return io->read(io->context, address, value) == 0 ? AUBCLK_OK : AUBCLK_ERROR_BUS;
}

static int write_field(const struct aubclk_io *io, unsigned address, unsigned shift, unsigned mask, unsigned code)
{
    uint16_t found;
    int error = write_register(io, address, (uint16_t)(code << shift));
    if (error != AUBCLK_OK)
        return error;
    error = read_register(io, address, &found);
    if (error != AUBCLK_OK)
        return error;
    return ((found & mask) >> shift) == code ? AUBCLK_OK : AUBCLK_ERROR_READBACK;
}

static int status_error(uint16_t status)
{
    if (status & AUBCLK_STATUS_REFERENCE_LOST)
        return AUBCLK_ERROR_REFERENCE_LOST;
    if (status & AUBCLK_STATUS_LOSS_OF_LOCK)
        return AUBCLK_ERROR_LOSS_OF_LOCK;
    if (status & AUBCLK_STATUS_SEARCH_FAILED)
        return AUBCLK_ERROR_SEARCH_FAILED;
    return AUBCLK_OK;
}

static int read_results(const struct aubclk_io *io, struct aubclk_lock *lock)
{
    uint16_t band, trim, count;
    int error = read_register(io, AUBCLK_BAND, &band);
    if (error == AUBCLK_OK)
        error = read_register(io, AUBCLK_TRIM, &trim);
    if (error == AUBCLK_OK)
        error = read_register(io, AUBCLK_COUNT, &count);
    if (error != AUBCLK_OK)
        return error;
    lock->band = (band & AUBCLK_BAND_BAND_MASK) >> AUBCLK_BAND_BAND_SHIFT;
    lock->trim = (trim & AUBCLK_TRIM_TRIM_MASK) >> AUBCLK_TRIM_TRIM_SHIFT;
    lock->count = (count & AUBCLK_COUNT_COUNT_MASK) >> AUBCLK_COUNT_COUNT_SHIFT;
    return AUBCLK_OK;
}

int aubclk_bring_up(const struct aubclk_io *io, unsigned bias, const unsigned table[AUBCLK_TRIM_TABLE_COUNT],
                    bool relock_on_loss, unsigned poll_bound, struct aubclk_lock *lock)
{
    int error;

    /* arguments, before any access */
    if (!io_complete(io) || table == NULL || lock == NULL || poll_bound == 0 || bias > AUBCLK_BIAS_DAC_MAX)
        return AUBCLK_ERROR_ARGUMENT;
    for (unsigned band = 0; band < AUBCLK_TRIM_TABLE_COUNT; band++)
        if (table[band] > AUBCLK_TRIM_TABLE_CODE_MAX)
            return AUBCLK_ERROR_ARGUMENT;
    *lock = (struct aubclk_lock){0};

    /* BIAS is taken only with the oscillator stopped, which this write ensures */
    error = write_register(io, AUBCLK_CTRL, 0);
    if (error == AUBCLK_OK)
        error = write_field(io, AUBCLK_BIAS, AUBCLK_BIAS_DAC_SHIFT, AUBCLK_BIAS_DAC_MASK, bias);
    if (error != AUBCLK_OK)
        return error;

    /* trim table */
    for (unsigned band = 0; band < AUBCLK_TRIM_TABLE_COUNT; band++) {
        error = write_field(io, AUBCLK_TRIM_TABLE + band, AUBCLK_TRIM_TABLE_CODE_SHIFT, AUBCLK_TRIM_TABLE_CODE_MASK,
                            table[band]);
        if (error != AUBCLK_OK)
            return error;
    }

    /* clear and start */
    error = write_register(io, AUBCLK_STATUS, STICKY);
    if (error != AUBCLK_OK)
        return error;
    uint16_t ctrl = AUBCLK_CTRL_ENABLE | AUBCLK_CTRL_START | (relock_on_loss ? AUBCLK_CTRL_RELOCK_ON_LOSS : 0u);
    error = write_register(io, AUBCLK_CTRL, ctrl);
    if (error != AUBCLK_OK)
        return error;

    /* poll */
    while (lock->polls < poll_bound) {
        uint16_t status;
        lock->polls++;
        error = read_register(io, AUBCLK_STATUS, &status);
        if (error == AUBCLK_OK)
            error = status_error(status);
        if (error != AUBCLK_OK)
            return error;
        if (status & AUBCLK_STATUS_LOCKED)
            return read_results(io, lock);
    }
    return AUBCLK_ERROR_POLL_BOUND;
}

int aubclk_check_lock(const struct aubclk_io *io)
{
    uint16_t status;

    if (!io_complete(io))
        return AUBCLK_ERROR_ARGUMENT;
    int error = read_register(io, AUBCLK_STATUS, &status);
    if (error == AUBCLK_OK)
        error = status_error(status);
    if (error == AUBCLK_ERROR_SEARCH_FAILED || (error == AUBCLK_OK && !(status & AUBCLK_STATUS_LOCKED)))
        return AUBCLK_ERROR_LOSS_OF_LOCK;
    return error;
}

const char *aubclk_error_name(int code)
{
    switch (code) {
    case AUBCLK_OK:
        return "ok";
    case AUBCLK_ERROR_ARGUMENT:
        return "bad argument";
    case AUBCLK_ERROR_BUS:
        return "bus access failed";
    case AUBCLK_ERROR_READBACK:
        return "read-back mismatch";
    case AUBCLK_ERROR_SEARCH_FAILED:
        return "band search failed";
    case AUBCLK_ERROR_REFERENCE_LOST:
        return "reference lost";
    case AUBCLK_ERROR_LOSS_OF_LOCK:
        return "loss of lock";
    case AUBCLK_ERROR_POLL_BOUND:
        return "poll bound reached";
    default:
        return "unknown error";
    }
}
