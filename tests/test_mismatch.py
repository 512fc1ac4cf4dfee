# ============================================================================
# test_mismatch.py  Known answers for the sampled trim search and summary
# ============================================================================

import math

import pytest

from sauts import frontend, measure, mismatch


def counted(reading):
    calls = []

    def wrapped(code):
        calls.append(code)
        return reading(code)

    return wrapped, calls


# ----------------------------------------------------------------------------
# Ratio
# ----------------------------------------------------------------------------

def test_chopped_offset_cancels_in_the_currents():
    # I_PTAT 1.5 and 0.5 in the two phh halves against I_CTAT 1: the pair reads
    # 0.5, while the mean of the two state ratios is (0.6 + 1/3) / 2
    states = [(1.5, 1.0), (0.5, 1.0)] * 4
    assert frontend.chopped_ratio(states) == pytest.approx(0.5, rel=1e-12)
    assert measure.dc_ratio(states) == pytest.approx(7 / 15, rel=1e-12)


def test_dem_states_stay_a_mean_of_ratios():
    # I_PTAT 1 to 4 over the DEM index, equal in both halves, I_CTAT 1
    states = [(float(dem + 1), 1.0) for dem in range(4) for _ in range(2)]
    assert frontend.chopped_ratio(states) == pytest.approx((1 / 2 + 2 / 3 + 3 / 4 + 4 / 5) / 4, rel=1e-12)


def test_pairs_follow_the_state_order():
    # only an offset that flips with phh inside one DEM index cancels
    states = [(1.5, 1.0), (1.5, 1.0), (0.5, 1.0), (0.5, 1.0)] * 2
    assert frontend.chopped_ratio(states) == pytest.approx(7 / 15, rel=1e-12)


@pytest.mark.parametrize("states", [[(1.0, 1.0)] * 7, [(1.0, 1.0)] * 7 + [(-0.1, 1.0)], [(1.0, 1.0)] * 7 + [(math.nan, 1.0)]])
def test_wrong_states_fail(states):
    with pytest.raises(measure.MeasureError):
        frontend.chopped_ratio(states)


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def test_rising_line_known_code_in_four_readings():
    # 20 + 0.14 k crosses 25 at k = 35.71, so code 36 reads 25.04
    reading, calls = counted(lambda code: 20.0 + 0.14 * code)
    code, value, runs = measure.trim_by_line(reading, 25.0)
    assert code == 36
    assert value == pytest.approx(25.04, abs=1e-12)
    assert runs == len(calls) == 4
    assert sorted(calls) == [32, 35, 36, 96]


def test_falling_line_known_code_in_four_readings():
    reading, calls = counted(lambda code: 30.0 - 0.14 * code)
    code, value, runs = measure.trim_by_line(reading, 25.0)
    assert code == 36
    assert value == pytest.approx(24.96, abs=1e-12)
    assert runs == 4


def test_tie_goes_to_the_lower_code():
    code, value, _ = measure.trim_by_line(lambda code: float(code), 31.5)
    assert (code, value) == (31, 31.0)


@pytest.mark.parametrize("slope", [0.14, -0.14, 0.05, -0.3, 1.7])
@pytest.mark.parametrize("bow", [0.0, 2e-4, -3e-4])
@pytest.mark.parametrize("target", [-3.0, 17.2, 25.0, 25.07, 41.0, 80.0])
def test_same_code_as_the_bisection(slope, bow, target):
    def reading(code):
        return 25.0 + slope * (code - 63.3) + bow * (code - 63.3) ** 2 * math.copysign(1, slope)

    expected = measure.trim_search(reading, target)
    code, value, runs = measure.trim_by_line(reading, target)
    assert (code, value) == expected
    assert runs <= 64


def test_walk_to_the_ends_when_the_target_is_out_of_range():
    assert measure.trim_by_line(lambda code: 20.0 + 0.1 * code, 40.0)[0] == 127
    assert measure.trim_by_line(lambda code: 20.0 + 0.1 * code, 10.0)[0] == 0
    assert measure.trim_by_line(lambda code: 20.0 - 0.1 * code, 40.0)[0] == 0


@pytest.mark.parametrize("reading", [lambda code: float("nan"), lambda code: math.inf if code == 96 else 25.0])
def test_unreadable_code_fails(reading):
    with pytest.raises(measure.MeasureError):
        measure.trim_by_line(reading, 25.0)


def test_flat_reading_fails():
    with pytest.raises(measure.MeasureError):
        measure.trim_by_line(lambda code: 25.0, 25.0)


@pytest.mark.parametrize("codes, probes", [([5], (5, 5)), (range(64), (16, 16)), (range(64), (16, 70))])
def test_bad_codes_fail(codes, probes):
    with pytest.raises(measure.MeasureError):
        measure.trim_by_line(lambda code: float(code), 25.0, codes, probes)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

LOG = """error_at_m40_c = -0.0292
static_error_at_m40_c = -1.0292
error_at_25_c = 0.0198
static_error_at_25_c = -0.9802
error_at_125_c = -0.0095
static_error_at_125_c = -1.0095
trim_code = 32
trim_runs = 4
error_peak_c = 0.0292
"""


def test_figures_of_one_sample():
    found = mismatch.sample_figures(LOG)
    assert found == {"trim_code": 32, "error_at_m40_c": -0.0292, "error_at_25_c": 0.0198, "error_at_125_c": -0.0095,
                     "static_error_at_m40_c": -1.0292, "static_error_at_25_c": -0.9802, "static_error_at_125_c": -1.0095}


@pytest.mark.parametrize("text", [
    LOG.replace("error_at_125_c = -0.0095\n", ""),
    LOG.replace("-0.0095", "failed"),
    LOG.replace("-0.0095", "nan"),
    LOG + "error_at_25_c = 0.0200\n",
    LOG.replace("trim_code = 32", "trim_code = 128"),
    LOG.replace("trim_code = 32", "trim_code = 31.5"),
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(measure.MeasureError):
        mismatch.sample_figures(text)


def test_spread_known_answer():
    mean, sigma, low, high = mismatch.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert (low, high) == pytest.approx((2.5 - 3 * math.sqrt(5 / 3), 2.5 + 3 * math.sqrt(5 / 3)), rel=1e-12)


def test_spread_of_one_value_fails():
    with pytest.raises(measure.MeasureError):
        mismatch.spread([1.0])


def test_summary_keeps_failed_samples(tmp_path):
    for sample, shift in ((1, 0.0), (2, 0.1), (3, None)):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        if shift is not None:
            (folder / "command.log").write_text(LOG.replace("= -0.0095", f"= {-0.0095 + shift:.4f}"))
    samples = mismatch.collect(tmp_path)
    assert list(samples) == [1, 2, 3]
    assert isinstance(samples[3], str)
    text = mismatch.summary(tmp_path)
    assert "     3  failed:" in text
    assert "failed = 1" in text
    assert "error_peak_c = 0.0905" in text
    # two values 0.1 apart: sigma 0.0707, so 3 sigma reaches 0.0405 + 0.2121
    assert "error_3sigma_peak_c = 0.2526" in text


def test_summary_of_no_samples_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        mismatch.collect(tmp_path)
