# =============================================================================
# test_typical_conversion.py  --  main command arguments, header and reading
# =============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import convert_run  # noqa: E402
import typical_conversion as tc  # noqa: E402

# codes of a conversion at tt, residue amplifier extracted, reltol 3e-5
CODES_TT = {0: 182, 250: 3178, 500: 6175}


def log(code="3187", done="1", over="0", offset="1172.76"):
    return (f"noise\nconverter_one_sensor_ff = 250\nconverter_one_code = {code}\n"
            f"converter_one_over = {over}\nconverter_one_done = {done}\n"
            f"converter_one_offset_uv = {offset}\nend\n")


def netlists(root):
    """Empty stand-ins for the netlists that make writes."""
    for leaf in tc.LEAVES:
        path = root / "build" / "xschem" / f"{leaf}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    drawn = root / tc.DRAWN
    drawn.parent.mkdir(parents=True, exist_ok=True)
    drawn.write_text("")


def stand_in(codes, overs=(), calls=None):
    """Conversions that give the listed code of each sensor value."""
    def simulate(folder):
        sensor = float((folder / "sensor.spice").read_text().split("=")[1].strip().removesuffix("f"))
        if calls is not None:
            calls.append(folder)
        return {"sensor_ff": sensor, "code": codes[sensor], "over": int(sensor in overs),
                "done": 1, "offset_uv": 1172.76, "conversion_us": 18.5, "power_mw": 0.4674}
    return simulate


# ---------------------------------------------------------------- arguments

def test_defaults_are_250_ff_at_tt():
    assert tc.arguments([]) == (250.0, "tt")


@pytest.mark.parametrize("argv, expected", [
    (["--sensor", "120", "--corner", "slow"], (120.0, "slow")),
    (["--corner", "fast", "--sensor", "0"], (0.0, "fast")),
    (["--sensor", "500"], (500.0, "tt")),
    (["--sensor", "12.5e1"], (125.0, "tt")),
])
def test_sensor_and_corner_are_taken(argv, expected):
    assert tc.arguments(argv) == expected


@pytest.mark.parametrize("argv, words", [
    (["--sensor", "abc"], "must be a number"),
    (["--sensor", ""], "must be a number"),
    (["--sensor", "-10"], "within 0 to 500"),
    (["--sensor", "500.1"], "within 0 to 500"),
    (["--sensor", "nan"], "within 0 to 500"),
    (["--sensor", "inf"], "within 0 to 500"),
    (["--corner", "nocorner"], "unknown corner 'nocorner'"),
    (["--corner", "TT"], "unknown corner"),
])
def test_bad_input_is_refused_before_any_simulation(argv, words, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(convert_run, "simulate", stand_in({}, calls=calls))
    assert tc.main(argv) == 2
    assert words in capsys.readouterr().err
    assert calls == []


# ---------------------------------------------------------------- corner header

@pytest.mark.parametrize("corner, files, temp, vdd", [
    ("tt", ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "corners/tt.spice",
            "res_typical__cap_typical.spice", "res_typical__cap_typical__lin"], "27", "1.8"),
    ("slow", ["parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "corners/ss.spice",
              "corners/ss/specialized_cells", "res_high__cap_high.spice"], "-40", "1.7"),
    ("fast", ["parameters_fet_ff", "parameters_res_low", "parameters_cap_low", "corners/ff.spice",
              "res_low__cap_low__lin"], "85", "1.9"),
])
def test_header_of_each_corner(corner, files, temp, vdd):
    text = "\n".join(tc.header(corner))
    for name in files:
        assert name in text
    assert f".temp {temp}\n" in text and text.endswith(f".param vdd={vdd}")
    assert "MC_MM_SWITCH=0" in text


def test_header_files_are_in_the_kit():
    for corner in tc.CORNERS:
        for line in tc.header(corner):
            if line.startswith(".include"):
                assert pathlib.Path(line.split()[1]).is_file(), line


def test_no_other_corner_in_a_header():
    text = "\n".join(tc.header("slow"))
    assert "_tt" not in text and "_ff" not in text and "cap_low" not in text


# ---------------------------------------------------------------- reading

def test_reading_from_the_corner_calibration():
    assert tc.reading_ff(3187, 195, 6187) == pytest.approx(249.666, abs=1e-3)
    assert tc.reading_ff(195, 195, 6187) == 0
    assert tc.reading_ff(6187, 195, 6187) == 500


def test_reading_below_zero_is_kept():
    assert tc.reading_ff(183, 195, 6187) == pytest.approx(-1.001, abs=1e-3)


def test_falling_calibration_fails():
    with pytest.raises(convert_run.ConversionError, match="does not rise"):
        tc.reading_ff(3187, 6187, 195)


def test_log_of_a_typical_conversion():
    figures = convert_run.read_converter(log())
    assert (figures["code"], figures["over"], figures["offset_uv"]) == (3187, 0, 1172.76)
    assert convert_run.read_converter(log(over="1"))["over"] == 1


@pytest.mark.parametrize("text", [
    "nothing printed\n",
    log(code="31x7"),
    log(done="0"),
    log(code="9000"),
    log(code="12.5"),
    log().replace("converter_one_offset_uv = 1172.76\n", ""),
])
def test_bad_logs_fail(text):
    with pytest.raises(convert_run.ConversionError):
        convert_run.read_converter(text)


# ---------------------------------------------------------------- command

def test_three_conversions_at_the_corner(monkeypatch, capsys, tmp_path):
    calls = []
    monkeypatch.setenv("SPICE_USERINIT_DIR", "unset")
    monkeypatch.setattr(tc, "ROOT", tmp_path)
    netlists(tmp_path)
    monkeypatch.setattr(convert_run, "simulate", stand_in(CODES_TT, calls=calls))
    assert tc.main(["--sensor", "250", "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert "code        = 3178\n" in out and "over        = 0\n" in out and "done        = 1\n" in out
    assert "time        = 18.50 us" in out and "power       = 0.467 mW" in out
    assert "capacitance = 249.96 fF" in out
    assert "residue amplifier extracted" in out and "at tt (tt, 1.8 V, 27 C)" in out
    assert sorted(folder.name for folder in calls) == ["sensor_full", "sensor_sensor", "sensor_zero"]
    header = (tmp_path / "build" / "typical" / "tt" / "sensor_sensor" / "header.spice").read_text()
    assert "reltol=3e-5" in header and "parameters_fet_tt" in header


def test_slow_corner_names_itself_and_flags_over(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "unset")
    monkeypatch.setattr(tc, "ROOT", tmp_path)
    netlists(tmp_path)
    monkeypatch.setattr(convert_run, "simulate",
                        stand_in({0.0: 178, 120.0: 1377, 500.0: 5171}, overs=(120.0,)))
    assert tc.main(["--sensor", "120", "--corner", "slow"]) == 0
    out = capsys.readouterr().out
    assert "at slow (ss, 1.7 V, -40 C)" in out
    assert "code        = 1377  OVER\n" in out and "over        = 1\n" in out
    assert "capacitance = 120.07 fF (two-point calibration at slow)" in out
    header = (tmp_path / "build" / "typical" / "slow" / "sensor_zero" / "header.spice").read_text()
    assert "parameters_fet_ss" in header


def test_conversions_take_the_kit_simulator_settings(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "unset")
    monkeypatch.setattr(tc, "ROOT", tmp_path)
    netlists(tmp_path)
    monkeypatch.setattr(convert_run, "simulate", stand_in(CODES_TT))
    assert tc.main([]) == 0
    init = tmp_path / "build" / "typical" / "spice"
    assert tc.os.environ["SPICE_USERINIT_DIR"] == str(init)
    settings = (init / ".spiceinit").read_text()
    assert "ngbehavior=hsa" in settings and settings.endswith("set num_threads=1\n")


def test_missing_kit_settings_fail(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "unset")
    monkeypatch.setattr(tc, "ROOT", tmp_path)
    netlists(tmp_path)
    monkeypatch.setattr(tc, "KIT_INIT", tmp_path / "nokit" / "spinit")
    monkeypatch.setattr(convert_run, "simulate", stand_in(CODES_TT))
    assert tc.main([]) == 1
    assert "no ngspice settings" in capsys.readouterr().err


def test_failed_conversion_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "unset")
    def failing(folder):
        raise convert_run.ConversionError(f"ngspice exited with 1; see {folder}/run.log")

    monkeypatch.setattr(tc, "ROOT", tmp_path)
    netlists(tmp_path)
    monkeypatch.setattr(convert_run, "simulate", failing)
    assert tc.main([]) == 1
    assert "ngspice exited" in capsys.readouterr().err


def test_conversion_without_timing_fails(monkeypatch, capsys, tmp_path):
    def untimed(folder):
        figures = stand_in(CODES_TT)(folder)
        del figures["power_mw"]
        return figures

    monkeypatch.setenv("SPICE_USERINIT_DIR", "unset")
    monkeypatch.setattr(tc, "ROOT", tmp_path)
    netlists(tmp_path)
    monkeypatch.setattr(convert_run, "simulate", untimed)
    assert tc.main([]) == 1
    assert "printed no power_mw" in capsys.readouterr().err


def test_run_folder_holds_the_deck_includes(tmp_path):
    folder = convert_run.prepare(tmp_path / "run", tc.header(), ["/cells/a.spice"], 40)
    assert (folder / "sensor.spice").read_text() == ".param sensor = 40f\n"
    assert (folder / "cells.spice").read_text() == ".include /cells/a.spice\n"
    assert (folder / "arccap_bank1.vvp").is_symlink()


def test_missing_extraction_fails_before_simulating(monkeypatch, capsys, tmp_path):
    calls = []
    monkeypatch.setenv("SPICE_USERINIT_DIR", "unset")
    monkeypatch.setattr(tc, "ROOT", tmp_path)
    netlists(tmp_path)
    (tmp_path / tc.DRAWN).unlink()
    monkeypatch.setattr(convert_run, "simulate", stand_in(CODES_TT, calls=calls))
    assert tc.main(["--sensor", "250"]) == 1
    assert str(tc.DRAWN) in capsys.readouterr().err
    assert calls == []
