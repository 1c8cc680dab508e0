import pytest

from jurna.check import margins
from jurna.check.margins import DEVICES, LIMIT_MV
from test_survivors import LIMITS, HarnessError, config, margins_log, mutant, simulate

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf_hot", "sf_cold", "fs_hot", "fs_cold"]
SHOWN = 30                      # figures on the summary line of signoff sim


# The module's tests share its fixtures on one xdist worker
pytestmark = pytest.mark.xdist_group("margins")


# SYNTHETIC RUN LOGS

def run_log(corner, changes=None):
    """The output of signoff sim and the ngspice log of one margins run, 100 mV and more everywhere."""
    values = {device: (100.0 + 10 * index, 0.75) for index, device in enumerate(DEVICES)}
    values.update(changes or {})
    figures = [item for device in DEVICES for item in ((f"{device}_mv", values[device][0]),
                                                         (f"{device}_cm", values[device][1]))]
    figures += [("least_mv", min(mv for mv, _ in values.values())), ("hold_mv", 0.02)]
    summary = ", ".join(f"{name}={value:.5g}" for name, value in figures[:SHOWN])
    lines = [f"margins {corner}: {summary} and {len(figures) - SHOWN} more",
             "Not a sign-off. Schematic of r2r_opamp; runs in build/signoff/r2r_opamp.sim.margins/spec",
             "", f"Circuit: * run at {corner}, 1.5 v, 27 c", "", "No. of Data Rows : 1"]
    lines += [f"{name} = {value:.10e}" for name, value in figures]
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def write(tmp_path, corner, text):
    path = tmp_path / f"sim_margins_{corner}.txt"
    path.write_text(text)
    return path


def check(tmp_path, *paths, limits=None, pending=""):
    """The check on the runs, with a pending list of its own (none listed unless given)."""
    out = tmp_path / "margins.md"
    listed = tmp_path / "pending"
    listed.write_text(pending)
    arguments = [str(path) for path in paths] + ["--out", str(out), "--pending", str(listed)]
    if limits:
        arguments += ["--limits", str(limits)]
    return margins.main(arguments), out


# LIMIT

@pytest.mark.parametrize("mv, code", [(49.9, 1), (50.1, 0)])
def test_a_margin_just_under_50_mv_fails_and_just_over_passes(tmp_path, capsys, mv, code):
    path = write(tmp_path, "tt", run_log("tt", {"mp4": (mv, 1.5)}))
    assert check(tmp_path, path)[0] == code
    assert ("MP4 keeps 49.9 mV at tt" in capsys.readouterr().err) == (code == 1)


# LISTED MISSES

def test_a_listed_miss_passes_and_is_printed(tmp_path, capsys):
    path = write(tmp_path, "fs_hot", run_log("fs_hot", {"mp1": (30.3, 0.0)}))
    assert check(tmp_path, path, pending="bench:margins_mp1   the P pair at 0 V\n")[0] == 0
    assert "listed miss bench:margins_mp1: MP1 keeps 30.3 mV at fs_hot" in capsys.readouterr().out


def test_a_miss_listed_for_another_device_fails(tmp_path, capsys):
    path = write(tmp_path, "fs_hot", run_log("fs_hot", {"mp1": (30.3, 0.0)}))
    assert check(tmp_path, path, pending="bench:margins_mp2   the P pair at 0 V\n")[0] == 1
    err = capsys.readouterr()
    assert "MP1 keeps 30.3 mV" in err.err and "bench:margins_mp1 is not a row" in err.err
    assert "bench:margins_mp2 is listed but MP2 now keeps" in err.out


def test_a_row_that_names_no_device_fails(tmp_path, capsys):
    path = write(tmp_path, "tt", run_log("tt"))
    assert check(tmp_path, path, pending="bench:margins_mq9   no such device\n")[0] == 1
    assert "names no device" in capsys.readouterr().err


def test_a_missing_pending_list_fails(tmp_path, capsys):
    path = write(tmp_path, "tt", run_log("tt"))
    out = tmp_path / "margins.md"
    assert margins.main([str(path), "--out", str(out), "--pending", str(tmp_path / "nothing")]) == 1
    assert "pending list" in capsys.readouterr().err


def test_every_corner_of_the_limits_passes(tmp_path):
    paths = [write(tmp_path, corner, run_log(corner)) for corner in CORNERS]
    code, out = check(tmp_path, *paths, limits=LIMITS)
    assert code == 0
    assert "PASS: every device keeps 50 mV." in out.read_text()


# LEAST MARGIN

@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_least_between_corners_in_either_order(tmp_path, order):
    changes = {"tt": {"mp4": (70.0, 1.5)}, "ss_cold": {"mp4": (60.0, 1.45)}}
    paths = [write(tmp_path, corner, run_log(corner, changes[corner])) for corner in order]
    code, out = check(tmp_path, *paths)
    assert code == 0
    text = out.read_text()
    assert "| MP4 | 60.0 | ss_cold | 1.45 |" in text
    assert "The least margin is 60.0 mV, MP4 at ss_cold with the common mode at 1.45 V." in text


@pytest.mark.parametrize("mpt, mnm2, least", [(70.0, 60.0, "60.0 mV, MNM2"), (60.0, 70.0, "60.0 mV, MPT")])
def test_the_least_between_devices_in_either_order(tmp_path, mpt, mnm2, least):
    path = write(tmp_path, "tt", run_log("tt", {"mpt": (mpt, 1.5), "mnm2": (mnm2, 0.55)}))
    code, out = check(tmp_path, path)
    assert code == 0
    assert f"The least margin is {least} at tt" in out.read_text()


# RUNS THAT CANNOT BE READ

def edited(old, new):
    text = run_log("tt", {"mp4": (62.5, 1.5)})
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("text, reason", [
    (edited("mno_cm = 7.5000000000e-01\n", ""), "no mno_cm"),
    (edited("mp4_mv = 6.2500000000e+01", "mp4_mv = 6.25x0e+01"), "mp4_mv = 6.25x0e+01 is not a number"),
    (edited("mp4_mv = 6.2500000000e+01", "mp4_mv = nan"), "mp4_mv = nan is not finite"),
    (edited("mp4_mv=62.5,", "mp4_mv=6x.5,"), "mp4_mv = 6x.5 is not a number"),
    (edited("mp4_mv=62.5,", "mp4_mv=52.5,"), "mp4_mv = 52.5 on the summary line is not in the ngspice log"),
    (edited("least_mv = 6.2500000000e+01", "least_mv = 1.0000000000e+02"), "least_mv = 100 is not the least"),
    (edited("margins tt:", "margin tt:"), "expected one line of margins figures"),
    (run_log("tt").split("\nNot a sign-off")[0] + "\n", "holds no ngspice log"),
    (edited("No. of Data Rows", "Error: the tail carries no current at cm = 0.5 V\nNo. of Data Rows"),
     "the bench stopped, Error: the tail carries no current"),
])
def test_an_unreadable_run_fails_with_its_reason(tmp_path, capsys, text, reason):
    path = write(tmp_path, "tt", text)
    assert check(tmp_path, path)[0] == 1
    assert reason in capsys.readouterr().err


def test_a_missing_run_log_fails(tmp_path, capsys):
    present = write(tmp_path, "tt", run_log("tt"))
    assert check(tmp_path, present, tmp_path / "sim_margins_ss_hot.txt")[0] == 1
    assert "sim_margins_ss_hot.txt is missing" in capsys.readouterr().err


def test_a_corner_missing_from_the_limits_fails(tmp_path, capsys):
    paths = [write(tmp_path, corner, run_log(corner)) for corner in CORNERS if corner != "fs_hot"]
    assert check(tmp_path, *paths, limits=LIMITS)[0] == 1
    assert "no run at fs_hot" in capsys.readouterr().err


def test_a_corner_given_twice_fails(tmp_path, capsys):
    path = write(tmp_path, "tt", run_log("tt"))
    assert check(tmp_path, path, path)[0] == 1
    assert "tt is given twice" in capsys.readouterr().err


# SIGNOFF RUNS

def every_corner(folder, name):
    path = config(folder, mutant(folder / (name or "built"), name))
    return [margins_log(path, corner, folder) for corner in CORNERS]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return every_corner(tmp_path_factory.mktemp("margins_built"), None)


HAND = """hand: v(xdut.sn) and the VDSAT of MNM2 at one common mode

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
vinp inp 0 COMMON_MODE
xdut vdd 0 inp inn out r2r_opamp
rl out mid {rload}
cl out mid {cload}
vhold inn out {COMMON_MODE - vdd/2}

.control
op
let sn_v = v(xdut.sn)
let vdsat_v = @m.xdut.xmnm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print sn_v vdsat_v
.endc
.end
"""


def test_the_mnm2_margin_agrees_with_a_hand_reading_at_tt(tmp_path, built):
    corner, read = margins.read_run(built[CORNERS.index("tt")])
    mv, cm = read["mnm2"]
    assert corner == "tt" and 0 < cm < 1.5

    deck = tmp_path / "hand.sp"
    deck.write_text(HAND.replace("COMMON_MODE", f"{cm:.10g}"))
    path = config(tmp_path, mutant(tmp_path / "hand_netlist", None))
    path.write_text(path.read_text() + f'\n[[bench]]\nname = "hand"\ndeck = "{deck}"\n')
    done = simulate(path, "hand", "tt")
    line = next((line for line in done.stdout.splitlines() if line.startswith("hand tt: ")), None)
    if line is None:
        raise HarnessError(done.stdout + done.stderr)
    values = dict(item.split("=", 1) for item in line.split(": ", 1)[1].split(", "))
    hand_mv = (float(values["sn_v"]) - abs(float(values["vdsat_v"]))) * 1e3
    assert float(values["sn_v"]) > 0 and hand_mv > 0, values
    assert hand_mv == pytest.approx(mv, abs=0.5), (hand_mv, mv, values)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed misses bench:margins_mp1 and bench:margins_mp2: MP1 and MP2 keep 30.3 and 28.9 mV at fs_hot "
    "with the common mode at 0 V, under the 50 mV limit, on the netlist as built"))
def test_the_built_netlist_keeps_50_mv_at_every_corner(tmp_path, built):
    assert check(tmp_path, *built, limits=LIMITS)[0] == 0


# The built netlist already misses at the P pair, so a mutant counts as caught only
# where the device that it moves falls under the limit and keeps it as built.
@pytest.mark.parametrize("name, device", [("vsw_sink_half", "mpt"), ("vsw_sink_double", "mnm2")])
def test_the_check_catches_a_moved_switch_bias(tmp_path, capsys, built, name, device):
    as_built = margins.leasts([margins.read_run(path) for path in built])
    assert as_built[device][0] >= LIMIT_MV, as_built[device]
    capsys.readouterr()

    assert check(tmp_path, *every_corner(tmp_path, name), limits=LIMITS)[0] == 1
    assert f"{device.upper()} keeps " in capsys.readouterr().err
