/* wurtap bring-up calls */
#ifndef WURTAP_BRINGUP_H
#define WURTAP_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register access supplied by the caller. Each callback returns 0 on success
 * and anything else for a failed transfer (pslverr, no bus). */
typedef int (*wurtap_read_function)(void *context, uint32_t address, uint32_t *value);
typedef int (*wurtap_write_function)(void *context, uint32_t address, uint32_t value);

struct wurtap_port {
    wurtap_read_function read;
    wurtap_write_function write;
    void *context;
};

typedef enum wurtap_result {
    WURTAP_OK = 0,
    WURTAP_ERROR_ARGUMENT,
    WURTAP_ERROR_BUS,
    WURTAP_ERROR_READBACK,
    WURTAP_ERROR_RANGE_ORDER,
    WURTAP_ERROR_RANGE,
    WURTAP_ERROR_TIMEOUT,
    WURTAP_ERROR_NO_CLOCK,
    WURTAP_ERROR_POLL_LIMIT,
    WURTAP_ERROR_NO_TRANSITION,
    WURTAP_ERROR_TRANSITIONS
} wurtap_result;

struct wurtap_sweep {
    uint32_t first;
    uint32_t last;
    uint32_t samples;
    uint32_t slave;
};

struct wurtap_characterization {
    uint32_t lock_code;
    uint32_t width;
    uint32_t transitions;
};

/* Short name of a result, "unknown" for a value outside the enum */
const char *wurtap_result_name(int result);

/* Every wait below reads a register at most max_reads times. Lock expects a
 * reset first, since a range error or a lock flag left from an earlier run
 * would answer at once. A slave sweep holds the master at its code of the
 * moment, so it follows a lock. After an earlier sweep, characterization
 * waits to see DONE low before it waits for DONE, so a sweep must last
 * longer than two register reads. */
wurtap_result wurtap_reset(const struct wurtap_port *port, uint32_t max_reads);
wurtap_result wurtap_set_range(const struct wurtap_port *port, uint32_t low, uint32_t high, uint32_t max_reads);
wurtap_result wurtap_lock(const struct wurtap_port *port, uint32_t max_reads);
wurtap_result wurtap_read_code(const struct wurtap_port *port, uint32_t *code, uint32_t *state);
wurtap_result wurtap_characterize(const struct wurtap_port *port, const struct wurtap_sweep *sweep,
                                  uint32_t max_reads, struct wurtap_characterization *result);

#ifdef __cplusplus
}
#endif

#endif
