# =============================================================================
# test_reset_bench.py  --  reading and catch of the reset test
# =============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import reset_bench  # noqa: E402

OVER_RESET = "            OVER              <= 1'b0;\n"


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


# ---------------------------------------------------------------- reading

def test_known_count_is_read():
    output = "unknown: T[3] is x at 501.0 ns (reset)\nchecks = 113\nunknown_outputs = 3\n"
    assert reset_bench.read_figures(output) == {"checks": 113, "unknown_outputs": 3}


@pytest.mark.parametrize("output", [
    "checks = 113\n",
    "unknown_outputs = 0\n",
    "",
])
def test_missing_figure_fails(output):
    with pytest.raises(reset_bench.BenchError, match="printed 0 times"):
        reset_bench.read_figures(output)


@pytest.mark.parametrize("text", ["x", "-1", "2.5", "1e3", ""])
def test_garbled_figure_fails(text):
    with pytest.raises(reset_bench.BenchError, match="not a count"):
        reset_bench.read_figures(f"checks = 113\nunknown_outputs = {text}\n")


def test_repeated_figure_fails():
    with pytest.raises(reset_bench.BenchError, match="printed 2 times"):
        reset_bench.read_figures("checks = 113\nunknown_outputs = 0\nunknown_outputs = 4\n")


def test_bench_that_checks_nothing_fails():
    with pytest.raises(reset_bench.BenchError, match="checked no outputs"):
        reset_bench.read_figures("checks = 0\nunknown_outputs = 0\n")


# ---------------------------------------------------------------- runs

def test_failed_compile_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module arccap_sequencer (input logic CLK;\nendmodule\n")
    with pytest.raises(reset_bench.BenchError, match="iverilog failed"):
        reset_bench.compile_bench(broken, tmp_path)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_bench.main(["--rtl", str(broken)]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_failed_run_fails(tmp_path):
    with pytest.raises(reset_bench.BenchError, match="vvp failed"):
        reset_bench.run_bench(tmp_path / "missing.vvp")


def test_clean_sequencer_has_no_unknown_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_bench.main([]) == 0
    values = figures(capsys.readouterr().out)
    assert values["unknown_outputs"] == "0"
    assert int(values["checks"]) > 100


def test_output_without_reset_value_is_caught(tmp_path, monkeypatch, capsys):
    source = reset_bench.RTL.read_text()
    assert source.count(OVER_RESET) == 1
    planted = tmp_path / "arccap_sequencer.sv"
    planted.write_text("// deliberate test bug: OVER is left without its reset value\n"
                       + source.replace(OVER_RESET, ""))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_bench.main(["--rtl", str(planted)]) == 0
    output = capsys.readouterr().out
    assert int(figures(output)["unknown_outputs"]) > 0
    assert "unknown: OVER is x" in output


def test_conversion_that_never_ends_fails(tmp_path, monkeypatch, capsys):
    source = reset_bench.RTL.read_text()
    assert source.count("DONE  <= 1'b1;") == 1
    planted = tmp_path / "arccap_sequencer.sv"
    planted.write_text("// deliberate test bug: DONE never rises\n"
                       + source.replace("DONE  <= 1'b1;", "DONE  <= 1'b0;"))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_bench.main(["--rtl", str(planted)]) == 1
    captured = capsys.readouterr()
    assert "no DONE within" in captured.err
    assert "unknown_outputs" not in captured.out


# Each edit is a deliberate test bug in a copy of the sequencer: a register
# of the calibration left without its reset value, and the output that must
# then be reported unknown.
CALIBRATION_RESETS = {
    "SPAN": "            SPAN              <= SPAN_UNITY;\n",
    "CODE": "            reciprocal        <= RECIPROCAL_UNITY;\n",
    "CALERR": "            CALERR            <= 1'b0;\n",
}


@pytest.mark.parametrize("output", list(CALIBRATION_RESETS))
def test_calibration_register_without_reset_is_caught(tmp_path, monkeypatch, capsys, output):
    line = CALIBRATION_RESETS[output]
    source = reset_bench.RTL.read_text()
    assert source.count(line) == 1
    planted = tmp_path / "arccap_sequencer.sv"
    planted.write_text(f"// deliberate test bug: {line.split('<=')[0].strip()} has no reset value\n"
                       + source.replace(line, ""))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_bench.main(["--rtl", str(planted)]) == 0
    output_text = capsys.readouterr().out
    assert int(figures(output_text)["unknown_outputs"]) > 0
    assert f"unknown: {output}" in output_text
