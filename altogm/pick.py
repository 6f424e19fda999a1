import math
from dataclasses import dataclass
from pathlib import Path

from altogm import attempt, sizing
from altogm import record as records

ROWS = ("supply_current", "gm_flatness", "dc_gain", "phase_at_ugf", "ugf_supply_drift", "offset_3sigma")
LIMITS = {"supply_current": 2.2, "gm_flatness": 15.0, "dc_gain": 40.0, "phase_at_ugf": 3.0,
          "ugf_supply_drift": 5.0, "offset_3sigma": 10.0}
UNITS = {"supply_current": "uA", "gm_flatness": "%", "dc_gain": "dB", "phase_at_ugf": "deg",
         "ugf_supply_drift": "%", "offset_3sigma": "mV"}
LEAST_ROWS = ("dc_gain",)           # rows held from below; the others from above, the phase by its distance from -90


class PickError(RuntimeError):
    """A sizing whose bench figures can't be read or ranked."""


@dataclass(frozen=True)
class Row:
    name: str
    value: float        # the row's figure at its worst condition; the phase as its error from -90 deg
    at: str             # the worst condition, or where the figure comes from
    source: str         # bench or tool

    @property
    def limit(self):
        return LIMITS[self.name]

    @property
    def margin(self):
        """The distance to the limit as a share of the limit, negative past it; the phase's limit is its 3 deg
        window on either side of -90."""
        if self.name in LEAST_ROWS:
            return (self.value - self.limit) / self.limit
        if self.name == "phase_at_ugf":
            return (self.limit - abs(self.value)) / self.limit
        return (self.limit - self.value) / self.limit

    @property
    def meets(self):
        return self.margin >= 0


@dataclass(frozen=True)
class Outcome:
    rank: int
    path: Path
    sizing: str
    rows: dict          # name: Row
    working: int
    conditions: int

    @property
    def works(self):
        return self.working == self.conditions

    @property
    def meets(self):
        return self.works and all(row.meets for row in self.rows.values())

    @property
    def least_margin(self):
        return min(row.margin for row in self.rows.values())

    @property
    def tightest(self):
        return min(self.rows.values(), key=lambda row: row.margin).name


# ROWS OF ONE SIZING

def described(path):
    """The record's sizing in one line, for the tables."""
    design = records.load(path)
    size = lambda name: f"{design[name].w:g}/{design[name].l:g}"
    lead = design.lead
    return (f"MN1 {size('MN1')}, MN2 {size('MN2')}, MN13 {size('MN13')}, MP1 {size('MP1')}, MP2 {size('MP2')}, "
            f"MP11 {size('MP11')} um, CL {lead.w:g}x{lead.l:g} um on {lead.node}")


def tool_offset(path):
    """The record's predicted offset_3sigma in mV, which the attempt bench does not simulate."""
    data = records.read_toml(path, PickError)
    value = records.number(data, ("predicted", "offset_3sigma", "value"), path, PickError)
    return value


def bench_rows(found, structure, offset_mv):
    """Each binding row at its worst condition on the attempt bench, the offset from the tool."""
    if not found:
        raise PickError("no bench figures to take the rows of")
    for figure in found:
        for key in ("supply_ua", "spread_pct", "gain_db", "phase_deg", "ugf_hz"):
            if not math.isfinite(figure[key]):
                raise PickError(f"{key} at {attempt.where(figure)} is {figure[key]!r}")
    supply = attempt.worst(found, "supply_ua")
    spread = attempt.worst(found, "spread_pct")
    gain = attempt.worst(found, "gain_db", least=True)
    error = lambda figure: attempt.phase_total(figure, structure) + 90
    phase = attempt.worst(found, "phase_deg", value=lambda figure: abs(error(figure)))
    drifts = attempt.ugf_drift(found)
    drift_at = max(drifts, key=drifts.get)
    budget = sizing.DRIFT_LOOP_PCT
    return {
        "supply_current": Row("supply_current", supply["supply_ua"], attempt.where(supply), "bench"),
        "gm_flatness": Row("gm_flatness", spread["spread_pct"], attempt.where(spread), "bench"),
        "dc_gain": Row("dc_gain", gain["gain_db"], attempt.where(gain), "bench"),
        "phase_at_ugf": Row("phase_at_ugf", error(phase), attempt.where(phase), "bench"),
        "ugf_supply_drift": Row("ugf_supply_drift", drifts[drift_at] + budget,
                                f"{drift_at[0]}, {drift_at[1]} C, with the loop's {budget:g} % budget", "bench"),
        "offset_3sigma": Row("offset_3sigma", offset_mv, "the tool's worst corner", "tool"),
    }


def outcome(rank, path, found, structure):
    working = sum(1 for figure in found if attempt.works(figure))
    return Outcome(rank, Path(path), described(path), bench_rows(found, structure, tool_offset(path)), working,
                   len(found))


# THE PICK

def choose(outcomes):
    """The sizing that meets every row on the bench with the greatest least margin, the better rank winning a tie;
    None where none meets them all."""
    meeting = [one for one in outcomes if one.meets]
    if not meeting:
        return None
    best = meeting[0]
    for one in meeting[1:]:
        if one.least_margin > best.least_margin:
            best = one
    return best


def summary(outcomes, chosen):
    for one in outcomes:
        state = "meets every row" if one.meets else "misses " + ", ".join(
            [name for name, row in one.rows.items() if not row.meets] + ([] if one.works else ["works"]))
        mark = "PICK " if chosen is not None and one.rank == chosen.rank else ""
        yield (f"{mark}rank {one.rank}: {one.sizing}; works at {one.working} of {one.conditions}; least margin "
               f"{100 * one.least_margin:+.1f} % ({one.tightest}); {state}")
        for row in one.rows.values():
            value = f"{-90 + row.value:.2f}" if row.name == "phase_at_ugf" else f"{row.value:.4g}"
            yield (f"  {row.name:18} {value:>8} {UNITS[row.name]:4} ({row.source}, {row.at}) margin "
                   f"{100 * row.margin:+.1f} %")
    if chosen is None:
        yield "no ranked sizing meets every row on the attempt bench"
    else:
        yield f"the pick is rank {chosen.rank} ({chosen.path}), least margin {100 * chosen.least_margin:+.1f} %"


COLUMNS = ("rank", "record", "works", "conditions", "least_margin", "meets", "pick",
           *(f"{name}_{part}" for name in ROWS for part in ("value", "at", "margin")))


def table_text(outcomes, chosen):
    lines = ["# written by `altogm pick`: each ranked sizing on the attempt bench at every condition, its rows at "
             "their worst condition (the phase as its error from -90 deg, the offset the tool's) and its margins",
             "\t".join(COLUMNS)]
    for one in outcomes:
        values = [str(one.rank), str(one.path), str(one.working), str(one.conditions), f"{one.least_margin:.4f}",
                  str(one.meets).lower(), str(chosen is not None and one.rank == chosen.rank).lower()]
        for name in ROWS:
            row = one.rows[name]
            values += [f"{row.value:.5g}", row.at, f"{row.margin:.4f}"]
        lines.append("\t".join(values))
    return "\n".join(lines) + "\n"
