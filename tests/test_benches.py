import dataclasses
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests" / "cases" / "standin_opamp.spice"

VDD, CLOAD, RLOAD = 1.5, 20e-12, 10e3
PARAMS = ".param vdd=1.5 cload=20p rload=10k"
COMMON_MODES = np.arange(61) * VDD / 60
MIDDLE = 30
LOW_FREQUENCY = 0.1
KT4 = 4 * 1.380649e-23 * 300.15  # ngspice's default 27 C

# One thread, with the compatibility mode and digits of signoff's own runs
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"

GAIN_DB = 0.01
GBW_REL = 0.01
PM_DEG = 0.5
SPREAD_PCT = 1.0
NOISE_REL = 0.005

CROSSING_FIGURES = ["gbw_min_mhz", "pm_min_deg", "gbw_spread_pct", "gbw_mid_mhz", "pm_mid_deg"]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|Warning from checkvalid|no such (vector|command)|"
                   r"Timestep too small|simulation\(s\) aborted|Undefined parameter|failed!")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# STAND-IN VALUES

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def standin_values(text):
    pairs = [word.split("=") for line in text.splitlines() if line.startswith(".param") for word in line.split()[1:]]
    return {name: spice_number(value) for name, value in pairs}


def standin(folder, **changes):
    """The stand-in with some of its parameters changed, and its values."""
    text = STANDIN.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(?m)(^\.param\b.*\s){name}=\S+", rf"\g<1>{name}={value}", text)
        assert count == 1, name
    path = folder / "standin_opamp.spice"
    path.write_text(text)
    return path, standin_values(text)


# RUNNING NGSPICE

@dataclasses.dataclass
class Run:
    returncode: int
    log: str
    figures: dict
    errors: list


def ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    figures = {}
    for match in filter(None, map(FIGURE.match, log.splitlines())):
        try:
            figures[match[1].lower()] = float(match[2])
        except ValueError:
            figures[match[1].lower()] = math.nan
    return Run(done.returncode, log, figures, [line for line in log.splitlines() if ERROR.search(line)])


def bench_deck(bench, model):
    """The bench as signoff would run it, with the test's parameters and the stand-in in place of the models and cell."""
    title, *body = (BENCHES / f"{bench}.sp").read_text().splitlines()
    return "\n".join([title, PARAMS, f'.include "{model}"', *body]) + "\n"


def run_bench(folder, bench, model):
    return ngspice(folder / bench, bench, bench_deck(bench, model))


def clean(run):
    assert run.returncode == 0, run.log[-2000:]
    assert run.errors == []
    return run.figures


# HAND CALCULATION

def gauss(values, cm, centre, width):
    return math.exp(-(((cm - values[centre]) / values[width]) ** 2))


def first_gm(values, cm):
    bump = 1 + values["gmbump"] * gauss(values, cm, "gmcm", "gmwidth")
    droop = 1 - values["droop"] * gauss(values, cm, "droopcm", "droopwidth")
    notch = 1 - values["dead"] * gauss(values, cm, "deadcm", "deadwidth")
    return values["gm0"] * bump * droop * notch


def output_admittance(values, frequency):
    return 1 / values["ro"] + 1 / RLOAD + 2j * math.pi * frequency * (values["co"] + CLOAD)


def first_stage(values, cm, frequency):
    third_pole = 1 + 2j * math.pi * frequency * values["r3"] * values["c3"]
    return first_gm(values, cm) * values["r1"] / (1 + 2j * math.pi * frequency * values["r1"] * values["c1"]) / third_pole


def loop_gain(values, cm, frequency):
    """Return ratio of the held unity-gain loop. INN is tied to OUT for AC, so rin loads the output."""
    admittance = output_admittance(values, frequency) + 1 / values["rin"]
    return first_stage(values, cm, frequency) * values["gm2"] / admittance


def voltage_injection_gain(values, cm, frequency):
    """What a series voltage source alone reads at INN, where rin hangs on the far side of the source."""
    impedance = 1 / output_admittance(values, frequency)
    return impedance * (first_stage(values, cm, frequency) * values["gm2"] + 1 / values["rin"])


def unity_crossing(gain):
    low, high = 1.0, 1e9
    assert abs(gain(low)) > 1 > abs(gain(high))
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    phase = np.unwrap(np.angle([gain(frequency) for frequency in np.geomspace(LOW_FREQUENCY, low, 500)]))
    return low, 180 + math.degrees(phase[-1])


def expected_cmsweep(values, gain=loop_gain):
    gains = [20 * math.log10(abs(gain(values, cm, LOW_FREQUENCY))) for cm in COMMON_MODES]
    crossings = [unity_crossing(lambda frequency: gain(values, cm, frequency)) for cm in COMMON_MODES]
    gbw = [frequency / 1e6 for frequency, _ in crossings]
    pm = [margin for _, margin in crossings]
    return {"gain_min_db": min(gains), "gain_mid_db": gains[MIDDLE], "gbw_min_mhz": min(gbw), "gbw_mid_mhz": gbw[MIDDLE],
            "gbw_spread_pct": 100 * (max(gbw) - min(gbw)) / min(gbw), "pm_min_deg": min(pm), "pm_mid_deg": pm[MIDDLE]}


def input_noise_nv(values, cm, frequency):
    white = (1 + values["whitebump"] * gauss(values, cm, "whitecm", "whitewidth")) ** 2 * KT4 * values["rwhite"]
    shaping = 1 + (2 * math.pi * frequency * values["rflicker"] * values["cflicker"]) ** 2
    flicker = (1 + values["flickerbump"] * gauss(values, cm, "flickercm", "flickerwidth")) ** 2 * KT4 * values["rflicker"]
    return math.sqrt(white + flicker / shaping) * 1e9


def supply_ua(values, cm):
    return (values["iq0"] + values["iqbump"] * gauss(values, cm, "iqcm", "iqwidth")) * 1e6


def highest(function):
    """The highest value over the common modes, and the first common mode where it lies."""
    found = [function(cm) for cm in COMMON_MODES]
    index = int(np.argmax(found))
    return found[index], COMMON_MODES[index]


def assert_cmsweep(figures, expected):
    for name in ("gain_min_db", "gain_mid_db"):
        assert figures[name] == pytest.approx(expected[name], abs=GAIN_DB), name
    for name in ("gbw_min_mhz", "gbw_mid_mhz"):
        assert figures[name] == pytest.approx(expected[name], rel=GBW_REL), name
    for name in ("pm_min_deg", "pm_mid_deg"):
        assert figures[name] == pytest.approx(expected[name], abs=PM_DEG), name
    assert figures["gbw_spread_pct"] == pytest.approx(expected["gbw_spread_pct"], abs=SPREAD_PCT)


# BENCH DECKS

SUPPLY_CARD = ["vsup", "vdd", "0", "{vdd}"]
OWN_PARAMETERS = {"cmsweep": {"cm_step", "out_frac"}, "noise_shares": {"cm"}}   # a deck's own settings, never one that signoff supplies


def plain_deck_control(bench, supply=SUPPLY_CARD):
    """Checks the deck's form and returns the lines of its control script."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    assert lines[0].strip() and lines[0][0] not in ".*"
    assert lines[-1].lower() == ".end"
    netlist = lines[1:lines.index(".control")]
    control = lines[lines.index(".control"):lines.index(".endc")]
    cards = [line.split() for line in netlist if line.strip() and line[0] != "*"]
    assert ["xdut", "vdd", "0", "inp", "inn", "out", "r2r_opamp"] in cards
    assert supply in cards
    assert ["vmid", "mid", "0", "{vdd/2}"] in cards
    assert ["rl", "out", "mid", "{rload}"] in cards
    assert ["cl", "out", "mid", "{cload}"] in cards
    assert not [card for card in cards if card[0].lower() in (".include", ".lib", ".subckt", ".temp", ".model", ".option", ".options")]
    parameters = {word.split("=")[0].lower() for card in cards if card[0].lower() == ".param" for word in card[1:]}
    assert parameters <= OWN_PARAMETERS.get(bench, set())
    assert not [line for line in control if "{" in line]
    return control


@pytest.mark.parametrize("bench", ["cmsweep", "noise", "supply"])
def test_bench_is_a_plain_deck(bench):
    control = plain_deck_control(bench)
    assert len([line for line in control if re.match(r"\s*while\b", line)]) == 1


# CMSWEEP

def test_cmsweep_reads_the_standin(tmp_path):
    model, values = standin(tmp_path)
    figures = clean(run_bench(tmp_path, "cmsweep", model))
    expected = expected_cmsweep(values)
    assert_cmsweep(figures, expected)

    # A0 is 80 dB at cm = 0, where the second pole leaves 60 degrees. The lowest gain lies at the top rail.
    assert 20 * math.log10(abs(loop_gain(values, 0.0, LOW_FREQUENCY))) == pytest.approx(80.0, abs=1e-3)
    assert unity_crossing(lambda frequency: loop_gain(values, 0.0, frequency))[1] == pytest.approx(60.0, abs=0.1)
    assert expected["gain_min_db"] == pytest.approx(20 * math.log10(abs(loop_gain(values, VDD, LOW_FREQUENCY))))


def test_cmsweep_agrees_with_open_loop_run(tmp_path):
    model, _ = standin(tmp_path)
    figures = clean(run_bench(tmp_path, "cmsweep", model))
    deck = f"""open loop of the stand-in at cm = 0.75 V
{PARAMS}
.include "{model}"
vsup vdd 0 {{vdd}}
vmid mid 0 {{vdd/2}}
vinp inp 0 0.75 ac 1
vinn inn 0 0.75
xdut vdd 0 inp inn out r2r_opamp
rl out mid {{rload}}
cl out mid {{cload}}
.control
ac dec 200 0.1 1g
wrdata openloop.txt v(out)
.endc
.end
"""
    clean(ngspice(tmp_path / "openloop", "openloop", deck))
    frequency, real, imaginary = np.loadtxt(tmp_path / "openloop" / "openloop.txt", unpack=True)
    gain = real + 1j * imaginary
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    assert decibels[0] > 0 > decibels[-1]
    below = int(np.argmax(decibels < 0))
    share = decibels[below - 1] / (decibels[below - 1] - decibels[below])
    crossing = 10 ** (np.log10(frequency[below - 1]) + share * np.log10(frequency[below] / frequency[below - 1]))
    margin = 180 + phase[below - 1] + share * (phase[below] - phase[below - 1])
    assert frequency[0] == pytest.approx(LOW_FREQUENCY)
    assert figures["gain_mid_db"] == pytest.approx(decibels[0], abs=GAIN_DB)
    assert figures["gbw_mid_mhz"] == pytest.approx(crossing / 1e6, rel=GBW_REL)
    assert figures["pm_mid_deg"] == pytest.approx(margin, abs=PM_DEG)


def test_cmsweep_includes_input_loading(tmp_path):
    # rin sits on the INN side of the probe, so a voltage injection alone would miss it. The current injection
    # puts it back in parallel with the output.
    model, values = standin(tmp_path, rin="2k")
    figures = clean(run_bench(tmp_path, "cmsweep", model))
    expected = expected_cmsweep(values)
    assert_cmsweep(figures, expected)

    unloaded = expected_cmsweep(values, voltage_injection_gain)
    assert unloaded["gain_min_db"] - expected["gain_min_db"] > 5
    assert figures["gbw_min_mhz"] != pytest.approx(unloaded["gbw_min_mhz"], rel=10 * GBW_REL)


def test_cmsweep_tolerance_catches_twice_the_gbw(tmp_path):
    # Both poles twice as high at the same gain, so the loop gain at f is the nominal one at f / 2
    nominal_values = standin_values(STANDIN.read_text())
    output = 1 / (1 / nominal_values["ro"] + 1 / RLOAD)
    changes = {"c1": nominal_values["c1"] / 2, "ro": 1 / (2 / output - 1 / RLOAD), "gm2": 2 * nominal_values["gm2"]}
    model, values = standin(tmp_path, **{name: f"{value:.12g}" for name, value in changes.items()})
    nominal = expected_cmsweep(nominal_values)
    doubled = expected_cmsweep(values)
    assert doubled["gbw_min_mhz"] == pytest.approx(2 * nominal["gbw_min_mhz"], rel=1e-6)
    figures = clean(run_bench(tmp_path, "cmsweep", model))
    assert figures["gbw_min_mhz"] == pytest.approx(doubled["gbw_min_mhz"], rel=GBW_REL)
    assert figures["gbw_min_mhz"] != pytest.approx(nominal["gbw_min_mhz"], rel=GBW_REL)
    assert figures["pm_min_deg"] == pytest.approx(nominal["pm_min_deg"], abs=PM_DEG)


def test_cmsweep_reads_a_negative_margin(tmp_path):
    # Ten times the gm and a third pole at 1 MHz take the phase past -180 degrees before the crossing
    model, values = standin(tmp_path, gm0="1m", c3=f"{1 / (2 * math.pi * 1e3 * 1e6):.12g}")
    figures = clean(run_bench(tmp_path, "cmsweep", model))
    expected = expected_cmsweep(values)
    assert expected["pm_min_deg"] < -20
    assert_cmsweep(figures, expected)


def assert_cmsweep_fails(run):
    assert run.returncode != 0
    assert [line for line in run.errors if "0 dB" in line]
    assert not [name for name in CROSSING_FIGURES if name in run.figures]


def test_cmsweep_fails_below_unity_gain(tmp_path):
    model, values = standin(tmp_path, gm0="1n")
    assert max(abs(loop_gain(values, cm, LOW_FREQUENCY)) for cm in COMMON_MODES) < 0.2
    run = run_bench(tmp_path, "cmsweep", model)
    assert_cmsweep_fails(run)
    assert len([line for line in run.errors if "0 dB" in line]) == len(COMMON_MODES)


def test_cmsweep_fails_at_one_dead_common_mode(tmp_path):
    # Only cm = 0.3 V loses its gain, so the lowest figures of the other 60 would pass the limits
    model, values = standin(tmp_path, dead="0.9999999")
    assert abs(loop_gain(values, 0.3, LOW_FREQUENCY)) < 1
    assert abs(loop_gain(values, 0.275, LOW_FREQUENCY)) > 1e3
    run = run_bench(tmp_path, "cmsweep", model)
    assert_cmsweep_fails(run)
    assert [line for line in run.errors if "0 dB" in line] == ["Error: the loop gain does not fall through 0 dB at cm = 0.3 V"]


# NOISE

def test_noise_reads_the_standin(tmp_path):
    model, values = standin(tmp_path)
    figures = clean(run_bench(tmp_path, "noise", model))
    for frequency, name in ((1e3, "vn_1k"), (1e5, "vn_100k")):
        density, cm = highest(lambda cm: input_noise_nv(values, cm, frequency))
        assert figures[f"{name}_nv"] == pytest.approx(density, rel=NOISE_REL), name
        assert figures[f"{name}_cm"] == pytest.approx(cm, abs=1e-6), name

    # The white noise peaks at the bottom rail and the low-frequency bump at 1.2 V
    assert figures["vn_1k_cm"] == pytest.approx(values["flickercm"])
    assert figures["vn_100k_cm"] == pytest.approx(values["whitecm"])


# SUPPLY

def test_supply_reads_the_standin(tmp_path):
    model, values = standin(tmp_path)
    figures = clean(run_bench(tmp_path, "supply", model))
    current, cm = highest(lambda cm: supply_ua(values, cm))
    assert figures["iq_ua"] == pytest.approx(current, rel=1e-4)
    assert figures["iq_cm"] == pytest.approx(cm, abs=1e-6)
    assert figures["iq_cm"] == pytest.approx(values["iqcm"])


# HELD OUTPUT

@pytest.mark.parametrize("bench", ["cmsweep", "noise", "supply"])
def test_output_is_held_at_mid_supply(tmp_path, bench):
    model, _ = standin(tmp_path)
    figures = clean(run_bench(tmp_path, bench, model))
    assert 0 <= figures["hold_mv"] < 1e-3


def test_cmsweep_holds_the_output_where_out_frac_puts_it(tmp_path):
    """hold_mv is measured from the held level, so it stays small only if the
    output follows out_frac. Mid-supply would read 450 mV from 1.2 V. The
    stand-in's finite gain leaves a few tens of microvolts at 1.2 V."""
    model, _ = standin(tmp_path)
    deck = bench_deck("cmsweep", model)
    assert deck.count(".param out_frac=0.5\n") == 1
    figures = clean(ngspice(tmp_path / "held", "cmsweep", deck.replace(".param out_frac=0.5", ".param out_frac=0.8")))
    assert 0 <= figures["hold_mv"] < 1.0


# RESONANCE PAST THE CROSSING

def resonant_standin(folder, inductance, **changes):
    """The stand-in with an inductor in series with its third pole, a series RLC whose resonance lifts the
    loop gain well past the crossing."""
    path, values = standin(folder, **changes)
    text = path.read_text()
    assert text.count("r3 n3 n2 {r3} noisy=0") == 1
    path.write_text(text.replace("r3 n3 n2 {r3} noisy=0", f"r3 n3 nl {{r3}} noisy=0\nl3 nl n2 {inductance}"))
    return path, values


def resonant_gain(values, inductance):
    def gain(values, cm, frequency):
        s = 2j * math.pi * frequency
        rc = 1 + s * values["r3"] * values["c3"]
        return loop_gain(values, cm, frequency) * rc / (rc + s * s * inductance * values["c3"])
    return gain


def sampled_resonance_db(values, gain):
    """Highest loop gain above 1.5 times the crossing, at the bench's own points (20 a decade from 0.1 Hz)."""
    points = LOW_FREQUENCY * 10 ** (np.arange(201) / 20)
    highest = -1000.0
    for cm in COMMON_MODES:
        crossing, _ = unity_crossing(lambda frequency: gain(values, cm, frequency))
        above = [20 * math.log10(abs(gain(values, cm, frequency))) for frequency in points if frequency >= 1.5 * crossing]
        highest = max(highest, max(above))
    return highest


# 25.33 uH with 1 pF resonates at 31.62 MHz, on one of the bench's points and about ten times the crossing
RESONANCE_H = "25.33u"


def test_cmsweep_reads_a_damped_resonance(tmp_path):
    # 150 Ohm gives Q = 34 and a peak 2.4 dB under 0 dB
    model, values = resonant_standin(tmp_path, RESONANCE_H, c3="1p", r3="150")
    expected = sampled_resonance_db(values, resonant_gain(values, 25.33e-6))
    assert -3 < expected < -1
    figures = clean(run_bench(tmp_path, "cmsweep", model))
    assert figures["resonance_db"] == pytest.approx(expected, abs=0.1)


def test_cmsweep_fails_on_a_resonance_above_0_db(tmp_path):
    # 30 Ohm gives Q = 168 and a peak 11.6 dB over 0 dB
    model, values = resonant_standin(tmp_path, RESONANCE_H, c3="1p", r3="30")
    assert sampled_resonance_db(values, resonant_gain(values, 25.33e-6)) > 10
    run = run_bench(tmp_path, "cmsweep", model)
    assert_cmsweep_fails(run)
    assert [line for line in run.errors if "rises through 0 dB again" in line]


@pytest.mark.xfail(strict=True, reason="listed miss bench:cmsweep_narrow_resonance: 20 points a decade miss a "
                                       "narrow resonance between two points")
def test_cmsweep_fails_on_a_narrow_resonance_between_its_points(tmp_path):
    # 28 uH resonates at 30.08 MHz, 5% from the nearest point. With 10 Ohm (Q = 530) the loop gain there
    # reaches about +21 dB, while every point of the sweep stays under 0 dB.
    model, values = resonant_standin(tmp_path, "28u", c3="1p", r3="10")
    assert sampled_resonance_db(values, resonant_gain(values, 28e-6)) < 0
    assert_cmsweep_fails(run_bench(tmp_path, "cmsweep", model))
