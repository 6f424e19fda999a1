from dataclasses import dataclass
from pathlib import Path

import numpy as np
import laygo2.object
from laygo2.object.database import Design, Library

from altogm.layout import rules as R
from altogm.layout import tech, templates
from altogm.layout.export import write_gds

STACKS = {
    "n": {"triode": "MN1", "saturated": "MN2", "rail": "vss", "middle": "nn", "bias": "vbn", "outward": "bottom"},
    "p": {"triode": "MP1", "saturated": "MP2", "rail": "vpos", "middle": "np", "bias": "vbp", "outward": "top"},
}
VIA_ROOM = R.MET_END_VIA1 + R.VIA1 // 2     # met1 that a via1 needs above and below its centre
ROW_SPACE = 2 * R.POLY_ENDCAP + R.POLY_SPACE
DUMMY_MAX_L = 1000


class LayoutError(ValueError):
    """A record that the layout generator can't draw."""


@dataclass
class Row:
    plan: templates.RowPlan
    y: int = 0                      # bottom of the diffusion in the stack


@dataclass
class Stack:
    """The rows of one stack, bottom to top, and how their columns are joined, in the stack's own nm."""
    kind: str
    rows: list
    tracks: dict                    # net -> y of its met2 track, with a via1 on every column of the net
    well: str                       # net of the ring's taps, the rail unless the record gives the well its own
    bar: tuple = None               # (net, y) of a met1 bar through every column of the net

    @property
    def plans(self):
        return [row.plan for row in self.rows]


def finger_order(units):
    """ABBA order of the triode (A) and saturated (B) units of one stack, a dummy at each end."""
    order = []
    for unit in range(units):
        order += ["A", "B"] if unit % 2 == 0 else ["B", "A"]
    return [None] + order + [None]


def diffusion_nets(gates, terminals, start):
    """Net of each source or drain column of a row, from the column at its first unit's outer side."""
    nets = [start]
    for gate in gates[1:-1]:
        a, b = terminals[gate]
        if nets[-1] == a:
            nets.append(b)
        elif nets[-1] == b:
            nets.append(a)
        else:
            raise LayoutError(f"unit order {gates} puts {gate} beside net {nets[-1]}")
    # Each dummy takes the net of the column it shares, on its gate and outer column too, so it draws
    # no current. An odd unit count must end on out, and that end's dummy then adds its load to out.
    return [nets[0]] + nets + [nets[-1]]


def unit_nm(device, key):
    value = getattr(device, key)
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % R.GRID:
        raise LayoutError(f"{device.name} {key} = {value} um is off the {R.GRID} nm manufacturing grid, "
                          f"so the layout can't draw it as the netlist gives it")
    return int(round(nm))


def over_row(w, nets):
    """met2 track heights over a row, centred on its columns' met1; None where they don't fit."""
    y0, y1 = templates.column_met1(w)
    middle = (y0 + y1) / 2
    ys = [R.snap(middle + (index - (len(nets) - 1) / 2) * R.MET2_PITCH) for index in range(len(nets))]
    if ys[0] - VIA_ROOM < y0 or ys[-1] + VIA_ROOM > y1:
        return None
    return dict(zip(nets, ys))


def _row(kind, w, order, names, lengths, terminals, start, gate_nets, gate_sides, dummy_side):
    gates = [None if gate is None else names[gate] for gate in order]
    gate_lengths = [lengths[gate] for gate in order[1:-1]]
    # A dummy is as long as its neighbour up to 1 um. Past that the end unit's poly and diffusion
    # surroundings hardly change, and a longer dummy only adds area.
    ends = [min(gate_lengths[0], DUMMY_MAX_L), min(gate_lengths[-1], DUMMY_MAX_L)]
    gate_lengths = [ends[0]] + gate_lengths + [ends[1]]
    diffusions = diffusion_nets(gates, terminals, start)
    return templates.plan_row(kind, w, gate_lengths, gates, diffusions, gate_nets, gate_sides, dummy_side)


def plan_stack(kind, record):
    roles = STACKS[kind]
    triode, saturated = record[roles["triode"]], record[roles["saturated"]]
    units = triode.units
    rail, middle, bias = roles["rail"], roles["middle"], roles["bias"]
    well = record.p_well if kind == "p" else rail
    outward = roles["outward"]
    inward = "top" if outward == "bottom" else "bottom"
    names = {"A": triode.name, "B": saturated.name}
    lengths = {"A": unit_nm(triode, "l"), "B": unit_nm(saturated, "l")}
    widths = {"A": unit_nm(triode, "w"), "B": unit_nm(saturated, "w")}
    terminals = {triode.name: (rail, middle), saturated.name: (middle, "out")}

    # ONE ROW, ABBA
    # Unequal L shares the row: every gate is drawn at its own length, and the mirrored order
    # keeps the two devices on one centroid.
    tracks = over_row(widths["A"], (rail, middle, "out"))
    if widths["A"] == widths["B"] and tracks:
        plan = _row(kind, widths["A"], finger_order(units), names, lengths, terminals, rail,
                    {triode.name: bias, saturated.name: "in"}, {bias: outward, "in": inward}, outward)
        return Stack(kind, [Row(plan)], tracks, well)

    # TWO ROWS
    # A step in the diffusion beside a gate moves its W, so units of unequal W get a row each, both
    # centred on x = 0 to share a centroid. A unit too narrow for three tracks over the row goes the
    # same way. The rail and out tracks then run between the rows, where the columns reach them in
    # met1, and the middle net's columns meet on a met1 bar between the two tracks.
    triode_row = _row(kind, widths["A"], [None] + ["A"] * units + [None], names, lengths, terminals, rail,
                      {triode.name: bias}, {bias: outward}, outward)
    saturated_row = _row(kind, widths["B"], [None] + ["B"] * units + [None], names, lengths, terminals, middle,
                         {saturated.name: "in"}, {"in": inward}, inward)
    # the saturated row faces the other stack, where in and out cross over
    bottom, top = (triode_row, saturated_row) if kind == "n" else (saturated_row, triode_row)
    low, high = (rail, "out") if kind == "n" else ("out", rail)
    b0, b1 = bottom.column_met1
    t0, t1 = top.column_met1

    # the bar's columns come down to a space above the low track's, and each track stays in reach
    # of its columns from the gap's side, since the far side holds the straps
    y_low = max(b1 + R.MET1_SPACE + VIA_ROOM - R.MET2_PITCH, b0 + VIA_ROOM)
    y_bar = y_low + R.MET2_PITCH
    y_high = y_bar + R.MET2_PITCH
    y_top = max(bottom.w + ROW_SPACE,
                y_bar + VIA_ROOM + R.MET1_SPACE - t0,
                y_high + VIA_ROOM - t1)
    y_top = -(-y_top // tech.PLACEMENT_PITCH) * tech.PLACEMENT_PITCH
    return Stack(kind, [Row(bottom, 0), Row(top, y_top)], {low: y_low, high: y_high}, well, (middle, y_bar))


def _local_box(stack):
    boxes = [templates.draw_row(row.plan)[0].bbox() + [row_x(row.plan), row.y] for row in stack.rows]
    return np.array([np.min([box[0] for box in boxes], axis=0), np.max([box[1] for box in boxes], axis=0)])


def snap_place(value):
    return int(round(value / tech.PLACEMENT_PITCH)) * tech.PLACEMENT_PITCH


def row_x(plan):
    return snap_place(-plan.length / 2)


def _grow(box, by):
    return (box[0][0] - by, box[0][1] - by, box[1][0] + by, box[1][1] + by)


def _rect(design, layer, box):
    design.append(laygo2.object.Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "drawing"]))


def _place(design, stack, y, ring_kind):
    """Place a stack's rows with their bottom row at y, and ring them; returns the ring's inner box."""
    row_template = templates.mos_row_template()
    for index, row in enumerate(stack.rows):
        instance = row_template.generate(name=f"{stack.kind}row{index}", params={"plan": row.plan})
        instance.xy = np.array([row_x(row.plan), y + row.y])
        design.append(instance)

    # one threshold and implant box over rows that share a ring, so that no narrow gap is left between them
    if len(stack.rows) > 1:
        implant = "nsdm" if stack.kind == "n" else "psdm"
        for layer, by in (("lvtn", R.LVTN_ENCLOSE_GATE), (implant, R.IMPLANT_ENCLOSE_DIFF)):
            x0 = min(row_x(row.plan) for row in stack.rows) - by
            x1 = max(row_x(row.plan) + row.plan.length for row in stack.rows) + by
            _rect(design, layer, (x0, y - by, x1, y + stack.rows[-1].y + stack.rows[-1].plan.w + by))

    inner = _grow(_local_box(stack) + [0, y], R.RING_CLEARANCE)
    design.append(templates.guard_ring_template().generate(
        name=f"{stack.kind}ring", params={"kind": ring_kind, "inner": inner}))
    return inner


def ring_x(ring):
    """x of the ring's left and right sides, where its tap pads sit."""
    return [ring[0] - R.RING_TAP // 2, ring[2] + R.RING_TAP // 2]


def _route(design, stack, y, ring):
    """Tracks, vias, column reaches and the bar of one placed stack; returns each track's absolute y."""
    rail = STACKS[stack.kind]["rail"]
    pad = templates.via_template("tap_pad")
    pads_x = ring_x(ring)
    columns = [(row_x(row.plan) + x, net, row) for row in stack.rows
               for x, net in zip(row.plan.columns, row.plan.diffusions)]
    tracks = {net: y + ty for net, ty in stack.tracks.items()}
    xs = sorted({x for x, _, _ in columns} | set(pads_x) | {0})
    grid = tech.m1m2_grid(f"{stack.kind}_m1m2", xs, sorted(tracks.values()))
    rows = sorted(tracks.values())
    half = R.MET1_WIDTH // 2

    # columns that end short of their track or bar reach it in met1
    joins = dict(tracks)
    if stack.bar:
        joins[stack.bar[0]] = y + stack.bar[1]
    for x, net, row in columns:
        if net not in joins:
            continue
        c0, c1 = (y + row.y + edge for edge in row.plan.column_met1)
        reach0, reach1 = min(c0, joins[net] - VIA_ROOM), max(c1, joins[net] + VIA_ROOM)
        if (reach0, reach1) != (c0, c1):
            _rect(design, "met1", (x - half, reach0, x + half, reach1))

    for net, ty in tracks.items():
        n = rows.index(ty)
        used = [xs.index(x) for x, column_net, _ in columns if column_net == net]
        if net == rail:
            # The rail runs on to a tap pad on each side of the ring. A ring on a well net of its
            # own keeps its pads at the rail's height, and the rail then stops at the outer columns.
            span = [0, len(xs) - 1]
            if stack.well != rail:
                span = [xs.index(x) for x, _, _ in columns]
            design.route(grid=grid, mn=[[min(span), n], [max(span), n]])
            for side, rx in enumerate(pads_x):
                tap = pad.generate(name=f"{stack.kind}_tap{side}")
                tap.xy = np.array([rx, ty])
                design.append(tap)
        else:
            span = used + [xs.index(0)] * (net == "out")      # out drops to met3 at x = 0
            design.route(grid=grid, mn=[[min(span), n], [max(span), n]])
        for m in used:
            design.via(grid=grid, mn=[m, n])

    if stack.bar:
        net, by = stack.bar
        used = [x for x, column_net, _ in columns if column_net == net]
        _rect(design, "met1", (min(used) - half, y + by - VIA_ROOM, max(used) + half, y + by + VIA_ROOM))
    return tracks


def _in_wire(design, nstrap, pstrap, gap):
    """met1 from the N stack's in strap up to the P stack's, with a jog in the gap where they don't overlap; returns the pin box."""
    half = R.MET1_WIDTH // 2

    def nearest(x0, x1, at=0):
        return R.snap(min(max(at, x0 + half), x1 - half))

    x_n = nearest(nstrap[0], nstrap[2])
    x_p = nearest(pstrap[0], pstrap[2], x_n)
    if x_n == x_p:
        box = (x_n - half, nstrap[1], x_n + half, pstrap[3])
        _rect(design, "met1", box)
        return box
    jog = R.snap(gap)
    low = (x_n - half, nstrap[1], x_n + half, jog + half)
    _rect(design, "met1", low)
    _rect(design, "met1", (min(x_n, x_p) - half, jog - half, max(x_n, x_p) + half, jog + half))
    _rect(design, "met1", (x_p - half, jog - half, x_p + half, pstrap[3]))
    return low


def build(record):
    """Place, route and label the transconductor; returns the laygo2 library and the row plans of each stack."""
    if record.cascodes or record.lead is not None:
        raise LayoutError(f"{record.path}: the transconductor's layout is drawn without cascodes and lead capacitors "
                          f"so far, and this record has them (transconductor.cascodes)")
    design = Design(name="transconductor", libname="altogm")

    # N STACK AND ITS P+ RING
    nstack = plan_stack("n", record)
    nring = _place(design, nstack, 0, "p")

    # P STACK, ITS N+ RING AND WELL, ABOVE
    pstack = plan_stack("p", record)
    n_top = nring[3] + R.RING_TAP + R.IMPLANT_ENCLOSE_DIFF
    well_bottom = n_top + R.WELL_GAP
    plocal = _local_box(pstack)
    py = snap_place(well_bottom + R.NWELL_ENCLOSE_TAP + R.RING_TAP + R.RING_CLEARANCE - plocal[0][1])
    pring = _place(design, pstack, py, "n")

    # SOURCE AND DRAIN TRACKS
    ntracks = _route(design, nstack, 0, nring)
    ptracks = _route(design, pstack, py, pring)

    # OUT: met3 from the N stack's out track to the P stack's
    out_grid = tech.m3m2_grid("out_m3m2", [0], sorted([ntracks["out"], ptracks["out"]]))
    out_wire = design.route(grid=out_grid, mn=[[0, 0], [0, 1]], via_tag=[True, True])

    # IN: met1 from the N stack's top in strap to the P stack's bottom one
    def strap(placed, index, net, y):
        row = placed.rows[index]
        return np.array(row.plan.straps[net]) + [row_x(row.plan), y + row.y] * 2

    nstrap, pstrap = strap(nstack, -1, "in", 0), strap(pstack, 0, "in", py)
    in_box = _in_wire(design, nstrap, pstrap, (n_top + well_bottom) / 2)

    # PORTS
    def port(net, layer, box):
        # the label goes at the pin's centre, so a pin with an odd span gives up 5 nm to keep it on the grid
        box = [int(value) for value in box]
        box[2] -= (box[2] - box[0]) % (2 * R.GRID)
        box[3] -= (box[3] - box[1]) % (2 * R.GRID)
        design.append(laygo2.object.Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "pin"],
                                        netname=net, name=f"pin_{net}"))

    wire = [item for item in out_wire if isinstance(item, laygo2.object.Rect)][0]
    wx = np.sort(wire.xy, axis=0)
    port("out", "met3", (wx[0][0] - wire.hextension, wx[0][1], wx[1][0] + wire.hextension, wx[1][1]))
    port("in", "met1", in_box)
    for placed, y, tracks, ring in ((nstack, 0, ntracks, nring), (pstack, py, ptracks, pring)):
        roles = STACKS[placed.kind]
        index = next(i for i, row in enumerate(placed.rows) if roles["triode"] in row.plan.gates)
        port(roles["bias"], "met1", strap(placed, index, roles["bias"], y))
        plan = placed.rows[index].plan
        x0, ty = row_x(plan), tracks[roles["rail"]]
        half = R.MET2_WIDTH // 2
        if placed.well == roles["rail"]:
            port(roles["rail"], "met2", (x0, ty - half, x0 + plan.length, ty + half))
            continue

        # a rail cut short of the ring gets its pin between its outer columns, and the well its own on a tap pad
        port(roles["rail"], "met2", (x0 + plan.columns[0], ty - half, x0 + plan.columns[-1], ty + half))
        pad_x = ring_x(ring)[0]
        pad = (R.VIA1 // 2 + R.MET_END_VIA1, R.VIA1 // 2 + R.MET_ENCLOSE_VIA1)
        port(placed.well, "met2", (pad_x - pad[0], ty - pad[1], pad_x + pad[0], ty + pad[1]))

    library = Library(name="altogm")
    library.append(design)
    return library, {"n": nstack.plans, "p": pstack.plans}


def write(record, path):
    library, plans = build(record)
    write_gds(library, "transconductor", Path(path))
    return plans
