from pathlib import Path
from types import SimpleNamespace

import pytest

from jurna.characterise.lookup import CornerTable
from jurna.characterise.passives import Passives
from jurna.sizer.corners import load_limits
from jurna.sizer.run import predict_all, run_sizer

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/tables"
LIMITS = ROOT / "signoff/r2r_opamp.limits.toml"


# One sizing from the built tables for every test module that reads it. The
# modules that ask for it share one xdist group, so it is sized once a run.
@pytest.fixture(scope="session")
def first_sizing():
    tables = {process: CornerTable.load(TABLES / f"{process}.parquet") for process in ("tt", "ss", "ff", "sf", "fs")}
    passives = Passives.load(TABLES / "passives.parquet")
    limits = load_limits(LIMITS)
    design, results = run_sizer(tables, passives, limits, limits.corners[0].vdd)
    return SimpleNamespace(tables=tables, passives=passives, limits=limits, design=design, results=results,
                           predict=lambda design: predict_all(design, tables, passives, limits))
