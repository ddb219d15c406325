#ifndef WIMQUAD_BRINGUP_H
#define WIMQUAD_BRINGUP_H

#include <stdint.h>

/* Every callback returns 0 on success. write32 returns nonzero when the write is
   refused (pslverr), read32 and wait_ref when the bus or the platform fails. */
struct wq_bus {
    void *context;
    int (*read32)(void *context, uint32_t address, uint32_t *data);
    int (*write32)(void *context, uint32_t address, uint32_t data);
    int (*wait_ref)(void *context, uint32_t cycles);
};

enum wq_result {
    WQ_OK = 0,
    WQ_ERR_RATE = 1,
    WQ_ERR_BUS_READ = 2,
    WQ_ERR_BUS_WRITE = 3,
    WQ_ERR_WAIT = 4,
    WQ_ERR_RESET_TIMEOUT = 5,
    WQ_ERR_BAND_TIMEOUT = 6,
    WQ_ERR_LOCK_TIMEOUT = 7,
    WQ_ERR_TRIM_TIMEOUT = 8,
    WQ_ERR_FAILED = 9,
    WQ_ERR_LOCK_LOST = 10
};

enum wq_step {
    WQ_STEP_NONE = 0,
    WQ_STEP_RESET = 1,
    WQ_STEP_BAND = 2,
    WQ_STEP_LOCK = 3,
    WQ_STEP_TRIM = 4
};

struct wq_report {
    uint32_t step;
    uint32_t polls;
    uint32_t status;
    uint32_t state;
    uint32_t cause;
    uint32_t ending;
    uint32_t band;
    int32_t codes[4];
    uint32_t address;
};

/* polls and reference cycles between them */
#define WQ_RESET_POLLS  8u
#define WQ_RESET_INTERVAL   1u
#define WQ_BAND_POLLS   1000u
#define WQ_BAND_INTERVAL    100u
#define WQ_LOCK_POLLS   400u
#define WQ_LOCK_INTERVAL    100u
#define WQ_TRIM_POLLS   5000u
#define WQ_TRIM_INTERVAL    10000u

extern const uint32_t wq_reset_polls, wq_reset_interval;
extern const uint32_t wq_band_polls, wq_band_interval;
extern const uint32_t wq_lock_polls, wq_lock_interval;
extern const uint32_t wq_trim_polls, wq_trim_interval;

int wq_rate_valid(uint32_t rate);
int wq_reset(const struct wq_bus *bus, struct wq_report *report);
int wq_band_search(const struct wq_bus *bus, uint32_t rate, struct wq_report *report);
int wq_lock_wait(const struct wq_bus *bus, struct wq_report *report);
int wq_trim(const struct wq_bus *bus, uint32_t rate, struct wq_report *report);
int wq_bringup(const struct wq_bus *bus, uint32_t rate, struct wq_report *report);

const char *wq_result_name(int result);
const char *wq_cause_name(uint32_t cause);

#endif
