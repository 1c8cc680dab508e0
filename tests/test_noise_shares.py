import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from jurna.check.shares import SharesError, check_sum, read_simulated
from test_benches import KT4, ROOT, bench_deck, clean, ngspice, plain_deck_control

STANDIN = ROOT / "tests/cases/standin_noise.spice"
POST = ROOT / "benches/noise_shares.py"
RESISTORS = {"RP": 1e3, "RN": 4e3}

sys.path.insert(0, str(ROOT / "benches"))
import noise_shares  # noqa: E402


def post(folder):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_shares")
    run = ngspice(folder, "run", bench_deck("noise_shares", STANDIN))
    figures = clean(run)
    (folder / "run.log").write_text(run.log)
    done = post(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    (folder / "post.log").write_text(done.stdout)
    return folder, figures, done.stdout


def test_the_deck_is_plain():
    plain_deck_control("noise_shares")


def test_the_deck_fails_without_the_cell(tmp_path):
    run = ngspice(tmp_path, "run", bench_deck("noise_shares", tmp_path / "missing.spice"))
    assert run.returncode != 0 or run.errors
    assert "vn_1k_nv" not in run.figures


def test_each_resistor_reads_its_own_4ktr(bench_run):
    """Each input resistor's noise appears at the input alone, so its share
    is sqrt(4 k T R) and the total adds both as powers."""
    folder, figures, _ = bench_run
    simulated = read_simulated(folder)
    for label in ("1k", "100k"):
        for name, resistance in RESISTORS.items():
            assert simulated.shares[label, name] == pytest.approx(math.sqrt(KT4 * resistance) * 1e9, rel=1e-3)
        total = math.sqrt(KT4 * sum(RESISTORS.values())) * 1e9
        assert simulated.totals[label] == pytest.approx(total, rel=1e-3)
    assert figures["cm_v"] == pytest.approx(0.75)
    check_sum(simulated)


def test_one_share_from_the_total_and_its_contribution(bench_run):
    """The input-referred share of rp is its contribution at the output
    times the ratio of the input total to the output total."""
    folder, _, printed = bench_run
    vectors = noise_shares.read_raw(folder / "noise_shares.raw")
    point = vectors["frequency"].index(next(value for value in vectors["frequency"] if math.isclose(value, 1e3)))
    contribution = vectors["onoise_r.xdut.rp"][point]
    by_hand = contribution * vectors["inoise_spectrum"][point] / vectors["onoise_spectrum"][point] * 1e9
    line = next(line for line in printed.splitlines() if line.startswith("vn_1k_nv_rp = "))
    assert float(line.split(" = ")[1]) == pytest.approx(by_hand, rel=1e-5)


def test_the_load_is_named_as_a_bench_element(bench_run):
    _, _, printed = bench_run
    assert any(line.startswith("vn_1k_nv_bench_rl = ") for line in printed.splitlines())


def test_a_missing_raw_file_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 1 and "noise_shares.raw is missing" in done.stdout


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("Flags: real", "Flags: complex"), "not real values"),
    (lambda text: text[: len(text) // 2], "holds"),
    (lambda text: text.replace("onoise_r.xdut.rp\t", "vn_1k_nv\t", 1), "no noise contribution"),
    (lambda text: text.replace("Values:", "Valeurs:"), "no Values section"),
])
def test_a_garbled_raw_file_fails(bench_run, tmp_path, change, words):
    folder, _, _ = bench_run
    (tmp_path / "noise_shares.raw").write_text(change((folder / "noise_shares.raw").read_text()))
    done = post(tmp_path)
    assert done.returncode == 1 and words in done.stdout


def test_shares_that_miss_a_contribution_fail_the_sum(bench_run, tmp_path):
    folder, _, printed = bench_run
    (tmp_path / "run.log").write_text((folder / "run.log").read_text())
    (tmp_path / "post.log").write_text("".join(line + "\n" for line in printed.splitlines()
                                               if "_nv_rn " not in line))
    with pytest.raises(SharesError, match="add up to"):
        check_sum(read_simulated(tmp_path))


@pytest.mark.parametrize("element, device", [("pair_n_a", "MN1"), ("pair_n_b", "MN2"), ("pair_p_a", "MP1"),
                                             ("pair_p_b", "MP2"), ("mp3", "MP3"), ("r1", "R1"),
                                             ("bench_rl", "bench_rl")])
def test_bench_names_map_to_the_sizings(element, device):
    from jurna.check.shares import device_name
    assert device_name(element) == device
