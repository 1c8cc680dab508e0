import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jurna.sizer.corners import Limits, SpecError, load_limits
from jurna.layout.groups import ONE_TO_ONE
from jurna.sizer.design import STACK_SPARE, Design, check_matches
from jurna.sizer.devices import Device, SizingError, operating_point
from jurna.sizer.predict import BOLTZMANN, KELVIN, LoopModel, Mirror, Side, loop_crossing, supply_current
from jurna.sizer.netlist import junctions
from jurna.sizer.run import check, misses, worst

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/tables"
LIMITS = ROOT / "signoff/r2r_opamp.limits.toml"


pytestmark = pytest.mark.xdist_group("first_sizing")


@pytest.fixture(scope="module")
def sized(first_sizing):
    return first_sizing.design, first_sizing.results, first_sizing.limits, first_sizing.tables


def sizer(*arguments, tables=TABLES, limits=LIMITS, tmp_path):
    return subprocess.run([sys.executable, "-m", "jurna.sizer", "--tables", str(tables), "--limits", str(limits),
                           "--netlist", str(tmp_path / "r2r_opamp.spice"), "--json", str(tmp_path / "sizing.json"),
                           "--report", str(tmp_path / "sizing.md"), "--no-pm-gate", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# FINDING B4: THE LOOP MODEL'S CROSSING

def test_two_pole_crossing_is_found_where_the_hand_calculation_puts_it():
    """A0 = 1e4 with poles at 100 Hz and 2.2 MHz: gm / (2 pi C) would say
    1 MHz, but the second pole pulls the crossing down to 0.92 MHz."""
    gain, dominant, second = 1e4, 100.0, 2.2e6

    def response(frequency):
        return gain / ((1 + 1j * frequency / dominant) * (1 + 1j * frequency / second))

    # |A| = 1 with the dominant pole far below: (f / f1)^2 (1 + (f / f2)^2) = 1, f1 = A0 p1
    unity = gain * dominant
    by_hand = second * math.sqrt((math.sqrt(1 + 4 * (unity / second) ** 2) - 1) / 2)
    frequency, margin = loop_crossing(response)
    assert frequency == pytest.approx(by_hand, rel=1e-3)
    assert frequency / unity == pytest.approx(0.92, abs=0.01)
    expected_margin = 180 - math.degrees(math.atan(by_hand / dominant)) - math.degrees(math.atan(by_hand / second))
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_a_loop_gain_under_unity_or_never_falling_is_refused():
    with pytest.raises(SizingError, match="below 0 dB at 1 Hz"):
        loop_crossing(lambda frequency: 0.5 / (1 + 1j * frequency / 100))
    with pytest.raises(SizingError, match="does not fall"):
        loop_crossing(lambda frequency: 2.0 + 0j)


def test_the_phase_margin_goes_negative_past_180_degrees():
    def response(frequency):
        return 1e4 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 2e5) ** 2)

    _, margin = loop_crossing(response)
    assert margin < 0


def side(gm, miller):
    return Side({"gm": gm, "gmb": 0.0, "gds": 1e-9}, 1e-8, 1e-15, miller)


def test_nodal_loop_model_tends_to_gm_over_2_pi_cm():
    """With fast cascodes and a strong output stage the nodal model's
    crossing is gm_in / (2 pi Cm), where Cm is both capacitors together."""
    miller = 2e-12
    loop = LoopModel(gm_p=100e-6, gm_n=0.0, top=side(1e-3, miller / 2), bottom=side(1e-3, miller / 2),
                     gate_cap=1e-15, feedthrough=0.0, gm_out=1.0, g_out=1e-4, load=20e-12)
    frequency, margin = loop.crossing()
    assert frequency == pytest.approx(100e-6 / (2 * math.pi * miller), rel=0.01)
    assert margin > 85


def test_nodal_loop_model_gain_is_gm_r1_times_the_output_stage():
    loop = LoopModel(gm_p=100e-6, gm_n=0.0, top=side(1e-3, 1e-12), bottom=side(1e-3, 1e-12),
                     gate_cap=1e-15, feedthrough=0.0, gm_out=1e-3, g_out=1e-4, load=20e-12)
    # Each side: (1 + gm / g) / gds with g the source conductance
    r_side = (1 + 1e-3 / 1e-8) / 1e-9
    r1 = r_side / 2
    assert abs(loop.response(0.0)) == pytest.approx(100e-6 * r1 * 1e-3 / 1e-4, rel=0.02)


def test_mirror_pole_lowers_the_crossing_as_a_doublet():
    """Half of the signal passes the mirror, whose gate pole at fm gives
    the loop (gm / s Cm) (2 + s / wm) / (2 (1 + s / wm)). The crossing and
    margin of that form are found here by bisection on the closed form."""
    miller, gm_in, gm_mirror, gate_cap = 2e-12, 100e-6, 60e-6, 2e-12
    mirror = Mirror(top=side(1e-3, 0.0), bottom=side(1e-3, 0.0), gate={"gm": gm_mirror}, copy={"gm": gm_mirror},
                    capacitance=gate_cap)
    loop = LoopModel(gm_p=gm_in, gm_n=0.0, top=side(1e-3, miller / 2), bottom=side(1e-3, miller / 2),
                     gate_cap=1e-15, feedthrough=0.0, gm_out=1.0, g_out=1e-4, load=20e-12, mirror=mirror)
    pole = gm_mirror / (2 * math.pi * gate_cap)

    def magnitude(frequency):
        ratio = 1j * frequency / pole
        return gm_in / (2 * math.pi * frequency * miller) * abs((2 + ratio) / (2 * (1 + ratio)))

    low, high = 1e3, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    expected = math.sqrt(low * high)
    margin = 90 - math.degrees(math.atan(expected / pole)) + math.degrees(math.atan(expected / (2 * pole)))

    frequency, found_margin = loop.crossing()
    assert frequency == pytest.approx(expected, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=1.0)
    # the doublet must move both, well past the tolerance
    assert expected < 0.9 * gm_in / (2 * math.pi * miller)
    assert margin < 80


# NOISE SHARES

def test_noise_shares_add_up_to_the_total(sized):
    _, results, _, _ = sized
    for state, figure in results["tt"]["states"].items():
        noise = figure["noise"]
        for frequency in (1e3, 1e5):
            total = sum(share[frequency]["ef_form"] for share in noise["shares"].values())
            assert total == pytest.approx(noise["total"][frequency], rel=1e-12)


def test_one_noise_share_against_a_hand_calculation(sized):
    _, results, _, _ = sized
    figure = results["tt"]["states"]["p_only"]
    point = figure["points"]["MN4"]
    gm_in = figure["gm_in"]
    kelvin = 27 + KELVIN
    # One sink, 4 k T gamma gm (1 + (fco / f)^ef), over gm_in squared, and its twin MN3 the same
    thermal = 4 * BOLTZMANN * kelvin * point["gamma"] * point["gm"]
    by_hand = thermal * (1 + (point["fco"] / 1e5) ** point["ef"]) / gm_in ** 2
    assert figure["noise"]["shares"]["MN4"][1e5]["ef_form"] == pytest.approx(by_hand, rel=0.01)
    assert figure["noise"]["shares"]["MN3"][1e5]["ef_form"] == pytest.approx(by_hand, rel=0.01)
    letter = thermal * (1 + point["fco"] / 1e5) / gm_in ** 2
    assert figure["noise"]["shares"]["MN4"][1e5]["letter_form"] == pytest.approx(letter, rel=0.01)


def test_the_switch_splits_the_tail_at_its_handover(sized):
    _, results, _, _ = sized
    model = results["tt"]["model"]
    p_current, n_current, common = model.state(model.handover)
    assert p_current == pytest.approx(model.tail / 4, rel=1e-3)
    assert n_current == pytest.approx(model.tail / 4, rel=1e-3)
    assert common == model.handover
    # Below the hand-over the P pair carries more, above it the N pair
    below, above = model.state(model.handover - 0.1), model.state(model.handover + 0.1)
    assert below[0] > below[1] and above[1] > above[0]
    assert below[0] + below[1] == pytest.approx(model.tail / 2, rel=1e-9)


# FINDINGS O1 AND B2, SECOND REVIEW CASE 3: IQ OVER BOTH SWITCH STATES

def test_iq_is_summed_in_both_switch_states(sized):
    _, results, _, _ = sized
    for result in results.values():
        states = result["iq_ua"]
        assert set(states) == {"p_only", "n_only"}
        assert result["iq_max_ua"] == max(states.values())
    # The N pair takes its current through the top mirror, so the N state draws more
    tt = results["tt"]["iq_ua"]
    assert tt["n_only"] > tt["p_only"]


def limits_with(limits, row, side, value):
    rows = {name: dict(entry) for name, entry in limits.rows.items()}
    rows[row][side] = value
    return Limits(limits.corners, rows)


def test_an_iq_budget_one_percent_over_the_limit_at_ff_hot_fails(sized):
    _, results, limits, _ = sized
    corner, highest = worst(results, "iq_max_ua", "max")
    tight = limits_with(limits, "iq", "max", highest / 1.01)
    found = {row: (where, value) for row, where, value, _ in misses(results, tight)}
    assert found["iq"] == (corner, highest)
    loose = limits_with(limits, "iq", "max", highest * 1.01)
    assert "iq" not in {row for row, *_ in misses(results, loose)}


def test_iq_is_highest_at_ff_hot(sized):
    _, results, _, _ = sized
    assert worst(results, "iq_max_ua", "max")[0] == "ff_hot"


# PICKS OF THE WORST CORNER

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_lowest_and_the_highest_in_both_orders(order):
    values = {"a": {"gbw_mhz": 3.0, "noise": 40.0}, "b": {"gbw_mhz": 2.5, "noise": 44.0}}
    results = {name: values[name] for name in order}
    assert worst(results, "gbw_mhz", "min") == ("b", 2.5)
    assert worst(results, "noise", "max") == ("b", 44.0)


def test_supply_current_counts_the_top_mirror_in_each_state(sized):
    design, results, _, _ = sized
    model = results["tt"]["model"]
    difference = supply_current(model, "n_only") - supply_current(model, "p_only")
    top = {state: model.stage(state)["MP4"]["id"] for state in ("p_only", "n_only")}
    output = {state: model.stage(state)["MPO"]["id"] for state in ("p_only", "n_only")}
    assert difference == pytest.approx(2 * (top["n_only"] - top["p_only"]) + output["n_only"] - output["p_only"],
                                       rel=1e-9)


# FINDINGS O2, L3 AND L2: THE GRID COVERS THE OPERATING POINTS

@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
@pytest.mark.parametrize("state", ["p_only", "n_only"])
def test_common_modes_of_0_and_1_5_v_stay_on_the_grid(sized, corner, state):
    _, results, _, _ = sized
    points = results[corner]["model"].stage(state)
    pair = points["MP1"] if state == "p_only" else points["MN1"]
    assert 0.0 <= pair["vsb"] <= 1.2
    if state == "n_only":
        # L3: the N pair's source near 1 V at the top of the common mode
        assert pair["vsb"] > 0.7


@pytest.mark.parametrize("corner", ["ss_hot", "ff_hot"])
def test_pfet_lvt_pair_at_125_c_is_looked_up_by_current(sized, corner):
    """L2: the P pair keeps its tt size at 125 C, and its gm/ID there is a
    result of the prediction lookup, below the 20 S/A that a design lookup
    would refuse."""
    _, results, _, _ = sized
    pair = results[corner]["model"].stage("p_only")["MP1"]
    assert 5.0 < pair["gm_id"] < 20.0


def test_every_device_is_drawn_at_a_tabled_length(sized):
    """Between tabled lengths the prediction lookup misses by up to 40%
    (build/reports/length_check.md), so the sizer keeps to the table's own."""
    design, _, _, tables = sized
    for device in design.devices.values():
        tabled = tables["tt"].axes(device.model)["l_um"]
        assert any(math.isclose(device.l_um, length, abs_tol=1e-9) for length in tabled), \
            f"{device.name} ({device.model}) is drawn at L = {device.l_um:g} um, not one of {tabled}"


# THE PREDICTION LOOKUP NEAR SATURATION

def test_gds_between_two_vds_rows_is_taken_on_a_log_scale(sized):
    _, _, _, tables = sized
    table = tables["tt"]
    device = Device("M", "nfet_01v8_lvt", "d", "g", "s", "b", 4.0, 4, "test")
    low = table.predict("nfet_01v8_lvt", 4.0, 0.1, 0.0, 27, 2e-6 / device.w_um)["gds_w"] * device.w_um
    high = table.predict("nfet_01v8_lvt", 4.0, 0.2, 0.0, 27, 2e-6 / device.w_um)["gds_w"] * device.w_um
    middle = operating_point(table, device, 2e-6, 0.15, 0.0, 27)["gds"]
    assert middle == pytest.approx(math.sqrt(low * high), rel=1e-6)


# THE SIZER'S VERDICT

def test_the_sizer_meets_every_row(sized):
    _, results, limits, _ = sized
    check(results, limits, STACK_SPARE)


def test_an_impossible_specification_stops_with_its_row_and_writes_no_netlist(tmp_path):
    (tmp_path / "r2r_opamp.spice").write_text("* stale\n")
    result = sizer(limits=ROOT / "tests/cases/impossible.limits.toml", tmp_path=tmp_path)
    assert result.returncode == 1
    assert "row gbw: best figure" in result.stderr
    assert not (tmp_path / "r2r_opamp.spice").exists()
    assert not (tmp_path / "sizing.json").exists()
    assert "The sizer stopped" in (tmp_path / "sizing.md").read_text()


def test_the_netlist_holds_kit_devices_only(sized):
    """No ideal source, controlled source, resistor or capacitor, and no m
    on a subcircuit of our own."""
    design, _, _, _ = sized
    from jurna.sizer.netlist import amplifier_lines
    lines = amplifier_lines(design, "test")
    body = [line for line in lines[2:-1]]
    assert body and all(line.startswith("X") for line in body)
    for line in body:
        words = line.split()
        model = next(word for word in words[1:] if "=" not in word and word.startswith(("sky130_fd_pr__", "pair_")))
        if model.startswith("pair_"):
            assert not any(word.startswith("m=") for word in words)


def test_the_pair_cells_follow_the_sizing(sized):
    design, _, _, _ = sized
    from jurna.sizer.netlist import pair_cells
    cells = pair_cells(design)
    assert cells["pair_n"] == {"device": "nfet_01v8_lvt", "l_um": design["MN1"].l_um,
                               "fingers": design["MN1"].fingers, "body": "VSS"}
    assert cells["pair_p"]["fingers"] == design["MP1"].fingers
    assert all(cell["fingers"] % 4 == 0 for cell in cells.values())


def test_a_missing_table_fails(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    shutil.copyfile(TABLES / "tt.parquet", tables / "tt.parquet")
    result = sizer(tables=tables, tmp_path=tmp_path)
    assert result.returncode == 1
    assert "ss.parquet is missing" in result.stderr


def test_a_garbled_table_fails(tmp_path):
    tables = tmp_path / "tables"
    shutil.copytree(TABLES, tables, ignore=shutil.ignore_patterns("runs", "width"))
    data = (tables / "ff.parquet").read_bytes()
    (tables / "ff.parquet").write_bytes(data[: len(data) // 3])
    result = sizer(tables=tables, tmp_path=tmp_path)
    assert result.returncode == 1
    assert "cut or garbled" in result.stderr


def test_the_kit_name_nokit_fails(tmp_path):
    result = sizer("--kit", "nokit", tmp_path=tmp_path)
    assert result.returncode == 1
    assert "nokit" in result.stderr


def test_a_specification_without_processes_fails(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text("[characterisation]\n")
    result = sizer("--spec", str(spec), tmp_path=tmp_path)
    assert result.returncode == 1
    assert "names no processes" in result.stderr


def test_limits_without_a_corner_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(SpecError, match="lacks corner|names no corner"):
        load_limits(path)


def test_phase_is_unwrapped_from_the_low_end():
    # A clean integrator crosses at 1 MHz with 90 degrees of margin
    frequency, margin = loop_crossing(lambda f: 1e6 / (1j * f) if f else 1e12)
    assert frequency == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("vds, vsb, expected", [
    (0.6, 0.2, []), (0.1, 0.0, []), (1.2, 1.2, []),
    (0.099, 0.2, ["VDS 0.099 V"]), (1.201, 0.2, ["VDS 1.201 V"]),
    (0.6, -0.001, ["VSB -0.001 V"]), (0.6, 1.201, ["VSB 1.201 V"]),
])
def test_a_point_off_the_grid_is_marked(sized, vds, vsb, expected):
    _, _, _, tables = sized
    device = Device("M", "nfet_01v8_lvt", "d", "g", "s", "b", 1.0, 4, "test")
    point = operating_point(tables["tt"], device, 2e-6, vds, vsb, 27)
    assert point["off_grid"] == expected


def test_off_grid_points_reach_the_report(sized):
    _, results, _, _ = sized
    marked = {(corner, name) for corner, result in results.items()
              for devices in result["off_grid"].values() for name in devices}
    # The floating class-AB devices are squeezed at the cold corners
    assert ("sf_cold", "MPAB") in marked


# EVEN COUNTS OF 1:1 MATCHES

def test_every_one_to_one_match_is_sized_even(sized):
    design = sized[0]
    for match in ONE_TO_ONE:
        counts = [design[name].fingers for name in match]
        assert len(set(counts)) == 1 and counts[0] % 2 == 0, match


@pytest.mark.parametrize("odd", ["MP3", "MP4"])
def test_an_odd_count_in_a_one_to_one_match_is_refused(odd):
    design = Design()
    for name in ("MP3", "MP4"):
        design.add(Device(name, "pfet_01v8", "tn1", "x1", "VDD", "VDD", 1.0, 157, "summing mirror"))
    other = "MP4" if odd == "MP3" else "MP3"
    design[other].fingers = 158
    design[odd].fingers = 157
    check_matches(design, [["MP3", "MP4"]])
    design[other].fingers = 157
    with pytest.raises(SizingError, match="MP3 has 157 fingers, an odd count in its 1:1 match with MP4"):
        check_matches(design, [["MP3", "MP4"]])
    # The netlist's junction areas refuse it too, before any line is written
    with pytest.raises(SizingError, match="MP3 has 157 fingers"):
        junctions(design)
