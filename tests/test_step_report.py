import json
from pathlib import Path

import pytest

from jurna.check import step

CASES = Path(__file__).resolve().parent / "cases" / "step"


def run(tmp_path, *paths):
    out = tmp_path / "step.md"
    code = step.main([str(path) for path in paths] + ["--out", str(out)])
    return code, out


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_reads_both_corners_into_the_table(tmp_path):
    code, out = run(tmp_path, CASES / "tt.txt", CASES / "ff_cold.txt")
    assert code == 0
    text = out.read_text()
    assert "| tt | 1.6 | 1.9 | 900 | 1100 | 0.5 | 0.2 |" in text
    assert "| ff_cold | 2.4 | 2.1 | 700 | 650 | 0 | 1.5 |" in text


@pytest.mark.parametrize("order", [("tt.txt", "ff_cold.txt"), ("ff_cold.txt", "tt.txt")])
def test_worst_corners_in_either_order(tmp_path, order):
    code, out = run(tmp_path, *(CASES / name for name in order))
    assert code == 0
    text = out.read_text()
    assert "Lowest slew rate 1.6 V/us at tt" in text
    assert "longest settling 1100 ns at tt" in text
    assert "largest overshoot 1.5% at ff_cold" in text


def test_a_worst_figure_that_is_not_the_worst_edge_fails(tmp_path):
    # slew_v_us must be the lower edge, here the rise at 1.6
    path = edited(tmp_path, "tt.txt", "slew_v_us=1.6,", "slew_v_us=1.9,")
    assert run(tmp_path, path)[0] == 1


def test_a_settling_that_picks_the_shorter_edge_fails(tmp_path):
    path = edited(tmp_path, "tt.txt", "settle_ns=1100", "settle_ns=900")
    assert run(tmp_path, path)[0] == 1


@pytest.mark.parametrize("old, new", [
    ("settle_fall_ns=1100, ", ""),                     # missing figure
    ("settle_fall_ns=1100", "settle_fall_ns=abc"),     # garbled figure
    ("settle_fall_ns=1100", "settle_fall_ns=nan"),
    ("slew_rise_v_us=1.6", "slew_rise_v_us=0"),
    ("overshoot_rise_pct=0.5", "overshoot_rise_pct=-0.5"),
    ("step tt:", "stop tt:"),                          # no figure line
])
def test_a_missing_or_garbled_figure_fails(tmp_path, old, new):
    path = edited(tmp_path, "tt.txt", old, new)
    assert run(tmp_path, path)[0] == 1


def test_a_missing_run_fails(tmp_path):
    assert run(tmp_path, CASES / "tt.txt", tmp_path / "ss_hot.txt")[0] == 1


def test_a_corner_given_twice_fails(tmp_path):
    assert run(tmp_path, CASES / "tt.txt", CASES / "tt.txt")[0] == 1


# PEAK CURRENTS
# tt peaks at 0.15 mA on OUT and 0.43 mA on the supply, ff_cold at 0.2 and
# 0.41 mA, so OUT's worst is ff_cold and the supply's tt.

def routing(tmp_path, out=300, supply=300, drop=None):
    """Routing data with every metal of a net at one width (nm)."""
    nets = {net: {"width_nm": {layer: width for layer in ("met1", "met2", "met3", "met4")}}
            for net, width in (("OUT", out), ("VDD", supply), ("VSS", supply))}
    if drop:
        del nets[drop[0]]["width_nm"][drop[1]]
    path = tmp_path / "routing.json"
    path.write_text(json.dumps({"nets": nets}))
    return path


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_the_highest_peak_of_each_net_is_kept_in_either_order(order):
    runs = [step.read_run(CASES / f"{corner}.txt") for corner in order]
    found = step.peaks(runs)
    assert found["OUT"] == (0.2, "ff_cold")
    assert found["VDD"] == found["VSS"] == (0.43, "tt")


# A wire's capacity is its width times 2.8 mA/um on met1 and met2, its
# narrowest metals: 300 nm carries 0.84 mA. OUT peaks at 0.2 mA, so a wire
# of 80 nm (0.224 mA) carries it and one of 70 nm (0.196 mA) does not. The
# supplies peak at 0.43 mA: 160 nm carries 0.448 mA and 150 nm 0.42 mA.
def test_a_peak_just_past_its_narrowest_wire_fails(tmp_path):
    runs = [step.read_run(CASES / f"{corner}.txt") for corner in ("tt", "ff_cold")]
    assert step.read_capacity(routing(tmp_path))["OUT"] == pytest.approx(0.84)
    step.check_capacity(runs, step.read_capacity(routing(tmp_path, out=80, supply=160)))
    with pytest.raises(step.StepError, match="OUT 0.2 mA at ff_cold against 0.196 mA"):
        step.check_capacity(runs, step.read_capacity(routing(tmp_path, out=70, supply=160)))
    with pytest.raises(step.StepError, match="VDD 0.43 mA at tt against 0.42 mA"):
        step.check_capacity(runs, step.read_capacity(routing(tmp_path, out=80, supply=150)))


def test_met3_carries_more_than_met1_of_one_width(tmp_path):
    path = tmp_path / "routing.json"
    widths = {"met1": 300, "met2": 300, "met3": 100, "met4": 300}
    path.write_text(json.dumps({"nets": {net: {"width_nm": widths} for net in ("OUT", "VDD", "VSS")}}))
    # 100 nm of met3 at 6.8 mA/um is 0.68 mA, under met1's 0.84 mA
    assert step.read_capacity(path)["OUT"] == pytest.approx(0.68)


def test_written_currents_name_each_peak_and_its_corner():
    runs = [step.read_run(CASES / f"{corner}.txt") for corner in ("tt", "ff_cold")]
    text = step.currents_text(runs, "the cases")
    assert "OUT = 0.2    # ff_cold" in text and "VDD = 0.43    # tt" in text


def test_missing_or_garbled_routing_data_fails(tmp_path):
    with pytest.raises(step.StepError, match="missing"):
        step.read_capacity(tmp_path / "none.json")
    with pytest.raises(step.StepError, match="no width of VSS"):
        step.read_capacity(routing(tmp_path, drop=("VSS", "met2")))
    path = tmp_path / "garbled.json"
    path.write_text("{ nets")
    with pytest.raises(step.StepError, match="garbled"):
        step.read_capacity(path)


def test_a_run_without_its_peak_current_fails(tmp_path):
    text = (CASES / "tt.txt").read_text().replace(", out_peak_ma=0.15", "")
    path = tmp_path / "tt.txt"
    path.write_text(text)
    with pytest.raises(step.StepError, match="no out_peak_ma"):
        step.read_run(path)
