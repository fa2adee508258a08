"""PRBS7 pattern, x^7 + x^6 + 1."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Fibonacci LFSR bits, seed first: s[n] = s[n-6] xor s[n-7].

    The register's oldest stage is the output, so the first seven bits are the seed.
    """
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=int)
    for n in range(count):
        oldest = (state >> 6) & 1
        bits[n] = oldest
        feedback = oldest ^ ((state >> 5) & 1)
        state = ((state << 1) | feedback) & 0x7F
    return bits
