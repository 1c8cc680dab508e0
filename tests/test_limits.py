import re
import subprocess
import sys
from pathlib import Path

import pytest

from jurna.sizer.corners import SpecError, check_processes, load_limits, load_processes, read_toml

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/r2r_opamp.limits.toml"
SPEC = ROOT / "specs/r2r_opamp.toml"

# The first corner of the limits file is tt
TT = '''[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
params = {cload = 2e-11, rload = 1e4}
temp = 27
'''


def garbled(tmp_path, old, new, source=LIMITS):
    """A copy of a file with the first old text replaced by new."""
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def tt_with(tmp_path, old, new):
    assert TT in LIMITS.read_text()
    return garbled(tmp_path, TT, TT.replace(old, new, 1))


def fails(path, *words):
    with pytest.raises(SpecError) as caught:
        load_limits(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message
    return message


# THE REAL FILES

def test_the_real_limits_load():
    limits = load_limits(LIMITS)
    assert [corner.name for corner in limits.corners][:3] == ["tt", "ss_hot", "ss_cold"]
    assert limits.corners[1].res == "high" and limits.corners[0].cap == "nom"
    assert limits.bound("gbw", "min") == 2.0
    assert load_limits(ROOT / "tests/cases/impossible.limits.toml").bound("gbw", "min") > 2.0


def test_the_real_specification_names_every_process():
    processes = load_processes(SPEC, read_toml(SPEC))
    assert processes == ["tt", "ss", "ff", "sf", "fs"]
    check_processes(load_limits(LIMITS), processes, SPEC)


# GARBLED NUMBERS

def test_a_string_supply_fails_with_the_key_and_the_value(tmp_path):
    fails(tt_with(tmp_path, "vdd = 1.5", 'vdd = "1.5V"'), "corner tt", "vdd", "'1.5V'")


def test_a_negative_supply_fails(tmp_path):
    fails(tt_with(tmp_path, "vdd = 1.5", "vdd = -1.5"), "corner tt", "vdd = -1.5")


@pytest.mark.parametrize("old, new, key", [
    ("vdd = 1.5\n", "", "vdd"),
    ("temp = 27\n", "", "temp"),
    ('process = "tt"\n', "", "process"),
    ('name = "tt"\n', "", "name"),
    ("cload = 2e-11, ", "", "cload"),
    (", rload = 1e4", "", "rload"),
    ("params = {cload = 2e-11, rload = 1e4}\n", "", "params"),
])
def test_a_missing_key_fails_with_its_name(tmp_path, old, new, key):
    message = fails(tt_with(tmp_path, old, new), key)
    assert re.search(rf"\bno {key}\b|\b{key} = None\b", message)


@pytest.mark.parametrize("old, new, words", [
    ("vdd = 1.5", "vdd = true", ["vdd = True"]),
    ("temp = 27", "temp = false", ["temp = False"]),
    ("vdd = 1.5", "vdd = nan", ["vdd = nan"]),
    ("vdd = 1.5", "vdd = inf", ["vdd = inf"]),
    ("temp = 27", "temp = -inf", ["temp = -inf"]),
    ("cload = 2e-11", "cload = nan", ["cload = nan"]),
    ("rload = 1e4", "rload = inf", ["rload = inf"]),
    ("rload = 1e4", 'rload = "10k"', ["rload = '10k'"]),
    ("params = {cload = 2e-11, rload = 1e4}", "params = 2e-11", ["params = 2e-11"]),
    ('process = "tt"', 'process = "slow"', ["process = 'slow'"]),
    ('process = "tt"', "process = 1", ["process = 1"]),
    ("temp = 27", 'temp = 27\nres = "typ"', ["res = 'typ'"]),
    ("temp = 27", "temp = 27\ncap = 1", ["cap = 1"]),
])
def test_a_garbled_corner_value_fails(tmp_path, old, new, words):
    fails(tt_with(tmp_path, old, new), "corner tt", *words)


# RANGE ENDS
# supply, load capacitance and load resistance above zero, temperature above
# absolute zero (-273.15 C); the first value of each pair is the end itself

@pytest.mark.parametrize("old, end, inside", [
    ("vdd = 1.5", "vdd = 0", "vdd = 1e-3"),
    ("cload = 2e-11", "cload = 0.0", "cload = 1e-18"),
    ("rload = 1e4", "rload = 0", "rload = 1e-3"),
    ("temp = 27", "temp = -273.15", "temp = -273.14"),
])
def test_each_range_ends_just_past_its_bound(tmp_path, old, end, inside):
    key = old.split()[0]
    for folder in ("end", "inside"):
        (tmp_path / folder).mkdir()
    fails(tt_with(tmp_path / "end", old, end), f"corner tt has {end}", "must be above")
    corner = load_limits(tt_with(tmp_path / "inside", old, inside)).corners[0]
    assert getattr(corner, key) == float(inside.split("=")[1])


# ROWS

@pytest.mark.parametrize("new, words", [
    ("min = 2.0", None),
    ("min = 2.0\nmax = 3.0", None),
    ("min = 3.0\nmax = 2.0", ["min = 3", "max = 2"]),
    ("min = true", ["min = True"]),
    ("min = nan", ["min = nan"]),
    ("min = -inf", ["min = -inf"]),
    ('min = "2 MHz"', ["min = '2 MHz'"]),
    ("", ["no min or max"]),
])
def test_a_rows_bounds_are_finite_numbers_in_order(tmp_path, new, words):
    path = garbled(tmp_path, 'name = "gbw"\nfigure = "cmsweep.gbw_min_mhz"\nmin = 2.0\n',
                   f'name = "gbw"\nfigure = "cmsweep.gbw_min_mhz"\n{new}\n')
    if words is None:
        assert load_limits(path).bound("gbw", "min") == 2.0
    else:
        fails(path, "row gbw", *words)


def test_a_name_given_twice_fails(tmp_path):
    fails(garbled(tmp_path, 'name = "ss_hot"', 'name = "tt"'), "corner tt", "twice")
    fails(garbled(tmp_path, 'name = "pm"', 'name = "gbw"'), "row gbw", "twice")


@pytest.mark.parametrize("text, words", [
    ('kind = "analog"\n', ["names no corner"]),
    (TT, ["names no row"]),
    ("spec = 5\n" + TT, ["spec is 5"]),
])
def test_limits_without_corners_or_rows_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    fails(path, *words)


# PROCESSES OF THE SPECIFICATION

@pytest.mark.parametrize("line, words", [
    ("processes = []", ["names no processes"]),
    ('processes = "tt"', ["processes = 'tt'"]),
    ('processes = ["tt", 5]', ["5"]),
    ('processes = ["tt", "nokit"]', ["'nokit'"]),
    ('processes = ["tt", "ss", "tt"]', ["twice"]),
])
def test_a_garbled_process_list_fails(tmp_path, line, words):
    path = garbled(tmp_path, 'processes = ["tt", "ss", "ff", "sf", "fs"]', line, source=SPEC)
    with pytest.raises(SpecError) as caught:
        load_processes(path, read_toml(path))
    assert str(path) in str(caught.value)
    for word in words:
        assert word in str(caught.value)


def test_a_corner_whose_process_has_no_table_fails(tmp_path):
    with pytest.raises(SpecError, match="corner sf_hot .* process sf"):
        check_processes(load_limits(LIMITS), ["tt", "ss", "ff"], SPEC)


# THE SIZER COMMAND
# Both files are read before the tables, so a missing tables folder proves
# that the run stopped at the garbled input.

def sizer(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "jurna.sizer", "--no-pm-gate", "--no-wiring",
                           "--tables", str(tmp_path / "no_tables"), "--netlist", str(tmp_path / "r2r_opamp.spice"),
                           "--json", str(tmp_path / "sizing.json"), "--report", str(tmp_path / "sizing.md"),
                           *arguments], cwd=ROOT, capture_output=True, text=True)


def test_the_sizer_stops_cleanly_on_garbled_limits(tmp_path):
    path = tt_with(tmp_path, "vdd = 1.5", 'vdd = "1.5V"')
    done = sizer(tmp_path, "--limits", str(path))
    assert done.returncode == 1
    assert done.stderr.startswith("sizer: ")
    assert f"{path}: corner tt has vdd = '1.5V'" in done.stderr
    assert "Traceback" not in done.stderr
    assert sorted(item.name for item in tmp_path.iterdir()) == [path.name]


@pytest.mark.parametrize("line, says", [('kit = "nokit"', "unknown kit 'nokit'"),
                                         ("", "names no kit, and --kit is not given"),
                                         ("kit = 130", "has kit = 130, not a name")])
def test_the_sizer_takes_its_kit_from_the_limits(tmp_path, line, says):
    path = garbled(tmp_path, 'kit = "sky130"', line)
    done = sizer(tmp_path, "--limits", str(path))
    assert done.returncode == 1
    assert done.stderr.startswith("sizer: ") and says in done.stderr
    assert "Traceback" not in done.stderr
    assert load_limits(LIMITS).kit == "sky130"


def test_the_sizer_stops_cleanly_on_a_process_without_a_table(tmp_path):
    path = garbled(tmp_path, 'processes = ["tt", "ss", "ff", "sf", "fs"]', 'processes = ["tt", "ss", "ff"]',
                   source=SPEC)
    done = sizer(tmp_path, "--spec", str(path))
    assert done.returncode == 1
    assert done.stderr.startswith("sizer: corner sf_hot")
    assert "Traceback" not in done.stderr
