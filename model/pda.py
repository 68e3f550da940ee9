"""Peak-distortion analysis on edge responses"""

import numpy as np


def edge_terms(response, times, ui, first, last, rise=None, fall=None):
    """Rising and falling contributions of the edges at bits first..last, one row a bit."""
    rise = response.rise_at if rise is None else rise
    fall = response.fall_at if fall is None else fall
    bits = np.arange(first, last + 1)
    tau = times[None, :] - bits[:, None] * ui
    return rise(tau), fall(tau)


def extreme_level(rise, fall, start, bit0, bit0_row, lowest):
    """Lowest (or highest) level over every bit sequence whose bit at bit0_row is bit0.

    Rows of rise and fall are the edges in time order, and start holds the settled level of
    each line state before the first row. A dynamic programme over the two line states adds an
    edge wherever the bit changes, so unequal rising and falling edges are followed exactly.
    """
    worst = np.minimum if lowest else np.maximum
    blocked = np.inf if lowest else -np.inf
    low = np.full(rise.shape[1], float(start[0]))
    high = np.full(rise.shape[1], float(start[1]))
    for row in range(rise.shape[0]):
        low, high = worst(low, high + fall[row]), worst(high, low + rise[row])
        if row == bit0_row:
            if bit0:
                low = np.full_like(low, blocked)
            else:
                high = np.full_like(high, blocked)
    return worst(low, high)


def victim_levels(response, times, ui, memory_bits, future_bits):
    """Worst one and worst zero at times after bit 0's transmit edge, from the victim alone."""
    rise, fall = edge_terms(response, times, ui, -memory_bits, future_bits)
    start = (0.0, response.swing)
    worst_one = extreme_level(rise, fall, start, 1, memory_bits, lowest=True)
    worst_zero = extreme_level(rise, fall, start, 0, memory_bits, lowest=False)
    return response.low + worst_one, response.low + worst_zero


def crosstalk_levels(response, times, ui, phase, memory_bits, future_bits):
    """Most negative and most positive aggressor contribution, its edges at bit * ui + phase."""
    shifted = times - phase
    rise, fall = edge_terms(response, shifted, ui, -memory_bits, future_bits,
                            rise=response.aggressor_rise_at, fall=response.aggressor_fall_at)
    start = (0.0, 0.0)
    return (extreme_level(rise, fall, start, None, -1, lowest=True),
            extreme_level(rise, fall, start, None, -1, lowest=False))
