import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from altogm import devices

VDS = 0.2                                              # V, magnitude
VSB = 0.0
SIZE = (6.4, 4.8)                                      # in
DPI = 100
N_LIMITS = (1.0, 3.0)
VGS_LIMITS = (devices.VGS_MIN, 0.8)                   # V
FALL_SPAN = (0.05e-6, 5e-6)                            # A
FALL_BAND = (0.1e-6, 3e-6)                             # A
FALL_CASES = (("tt", -40), ("tt", 27), ("tt", 125), ("ss", -40), ("ff", 125))
TEMPERATURE_COLOURS = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
CORNER_STYLES = {"tt": "-", "ss": "--", "ff": ":"}
BIAS = f"|VDS| = {VDS:g} V, |VSB| = {VSB:g} V"


@dataclass(frozen=True)
class Fall:
    device: str
    names: tuple            # record devices of this size
    w: float                # um, all units
    l: float                # um
    corner: str
    temperature: int
    least_current: float    # A, at the first swept VGS
    gm_id_low: float        # 1/V at the band's low current, NaN outside the sweep
    gm_id_high: float       # 1/V at the band's high current, NaN outside the sweep

    @property
    def fall_percent(self):
        return 100 * (1 - self.gm_id_high / self.gm_id_low)


def core_sizes(record):
    """Total W and L of each distinct core device size, with the devices of that size."""
    sizes = {}
    for name, device in record.devices.items():
        sizes.setdefault((device.model, device.w * device.units, device.l), []).append(name)
    return {key: tuple(names) for key, names in sizes.items()}


def gm_id_or_nan(table, current, w, l):
    """gm/ID of a w/l device, or NaN where the current lies outside its swept curve."""
    swept = table.currents(w, l, VDS, VSB)
    if not swept[0] < current < swept[-1]:
        return math.nan
    return table.gm_id_at(current, w, l, VDS, VSB)


def _falls(tables, record):
    rows = []
    for (device, w, l), names in core_sizes(record).items():
        for corner in devices.CORNERS:
            for temperature in devices.TEMPERATURES:
                table = tables[device, corner, temperature]
                if table.header["kit"] != record.kit:
                    raise devices.TableError(f"{table.path}: a table of kit {table.header['kit']}, "
                                             f"the record is for {record.kit}")
                least = float(table.currents(w, l, VDS, VSB)[0])
                low, high = (gm_id_or_nan(table, current, w, l) for current in FALL_BAND)
                rows.append(Fall(device, names, w, l, corner, temperature, least, low, high))
    return rows


def gm_id_fall(tables_dir, record):
    """gm/ID at both ends of the bias band for each core device size, corner and temperature."""
    return _falls(devices.load_tables(tables_dir), record)


# FIGURES

def _figure(columns=1):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    return figure, figure.subplots(1, columns, sharey=True, squeeze=False)[0]


def _lengths(table):
    return np.unique(table.data["l_um"])


def gm_id_figure(table, device, corner, temperature):
    figure, (axes,) = _figure()
    for l in _lengths(table):
        curve = table.curve(l, VDS, VSB)
        axes.semilogx(curve["id"] / (devices.WIDTH / l), curve["gm_id"], label=f"L = {l:g} µm")
    axes.set_xlabel("ID/(W/L) (A)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"{device} {corner} {temperature} °C, {BIAS}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    return figure


def n_figure(table, device, corner, temperature):
    figure, (axes,) = _figure()
    for l in _lengths(table):
        curve = table.curve(l, VDS, VSB)
        axes.plot(curve["vgs"], curve["n"], label=f"L = {l:g} µm")
    axes.set_xlim(*VGS_LIMITS)
    axes.set_ylim(*N_LIMITS)
    axes.set_xlabel("VGS, source to gate for the PMOS (V)")
    axes.set_ylabel("n = ID/(gm UT)")
    axes.set_title(f"{device} {corner} {temperature} °C, {BIAS}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    return figure


def fall_figure(tables, falls):
    sizes = list(dict.fromkeys((row.device, row.w, row.l) for row in falls))
    figure, panels = _figure(len(sizes))
    currents = np.geomspace(*FALL_SPAN, 81)
    for axes, (device, w, l) in zip(panels, sizes):
        axes.axvspan(FALL_BAND[0] * 1e6, FALL_BAND[1] * 1e6, color="0.92",
                     label=f"{FALL_BAND[0] * 1e6:g} to {FALL_BAND[1] * 1e6:g} µA")
        for corner, temperature in FALL_CASES:
            table = tables[device, corner, temperature]
            values = [gm_id_or_nan(table, current, w, l) for current in currents]
            row = next(row for row in falls if (row.device, row.w, row.l, row.corner, row.temperature)
                       == (device, w, l, corner, temperature))
            if math.isnan(row.fall_percent):
                label = f"{corner} {temperature} °C, from {row.least_current * 1e6:.2g} µA (first swept VGS)"
            else:
                label = f"{corner} {temperature} °C, falls {row.fall_percent:.0f} %"
            axes.semilogx(currents * 1e6, values, color=TEMPERATURE_COLOURS[temperature],
                          linestyle=CORNER_STYLES[corner], label=label)
        axes.set_title(f"{device}\nW/L = {w:g}/{l:g} µm", fontsize="medium")
        axes.set_xlabel("ID (µA)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize="x-small", loc="upper right")
    panels[0].set_ylabel("gm/ID (1/V)")
    figure.suptitle(f"gm/ID against current, {BIAS}", fontsize="medium")
    return figure


def _save(figure, path):
    figure.savefig(path, dpi=DPI)
    return path


def write_plots(tables_dir, plots_dir, record, report=print):
    """PNG figures of every device table and of the core devices' gm/ID fall; returns their paths."""
    tables = devices.load_tables(tables_dir)
    falls = _falls(tables, record)
    plots_dir = Path(plots_dir)
    plots_dir.mkdir(parents=True, exist_ok=True)
    written = []

    for prefix, draw, what in (("gm_id", gm_id_figure, "gm/ID against ID/(W/L)"),
                               ("n", n_figure, "n against VGS")):
        paths = [_save(draw(table, device, corner, temperature),
                       plots_dir / f"{prefix}_{device}_{corner}_{temperature}C.png")
                 for (device, corner, temperature), table in tables.items()]
        report(f"plots: {len(paths)} figures of {what} in {plots_dir}")
        written += paths

    written.append(_save(fall_figure(tables, falls), plots_dir / "gm_id_fall.png"))
    summary = ", ".join(f"{row.device} {row.fall_percent:.0f} %" for row in falls
                        if (row.corner, row.temperature) == ("tt", 27))
    unbiased = sorted({f"{row.device} {row.corner} {row.temperature} °C" for row in falls
                       if math.isnan(row.fall_percent)})
    if unbiased:
        summary += f"; none where {FALL_BAND[0] * 1e6:g} µA is under the current at the first swept VGS ({', '.join(unbiased)})"
    report(f"plots: gm/ID fall from {FALL_BAND[0] * 1e6:g} to {FALL_BAND[1] * 1e6:g} µA at tt 27 °C, {summary}")
    return written
