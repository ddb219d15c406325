#include <stddef.h>
#include <string.h>

#include "bringup.h"
#include "wimquad_regs.h"

const uint32_t wq_reset_polls = WQ_RESET_POLLS, wq_reset_interval = WQ_RESET_INTERVAL;
const uint32_t wq_band_polls = WQ_BAND_POLLS, wq_band_interval = WQ_BAND_INTERVAL;
const uint32_t wq_lock_polls = WQ_LOCK_POLLS, wq_lock_interval = WQ_LOCK_INTERVAL;
const uint32_t wq_trim_polls = WQ_TRIM_POLLS, wq_trim_interval = WQ_TRIM_INTERVAL;

static const uint32_t trim_address[4] = {WQ_ADDR_TRIM0, WQ_ADDR_TRIM1, WQ_ADDR_TRIM2, WQ_ADDR_TRIM3};

int wq_rate_valid(uint32_t rate)
{
    return rate == 24u || rate == 28u || rate == 32u;
}

static void begin(struct wq_report *report, uint32_t step)
{
    report->step = step;
    report->polls = 0;
    report->address = 0;
}

static int reg_read(const struct wq_bus *bus, uint32_t address, uint32_t *data, struct wq_report *report)
{
    if (bus->read32(bus->context, address, data) != 0) {
        report->address = address;
        return WQ_ERR_BUS_READ;
    }
    return WQ_OK;
}

static int reg_write(const struct wq_bus *bus, uint32_t address, uint32_t data, struct wq_report *report)
{
    if (bus->write32(bus->context, address, data) != 0) {
        report->address = address;
        return WQ_ERR_BUS_WRITE;
    }
    return WQ_OK;
}

static int read_status(const struct wq_bus *bus, struct wq_report *report)
{
    uint32_t word;
    int result = reg_read(bus, WQ_ADDR_STATUS, &word, report);

    if (result != WQ_OK)
        return result;
    report->status = word;
    report->state = WQ_FIELD(word, STATUS_STATE);
    report->cause = WQ_FIELD(word, STATUS_FAIL_CAUSE);
    report->ending = WQ_FIELD(word, STATUS_TRIM_ENDING);
    return WQ_OK;
}

/* STATUS is read once a poll, after the wait; done() ends the poll with a result */
typedef int (*wq_check)(const struct wq_report *report);

static int poll(const struct wq_bus *bus, uint32_t polls, uint32_t wait, wq_check done, int timeout,
                struct wq_report *report)
{
    while (report->polls < polls) {
        int result;

        if (bus->wait_ref(bus->context, wait) != 0)
            return WQ_ERR_WAIT;
        report->polls++;
        result = read_status(bus, report);
        if (result != WQ_OK)
            return result;
        result = done(report);
        if (result >= 0)
            return result;
    }
    return timeout;
}

static int idle(const struct wq_report *report)
{
    return report->state == WQ_STATE_IDLE ? WQ_OK : -1;
}

static int band_chosen(const struct wq_report *report)
{
    if (report->state == WQ_STATE_FAIL)
        return WQ_ERR_FAILED;
    return WQ_FIELD(report->status, STATUS_BAND_DONE) ? WQ_OK : -1;
}

static int locked(const struct wq_report *report)
{
    if (report->state == WQ_STATE_FAIL)
        return WQ_ERR_FAILED;
    return WQ_FIELD(report->status, STATUS_LOCKED) ? WQ_OK : -1;
}

static int trim_ended(const struct wq_report *report)
{
    if (WQ_FIELD(report->status, STATUS_TRIM_FAIL) || report->state == WQ_STATE_FAIL)
        return WQ_ERR_FAILED;
    return WQ_FIELD(report->status, STATUS_TRIM_DONE) ? WQ_OK : -1;
}

int wq_reset(const struct wq_bus *bus, struct wq_report *report)
{
    uint32_t sticky = WQ_PLACE(1u, STATUS_LOL) | WQ_PLACE(1u, STATUS_WRITE_ERROR);
    int result;

    begin(report, WQ_STEP_RESET);
    result = reg_write(bus, WQ_ADDR_CTRL, WQ_PLACE(1u, CTRL_SOFT_RESET), report);
    if (result != WQ_OK)
        return result;
    result = reg_write(bus, WQ_ADDR_STATUS, sticky, report);
    if (result != WQ_OK)
        return result;
    return poll(bus, WQ_RESET_POLLS, WQ_RESET_INTERVAL, idle, WQ_ERR_RESET_TIMEOUT, report);
}

int wq_band_search(const struct wq_bus *bus, uint32_t rate, struct wq_report *report)
{
    uint32_t word;
    int result;

    begin(report, WQ_STEP_BAND);
    if (!wq_rate_valid(rate))
        return WQ_ERR_RATE;

    /* trim_en stays clear, so the sequence stops in locked and the codes are kept */
    result = reg_write(bus, WQ_ADDR_CTRL, WQ_PLACE(rate, CTRL_RATE) | WQ_PLACE(1u, CTRL_START), report);
    if (result != WQ_OK)
        return result;
    result = poll(bus, WQ_BAND_POLLS, WQ_BAND_INTERVAL, band_chosen, WQ_ERR_BAND_TIMEOUT, report);
    if (result != WQ_OK)
        return result;

    result = reg_read(bus, WQ_ADDR_BAND, &word, report);
    if (result == WQ_OK)
        report->band = WQ_FIELD(word, BAND_BAND);
    return result;
}

int wq_lock_wait(const struct wq_bus *bus, struct wq_report *report)
{
    begin(report, WQ_STEP_LOCK);
    return poll(bus, WQ_LOCK_POLLS, WQ_LOCK_INTERVAL, locked, WQ_ERR_LOCK_TIMEOUT, report);
}

int wq_trim(const struct wq_bus *bus, uint32_t rate, struct wq_report *report)
{
    int result;
    int ended;

    begin(report, WQ_STEP_TRIM);
    if (!wq_rate_valid(rate))
        return WQ_ERR_RATE;

    /* trim_en without start begins the trim from lock on the present codes */
    result = reg_write(bus, WQ_ADDR_CTRL, WQ_PLACE(rate, CTRL_RATE) | WQ_PLACE(1u, CTRL_TRIM_EN), report);
    if (result != WQ_OK)
        return result;
    ended = poll(bus, WQ_TRIM_POLLS, WQ_TRIM_INTERVAL, trim_ended, WQ_ERR_TRIM_TIMEOUT, report);
    if (ended != WQ_OK && ended != WQ_ERR_FAILED && ended != WQ_ERR_TRIM_TIMEOUT)
        return ended;

    for (int phase = 0; phase < 4; phase++) {
        uint32_t word;
        uint32_t code;

        result = reg_read(bus, trim_address[phase], &word, report);
        if (result != WQ_OK)
            return result;
        code = WQ_FIELD(word, TRIM_CODE);
        report->codes[phase] = (code & 0x20u) ? (int32_t)code - 64 : (int32_t)code;
    }
    if (ended != WQ_OK)
        return ended;
    return WQ_FIELD(report->status, STATUS_LOL) ? WQ_ERR_LOCK_LOST : WQ_OK;
}

int wq_bringup(const struct wq_bus *bus, uint32_t rate, struct wq_report *report)
{
    int result;

    memset(report, 0, sizeof *report);
    if (!wq_rate_valid(rate))
        return WQ_ERR_RATE;

    result = wq_reset(bus, report);
    if (result == WQ_OK)
        result = wq_band_search(bus, rate, report);
    if (result == WQ_OK)
        result = wq_lock_wait(bus, report);
    if (result == WQ_OK)
        result = wq_trim(bus, rate, report);
    return result;
}

const char *wq_result_name(int result)
{
    static const char *const names[] = {
        "ok", "rate", "bus_read", "bus_write", "wait", "reset_timeout", "band_timeout",
        "lock_timeout", "trim_timeout", "failed", "lock_lost",
    };

    if (result < 0 || (size_t)result >= sizeof names / sizeof names[0])
        return "unknown";
    return names[result];
}

const char *wq_cause_name(uint32_t cause)
{
    static const char *const names[] = {
        "none", "no_fb", "sclk_ratio", "range", "step", "timeout", "no_sclk", "sclk_spread",
    };

    return cause < sizeof names / sizeof names[0] ? names[cause] : "unknown";
}
