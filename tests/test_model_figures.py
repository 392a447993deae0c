# =============================================================================
# test_model_figures.py  --  model INL, ENOB, span and ramp runs
# =============================================================================

import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench    # noqa: E402
import model_figures  # noqa: E402

DESIGN = ROOT / "tests" / "cases" / "model_design.parameters"
LSB_FF = 0.1


def read_parameters(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def write_codes(path, rows):
    path.write_text("# sensor_ff code over\n"
                    + "".join(f"{sensor:.6f} {code} {over}\n" for sensor, code, over in rows))
    return path


def quantised(sensors, error=lambda sensor: 0.0):
    """Rounding quantiser of 0.1 fF steps with an added error in fF."""
    return [(sensor, int(round((sensor + error(sensor)) / LSB_FF)) + 100, 0) for sensor in sensors]


CALIBRATION = [0.0] * 4 + [500.0] * 4
RAMP = [index * 0.0137 for index in range(36497)]


# ---------------------------------------------------------------- known answers

def test_ideal_quantiser(tmp_path):
    codes = write_codes(tmp_path / "ideal.codes", quantised(CALIBRATION + RAMP))
    figures = model_figures.ramp_figures(codes, len(CALIBRATION))
    assert figures["inl_ff"] == pytest.approx(0.5 * LSB_FF, rel=0.01)
    assert figures["enob_bits"] == pytest.approx(math.log2(500.0 / LSB_FF), abs=0.01)
    assert figures["over_count"] == 0


def test_bow_and_its_double(tmp_path):
    # a 1 fF bow that the end points do not see, then the same bow doubled
    bow = lambda sensor: 1.0 * math.sin(math.pi * sensor / 500.0)
    once = model_figures.ramp_figures(
        write_codes(tmp_path / "once.codes", quantised(CALIBRATION + RAMP, bow)), len(CALIBRATION))
    twice = model_figures.ramp_figures(
        write_codes(tmp_path / "twice.codes", quantised(CALIBRATION + RAMP, lambda s: 2 * bow(s))),
        len(CALIBRATION))
    assert once["inl_ff"] == pytest.approx(1.0, abs=0.06)
    assert twice["inl_ff"] == pytest.approx(2.0, abs=0.06)
    assert once["enob_bits"] - twice["enob_bits"] == pytest.approx(1.0, abs=0.02)


def test_worst_error_in_either_order():
    sensor = np.array([100.0, 200.0, 300.0])
    for errors in ([0.3, -0.1, 0.05], [0.05, -0.1, -0.3]):
        code = sensor + np.array(errors)
        found = model_figures.calibrate(sensor, code, [0.0, 500.0], [0.0, 500.0])
        assert model_figures.inl_ff(found) == pytest.approx(0.3)


def test_falling_code_fails():
    with pytest.raises(model_figures.FigureError):
        model_figures.calibrate([250.0], [10.0], [0.0, 500.0], [300.0, 20.0])


def test_span_of_design_values_and_of_double_feedback():
    parameters = read_parameters(DESIGN)
    assert model_figures.span_codes_per_cu(parameters) == pytest.approx(128.0, rel=1e-6)
    parameters["c2_empty_ff"] *= 2
    assert model_figures.span_codes_per_cu(parameters) == pytest.approx(64.0, rel=1e-6)


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("text", ["1.0 200\n", "1.0 twelve 0\n", "1.0 9000 0\n", "# nothing\n"])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "bad.codes"
    path.write_text(text)
    with pytest.raises(model_figures.FigureError):
        model_figures.read_codes(path)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(model_figures.FigureError):
        model_figures.read_codes(tmp_path / "absent.codes")


def test_calibration_without_end_point_fails(tmp_path):
    codes = write_codes(tmp_path / "half.codes", quantised([0.0] * 4 + RAMP[:100]))
    with pytest.raises(model_figures.FigureError):
        model_figures.ramp_figures(codes, 4)


# ---------------------------------------------------------------- the model itself

def run_model(tmp_path, parameters, sensors, noise=False, calibrate=False, calibration_noise=False,
              seed=1):
    image = model_bench.compile_model(tmp_path, calibrate)
    listing = model_bench.write_sensors(tmp_path / "list.sensors", sensors)
    codes = model_bench.convert(image, parameters, listing, tmp_path / "list.codes", noise, seed,
                                calibration_noise)
    return model_figures.read_codes(codes)


def test_model_codes_of_design_values(tmp_path):
    # N = 128 Cs / Cu + 192 with Cu = 10.125 fF, rounded down by the SAR
    sensors = [40.0, 250.0, 480.0, 123.4]
    _, code, over = run_model(tmp_path, DESIGN, sensors)
    expected = [math.floor(128 * sensor / 10.125 + 192) for sensor in sensors]
    assert list(code.astype(int)) == expected
    assert not over.any()
    pairs, span, rejected = model_bench.read_calibration(model_bench.run_log(tmp_path / "list.codes"))
    assert (pairs, span, rejected) == ([], 1024, 0)


def test_calibrated_model_codes_of_design_values(tmp_path):
    # the calibration after reset, dithered by its own noise, finds S near 128
    sensors = [0.0, 40.0, 250.0, 480.0, 123.4, 500.0]
    _, code, over = run_model(tmp_path, DESIGN, sensors, calibrate=True, calibration_noise=True)
    measured = model_bench.measured_span(model_bench.run_log(tmp_path / "list.codes"))
    assert 127.5 < measured < 128.5
    ideal = np.array([128 * sensor / 10.125 + 192 for sensor in sensors])
    assert np.all(np.abs(code - ideal) <= 1.0)
    assert not over.any()


def scaled_units(tmp_path, calup=1.0, caldn=1.0, b0=1.0):
    """Design parameters with the three calibration units scaled."""
    text = DESIGN.read_text()
    for name, design, scale in (("calup_charge_fc", "18.225", calup),
                                ("caldn_charge_fc", "-18.225", caldn),
                                ("b0_charge_fc", "-18.225", b0)):
        line = f"{name:<20} {design}"
        assert text.count(line) == 1
        text = text.replace(line, f"{name:<20} {float(design) * scale:.5f}")
    path = tmp_path / "scaled.parameters"
    path.write_text(text)
    return path


@pytest.mark.parametrize("calup, caldn, b0, span", [
    (1.05, 1.05, 1.05, 128 * 1.05),
    (1.0, 1.0, 1.1, 128 * (1 + 0.1 * 21 / 64)),
    (1.0, 1.1, 1.0, 128 * (1 + 0.1 * 21 / 64)),
    (1.1, 1.0, 1.0, 128 * (1 + 0.1 * 22 / 64)),
])
def test_calibration_tracks_each_unit(tmp_path, calup, caldn, b0, span):
    # every unit counts by its share of the 64 pairs, B[0] too
    parameters = scaled_units(tmp_path, calup, caldn, b0)
    run_model(tmp_path, parameters, [250.0], calibrate=True, calibration_noise=True)
    measured = model_bench.measured_span(model_bench.run_log(tmp_path / "list.codes"))
    assert measured == pytest.approx(span, abs=0.3)


def spread_by_unit(pairs):
    """F1 and pair differences less the mean of their unit."""
    firsts, differences = [], []
    for name in model_bench.UNITS:
        group = [(first, model_bench.difference(unit, first, second))
                 for unit, first, second in pairs if unit == name]
        firsts += list(np.array([first for first, _ in group]) - np.mean([first for first, _ in group]))
        differences += list(np.array([step for _, step in group]) - np.mean([step for _, step in group]))
    return firsts, differences


def test_shared_reset_cancels_the_frozen_noise(tmp_path):
    # F1 carries the noise frozen at reset, which the pair difference loses
    firsts, differences = [], []
    for seed in range(1, 3):
        run_model(tmp_path, DESIGN, [250.0], calibrate=True, noise=True, seed=seed)
        pairs, _, _ = model_bench.read_calibration(model_bench.run_log(tmp_path / "list.codes"))
        seed_firsts, seed_differences = spread_by_unit(pairs)
        firsts += seed_firsts
        differences += seed_differences
    assert len(firsts) == 128
    first_rms, pair_rms = np.std(firsts, ddof=6), np.std(differences, ddof=6)
    assert 0.9 < first_rms < 1.8
    assert pair_rms < 0.6 * first_rms


def test_noise_runs_of_one_seed_calibrate_alike(tmp_path):
    # draws are taken whether applied or not, so both runs see the same pairs
    logs = []
    for noise, calibration_noise in ((True, False), (False, True)):
        run_model(tmp_path, DESIGN, [250.0, 400.0], noise=noise, calibrate=True,
                  calibration_noise=calibration_noise, seed=5)
        logs.append(model_bench.read_calibration(model_bench.run_log(tmp_path / "list.codes")))
    assert logs[0] == logs[1]
    assert len({model_bench.difference(*pair) for pair in logs[0][0]}) > 1


def test_noiseless_calibration_repeats_one_pair_a_unit(tmp_path):
    # without noise every pair of a unit resolves alike
    run_model(tmp_path, DESIGN, [250.0], calibrate=True)
    text = model_bench.run_log(tmp_path / "list.codes")
    pairs, _, _ = model_bench.read_calibration(text)
    assert sorted(unit for unit, _, _ in set(pairs)) == sorted(model_bench.UNITS)
    assert abs(model_bench.measured_span(text) - 128) <= 1


def test_model_raises_over_out_of_range(tmp_path):
    _, _, over = run_model(tmp_path, DESIGN, [-40.0, 900.0, 250.0])
    assert list(over) == [1, 1, 0]


@pytest.mark.parametrize("cut", ["missing", "garbled", "unknown", "twice"])
def test_bad_parameter_file_fails(tmp_path, cut):
    lines = DESIGN.read_text().splitlines()
    if cut == "missing":
        lines = [line for line in lines if not line.startswith("settle_tau_ns")]
    elif cut == "garbled":
        lines = ["settle_tau_ns fast" if line.startswith("settle_tau_ns") else line for line in lines]
    elif cut == "unknown":
        lines.append("gain_error 0.01")
    else:
        lines.append(next(line for line in lines if line.startswith("vref_v")))
    bad = tmp_path / "bad.parameters"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.ModelError):
        run_model(tmp_path, bad, [250.0])


def test_absent_parameter_file_fails(tmp_path):
    with pytest.raises(model_bench.ModelError):
        run_model(tmp_path, tmp_path / "absent.parameters", [250.0])


def test_noise_moves_codes_and_is_seeded(tmp_path):
    sensors = [250.0] * 40
    first = run_model(tmp_path, DESIGN, sensors, noise=True)[1]
    again = run_model(tmp_path, DESIGN, sensors, noise=True)[1]
    assert np.array_equal(first, again)
    spread_ff = np.std(first) * 10.125 / 128
    assert 0.09 < spread_ff < 0.2


# ---------------------------------------------------------------- calibration readers

def calibration_log(pairs, span=None, rejected=0):
    if span is None:
        span = (sum(model_bench.difference(*pair) for pair in pairs) + 4) // 8
    return ("".join(f"model_ramp_pair = {unit} {first} {second}\n" for unit, first, second in pairs)
            + f"model_ramp_span = {span}\nmodel_ramp_calibration_error = {rejected}\n"
            + "model_ramp_conversions = 3\n")


# CALUP pairs step 129 codes, CALDN 129 and B[0] 127 (F1 - F2 for the falling
# units): 22 x 129 + 21 x 129 + 21 x 127 = 8214, which is 1026.75 eighths
# and rounds to SPAN 1027
KNOWN_STEPS = {"calup": (60, 189), "caldn": (190, 61), "b0": (191, 64)}
KNOWN_PAIRS = [(unit, *KNOWN_STEPS[unit]) for unit in
               (model_bench.UNITS[index % 3] for index in range(64))]


def test_measured_span_is_the_rounded_mean_difference():
    assert model_bench.measured_span(calibration_log(KNOWN_PAIRS)) == pytest.approx(1027 / 8)


def test_falling_units_count_f1_less_f2():
    assert model_bench.difference("calup", 60, 189) == 129
    assert model_bench.difference("caldn", 190, 61) == 129
    assert model_bench.difference("b0", 191, 64) == 127


def test_span_error_of_known_spans():
    # a span of 127 codes per unit measured as 127 leaves none, and one
    # measured at half its value reads doubled
    assert model_bench.span_error(127.0, 127.0) == pytest.approx((128.0, 0.0))
    assert model_bench.span_error(128.0, 64.0) == pytest.approx((256.0, 128.0))
    low = model_bench.span_error(127.5, 128.0)
    high = model_bench.span_error(128.5, 128.0)
    assert low[1] == pytest.approx(0.5) and high[1] == pytest.approx(0.5)
    assert low[0] < 128.0 < high[0]


def test_pair_spread_of_known_pairs():
    # two pairs of each unit; spreads are taken about each unit's own mean
    pairs = [("calup", 50, 178), ("caldn", 190, 62), ("b0", 193, 66),
             ("calup", 54, 183), ("caldn", 194, 64), ("b0", 193, 64)]
    first_rms, pair_rms, means = model_bench.pair_spread(calibration_log(pairs))
    assert first_rms == pytest.approx(math.sqrt((8 + 8 + 0) / 3))
    assert pair_rms == pytest.approx(math.sqrt((0.5 + 2 + 2) / 3))
    assert means == pytest.approx({"calup": 128.5, "caldn": 129.0, "b0": 128.0})


def test_unit_span_error_of_known_units(tmp_path):
    # design units leave none; CALUP 5 % large weighs 22/64, B[0] 21/64
    assert model_bench.unit_span_error(read_parameters(DESIGN)) == pytest.approx(0.0, abs=1e-9)
    calup = model_bench.unit_span_error(read_parameters(scaled_units(tmp_path, calup=1.05)))
    b0 = model_bench.unit_span_error(read_parameters(scaled_units(tmp_path, b0=1.05)))
    small = model_bench.unit_span_error(read_parameters(scaled_units(tmp_path, caldn=0.95)))
    assert calup == pytest.approx(128 / (1 + 0.05 * 22 / 64) - 128)
    assert b0 == pytest.approx(128 / (1 + 0.05 * 21 / 64) - 128)
    assert small == pytest.approx(128 / (1 - 0.05 * 21 / 64) - 128)
    assert small > 0.0 > b0 > calup


def test_unit_span_error_needs_every_unit():
    parameters = read_parameters(DESIGN)
    del parameters["b0_charge_fc"]
    with pytest.raises(model_bench.ModelError, match="b0_charge_fc"):
        model_bench.unit_span_error(parameters)


@pytest.mark.parametrize("text, words", [
    (calibration_log(KNOWN_PAIRS, span=1026), "not the rounded sum"),
    (calibration_log(KNOWN_PAIRS, rejected=1), "rejected"),
    (calibration_log(KNOWN_PAIRS[:63]), "63 pairs"),
    (calibration_log(KNOWN_PAIRS[1:] + KNOWN_PAIRS[:1]), "in turn"),
    (calibration_log(KNOWN_PAIRS).replace("model_ramp_span = 1027\n", ""), "model_ramp_span"),
    (calibration_log(KNOWN_PAIRS).replace("= 1027", "= 10x7"), "model_ramp_span"),
    (calibration_log(KNOWN_PAIRS) + "model_ramp_span = 1027\n", "model_ramp_span"),
    (calibration_log(KNOWN_PAIRS).replace("= calup 60 189", "= calup 60 two", 1), "unparsed"),
    (calibration_log(KNOWN_PAIRS).replace("= b0 191 64", "= b1 191 64", 1), "unparsed"),
    (calibration_log(KNOWN_PAIRS).replace("= calup 60 189", "= calup 60 289", 1), "out of range"),
    ("", "model_ramp_span"),
])
def test_bad_calibration_log_fails(text, words):
    with pytest.raises(model_bench.ModelError, match=words):
        model_bench.measured_span(text)


def test_span_error_refuses_a_zero_span():
    with pytest.raises(model_bench.ModelError):
        model_bench.span_error(128.0, 0.0)
