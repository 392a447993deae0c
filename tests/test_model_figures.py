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


def test_calibration_tracks_the_unit(tmp_path):
    # CALUP of 1.05 units reads a span 5 % above the design span
    scaled = tmp_path / "scaled.parameters"
    scaled.write_text(DESIGN.read_text().replace("calup_charge_fc      18.225",
                                                 f"calup_charge_fc      {18.225 * 1.05:.4f}"))
    run_model(tmp_path, scaled, [250.0], calibrate=True, calibration_noise=True)
    measured = model_bench.measured_span(model_bench.run_log(tmp_path / "list.codes"))
    assert measured == pytest.approx(128 * 1.05, abs=0.5)


def test_shared_reset_cancels_the_frozen_noise(tmp_path):
    # F1 carries the noise frozen at reset, which F2 - F1 loses
    firsts, differences = [], []
    for seed in range(1, 7):
        run_model(tmp_path, DESIGN, [250.0], calibrate=True, noise=True, seed=seed)
        pairs, _, _ = model_bench.read_calibration(model_bench.run_log(tmp_path / "list.codes"))
        firsts += [first for first, _ in pairs]
        differences += [second - first for first, second in pairs]
    assert len(firsts) == 48
    first_rms, pair_rms = np.std(firsts, ddof=1), np.std(differences, ddof=1)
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
    assert len({second - first for first, second in logs[0][0]}) > 1


def test_noiseless_calibration_repeats_one_pair(tmp_path):
    # without noise every pair resolves alike, so S is a whole number of codes
    run_model(tmp_path, DESIGN, [250.0], calibrate=True)
    text = model_bench.run_log(tmp_path / "list.codes")
    pairs, _, _ = model_bench.read_calibration(text)
    assert len(set(pairs)) == 1
    measured = model_bench.measured_span(text)
    assert measured == int(measured) and abs(measured - 128) <= 1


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
    span = sum(second - first for first, second in pairs) if span is None else span
    return ("".join(f"model_ramp_pair = {first} {second}\n" for first, second in pairs)
            + f"model_ramp_span = {span}\nmodel_ramp_calibration_error = {rejected}\n"
            + "model_ramp_conversions = 3\n")


EIGHT_PAIRS = [(60, 188), (61, 189), (59, 188), (60, 187), (62, 190), (60, 189), (61, 188), (60, 189)]


def test_measured_span_is_the_mean_difference():
    # the eight differences add up to 1025 eighths, 128.125 codes
    assert model_bench.measured_span(calibration_log(EIGHT_PAIRS)) == pytest.approx(128.125)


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
    pairs = [(50, 178), (52, 180), (54, 183), (56, 183)]
    first_rms, pair_rms = model_bench.pair_spread(calibration_log(pairs))
    assert first_rms == pytest.approx(np.std([50, 52, 54, 56], ddof=1))
    assert pair_rms == pytest.approx(np.std([128, 128, 129, 127], ddof=1))


@pytest.mark.parametrize("text, words", [
    (calibration_log(EIGHT_PAIRS, span=1024), "not the sum"),
    (calibration_log(EIGHT_PAIRS, rejected=1), "rejected"),
    (calibration_log(EIGHT_PAIRS[:7]), "7 pairs"),
    (calibration_log(EIGHT_PAIRS).replace("model_ramp_span = 1025\n", ""), "model_ramp_span"),
    (calibration_log(EIGHT_PAIRS).replace("= 1025", "= 10x5"), "model_ramp_span"),
    (calibration_log(EIGHT_PAIRS) + "model_ramp_span = 1025\n", "model_ramp_span"),
    (calibration_log(EIGHT_PAIRS).replace("= 60 188", "= 60 two"), "unparsed"),
    (calibration_log(EIGHT_PAIRS).replace("= 60 188", "= 60 288"), "out of range"),
    ("", "model_ramp_span"),
])
def test_bad_calibration_log_fails(text, words):
    with pytest.raises(model_bench.ModelError, match=words):
        model_bench.measured_span(text)


def test_span_error_refuses_a_zero_span():
    with pytest.raises(model_bench.ModelError):
        model_bench.span_error(128.0, 0.0)
