"""PRBS7 reference sequence and the check of a sampled domain output."""

import numpy as np

from measure.waveform import crossings, clock_period

LENGTH = 7
PERIOD = 2**LENGTH - 1
MINIMUM_BITS = 32


def prbs7_sequence():
    """One period of x^7 + x^6 + 1 with XNOR feedback, from the all-zero reset state."""
    state = [0] * LENGTH
    bits = []
    for _ in range(PERIOD):
        bits.append(state[-1])
        feedback = 1 - (state[5] ^ state[6])
        state = [feedback] + state[:-1]
    return np.array(bits, dtype=np.uint8)


def find_phase(bits):
    """Offset into the reference period at which bits match, or None."""
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.size < MINIMUM_BITS:
        return None
    reference = prbs7_sequence()
    repeats = bits.size // PERIOD + 2
    extended = np.tile(reference, repeats)
    for phase in range(PERIOD):
        if np.array_equal(extended[phase:phase + bits.size], bits):
            return phase
    return None


def is_prbs7(bits):
    return find_phase(bits) is not None


def sample_bits(t, clk, prbs, start, threshold):
    """prbs at every falling clk edge from start on, as bits."""
    edges = crossings(t, clk, threshold, "falling")
    edges = edges[edges >= start]
    return (np.interp(edges, t, prbs) >= threshold).astype(np.uint8)


def check_domain(t, clk, prbs, ready_time, vdd):
    """Samples the output one clock period after ready and checks it; returns (passed, bits)."""
    threshold = vdd / 2
    period = clock_period(t, clk, threshold)
    if period is None or ready_time is None:
        return False, np.zeros(0, dtype=np.uint8)
    bits = sample_bits(t, clk, prbs, ready_time + period, threshold)
    return is_prbs7(bits), bits
