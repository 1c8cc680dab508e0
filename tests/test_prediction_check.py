import hashlib
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from jurna.check.prediction import Bars, CheckError, load_bars, main

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/r2r_opamp.toml"
CASES = ROOT / "tests/cases/prediction"
REAL_REPORT = CASES / "r2r_opamp/report.json"
REAL_SIZING = CASES / "sizing.json"
REAL_NETLIST = CASES / "r2r_opamp.spice"
REAL_GBW_MISSES = ["tt", "ss_cold", "ff_cold", "sf_cold", "fs_cold"]
RUN = "make netlist at commit 0000000, a test case"

UNITS = {"gbw": "MHz", "noise_1k": "nV/rtHz", "noise_100k": "nV/rtHz"}
KEYS = {"gbw": "gbw_mhz", "noise_1k": "noise_1k_nv", "noise_100k": "noise_100k_nv"}
SIMULATED = {"tt": (3.0, 90.0, 33.0), "ss_hot": (2.4, 100.0, 42.0)}


# CASE BUILDER

def figures(values):
    return dict(zip(UNITS, values))


def write_case(folder, simulated=None, predicted=None, kind="schematic", report=True, extra_lines=()):
    """sizing.json, report.json and values.csv of a made-up run. Every
    prediction equals the simulation unless predicted names it."""
    simulated = {corner: figures(values) for corner, values in (simulated or SIMULATED).items()}
    predictions = {corner: dict(values) for corner, values in simulated.items()}
    for (corner, figure), value in (predicted or {}).items():
        predictions[corner][figure] = value
    sizing = {"predictions": {corner: {KEYS[figure]: value for figure, value in values.items()}
                              for corner, values in predictions.items()},
              "run": {"run": RUN, "tables": {}}}
    (folder / "sizing.json").write_text(json.dumps(sizing))
    netlist = folder / "r2r_opamp.spice"
    netlist.write_text(f"* r2r_opamp: written by jurna.sizer in the run {RUN}\n.subckt r2r_opamp VDD VSS INP INN OUT\n"
                       ".ends r2r_opamp\n")

    lines = ["row,where,value,unit,netlist", "gain,tt,82.2,dB," + kind]
    for figure in UNITS:
        lines += [f"{figure},{corner},{values[figure]!r},{UNITS[figure]},{kind}" for corner, values in simulated.items()]
    lines += list(extra_lines)
    spec = folder / "r2r_opamp/spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")

    if report:
        suffix = ".schematic" if kind == "schematic" else ""
        worst = {figure: (min if figure == "gbw" else max)(values[figure] for values in simulated.values())
                 for figure in UNITS}
        data = {"version": "1.6c", "name": "r2r_opamp", "verdict": "OPEN",
                "figures": {f"spec.{figure}{suffix}": value for figure, value in worst.items()},
                "inputs": {str(netlist): hashlib.sha256(netlist.read_bytes()).hexdigest()}}
        (folder / "r2r_opamp/report.json").write_text(json.dumps(data))
    return folder


def check(capsys, folder, *extra, report=True):
    argv = ["--spec", str(SPEC), "--sizing", str(folder / "sizing.json"), "--netlist", str(folder / "r2r_opamp.spice")]
    if report:
        argv += ["--report", str(folder / "r2r_opamp/report.json")]
    code = main(argv + [str(item) for item in extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def row_of(out, corner, figure):
    return next(line for line in out.splitlines() if line.split()[:2] == [corner, figure])


def pending(folder, *keys):
    path = folder / "pending"
    path.write_text("# STUDY MISSES\n" + "".join(f"{key}  a reason\n" for key in keys))
    return path


# THE BARS

def test_the_bars_are_read_from_the_locked_specification():
    assert load_bars(SPEC) == Bars(15.0, 2.0)


def test_a_specification_without_bars_fails(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text("[width_check]\nmax_error_pct = 5.0\n")
    with pytest.raises(CheckError, match=r"no \[prediction\]"):
        load_bars(spec)


@pytest.mark.parametrize("ratio, passes", [(1.151, False), (0.849, False), (1.149, True), (0.851, True),
                                           (1.15, True), (0.85, True)])
def test_gbw_bar_in_both_senses(tmp_path, capsys, ratio, passes):
    write_case(tmp_path, predicted={("tt", "gbw"): 3.0 * ratio})
    code, out, _ = check(capsys, tmp_path)
    assert code == (0 if passes else 1)
    assert row_of(out, "tt", "gbw").endswith("pass" if passes else "MISS")


@pytest.mark.parametrize("figure", ["noise_1k", "noise_100k"])
@pytest.mark.parametrize("decibels, passes", [(2.01, False), (-2.01, False), (1.99, True), (-1.99, True),
                                              (2.0, True), (-2.0, True)])
def test_noise_bar_in_both_senses(tmp_path, capsys, figure, decibels, passes):
    simulated = dict(zip(UNITS, SIMULATED["tt"]))[figure]
    write_case(tmp_path, predicted={("tt", figure): simulated * 10 ** (decibels / 20)})
    code, out, _ = check(capsys, tmp_path)
    assert code == (0 if passes else 1)
    line = row_of(out, "tt", figure)
    assert f"{decibels:+.2f} dB" in line
    assert line.endswith("pass" if passes else "MISS")


# A HAND CALCULATION

def test_one_point_against_a_hand_calculation(tmp_path, capsys):
    # 3.49 / 2.986 = 1.16879, a 16.9% miss. 88.74 / 93.21 = 0.952044, whose
    # log10 is -0.0213431, so 20 log10 gives -0.427 dB.
    ratio = 3.49 / 2.986
    decibels = 20 * math.log10(88.74 / 93.21)
    assert round(ratio, 4) == 1.1688 and round(decibels, 2) == -0.43
    write_case(tmp_path, simulated={"tt": (2.986, 93.21, 33.0)},
               predicted={("tt", "gbw"): 3.49, ("tt", "noise_1k"): 88.74})
    code, out, _ = check(capsys, tmp_path)
    assert code == 1
    gbw = row_of(out, "tt", "gbw").split()
    assert gbw[2:] == ["3.49", "MHz", "2.986", "MHz", "1.1688", "(+16.9%)", "MISS"]
    noise = row_of(out, "tt", "noise_1k").split()
    assert noise[2:] == ["88.74", "nV/rtHz", "93.21", "nV/rtHz", "-0.43", "dB", "pass"]


# THE WORST CORNER

@pytest.mark.parametrize("first, second, expected", [(1.2, 1.3, "ss_hot"), (1.3, 1.2, "tt"),
                                                     (0.7, 1.2, "tt"), (1.2, 0.7, "ss_hot")])
def test_worst_gbw_corner_in_both_orders(tmp_path, capsys, first, second, expected):
    write_case(tmp_path, predicted={("tt", "gbw"): 3.0 * first, ("ss_hot", "gbw"): 2.4 * second})
    code, out, _ = check(capsys, tmp_path)
    assert code == 1
    line = next(line for line in out.splitlines() if line.startswith("worst gbw:"))
    assert f" at {expected}," in line and "2 of 2 corners past 15%" in line


@pytest.mark.parametrize("first, second, expected", [(3.0, -4.0, "ss_hot"), (-4.0, 3.0, "tt")])
def test_worst_noise_corner_in_both_orders(tmp_path, capsys, first, second, expected):
    write_case(tmp_path, predicted={("tt", "noise_100k"): 33.0 * 10 ** (first / 20),
                                    ("ss_hot", "noise_100k"): 42.0 * 10 ** (second / 20)})
    code, out, _ = check(capsys, tmp_path)
    assert code == 1
    line = next(line for line in out.splitlines() if line.startswith("worst noise_100k:"))
    assert f" at {expected}," in line and "-4.00 dB" in line


def test_row_order_of_values_does_not_matter(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / "r2r_opamp/spec/values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header] + lines[::-1]) + "\n")
    code, out, _ = check(capsys, tmp_path)
    assert code == 0 and "prediction check: PASS" in out


# WHAT CANNOT RUN

def test_a_missing_report_fails(tmp_path, capsys):
    write_case(tmp_path, report=False)
    code, out, err = check(capsys, tmp_path)
    assert code == 2 and out == ""
    assert "report.json is missing" in err


def test_missing_values_beside_the_report_fail(tmp_path, capsys):
    write_case(tmp_path)
    (tmp_path / "r2r_opamp/spec/values.csv").unlink()
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "values.csv is missing" in err


@pytest.mark.parametrize("text, words", [("{", "is garbled"), ("[1, 2]", "no JSON object"),
                                         ('{"figures": {}}', "lacks its verdict"),
                                         ('{"verdict": "MAYBE", "figures": {}}', "is garbled"),
                                         ('{"verdict": "OPEN"}', "lacks its figures")])
def test_a_garbled_report_fails(tmp_path, capsys, text, words):
    write_case(tmp_path)
    (tmp_path / "r2r_opamp/report.json").write_text(text)
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and words in err


def test_a_report_from_another_run_fails(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / "r2r_opamp/report.json"
    data = json.loads(path.read_text())
    data["figures"]["spec.gbw.schematic"] = 2.5
    path.write_text(json.dumps(data))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "not from one run" in err


def test_a_report_on_an_older_netlist_fails(tmp_path, capsys):
    write_case(tmp_path)
    netlist = tmp_path / "r2r_opamp.spice"
    netlist.write_text(netlist.read_text().replace(".ends", "XMNO OUT yn VSS VSS nfet m=8\n.ends"))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "simulated another netlist than" in err and "run signoff again" in err


def test_a_netlist_of_another_sizing_run_fails(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / "sizing.json"
    data = json.loads(path.read_text())
    data["run"]["run"] = "make netlist at commit 1111111, another case"
    path.write_text(json.dumps(data))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "was not written by the sizing run make netlist at commit 1111111" in err


def test_a_missing_netlist_fails(tmp_path, capsys):
    write_case(tmp_path)
    (tmp_path / "r2r_opamp.spice").unlink()
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "r2r_opamp.spice is missing" in err


def test_a_report_without_the_netlist_among_its_inputs_fails(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / "r2r_opamp/report.json"
    data = json.loads(path.read_text())
    data["inputs"] = {"benches/cmsweep.sp": "0" * 64}
    path.write_text(json.dumps(data))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "names no input" in err


@pytest.mark.parametrize("figure", list(UNITS))
def test_a_missing_corner_fails_for_every_figure(tmp_path, capsys, figure):
    write_case(tmp_path)
    path = tmp_path / "r2r_opamp/spec/values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{figure},ss_hot,")]
    path.write_text("\n".join(lines) + "\n")
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and f"no simulated value of {figure} at ss_hot" in err


@pytest.mark.parametrize("text", ["abc", "nan", "inf", "0", "-2.9", ""])
def test_a_garbled_figure_fails(tmp_path, capsys, text):
    write_case(tmp_path)
    path = tmp_path / "r2r_opamp/spec/values.csv"
    path.write_text(path.read_text().replace("noise_1k,tt,90.0,", f"noise_1k,tt,{text},"))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "noise_1k at tt" in err and "garbled" in err


@pytest.mark.parametrize("line, words", [("gbw,tt,3.0", "3 fields"), ("gbw,tt,3.0,kHz,schematic", "'kHz'"),
                                         ("gbw,nokit,3.0,MHz,schematic", "names no corner"),
                                         ("gbw,tt vdd=1.2,3.0,MHz,schematic", "names no corner"),
                                         ("gbw,tt,3.0,MHz,configured", "neither schematic nor layout")])
def test_an_unreadable_line_fails(tmp_path, capsys, line, words):
    write_case(tmp_path, extra_lines=[line])
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and words in err


def test_a_values_file_without_its_header_fails(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / "r2r_opamp/spec/values.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "does not begin with the columns" in err


def test_a_row_given_twice_with_different_values_fails(tmp_path, capsys):
    write_case(tmp_path, extra_lines=["gbw,tt,3.1,MHz,schematic"])
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "gbw at tt is given twice with different values" in err


def test_a_row_given_twice_with_one_value_is_read_once(tmp_path, capsys):
    write_case(tmp_path, extra_lines=["gbw,tt,3.0,MHz,schematic"])
    code, out, _ = check(capsys, tmp_path)
    assert code == 0
    assert sum(line.split()[:2] == ["tt", "gbw"] for line in out.splitlines()) == 1


def test_mixed_netlist_kinds_fail(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / "r2r_opamp/spec/values.csv"
    path.write_text(path.read_text().replace("noise_100k,tt,33.0,nV/rtHz,schematic", "noise_100k,tt,33.0,nV/rtHz,layout"))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "mix schematic and extracted" in err


def test_a_missing_sizing_fails(tmp_path, capsys):
    write_case(tmp_path)
    (tmp_path / "sizing.json").unlink()
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "sizing.json is missing" in err


@pytest.mark.parametrize("text, words", [("{", "is garbled"), ('{"predictions": {}}', "names no run"),
                                         ('{"run": {"run": "x"}, "predictions": {}}', "holds no predictions")])
def test_a_garbled_sizing_fails(tmp_path, capsys, text, words):
    write_case(tmp_path)
    (tmp_path / "sizing.json").write_text(text)
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and words in err


def test_a_sizing_without_a_corner_of_the_run_fails(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / "sizing.json"
    data = json.loads(path.read_text())
    del data["predictions"]["ss_hot"]
    path.write_text(json.dumps(data))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "'ss_hot' names no corner of the sizing" in err


@pytest.mark.parametrize("value, words", [(None, "lacks noise_1k_nv at tt"), (float("nan"), "garbled"),
                                          (-88.0, "garbled"), ("88.7", "garbled")])
def test_a_sizing_without_a_prediction_fails(tmp_path, capsys, value, words):
    write_case(tmp_path)
    path = tmp_path / "sizing.json"
    data = json.loads(path.read_text())
    if value is None:
        del data["predictions"]["tt"]["noise_1k_nv"]
    else:
        data["predictions"]["tt"]["noise_1k_nv"] = value
    path.write_text(json.dumps(data))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and words in err


def test_a_missing_pending_list_fails(tmp_path, capsys):
    write_case(tmp_path)
    code, _, err = check(capsys, tmp_path, "--pending", tmp_path / "nothing")
    assert code == 2 and "pending list" in err and "is missing" in err


def test_no_traceback_from_the_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jurna.check", "--spec", str(SPEC), "--sizing",
                             str(tmp_path / "sizing.json"), "--report", str(tmp_path / "report.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("prediction check: FAIL, cannot run:")
    assert "Traceback" not in result.stderr + result.stdout


def test_a_crash_of_the_check_ends_in_a_plain_line(tmp_path, capsys, monkeypatch):
    write_case(tmp_path)

    def broken(*args):
        raise RuntimeError("a fault of the check")

    monkeypatch.setattr("jurna.check.prediction.compare", broken)
    code, out, err = check(capsys, tmp_path)
    assert code == 2 and out == ""
    assert err.startswith("prediction check: FAIL, cannot run: the check crashed: RuntimeError: a fault of the check\n")


def test_values_without_corners_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--values", str(tmp_path / "values.csv")])
    assert stop.value.code == 2


# LISTED MISSES

def test_an_unlisted_miss_fails(tmp_path, capsys):
    write_case(tmp_path, predicted={("ss_hot", "gbw"): 2.4 * 1.2})
    code, out, _ = check(capsys, tmp_path, "--pending", pending(tmp_path, "study:gbw_prediction_tt"))
    assert code == 1
    assert "MISS NOT LISTED: study:gbw_prediction_ss_hot misses and is not a row of" in out


def test_a_miss_without_a_pending_list_fails(tmp_path, capsys):
    write_case(tmp_path, predicted={("ss_hot", "gbw"): 2.4 * 1.2})
    code, out, _ = check(capsys, tmp_path)
    assert code == 1 and "no pending list was given" in out


def test_a_listed_miss_holds(tmp_path, capsys):
    write_case(tmp_path, predicted={("ss_hot", "noise_1k"): 100.0 * 10 ** (2.5 / 20)})
    code, out, _ = check(capsys, tmp_path, "--pending", pending(tmp_path, "study:noise_1k_prediction_ss_hot"))
    assert code == 0
    assert row_of(out, "ss_hot", "noise_1k").endswith("listed miss")
    assert "listed miss: study:noise_1k_prediction_ss_hot" in out


def test_a_met_listed_row_fails(tmp_path, capsys):
    write_case(tmp_path)
    code, out, _ = check(capsys, tmp_path, "--pending", pending(tmp_path, "study:noise_100k_prediction_tt"))
    assert code == 1
    assert row_of(out, "tt", "noise_100k").endswith("met, remove the row")
    assert "MET: study:noise_100k_prediction_tt is listed but the figure now agrees; remove the row" in out
    assert out.splitlines()[-1] == "prediction check: FAIL, 1 met listed row"


@pytest.mark.parametrize("key", ["study:gain_prediction_tt", "study:gbw_prediction_nokit"])
def test_an_unknown_listed_row_fails(tmp_path, capsys, key):
    write_case(tmp_path)
    code, out, _ = check(capsys, tmp_path, "--pending", pending(tmp_path, key))
    assert code == 1 and f"UNKNOWN ROW: {key}" in out
    assert out.splitlines()[-1] == "prediction check: FAIL, 1 unknown listed row"


def test_other_study_rows_are_left_alone(tmp_path, capsys):
    write_case(tmp_path)
    code, _, _ = check(capsys, tmp_path, "--pending", pending(tmp_path, "study:width_5x2um_pfet_01v8"))
    assert code == 0


# SCHEMATIC OR EXTRACTED

def test_schematic_figures_are_named(tmp_path, capsys):
    write_case(tmp_path)
    code, out, _ = check(capsys, tmp_path)
    assert code == 0
    assert out.splitlines()[0] == "Schematic figures: the block is not laid out yet."


def test_extracted_figures_are_named(tmp_path, capsys):
    write_case(tmp_path, kind="layout")
    code, out, _ = check(capsys, tmp_path)
    assert code == 0
    assert out.splitlines()[0] == "Extracted figures: the block is laid out and extracted."
    assert "schematic" not in out.lower()


def test_the_files_read_are_named(tmp_path, capsys):
    write_case(tmp_path)
    _, out, _ = check(capsys, tmp_path)
    lines = out.splitlines()[1:6]
    assert lines[0] == f"predictions: {tmp_path / 'sizing.json'} (run {RUN})"
    assert lines[1] == f"report: {tmp_path / 'r2r_opamp/report.json'} (verdict OPEN)"
    assert lines[2] == f"simulated: {tmp_path / 'r2r_opamp/spec/values.csv'}"
    assert lines[3] == (f"netlist: {tmp_path / 'r2r_opamp.spice'}, written by the sizing run and simulated in "
                        "the report's run")
    assert lines[4].startswith("bars: GBW within 15% and noise within 2 dB")


def test_the_markdown_report_holds_the_table(tmp_path, capsys):
    write_case(tmp_path, predicted={("tt", "gbw"): 3.6})
    out_path = tmp_path / "reports/prediction_check.md"
    code, _, _ = check(capsys, tmp_path, "--out", out_path)
    text = out_path.read_text()
    assert code == 1
    assert text.startswith("# Prediction check\n\nSchematic figures: the block is not laid out yet.\n")
    assert "| tt | gbw | 3.6 MHz | 3 MHz | 1.2000 (+20.0%) | MISS |" in text
    assert text.rstrip().endswith("prediction check: FAIL, 1 unlisted miss")


def test_the_markdown_report_says_when_the_check_cannot_run(tmp_path, capsys):
    write_case(tmp_path, report=False)
    out_path = tmp_path / "prediction_check.md"
    code, _, _ = check(capsys, tmp_path, "--out", out_path)
    assert code == 2 and "cannot run: the report" in out_path.read_text()


# REAL FILES

@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def real(capsys, *extra):
    code = main(["--spec", str(SPEC), "--sizing", str(REAL_SIZING), "--report", str(REAL_REPORT),
                 "--netlist", str(REAL_NETLIST)] + [str(item) for item in extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_the_real_run_fails_on_its_gbw_misses(at_root, capsys):
    code, out, _ = real(capsys)
    assert code == 1
    assert out.splitlines()[0] == "Schematic figures: the block is not laid out yet."
    assert "1.1678 (+16.8%)" in row_of(out, "tt", "gbw")
    assert [line.split()[0] for line in out.splitlines() if line.endswith("MISS")] == REAL_GBW_MISSES
    assert "worst gbw: 1.2360 (+23.6%) at ff_cold, 5 of 9 corners past 15%" in out
    assert out.splitlines()[-1] == "prediction check: FAIL, 5 unlisted misses"


def test_the_real_run_holds_with_its_misses_listed(at_root, tmp_path, capsys):
    keys = [f"study:gbw_prediction_{corner}" for corner in REAL_GBW_MISSES]
    code, out, _ = real(capsys, "--pending", pending(tmp_path, *keys))
    assert code == 0 and out.count("listed miss: ") == 5


def test_the_real_tt_simulation_with_its_listed_row(capsys):
    argv = ["--spec", str(SPEC), "--sizing", str(REAL_SIZING), "--values", str(CASES / "cmsweep_tt.csv"),
            str(CASES / "noise_tt.csv"), "--corners", "tt"]
    assert main(argv) == 1
    capsys.readouterr()
    assert main(argv + ["--pending", str(CASES / "pending")]) == 0
    out = capsys.readouterr().out
    assert "listed miss: study:gbw_prediction_tt" in out
    assert "netlist: not tied to the sizing run, as signoff sim writes no report" in out
    assert not any(line.startswith(("ss_", "ff_", "sf_", "fs_")) for line in out.splitlines())


def test_the_real_tt_simulation_holds_no_other_corner(capsys):
    code = main(["--spec", str(SPEC), "--sizing", str(REAL_SIZING), "--values", str(CASES / "cmsweep_tt.csv"),
                 str(CASES / "noise_tt.csv"), "--corners", "tt,ss_hot"])
    assert code == 2
    assert "no simulated value of gbw at ss_hot, noise_1k at ss_hot, noise_100k at ss_hot" in capsys.readouterr().err


def test_a_corner_without_a_prediction_fails(capsys):
    code = main(["--spec", str(SPEC), "--sizing", str(REAL_SIZING), "--values", str(CASES / "cmsweep_tt.csv"),
                 "--corners", "tt,nokit"])
    assert code == 2
    assert "lacks a prediction at nokit" in capsys.readouterr().err


def test_a_listed_row_of_a_corner_not_simulated_is_not_met(tmp_path, capsys):
    code = main(["--spec", str(SPEC), "--sizing", str(REAL_SIZING), "--values", str(CASES / "cmsweep_tt.csv"),
                 str(CASES / "noise_tt.csv"), "--corners", "tt",
                 "--pending", str(pending(tmp_path, "study:gbw_prediction_tt", "study:gbw_prediction_ss_cold"))])
    out = capsys.readouterr().out
    assert code == 0
    assert "listed, not compared in this run: study:gbw_prediction_ss_cold" in out
