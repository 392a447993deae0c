# =============================================================================
# test_sequencer.py  --  sequencer testbench and its command
# =============================================================================

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_bench  # noqa: E402
from sequencer_bench import BenchError  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "fine_sense.patch"
CALIBRATION_FAULT = ROOT / "tests" / "faults" / "calibration_unit_early.patch"
SCRIPT = ROOT / "scripts" / "sequencer_bench.py"


def copy_project(target, skip=()):
    """Copy of the files that the bench reads, less those in skip."""
    for relative in sequencer_bench.SOURCES + list(sequencer_bench.SUITES.values()):
        if relative in skip:
            continue
        (target / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, target / relative)
    return target


def edit_sequencer(root, old, new):
    path = root / "rtl" / "arccap_sequencer.sv"
    text = path.read_text()
    assert text.count(old) == 1, f"no single '{old}' in the sequencer"
    path.write_text(text.replace(old, new))


def failed_lines(output):
    return [line for line in output.splitlines() if line.startswith("FAIL ")]


def bench_text(failures, listed=None, checks=100):
    listed = failures if listed is None else listed
    return ("".join(f"FAIL case {index}\n" for index in range(listed))
            + f"conversions = 62\nchecks = {checks}\nfailures = {failures}\n")


# ---------------------------------------------------------------- clean RTL

@pytest.mark.parametrize("suite, conversions, calibrations, loads",
                         [("design", 208, 17, 12), ("skewed", 200, 1, 0)])
@pytest.mark.parametrize("settle_cycles", [0, 1])
def test_bench_passes(tmp_path, settle_cycles, suite, conversions, calibrations, loads):
    image = sequencer_bench.compile_bench(ROOT, tmp_path, settle_cycles)
    output = sequencer_bench.run_suite(ROOT, image, suite, tmp_path / "bench.log")
    assert sequencer_bench.read_failures(output) == 0, "\n".join(failed_lines(output))
    assert f"conversions = {conversions}" in output.splitlines()
    assert f"calibrations = {calibrations}" in output.splitlines()
    assert f"loads = {loads}" in output.splitlines()


def test_design_suite_spans_both_sides_of_128(tmp_path):
    image = sequencer_bench.compile_bench(ROOT, tmp_path, 0)
    output = sequencer_bench.run_suite(ROOT, image, "design", tmp_path / "bench.log")
    spans = [int(line.split("SPAN ")[1].split(",")[0]) for line in output.splitlines()
             if "pairs sum to" in line and line.endswith("CALERR 0")]
    rejected = [line for line in output.splitlines() if "pairs sum to" in line and line.endswith("CALERR 1")]
    assert min(spans) < 1000 and max(spans) > 1060
    assert any(span % 8 for span in spans) and any(span % 8 == 0 and span != 1024 for span in spans)
    assert len(rejected) == 5
    assert "calibration, codes clipped at 0: pairs sum to 7742, SPAN 1024, CALERR 1" in output


def test_command_prints_sum(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"
    assert len(list(tmp_path.glob("sequencer_*.log"))) == 4


@pytest.mark.parametrize("arguments", [[], ["+suite=nosuch"]])
def test_bench_refuses_missing_suite(tmp_path, arguments):
    image = sequencer_bench.compile_bench(ROOT, tmp_path, 0)
    parameters = ROOT / sequencer_bench.SUITES["design"]
    result = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}", *arguments],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# ---------------------------------------------------------------- reading

def test_read_failures_counts_listed_lines():
    assert sequencer_bench.read_failures(bench_text(3)) == 3
    assert sequencer_bench.read_failures(bench_text(0)) == 0


@pytest.mark.parametrize("order", [(2, 0, 5, 0), (0, 5, 0, 2)])
def test_runs_add_up(tmp_path, monkeypatch, order):
    outputs = iter(order)
    monkeypatch.setattr(sequencer_bench, "compile_bench",
                        lambda root, folder, settle_cycles: tmp_path / "image.vvp")
    monkeypatch.setattr(sequencer_bench, "run_suite",
                        lambda root, image, suite, log: bench_text(next(outputs)))
    assert sequencer_bench.bench_failures(ROOT, tmp_path) == 7


@pytest.mark.parametrize("text", [
    "conversions = 62\nchecks = 100\n",
    "",
    "checks = 100\nfailures = two\n",
    "checks = 100\nfailures = -1\n",
    "checks = 100\nfailures = 1.5\n",
    "checks = 100\nfailures =\n",
    "checks = 100\nfailures = 0\nfailures = 0\n",
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        sequencer_bench.read_failures(text)


@pytest.mark.parametrize("failures, listed", [(0, 1), (2, 1)])
def test_count_must_match_listed_lines(failures, listed):
    with pytest.raises(BenchError, match="lists"):
        sequencer_bench.read_failures(bench_text(failures, listed))


def test_compile_failure_fails(tmp_path):
    root = copy_project(tmp_path / "project")
    bench = root / "benches" / "sequencer_tb.sv"
    bench.write_text(bench.read_text().replace("endmodule", ""))
    with pytest.raises(BenchError, match="iverilog"):
        sequencer_bench.bench_failures(root, tmp_path)


def test_missing_parameters_fail(tmp_path):
    root = copy_project(tmp_path / "project", skip=[sequencer_bench.SUITES["skewed"]])
    with pytest.raises(BenchError, match="vvp failed"):
        sequencer_bench.bench_failures(root, tmp_path)


def test_command_fails_without_its_sources(tmp_path):
    root = copy_project(tmp_path / "project", skip=["model/arccap_model.sv"])
    (root / "scripts").mkdir()
    shutil.copy(SCRIPT, root / "scripts")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "scripts/sequencer_bench.py"], cwd=root,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# ---------------------------------------------------------------- planted bugs

def test_planted_calibration_fault(tmp_path):
    root = copy_project(tmp_path / "project")
    result = subprocess.run(["patch", "-p1", "-i", str(CALIBRATION_FAULT)], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert CALIBRATION_FAULT.read_text().startswith("This is a deliberate test bug")
    folder = tmp_path / "run"
    folder.mkdir()
    assert sequencer_bench.bench_failures(root, folder) > 0
    lines = [line for log in folder.glob("*.log") for line in failed_lines(log.read_text())]
    assert any("CALUP edges" in line for line in lines)
    assert any("calibration after reset: the pairs sum to" in line and "must accept" in line
               for line in lines)


def test_planted_fine_sense_fault(tmp_path):
    root = copy_project(tmp_path / "project")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = tmp_path / "run"
    folder.mkdir()
    assert sequencer_bench.bench_failures(root, folder) > 0
    fine = [line for log in folder.glob("*.log") for line in failed_lines(log.read_text())
            if "fine code" in line]
    assert fine


# Each edit is a deliberate test bug in a copy of the sequencer, with the
# words that the bench must then print in one of its FAIL lines.
SCHEDULE_BUGS = {
    "sampling switch opens a cycle early": (
        "localparam int SAMPLE_OPEN = COARSE_6 + 2;",
        "localparam int SAMPLE_OPEN = COARSE_6 + 1;",
        "SMP edges"),
    "comparator clocked in the residue cycle": (
        "enable <= is_decision(mode, int'(cycle) + 1);",
        "enable <= is_decision(mode, int'(cycle) + 1) || (mode == CONVERT && cycle == COARSE_6);",
        "CMPCLK edges"),
    "DONE a cycle late": (
        "localparam int FINE_LAST   = FINE_FIRST + 7;",
        "localparam int FINE_LAST   = FINE_FIRST + 8;",
        "DONE edges"),
    "OVER missing at fine code 0": (
        "|| F == 8'd0 || F == 8'd255;",
        "|| F == 8'd255;",
        "-40.000 fF, SPAN 1024: OVER 0, expected 1"),
    "START taken in the last fine cycle": (
        "                    if (cycle == FINE_LAST) begin",
        "                    if (START && cycle == FINE_LAST - 1) begin\n"
        "                        cycle <= '0;\n"
        "                    end else if (cycle == FINE_LAST) begin",
        "333.300 fF"),
    "every pair difference taken F2 - F1": (
        "assign difference   = (unit == CALUP_UNIT) ? rise : -rise;",
        "assign difference   = rise;",
        "calibration after reset: SPAN 1024 CALERR 1, pairs sum to 8190 from SPAN 1024"),
    "CALDN pair difference taken F2 - F1": (
        "assign difference   = (unit == CALUP_UNIT) ? rise : -rise;",
        "assign difference   = (unit != B0_UNIT) ? rise : -rise;",
        "calibration after reset: SPAN 1024 CALERR 1, pairs sum to 8190 from SPAN 1024"),
    "B[0] stepped in the CALDN pairs": (
        "assign lsb_low = mode == CALIBRATE && unit == B0_UNIT",
        "assign lsb_low = mode == CALIBRATE && unit == CALDN_UNIT",
        "B[0] edges"),
    "one pair short": (
        "localparam int PAIRS       = 64;",
        "localparam int PAIRS       = 63;",
        "calibration after reset: 126 held residues"),
    "clipped codes not rejected": (
        "    assign clipped_next = clipped || F == 8'd0 || F == 8'd255\n"
        "                                  || first_fine == 8'd0 || first_fine == 8'd255;",
        "    assign clipped_next = 1'b0;",
        "calibration, codes clipped at 0: SPAN 968 CALERR 0, pairs sum to 7742 with a clipped code"),
    "SPAN truncated from the sum of the pairs": (
        "SPAN       <= eighths[10:0];",
        "SPAN       <= 11'(total >>> 3);",
        "calibration after reset: SPAN 1023 CALERR 0, pairs sum to 8190"),
    "START lost in the pairs": (
        "                CALIBRATE: begin\n"
        "                    if (START)\n"
        "                        start_pending <= 1'b1;\n",
        "                CALIBRATE: begin\n",
        "313.875 fF"),
    "START lost in the division": (
        "                DIVIDE: begin\n"
        "                    if (START)\n"
        "                        start_pending <= 1'b1;\n",
        "                DIVIDE: begin\n",
        "213.875 fF"),
    "CALUP left high after the pair": (
        "                        CALUP <= 1'b0;\n"
        "                        CALDN <= 1'b1;\n"
        "                        F     <= FINE_START;\n"
        "                    end else",
        "                        CALDN <= 1'b1;\n"
        "                        F     <= FINE_START;\n"
        "                    end else",
        "CALUP edges"),
    "CALDN left low after the pair": (
        "                        CALDN <= 1'b1;\n"
        "                        F     <= FINE_START;\n"
        "                    end else",
        "                        F     <= FINE_START;\n"
        "                    end else",
        "CALDN edges"),
    "span applied with the wrong sign": (
        "assign fine_offset = {~F[7], F[6:0]};",
        "assign fine_offset = {F[7], ~F[6:0]};",
        "CODE"),
    "span load taken on its level": (
        "assign load_edge   = SPAN_LOAD && !load_seen;",
        "assign load_edge   = SPAN_LOAD;",
        "0.000 fF, SPAN 1013: no DONE within"),
    "kept span load read from SPAN_IN when served": (
        "assign load_value  = load_edge ? SPAN_IN : load_request;",
        "assign load_value  = SPAN_IN;",
        "load during a conversion: SPAN 977 CALERR 0 after loading 1070"),
    "span load accepted below the window": (
        "{1'b0, load_value} >= SPAN_LOW",
        "{1'b0, load_value} >= SPAN_LOW - 1",
        "load of 959: SPAN 959 CALERR 0"),
    "span load rejected at the top of the window": (
        "{1'b0, load_value} <= SPAN_HIGH",
        "{1'b0, load_value} < SPAN_HIGH",
        "load of 1088: SPAN 960 CALERR 1"),
    "calibration after reset run after a load at release": (
        "                        calibrate_pending <= CAL;\n",
        "                        calibrate_pending <= CAL || calibrate_pending;\n",
        "idle after a load at release"),
    "START lost at the edge of a span load": (
        "                        start_pending     <= start_pending || START;\n"
        "                        calibrate_pending <= CAL;\n",
        "                        calibrate_pending <= CAL;\n",
        "202.000 fF, SPAN 1013: no DONE within"),
    "CAL lost at the edge of a span load": (
        "                        calibrate_pending <= CAL;\n",
        "                        calibrate_pending <= 1'b0;\n",
        "calibration after a span load: RST edges"),
    "span load applied during a conversion": (
        "                CONVERT: begin\n"
        "                    if (cycle == FINE_LAST) begin",
        "                CONVERT: begin\n"
        "                    if (load_edge)\n"
        "                        SPAN <= SPAN_IN;\n"
        "                    if (cycle == FINE_LAST) begin",
        "202.000 fF, SPAN 1070: CODE"),
}


@pytest.mark.parametrize("bug", list(SCHEDULE_BUGS))
def test_schedule_bugs_are_caught(tmp_path, bug):
    old, new, words = SCHEDULE_BUGS[bug]
    root = copy_project(tmp_path / "project")
    edit_sequencer(root, old, new)
    image = sequencer_bench.compile_bench(root, tmp_path, 0)
    output = sequencer_bench.run_suite(root, image, "design", tmp_path / "bench.log")
    assert sequencer_bench.read_failures(output) > 0
    assert any(words in line for line in failed_lines(output)), "\n".join(failed_lines(output))


# ---------------------------------------------------------------- sequencer bank

BANK_DECK = ROOT / "tests" / "cases" / "bank_span.sp"
BANK_SOURCES = ["rtl/arccap_sequencer.sv", "benches/arccap_bank.sv"]
BANK_ARGUMENTS = 'sim_args=["arccap_bank1.vvp" "+span=1088"]'


def run_bank(folder, arguments):
    """The bank deck with its own d_cosim arguments; exit status and output."""
    image = folder / "arccap_bank1.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "arccap_bank", "-P", "arccap_bank.N=1",
                            "-o", str(image), *(str(ROOT / source) for source in BANK_SOURCES)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    text = BANK_DECK.read_text()
    assert text.count(BANK_ARGUMENTS) == 1
    (folder / BANK_DECK.name).write_text(text.replace(BANK_ARGUMENTS, arguments))
    result = subprocess.run(["ngspice", "-b", BANK_DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def bank_figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if line.startswith("bank_"))


def test_bank_loads_given_span(tmp_path):
    status, output = run_bank(tmp_path, BANK_ARGUMENTS)
    assert status == 0, output
    assert "arccap_bank: converter 0 loaded SPAN 1088" in output
    figures = bank_figures(output)
    assert figures["bank_code"] == "8" and figures["bank_over"] == "1"
    assert float(figures["bank_done_us"]) == pytest.approx(41.5, abs=0.1)


def test_bank_without_span_keeps_unity(tmp_path):
    status, output = run_bank(tmp_path, 'sim_args=["arccap_bank1.vvp"]')
    assert status == 0, output
    assert "loaded SPAN" not in output
    figures = bank_figures(output)
    assert figures["bank_code"] == "0" and figures["bank_over"] == "1"
    assert float(figures["bank_done_us"]) == pytest.approx(20.5, abs=0.1)


@pytest.mark.parametrize("argument, words", [
    ("+span=959", "holds SPAN 1024 CALERR 1 after loading 959"),
    ("+span=1089", "holds SPAN 1024 CALERR 1 after loading 1089"),
    ("+span=10x8", "+span=10x8 is not a span"),
    ("+span=", "+span= is not a span"),
    ("+span=4096", "+span=4096 does not fit SPAN_IN"),
])
def test_bank_stops_on_refused_span(tmp_path, argument, words):
    status, output = run_bank(tmp_path, f'sim_args=["arccap_bank1.vvp" "{argument}"]')
    assert status != 0
    assert words in output
    assert "bank_code" not in output
