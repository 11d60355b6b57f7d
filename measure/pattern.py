import numpy as np

UNIT_INTERVAL = 62.5e-12
FIRST_BIT = 250e-12
PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    # x^7 + x^6 + 1, first bit sent is the first bit shifted out
    if not 0 < seed < 0x80:
        raise ValueError("a PRBS-7 seed is a nonzero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = (state >> 6) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def bit_start(index):
    return FIRST_BIT + index * UNIT_INTERVAL
