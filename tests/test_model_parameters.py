# =============================================================================
# test_model_parameters.py  --  block-run logs into the model's parameter file
# =============================================================================

import math
import pathlib
import stat
import sys

import pytest

from spice_case import run_single

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import model_parameters as mp  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# what the four case logs print
KNOWN = {
    "vdd_v": 1.8, "vref_v": 0.8999, "excite_charge_fc": 19.25, "excite_swing_v": 1.79999,
    "t0_charge_fc": -153.0, "t1_charge_fc": -153.1, "t2_charge_fc": -153.2, "t3_charge_fc": -153.3,
    "t4_charge_fc": -153.4, "t5_charge_fc": -153.5, "t6_charge_fc": -153.6,
    "b0_charge_fc": -19.125, "b1_charge_fc": -38.5, "b2_charge_fc": -76.75, "half_charge_fc": -9.625,
    "calup_charge_fc": 19.27, "caldn_charge_fc": -19.2,
    "c2_empty_ff": 43.125, "c2_full_ff": 43.25,
    "amp_offset_v": 0.00125, "reset_step_v": 0.036, "settle_tau_ns": 110.5, "slew_v_per_us": 20.5,
    "res_low_v": 2.9e-05, "res_high_v": 1.785, "top_offset_v": 5.8e-05,
    "f0_step_v": 0.003515625, "f1_step_v": 0.00703125, "f2_step_v": 0.0140625, "f3_step_v": 0.028125,
    "f4_step_v": 0.05625, "f5_step_v": 0.1125, "f6_step_v": 0.225, "f7_step_v": 0.45,
    "comparator_offset_v": 0.00203125, "noise_reset_ff_rms": 0.121, "noise_sample_ff_rms": 0.033,
}


def case_log(deck):
    return (CASES / f"{deck}.txt").read_text()


def all_values():
    values = {}
    for deck in mp.DECKS:
        values.update(mp.read_log(deck, case_log(deck)))
    return values


# ---------------------------------------------------------------- log reading

def test_case_logs_give_the_known_values():
    assert all_values() == KNOWN
    assert set(KNOWN) == set(mp.NAMES)


def test_every_parameter_comes_from_one_deck():
    printed = [name for names in mp.DECKS.values() for name in names]
    assert sorted(printed) == sorted(mp.NAMES)


def test_meas_lines_are_not_figures():
    values = mp.read_log("model_settling", case_log("model_settling"))
    assert "reset" not in values and "step_cells_ff" not in values
    assert values["res_low_v"] == 2.9e-05


def test_missing_figure_fails():
    text = case_log("model_arrays").replace("t3_charge_fc = -153.3\n", "")
    with pytest.raises(mp.ParameterError, match="t3_charge_fc"):
        mp.read_log("model_arrays", text)


@pytest.mark.parametrize("garbled", ["f4_step_v =", "f4_step_v = 0.05.625", "f4_step_v = nan",
                                     "f4_step_v = inf", "f4_step_v = 5,6e-2"])
def test_garbled_figure_fails(garbled):
    text = case_log("model_arrays").replace("f4_step_v = 0.05625", garbled)
    with pytest.raises(mp.ParameterError, match="f4_step_v"):
        mp.read_log("model_arrays", text)


def test_figure_printed_twice_fails():
    text = case_log("model_comparator") + "comparator_offset_v = 0.004\n"
    with pytest.raises(mp.ParameterError, match="twice"):
        mp.read_log("model_comparator", text)


def test_log_of_a_failed_run_fails():
    with pytest.raises(mp.ParameterError, match="measure_settle"):
        mp.read_log("model_settling", (CASES / "model_settling_failed.txt").read_text())


def test_error_line_fails_even_with_every_figure():
    text = case_log("model_amplifier").replace(
        "vref_v = 0.8999", "Error: RHS \"v(vref)\" invalid\nvref_v = 0.8999")
    with pytest.raises(mp.ParameterError, match="error"):
        mp.read_log("model_amplifier", text)


# ---------------------------------------------------------------- plausibility

def test_known_values_pass_the_checks():
    assert mp.check(dict(KNOWN)) == KNOWN


@pytest.mark.parametrize("name, value", [
    ("t3_charge_fc", 153.3),          # sign lost
    ("b1_charge_fc", -19.25),         # half the charge
    ("half_charge_fc", -19.25),       # HALF and B[0] swapped
    ("f7_step_v", 0.9),               # twice VDD/4
    ("f2_step_v", 0.028125),          # F[2] equal to F[3]
    ("f0_step_v", 0.0),               # a bit that never moves TOP
    ("c2_full_ff", 86.5),             # twice four units
    ("excite_swing_v", 0.9),
    ("res_high_v", 0.9),
    ("noise_reset_ff_rms", 0.0),
    ("noise_sample_ff_rms", 0.0),
    ("noise_sample_ff_rms", 0.33),     # the whole noise taken at every sample
    ("calup_charge_fc", -19.27),      # CALUP driven the wrong way
    ("caldn_charge_fc", 19.2),
    ("calup_charge_fc", 38.54),       # two units
])
def test_implausible_values_fail(name, value):
    values = dict(KNOWN, **{name: value})
    with pytest.raises(mp.ParameterError, match=name.split("_")[0]):
        mp.check(values)


def test_supply_of_another_corner_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    with pytest.raises(mp.ParameterError, match="vdd_v"):
        mp.check(dict(KNOWN))


def test_one_missing_unit_still_passes():
    # a thermometer group of seven units is a design fault for the model to show
    values = dict(KNOWN, t3_charge_fc=-153.3 * 7 / 8)
    assert mp.check(values)["t3_charge_fc"] == pytest.approx(-134.1375)


# ---------------------------------------------------------------- parameter file

def test_parameter_file_round_trips(tmp_path):
    text = mp.render(KNOWN, "slow", "7")
    lines = text.splitlines()
    assert lines[0] == "# written by scripts/model_parameters.py, corner slow, seed 7"
    assert [line.split()[0] for line in lines[1:]] == list(mp.NAMES)
    columns = {len(line) - len(line.split()[1]) for line in lines[1:]}
    assert len(columns) == 1
    path = tmp_path / "model.parameters"
    path.write_text(text)
    assert mp.read_parameters(path) == KNOWN


# ---------------------------------------------------------------- whole runs

def fake_ngspice(folder, failing=None):
    """An ngspice stand-in that prints each deck's case log, or exits 1 for one deck."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!/usr/bin/env python3
import pathlib, sys
deck = pathlib.Path(sys.argv[-1]).stem
print(pathlib.Path({str(CASES)!r}, deck + ".txt").read_text())
sys.exit(1 if deck == {failing!r} else 0)
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    return monkeypatch


def test_collect_writes_the_file(tmp_path, signoff_environment):
    bin_folder = fake_ngspice(tmp_path / "bin")
    signoff_environment.setenv("PATH", f"{bin_folder}:{mp.os.environ['PATH']}")
    values = mp.collect(tmp_path / "run")
    assert values == KNOWN
    written = tmp_path / "run" / "model.parameters"
    assert written.read_text().startswith("# written by scripts/model_parameters.py, corner fast, seed 3\n")
    assert mp.read_parameters(written) == KNOWN
    header = (tmp_path / "run" / "model_settling" / "header.spice").read_text()
    assert header == f".include {tmp_path / 'header.spice'}\n"


def test_collect_fails_when_a_simulation_fails(tmp_path, signoff_environment):
    bin_folder = fake_ngspice(tmp_path / "bin", failing="model_comparator")
    signoff_environment.setenv("PATH", f"{bin_folder}:{mp.os.environ['PATH']}")
    with pytest.raises(mp.ParameterError, match="model_comparator exited with 1"):
        mp.collect(tmp_path / "run")
    assert not (tmp_path / "run" / "model.parameters").exists()


def test_collect_fails_without_ngspice(tmp_path, signoff_environment):
    (tmp_path / "empty").mkdir()
    signoff_environment.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(mp.ParameterError, match="could not start"):
        mp.collect(tmp_path / "run")


def test_collect_needs_the_signoff_files(tmp_path, signoff_environment):
    signoff_environment.delenv("SIGNOFF_NETLIST")
    with pytest.raises(mp.ParameterError, match="SIGNOFF_NETLIST"):
        mp.collect(tmp_path / "run")


def test_main_exits_nonzero_on_failure(tmp_path, signoff_environment, capsys):
    bin_folder = fake_ngspice(tmp_path / "bin", failing="model_arrays")
    signoff_environment.setenv("PATH", f"{bin_folder}:{mp.os.environ['PATH']}")
    assert mp.main(["model_parameters.py", str(tmp_path / "run")]) == 1
    assert "model_arrays exited with 1" in capsys.readouterr().err


# ---------------------------------------------------------------- shared block measures

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def rc_noise(resistance, capacitance, low=1e4, high=1e10):
    """rms thermal noise of R onto C between two frequencies."""
    tau = resistance * capacitance
    share = 2 / math.pi * (math.atan(2 * math.pi * high * tau) - math.atan(2 * math.pi * low * tau))
    return math.sqrt(BOLTZMANN * KELVIN / capacitance * share)


def test_comparator_offset_known(tmp_path):
    output, figures = run_single("model_offset_known.sp", tmp_path)
    # nine halvings of +-80 mV leave the flip point within 0.16 mV
    assert abs(figures["offset_v"] - 3.1e-3) <= 80e-3 / 2**9, output


@pytest.mark.parametrize("case", ["model_offset_inverted.sp", "model_offset_no_steps.sp"])
def test_comparator_offset_refuses(tmp_path, case):
    output, figures = run_single(case, tmp_path)
    assert "Error: measure_threshold:" in output
    assert "offset_v" not in figures


def test_noise_estimate_known(tmp_path):
    output, figures = run_single("model_noise_known.sp", tmp_path)
    assert figures["c2_ff"] == pytest.approx(40.0, rel=1e-3), output
    assert figures["csense_ff"] == pytest.approx(2000.0, rel=1e-3), output

    # TOP: 10 kohm on 1 pF, and the 1 Tohm current noise through C2 and that filter
    tau = 10e3 * 1e-12
    def tail(frequency):
        return -1 / frequency - 2 * math.pi * tau * math.atan(2 * math.pi * tau * frequency)
    current = 4 * BOLTZMANN * KELVIN / 1e12 / (2 * math.pi * 40e-15) ** 2 * (tail(1e10) - tail(1e4))
    amplifier = math.sqrt(rc_noise(10e3, 1e-12) ** 2 + current)
    reference = rc_noise(1e3, 20e-12)
    comparator = math.sqrt(4 * BOLTZMANN * KELVIN / (0.5e-3 * 0.5e-9))
    assert figures["amplifier_uv"] == pytest.approx(amplifier * 1e6, rel=1e-3), output
    assert figures["reference_uv"] == pytest.approx(reference * 1e6, rel=1e-3), output
    assert figures["comparator_uv"] == pytest.approx(comparator * 1e6, rel=1e-3), output
    assert 0 < figures["reset_uv"] < 1e-3, output

    reset = figures["reset_uv"] * 1e-6
    total = math.sqrt((reset * 2e-12) ** 2 + (amplifier * 40e-15) ** 2 + (comparator * 40e-15) ** 2
                      + 2 * (reference * 2e-12) ** 2) / 1.8 * 1e15
    assert figures["total_ff"] == pytest.approx(total, rel=1e-3), output


def test_noise_estimate_refuses_without_points(tmp_path):
    output, figures = run_single("model_noise_no_points.sp", tmp_path)
    assert "Error: measure_noise_estimate:" in output
    assert "total_ff" not in figures
