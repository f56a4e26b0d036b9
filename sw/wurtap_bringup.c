/* wurtap bring-up sequence over a caller's register port */
#include <stddef.h>

#include "wurtap_bringup.h"
#include "wurtap_regs.h"

#define BIT(name) (1u << (name))
#define FIELD(value, shift, width) (((value) >> (shift)) & ((1u << (width)) - 1u))
#define PLACE(value, shift) ((uint32_t)(value) << (shift))

#define CODE_LIMIT 255u
#define COARSE_LIMIT ((1u << WURTAP_RANGE_LOW_WIDTH) - 1u)

/* Reads left to one wait */
struct budget {
    uint32_t left;
};

const char *wurtap_result_name(int result)
{
    switch (result) {
    case WURTAP_OK: return "ok";
    case WURTAP_ERROR_ARGUMENT: return "argument";
    case WURTAP_ERROR_BUS: return "bus";
    case WURTAP_ERROR_READBACK: return "readback";
    case WURTAP_ERROR_RANGE_ORDER: return "range_order";
    case WURTAP_ERROR_RANGE: return "range_error";
    case WURTAP_ERROR_TIMEOUT: return "timeout";
    case WURTAP_ERROR_NO_CLOCK: return "no_clock";
    case WURTAP_ERROR_POLL_LIMIT: return "poll_limit";
    case WURTAP_ERROR_NO_TRANSITION: return "no_transition";
    case WURTAP_ERROR_TRANSITIONS: return "transitions";
    default: return "unknown";
    }
}

static int port_usable(const struct wurtap_port *port)
{
    return port != NULL && port->read != NULL && port->write != NULL;
}

static wurtap_result read_register(const struct wurtap_port *port, uint32_t address, uint32_t *value)
{
    return port->read(port->context, address, value) == 0 ? WURTAP_OK : WURTAP_ERROR_BUS;
}

static wurtap_result write_register(const struct wurtap_port *port, uint32_t address, uint32_t value)
{
    return port->write(port->context, address, value) == 0 ? WURTAP_OK : WURTAP_ERROR_BUS;
}

static wurtap_result counted_read(const struct wurtap_port *port, struct budget *budget, uint32_t address,
                                  uint32_t *value)
{
    if (budget->left == 0) {
        return WURTAP_ERROR_POLL_LIMIT;
    }
    budget->left--;
    return read_register(port, address, value);
}

static wurtap_result write_checked(const struct wurtap_port *port, uint32_t address, uint32_t value)
{
    uint32_t readback = 0;
    wurtap_result result = write_register(port, address, value);
    if (result == WURTAP_OK) {
        result = read_register(port, address, &readback);
    }
    if (result == WURTAP_OK && readback != value) {
        result = WURTAP_ERROR_READBACK;
    }
    return result;
}

/* Wait out the crossings */
static wurtap_result wait_not_busy(const struct wurtap_port *port, struct budget *budget)
{
    uint32_t status = 0;
    for (;;) {
        wurtap_result result = counted_read(port, budget, WURTAP_STATUS_ADDR, &status);
        if (result != WURTAP_OK) {
            return result;
        }
        if (status & BIT(WURTAP_STATUS_NO_CLOCK_BIT)) {
            return WURTAP_ERROR_NO_CLOCK;
        }
        if (!(status & BIT(WURTAP_STATUS_BUSY_BIT))) {
            return WURTAP_OK;
        }
    }
}

wurtap_result wurtap_reset(const struct wurtap_port *port, uint32_t max_reads)
{
    const uint32_t flags = BIT(WURTAP_STATUS_LOCKED_BIT) | BIT(WURTAP_STATUS_LOST_BIT)
                           | BIT(WURTAP_STATUS_RANGE_ERROR_BIT) | BIT(WURTAP_STATUS_BUSY_BIT);
    struct budget budget;
    uint32_t status = 0;
    wurtap_result result;

    if (!port_usable(port)) {
        return WURTAP_ERROR_ARGUMENT;
    }
    budget.left = max_reads;

    /* The errors are cleared before enable falls, since the clock monitor only
     * watches an enabled loop. A strobe clock that is still missing then sets
     * NO_CLOCK again at once and we report it. TIMEOUT is cleared once more
     * after enable falls, in case it expired in between. */
    result = write_register(port, WURTAP_STATUS_ADDR,
                            BIT(WURTAP_STATUS_NO_CLOCK_BIT) | BIT(WURTAP_STATUS_TIMEOUT_BIT));
    if (result == WURTAP_OK) {
        result = write_register(port, WURTAP_CTRL_ADDR, 0u);
    }
    if (result == WURTAP_OK) {
        result = write_register(port, WURTAP_OVERRIDE_ADDR, 0u);
    }
    if (result == WURTAP_OK) {
        result = write_register(port, WURTAP_STATUS_ADDR, BIT(WURTAP_STATUS_TIMEOUT_BIT));
    }

    /* Idle with every flag clear */
    while (result == WURTAP_OK) {
        result = counted_read(port, &budget, WURTAP_STATUS_ADDR, &status);
        if (result != WURTAP_OK) {
            break;
        }
        if (status & BIT(WURTAP_STATUS_NO_CLOCK_BIT)) {
            return WURTAP_ERROR_NO_CLOCK;
        }
        if (!(status & flags)
            && FIELD(status, WURTAP_STATUS_STATE_SHIFT, WURTAP_STATUS_STATE_WIDTH) == WURTAP_STATE_IDLE) {
            return WURTAP_OK;
        }
    }
    return result;
}

wurtap_result wurtap_set_range(const struct wurtap_port *port, uint32_t low, uint32_t high, uint32_t max_reads)
{
    struct budget budget;
    wurtap_result result;

    if (!port_usable(port) || low > COARSE_LIMIT || high > COARSE_LIMIT) {
        return WURTAP_ERROR_ARGUMENT;
    }
    if (low > high) {
        return WURTAP_ERROR_RANGE_ORDER;
    }
    budget.left = max_reads;

    result = write_checked(port, WURTAP_RANGE_ADDR,
                           PLACE(low, WURTAP_RANGE_LOW_SHIFT) | PLACE(high, WURTAP_RANGE_HIGH_SHIFT));
    if (result == WURTAP_OK) {
        result = wait_not_busy(port, &budget);
    }
    return result;
}

wurtap_result wurtap_lock(const struct wurtap_port *port, uint32_t max_reads)
{
    struct budget budget;
    uint32_t status = 0;
    wurtap_result result;

    if (!port_usable(port)) {
        return WURTAP_ERROR_ARGUMENT;
    }
    budget.left = max_reads;

    result = write_register(port, WURTAP_CTRL_ADDR, BIT(WURTAP_CTRL_ENABLE_BIT));

    while (result == WURTAP_OK) {
        result = counted_read(port, &budget, WURTAP_STATUS_ADDR, &status);
        if (result != WURTAP_OK) {
            break;
        }
        if (status & BIT(WURTAP_STATUS_NO_CLOCK_BIT)) {
            return WURTAP_ERROR_NO_CLOCK;
        }
        if (status & BIT(WURTAP_STATUS_RANGE_ERROR_BIT)) {
            return WURTAP_ERROR_RANGE;
        }
        if (status & BIT(WURTAP_STATUS_TIMEOUT_BIT)) {
            return WURTAP_ERROR_TIMEOUT;
        }
        if (status & BIT(WURTAP_STATUS_LOCKED_BIT)) {
            return WURTAP_OK;
        }
    }
    return result;
}

wurtap_result wurtap_read_code(const struct wurtap_port *port, uint32_t *code, uint32_t *state)
{
    uint32_t value = 0;
    wurtap_result result;

    if (!port_usable(port) || code == NULL) {
        return WURTAP_ERROR_ARGUMENT;
    }

    result = read_register(port, WURTAP_CODE_ADDR, &value);
    if (result != WURTAP_OK) {
        return result;
    }
    *code = FIELD(value, WURTAP_CODE_CODE_SHIFT, WURTAP_CODE_CODE_WIDTH);

    if (state != NULL) {
        result = read_register(port, WURTAP_STATUS_ADDR, &value);
        if (result == WURTAP_OK) {
            *state = FIELD(value, WURTAP_STATUS_STATE_SHIFT, WURTAP_STATUS_STATE_WIDTH);
        }
    }
    return result;
}

static wurtap_result wait_done(const struct wurtap_port *port, struct budget *budget, uint32_t done,
                               uint32_t *char_result)
{
    uint32_t status = 0;
    for (;;) {
        wurtap_result result = counted_read(port, budget, WURTAP_STATUS_ADDR, &status);
        if (result == WURTAP_OK && (status & BIT(WURTAP_STATUS_NO_CLOCK_BIT))) {
            result = WURTAP_ERROR_NO_CLOCK;
        }
        if (result == WURTAP_OK) {
            result = counted_read(port, budget, WURTAP_CHAR_RESULT_ADDR, char_result);
        }
        if (result != WURTAP_OK) {
            return result;
        }
        if (FIELD(*char_result, WURTAP_CHAR_RESULT_DONE_BIT, 1) == done) {
            return WURTAP_OK;
        }
    }
}

wurtap_result wurtap_characterize(const struct wurtap_port *port, const struct wurtap_sweep *sweep,
                                  uint32_t max_reads, struct wurtap_characterization *characterization)
{
    struct budget budget;
    uint32_t control, char_result = 0;
    int stale;
    wurtap_result result;

    if (!port_usable(port) || sweep == NULL || characterization == NULL || sweep->first > CODE_LIMIT
        || sweep->last > CODE_LIMIT || sweep->samples > CODE_LIMIT || sweep->slave > 1u) {
        return WURTAP_ERROR_ARGUMENT;
    }
    budget.left = max_reads;
    control = BIT(WURTAP_CTRL_ENABLE_BIT) | PLACE(sweep->slave, WURTAP_CTRL_CHAR_SLAVE_BIT);

    result = write_checked(port, WURTAP_CHAR_CONFIG_ADDR,
                           PLACE(sweep->first, WURTAP_CHAR_CONFIG_FIRST_SHIFT)
                           | PLACE(sweep->last, WURTAP_CHAR_CONFIG_LAST_SHIFT)
                           | PLACE(sweep->samples, WURTAP_CHAR_CONFIG_SAMPLES_SHIFT));
    if (result == WURTAP_OK) {
        result = read_register(port, WURTAP_CHAR_RESULT_ADDR, &char_result);
    }
    stale = FIELD(char_result, WURTAP_CHAR_RESULT_DONE_BIT, 1) != 0;

    /* char_slave goes in one write ahead of characterize, since the loop takes it
     * when the sweep starts and we do not want the sweep's kind to rest on the
     * relative delay of two synchronisers. The wait for the CHAR_CONFIG handshake
     * outlasts the char_slave crossing. */
    if (result == WURTAP_OK) {
        result = write_register(port, WURTAP_CTRL_ADDR, control);
    }
    if (result == WURTAP_OK) {
        result = wait_not_busy(port, &budget);
    }
    if (result == WURTAP_OK) {
        result = write_register(port, WURTAP_CTRL_ADDR, control | BIT(WURTAP_CTRL_CHARACTERIZE_BIT));
    }

    /* DONE of an earlier sweep holds until this one starts */
    if (result == WURTAP_OK && stale) {
        result = wait_done(port, &budget, 0u, &char_result);
    }
    if (result == WURTAP_OK) {
        result = wait_done(port, &budget, 1u, &char_result);
    }

    /* An unfinished sweep is closed too, so the loop is not left open */
    if (result != WURTAP_OK) {
        (void)write_register(port, WURTAP_CTRL_ADDR, BIT(WURTAP_CTRL_ENABLE_BIT));
        return result;
    }

    characterization->lock_code = FIELD(char_result, WURTAP_CHAR_RESULT_LOCK_CODE_SHIFT,
                                        WURTAP_CHAR_RESULT_LOCK_CODE_WIDTH);
    characterization->width = FIELD(char_result, WURTAP_CHAR_RESULT_WIDTH_SHIFT, WURTAP_CHAR_RESULT_WIDTH_WIDTH);
    characterization->transitions = FIELD(char_result, WURTAP_CHAR_RESULT_TRANSITIONS_SHIFT,
                                          WURTAP_CHAR_RESULT_TRANSITIONS_WIDTH);

    /* Close the sweep, and the loop searches again from n = 0 */
    result = write_register(port, WURTAP_CTRL_ADDR, BIT(WURTAP_CTRL_ENABLE_BIT));
    if (result != WURTAP_OK) {
        return result;
    }
    if (characterization->transitions == 0) {
        return WURTAP_ERROR_NO_TRANSITION;
    }
    if (characterization->transitions > 1) {
        return WURTAP_ERROR_TRANSITIONS;
    }
    return WURTAP_OK;
}
