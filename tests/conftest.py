from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RECORD = ROOT / "design" / "gm_cell.toml"


@pytest.fixture(scope="session")
def record():
    from altogm import record as records
    return records.load(RECORD)
