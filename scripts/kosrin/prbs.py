"""PRBS7 and PRBS31 bit streams."""

import numbers

import numpy as np


def _lfsr(n, seed, order, tap):
    """Bits of the Fibonacci register for x^order + x^tap + 1.

    The seed is the register's content with bit order-1 the oldest bit.
    Each output bit is the XOR of the bits order and tap places back, so
    b[k] = b[k - order] ^ b[k - tap], and the seed supplies b[-order] to b[-1].
    """
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if seed == 0:
        raise ValueError("a seed of all zeros locks the register at zero")
    if not 0 < seed < (1 << order):
        raise ValueError(f"seed {seed:#x} does not fit a {order}-bit register")

    history = [(seed >> (order - 1 - i)) & 1 for i in range(order)]
    bits = np.zeros(order + n, dtype=np.int64)
    bits[:order] = history

    # Fill in blocks of tap bits: every bit in a block depends only on bits
    # at least tap places back, which are already known.
    k = order
    while k < order + n:
        stop = min(k + tap, order + n)
        bits[k:stop] = bits[k - order:stop - order] ^ bits[k - tap:stop - tap]
        k = stop

    return bits[order:]


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 from x^7 + x^6 + 1 (period 127)."""
    return _lfsr(n, seed, 7, 6)


def prbs31(n, seed=0x7FFFFFFF):
    """n bits of PRBS31 from x^31 + x^28 + 1 (period 2^31 - 1)."""
    return _lfsr(n, seed, 31, 28)
