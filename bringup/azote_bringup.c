/* ----------------------------------------------------------------------------
 * azote_bringup.c  Azote-Quad bring-up driver
 * ---------------------------------------------------------------------------- */
#include <stddef.h>
#include <string.h>

#include "azote_bringup.h"

/* ----------------------------------------------------------------------------
 * Register map
 * ---------------------------------------------------------------------------- */
#define REG_CONTROL       0u
#define REG_STATUS        1u
#define REG_BAND          2u
#define REG_PUMP          3u
#define REG_TRIM          4u
#define REG_COUNT         5u

#define CONTROL_ENABLE    0x0001u
#define CONTROL_START     0x0002u
#define CONTROL_RELOCK    0x0004u
#define CONTROL_BAND      0x0008u
#define CONTROL_PUMP      0x0010u
#define CONTROL_TRIM      0x0020u

#define STATUS_LOCKED     0x0001u
#define STATUS_CAL_DONE   0x0002u
#define STATUS_CAL_FAIL   0x0004u
#define STATUS_LOSS       0x0008u
#define STATUS_LOST       0x0010u
#define STATUS_STICKY     (STATUS_LOSS | STATUS_LOST)

#define STATE_WATCH       8u
#define STATE_OF(status)  (((status) >> 8) & 0xFu)

#define POLLS_DEFAULT     100000UL

/* ----------------------------------------------------------------------------
 * Helpers
 * ---------------------------------------------------------------------------- */
static int trim_value(unsigned field)
{
    field &= 0x3Fu;
    return field & 0x20u ? (int)field - 64 : (int)field;
}

static unsigned trim_field(int trim)
{
    return (unsigned)trim & 0x3Fu;
}

static int bus_ready(const struct azote_bus *bus)
{
    return bus != NULL && bus->read != NULL && bus->write != NULL;
}

static unsigned read_register(const struct azote_bus *bus, unsigned address)
{
    return bus->read(bus->context, address);
}

static void write_register(const struct azote_bus *bus, unsigned address, unsigned value)
{
    bus->write(bus->context, address, (uint16_t)value);
}

static void read_back(const struct azote_bus *bus, struct azote_result *result)
{
    unsigned trim;

    result->band = read_register(bus, REG_BAND) & 0x1Fu;
    result->pump = read_register(bus, REG_PUMP) & 0xFu;
    trim = read_register(bus, REG_TRIM);
    result->trimi = trim_value(trim);
    result->trimq = trim_value(trim >> 8);
    result->count = read_register(bus, REG_COUNT) & 0x3FFFu;
}

/* a lost reference also drops lock, so it is reported first */
static int lock_code(unsigned status)
{
    if (status & STATUS_CAL_FAIL)
        return AZOTE_CAL_FAIL;
    if (status & STATUS_LOST)
        return AZOTE_REF_LOST;
    if (status & STATUS_LOSS)
        return AZOTE_LOCK_LOST;
    if (!(status & STATUS_LOCKED))
        return STATE_OF(status) == STATE_WATCH ? AZOTE_LOCK_LOST : AZOTE_NO_LOCK;
    return AZOTE_OK;
}

/* ----------------------------------------------------------------------------
 * Calls
 * ---------------------------------------------------------------------------- */
void azote_defaults(struct azote_settings *settings)
{
    if (settings == NULL)
        return;
    settings->band = AZOTE_SEARCH;
    settings->pump = AZOTE_CALIBRATE;
    settings->trim_override = 0;
    settings->trimi = 0;
    settings->trimq = 0;
    settings->auto_relock = 1;
    settings->polls = POLLS_DEFAULT;
}

int azote_bringup(const struct azote_bus *bus, const struct azote_settings *settings,
                  struct azote_result *result)
{
    unsigned control;
    unsigned status = 0;
    unsigned long poll;
    int seen_lock = 0;
    int code = AZOTE_NO_LOCK;

    /* arguments */
    if (result == NULL)
        return AZOTE_BAD_RESULT;
    memset(result, 0, sizeof *result);
    if (!bus_ready(bus))
        return AZOTE_BAD_BUS;
    if (settings == NULL)
        return AZOTE_BAD_SETTINGS;
    if (settings->band < AZOTE_SEARCH || settings->band > AZOTE_BAND_LAST
        || settings->pump < AZOTE_CALIBRATE || settings->pump > AZOTE_PUMP_LAST)
        return AZOTE_BAD_CODE;
    if (settings->trim_override
        && (settings->trimi < AZOTE_TRIM_LOW || settings->trimi > AZOTE_TRIM_HIGH
            || settings->trimq < AZOTE_TRIM_LOW || settings->trimq > AZOTE_TRIM_HIGH))
        return AZOTE_BAD_CODE;
    if (settings->polls < 1 || settings->polls > AZOTE_POLLS_MAX)
        return AZOTE_BAD_COUNT;

    /* reset, clear flags, overrides */
    write_register(bus, REG_CONTROL, 0);
    write_register(bus, REG_STATUS, STATUS_STICKY);

    control = settings->auto_relock ? CONTROL_RELOCK : 0;
    if (settings->band != AZOTE_SEARCH) {
        write_register(bus, REG_BAND, (unsigned)settings->band);
        control |= CONTROL_BAND;
    }
    if (settings->pump != AZOTE_CALIBRATE) {
        write_register(bus, REG_PUMP, (unsigned)settings->pump);
        control |= CONTROL_PUMP;
    }
    if (settings->trim_override) {
        write_register(bus, REG_TRIM,
                       trim_field(settings->trimq) << 8 | trim_field(settings->trimi));
        control |= CONTROL_TRIM;
    }

    /* start */
    write_register(bus, REG_CONTROL, CONTROL_ENABLE | control);
    write_register(bus, REG_CONTROL, CONTROL_ENABLE | CONTROL_START | control);

    /* poll until watch */
    for (poll = 1; poll <= settings->polls; poll++) {
        status = read_register(bus, REG_STATUS);
        result->polls = poll;

        if (status & STATUS_CAL_FAIL) {
            code = AZOTE_CAL_FAIL;
            break;
        }
        if (seen_lock && (status & STATUS_STICKY)) {
            code = lock_code(status);
            break;
        }

        /* A timeout or a restart before the first lock leaves a sticky flag
           that the logic recovers from, so it is cleared and polling goes on. */
        if (status & STATUS_STICKY)
            write_register(bus, REG_STATUS, status & STATUS_STICKY);

        if (status & STATUS_LOCKED)
            seen_lock = 1;
        if ((status & STATUS_LOCKED) && STATE_OF(status) == STATE_WATCH) {
            code = AZOTE_OK;
            break;
        }
    }

    /* read back, then confirm */
    read_back(bus, result);
    if (code == AZOTE_OK) {
        status = read_register(bus, REG_STATUS);
        code = lock_code(status);
    }
    result->status = status;
    return code;
}

int azote_check(const struct azote_bus *bus, struct azote_result *result)
{
    unsigned status;

    if (result == NULL)
        return AZOTE_BAD_RESULT;
    memset(result, 0, sizeof *result);
    if (!bus_ready(bus))
        return AZOTE_BAD_BUS;

    status = read_register(bus, REG_STATUS);
    read_back(bus, result);
    result->status = status;
    result->polls = 1;
    return lock_code(status);
}

const char *azote_message(int code)
{
    switch (code) {
    case AZOTE_OK:           return "locked";
    case AZOTE_CAL_FAIL:     return "reference outside every band (cal_fail)";
    case AZOTE_NO_LOCK:      return "no lock within the poll count";
    case AZOTE_LOCK_LOST:    return "loss of lock after lock";
    case AZOTE_REF_LOST:     return "reference lost after lock";
    case AZOTE_BAD_BUS:      return "null bus or register callback";
    case AZOTE_BAD_SETTINGS: return "null settings";
    case AZOTE_BAD_CODE:     return "band, pump or trim code out of range";
    case AZOTE_BAD_COUNT:    return "poll count out of range";
    case AZOTE_BAD_RESULT:   return "null result";
    default:                 return "unknown code";
    }
}
