"""PRBS7 reference and the check of a sampled domain output."""

import numpy as np

from measure.prbs import check_domain, find_phase, is_prbs7, prbs7_sequence, sample_bits

# first 31 bits of netlists/domain.spice after reset, simulated at tt and 1.8 V
DOMAIN_START = "0000000111111011111001111010111"

PERIOD = 4e-9
VDD = 1.8


def domain_waveforms(bits, ready_time, leading=(), step=10e-12):
    """clk at 250 MHz and prbs changing 0.3 ns after each rising edge from ready on.

    Each bit is driven to its complement for its last 0.6 ns, across the next rising
    edge, so that a check sampling on the rising edges sees a wrong sequence.
    """
    first_edge = np.ceil(ready_time / PERIOD) * PERIOD
    stream = list(leading) + list(bits)
    start = first_edge - len(leading) * PERIOD
    t = np.arange(0.0, start + len(stream) * PERIOD + 1.5e-9, step)
    phase = np.mod(t, PERIOD)
    clk = VDD * np.interp(phase, [0, 0.1e-9, 2e-9, 2.1e-9, PERIOD], [0, 1, 1, 0, 0])
    prbs = np.zeros_like(t)
    for k, bit in enumerate(stream):
        edge = start + k * PERIOD + 0.3e-9
        held = (t >= edge) & (t < edge + PERIOD)
        glitch = held & (t >= edge + PERIOD - 0.6e-9)
        prbs[held] = VDD * bit
        prbs[glitch] = VDD * (1 - bit)
    return t, clk, prbs


def test_reference_matches_the_transistor_run():
    reference = prbs7_sequence()
    assert "".join(map(str, reference[:31])) == DOMAIN_START


def test_reference_is_an_xnor_m_sequence():
    bits = prbs7_sequence().astype(int)
    assert bits.size == 127
    assert bits.sum() == 63
    for n in range(7, 127):
        assert bits[n] == 1 - (bits[n - 6] ^ bits[n - 7])
    states = {tuple(np.roll(bits, -k)[:7]) for k in range(127)}
    assert len(states) == 127
    assert (1,) * 7 not in states


def test_any_phase_passes():
    extended = np.tile(prbs7_sequence(), 3)
    assert find_phase(extended[50:90]) == 50
    assert find_phase(extended[120:160]) == 120
    assert is_prbs7(extended[0:127 + 40])


def test_flipped_bit_fails():
    bits = np.tile(prbs7_sequence(), 2)[30:70].copy()
    bits[20] ^= 1
    assert not is_prbs7(bits)


def test_complement_fails():
    bits = np.tile(prbs7_sequence(), 2)[30:70]
    assert not is_prbs7(1 - bits)


def test_lock_up_and_stuck_outputs_fail():
    assert not is_prbs7(np.ones(40, dtype=np.uint8))
    assert not is_prbs7(np.zeros(40, dtype=np.uint8))


def test_bit_count_limit():
    bits = np.tile(prbs7_sequence(), 2)[10:42]
    assert is_prbs7(bits)
    assert not is_prbs7(bits[:31])


def test_sampled_on_falling_edges():
    bits = np.tile(prbs7_sequence(), 2)[5:45]
    t, clk, prbs = domain_waveforms(bits, 57.9e-9)
    sampled = sample_bits(t, clk, prbs, 0.0, VDD / 2)
    assert np.array_equal(sampled[-40:], bits)


def test_check_starts_one_period_after_ready():
    bits = np.tile(prbs7_sequence(), 2)[5:45]
    t, clk, prbs = domain_waveforms(bits, 57.9e-9, leading=[1] * 8)
    passed, sampled = check_domain(t, clk, prbs, 57.9e-9, VDD)
    assert passed
    assert np.array_equal(sampled, bits)

    passed, sampled = check_domain(t, clk, prbs, 57.9e-9 - PERIOD, VDD)
    assert sampled.size == 41
    assert not passed


def test_check_needs_32_bits_after_ready():
    bits = np.tile(prbs7_sequence(), 2)[5:37]
    t, clk, prbs = domain_waveforms(bits, 57.9e-9)
    assert check_domain(t, clk, prbs, 57.9e-9, VDD)[0]
    assert not check_domain(t, clk, prbs, 57.9e-9 + PERIOD, VDD)[0]


def test_check_fails_without_ready():
    bits = np.tile(prbs7_sequence(), 2)[5:45]
    t, clk, prbs = domain_waveforms(bits, 57.9e-9)
    passed, sampled = check_domain(t, clk, prbs, None, VDD)
    assert not passed
    assert sampled.size == 0
