from dataclasses import dataclass, field

import numpy as np
import laygo2.object

from altogm.layout import rules as R


class Shapes:
    """Rectangles of one template, named in order, on our sky130 layers."""

    def __init__(self):
        self.rects = []

    def add(self, layer, x0, y0, x1, y1, purpose="drawing"):
        if (layer, purpose) not in R.LAYERS:
            raise KeyError(f"no sky130 layer {layer}/{purpose}")
        box = [R.snap(min(x0, x1)), R.snap(min(y0, y1)), R.snap(max(x0, x1)), R.snap(max(y0, y1))]
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"empty {layer} rectangle at {box}")
        self.rects.append((layer, purpose, box))

    def bbox(self):
        boxes = np.array([box for _, _, box in self.rects])
        return np.array([[boxes[:, 0].min(), boxes[:, 1].min()], [boxes[:, 2].max(), boxes[:, 3].max()]])

    def elements(self):
        return {
            f"{layer}_{index}": laygo2.object.Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, purpose])
            for index, (layer, purpose, box) in enumerate(self.rects)
        }


def _array(length, size, space, enclosure):
    """Offsets of the cuts of one row that fit in a length, centred."""
    count = (length - 2 * enclosure - size) // (size + space) + 1
    if count < 1:
        raise ValueError(f"{length} nm holds no {size} nm cut")
    span = count * size + (count - 1) * space
    start = R.snap((length - span) / 2)
    return [start + index * (size + space) for index in range(count)]


def _virtual(name, shapes, pins, params):
    box = shapes.bbox()
    return laygo2.object.VirtualInstance(
        name=name, libname="altogm", cellname=params.get("cellname", "template"),
        xy=np.array([0, 0]), native_elements=shapes.elements(),
        unit_size=box[1] - box[0], pins=pins, transform="R0", params=params,
    )


# MOS ROW

@dataclass
class RowPlan:
    """Where a MOS row puts its columns, tracks and straps, in the row's own nm."""
    kind: str
    w: int
    lengths: list                   # gate length of each gate, left to right
    gates: list                     # device of each gate, left to right; None is a dummy
    diffusions: list                # net of each source or drain column
    gate_nets: dict                 # device -> net
    gate_sides: dict                # net -> "top" or "bottom"
    dummy_side: str
    columns: list = field(default_factory=list)     # x centre of each column
    column_met1: tuple = (0, 0)                      # y extent of the columns' met1
    straps: dict = field(default_factory=dict)       # net -> met1 box
    gate_x: list = field(default_factory=list)       # x span of each gate

    @property
    def length(self):
        return sum(self.lengths) + (len(self.gates) + 1) * R.SD_WIDTH_NM


def plan_row(kind, w, lengths, gates, diffusions, gate_nets, gate_sides, dummy_side):
    if kind not in ("n", "p"):
        raise ValueError(f"row kind must be 'n' or 'p', not {kind!r}")
    if len(lengths) != len(gates):
        raise ValueError("a row needs one gate length for each gate")
    if len(diffusions) != len(gates) + 1:
        raise ValueError("a row needs one more diffusion column than gates")
    if gates[0] is not None or gates[-1] is not None:
        raise ValueError("a row must end in a dummy at each side")
    plan = RowPlan(kind, R.snap(w), [R.snap(l) for l in lengths], list(gates), list(diffusions),
                   dict(gate_nets), dict(gate_sides), dummy_side)
    x = 0
    plan.columns.append(R.SD_WIDTH_NM // 2)
    for l in plan.lengths:
        x += R.SD_WIDTH_NM
        plan.gate_x.append((x, x + l))
        x += l
        plan.columns.append(x + R.SD_WIDTH_NM // 2)
    plan.column_met1 = column_met1(plan.w)
    return plan


def _column_cuts(w):
    """Contacts, li1 and met1 of a source or drain column over a diffusion w nm wide."""
    licons = _array(w, R.LICON, R.LICON_SPACE, R.DIFF_ENCLOSE_LICON)
    li = (licons[0] - R.LI_ENCLOSE_LICON, licons[-1] + R.LICON + R.LI_ENCLOSE_LICON)
    mcons = [li[0] + offset for offset in _array(li[1] - li[0], R.MCON, R.MCON_SPACE, 0)]
    met1 = (mcons[0] - R.MET1_END_MCON, mcons[-1] + R.MCON + R.MET1_END_MCON)
    return licons, li, mcons, met1


def column_met1(w):
    """y extent of a column's met1 over a diffusion w nm wide."""
    return _column_cuts(R.snap(w))[3]


def _contact_y(side, w):
    """Bottom of a gate's poly contact on the given side."""
    if side == "bottom":
        return -R.POLY_LICON_TO_DIFF - R.LICON
    return w + R.POLY_LICON_TO_DIFF


def draw_row(plan):
    shapes = Shapes()
    w, length = plan.w, plan.length
    implant = "nsdm" if plan.kind == "n" else "psdm"

    # DIFFUSION, IMPLANT, THRESHOLD
    shapes.add("diff", 0, 0, length, w)
    shapes.add(implant, -R.IMPLANT_ENCLOSE_DIFF, -R.IMPLANT_ENCLOSE_DIFF,
               length + R.IMPLANT_ENCLOSE_DIFF, w + R.IMPLANT_ENCLOSE_DIFF)
    shapes.add("lvtn", -R.LVTN_ENCLOSE_GATE, -R.LVTN_ENCLOSE_GATE,
               length + R.LVTN_ENCLOSE_GATE, w + R.LVTN_ENCLOSE_GATE)

    # SOURCE AND DRAIN COLUMNS
    licons, (li_y0, li_y1), mcons, (met1_y0, met1_y1) = _column_cuts(w)
    half_cut, half_li, half_met1 = R.LICON // 2, R.LI_WIDTH // 2, R.MET1_WIDTH // 2
    for index, x in enumerate(plan.columns):
        for y in licons:
            shapes.add("licon1", x - half_cut, y, x + half_cut, y + R.LICON)
        bottom, top = li_y0, li_y1
        outer = index in (0, len(plan.columns) - 1)
        if outer and plan.dummy_side == "bottom":
            bottom = _contact_y("bottom", w) - R.LI_ENCLOSE_LICON
        if outer and plan.dummy_side == "top":
            top = _contact_y("top", w) + R.LICON + R.LI_ENCLOSE_LICON
        shapes.add("li1", x - half_li, bottom, x + half_li, top)
        for y in mcons:
            shapes.add("mcon", x - half_cut, y, x + half_cut, y + R.MCON)
        shapes.add("met1", x - half_met1, met1_y0, x + half_met1, met1_y1)

    # GATES
    contacts = {}
    for index, device in enumerate(plan.gates):
        x0, x1 = plan.gate_x[index]
        if device is None:
            net = plan.diffusions[0] if index == 0 else plan.diffusions[-1]
        else:
            net = plan.gate_nets[device]
        side = plan.dummy_side if device is None else plan.gate_sides[net]
        cy = _contact_y(side, w)
        if side == "bottom":
            shapes.add("poly", x0, cy - R.POLY_ENCLOSE_LICON, x1, w + R.POLY_ENDCAP)
        else:
            shapes.add("poly", x0, -R.POLY_ENDCAP, x1, cy + R.LICON + R.POLY_ENCLOSE_LICON)
        gx = R.snap((x0 + x1) / 2)
        shapes.add("licon1", gx - half_cut, cy, gx + half_cut, cy + R.LICON)
        contacts.setdefault((side, net, device is None), []).append(gx)

    # NITRIDE CUT OVER THE POLY CONTACTS
    for side in ("bottom", "top"):
        xs = [x for (where, _, _), group in contacts.items() if where == side for x in group]
        if xs:
            cy = _contact_y(side, w)
            shapes.add("npc", min(xs) - half_cut - R.NPC_ENCLOSE_LICON, cy - R.NPC_ENCLOSE_LICON,
                       max(xs) + half_cut + R.NPC_ENCLOSE_LICON, cy + R.LICON + R.NPC_ENCLOSE_LICON)

    # GATE STRAPS AND DUMMY TIES
    pins = {}
    for (side, net, dummy), xs in contacts.items():
        cy = _contact_y(side, w)
        if dummy:
            for gx in xs:
                outer = plan.columns[0] if gx < length / 2 else plan.columns[-1]
                shapes.add("li1", min(outer - half_li, gx - half_cut - R.LI_ENCLOSE_LICON), cy - R.LI_ENCLOSE_LICON,
                           max(outer + half_li, gx + half_cut + R.LI_ENCLOSE_LICON), cy + R.LICON + R.LI_ENCLOSE_LICON)
            continue
        x0 = min(xs) - half_cut - R.LI_ENCLOSE_LICON
        x1 = max(xs) + half_cut + R.LI_ENCLOSE_LICON
        shapes.add("li1", x0, cy - R.LI_ENCLOSE_LICON, x1, cy + R.LICON + R.LI_ENCLOSE_LICON)
        for gx in xs:
            shapes.add("mcon", gx - half_cut, cy, gx + half_cut, cy + R.MCON)
        box = (min(xs) - half_cut - R.MET1_END_MCON, cy - R.MET1_ENCLOSE_MCON,
               max(xs) + half_cut + R.MET1_END_MCON, cy + R.MCON + R.MET1_ENCLOSE_MCON)
        # a strap over a single contact is widened to met1's minimum area
        short = -(-R.MET1_MIN_AREA // (box[3] - box[1])) - (box[2] - box[0])
        if short > 0:
            grow = -(-short // (2 * R.GRID)) * R.GRID
            box = (box[0] - grow, box[1], box[2] + grow, box[3])
        shapes.add("met1", *box)
        plan.straps[net] = box
        pins[net] = laygo2.object.Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=["met1", "pin"], netname=net)

    for index, (x, net) in enumerate(zip(plan.columns, plan.diffusions)):
        pins[f"sd{index}"] = laygo2.object.Pin(
            xy=[[x - half_met1, met1_y0], [x + half_met1, met1_y1]], layer=["met1", "pin"], netname=net)
    return shapes, pins


def mos_row_template():
    """A MOS row: gates of one kind in a line, a dummy at each end, and its straps."""

    def bbox(params):
        return draw_row(params["plan"])[0].bbox()

    def pins(params):
        return draw_row(params["plan"])[1]

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        shapes, row_pins = draw_row(params["plan"])
        return _virtual(name, shapes, row_pins, dict(params, cellname="mos_row"))

    return laygo2.object.template.UserDefinedTemplate(
        name="mos_row", bbox_func=bbox, pins_func=pins, generate_func=generate)


# GUARD RING

def draw_ring(kind, inner):
    """A tap ring just outside the box inner = (x0, y0, x1, y1); kind 'p' is p+ in the substrate, 'n' is n+ in an n-well."""
    if kind not in ("n", "p"):
        raise ValueError(f"ring kind must be 'n' or 'p', not {kind!r}")
    shapes = Shapes()
    x0, y0, x1, y1 = inner
    t = R.RING_TAP
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
             (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        shapes.add("tap", sx0, sy0, sx1, sy1)
        e = R.IMPLANT_ENCLOSE_DIFF
        shapes.add(implant, sx0 - e, sy0 - e, sx1 + e, sy1 + e)
    half_cut, half_li = R.LICON // 2, R.LI_WIDTH // 2
    corner = t + 2 * R.LICON
    for y in (y0 - t // 2, y1 + t // 2):
        for x in _array(x1 - x0 + 2 * t - 2 * corner, R.LICON, R.LICON_SPACE, 0):
            cx = x0 - t + corner + x + half_cut
            shapes.add("licon1", cx - half_cut, y - half_cut, cx + half_cut, y + half_cut)
        shapes.add("li1", x0 - t // 2 - half_li, y - half_li, x1 + t // 2 + half_li, y + half_li)
    for x in (x0 - t // 2, x1 + t // 2):
        for y in _array(y1 - y0 + 2 * t - 2 * corner, R.LICON, R.LICON_SPACE, 0):
            cy = y0 - t + corner + y + half_cut
            shapes.add("licon1", x - half_cut, cy - half_cut, x + half_cut, cy + half_cut)
        shapes.add("li1", x - half_li, y0 - t // 2 - half_li, x + half_li, y1 + t // 2 + half_li)
    if kind == "n":
        e = R.NWELL_ENCLOSE_TAP
        shapes.add("nwell", x0 - t - e, y0 - t - e, x1 + t + e, y1 + t + e)
    return shapes


def guard_ring_template():
    def bbox(params):
        return draw_ring(params["kind"], params["inner"]).bbox()

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        return _virtual(name, draw_ring(params["kind"], params["inner"]), {}, dict(params, cellname="guard_ring"))

    return laygo2.object.template.UserDefinedTemplate(
        name="guard_ring", bbox_func=bbox, pins_func=pins, generate_func=generate)


# VIAS AND PADS

def draw_via(kind):
    shapes = Shapes()
    if kind == "via1":
        h = R.VIA1 // 2
        shapes.add("via", -h, -h, h, h)
        for layer in ("met1", "met2"):
            shapes.add(layer, -h - R.MET_END_VIA1, -h - R.MET_ENCLOSE_VIA1, h + R.MET_END_VIA1, h + R.MET_ENCLOSE_VIA1)
    elif kind == "via2":
        h = R.VIA2 // 2
        shapes.add("via2", -h, -h, h, h)
        shapes.add("met2", -h - R.MET2_END_VIA2, -h - R.MET2_ENCLOSE_VIA2, h + R.MET2_END_VIA2, h + R.MET2_ENCLOSE_VIA2)
        e = R.MET3_ENCLOSE_VIA2
        shapes.add("met3", -h - e, -h - e, h + e, h + e)
    elif kind == "tap_pad":
        # li1 ring up to met2: a contact pad sized for met1's minimum area
        h = R.MCON // 2
        shapes.add("mcon", -h, -h, h, h)
        shapes.add("li1", -h - R.LI_ENCLOSE_LICON, -h - R.LI_ENCLOSE_LICON, h + R.LI_ENCLOSE_LICON, h + R.LI_ENCLOSE_LICON)
        p = 165
        shapes.add("met1", -p, -p, p, p)
        v = R.VIA1 // 2
        shapes.add("via", -v, -v, v, v)
        shapes.add("met2", -v - R.MET_END_VIA1, -v - R.MET_ENCLOSE_VIA1, v + R.MET_END_VIA1, v + R.MET_ENCLOSE_VIA1)
    else:
        raise ValueError(f"no via {kind!r}")
    return shapes


def via_template(kind):
    def bbox(params):
        return draw_via(kind).bbox()

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        return _virtual(name, draw_via(kind), {}, {"cellname": kind})

    return laygo2.object.template.UserDefinedTemplate(
        name=kind, bbox_func=bbox, pins_func=pins, generate_func=generate)
