from pathlib import Path

import numpy as np
import pytest

from jurna.layout.merge import eliminate, main, net_of, read_extraction, spice_value

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "tests/cases/sizing_layout.json"
FIXTURES = ROOT / "tests/fixtures"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"

# XMPO is in the group output and XMP3 in sum_top, and the two differ in the drain only
SCHEMATIC = f"""* tcell
.subckt tcell A B G VDD
XMPO A G VDD VDD {PFET} W=2 L=1 mult=2 m=2 AD=0.32 AS=0.32 PD=2.32 PS=2.32
XMP3 B G VDD VDD {PFET} W=2 L=1 mult=1 m=1 AD=0.32 AS=0.32 PD=2.32 PS=2.32
.ends
"""


def finger(name, drain, gate, source, body, ad=0.32, as_=0.32, length=1, model=PFET):
    return f"{name} {drain} {gate} {source} {body} {model} ad={ad} pd=2.32 as={as_} ps=2.32 w=2 l={length}"


def extraction(*lines, ports="A B G VDD", cell="tcell"):
    return "\n".join([f"* {cell}, extracted by Magic", f".subckt {cell} {ports}", *lines, f".ends {cell}"]) + "\n"


def run_merge(tmp_path, extracted, schematic=SCHEMATIC, netlists=None):
    (tmp_path / "rc.spice").write_text(extracted)
    (tmp_path / "schematic.spice").write_text(schematic)
    out = tmp_path / "merged.spice"
    code = main(["--extracted", str(tmp_path / "rc.spice"), "--schematic", str(tmp_path / "schematic.spice"),
                 "--netlists", str(netlists or tmp_path), "--sizing", str(SIZING), "--out", str(out)])
    return code, out


def merged(tmp_path, extracted, **options):
    code, out = run_merge(tmp_path, extracted, **options)
    assert code == 0
    return out.read_text()


def elements(text):
    found = {}
    for line in text.splitlines():
        if line and line[0] in "XRC":
            tokens = line.split()
            found[tokens[0]] = tokens
    return found


def params(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def resistance(text, first, second):
    found = [spice_value(tokens[3], "test") for tokens in elements(text).values()
             if tokens[0].startswith("R") and {tokens[1], tokens[2]} == {first, second}]
    assert len(found) == 1, f"{len(found)} resistors between {first} and {second}"
    return found[0]


def capacitance(text, first, second):
    return sum(spice_value(tokens[3], "test") for tokens in elements(text).values()
               if tokens[0].startswith("C") and {tokens[1], tokens[2]} == {first, second})


# MERGING FINGERS
def test_two_fingers_on_one_net_set_merge(tmp_path):
    text = merged(tmp_path, extraction(
        finger("X0", "A__label0xt0", "G", "VDD", "VDD", ad=0.3),
        finger("X1", "A__label0xt1", "G", "VDD", "VDD", ad=0.4),
        finger("X2", "B", "G", "VDD", "VDD"),
        "Rw0 A A__label0xt0 10",
        "Rw1 A__label0xt0 A__label0xt1 5"))
    found = elements(text)
    mpo = found["XMPO"]
    assert mpo[1:6] == ["A__label_output", "G", "VDD", "VDD", PFET]
    assert params(mpo)["mult"] == "2" and params(mpo)["m"] == "2"
    assert float(params(mpo)["AD"]) == pytest.approx(0.35)
    assert float(params(mpo)["AS"]) == pytest.approx(0.32)
    assert params(mpo)["W"] == "2" and params(mpo)["L"] == "1"
    assert "* MOS fingers 3 in, instances 2 out (0 of them dummies)" in text


def test_fingers_that_differ_in_one_net_stay_apart(tmp_path):
    text = merged(tmp_path, extraction(
        finger("X0", "A", "G", "VDD", "VDD"),
        finger("X1", "A", "G", "VDD", "VDD"),
        finger("X2", "B", "G", "VDD", "VDD")))
    found = elements(text)
    assert found["XMPO"][1] == "A" and params(found["XMPO"])["m"] == "2"
    assert found["XMP3"][1] == "B" and params(found["XMP3"])["m"] == "1"


def test_swapped_drain_and_source_still_merge(tmp_path):
    text = merged(tmp_path, extraction(
        finger("X0", "A__label0xt0", "G", "VDD__label3xt0", "VDD", ad=0.3, as_=0.32),
        finger("X1", "VDD__label3xt1", "G", "A__label0xt1", "VDD", ad=0.5, as_=0.2),
        finger("X2", "B", "G", "VDD", "VDD"),
        "Rw0 A A__label0xt0 10",
        "Rw1 A__label0xt0 A__label0xt1 5",
        "Rw2 VDD VDD__label3xt0 1",
        "Rw3 VDD__label3xt0 VDD__label3xt1 1"))
    mpo = elements(text)["XMPO"]
    assert mpo[1] == "A__label_output" and mpo[3] == "VDD"
    assert params(mpo)["m"] == "2"
    assert float(params(mpo)["AD"]) == pytest.approx(0.25)
    assert float(params(mpo)["AS"]) == pytest.approx(0.41)


def test_port_order_follows_the_schematic(tmp_path):
    text = merged(tmp_path, extraction(
        finger("X0", "A", "G", "VDD", "VDD"),
        finger("X1", "B", "G", "VDD", "VDD"), ports="VDD G B A"))
    assert ".subckt tcell A B G VDD" in text.splitlines()
    assert text.splitlines()[-1] == ".ends tcell"


def test_pair_devices_take_the_pair_group(tmp_path):
    (tmp_path / "pair_n.spice").write_text(
        ".subckt pair_n INP INN DP DN TAIL VSS\n"
        f"XA DP INP TAIL VSS {NFET} W=2 L=2 mult=2 m=2 AD=0.32 AS=0.36 PD=2.32 PS=2.61\n"
        f"XB DN INN TAIL VSS {NFET} W=2 L=2 mult=2 m=2 AD=0.32 AS=0.34 PD=2.32 PS=2.465\n.ends\n")
    schematic = (".subckt tcell INP INN tn1 tn2 sn VSS\nXpair_n INP INN tn2 tn1 sn VSS pair_n\n.ends\n")
    fingers = [finger(f"X{index}", drain, gate, "sn__label2xt0", "VSS", length=2, model=NFET)
               for index, (drain, gate) in enumerate([("tn2", "INP"), ("tn2", "INP"), ("tn1", "INN"), ("tn1", "INN")])]
    text = merged(tmp_path, extraction(*fingers, "Rw0 sn sn__label2xt0 4", ports="INP INN tn1 tn2 sn VSS"),
                  schematic=schematic)
    found = elements(text)
    assert found["Xpair_n_XA"][1:5] == ["tn2", "INP", "sn__label_pair_n", "VSS"]
    assert found["Xpair_n_XB"][1:5] == ["tn1", "INN", "sn__label_pair_n", "VSS"]
    assert resistance(text, "sn", "sn__label_pair_n") == pytest.approx(4)


def test_mim_units_merge_and_resistor_segments_stay(tmp_path):
    schematic = (".subckt tcell top OUT mid VSS\n"
                 "XCM1 top OUT sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=2\n"
                 "XR1_1 top mid VSS sky130_fd_pr__res_high_po W=1.41 L=18.825\n"
                 "XR1_2 mid VSS VSS sky130_fd_pr__res_high_po W=1.41 L=18.825\n.ends\n")
    text = merged(tmp_path, extraction(
        "X0 top__label0xt0 OUT sky130_fd_pr__cap_mim_m3_1 l=20 w=20",
        "X1 top__label0xt1 OUT sky130_fd_pr__cap_mim_m3_1 l=20 w=20",
        "X2 top__label0xt2 mid__label1xt0 VSS sky130_fd_pr__res_high_po_1p41 l=18.825",
        "X3 VSS mid__label1xt1 VSS sky130_fd_pr__res_high_po_1p41 l=18.825",
        "Rw0 top top__label0xt0 0.5",
        "Rw1 top__label0xt0 top__label0xt1 0.2",
        "Rw2 top__label0xt1 top__label0xt2 30",
        "Rw3 mid mid__label1xt0 2",
        "Rw4 mid__label1xt0 mid__label1xt1 2", ports="top OUT mid VSS"), schematic=schematic)
    found = elements(text)
    assert found["XCM1"][1:4] == ["top__label_miller", "OUT", "sky130_fd_pr__cap_mim_m3_1"]
    assert params(found["XCM1"])["m"] == "2"
    assert found["X2"][1:4] == ["top__label_r1", "mid__label_r1", "VSS"]
    assert found["X3"][1:4] == ["VSS", "mid__label_r1", "VSS"]
    assert resistance(text, "mid", "mid__label_r1") == pytest.approx(2)
    assert resistance(text, "top__label_miller", "top__label_r1") == pytest.approx(30)


# Magic names the inner nodes of a resistor chain itself in a whole block,
# so a segment whose nets are not the schematic's is still known by its model
# and length, and stays as drawn.
def test_segments_with_their_own_inner_node_names_stay(tmp_path):
    schematic = (".subckt tcell top VSS\n"
                 "XR1_1 top mid VSS sky130_fd_pr__res_high_po W=1.41 L=18.825\n"
                 "XR1_2 mid VSS VSS sky130_fd_pr__res_high_po W=1.41 L=18.825\n.ends\n")
    text = merged(tmp_path, extraction(
        "X0 top__a_10_20t0 net_5_n7 VSS sky130_fd_pr__res_high_po_1p41 l=18.825",
        "X1 net_5_n7 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18.825",
        "Rw0 top top__a_10_20t0 4", ports="top VSS"), schematic=schematic)
    found = elements(text)
    assert found["X0"][2] == found["X1"][1] == "net_5_n7"
    assert resistance(text, "top", found["X0"][1]) == pytest.approx(4)


def test_a_segment_of_another_length_still_fails(tmp_path, capsys):
    schematic = ".subckt tcell top VSS\nXR1_1 top VSS VSS sky130_fd_pr__res_high_po W=1.41 L=18.825\n.ends\n"
    code, _ = run_merge(tmp_path, extraction("X0 top net_5_n7 VSS sky130_fd_pr__res_high_po_1p41 l=9",
                                             ports="top VSS"), schematic=schematic)
    assert code == 1
    assert "matches no device of the schematic" in capsys.readouterr().err


@pytest.mark.parametrize("node, net", [("bn1__a_12696_n21425t131", "bn1"), ("VDD__label3xt677", "VDD"),
                                       ("sp__w_29784_n18950t250", "sp"), ("nr", "nr")])
def test_the_net_of_each_kind_of_node_name(node, net):
    assert net_of(node) == net


# WIRING AND CAPACITANCE
GATE_NET = [
    finger("X0", "A", "G__label1xt0", "VDD", "VDD"),
    finger("X1", "A", "G__label1xt1", "VDD", "VDD"),
    finger("X2", "B", "G__label1xt2", "VDD", "VDD"),
    "Rw0 G G__label1xt0 3",
    "Rw1 G__label1xt0 G__label1xt1 7",
]


def test_wiring_between_groups_kept_and_inside_one_contracted(tmp_path):
    text = merged(tmp_path, extraction(*GATE_NET, "Rw2 G__label1xt1 G__label1xt2 250"))
    assert resistance(text, "G__label_output", "G__label_sum_top") == pytest.approx(250)
    assert resistance(text, "G", "G__label_output") == pytest.approx(3)
    assert not any(tokens[3] == "7" for tokens in elements(text).values() if tokens[0].startswith("R"))
    assert "* wiring resistors 3 in, 2 out (1 shorted inside a group)" in text


def test_a_loop_between_groups_keeps_its_resistance(tmp_path):
    text = merged(tmp_path, extraction(*GATE_NET,
                                       "Rw2 G__label1xt1 G__label1xn0 100",
                                       "Rw3 G__label1xn0 G__label1xt2 200",
                                       "Rw4 G__label1xt1 G__label1xt2 600"))
    assert resistance(text, "G__label_output", "G__label_sum_top") == pytest.approx(200)


def test_capacitance_moves_to_the_node_that_remains(tmp_path):
    text = merged(tmp_path, extraction(*GATE_NET, "Rw2 G__label1xt1 G__label1xt2 250",
                                       "Cw0 G__label1xt1 B 1.5e-15",
                                       "Cw1 G__label1xt0 B 2f",
                                       "Cw2 G__label1xt0 G__label1xt1 4e-15"))
    assert capacitance(text, "G__label_output", "B") == pytest.approx(3.5e-15)
    assert "capacitors 3 in, 1 out, 1 dropped (4.0000 fF)" in text
    assert "capacitance 7.5000 fF in, 3.5000 fF out" in text


@pytest.mark.parametrize("to_port, to_group, lands", [(20, 80, "G"), (80, 20, "G__label_output")])
def test_inner_node_capacitance_goes_to_the_nearest_node(tmp_path, to_port, to_group, lands):
    text = merged(tmp_path, extraction(
        finger("X0", "A", "G__label1xt0", "VDD", "VDD"),
        finger("X1", "B", "G__label1xt1", "VDD", "VDD"),
        f"Rw0 G G__label1xn0 {to_port}",
        f"Rw1 G__label1xn0 G__label1xt0 {to_group}",
        "Rw2 G__label1xt0 G__label1xt1 500",
        "Cw0 G__label1xn0 VDD 1e-15"))
    assert capacitance(text, lands, "VDD") == pytest.approx(1e-15)
    assert resistance(text, "G", "G__label_output") == pytest.approx(100)


def test_elimination_equals_the_schur_complement():
    generator = np.random.default_rng(7)
    size, keep = 40, {0, 1, 2, 3}
    conductance = np.zeros((size, size))
    for node in range(1, size):
        conductance[node, generator.integers(node)] = generator.uniform(0.001, 10)
    for _ in range(60):
        first, second = generator.choice(size, 2, replace=False)
        conductance[first, second] += generator.uniform(0.001, 10)
    conductance += conductance.T
    graph = {node: {other: conductance[node, other] for other in range(size) if conductance[node, other]}
             for node in range(size)}
    eliminate(graph, keep)

    laplacian = np.diag(conductance.sum(axis=1)) - conductance
    kept, rest = sorted(keep), sorted(set(range(size)) - keep)
    schur = laplacian[np.ix_(kept, kept)] - laplacian[np.ix_(kept, rest)] @ np.linalg.solve(
        laplacian[np.ix_(rest, rest)], laplacian[np.ix_(rest, kept)])
    assert set(graph) == keep
    for i, first in enumerate(kept):
        for j, second in enumerate(kept):
            if i != j:
                assert graph[first].get(second, 0.0) == pytest.approx(-schur[i, j], rel=1e-9)


# THE OUTPUT GROUP OF COMMIT 78E9DCD
@pytest.fixture(scope="module")
def output_group(tmp_path_factory):
    out = tmp_path_factory.mktemp("output") / "output.spice"
    code = main(["--extracted", str(FIXTURES / "output_rc.spice"), "--schematic",
                 str(FIXTURES / "output_schematic.spice"), "--netlists", str(FIXTURES), "--sizing", str(SIZING),
                 "--out", str(out)])
    assert code == 0
    return out.read_text()


def test_output_group_merges_to_two_instances(output_group):
    found = elements(output_group)
    assert params(found["XMPO"])["m"] == params(found["XMPO"])["mult"] == "16"
    assert params(found["XMNO"])["m"] == params(found["XMNO"])["mult"] == "8"
    assert found["XMPO"][1:5] == ["OUT__label_output", "xp__label_output", "VDD__label_output", "VDD__label_output"]
    dummies = [tokens for name, tokens in found.items() if name[0] == "X" and name not in ("XMPO", "XMNO")]
    assert all(len({net_of(node) for node in tokens[1:4]}) == 1 for tokens in dummies)
    assert sum(int(params(tokens)["m"]) for tokens in dummies) == 6
    assert ".subckt output OUT xp VDD yn VSS" in output_group.splitlines()


def test_output_group_keeps_its_capacitance(output_group):
    source = read_extraction(FIXTURES / "output_rc.spice")
    total = sum(element[3] for element in source.capacitors)
    kept = sum(spice_value(tokens[3], "test") for tokens in elements(output_group).values() if tokens[0][0] == "C")
    assert kept == pytest.approx(total, rel=1e-6)
    assert "0 dropped" in output_group


def test_output_group_wiring_is_the_exact_port_to_group_resistance(output_group):
    source = read_extraction(FIXTURES / "output_rc.spice")
    grouped = {node for device in source.devices if len({net_of(node) for node in device.nodes[:3]}) > 1
               for node in device.nodes}
    for net in ("OUT", "xp", "VDD", "yn", "VSS"):
        wiring = [(first, second, ohms) for _, first, second, ohms, _ in source.resistors if net_of(first) == net]
        nodes = sorted({node for first, second, _ in wiring for node in (first, second)} - grouped)
        index = {node: position + 1 for position, node in enumerate(nodes)} | dict.fromkeys(grouped, 0)
        laplacian = np.zeros((len(nodes) + 1, len(nodes) + 1))
        for first, second, ohms in wiring:
            i, j = index[first], index[second]
            if i != j:
                laplacian[i, i] += 1 / ohms
                laplacian[j, j] += 1 / ohms
                laplacian[i, j] -= 1 / ohms
                laplacian[j, i] -= 1 / ohms
        unit = np.zeros(len(nodes))
        unit[index[net] - 1] = 1
        exact = np.linalg.solve(laplacian[1:, 1:], unit)[index[net] - 1]
        assert resistance(output_group, net, f"{net}__label_output") == pytest.approx(exact, rel=1e-5)


# FAILURES
@pytest.mark.parametrize("line, message", [
    ("Rw9 A A__label0xt0", "expected RNAME NODE NODE VALUE"),
    ("Rw9 A A__label0xt0 1.2.3", "is no number"),
    ("Q1 A B G nokit", "cannot read"),
    ("X9 A G VDD", "no device of the kit"),
])
def test_garbled_line_fails(tmp_path, capsys, line, message):
    code, out = run_merge(tmp_path, extraction(finger("X0", "A", "G", "VDD", "VDD"),
                                               finger("X1", "B", "G", "VDD", "VDD"), line))
    assert code == 1 and not out.exists()
    assert message in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    code = main(["--extracted", str(tmp_path / "absent.spice"), "--schematic", str(tmp_path / "schematic.spice"),
                 "--sizing", str(SIZING), "--out", str(tmp_path / "merged.spice")])
    assert code == 1 and not (tmp_path / "merged.spice").exists()
    assert "cannot read" in capsys.readouterr().err


def test_unknown_device_fails(tmp_path, capsys):
    code, out = run_merge(tmp_path, extraction(finger("X0", "A", "G", "VDD", "VDD"),
                                               finger("X1", "B", "A", "VDD", "VDD")))
    assert code == 1 and not out.exists()
    assert "X1" in (error := capsys.readouterr().err) and "matches no device of the schematic" in error


def test_unknown_kit_fails(tmp_path, capsys):
    code, out = run_merge(tmp_path, extraction(finger("X0", "A", "G", "VDD", "VDD", model="nokit__pfet")))
    assert code == 1 and not out.exists()
    assert "no device of the kit" in capsys.readouterr().err


def test_missing_port_fails_and_removes_a_stale_output(tmp_path, capsys):
    (tmp_path / "merged.spice").write_text("* an earlier merge\n")
    code, out = run_merge(tmp_path, extraction(finger("X0", "A", "G", "VDD", "VDD"), ports="A B G"))
    assert code == 1 and not out.exists()
    assert "lacks the port(s) VDD" in capsys.readouterr().err


def test_unterminated_subckt_fails(tmp_path, capsys):
    code, out = run_merge(tmp_path, extraction(finger("X0", "A", "G", "VDD", "VDD")).replace(".ends tcell\n", ""))
    assert code == 1 and not out.exists()
    assert "no complete .subckt" in capsys.readouterr().err


def test_a_floating_piece_of_a_net_fails(tmp_path, capsys):
    code, out = run_merge(tmp_path, extraction(finger("X0", "A", "G", "VDD", "VDD"),
                                               finger("X1", "B", "G", "VDD", "VDD"),
                                               "Rw0 G__label1xn0 G__label1xn1 5"))
    assert code == 1 and not out.exists()
    assert "reach no terminal or port" in capsys.readouterr().err
