import hashlib
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130A",)
MIN_L_UM = 0.35
MIN_W_UM = 0.42   # narrowest lvt device that the kit's models bin
CORE_DEVICES = {
    "MN1": "nfet_01v8_lvt",
    "MN2": "nfet_01v8_lvt",
    "MP1": "pfet_01v8_lvt",
    "MP2": "pfet_01v8_lvt",
}
CASCODE_DEVICES = {
    "MN13": "nfet_01v8_lvt",   # cascode of MN2, gate vcn
    "MP11": "pfet_01v8_lvt",   # cascode of MP2, gate vcp
}
P_WELLS = ("vpos", "vnw")   # net of the bulks of MP1, MP2 and MP11
LEAD_NODES = {"na": "nn", "pa": "np"}   # the lead capacitor's node in the record, and its net in the netlist
LEAD_RAILS = {"na": "vss", "pa": "vpos"}
LEAD_MODEL = "cap_mim_m3_1"
MIM_MIN_UM = 1.0


class RecordError(ValueError):
    """A design record that can't be used, with the field that is wrong."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float      # um, one unit
    l: float      # um
    units: int

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{self.model}"


@dataclass(frozen=True)
class Lead:
    """The lead capacitor of each core unit: a cap_mim_m3_1 from a degeneration node to its stack's rail."""
    node: str     # na or pa
    w: float      # um
    l: float
    units: int

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{LEAD_MODEL}"

    @property
    def net(self):
        return LEAD_NODES[self.node]

    @property
    def rail(self):
        return LEAD_RAILS[self.node]


@dataclass(frozen=True)
class Record:
    path: Path
    kit: str
    devices: dict
    p_well: str = "vpos"
    cascodes: bool = False
    lead: Lead = None

    def __getitem__(self, name):
        return self.devices[name]

    @property
    def digest(self):
        """The first 16 hex digits of the SHA-256 of the record's file, which names the record that a run was made
        from."""
        return hashlib.sha256(Path(self.path).read_bytes()).hexdigest()[:16]

    @property
    def ports(self):
        """The transconductor's ports in the order of its .subckt line."""
        return (("in", "out", "vbn", "vbp", "vpos") + (("vnw",) if self.p_well == "vnw" else ())
                + (("vcn", "vcp") if self.cascodes else ()) + ("vss",))


def _field(table, key, where, source):
    if not isinstance(table, dict) or key not in table:
        raise RecordError(f"{source}: missing key '{where}{key}'")
    return table[key]


def _size(value, field, source, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{source}: {field} must be a number in um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"{source}: {field} must be positive, not {value}")
    if value < minimum:
        raise RecordError(f"{source}: {field} = {value} um is under the {minimum} um minimum")
    return float(value)


def load(path):
    """Read and check a design record; every fault names its field."""
    path = Path(path)
    source = str(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{source}: can't read the design record ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{source}: garbled design record ({error})") from None

    kit = _field(data, "kit", "", source)
    if kit not in KITS:
        raise RecordError(f"{source}: kit '{kit}' is not a kit this tool knows (known: {', '.join(KITS)})")

    cell = _field(data, "transconductor", "", source)
    units = _field(cell, "units", "transconductor.", source)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise RecordError(f"{source}: transconductor.units must be a whole number of 1 or more, not {units!r}")
    p_well = cell.get("p_well", "vpos")
    if not isinstance(p_well, str) or p_well not in P_WELLS:
        raise RecordError(f"{source}: transconductor.p_well must be one of {', '.join(map(repr, P_WELLS))}, "
                          f"not {p_well!r}")
    cascodes = cell.get("cascodes", False)
    if not isinstance(cascodes, bool):
        raise RecordError(f"{source}: transconductor.cascodes must be true or false, not {cascodes!r}")

    devices = {}
    for name, model in (CORE_DEVICES | (CASCODE_DEVICES if cascodes else {})).items():
        where = f"transconductor.{name}."
        entry = _field(cell, name, "transconductor.", source)
        given = _field(entry, "model", where, source)
        if given != model:
            raise RecordError(f"{source}: {where}model is '{given}', the transconductor needs '{model}'")
        w = _size(_field(entry, "w", where, source), where + "w", source, MIN_W_UM)
        l = _size(_field(entry, "l", where, source), where + "l", source, MIN_L_UM)
        devices[name] = Device(name, model, w, l, units)

    lead = None
    node = cell.get("lead")
    if node is not None:
        if node not in LEAD_NODES:
            raise RecordError(f"{source}: transconductor.lead must be one of {', '.join(map(repr, LEAD_NODES))}, "
                              f"not {node!r}")
        if not cascodes:
            raise RecordError(f"{source}: transconductor.lead is '{node}', but a lead capacitor needs the cascodes")
        where = "transconductor.CL."
        entry = _field(cell, "CL", "transconductor.", source)
        given = _field(entry, "model", where, source)
        if given != LEAD_MODEL:
            raise RecordError(f"{source}: {where}model is '{given}', the lead capacitor needs '{LEAD_MODEL}'")
        placed = _field(entry, "node", where, source)
        if placed != node:
            raise RecordError(f"{source}: {where}node is {placed!r}, but transconductor.lead is '{node}'")
        lead = Lead(node, _size(_field(entry, "w", where, source), where + "w", source, MIM_MIN_UM),
                    _size(_field(entry, "l", where, source), where + "l", source, MIM_MIN_UM), units)
    elif "CL" in cell:
        raise RecordError(f"{source}: transconductor.CL is given, but transconductor.lead does not name its node")

    return Record(path, kit, devices, p_well, cascodes, lead)


def read_toml(path, error):
    """The parsed text of a design record; a file that can't be read or parsed raises `error`, naming it."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as failure:
        raise error(f"{path}: can't read the design record ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: garbled design record ({failure})") from None


def field(data, keys, path, error):
    """data[keys[0]][keys[1]]...; a missing key raises `error` with its dotted name."""
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise error(f"{path}: missing key '{'.'.join(keys)}'")
        value = value[key]
    return value


def number(data, keys, path, error):
    """A finite number at `keys`; anything else raises `error` with its dotted name."""
    value = field(data, keys, path, error)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{path}: {'.'.join(keys)} must be a number, not {value!r}")
    return float(value)
