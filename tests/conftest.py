from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RECORD = ROOT / "design" / "gm_cell.toml"
FIRST_CUT = ROOT / "tests" / "cases" / "first_cut.toml"
FIGURES = ROOT / "build" / "tests"


def hand_diffusion(w):
    """ad, as, pd and ps of a unit W um wide, from the drawn geometry and not from altogm.

    A source or drain column between two gates is a 0.17 um contact with 0.085 um
    to each gate, 0.34 um in all, and each unit owns half of the columns on its sides.
    """
    column = 0.17 + 2 * 0.085
    area = w * column / 2
    return f"ad={area:.4g} as={area:.4g} pd={w + column:.4g} ps={w + column:.4g}"


@pytest.fixture(scope="session")
def record():
    from altogm import record as records
    return records.load(RECORD)


@pytest.fixture(scope="session")
def tables_27():
    from altogm import devices
    folder = ROOT / "build" / "tables"
    return {model: devices.load_table(folder / devices.table_name(model, "tt", 27)) for model in devices.DEVICES}


@pytest.fixture(scope="session")
def all_tables():
    from altogm import devices
    folder = ROOT / "build" / "tables"
    names = [devices.table_name(device, corner, temperature) for device in devices.DEVICES
             for corner in devices.CORNERS for temperature in devices.TEMPERATURES]
    missing = [name for name in names if not (folder / name).is_file()]
    assert not missing, f"{folder} lacks {len(missing)} device tables ({missing[0]} first): run `make tables`"
    return devices.load_tables(folder)


@pytest.fixture(scope="session")
def avt():
    from altogm import devices, sizing
    return {model: sizing.mismatch_sigma(ROOT / "build" / "tables", model) for model in devices.DEVICES}
