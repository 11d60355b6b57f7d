#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "bus.h"
#include "eye.h"
#include "registers.h"
#include "scan_file.h"
#include "training.h"

#define TRAIN_CYCLES 1234u
#define CLEAR_LATENCY 4u
#define INJECTED_ERRORS 3u
#define ACCESS_CYCLES 3u
#define ACCESS_LIMIT 10000000L
#define SHORT_SCAN_POINTS 1500
#define FAULT_POINT 700

static struct eye_scan scan;
static const char *fault = "none";

static uint32_t cycles = 100;
static uint32_t control;
static uint32_t lock_timeout = 4000;
static uint32_t dlev_timeout = 5000;
static uint32_t scan_words;
static uint32_t scan_timeout_cycles = 100000;

static int training_started;
static uint32_t training_start;
static int scanning;
static int scan_position;
static uint32_t point_start;
static int point_read;
static uint32_t clear_cycle = 0xFFFFFFFFu;
static long counts_read;
static long protocol_faults;

static int is_fault(const char *name)
{
    return strcmp(fault, name) == 0;
}

static uint32_t training_length(void)
{
    if (is_fault("lock_timeout"))
        return lock_timeout;
    if (is_fault("dlev_timeout"))
        return dlev_timeout;
    return TRAIN_CYCLES;
}

static uint32_t training_status(void)
{
    if (!training_started || cycles == training_start)
        return 0;
    if (is_fault("stuck_busy") || cycles - training_start < training_length())
        return STATUS_TRAIN_BUSY;
    if (is_fault("lock_timeout"))
        return STATUS_LOCK_TIMEOUT;
    if (is_fault("dlev_timeout"))
        return STATUS_DLEV_TIMEOUT | STATUS_CHECK_FAILED | STATUS_LOCKED;
    if (is_fault("no_flag"))
        return STATUS_LOCKED;
    return STATUS_TRAINED | STATUS_LOCKED;
}

static int scan_last_point(void)
{
    if (is_fault("short_scan"))
        return SHORT_SCAN_POINTS;
    if (is_fault("extra_point"))
        return EYE_POINTS + 1;
    return EYE_POINTS;
}

static uint32_t scan_status(void)
{
    uint32_t status = 0;

    if (!scanning)
        return 0;
    if (is_fault("scan_timeout") && scan_position >= FAULT_POINT)
        status |= STATUS_SCAN_TIMEOUT;
    if (scan_position >= scan_last_point())
        return status | STATUS_SCAN_DONE;
    status |= STATUS_SCAN_BUSY;
    if (cycles - point_start >= scan_words)
        status |= STATUS_SCAN_READY;
    return status;
}

static uint32_t scan_point(void)
{
    int phase = (scan_position / EYE_LEVELS) % EYE_PHASES;
    int code = scan_position % EYE_LEVELS;

    if (is_fault("out_of_order") && scan_position >= FAULT_POINT)
        code = (code + 1) % EYE_LEVELS;
    return ((uint32_t)phase << SCAN_POINT_PHASE_SHIFT) | ((uint32_t)code << SCAN_POINT_LEVEL_SHIFT);
}

static uint32_t scan_count(void)
{
    uint32_t count = 0;

    if (!(scan_status() & STATUS_SCAN_READY)) {
        protocol_faults++;
        return 0;
    }
    if (!point_read)
        protocol_faults++;
    if (scan_position < EYE_POINTS)
        count = scan.count[scan_position / EYE_LEVELS][scan_position % EYE_LEVELS];
    if (is_fault("count_above") && scan_position == FAULT_POINT)
        count = scan.samples + 1;
    counts_read++;
    scan_position++;
    point_start = cycles;
    point_read = 0;
    return count;
}

static uint32_t checker_bits(void)
{
    if (clear_cycle == 0xFFFFFFFFu || cycles < clear_cycle + CLEAR_LATENCY)
        return 32u * cycles;
    return 32u * (cycles - clear_cycle - CLEAR_LATENCY);
}

static uint32_t register_read(uint32_t address)
{
    switch (address) {
    case REGISTER_ID:
        return is_fault("bad_id") ? 0x12345678u : REUMON_ID;
    case REGISTER_CONTROL:
        return control;
    case REGISTER_STATUS:
        return training_status() | scan_status() | (clear_cycle != 0xFFFFFFFFu ? STATUS_CHECKER_SYNCED : 0);
    case REGISTER_CODES:
        return (37u << CODES_PI_SHIFT) | (33u << CODES_MON_SHIFT) | (19u << CODES_DLEV_SHIFT)
               | (5u << CODES_MLEV_SHIFT);
    case REGISTER_BOOST:
        return 5;
    case REGISTER_LOCK_TIMEOUT:
        return lock_timeout;
    case REGISTER_DLEV_TIMEOUT:
        return dlev_timeout;
    case REGISTER_SCAN_WORDS:
        return scan_words;
    case REGISTER_SCAN_TIMEOUT:
        return scan_timeout_cycles;
    case REGISTER_SCAN_POINT:
        point_read = 1;
        return scan_point();
    case REGISTER_SCAN_COUNT:
        return scan_count();
    case REGISTER_PRBS_BITS:
        return checker_bits();
    case REGISTER_PRBS_ERRORS:
        return checker_bits() > 0 ? INJECTED_ERRORS : 0;
    case REGISTER_CYCLES:
        return cycles;
    case REGISTER_CDR_INTEGRAL:
        return (uint32_t)-1234;
    default:
        protocol_faults++;
        return 0;
    }
}

static void register_write(uint32_t address, uint32_t value)
{
    switch (address) {
    case REGISTER_CONTROL:
        control = value & (CONTROL_PATTERN | CONTROL_FORCE);
        if (value & CONTROL_TRAIN_START) {
            training_started = 1;
            training_start = cycles;
        }
        if (value & CONTROL_SCAN_START) {
            scanning = 1;
            scan_position = 0;
            point_start = cycles;
            point_read = 0;
        }
        if (value & CONTROL_CHECKER_CLEAR)
            clear_cycle = cycles;
        break;
    case REGISTER_LOCK_TIMEOUT:
        lock_timeout = value;
        break;
    case REGISTER_DLEV_TIMEOUT:
        dlev_timeout = value;
        break;
    case REGISTER_SCAN_WORDS:
        scan_words = value;
        break;
    case REGISTER_SCAN_TIMEOUT:
        scan_timeout_cycles = value;
        break;
    default:
        protocol_faults++;
        break;
    }
}

int main(int argc, char **argv)
{
    if (argc < 5) {
        fprintf(stderr, "usage: stub_bench SCAN_FILE MODE TRACKING_WORDS FAULT\n");
        return 2;
    }
    if (read_scan_file(argv[1], &scan) != 0)
        return 2;
    scan_words = scan.samples / 16u;
    fault = argv[4];

    // levels and set-up as the bus master gives them, before the first access
    for (int code = 0; code < EYE_LEVELS; code++)
        if (!(is_fault("no_levels") && code == 7))
            training_level(code, scan.level_mv[code]);
    if (!is_fault("no_setup"))
        training_setup(argv[2], atoi(argv[3]));

    long accesses = 0;
    int outcome;

    for (;;) {
        int write, address, wdata;

        cycles++;
        outcome = bus_next(&write, &address, &wdata);
        if (outcome != 1)
            break;
        if (++accesses > ACCESS_LIMIT) {
            printf("stub: program did not finish in %ld accesses\n", ACCESS_LIMIT);
            return 3;
        }
        cycles += ACCESS_CYCLES - 1;
        if (write) {
            register_write((uint32_t)address, (uint32_t)wdata);
            bus_complete(0);
        } else {
            bus_complete((int)register_read((uint32_t)address));
        }
    }

    printf("stub: lock_timeout_written = %u\n", lock_timeout);
    printf("stub: dlev_timeout_written = %u\n", dlev_timeout);
    printf("stub: counts_read = %ld\n", counts_read);
    printf("stub: protocol_faults = %ld\n", protocol_faults);
    printf("stub: accesses = %ld\n", accesses);
    printf("stub: bus_next = %d\n", outcome);
    return outcome == 0 ? 0 : 1;
}
