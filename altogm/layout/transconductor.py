from pathlib import Path

import numpy as np
import laygo2.object
from laygo2.object.database import Design, Library

from altogm.layout import rules as R
from altogm.layout import tech, templates
from altogm.layout.export import write_gds

PORTS = ("in", "out", "vbn", "vbp", "vpos", "vss")


class LayoutError(ValueError):
    """A record that the layout generator can't draw."""


def finger_order(units):
    """ABBA order of the triode (A) and saturated (B) units of one stack, a dummy at each end."""
    order = []
    for unit in range(units):
        order += ["A", "B"] if unit % 2 == 0 else ["B", "A"]
    return [None] + order + [None]


def diffusion_nets(order, rail, middle, output, dummy_net):
    terminals = {"A": (rail, middle), "B": (middle, output), None: (dummy_net, dummy_net)}
    nets = [dummy_net]
    for gate in order:
        a, b = terminals[gate]
        if nets[-1] == a:
            nets.append(b)
        elif nets[-1] == b:
            nets.append(a)
        else:
            raise LayoutError(f"unit order {order} puts {gate} beside net {nets[-1]}")
    return nets


def stack_plan(kind, record, units):
    if kind == "n":
        triode, saturated = record["MN1"], record["MN2"]
        names, nets = ("MN1", "MN2"), ("vss", "nn", "out", "vbn", "in")
        sides, dummy_side = {"vbn": "bottom", "in": "top"}, "bottom"
    else:
        triode, saturated = record["MP1"], record["MP2"]
        names, nets = ("MP1", "MP2"), ("vpos", "np", "out", "vbp", "in")
        sides, dummy_side = {"in": "bottom", "vbp": "top"}, "top"
    if triode.w != saturated.w or triode.l != saturated.l:
        raise LayoutError(f"{names[0]} and {names[1]} share one row, so they need one unit size; "
                          f"the record gives {triode.w}/{triode.l} and {saturated.w}/{saturated.l} um")
    rail, middle, output, bias, signal = nets
    order = finger_order(units)
    gates = [None if gate is None else names[0] if gate == "A" else names[1] for gate in order]
    diffusions = diffusion_nets(order, rail, middle, output, rail)
    return templates.plan_row(
        kind, triode.w * 1000, triode.l * 1000, gates, diffusions,
        {names[0]: bias, names[1]: signal}, sides, rail, dummy_side)


def _grow(box, by):
    return (box[0][0] - by, box[0][1] - by, box[1][0] + by, box[1][1] + by)


def _tracks(plan, nets, offset_y):
    """met2 track heights over a row, centred on the columns' met1."""
    y0, y1 = plan.column_met1
    room = R.MET_END_VIA1 + R.VIA1 // 2
    middle = (y0 + y1) / 2
    ys = [R.snap(middle + (index - (len(nets) - 1) / 2) * R.MET2_PITCH) for index in range(len(nets))]
    if ys[0] - room < y0 or ys[-1] + room > y1:
        need = (len(nets) - 1) * R.MET2_PITCH + 2 * room + (plan.w - (y1 - y0))
        raise LayoutError(f"w = {plan.w / 1000} um leaves no room for {len(nets)} met2 tracks over the "
                          f"row; the layout needs w of {need / 1000:.2f} um or more")
    return {net: y + offset_y for net, y in zip(nets, ys)}


def build(record):
    """Place, route and label the transconductor; returns the laygo2 library and the two row plans."""
    units = record["MN1"].units
    row = templates.mos_row_template()
    ring = templates.guard_ring_template()
    pad = templates.via_template("tap_pad")
    place = tech.placement_grid()
    design = Design(name="transconductor", libname="altogm")

    def snap_place(value):
        return int(round(value / tech.PLACEMENT_PITCH)) * tech.PLACEMENT_PITCH

    # N STACK AND ITS P+ RING
    nplan = stack_plan("n", record, units)
    nrow = row.generate(name="nstack", params={"plan": nplan})
    nx = snap_place(-nplan.length / 2)
    design.place(inst=nrow, grid=place, mn=place.mn([nx, 0]))
    nbox = _grow(templates.draw_row(nplan)[0].bbox() + [nx, 0], R.RING_CLEARANCE)
    design.append(ring.generate(name="nring", params={"kind": "p", "inner": nbox}))

    # P STACK, ITS N+ RING AND WELL, ABOVE
    pplan = stack_plan("p", record, units)
    plocal = templates.draw_row(pplan)[0].bbox()
    n_top = nbox[3] + R.RING_TAP + R.IMPLANT_ENCLOSE_DIFF
    well_bottom = n_top + R.WELL_GAP
    py = snap_place(well_bottom + R.NWELL_ENCLOSE_TAP + R.RING_TAP + R.RING_CLEARANCE - plocal[0][1])
    px = snap_place(-pplan.length / 2)
    prow = row.generate(name="pstack", params={"plan": pplan})
    design.place(inst=prow, grid=place, mn=place.mn([px, py]))
    pbox = _grow(plocal + [px, py], R.RING_CLEARANCE)
    design.append(ring.generate(name="pring", params={"kind": "n", "inner": pbox}))

    # SOURCE AND DRAIN TRACKS
    tracks = {}
    for plan, x, y, nets, box, name in (
        (nplan, nx, 0, ("vss", "nn", "out"), nbox, "n"),
        (pplan, px, py, ("vpos", "np", "out"), pbox, "p"),
    ):
        heights = _tracks(plan, nets, y)
        tracks[name] = heights
        columns = [x + c for c in plan.columns]
        ring_x = [box[0] - R.RING_TAP // 2, box[2] + R.RING_TAP // 2]
        xs = sorted(columns + ring_x)
        grid = tech.m1m2_grid(f"{name}_m1m2", xs, list(heights.values()))
        rows = sorted(heights.values())
        for net, ty in heights.items():
            n = rows.index(ty)
            used = [xs.index(columns[index]) for index, column_net in enumerate(plan.diffusions) if column_net == net]
            if net == nets[0]:
                # the rail runs on to a tap pad on each side of the ring
                design.route(grid=grid, mn=[[0, n], [len(xs) - 1, n]])
                for side, rx in enumerate(ring_x):
                    tap = pad.generate(name=f"{name}_tap{side}")
                    tap.xy = np.array([rx, ty])
                    design.append(tap)
            else:
                design.route(grid=grid, mn=[[used[0], n], [used[-1], n]])
            for m in used:
                design.via(grid=grid, mn=[m, n])

    # OUT: met3 from the N row's out track to the P row's
    centre = 0
    out_grid = tech.m3m2_grid("out_m3m2", [centre], [tracks["n"]["out"], tracks["p"]["out"]])
    out_wire = design.route(grid=out_grid, mn=[[0, 0], [0, 1]], via_tag=[True, True])

    # IN: met1 from the N row's top strap to the P row's bottom strap
    nstrap = np.array(nplan.straps["in"]) + [nx, 0, nx, 0]
    pstrap = np.array(pplan.straps["in"]) + [px, py, px, py]
    half = R.MET1_WIDTH // 2
    in_box = (centre - half, nstrap[1], centre + half, pstrap[3])
    design.append(laygo2.object.Rect(xy=[[in_box[0], in_box[1]], [in_box[2], in_box[3]]], layer=["met1", "drawing"]))

    # PORTS
    def port(net, layer, box):
        design.append(laygo2.object.Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "pin"],
                                        netname=net, name=f"pin_{net}"))

    wire = [item for item in out_wire if isinstance(item, laygo2.object.Rect)][0]
    wx = np.sort(wire.xy, axis=0)
    port("out", "met3", (wx[0][0] - wire.hextension, wx[0][1], wx[1][0] + wire.hextension, wx[1][1]))
    port("in", "met1", in_box)
    port("vbn", "met1", np.array(nplan.straps["vbn"]) + [nx, 0, nx, 0])
    port("vbp", "met1", np.array(pplan.straps["vbp"]) + [px, py, px, py])
    for net, name, x0, x1 in (("vss", "n", nx, nx + nplan.length), ("vpos", "p", px, px + pplan.length)):
        ty = tracks[name][net]
        port(net, "met2", (x0, ty - R.MET2_WIDTH // 2, x1, ty + R.MET2_WIDTH // 2))

    library = Library(name="altogm")
    library.append(design)
    return library, {"n": nplan, "p": pplan}


def write(record, path):
    library, plans = build(record)
    write_gds(library, "transconductor", Path(path))
    return plans
