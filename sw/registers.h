#ifndef REUMON_REGISTERS_H
#define REUMON_REGISTERS_H

#define REGISTER_ID 0x00u
#define REGISTER_CONTROL 0x04u
#define REGISTER_STATUS 0x08u
#define REGISTER_CODES 0x0Cu
#define REGISTER_BOOST 0x10u
#define REGISTER_LOCK_TIMEOUT 0x14u
#define REGISTER_DLEV_TIMEOUT 0x18u
#define REGISTER_SCAN_WORDS 0x1Cu
#define REGISTER_SCAN_TIMEOUT 0x20u
#define REGISTER_SCAN_POINT 0x24u
#define REGISTER_SCAN_COUNT 0x28u
#define REGISTER_PRBS_BITS 0x2Cu
#define REGISTER_PRBS_ERRORS 0x30u
#define REGISTER_CYCLES 0x34u
#define REGISTER_CDR_INTEGRAL 0x38u
#define REGISTER_CHECK_WINDOW 0x3Cu
#define REGISTER_CHECK_LIMITS 0x40u
#define REGISTER_DLEV_FLOOR 0x44u
#define REGISTER_FORCE 0x48u

#define REUMON_ID 0x52450001u

#define CONTROL_TRAIN_START (1u << 0)
#define CONTROL_SCAN_START (1u << 1)
#define CONTROL_PATTERN (1u << 2)
#define CONTROL_CHECKER_CLEAR (1u << 3)
#define CONTROL_FORCE (1u << 4)

#define STATUS_TRAIN_BUSY (1u << 0)
#define STATUS_TRAINED (1u << 1)
#define STATUS_LOCK_TIMEOUT (1u << 2)
#define STATUS_DLEV_TIMEOUT (1u << 3)
#define STATUS_SCAN_BUSY (1u << 4)
#define STATUS_SCAN_READY (1u << 5)
#define STATUS_SCAN_TIMEOUT (1u << 6)
#define STATUS_SCAN_DONE (1u << 7)
#define STATUS_CHECKER_SYNCED (1u << 8)
#define STATUS_LOCKED (1u << 9)
#define STATUS_CHECK_FAILED (1u << 10)

#define CODES_PI(codes) ((codes) & 0x3Fu)
#define CODES_MON(codes) (((codes) >> 8) & 0x3Fu)
#define CODES_DLEV(codes) (((codes) >> 16) & 0x1Fu)
#define CODES_MLEV(codes) (((codes) >> 24) & 0x1Fu)

#define SCAN_POINT_PHASE(point) ((point) & 0x3Fu)
#define SCAN_POINT_LEVEL(point) (((point) >> 8) & 0x1Fu)

#define ENABLED_CYCLE_NS 2.0

#endif
