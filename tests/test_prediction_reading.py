import json
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/r2r_opamp.toml"
GBW_BAR_PCT = 15.0
NOISE_BAR_DB = 2.0


def simulated(bench, out):
    """Figures of one bench at tt on the schematic, from signoff sim in a
    folder of its own, so that parallel tests never share a run folder."""
    result = subprocess.run(["signoff", "sim", "signoff/r2r_opamp.toml", bench, "--corner", "tt", "--schematic",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith(f"{bench} tt:"))
    # A measure repeated over the sweep prints as a range, first..last
    return {name: float(value) for name, value in re.findall(r"(\w+)=([^,\s]+)", line) if ".." not in value}


@pytest.fixture(scope="module")
def predicted():
    path = ROOT / "build/sizing.json"
    assert path.is_file(), "build/sizing.json is missing: make netlist runs before pytest"
    return json.loads(path.read_text())["predictions"]["tt"]


def test_the_bars_are_the_locked_ones():
    text = SPEC.read_text()
    assert f"gbw_max_error_pct = {GBW_BAR_PCT}" in text
    assert f"noise_max_error_db = {NOISE_BAR_DB}" in text


def test_noise_at_100_khz_reads_within_2_db_at_tt(predicted, tmp_path):
    figures = simulated("noise", tmp_path)
    difference = 20 * math.log10(predicted["noise_100k_nv"] / figures["vn_100k_nv"])
    assert abs(difference) <= NOISE_BAR_DB, f"{difference:+.2f} dB"


def test_gbw_reads_within_15_percent_at_tt(predicted, tmp_path):
    figures = simulated("cmsweep", tmp_path)
    error = 100 * (predicted["gbw_mhz"] / figures["gbw_min_mhz"] - 1)
    assert abs(error) <= GBW_BAR_PCT, f"{error:+.1f}%"
