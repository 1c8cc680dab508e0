import copy
import json
import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

import jurna.sizer.__main__ as sizer_main
from jurna.layout.group import GroupError
from jurna.layout.pair import PairError, PairSpec, schematic
from jurna.layout.schematics import write_cell_schematics
from jurna.sizer.netlist import write_netlist
from jurna.sizer.pmgate import (EXTRA_CELLS, GATE_CORNERS, OUTPUT_LEVELS, PM_FLOOR_DEG, GateError, PmGate, SignoffBench,
                                read_pm)
from jurna.sizer.report import summary, write_json

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/tables"
LIMITS = ROOT / "signoff/r2r_opamp.limits.toml"
SPEC = ROOT / "specs/r2r_opamp.toml"
NETLIST = Path("build/netlist/r2r_opamp.spice")
MILLER = re.compile(r"^XCM([12]) .* m=(\d+)$", re.MULTILINE)
VALUES = "row,where,value,unit,netlist\n"


pytestmark = pytest.mark.xdist_group("first_sizing")


@pytest.fixture(scope="module")
def sized(first_sizing):
    return first_sizing


def miller_count(path):
    counts = {path_number: int(count) for path_number, count in MILLER.findall(Path(path).read_text())}
    assert set(counts) == {"1", "2"} and counts["1"] == counts["2"], counts
    return counts["1"]


class Simulator:
    """Reads the Miller count from the netlist, as the bench would, and
    answers margin(corner, count)."""

    def __init__(self, margin, netlist=NETLIST):
        self.margin = margin
        self.netlist = netlist
        self.seen = []
        self.seconds = {}

    def __call__(self, corner):
        count = miller_count(self.netlist)
        self.seen.append((corner, count))
        return self.margin(corner, count)


# THE SIZER WITH THE GATE
# main runs in tmp_path with the design of the module's sizing in place of a
# new one, with the tables that it was sized from, and with a stub in place
# of signoff sim.

def run_main(sized, tmp_path, monkeypatch, simulator, *arguments, predict=None):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff.toml").write_text('[library]\nschematic = "build/netlist/{cell}.spice"\n')
    monkeypatch.setattr(sizer_main, "CornerTable", SimpleNamespace(load=lambda path: sized.tables[Path(path).stem]))
    monkeypatch.setattr(sizer_main, "Passives", SimpleNamespace(load=lambda path: sized.passives))
    monkeypatch.setattr(sizer_main, "run_sizer", lambda *_: (copy.deepcopy(sized.design), sized.results))
    monkeypatch.setattr(sizer_main, "SignoffBench", lambda config, netlist: simulator)
    if predict is not None:
        monkeypatch.setattr(sizer_main, "predict_all", predict)
    return sizer_main.main(["--spec", str(SPEC), "--limits", str(LIMITS), "--tables", str(TABLES),
                            "--signoff", "signoff.toml", *arguments])


def outputs(tmp_path):
    return tmp_path / NETLIST, tmp_path / "build/sizing.json", tmp_path / "build/reports/sizing.md"


def test_the_simulated_margin_not_the_model_gates_the_netlist(sized, tmp_path, monkeypatch, capsys):
    start = sized.design.capacitor["count"]
    simulator = Simulator(lambda corner, count: 58.0 if count == start else 61.0)
    assert run_main(sized, tmp_path, monkeypatch, simulator) == 0
    netlist, sizing, report = outputs(tmp_path)

    # the model reads the first netlist above the floor at both corners
    data = json.loads(sizing.read_text())
    first, second = data["pm_gate"]["rounds"]
    assert all(first["corners"][corner]["model_pm_deg"] > PM_FLOOR_DEG + 3 for corner in GATE_CORNERS)
    assert all(first["corners"][corner]["simulated_pm_deg"] == 58.0 for corner in GATE_CORNERS)

    # one cell added, and the second simulation saw the rewritten netlist
    assert simulator.seen == [(corner, start) for corner in GATE_CORNERS] + \
        [(corner, start + 1) for corner in GATE_CORNERS]
    assert (first["count"], second["count"], data["pm_gate"]["count"]) == (start, start + 1, start + 1)
    assert miller_count(netlist) == start + 1
    assert data["capacitor"]["count"] == start + 1
    assert {capacitor["name"]: capacitor["count"] for capacitor in data["capacitors"]}["CM2"] == start + 1
    assert data["predictions"]["ff_hot"]["pm_deg"] == second["corners"]["ff_hot"]["model_pm_deg"]

    text = report.read_text()
    assert "## Phase margin on the schematic" in text
    assert f"| 1 | {start + 1} | {second['corners']['ff_hot']['model_pm_deg']:.2f} | 61.00 |" in text
    assert f"The netlist holds {start + 1} Miller cells a path." in text
    assert data["run"]["run"] in text
    assert (tmp_path / "build/netlist/pair_n.spice").is_file() and (tmp_path / "build/netlist/pair_p.spice").is_file()


def test_a_design_still_missing_after_the_last_round_writes_nothing(sized, tmp_path, monkeypatch, capsys):
    """The prediction is held at the first design's, so that no predicted
    miss stops the rounds before the last."""
    start = sized.design.capacitor["count"]
    simulator = Simulator(lambda corner, count: 58.0 if corner == "ff_hot" else 58.5)
    code = run_main(sized, tmp_path, monkeypatch, simulator, predict=lambda *_: sized.results)
    assert code == 1
    netlist, sizing, report = outputs(tmp_path)
    assert not netlist.exists() and not sizing.exists()
    error = capsys.readouterr().err
    last = start + EXTRA_CELLS
    assert f"misses {PM_FLOOR_DEG:g} deg at ff_hot after {EXTRA_CELLS} added Miller cells" in error
    assert f"{last} cells: ff_hot 58.00 deg, ff_cold 58.50 deg" in error
    assert len(simulator.seen) == 2 * (EXTRA_CELLS + 1)
    assert "The sizer stopped" in report.read_text()


def test_a_gbw_that_the_prediction_then_misses_stops_with_its_row(sized, tmp_path, monkeypatch, capsys):
    """Each added cell lowers the predicted GBW, and the prediction misses
    the gbw row at the slowest corner before the last round."""
    simulator = Simulator(lambda corner, count: 58.0)
    assert run_main(sized, tmp_path, monkeypatch, simulator) == 1
    netlist, sizing, report = outputs(tmp_path)
    assert not netlist.exists() and not sizing.exists()
    error = capsys.readouterr().err
    assert "row gbw: best figure" in error
    assert "Miller cells a path after the simulated phase margin missed 60 deg" in error
    assert "The sizer stopped: row gbw" in report.read_text()


def test_a_failed_simulation_fails_the_sizer(sized, tmp_path, monkeypatch, capsys):
    def simulator(corner):
        raise GateError(f"signoff sim cmsweep at {corner} failed with exit 1")

    simulator.seconds = {}
    assert run_main(sized, tmp_path, monkeypatch, simulator) == 1
    netlist, sizing, _ = outputs(tmp_path)
    assert not netlist.exists() and not sizing.exists()
    assert "failed with exit 1" in capsys.readouterr().err


def test_without_the_gate_nothing_is_simulated(sized, tmp_path, monkeypatch):
    def simulator(corner):
        raise AssertionError("simulated with --no-pm-gate")

    assert run_main(sized, tmp_path, monkeypatch, simulator, "--no-pm-gate") == 0
    netlist, sizing, report = outputs(tmp_path)
    assert miller_count(netlist) == sized.design.capacitor["count"]
    assert json.loads(sizing.read_text())["pm_gate"] is None
    assert "The phase margin gate was not run" in report.read_text()
    assert (tmp_path / "build/netlist/pair_p.spice").is_file()


def test_pair_schematics_that_cannot_be_written_leave_no_netlist(sized, tmp_path, monkeypatch, capsys):
    def refuse(data, folder):
        raise PairError("pair_n: 5 fingers a side do not fill two ABBA rows; give a multiple of 4")

    monkeypatch.setattr(sizer_main, "write_cell_schematics", refuse)
    simulator = Simulator(lambda corner, count: 61.0)
    assert run_main(sized, tmp_path, monkeypatch, simulator) == 1
    assert not any(path.exists() for path in outputs(tmp_path))
    assert simulator.seen == []
    assert "5 fingers a side" in capsys.readouterr().err


def test_the_gate_refuses_a_netlist_that_signoff_does_not_read(tmp_path, capsys):
    code = sizer_main.main(["--netlist", str(tmp_path / "r2r_opamp.spice"), "--json", str(tmp_path / "sizing.json"),
                            "--report", str(tmp_path / "sizing.md"), "--signoff", str(ROOT / "signoff/r2r_opamp.toml")])
    assert code == 1
    assert "the phase margin gate simulates build/netlist/r2r_opamp.spice" in capsys.readouterr().err


# THE GATE ALONE

def gate_design(count=3):
    return SimpleNamespace(capacitor={"count": count}, capacitors=[])


def model(pm=65.0):
    return {corner: {"pm_deg": pm} for corner in GATE_CORNERS}


def run_gate(gate, design):
    written = []
    results = gate.run(design, model(), lambda design: model(), lambda design, results: written.append(
        design.capacitor["count"]))
    return results, written


@pytest.mark.parametrize("margin, passed", [(60.0, True), (59.99, False)])
def test_60_deg_passes_and_59_99_fails(margin, passed):
    gate = PmGate(lambda corner: margin)
    design = gate_design()
    if passed:
        _, written = run_gate(gate, design)
        assert len(gate.rounds) == 1 and written == [] and design.capacitor["count"] == 3
    else:
        with pytest.raises(GateError, match="ff_hot 59.99 deg, ff_cold 59.99 deg"):
            run_gate(gate, design)
        assert len(gate.rounds) == EXTRA_CELLS + 1
        assert design.capacitor["count"] == 3 + EXTRA_CELLS


@pytest.mark.parametrize("low", GATE_CORNERS)
def test_the_lower_corner_decides_in_either_order(low):
    calls = []

    def simulate(corner):
        calls.append(corner)
        if len(calls) > len(GATE_CORNERS):
            return 62.0
        return 59.5 if corner == low else 61.0

    gate = PmGate(simulate)
    design = gate_design()
    _, written = run_gate(gate, design)
    assert gate.rounds[0].worst() == (low, 59.5)
    assert written == [4] and design.capacitor["count"] == 4
    assert [capacitor["count"] for capacitor in design.capacitors if capacitor["name"] in ("CM1", "CM2")] == [4, 4]
    assert gate.data()["passed"] and gate.data()["count"] == 4


def test_the_rounds_are_counted_and_every_one_is_named():
    gate = PmGate(lambda corner: 50.0 if corner == "ff_cold" else 57.0)
    with pytest.raises(GateError) as caught:
        run_gate(gate, gate_design())
    message = str(caught.value)
    assert f"at ff_cold after {EXTRA_CELLS} added Miller cells" in message
    for count in range(3, 4 + EXTRA_CELLS):
        assert f"{count} cells: ff_hot 57.00 deg, ff_cold 50.00 deg" in message
    assert not gate.data()["passed"]


def test_a_round_cut_short_by_a_failed_simulation_is_no_pass():
    def simulate(corner):
        if corner == "ff_cold":
            raise GateError("signoff sim cmsweep at ff_cold failed with exit 1")
        return 61.0

    gate = PmGate(simulate)
    with pytest.raises(GateError, match="at ff_cold failed"):
        run_gate(gate, gate_design())
    data = gate.data()
    assert not data["passed"]
    assert data["rounds"][0]["corners"]["ff_cold"] == {"model_pm_deg": 65.0, "simulated_pm_deg": None}


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "61.0", True])
def test_a_margin_that_is_not_a_number_fails(value):
    with pytest.raises(GateError, match="not a number"):
        run_gate(PmGate(lambda corner: value), gate_design())


def test_a_gate_corner_that_the_prediction_lacks_fails():
    with pytest.raises(GateError, match="holds no ff_cold"):
        PmGate(lambda corner: 61.0).run(gate_design(), {"ff_hot": {"pm_deg": 65.0}}, None, None)


# SIGNOFF SIM OUTPUT

def write_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_the_pm_row_is_read(tmp_path):
    text = VALUES + ("gain,ff_hot,81.9,dB,schematic\npm,ff_hot,59.4745,deg,schematic\n"
                     "gbw_spread,ff_hot,45.9,%,schematic\n")
    assert read_pm(write_values(tmp_path, text), "ff_hot") == 59.4745


@pytest.mark.parametrize("text, says", [
    ("", "does not begin with the columns"),
    ("row,where,value\npm,ff_hot,59.4\n", "does not begin with the columns"),
    (VALUES + "gain,ff_hot,81.9,dB,schematic\n", "holds no pm row"),
    (VALUES + "pm,ff_hot,59.4,deg,schematic\npm,ff_hot,61.0,deg,schematic\n", "at 'ff_hot' twice"),
    (VALUES + "pm,ff_hot,59.4,deg,schematic\npm,ff_hot out_frac=0.5,61.0,deg,schematic\n", "with and without"),
    (VALUES + "gain,ff_hot,80.1,dB,schematic\n", "holds no pm row"),
    (VALUES + "pm,ff_hot,59.4,deg\n", "holds 4 fields"),
    (VALUES + "pm,ff_hot,,deg,schematic\n", "is not a number"),
    (VALUES + "pm,ff_hot,59.4x,deg,schematic\n", "is not a number"),
    (VALUES + "pm,ff_hot,nan,deg,schematic\n", "not a finite number"),
    (VALUES + "pm,ff_cold,61.0,deg,schematic\n", "not at ff_hot"),
    (VALUES + "pm,ff_hot,1.04,rad,schematic\n", "not in deg on the schematic"),
    (VALUES + "pm,ff_hot,61.0,deg,layout\n", "not in deg on the schematic"),
    ("\x00\x01garbage", "does not begin with the columns"),
])
def test_garbled_values_fail(text, says, tmp_path):
    with pytest.raises(GateError, match=re.escape(says)):
        read_pm(write_values(tmp_path, text), "ff_hot")


def test_missing_values_fail(tmp_path):
    with pytest.raises(GateError, match="wrote no"):
        read_pm(tmp_path / "values.csv", "ff_hot")


def run_folder(tmp_path, cells, values, levels=OUTPUT_LEVELS):
    folder = tmp_path / "build/signoff/r2r_opamp.sim.cmsweep/spec"
    for level in levels:
        (folder / f"cmsweep/ff_hot_out_frac_{level}").mkdir(parents=True)
        (folder / f"cmsweep/ff_hot_out_frac_{level}/cells.spice").write_text(cells)
    (folder / "values.csv").write_text(values)
    return folder


NETLIST_TEXT = ("* r2r_opamp: written by jurna.sizer in the run test\n.subckt r2r_opamp VDD VSS INP INN OUT\n"
                "XCM1 OUT tn2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=4\n.ends r2r_opamp\n")


def bench(tmp_path, command):
    netlist = tmp_path / NETLIST
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(NETLIST_TEXT)
    return SignoffBench(root=tmp_path, netlist=netlist, command=command)


def test_a_failed_signoff_sim_fails(tmp_path):
    with pytest.raises(GateError, match="failed with exit 1"):
        bench(tmp_path, ("false",))("ff_hot")


def test_a_command_that_cannot_run_fails(tmp_path):
    with pytest.raises(GateError, match="cannot run"):
        bench(tmp_path, (str(tmp_path / "no_signoff"),))("ff_hot")


def test_a_run_that_writes_nothing_fails(tmp_path):
    with pytest.raises(GateError, match="left no"):
        bench(tmp_path, ("true",))("ff_hot")


def levels(value, corner="ff_hot", low=None):
    """pm rows of a run at the three output levels, the last one at low."""
    rows = [f"pm,{corner} out_frac={level},{value},deg,schematic" for level in OUTPUT_LEVELS[:-1]]
    rows.append(f"pm,{corner} out_frac={OUTPUT_LEVELS[-1]},{value if low is None else low},deg,schematic")
    return VALUES + "\n".join(rows) + "\n"


def simulator(tmp_path, values, code=0, said=""):
    """A stand-in for signoff sim that writes values.csv as a run would,
    prints said and exits with code."""
    folder = tmp_path / "build/signoff/r2r_opamp.sim.cmsweep/spec"
    script = tmp_path / "fake_signoff"
    script.write_text(f"#!/bin/sh\nmkdir -p {folder}\ncat > {folder / 'values.csv'} <<'END'\n{values}END\n"
                      f"printf '%s\\n' '{said}'\nexit {code}\n")
    script.chmod(0o755)
    return (str(script),)


def test_a_run_of_another_netlist_fails(tmp_path):
    """A run folder left from the design before the added cell."""
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=3\n", VALUES)
    with pytest.raises(GateError, match="did not simulate"):
        bench(tmp_path, simulator(tmp_path, levels(59.4)))("ff_hot")


def test_a_run_of_this_netlist_is_read(tmp_path):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n", VALUES)
    assert bench(tmp_path, simulator(tmp_path, levels(61.25)))("ff_hot") == 61.25


def test_values_left_by_an_earlier_run_are_not_read(tmp_path):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n",
               VALUES + "pm,ff_hot,61.25,deg,schematic\n")
    with pytest.raises(GateError, match="wrote no"):
        bench(tmp_path, ("true",))("ff_hot")


# signoff sim exits 1 when a row misses, and the margin is still read when
# the run printed it, whichever row missed
@pytest.mark.parametrize("said, margin", [("row pm, missed on the schematic: 54.1 deg (at least 55) at ff_hot", 54.1),
                                          ("row pm, met on the schematic: 58.5 deg (at least 55) at ff_hot", 58.5)])
def test_a_run_with_a_missed_row_is_read(tmp_path, said, margin):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n", VALUES)
    command = simulator(tmp_path, levels(61.0, low=margin), 1, said)
    assert bench(tmp_path, command)("ff_hot") == margin


def test_exit_1_without_a_measured_margin_fails(tmp_path):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n", VALUES)
    command = simulator(tmp_path, levels(61.25), 1, "ngspice stopped")
    with pytest.raises(GateError, match="failed with exit 1"):
        bench(tmp_path, command)("ff_hot")


def test_exit_2_fails_whatever_it_printed(tmp_path):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n", VALUES)
    command = simulator(tmp_path, levels(61.25), 2,
                        "row pm, met on the schematic: 61.25 deg (at least 55) at ff_hot")
    with pytest.raises(GateError, match="failed with exit 2"):
        bench(tmp_path, command)("ff_hot")


def test_a_garbled_run_of_this_netlist_fails(tmp_path):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n", VALUES)
    with pytest.raises(GateError, match="is not a number"):
        bench(tmp_path, simulator(tmp_path, levels("6o.2")))("ff_hot")


# OUTPUT LEVELS
# The gate runs cmsweep with the output held at 0.2 V, mid-supply and 1.3 V,
# and signoff gives the worst of the three with its level.

def test_the_worst_output_level_is_read(tmp_path):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n", VALUES)
    command = simulator(tmp_path, levels(66.0, low=59.9), 1,
                        "row pm, met on the schematic: 59.9 deg (at least 55) at ff_hot out_frac=0.8667")
    assert bench(tmp_path, command)("ff_hot") == 59.9


def test_a_margin_of_59_9_at_one_output_level_is_not_written(tmp_path):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n", VALUES)
    command = simulator(tmp_path, levels(66.0, low=59.9), 1,
                        "row pm, met on the schematic: 59.9 deg (at least 55) at ff_hot out_frac=0.8667")
    gate = PmGate(bench(tmp_path, command), corners=("ff_hot",), extra=0)
    written = []
    with pytest.raises(GateError, match="ff_hot 59.90 deg"):
        gate.run(gate_design(), model(), lambda design: model(), lambda design, results: written.append(1))
    assert written == []


def test_a_run_missing_an_output_level_fails(tmp_path):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n", VALUES,
               levels=OUTPUT_LEVELS[:2])
    with pytest.raises(GateError, match="out_frac_0.8667"):
        bench(tmp_path, simulator(tmp_path, levels(61.0)))("ff_hot")


def test_a_run_without_an_output_level_in_its_values_fails(tmp_path):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n", VALUES)
    two = VALUES + "pm,ff_hot out_frac=0.1333,61.0,deg,schematic\npm,ff_hot out_frac=0.5,62.0,deg,schematic\n"
    with pytest.raises(GateError, match="not at every output level"):
        bench(tmp_path, simulator(tmp_path, two))("ff_hot")


def test_a_margin_at_another_corner_is_refused(tmp_path):
    run_folder(tmp_path, "* cells\nxcm1 out tn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4\n", VALUES)
    with pytest.raises(GateError, match="not at ff_hot"):
        bench(tmp_path, simulator(tmp_path, levels(61.0, corner="ff_cold")))("ff_hot")


# PAIR SCHEMATICS

def test_the_pair_schematics_follow_the_sizing(sized, tmp_path):
    data = summary(sized.design, sized.results, sized.limits)
    written = write_cell_schematics(data, tmp_path / "netlist")
    assert [path.name for path in written] == ["pair_n.spice", "pair_p.spice", "tail.spice", "switch_mirror.spice",
                                               "sum_top.spice", "sum_bottom.spice", "class_ab.spice", "output.spice",
                                               "bias.spice", "decap.spice", "r1.spice", "miller.spice"]
    for name, values in data["pairs"].items():
        assert (tmp_path / "netlist" / f"{name}.spice").read_text() == schematic(PairSpec(name=name, **values))


@pytest.mark.parametrize("data", [{}, {"pairs": {}}, {"pairs": {"pair_n": {"device": "nfet_01v8_lvt"}}},
                                  {"pairs": {"pair_n": {"device": "nfet_01v8_lvt", "l_um": 2.0, "fingers": 5,
                                                        "body": "VSS"}}}])
def test_pairs_that_cannot_be_written_fail(data, tmp_path):
    with pytest.raises(GroupError):
        write_cell_schematics(data, tmp_path)


# THE REAL GATE
# signoff sim at ff_hot only, in a copy of the project's signoff and bench
# folders, so that build/netlist of the working tree is left alone.

def test_the_real_gate_at_ff_hot(sized, tmp_path):
    for folder in ("signoff", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    design = copy.deepcopy(sized.design)
    header = {"run": "test_the_real_gate_at_ff_hot", "tables": {}}
    netlist, sizing, report = tmp_path / NETLIST, tmp_path / "build/sizing.json", tmp_path / "build/sizing.md"
    data = summary(design, sized.results, sized.limits)
    data["run"] = header
    write_json(sizing, data)
    write_netlist(design, netlist, sizer_main.title(header))

    gate = PmGate(SignoffBench(root=tmp_path, netlist=netlist), corners=("ff_hot",))
    try:
        sizer_main.finish_netlist(data, design, sized.results, sized.limits, header, (netlist, sizing, report),
                                  sized.predict, gate)
        passed = True
    except GateError:
        passed = False

    rounds = gate.rounds
    assert rounds and rounds[0].count == sized.design.capacitor["count"]
    for number, entry in enumerate(rounds):
        assert entry.count == rounds[0].count + number
        assert math.isfinite(entry.simulated["ff_hot"]) and -180 < entry.simulated["ff_hot"] <= 180
    values = tmp_path / "build/signoff/r2r_opamp.sim.cmsweep/spec/values.csv"
    assert read_pm(values, "ff_hot") == rounds[-1].simulated["ff_hot"]
    assert all(entry.simulated["ff_hot"] < PM_FLOOR_DEG for entry in rounds[:-1])
    if passed:
        assert rounds[-1].simulated["ff_hot"] >= PM_FLOOR_DEG
        assert miller_count(netlist) == rounds[-1].count
        assert json.loads(sizing.read_text())["pm_gate"]["count"] == rounds[-1].count
    else:
        assert not netlist.exists() and not sizing.exists()
