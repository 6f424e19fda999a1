import tomllib

import pytest

from altogm import attempt, leakage
from altogm import record as records
from conftest import RECORD, ROOT

SIZES = {"MP7": (5.0, 1.0), "MP10": (1.25, 1.0)}


def log_text(currents=None, skip=None, extra=()):
    currents = currents or {"MP7": 30e-9, "MP10": 17e-9}
    lines = ["ngspice banner"]
    for vdd in leakage.SUPPLIES:
        if vdd == skip:
            continue
        lines.append(f"altogm leak {vdd} " + " ".join(f"{currents[name] * vdd:.6g}" for name in SIZES))
    return "\n".join(lines + list(extra)) + "\n"


def test_log_parses():
    found = leakage.parse_log(log_text(), SIZES)
    assert found["MP10", 1.8] == pytest.approx(17e-9 * 1.8)
    assert len(found) == 6


@pytest.mark.parametrize("text, message", [
    (log_text(skip=1.5), "no leakage figures at 1.5 V"),
    (log_text(extra=["altogm leak 1.5 1e-9 1e-9"]), "printed twice"),
    (log_text(extra=["altogm leak 1.65 1e-9 1e-9"]), "did not ask for"),
    (log_text(extra=["altogm leak 2.0 1e-9"]), "1 figures where 2"),
    (log_text().replace("altogm leak 1.2 3.6e-08", "altogm leak 1.2 3.6e-08x"), "unparsed"),
    (log_text(currents={"MP7": 30e-9, "MP10": -1e-12}), "not a current out of vdd"),
    ("", "no leakage figures"),
])
def test_missing_or_garbled_log_fails(text, message):
    with pytest.raises(leakage.LeakageError, match=message):
        leakage.parse_log(text, SIZES)


def test_deck_runs_each_device_off_at_each_supply():
    deck = leakage.deck(SIZES, 0.4, "LIB")
    assert deck.startswith("* altogm off-state leakage at ff, 125 C")
    assert ".lib LIB ff\n" in deck and ".option temp=125\n" in deck and "set num_threads=1\n" in deck
    assert "XMP10 d_MP10 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=1.0 nf=1" in deck
    assert "vrep rep 0 0.4\n" in deck
    assert [f"alter vdd dc = {vdd}" in deck for vdd in leakage.SUPPLIES] == [True] * 3
    assert " m=" not in deck


@pytest.mark.parametrize("vrep", [0.0, 1.2, -0.1])
def test_deck_refuses_a_drain_outside_the_supply(vrep):
    with pytest.raises(leakage.LeakageError, match="does not lie between"):
        leakage.deck(SIZES, vrep, "LIB")


def test_deck_refuses_no_devices():
    with pytest.raises(leakage.LeakageError, match="no devices"):
        leakage.deck({}, 0.4, "LIB")


@pytest.mark.parametrize("currents", [(30e-9, 35e-9, 33e-9), (35e-9, 30e-9, 33e-9)])
def test_measure_takes_the_greatest_supply(tmp_path, monkeypatch, currents):
    # the run itself is replaced by a written log, so that the pick of the greatest is tested in both orders
    def run(deck, folder, outputs, marker, **options):
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"altogm leak {vdd} {value:.6g} 1e-9" for vdd, value in zip(leakage.SUPPLIES, currents)]
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(leakage.devices, "run_ngspice", run)
    found = leakage.measure(SIZES, 0.4, tmp_path, library="LIB")
    vdd = leakage.SUPPLIES[currents.index(max(currents))]
    assert found["MP7"] == (pytest.approx(35e-9), vdd, pytest.approx(vdd - 0.4))


# A SECOND SIMULATION

def test_record_leakage_against_the_attempt_bench():
    # the record's leakage comes from its own run at the tool's vrep; the attempt bench's probes sit at the bench's
    # vrep in a deck of their own, so the two agree within the few mV that the two vrep differ by
    record = records.load(RECORD)
    data = tomllib.loads(RECORD.read_text())
    rows = attempt.read_table(ROOT / "build" / "attempt" / "attempt.tsv", record)
    for name, column in (("MP7", "leak_mp7"), ("MP10", "leak_mp10")):
        entry = data["bias_generator"][name]
        bench = [row for row in rows if (row["corner"], row["vdd_v"], row["temp_c"])
                 == ("ff", entry["leakage_vdd_v"], 125)]
        assert len(bench) == 1
        assert entry["leakage_ff_125c_a"] == pytest.approx(bench[0][column], rel=0.03), name
