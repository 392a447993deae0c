# =============================================================================
# test_pair_bench.py  --  calibration pair spans from held TOP levels
# =============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_parameters  # noqa: E402
import pair_bench        # noqa: E402


def case(name):
    return (CASES / f"pair_{name}.txt").read_text()


# ---------------------------------------------------------------- known levels

# TOP falls 4 mV a code in the first two pairs and 5 mV in the third. The held
# levels put the fractional codes at 64.25 and 192.55 (CALUP), 192.4 and 64.5
# (CALDN, VREF 2 mV higher in the second half) and 191.3 and 63.1 (B[0]).

def test_known_spans():
    figures = pair_bench.transistor_figures(case("known"))
    assert figures["calup_span_codes"] == pytest.approx(128.3, abs=1e-6)
    assert figures["caldn_span_codes"] == pytest.approx(127.9, abs=1e-6)
    assert figures["b0_span_codes"] == pytest.approx(128.2, abs=1e-6)
    assert figures["transistor_span_codes"] == pytest.approx(128.0 + 0.4 / 3, abs=1e-6)
    assert figures["code_span_codes"] == 128.0


def test_known_codes_and_steps():
    figures = pair_bench.transistor_figures(case("known"))
    assert (figures["calup_f1"], figures["calup_f2"]) == (64, 192)
    assert (figures["caldn_f1"], figures["caldn_f2"]) == (192, 64)
    assert (figures["b0_f1"], figures["b0_f2"]) == (191, 63)
    assert figures["calup_step_mv"] == pytest.approx(4.0)
    assert figures["b0_step_mv"] == pytest.approx(5.0)


def test_vref_is_taken_at_each_level():
    # the same TOP levels against a VREF held at 0.9 V read half a code lower
    text = case("known").replace("pair1_vref_held2 = 0.902", "pair1_vref_held2 = 0.9")
    text = text.replace("pair1_vref_end2 = 0.902", "pair1_vref_end2 = 0.9")
    figures = pair_bench.transistor_figures(text)
    assert figures["caldn_span_codes"] == pytest.approx(127.4, abs=1e-6)


def test_search_that_ends_away_from_vref_fails():
    # TOP 48 mV above VREF at the end of the CALUP pair, 13 codes off
    text = case("known").replace("pair0_top_end2 = 0.9022", "pair0_top_end2 = 0.95")
    with pytest.raises(pair_bench.PairError, match="held levels"):
        pair_bench.transistor_figures(text)


# ---------------------------------------------------------------- faulty runs

def test_missing_pair_fails():
    with pytest.raises(pair_bench.PairError, match="pair 2 printed no"):
        pair_bench.read_pairs(case("missing"))


def test_garbled_level_fails():
    with pytest.raises(pair_bench.PairError, match="top_held2"):
        pair_bench.read_pairs(case("garbled"))


def test_clipped_pair_fails():
    with pytest.raises(pair_bench.PairError, match="clipped"):
        pair_bench.transistor_figures(case("clipped"))


@pytest.mark.parametrize("old, new", [
    ("pair0_f1 = 64\n", "pair0_f1 = 200\n"),
    ("pair2_f2 = 63\n", "pair2_f2 = 192\n"),
])
def test_unit_moving_the_wrong_way_fails(old, new):
    with pytest.raises(pair_bench.PairError, match="wrong way"):
        pair_bench.transistor_figures(case("known").replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("pair1_f2 = 64\n", "pair1_f2 = 64.5\n"),
    ("pair1_f2 = 64\n", "pair1_f2 = 64\npair1_f2 = 64\n"),
    ("pair1_vref_end1 = 0.9\n", "pair1_vref_end1 = nan\n"),
    ("pair1_top_end1 = 0.9016\n", "pair1_top_end1 = \n"),
])
def test_bad_values_fail(old, new):
    with pytest.raises(pair_bench.PairError):
        pair_bench.read_pairs(case("known").replace(old, new))


# ---------------------------------------------------------------- model

def design():
    return model_parameters.read_parameters(CASES / "model_design.parameters")


def test_model_design_spans():
    spans, mean = pair_bench.model_spans(design())
    assert spans == pytest.approx({"calup": 128.0, "caldn": 128.0, "b0": 128.0})
    assert mean == pytest.approx(128.0)


def test_model_spans_weigh_the_units_equally():
    parameters = design()
    parameters["caldn_charge_fc"] *= 1.03
    spans, mean = pair_bench.model_spans(parameters)
    assert spans["caldn"] == pytest.approx(131.84)
    assert mean == pytest.approx(129.28)


def test_model_spans_follow_c2():
    parameters = design()
    parameters["c2_empty_ff"] /= 2
    parameters["c2_full_ff"] = 1.0
    _, mean = pair_bench.model_spans(parameters)
    assert mean == pytest.approx(256.0)


def test_model_unit_of_the_wrong_sign_fails():
    parameters = design()
    parameters["b0_charge_fc"] = -parameters["b0_charge_fc"]
    with pytest.raises(pair_bench.PairError, match="b0"):
        pair_bench.model_spans(parameters)


def test_model_missing_parameter_fails():
    parameters = design()
    del parameters["f3_step_v"]
    with pytest.raises(pair_bench.PairError, match="f3_step_v"):
        pair_bench.model_spans(parameters)
