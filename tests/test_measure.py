# ============================================================================
# test_measure.py  Known answers for the measurement code
# ============================================================================

import cmath
import math

import pytest

from sauts import measure


# ----------------------------------------------------------------------------
# Sinc2 weighting
# ----------------------------------------------------------------------------

def test_weights_are_a_triangle():
    weights = measure.sinc2_weights(256)
    assert weights[:3] == [1, 2, 3]
    assert weights[127] == weights[128] == 128
    assert weights[-1] == 1
    assert sum(weights) == 16512


def test_constant_streams():
    assert measure.weighted_mean([1] * 256) == 1.0
    assert measure.weighted_mean([0] * 256) == 0.0


def test_one_bit_in_the_middle_weighs_128():
    bits = [0] * 256
    bits[128] = 1
    assert measure.weighted_mean(bits) == pytest.approx(128 / 16512, rel=1e-12)


def test_edge_bit_weighs_one():
    first, last = [0] * 256, [0] * 256
    first[0], last[-1] = 1, 1
    assert measure.weighted_mean(first) == pytest.approx(1 / 16512, rel=1e-12)
    assert measure.weighted_mean(last) == pytest.approx(1 / 16512, rel=1e-12)


def test_uneven_stream_known_answer():
    # Ones in the first half only: sum of 1..128 over 16512
    bits = [1] * 128 + [0] * 128
    assert measure.weighted_mean(bits) == pytest.approx(8256 / 16512, rel=1e-12)
    # One in every fourth clock from clock 1: weights 2, 6, 10 ... and back
    bits = [1 if index % 4 == 1 else 0 for index in range(256)]
    expected = sum(min(index + 1, 256 - index) for index in range(1, 256, 4)) / 16512
    assert measure.weighted_mean(bits) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.25, abs=2e-3)


def test_periodic_pattern_of_128_cancels():
    pattern = [1] * 64 + [0] * 64
    assert measure.weighted_mean(pattern * 2) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("bits", [[], [0, 2, 1, 0], [0.5] * 4, ["1"] * 4])
def test_garbled_bits_fail(bits):
    with pytest.raises(measure.MeasureError):
        measure.weighted_mean(bits)


def test_odd_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.sinc2_weights(255)


# ----------------------------------------------------------------------------
# Ratio and reading
# ----------------------------------------------------------------------------

def test_current_ratio_known_answer_and_order():
    assert measure.current_ratio(1.0, 3.0) == 0.25
    assert measure.current_ratio(3.0, 1.0) == 0.75


def test_dc_ratio_is_the_mean_of_the_state_ratios():
    states = [(1.0, 3.0), (3.0, 1.0), (1.0, 1.0)]
    assert measure.dc_ratio(states) == pytest.approx((0.25 + 0.75 + 0.5) / 3)


@pytest.mark.parametrize("states", [[], [(0.0, 1.0)], [(1.0, -1.0)], [(math.nan, 1.0)]])
def test_dc_ratio_rejects_bad_states(states):
    with pytest.raises(measure.MeasureError):
        measure.dc_ratio(states)


def test_celsius_known_answer():
    assert measure.celsius(0.4, 725.0, -278.0) == pytest.approx(12.0)
    assert measure.celsius(0.5, 725.0, -278.0) == pytest.approx(84.5)


@pytest.mark.parametrize("mu", [-0.1, 1.5, math.nan])
def test_celsius_rejects_impossible_mu(mu):
    with pytest.raises(measure.MeasureError):
        measure.celsius(mu, 725.0, -278.0)


def test_temp_code_is_signed_in_128ths():
    assert measure.temp_code_celsius(25 * 128) == 25.0
    assert measure.temp_code_celsius(0x10000 - 40 * 128) == -40.0
    assert measure.temp_code_celsius(0x7FFF) == pytest.approx(255.9921875)
    with pytest.raises(measure.MeasureError):
        measure.temp_code_celsius(1 << 16)
    with pytest.raises(measure.MeasureError):
        measure.temp_code_celsius(-1)


# ----------------------------------------------------------------------------
# Trim search and worst value
# ----------------------------------------------------------------------------

def test_trim_search_on_a_falling_reading():
    code, value = measure.trim_search(lambda code: 40.0 - 0.5 * code, 25.0)
    assert code == 30 and value == 25.0


def test_trim_search_on_a_rising_reading():
    code, value = measure.trim_search(lambda code: 10.0 + 0.5 * code, 25.0)
    assert code == 30 and value == 25.0


def test_trim_search_takes_the_nearer_neighbour():
    code, _ = measure.trim_search(lambda code: 40.0 - 0.37 * code, 25.0)
    assert code == 41
    code, _ = measure.trim_search(lambda code: 40.0 - 0.37 * code, 24.9)
    assert code == 41
    code, _ = measure.trim_search(lambda code: 40.0 - 0.37 * code, 24.6)
    assert code == 42


def test_trim_search_clamps_at_the_ends():
    assert measure.trim_search(lambda code: 40.0 - 0.1 * code, 0.0)[0] == 127
    assert measure.trim_search(lambda code: 40.0 - 0.1 * code, 99.0)[0] == 0


def test_trim_search_rejects_a_failed_reading():
    with pytest.raises(measure.MeasureError):
        measure.trim_search(lambda code: math.nan, 25.0)


def test_worst_in_both_orders():
    assert measure.worst([0.1, -0.3, 0.2]) == -0.3
    assert measure.worst([0.2, -0.3, 0.1]) == -0.3
    assert measure.worst([0.4, -0.3]) == 0.4
    assert measure.worst([-0.3, 0.4]) == 0.4


@pytest.mark.parametrize("values", [[], [0.1, math.nan]])
def test_worst_rejects_missing_values(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def sweep(function, start=1.0, stop=1e9, points_per_decade=50):
    count = int(round(math.log10(stop / start) * points_per_decade)) + 1
    frequencies = [start * 10 ** (index / points_per_decade) for index in range(count)]
    return frequencies, [function(frequency) for frequency in frequencies]


def test_one_pole_loop_has_90_degrees():
    frequencies, gain = sweep(lambda f: 1e4 / (1 + 1j * f / 100.0))
    assert measure.phase_margin(frequencies, gain) == pytest.approx(90.0, abs=0.5)


def test_two_pole_loop_known_answer():
    # Poles at 100 Hz and at the unity frequency of the first: 45 degrees less 0.6
    def loop(f):
        return 1e4 / ((1 + 1j * f / 100.0) * (1 + 1j * f / 1e6))
    frequencies, gain = sweep(loop)
    crossing = 786e3
    expected = 180 - math.degrees(math.atan(crossing / 100.0) + math.atan(crossing / 1e6))
    assert measure.phase_margin(frequencies, gain) == pytest.approx(expected, abs=1.0)
    assert 45 < expected < 55


def test_three_pole_loop_past_180_degrees():
    def loop(f):
        return 1e5 / ((1 + 1j * f / 10.0) * (1 + 1j * f / 1e4) * (1 + 1j * f / 2e4))
    frequencies, gain = sweep(loop)
    assert measure.phase_margin(frequencies, gain) < 0


def test_inverted_loop_fails():
    frequencies, gain = sweep(lambda f: -1e4 / (1 + 1j * f / 100.0))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, gain)


def test_loop_without_crossing_fails():
    frequencies, gain = sweep(lambda f: 1e4 / (1 + 1j * f / 100.0), stop=1e5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, gain)


def test_falling_frequencies_fail():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin([10.0, 1.0], [100 + 0j, 0.1 + 0j])
