# =============================================================================
# test_measures.py  --  known answers of the bench measure includes
# =============================================================================

import math
import re

import pytest

from spice_case import run_case


def assert_refused(output, figures, name):
    """The measure must fail loudly and leave no figure behind."""
    assert re.search(r"(?m)^Error: measure_\w+:", output), output
    assert name not in figures, figures


# ---------------------------------------------------------------- settling

def falling_crossing(wave, level, low, high):
    """Time in (low, high) where a falling wave passes level, by bisection."""
    for _ in range(60):
        middle = (low + high) / 2
        if wave(middle) > level:
            low = middle
        else:
            high = middle
    return low


def test_settle_first_order(tmp_path):
    output, figures = run_case("settle_first_order.sp", tmp_path)
    assert figures["rise_us"] == [pytest.approx(math.log(1 / 1e-3), rel=1e-3)], output
    assert figures["fall_us"] == [pytest.approx(math.log(0.5 / 1e-4), rel=1e-3)], output
    assert figures["rise_size"] == [pytest.approx(1.0, rel=1e-3)], output
    assert figures["fall_size"] == [pytest.approx(0.5, rel=1e-3)], output

    # the fall's own tail still adds to the kick where it leaves the band
    def kick(t):
        return 2e-3 * (1 - math.exp(-1)) * math.exp(-(t - 31)) + 0.5 * math.exp(-(t - 21))
    expected = falling_crossing(kick, 1e-4, 31, 40) - 21
    assert figures["kick_us"] == [pytest.approx(expected, rel=1e-3)], output


@pytest.mark.parametrize("case", ["settle_missing_band.sp", "settle_missing_wave.sp",
                                  "settle_outside_run.sp", "settle_never_leaves.sp"])
def test_settle_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert_refused(output, figures, "settle_us")


# ---------------------------------------------------------------- phase margin

def two_pole_loop(right_half_plane):
    """Crossover in Hz and margin in degrees of 1000 / ((1 -+ s/p1)(1 + s/p2))."""
    first, second = 1e3, 1e6
    low, high = first, 1e8
    for _ in range(100):
        middle = math.sqrt(low * high)
        if 1000 / math.hypot(1, middle / first) / math.hypot(1, middle / second) > 1:
            low = middle
        else:
            high = middle
    lag = math.degrees(math.atan(low / second))
    pole = math.degrees(math.atan(low / first))
    margin = pole - lag - 180 if right_half_plane else 180 - pole - lag
    return low, margin


@pytest.mark.parametrize("case, right_half_plane", [("margin_two_pole.sp", False),
                                                     ("margin_right_half_plane.sp", True)])
def test_margin_known_loop(tmp_path, case, right_half_plane):
    output, figures = run_case(case, tmp_path)
    crossover, margin = two_pole_loop(right_half_plane)
    assert figures["crossover_khz"] == [pytest.approx(crossover / 1e3, rel=2e-3)], output
    assert figures["margin_deg"] == [pytest.approx(margin, abs=0.2)], output


@pytest.mark.parametrize("case", ["margin_no_crossing.sp", "margin_missing_ratio.sp",
                                  "margin_garbled_ratio.sp"])
def test_margin_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert_refused(output, figures, "margin_deg")


# ---------------------------------------------------------------- slowest of several

def test_slowest_in_every_order(tmp_path):
    output, figures = run_case("slowest_orders.sp", tmp_path)
    assert figures["first_us"] == [pytest.approx(3.25)], output
    assert figures["second_us"] == [pytest.approx(3.25)], output
    assert figures["middle_ns"] == [pytest.approx(2.5)], output


@pytest.mark.parametrize("case", ["slowest_missing.sp", "slowest_failed_entry.sp"])
def test_slowest_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert_refused(output, figures, "slowest_ns")


# ---------------------------------------------------------------- smallest of several

def test_smallest_in_every_order(tmp_path):
    output, figures = run_case("smallest_orders.sp", tmp_path)
    assert figures["first_v"] == [pytest.approx(0.8)], output
    assert figures["second_v"] == [pytest.approx(0.8)], output
    assert figures["middle_v"] == [pytest.approx(0.4)], output


@pytest.mark.parametrize("case", ["smallest_missing.sp", "smallest_failed_entry.sp"])
def test_smallest_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert_refused(output, figures, "smallest_v")


# ---------------------------------------------------------------- noise

def test_comparator_noise_ramp(tmp_path):
    output, figures = run_case("comparator_noise_ramp.sp", tmp_path)
    integration = 0.5e-9 + 0.4 / 0.9e9
    gm = 100e-6 / 1e-9 * (0.2 / 0.9e9)
    noise = math.sqrt(4 * 1.380649e-23 * (85 + 273.15) / (gm * integration))
    assert figures["integration_ns"] == [pytest.approx(integration * 1e9, rel=1e-3)], output
    assert figures["gm_us"] == [pytest.approx(gm * 1e6, rel=1e-3)], output
    assert figures["noise_mv"] == [pytest.approx(noise * 1e3, rel=2e-3)], output


@pytest.mark.parametrize("case", ["comparator_noise_missing_gm.sp", "comparator_noise_no_fall.sp"])
def test_comparator_noise_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert_refused(output, figures, "noise_mv")


def test_noise_referral_known(tmp_path):
    output, figures = run_case("noise_referral_known.sp", tmp_path)
    supply, feedback, summing = 1.8, 40e-15, 2.4e-12
    terms = {"reset_ff": 90e-6 * summing, "amplifier_ff": 1e-3 * feedback,
             "comparator_ff": 0.3e-3 * feedback, "reference_ff": math.sqrt(2) * 16e-6 * summing}
    terms = {name: charge / supply * 1e15 for name, charge in terms.items()}
    for name, value in terms.items():
        assert figures[name] == [pytest.approx(value, rel=1e-4)], output
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    assert figures["total_ff"] == [pytest.approx(total, rel=1e-4)], output


@pytest.mark.parametrize("case", ["noise_referral_missing.sp", "noise_referral_silent.sp"])
def test_noise_referral_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert_refused(output, figures, "total_ff")


# ---------------------------------------------------------------- threshold search

def test_threshold_known(tmp_path):
    output, figures = run_case("threshold_known.sp", tmp_path)
    resolution = 160 / 2 ** 14
    assert figures["threshold_mv"] == [pytest.approx(12.3, abs=resolution)], output
    assert figures["negative_mv"] == [pytest.approx(-7.7, abs=resolution)], output


@pytest.mark.parametrize("case", ["threshold_inverted.sp", "threshold_outside.sp",
                                  "threshold_missing.sp"])
def test_threshold_refuses(tmp_path, case):
    output, figures = run_case(case, tmp_path)
    assert_refused(output, figures, "threshold_mv")
