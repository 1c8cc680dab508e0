import math
import re
import tomllib

import numpy as np
import pytest

from test_benches import (RLOAD, ROOT, SUPPLY_CARD, VDD, bench_deck, clean, ngspice, plain_deck_control,
                          spice_number)

CASES = ROOT / "tests" / "cases"
FOLLOWER = CASES / "standin_follower.spice"
STARTUP = CASES / "standin_startup.spice"
LIMITS = ROOT / "signoff" / "r2r_opamp.limits.toml"
MID = VDD / 2

STEP = 0.5
BAND = 1e-3 * STEP
RAMP = 10e-6
SETTLE_REL = 0.005
SLEW_REL = 0.005
OVERSHOOT_PCT = 0.05
STARTUP_US = 0.02

BENCH_FIGURES = {
    "swing": ["headroom_high_mv", "headroom_low_mv"],
    "offset": ["vos_mv"],
    "startup": ["startup_us"],
    "step": ["slew_rise_v_us", "slew_fall_v_us", "settle_rise_ns", "settle_fall_ns", "overshoot_rise_pct",
             "overshoot_fall_pct", "slew_v_us", "settle_ns", "overshoot_pct"],
}


def limit(figure):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == figure)


# STAND-INS

def standin_values(path):
    text = path.read_text()
    pairs = [word.split("=") for line in text.splitlines() if line.startswith(".param") for word in line.split()[1:]]
    return {name: spice_number(value) for name, value in pairs}


def standin(folder, path, **changes):
    """A copy of a stand-in with some of its parameters changed, and its values."""
    text = path.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(?m)(^\.param\b.*\s){name}=\S+", rf"\g<1>{name}={value}", text)
        assert count == 1, name
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / path.name
    copy.write_text(text)
    return copy, standin_values(copy)


def run(folder, bench, path, **changes):
    model, values = standin(folder / "model", path, **changes)
    return ngspice(folder / bench, bench, bench_deck(bench, model)), values


def assert_fails(result, bench, says, absent=None):
    assert result.returncode != 0, result.log[-2000:]
    assert [line for line in result.errors if says in line], result.errors
    assert not [name for name in absent or BENCH_FIGURES[bench] if name in result.figures]


WINDOW_US = 100.0                    # the startup bench's window after the ramp
STARTUP_STEP_US = 0.05               # its maximum step, to which startup_us is rounded up


def assert_not_started(result, says):
    """A start-up that never settles reads the whole window, which fails the row."""
    assert result.returncode == 0 and not result.errors, result.log[-2000:]
    assert [line for line in result.log.splitlines() if line.startswith("not started:") and says in line], \
        result.log[-2000:]
    assert result.figures["startup_us"] == pytest.approx(WINDOW_US, abs=1e-6)
    assert result.figures["startup_us"] > limit("startup.startup_us")


# BENCH DECKS

STARTUP_SUPPLY_CARD = ["vsup", "vdd", "0", "dc", "{vdd}", "pwl(0", "0", "10u", "{vdd})"]


@pytest.mark.parametrize("bench", BENCH_FIGURES)
def test_bench_is_a_plain_deck(bench):
    control = plain_deck_control(bench, STARTUP_SUPPLY_CARD if bench == "startup" else SUPPLY_CARD)
    assert [line for line in control if line.strip() == "quit 1"]


@pytest.mark.parametrize("bench", BENCH_FIGURES)
def test_bench_fails_without_the_cell(tmp_path, bench):
    result = ngspice(tmp_path / bench, bench, bench_deck(bench, tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert not [name for name in BENCH_FIGURES[bench] if name in result.figures]


# SWING

def clamped_output(values, target):
    """The output stage's clamped source through rout into the load at mid-supply."""
    drive = min(max(target, values["headlow"]), VDD - values["headhigh"])
    return (drive * RLOAD + MID * values["rout"]) / (RLOAD + values["rout"])


def expected_swing(values):
    return {"headroom_high_mv": (VDD - clamped_output(values, math.inf)) * 1e3,
            "headroom_low_mv": clamped_output(values, -math.inf) * 1e3}


def test_swing_reads_the_clamps(tmp_path):
    # Unequal clamps, so swapped inputs or rails show. rout drops 7 mV of each across the load.
    result, values = run(tmp_path, "swing", FOLLOWER, headhigh="40m", headlow="30m", rout="100")
    figures = clean(result)
    expected = expected_swing(values)
    assert expected["headroom_high_mv"] == pytest.approx(47.03, abs=0.01)
    assert expected["headroom_low_mv"] == pytest.approx(37.13, abs=0.01)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_swing_just_past_the_limit(tmp_path):
    result, values = run(tmp_path, "swing", FOLLOWER, headhigh="95m", headlow="95m", rout="100")
    figures = clean(result)
    for name, value in expected_swing(values).items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name
        assert limit(f"swing.{name}") < figures[name] < limit(f"swing.{name}") + 2, name


# OFFSET

@pytest.mark.parametrize("offset", ["3m", "-2m"])
def test_offset_reads_the_builtin_offset(tmp_path, offset):
    result, values = run(tmp_path, "offset", FOLLOWER, vos=offset)
    figures = clean(result)

    # The integrator's leak, 1 / (gm r1), and rout into the load move the output by under 1 uV.
    leak = 1 / (values["gmrise"] * values["r1"])
    share = values["rout"] / RLOAD
    output = (MID + values["vos"] + leak * MID * share) / (1 + leak * (1 + share))
    assert figures["vos_mv"] == pytest.approx((output - MID) * 1e3, abs=1e-4)
    assert figures["vos_mv"] == pytest.approx(spice_number(offset) * 1e3, abs=1e-3)


# STEP

def first_order_edge(tau, slew):
    """Slew at a fixed rate until the error falls to slew * tau, then decay with tau."""
    release = min(STEP, slew * tau)
    slewing = (STEP - release) / slew

    def reaches(error):
        return (STEP - error) / slew if error >= release else slewing + tau * math.log(release / error)

    rise_time = reaches(0.1 * STEP) - reaches(0.9 * STEP)
    return {"slew": 0.8 * STEP / rise_time / 1e6, "settle": reaches(BAND) * 1e9, "overshoot": 0.0}


def second_order_edge(zeta, natural):
    time = np.linspace(0, 40 / (zeta * natural), 400001)
    damped = natural * math.sqrt(1 - zeta ** 2)
    output = 1 - np.exp(-zeta * natural * time) * (np.cos(damped * time) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * time))
    peak = int(np.argmax(output))
    rise_time = np.interp(0.9, output[:peak], time[:peak]) - np.interp(0.1, output[:peak], time[:peak])
    error = np.abs(output - 1) - BAND / STEP
    last = np.nonzero(error > 0)[0][-1]
    settle = time[last] + (time[last + 1] - time[last]) * error[last] / (error[last] - error[last + 1])
    return {"slew": 0.8 * STEP / rise_time / 1e6, "settle": settle * 1e9, "overshoot": 100 * (output.max() - 1)}


def loop(values, edge):
    """Unity-gain frequency and second pole of the loop that holds the level after the edge, in rad/s."""
    return values[f"gm{edge}"] / values["c1"], 1 / (values["r2"] * values["c2"])


def expected_first_order(values, edge):
    unity, _ = loop(values, edge)
    return first_order_edge(1 / unity, values[f"i{edge}"] / values["c1"])


def expected_second_order(values, edge):
    unity, pole = loop(values, edge)
    return second_order_edge(0.5 * math.sqrt(pole / unity), math.sqrt(unity * pole))


def assert_step(figures, rise, fall):
    for edge, expected in (("rise", rise), ("fall", fall)):
        assert figures[f"slew_{edge}_v_us"] == pytest.approx(expected["slew"], rel=SLEW_REL), edge
        assert figures[f"settle_{edge}_ns"] == pytest.approx(expected["settle"], rel=SETTLE_REL), edge
        assert figures[f"overshoot_{edge}_pct"] == pytest.approx(expected["overshoot"], abs=OVERSHOOT_PCT), edge
    assert figures["slew_v_us"] == min(figures["slew_rise_v_us"], figures["slew_fall_v_us"])
    assert figures["settle_ns"] == max(figures["settle_rise_ns"], figures["settle_fall_ns"])
    assert figures["overshoot_pct"] == max(figures["overshoot_rise_pct"], figures["overshoot_fall_pct"])
    assert figures["slew_v_us"] == pytest.approx(min(rise["slew"], fall["slew"]), rel=SLEW_REL)
    assert figures["settle_ns"] == pytest.approx(max(rise["settle"], fall["settle"]), rel=SETTLE_REL)
    assert figures["overshoot_pct"] == pytest.approx(max(rise["overshoot"], fall["overshoot"]), abs=OVERSHOOT_PCT)


@pytest.mark.parametrize("gm_rise, gm_fall", [("100u", "160u"), ("160u", "100u")])
def test_step_first_order(tmp_path, gm_rise, gm_fall):
    result, values = run(tmp_path, "step", FOLLOWER, gmrise=gm_rise, gmfall=gm_fall)
    figures = clean(result)
    rise, fall = expected_first_order(values, "rise"), expected_first_order(values, "fall")
    slow = rise if gm_rise == "100u" else fall
    assert slow["settle"] == pytest.approx(100 * math.log(1000), rel=1e-9)
    assert slow["slew"] == pytest.approx(0.8 * STEP / (0.1 * math.log(9)), rel=1e-9)
    assert_step(figures, rise, fall)


@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_step_slew_limited_edge(tmp_path, slow_edge):
    # 10 uA into 10 pF is 1 V/us, so the first 0.4 V of the slow edge slew and the last 0.1 V decay with tau = 100 ns
    result, values = run(tmp_path, "step", FOLLOWER, **{f"i{slow_edge}": "10u"})
    figures = clean(result)
    rise, fall = expected_first_order(values, "rise"), expected_first_order(values, "fall")
    slow = rise if slow_edge == "rise" else fall
    assert slow["slew"] == pytest.approx(0.4 / (0.4 - 0.05 + 0.1 * math.log(2)), rel=1e-9)
    assert slow["settle"] == pytest.approx(400 + 100 * math.log(0.1 / BAND), rel=1e-9)
    assert_step(figures, rise, fall)


@pytest.mark.parametrize("gm_rise, gm_fall", [("100u", "51.0204u"), ("51.0204u", "100u")])
def test_step_second_order(tmp_path, gm_rise, gm_fall):
    # The second pole sits at 1e7 rad/s. Unity gain at 1e7 rad/s gives zeta = 0.5, and at 5.1e6 rad/s zeta = 0.7,
    # so the edge with the larger overshoot is the faster one.
    result, values = run(tmp_path, "step", FOLLOWER, gmrise=gm_rise, gmfall=gm_fall, r2="1k", c2="100p")
    figures = clean(result)
    rise, fall = expected_second_order(values, "rise"), expected_second_order(values, "fall")
    ringing = rise if gm_rise == "100u" else fall
    damped = fall if gm_rise == "100u" else rise
    assert ringing["overshoot"] == pytest.approx(100 * math.exp(-0.5 * math.pi / math.sqrt(1 - 0.25)), abs=1e-3)
    assert damped["overshoot"] == pytest.approx(100 * math.exp(-0.7 * math.pi / math.sqrt(1 - 0.49)), abs=1e-3)
    assert damped["settle"] > ringing["settle"] and damped["slew"] < ringing["slew"]
    assert_step(figures, rise, fall)


def test_step_fails_when_a_level_does_not_settle(tmp_path):
    # tau = 3 us after the falling edge, so 0.1% takes 21 us against a 10 us level
    result, values = run(tmp_path, "step", FOLLOWER, gmfall="3.33333u")
    unmeasured = [name for name in BENCH_FIGURES["step"] if "rise" not in name]
    assert_fails(result, "step", "does not settle within 0.1% after the falling step", unmeasured)
    assert not [line for line in result.errors if "rising" in line]
    rise = expected_first_order(values, "rise")
    assert result.figures["settle_rise_ns"] == pytest.approx(rise["settle"], rel=SETTLE_REL)


def test_step_fails_when_the_output_does_not_follow(tmp_path):
    # The output cannot rise above 0.8 V
    result, _ = run(tmp_path, "step", FOLLOWER, headhigh="0.7")
    assert_fails(result, "step", "does not follow the rising step")
    assert [line for line in result.errors if "does not follow the falling step" in line]


# STARTUP

def bias_reaches(values, share):
    """Time from the end of the ramp at which the bias reaches a share of its final level, in us."""
    threshold = RAMP * values["vth"] / VDD
    return (threshold + values["taubias"] * math.log(1 / (1 - share)) - RAMP) * 1e6


def expected_startup(values):
    live = values["iq"] + values["ileak"]
    current = bias_reaches(values, 1 - 0.1 * live / values["iq"])

    # The output is inside 0.45 to 0.55 V once gmo * bias * rload reaches 4
    output = bias_reaches(values, 4 / (values["gmo"] * RLOAD))
    return max(current, output)


def assert_startup(figures, expected, tolerance=STARTUP_US):
    """The entry after the ramp, from the unrounded settled_us, lies within tolerance of
    the hand value, and startup_us is that time rounded up to whole steps."""
    entry = figures["settled_us"] - RAMP * 1e6
    assert entry == pytest.approx(expected, abs=tolerance)
    assert figures["startup_us"] == pytest.approx(STARTUP_STEP_US * math.ceil(entry / STARTUP_STEP_US), abs=1e-9)
    return entry


def startup_output(values, bias=1.0):
    gain = values["gmo"] * bias * RLOAD
    return (gain * 0.5 + MID) / (1 + gain)


def test_startup_live_bias(tmp_path):
    result, values = run(tmp_path, "startup", STARTUP)
    figures = clean(result)
    assert expected_startup(values) == pytest.approx(-2 + 3 * math.log(10), abs=1e-3)
    assert_startup(figures, expected_startup(values))
    assert figures["startup_us"] == pytest.approx(4.95, abs=1e-9)
    assert figures["startup_us"] < limit("startup.startup_us")
    assert figures["iq_live_ua"] == pytest.approx((values["iq"] + values["ileak"]) * 1e6, rel=1e-6)
    assert figures["out_final_v"] == pytest.approx(startup_output(values), abs=1e-6)


def test_startup_output_sets_the_time(tmp_path):
    # gmo * rload = 4.2, so the output enters its band at 95% bias, after the current. Allow 0.1 us for the
    # 40 ns lag of the output behind the bias.
    result, values = run(tmp_path, "startup", STARTUP, gmo="0.42m")
    figures = clean(result)
    current_only = bias_reaches(values, 1 - 0.1 * (values["iq"] + values["ileak"]) / values["iq"])
    assert expected_startup(values) - current_only > 2
    assert_startup(figures, expected_startup(values), tolerance=0.1)


def test_startup_slow_live_bias_reads_past_the_limit(tmp_path):
    result, values = run(tmp_path, "startup", STARTUP, taubias="15u")
    figures = clean(result)
    assert_startup(figures, expected_startup(values))
    assert figures["startup_us"] > limit("startup.startup_us") + 10


def test_startup_counts_the_last_entry(tmp_path):
    # 50 uA of supply current at 50 us, 1 us wide, leaves the 10 uA band from 48.73 to 51.27 us
    result, values = run(tmp_path, "startup", STARTUP, glitch="50u", glitchat="50u")
    figures = clean(result)
    live = values["iq"] + values["ileak"]
    leaves = math.sqrt(math.log(values["glitch"] / (0.1 * live)))
    assert_startup(figures, (values["glitchat"] - RAMP) * 1e6 + leaves)


def test_startup_a_fraction_of_a_step_after_the_ramp_reads_one_step(tmp_path):
    # The bias starts 8 us into the ramp and the current is within 10% 26 ns after it ends
    result, values = run(tmp_path, "startup", STARTUP, taubias="0.88u")
    figures = clean(result)
    assert expected_startup(values) == pytest.approx(0.026, abs=1e-3)
    entry = assert_startup(figures, expected_startup(values))
    assert 0 < entry < STARTUP_STEP_US
    assert figures["startup_us"] == 0.05


def test_startup_just_past_a_step_reads_two_steps(tmp_path):
    result, values = run(tmp_path, "startup", STARTUP, taubias="0.8925u")
    figures = clean(result)
    assert expected_startup(values) == pytest.approx(0.055, abs=1e-3)
    entry = assert_startup(figures, expected_startup(values))
    assert STARTUP_STEP_US < entry < 2 * STARTUP_STEP_US
    assert figures["startup_us"] == 0.1


def test_startup_reads_zero_when_settled_within_the_ramp(tmp_path):
    # The bias starts at 0.3 V of supply, 2 us into the ramp, and is within 10% after another 1.2 us
    result, _ = run(tmp_path, "startup", STARTUP, vth="0.3", taubias="0.5u")
    figures = clean(result)
    assert figures["startup_us"] == 0


def test_startup_entry_at_the_end_of_the_window_reads_the_whole_window(tmp_path):
    # The same pulse at 105 us ends at 106.27 us, inside the last 10 us of the window
    result, _ = run(tmp_path, "startup", STARTUP, glitch="50u", glitchat="105u")
    assert_not_started(result, "only in the last 10 us of the window")


def test_startup_fails_with_a_dead_bias(tmp_path):
    # The operating point is dead as well, so only the output, held by the load at mid-supply, shows it
    result, values = run(tmp_path, "startup", STARTUP, live="0")
    assert_not_started(result, "the output is not within 10% of the input")
    assert result.figures["iq_live_ua"] == pytest.approx(values["ileak"] * 1e6, rel=1e-6)
    assert result.figures["out_final_v"] == pytest.approx(MID, abs=1e-6)


def test_startup_fails_when_only_the_current_settles(tmp_path):
    result, _ = run(tmp_path, "startup", STARTUP, gmo="0")
    assert_not_started(result, "the output is not within 10% of the input")
    assert not [line for line in result.log.splitlines() if line.startswith("not started:") and "supply current" in line]


def test_startup_fails_when_only_the_output_settles(tmp_path):
    # With tau = 100 us the bias is at 67% of its live current at the end of the window. The reference is the
    # operating point's live current, never the end of the transient.
    result, values = run(tmp_path, "startup", STARTUP, taubias="100u")
    assert_not_started(result, "the supply current is not within 10% of the live current")
    assert not [line for line in result.log.splitlines() if line.startswith("not started:") and "output" in line]
    assert result.figures["iq_live_ua"] == pytest.approx((values["iq"] + values["ileak"]) * 1e6, rel=1e-6)
    assert result.figures["out_final_v"] == pytest.approx(startup_output(values, 1 - math.exp(-102e-6 / 100e-6)), abs=1e-4)
