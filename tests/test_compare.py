import pytest

from jurna.check import compare as cp

MAGIC = {"gbw_mid_mhz": 3.0, "pm_mid_deg": 60.0, "gbw_min_mhz": 2.0, "pm_min_deg": 50.0}


def shifted(name, factor):
    found = dict(MAGIC)
    found[name] *= factor
    return found


# 1% of Magic's figure is the tolerance: a merged figure 1% away passes and
# one 1.01% away fails, above or below
@pytest.mark.parametrize("name", cp.FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_a_figure_just_past_one_percent_fails(name, sign):
    _, past = cp.compare(shifted(name, 1 + sign * 0.0099), MAGIC)
    assert past == []
    _, past = cp.compare(shifted(name, 1 + sign * 0.0101), MAGIC)
    assert past == [name]


def test_the_difference_is_taken_of_magics_figure_in_either_order():
    rows, _ = cp.compare(shifted("pm_mid_deg", 1.005), MAGIC)
    assert dict((row[0], row[3]) for row in rows)["pm_mid_deg"] == pytest.approx(0.005)
    rows, _ = cp.compare(MAGIC, shifted("pm_mid_deg", 1.005))
    assert dict((row[0], row[3]) for row in rows)["pm_mid_deg"] == pytest.approx(-0.005 / 1.005)


def test_printed_figures_are_read_and_a_missing_or_garbled_one_fails():
    text = "gbw_mid_mhz = 3.3e+00\npm_mid_deg = 6.4e+01\ngbw_min_mhz = 3.0\npm_min_deg = 63.8\n"
    assert cp.figures(text, "run")["gbw_mid_mhz"] == 3.3
    with pytest.raises(cp.CompareError, match="no pm_min_deg"):
        cp.figures(text.replace("pm_min_deg = 63.8\n", ""), "run")
    with pytest.raises(cp.CompareError, match="not a number"):
        cp.figures(text.replace("63.8", "nope"), "run")
    with pytest.raises(cp.CompareError, match="not finite"):
        cp.figures(text.replace("63.8", "nan"), "run")


def test_the_magic_deck_holds_magics_netlist_and_both_use_klu(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("title\n.param cm_step=0.025\n.control\nquit\n.endc\n.end\n")
    (run / "cells.spice").write_text("* cells\n.subckt r2r_opamp A\nR1 A 0 1\n.ends r2r_opamp\n.subckt other B\n.ends\n")
    magic = tmp_path / "magic.spice"
    magic.write_text("* Magic\n.subckt r2r_opamp A\nR9 A 0 9\n.ends r2r_opamp\n")
    folders = cp.decks(run, magic, tmp_path / "out", 0.75)
    for folder in folders.values():
        deck = (folder / "run.sp").read_text()
        assert ".param cm_step=0.75" in deck and ".options klu\n.control" in deck
    assert "R9 A 0 9" in (folders["magic"] / "cells.spice").read_text()
    assert "R1 A 0 1" not in (folders["magic"] / "cells.spice").read_text()
    assert ".subckt other B" in (folders["magic"] / "cells.spice").read_text()
    assert "R1 A 0 1" in (folders["merged"] / "cells.spice").read_text()


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(cp.CompareError, match="missing"):
        cp.decks(tmp_path / "none", tmp_path / "magic.spice", tmp_path / "out", 0.75)
