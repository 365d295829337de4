"""PRBS7 (x^7 + x^6 + 1) generator and checker models."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 as uint8, in line order.

    The register holds the last seven bits sent, the newest in bit 0, and
    each step sends s[n] = s[n-6] ^ s[n-7]. The seed 0x7F therefore stands
    for seven ones sent before the first bit.
    """
    count = int(count)
    if count < 0:
        raise ValueError("count must not be negative")
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("an all-zero seed locks the register")

    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def prbs7_errors(bits):
    """Self-seeding checker: seed from the first 7 bits, then run free.

    Returns a boolean mask over the bits after the seed, true where a bit
    differs from the register's prediction. Running free after the seed
    counts a single flipped bit once rather than three times.
    """
    bits = _as_bits(bits)
    if bits.size < 8:
        raise ValueError("the checker needs 7 seed bits and at least one more")

    state = 0
    for bit in bits[:7]:
        state = (state << 1) | int(bit)

    # an all-zero seed holds the register at zero, as in hardware
    if state == 0:
        return bits[7:] != 0
    return prbs7(bits.size - 7, seed=state) != bits[7:]


def prbs7_shift(bits):
    """Return the shift d with bits[i] == prbs7(127)[(i + d) % 127], or None."""
    bits = _as_bits(bits)
    if bits.size < 7:
        raise ValueError("at least 7 bits are needed to find a PRBS7 shift")

    reference = prbs7(PERIOD)
    index = np.arange(bits.size)
    for shift in range(PERIOD):
        if np.array_equal(reference[(index + shift) % PERIOD], bits):
            return shift
    return None


def _as_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be a 1-D array")
    if bits.size and not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)
