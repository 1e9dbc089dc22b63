# ==============================================================================
# prbs.py    PRBS7 pattern and symbol mapping
# ==============================================================================

import numpy as np

PERIOD   = 127
ALL_ONES = 0x7F


def prbs7(count, seed=ALL_ONES):
    """PRBS7 bits (0 or 1) of x^7 + x^6 + 1.

    Every bit is the XOR of the bits 7 and 6 places before it. The seed holds
    the seven bits ahead of the first output, the oldest in bit 6.
    """
    seed = int(seed)
    count = int(count)
    if not 0 < seed <= ALL_ONES:
        raise ValueError(f"PRBS7 seed must be a non-zero 7-bit value, got {seed}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")

    register = seed
    period = np.empty(PERIOD, dtype=np.uint8)
    for index in range(PERIOD):
        bit = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | bit) & ALL_ONES
        period[index] = bit
    return np.resize(period, count)


def pattern(seed=ALL_ONES):
    """One period of PRBS7 bits."""
    return prbs7(PERIOD, seed)


def symbols(bits):
    """Map bits 0/1 to NRZ symbols -1/+1."""
    bits = np.asarray(bits)
    if bits.size and not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return 2 * bits.astype(np.int64) - 1
