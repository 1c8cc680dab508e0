import hashlib
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from jurna.check.prediction import EXTRACTED_ROW, Bars, CheckError, load_bars, main
from jurna.check.repredict import Prediction, PredictionError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/r2r_opamp.toml"
LIMITS = ROOT / "signoff/r2r_opamp.limits.toml"
CASES = ROOT / "tests/cases/prediction"
REAL_REPORT = CASES / "r2r_opamp/report.json"
REAL_SIZING = CASES / "sizing.json"
REAL_NETLIST = CASES / "r2r_opamp.spice"
REAL_GBW_MISSES = ["tt", "ss_cold", "ff_cold", "sf_cold", "fs_cold"]
RUN = "make netlist at commit 0000000, a test case"

UNITS = {"gbw": "MHz", "noise_1k": "nV/rtHz", "noise_100k": "nV/rtHz"}
KEYS = {"gbw": "gbw_mhz", "noise_1k": "noise_1k_nv", "noise_100k": "noise_100k_nv"}
SIMULATED = {"tt": (3.0, 90.0, 33.0), "ss_hot": (2.4, 100.0, 42.0)}

# Shares of the input noise at tt in nV/rtHz. MN5 carries about 1% of the power.
SHARES = {"1k": {"MP3": 40.0, "MP4": 40.0, "MN3": 30.0, "MN4": 30.0, "MN5": 7.0},
          "100k": {"MN3": 17.0, "MN4": 17.0, "MP3": 10.0, "MP4": 10.0, "MN5": 2.0}}
CORNER_CARDS = {
    "tt": 'process = "tt"\ntemp = 27',
    "ss_hot": 'process = "ss"\ntemp = 125\nres = "high"\ncap = "high"',
}


def case_limits(corners):
    """A limits file with the case's corners and one row."""
    blocks = [f'[[corner]]\nname = "{corner}"\n{CORNER_CARDS[corner]}\nvdd = 1.5\n'
              'params = {cload = 2e-11, rload = 1e4}\n' for corner in corners]
    return "\n".join(blocks) + '\n[[spec]]\nname = "gbw"\nfigure = "cmsweep.gbw_min_mhz"\nmin = 2.0\n'


BENCH_NAMES = {"MP3": "mp3", "MP4": "mp4", "MN3": "mn3", "MN4": "mn4", "MN5": "mn5", "MN1": "pair_n_a",
               "MN2": "pair_n_b"}


# THE PREDICTION
# The check predicts the design of sizing.json again from the tables. These
# tests stand in for that step with the values that each case writes into
# sizing.json under predictions and shares, which the check itself never reads.

def stand_in(sizing, tables, limits, corners, common_mode, share_corner):
    if "predictions" not in sizing:
        raise PredictionError("the case holds no predictions")
    figures = {}
    for corner in corners:
        for figure, key in KEYS.items():
            if key in sizing["predictions"].get(corner, {}):
                figures[figure, corner] = sizing["predictions"][corner][key]
    shares = {(label, device): value for label, devices in sizing.get("shares", SHARES).items()
              for device, value in devices.items()}
    totals = {label: math.sqrt(sum(value ** 2 for (where, _), value in shares.items() if where == label))
              for label in SHARES}
    return Prediction(figures, shares, totals)


@pytest.fixture(autouse=True)
def predicted_from_the_case(monkeypatch):
    monkeypatch.setattr("jurna.check.prediction.repredict", stand_in)


def write_shares(folder, shares=None, total_scale=1.0, cm=0.75):
    """run.log and post.log of a noise_shares run, with totals that are the
    shares added as powers times total_scale."""
    shares = shares or SHARES
    folder.mkdir(parents=True, exist_ok=True)
    totals = {label: total_scale * math.sqrt(sum(value ** 2 for value in devices.values()))
              for label, devices in shares.items()}
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                    f"cm_v = {cm:.10e}\nvn_1k_nv = {totals['1k']:.10e}\n"
                                    f"vn_100k_nv = {totals['100k']:.10e}\n")
    lines = [f"vn_{label}_nv_{BENCH_NAMES.get(device, device.lower())} = {value:.6g}"
             for label, devices in shares.items() for device, value in devices.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


# CASE BUILDER

def figures(values):
    return dict(zip(UNITS, values))


def write_case(folder, simulated=None, predicted=None, kind="schematic", report=True, extra_lines=(),
               predicted_shares=None, simulated_shares=None):
    """sizing.json, report.json, values.csv and the noise_shares run of a
    made-up case. Every prediction equals the simulation unless predicted
    names it."""
    simulated = {corner: figures(values) for corner, values in (simulated or SIMULATED).items()}
    predictions = {corner: dict(values) for corner, values in simulated.items()}
    for (corner, figure), value in (predicted or {}).items():
        predictions[corner][figure] = value
    sizing = {"predictions": {corner: {KEYS[figure]: value for figure, value in values.items()}
                              for corner, values in predictions.items()},
              "shares": predicted_shares or SHARES,
              "run": {"run": RUN, "tables": {}}}
    write_shares(folder / "shares", simulated_shares)
    (folder / "limits.toml").write_text(case_limits(simulated))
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


def check(capsys, folder, *extra, report=True, listed=True):
    argv = ["--spec", str(SPEC), "--sizing", str(folder / "sizing.json"), "--netlist", str(folder / "r2r_opamp.spice"),
            "--limits", str(folder / "limits.toml"), "--tables", str(folder / "tables"), "--shares", str(folder / "shares")]
    if report:
        argv += ["--report", str(folder / "r2r_opamp/report.json")]
    if listed and "--pending" not in extra:
        argv += ["--pending", str(pending(folder))]
    code = main(argv + [str(item) for item in extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def row_of(out, corner, figure):
    return next(line for line in out.splitlines() if line.split()[:2] == [corner, figure])


def pending(folder, *keys, extracted=True):
    path = folder / "pending"
    rows = [EXTRACTED_ROW] * extracted + list(keys)
    path.write_text("# STUDY MISSES\n" + "".join(f"{key}  a reason\n" for key in rows))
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


@pytest.mark.parametrize("text, words", [("{", "is garbled"), ('{"predictions": {}}', "names no run")])
def test_a_garbled_sizing_fails(tmp_path, capsys, text, words):
    write_case(tmp_path)
    (tmp_path / "sizing.json").write_text(text)
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and words in err


def test_a_prediction_without_a_corner_fails(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / "sizing.json"
    data = json.loads(path.read_text())
    del data["predictions"]["ss_hot"]
    path.write_text(json.dumps(data))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and "the prediction lacks gbw_mhz at ss_hot" in err


@pytest.mark.parametrize("value, words", [(None, "lacks noise_1k_nv at tt"), (float("nan"), "garbled"),
                                          (-88.0, "garbled"), (0.0, "garbled")])
def test_a_prediction_without_a_figure_fails(tmp_path, capsys, value, words):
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
                             str(tmp_path / "sizing.json"), "--report", str(tmp_path / "report.json"),
                             "--shares", str(tmp_path)],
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
        main(["--values", str(tmp_path / "values.csv"), "--shares", str(tmp_path)])
    assert stop.value.code == 2


# LISTED MISSES

def test_an_unlisted_miss_fails(tmp_path, capsys):
    write_case(tmp_path, predicted={("ss_hot", "gbw"): 2.4 * 1.2})
    code, out, _ = check(capsys, tmp_path, "--pending", pending(tmp_path, "study:gbw_prediction_tt"))
    assert code == 1
    assert "MISS NOT LISTED: study:gbw_prediction_ss_hot misses and is not a row of" in out


def test_a_miss_without_a_pending_list_fails(tmp_path, capsys):
    write_case(tmp_path, predicted={("ss_hot", "gbw"): 2.4 * 1.2})
    code, out, _ = check(capsys, tmp_path, listed=False)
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


@pytest.mark.parametrize("key", ["study:gain_prediction_tt", "study:gbw_prediction_nokit",
                                 "study:share_1k_MP3_prediction_ss_hot", "study:share_10k_MP3_prediction_tt"])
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
    code, out, _ = check(capsys, tmp_path, "--pending", pending(tmp_path, extracted=False))
    assert code == 0
    assert out.splitlines()[0] == "Extracted figures: the block is laid out and extracted."
    # Only the noise shares stay on the schematic
    assert [line for line in out.lower().splitlines() if "schematic" in line] == [
        f"noise shares: {tmp_path / 'shares'} at tt, a common mode of 0.75 v, on the schematic".lower()]


def test_the_files_read_are_named(tmp_path, capsys):
    write_case(tmp_path)
    _, out, _ = check(capsys, tmp_path)
    lines = out.splitlines()[1:7]
    assert lines[0] == (f"predictions: the design of {tmp_path / 'sizing.json'} (run {RUN}), predicted again from "
                        f"{tmp_path / 'tables'}")
    assert lines[1] == f"report: {tmp_path / 'r2r_opamp/report.json'} (verdict OPEN)"
    assert lines[2] == f"simulated: {tmp_path / 'r2r_opamp/spec/values.csv'}"
    assert lines[3] == f"noise shares: {tmp_path / 'shares'} at tt, a common mode of 0.75 V, on the schematic"
    assert lines[4] == (f"netlist: {tmp_path / 'r2r_opamp.spice'}, written by the sizing run and simulated in "
                        "the report's run")
    assert lines[5].startswith("bars: GBW within 15% and noise within 2 dB")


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
# The sizing, report and values of the run at commit c6a9dd7, with the
# noise_shares run of a later netlist. Their shares stand in as predicted too,
# because that sizing predates the shares.

REAL_SHARES = CASES / "noise_shares_tt"


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def real_shares(monkeypatch):
    from jurna.check.shares import read_simulated
    simulated = read_simulated(REAL_SHARES)

    def with_real_shares(sizing, *arguments):
        prediction = stand_in(sizing, *arguments)
        return Prediction(prediction.figures, dict(simulated.shares), dict(simulated.totals))

    monkeypatch.setattr("jurna.check.prediction.repredict", with_real_shares)


def real(capsys, folder, *extra, values=None, corners=None):
    if "--pending" not in extra:
        extra += ("--pending", pending(folder))
    if values:
        source = ["--values", *map(str, values), "--corners", corners]
    else:
        source = ["--report", str(REAL_REPORT), "--netlist", str(REAL_NETLIST)]
    code = main(["--spec", str(SPEC), "--sizing", str(REAL_SIZING), "--limits", str(LIMITS), "--shares",
                 str(REAL_SHARES), *source] + [str(item) for item in extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


TT_VALUES = [CASES / "cmsweep_tt.csv", CASES / "noise_tt.csv"]


def test_the_real_run_fails_on_its_gbw_misses(at_root, real_shares, tmp_path, capsys):
    code, out, _ = real(capsys, tmp_path)
    assert code == 1
    assert out.splitlines()[0] == "Schematic figures: the block is not laid out yet."
    assert "1.1678 (+16.8%)" in row_of(out, "tt", "gbw")
    assert [line.split()[0] for line in out.splitlines() if line.endswith("MISS")] == REAL_GBW_MISSES
    assert "worst gbw: 1.2360 (+23.6%) at ff_cold, 5 of 9 corners past 15%" in out
    assert out.splitlines()[-1] == "prediction check: FAIL, 5 unlisted misses"


def test_the_real_run_holds_with_its_misses_listed(at_root, real_shares, tmp_path, capsys):
    keys = [f"study:gbw_prediction_{corner}" for corner in REAL_GBW_MISSES]
    code, out, _ = real(capsys, tmp_path, "--pending", pending(tmp_path, *keys))
    assert code == 0 and out.count("listed miss: ") == 5


def test_the_real_tt_simulation_with_its_listed_row(real_shares, tmp_path, capsys):
    assert real(capsys, tmp_path, values=TT_VALUES, corners="tt")[0] == 1
    code, out, _ = real(capsys, tmp_path, "--pending", pending(tmp_path, "study:gbw_prediction_tt"),
                        values=TT_VALUES, corners="tt")
    assert code == 0
    assert "listed miss: study:gbw_prediction_tt" in out
    assert "netlist: not tied to the sizing run, as signoff sim writes no report" in out
    assert not any(line.startswith(("ss_", "ff_", "sf_", "fs_")) for line in out.splitlines())


def test_the_real_tt_simulation_holds_no_other_corner(real_shares, tmp_path, capsys):
    code, _, err = real(capsys, tmp_path, values=TT_VALUES, corners="tt,ss_hot")
    assert code == 2
    assert "no simulated value of gbw at ss_hot, noise_1k at ss_hot, noise_100k at ss_hot" in err


def test_a_corner_of_no_limits_fails(real_shares, tmp_path, capsys):
    code, _, err = real(capsys, tmp_path, values=TT_VALUES[:1], corners="tt,nokit")
    assert code == 2
    assert "nokit is no corner of" in err


def test_a_listed_row_of_a_corner_not_simulated_is_not_met(real_shares, tmp_path, capsys):
    code, out, _ = real(capsys, tmp_path, "--pending",
                        pending(tmp_path, "study:gbw_prediction_tt", "study:gbw_prediction_ss_cold"),
                        values=TT_VALUES, corners="tt")
    assert code == 0
    assert "listed, not compared in this run: study:gbw_prediction_ss_cold" in out


# NOISE SHARES

def shares_with(changes, base=None):
    shares = {label: dict(devices) for label, devices in (base or SHARES).items()}
    for (label, device), value in changes.items():
        if value is None:
            shares[label].pop(device, None)
        else:
            shares[label][device] = value
    return shares


def share_line(out, label, device):
    return row_of(out, "tt", f"share_{label}_{device}")


@pytest.mark.parametrize("decibels, passes", [(2.01, False), (-2.01, False), (1.99, True), (-1.99, True),
                                              (2.0, True), (-2.0, True)])
def test_share_bar_in_both_senses(tmp_path, capsys, decibels, passes):
    write_case(tmp_path, predicted_shares=shares_with({("1k", "MP3"): 40.0 * 10 ** (decibels / 20)}))
    code, out, _ = check(capsys, tmp_path)
    assert code == (0 if passes else 1)
    line = share_line(out, "1k", "MP3")
    assert f"{decibels:+.2f} dB" in line and line.endswith("pass" if passes else "MISS")


@pytest.mark.parametrize("first, second, expected", [(2.5, -3.5, "share_100k_MN4"), (-3.5, 2.5, "share_100k_MN3")])
def test_the_worst_share_in_both_orders(tmp_path, capsys, first, second, expected):
    write_case(tmp_path, predicted_shares=shares_with({("100k", "MN3"): 17.0 * 10 ** (first / 20),
                                                       ("100k", "MN4"): 17.0 * 10 ** (second / 20)}))
    code, out, _ = check(capsys, tmp_path)
    assert code == 1
    line = next(line for line in out.splitlines() if line.startswith("worst share:"))
    assert line == f"worst share: -3.50 dB for {expected} at tt, 2 of 8 shares past 2 dB"


def test_a_device_under_the_floor_is_not_compared(tmp_path, capsys):
    # MN5 carries about 1% in both lists, so 6 dB between them goes unseen
    write_case(tmp_path, predicted_shares=shares_with({("1k", "MN5"): 14.0}))
    code, out, _ = check(capsys, tmp_path)
    assert code == 0
    assert not any("share_1k_MN5" in line for line in out.splitlines())


def test_a_device_just_over_the_floor_is_compared(tmp_path, capsys):
    # 16.0 nV of a total of 71.6 nV is 5.0% of the power
    simulated = shares_with({("1k", "MN5"): 16.5})
    write_case(tmp_path, simulated_shares=simulated, predicted_shares=simulated)
    code, out, _ = check(capsys, tmp_path)
    assert code == 0
    assert share_line(out, "1k", "MN5").endswith("pass")


@pytest.mark.parametrize("holder", ["simulation", "prediction"])
def test_a_device_in_one_list_only_fails(tmp_path, capsys, holder):
    heavy = shares_with({("1k", "MN1"): 25.0})
    if holder == "simulation":
        write_case(tmp_path, simulated_shares=heavy)
    else:
        write_case(tmp_path, predicted_shares=heavy)
    code, out, _ = check(capsys, tmp_path)
    assert code == 1
    other = "prediction" if holder == "simulation" else "simulation"
    assert f"ONE LIST ONLY: MN1 carries 11.0% of the {holder}'s noise power at 1k, and the {other} has no share" in out
    assert out.splitlines()[-1] == "prediction check: FAIL, 1 device in one list only"


def test_a_light_device_in_one_list_only_is_left_out(tmp_path, capsys):
    write_case(tmp_path, simulated_shares=shares_with({("1k", "MN5"): None}))
    code, _, _ = check(capsys, tmp_path)
    assert code == 0


def test_a_listed_share_miss_holds(tmp_path, capsys):
    write_case(tmp_path, predicted_shares=shares_with({("1k", "MP3"): 60.0}))
    code, out, _ = check(capsys, tmp_path, "--pending", pending(tmp_path, "study:share_1k_MP3_prediction_tt"))
    assert code == 0 and "listed miss: study:share_1k_MP3_prediction_tt" in out


def test_the_bench_names_of_the_pairs_are_their_devices(tmp_path, capsys):
    both = shares_with({("100k", "MN1"): 8.0, ("100k", "MN2"): 8.0})
    write_case(tmp_path, simulated_shares=both, predicted_shares=both)
    assert "vn_100k_nv_pair_n_a = 8" in (tmp_path / "shares/post.log").read_text()
    code, out, _ = check(capsys, tmp_path)
    assert code == 0
    assert share_line(out, "100k", "MN1").endswith("pass") and share_line(out, "100k", "MN2").endswith("pass")


@pytest.mark.parametrize("scale, passes", [(10 ** (0.51 / 20), False), (10 ** (-0.51 / 20), False),
                                           (10 ** (0.49 / 20), True), (10 ** (-0.49 / 20), True)])
def test_the_shares_must_sum_to_the_total(tmp_path, capsys, scale, passes):
    write_case(tmp_path)
    write_shares(tmp_path / "shares", total_scale=scale)
    code, _, err = check(capsys, tmp_path)
    assert code == (0 if passes else 2)
    if not passes:
        assert "add up to" in err and "past 0.5 dB" in err


@pytest.mark.parametrize("name", ["run.log", "post.log"])
def test_a_missing_bench_output_fails(tmp_path, capsys, name):
    write_case(tmp_path)
    (tmp_path / "shares" / name).unlink()
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and f"{name} is missing" in err


@pytest.mark.parametrize("line, words", [("vn_1k_nv_mp3 = abc", "not a number"),
                                         ("vn_1k_nv_mp3 = nan", "not a finite number"),
                                         ("vn_1k_nv_mp3 = -4", "not a finite number"),
                                         ("vn_1k_nv_mp3 = 40\nvn_1k_nv_mp3 = 40", "more than once"),
                                         ("vn_1k_nv_mp3 40", "unreadable line"),
                                         ("Error: noise_shares: the raw file lacks frequency", "unreadable line")])
def test_a_garbled_share_fails(tmp_path, capsys, line, words):
    write_case(tmp_path)
    path = tmp_path / "shares/post.log"
    text = path.read_text()
    assert "vn_1k_nv_mp3 = 40\n" in text
    path.write_text(text.replace("vn_1k_nv_mp3 = 40\n", line + "\n"))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and words in err


@pytest.mark.parametrize("name", ["cm_v", "vn_1k_nv", "vn_100k_nv"])
def test_a_missing_total_fails(tmp_path, capsys, name):
    write_case(tmp_path)
    path = tmp_path / "shares/run.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(name)))
    code, _, err = check(capsys, tmp_path)
    assert code == 2 and f"prints no {name}" in err


def test_the_common_mode_of_the_bench_reaches_the_prediction(tmp_path, capsys, monkeypatch):
    seen = []

    def recording(sizing, tables, limits, corners, common_mode, share_corner):
        seen.append((common_mode, share_corner))
        return stand_in(sizing, tables, limits, corners, common_mode, share_corner)

    monkeypatch.setattr("jurna.check.prediction.repredict", recording)
    write_case(tmp_path)
    write_shares(tmp_path / "shares", cm=0.6)
    assert check(capsys, tmp_path)[0] == 0
    assert seen == [(0.6, "tt")]


# THE EXTRACTED BARS

def test_schematic_figures_need_the_extracted_row(tmp_path, capsys):
    write_case(tmp_path)
    code, out, _ = check(capsys, tmp_path, "--pending", pending(tmp_path, extracted=False))
    assert code == 1
    assert "check:prediction_extracted must stand in the pending list" in out
    assert out.splitlines()[-1] == "prediction check: FAIL, 1 schematic check without its pending row"


def test_extracted_figures_with_the_extracted_row_fail(tmp_path, capsys):
    write_case(tmp_path, kind="layout")
    code, out, _ = check(capsys, tmp_path)
    assert code == 1
    assert "MET: check:prediction_extracted is listed but the figures are extracted ones" in out


def test_a_listed_share_under_the_floor_fails_as_met(tmp_path, capsys):
    write_case(tmp_path)
    code, out, _ = check(capsys, tmp_path, "--pending", pending(tmp_path, "study:share_1k_MN5_prediction_tt"))
    assert code == 1
    assert "MET: study:share_1k_MN5_prediction_tt is listed but the device carries under 5%" in out
