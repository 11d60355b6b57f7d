#include <stdarg.h>
#include <stdint.h>
#include <stdio.h>
#include <string.h>

#include "bus.h"
#include "eye.h"
#include "registers.h"
#include "training.h"

// training done within 10 us needs dlev_timeout below 5000 cycles, so the start write and the last poll fit too
#define LOCK_TIMEOUT_CYCLES 2000u
#define DLEV_TIMEOUT_CYCLES 4900u
#define TRAIN_WAIT_CYCLES (DLEV_TIMEOUT_CYCLES + 1000u)
#define TRACK_SLACK_CYCLES 10000u
#define SCAN_POINT_SLACK_CYCLES 4096u
#define WORD_BITS 32u
#define MONITOR_SAMPLES_PER_WORD 16u
#define ALL_LEVELS 0xFFFFFFFFu

enum training_step {
    STEP_TRAIN = 1,
    STEP_TRACK = 2,
    STEP_SCAN = 4
};

static int setup_done;
static int steps;
static char mode_name[16];
static int tracking_words;
static uint32_t levels_given;
static struct eye_scan scan;
static struct eye_result eye;

void training_setup(const char *mode, int words)
{
    setup_done = 1;
    snprintf(mode_name, sizeof mode_name, "%s", mode ? mode : "");
    tracking_words = words;
    if (strcmp(mode_name, "train") == 0)
        steps = STEP_TRAIN;
    else if (strcmp(mode_name, "track") == 0)
        steps = STEP_TRAIN | STEP_TRACK;
    else if (strcmp(mode_name, "scan") == 0)
        steps = STEP_TRAIN | STEP_SCAN;
    else if (strcmp(mode_name, "all") == 0)
        steps = STEP_TRAIN | STEP_TRACK | STEP_SCAN;
    else
        steps = 0;
}

void training_level(int code, double level_mv)
{
    if (code < 0 || code >= EYE_LEVELS)
        return;
    scan.level_mv[code] = level_mv;
    levels_given |= 1u << code;
}

static void report(const char *name, const char *format, ...)
{
    va_list arguments;

    printf("training: %s = ", name);
    va_start(arguments, format);
    vprintf(format, arguments);
    va_end(arguments);
    printf("\n");
    fflush(stdout);
}

static int refuse(const char *format, ...)
{
    va_list arguments;

    printf("training: refused = ");
    va_start(arguments, format);
    vprintf(format, arguments);
    va_end(arguments);
    printf("\n");
    printf("training: status = refused\n");
    fflush(stdout);
    return 1;
}

static int flag(uint32_t status, uint32_t bit)
{
    return (status & bit) != 0;
}

static void report_codes(const char *suffix)
{
    uint32_t codes = reg_read(REGISTER_CODES);
    char name[32];

    snprintf(name, sizeof name, "pi_code%s", suffix);
    report(name, "%u", FIELD(codes, CODES_PI));
    snprintf(name, sizeof name, "mon_code%s", suffix);
    report(name, "%u", FIELD(codes, CODES_MON));
    snprintf(name, sizeof name, "dlev_code%s", suffix);
    report(name, "%u", FIELD(codes, CODES_DLEV));
    snprintf(name, sizeof name, "mlev_code%s", suffix);
    report(name, "%u", FIELD(codes, CODES_MLEV));
}

static int train(uint32_t pattern)
{
    reg_write(REGISTER_LOCK_TIMEOUT, LOCK_TIMEOUT_CYCLES);
    reg_write(REGISTER_DLEV_TIMEOUT, DLEV_TIMEOUT_CYCLES);
    report("lock_timeout_cycles", "%u", reg_read(REGISTER_LOCK_TIMEOUT));
    report("dlev_timeout_cycles", "%u", reg_read(REGISTER_DLEV_TIMEOUT));

    uint32_t status = reg_read(REGISTER_STATUS);

    if (flag(status, STATUS_TRAIN_BUSY))
        return refuse("train_busy is set before train_start");

    // the first polls can still show the idle state, so done means busy seen and then cleared
    uint32_t start = reg_read(REGISTER_CYCLES);
    uint32_t now = start;
    int busy_seen = 0;

    reg_write(REGISTER_CONTROL, pattern | CONTROL_TRAIN_START);
    for (;;) {
        status = reg_read(REGISTER_STATUS);
        now = reg_read(REGISTER_CYCLES);
        if (flag(status, STATUS_TRAIN_BUSY))
            busy_seen = 1;
        else if (busy_seen)
            break;
        if (now - start > TRAIN_WAIT_CYCLES)
            return refuse(busy_seen ? "train_busy still set %u cycles after train_start"
                                    : "train_busy never set in %u cycles after train_start",
                          now - start);
    }

    report("train_us", "%.3f", (now - start) * ENABLED_CYCLE_NS / 1000.0);
    report("trained", "%d", flag(status, STATUS_TRAINED));
    report("lock_timeout", "%d", flag(status, STATUS_LOCK_TIMEOUT));
    report("dlev_timeout", "%d", flag(status, STATUS_DLEV_TIMEOUT));
    report("check_failed", "%d", flag(status, STATUS_CHECK_FAILED));
    report("locked", "%d", flag(status, STATUS_LOCKED));
    report_codes("");
    report("boost_code", "%u", reg_read(REGISTER_BOOST) & 0x7u);

    if (flag(status, STATUS_LOCK_TIMEOUT))
        return refuse("training stopped on the lock time-out");
    if (flag(status, STATUS_DLEV_TIMEOUT))
        return refuse("training stopped on the dLev time-out");
    if (!flag(status, STATUS_TRAINED))
        return refuse("training ended with neither trained nor a time-out flag set");
    return 0;
}

static int track(uint32_t pattern)
{
    uint64_t requested = (uint64_t)tracking_words * WORD_BITS;

    if (requested > 0xFFFFFFFFu)
        return refuse("%d tracking words exceed the range of PRBS_BITS", tracking_words);

    // a bit count above 32 a cycle since the clear is still the count from before it
    uint32_t start = reg_read(REGISTER_CYCLES);
    uint32_t limit = (uint32_t)(requested / WORD_BITS) + TRACK_SLACK_CYCLES;
    uint32_t bits, now;

    reg_write(REGISTER_CONTROL, pattern | CONTROL_CHECKER_CLEAR);
    for (;;) {
        bits = reg_read(REGISTER_PRBS_BITS);
        now = reg_read(REGISTER_CYCLES);
        if (bits >= requested && bits <= (uint64_t)(now - start + 2) * WORD_BITS)
            break;
        if (now - start > limit)
            return refuse("checker counted %u of %u bits in %u cycles", bits, (uint32_t)requested, now - start);
    }

    uint32_t errors = reg_read(REGISTER_PRBS_ERRORS);
    uint32_t status = reg_read(REGISTER_STATUS);
    int32_t integral = (int32_t)reg_read(REGISTER_CDR_INTEGRAL);

    report("tracking_bits", "%u", bits);
    report("tracking_errors", "%u", errors);
    report("tracking_us", "%.3f", (now - start) * ENABLED_CYCLE_NS / 1000.0);
    report("checker_synced", "%d", flag(status, STATUS_CHECKER_SYNCED));
    report("locked_tracking", "%d", flag(status, STATUS_LOCKED));
    report("cdr_integral", "%d", integral);
    report_codes("_tracking");

    if (!flag(status, STATUS_CHECKER_SYNCED))
        return refuse("checker is not synchronised after tracking");
    return 0;
}

static int scan_eye(uint32_t pattern)
{
    uint32_t words = reg_read(REGISTER_SCAN_WORDS);

    if (words == 0 || words > 0xFFFFFFFFu / MONITOR_SAMPLES_PER_WORD)
        return refuse("SCAN_WORDS holds %u, outside 1 to %u", words, 0xFFFFFFFFu / MONITOR_SAMPLES_PER_WORD);
    scan.samples = words * MONITOR_SAMPLES_PER_WORD;
    scan.points = 0;

    uint32_t status = reg_read(REGISTER_STATUS);

    if (flag(status, STATUS_SCAN_BUSY))
        return refuse("scan_busy is set before scan_start");

    uint32_t wait_limit = words + SCAN_POINT_SLACK_CYCLES;
    uint32_t start = reg_read(REGISTER_CYCLES);
    uint32_t last = start;
    uint32_t now = start;

    reg_write(REGISTER_CONTROL, pattern | CONTROL_SCAN_START);
    while (scan.points < EYE_POINTS) {
        int phase = scan.points / EYE_LEVELS;
        int code = scan.points % EYE_LEVELS;

        status = reg_read(REGISTER_STATUS);
        now = reg_read(REGISTER_CYCLES);
        if (flag(status, STATUS_SCAN_TIMEOUT))
            return refuse("scan_timeout set while waiting for phase step %d level code %d", phase, code);
        if (!flag(status, STATUS_SCAN_READY)) {
            if (scan.points > 0 && flag(status, STATUS_SCAN_DONE) && !flag(status, STATUS_SCAN_BUSY))
                return refuse("scan ended after %d of %d points", scan.points, EYE_POINTS);
            if (now - last > wait_limit)
                return refuse("phase step %d level code %d not ready within %u cycles", phase, code, wait_limit);
            continue;
        }

        uint32_t point = reg_read(REGISTER_SCAN_POINT);

        if ((int)FIELD(point, SCAN_POINT_PHASE) != phase || (int)FIELD(point, SCAN_POINT_LEVEL) != code)
            return refuse("scan point out of order, expected phase step %d level code %d, read phase step %u level code %u",
                          phase, code, FIELD(point, SCAN_POINT_PHASE), FIELD(point, SCAN_POINT_LEVEL));
        scan.count[phase][code] = reg_read(REGISTER_SCAN_COUNT);
        scan.points++;
        last = now;
    }

    for (;;) {
        status = reg_read(REGISTER_STATUS);
        now = reg_read(REGISTER_CYCLES);
        if (flag(status, STATUS_SCAN_TIMEOUT))
            return refuse("scan_timeout set after the last point");
        if (flag(status, STATUS_SCAN_READY))
            return refuse("scan offers a point beyond the last");
        if (flag(status, STATUS_SCAN_DONE) && !flag(status, STATUS_SCAN_BUSY))
            break;
        if (now - last > SCAN_POINT_SLACK_CYCLES)
            return refuse("scan_done not set within %u cycles of the last point", SCAN_POINT_SLACK_CYCLES);
    }

    report("scan_words", "%u", words);
    report("scan_samples", "%u", scan.samples);
    report("scan_points", "%d", scan.points);
    report("scan_us", "%.3f", (now - start) * ENABLED_CYCLE_NS / 1000.0);

    if (eye_measure(&scan, &eye) != 0)
        return refuse("%s", eye.refusal);

    report("eye_height_mv", "%.2f", eye.height_mv);
    report("eye_width_ui", "%.5f", eye.width_ui);
    if (eye.width_phases > 0) {
        report("eye_phase_step", "%d", eye.height_phase);
        report("eye_low_mv", "%.2f", eye.opening_low_mv[eye.height_phase]);
        report("eye_high_mv", "%.2f", eye.opening_high_mv[eye.height_phase]);
        report("eye_centre_ui", "%.5f", eye.centre_ui);
    }
    return 0;
}

int training_run(void)
{
    if (!setup_done)
        return refuse("training_setup was not called before the first access");
    if (steps == 0)
        return refuse("mode '%s' is none of train, track, scan or all", mode_name);
    if ((steps & STEP_TRACK) && tracking_words <= 0)
        return refuse("tracking needs a positive word count, %d given", tracking_words);
    if ((steps & STEP_SCAN) && levels_given != ALL_LEVELS)
        for (int code = 0; code < EYE_LEVELS; code++)
            if (!(levels_given & (1u << code)))
                return refuse("no training_level given for level code %d", code);

    report("mode", "%s", mode_name);

    uint32_t identity = reg_read(REGISTER_ID);

    if (identity != REUMON_ID)
        return refuse("ID reads 0x%08X, not 0x%08X", identity, REUMON_ID);

    uint32_t pattern = reg_read(REGISTER_CONTROL) & CONTROL_PATTERN;

    report("pattern", "%s", pattern ? "prbs31" : "prbs7");

    if (train(pattern) != 0)
        return 1;
    if ((steps & STEP_TRACK) && track(pattern) != 0)
        return 1;
    if ((steps & STEP_SCAN) && scan_eye(pattern) != 0)
        return 1;

    printf("training: status = done\n");
    fflush(stdout);
    return 0;
}
