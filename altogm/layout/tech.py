import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from altogm.layout import rules as R
from altogm.layout import templates

PLACEMENT_PITCH = 10        # nm; twice the manufacturing grid, so that centred rows stay on it


def layermap_text():
    lines = ["# laygo2 layer map for sky130: name purpose layer datatype"]
    for (name, purpose), (layer, datatype) in R.LAYERS.items():
        lines.append(f"{name} {purpose} {layer} {datatype}")
    return "\n".join(lines) + "\n"


def placement_grid():
    gx = OneDimGrid(name="place_x", scope=[0, PLACEMENT_PITCH], elements=[0])
    gy = OneDimGrid(name="place_y", scope=[0, PLACEMENT_PITCH], elements=[0])
    return PlacementGrid(name="sky130_place", vgrid=gx, hgrid=gy)


def _positions(name, values):
    values = sorted(set(int(v) for v in values))
    if any(v % R.GRID for v in values):
        raise ValueError(f"grid {name} is off the {R.GRID} nm manufacturing grid: {values}")
    # laygo2 maps index i to elements[i] within the first period, whatever the scope's start
    return OneDimGrid(name=name, scope=[values[0], values[-1] + R.GRID], elements=values)


def _routing(name, xs, ys, vertical, horizontal, via, vwidth, hwidth, vend, hend):
    gx = _positions(name + "_x", xs)
    gy = _positions(name + "_y", ys)
    nx, ny = len(gx.elements), len(gy.elements)
    viamap = CircularMappingArray(elements=np.array([[via] * ny] * nx, dtype=object), dtype=object)
    return RoutingGrid(
        name=name, vgrid=gx, hgrid=gy,
        vwidth=CircularMapping([vwidth] * nx), hwidth=CircularMapping([hwidth] * ny),
        vextension=CircularMapping([vend] * nx), hextension=CircularMapping([hend] * ny),
        vlayer=CircularMapping([[vertical, "drawing"]] * nx, dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]] * ny, dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]] * nx, dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]] * ny, dtype=object),
        viamap=viamap, primary_grid="horizontal",
        xcolor=CircularMapping([None] * nx, dtype=object), ycolor=CircularMapping([None] * ny, dtype=object),
        vextension0=CircularMapping([vend] * nx), hextension0=CircularMapping([hend] * ny),
    )


def m1m2_grid(name, xs, ys):
    """met1 columns at xs, met2 tracks at ys, joined by via1."""
    return _routing(name, xs, ys, "met1", "met2", templates.via_template("via1"),
                    R.MET1_WIDTH, R.MET2_WIDTH, R.MET_END_VIA1 + R.VIA1 // 2, R.MET_END_VIA1 + R.VIA1 // 2)


def m3m2_grid(name, xs, ys):
    """met3 columns at xs over met2 tracks at ys, joined by via2."""
    return _routing(name, xs, ys, "met3", "met2", templates.via_template("via2"),
                    R.MET3_WIDTH, R.MET2_WIDTH, R.MET3_ENCLOSE_VIA2 + R.VIA2 // 2, R.MET2_END_VIA2 + R.VIA2 // 2)
