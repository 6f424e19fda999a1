import collections
from dataclasses import replace

import klayout.db as kdb
import pytest

from altogm import record as records
from altogm.layout import export, rules
from altogm.layout import transconductor as generator
from conftest import CASES, RECORD

METALS = {"met1": (68, 20, 68, 5), "met2": (69, 20, 69, 5), "met3": (70, 20, 70, 5)}
STRAPS = {"n": {"vbn": "MN1", "in": "MN2"}, "p": {"vbp": "MP1", "in": "MP2"}}

# record -> rows of the N and P stacks
ROWS = {
    "gm_cell": (2, 2),
    "layout_unequal_l": (1, 1),
    "layout_unequal_w": (2, 2),
    "layout_unequal_wide": (2, 2),
    "layout_odd_units": (1, 2),
    "layout_one_unit": (1, 2),
    "layout_narrow": (2, 2),
    "layout_row_limit": (1, 2),
    "layout_w_step": (2, 1),
    "layout_long": (2, 2),
    "p_well_vnw": (1, 1),
}


def record_path(name):
    return RECORD if name == RECORD.stem else CASES / f"{name}.toml"


@pytest.fixture(scope="module", params=sorted(ROWS))
def drawn(request, tmp_path_factory):
    record = records.load(record_path(request.param))
    path = tmp_path_factory.mktemp("gds") / "transconductor.gds"
    plans = generator.write(record, path)
    layout = kdb.Layout()
    layout.read(str(path))
    return request.param, record, layout, layout.cell("transconductor"), plans


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    assert index is not None, f"no shapes on {layer}/{datatype}"
    return kdb.Region(cell.begin_shapes_rec(index))


def gates(layout, top):
    """Each drawn gate as (kind, box, strap), where strap is the labelled met1 net its poly contact reaches, None for none."""
    poly = region(layout, top, 66, 20).merged()
    contacts = region(layout, top, 66, 44) & poly
    met1 = region(layout, top, 68, 20).merged()
    nwell = region(layout, top, 64, 20)
    straps = {}
    for shape in top.shapes(layout.find_layer(68, 5)).each():
        point = kdb.Region(kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
        straps[shape.text.string] = met1.interacting(point)
    found = []
    for polygon in (poly & region(layout, top, 65, 20)).merged().each():
        box = polygon.bbox()
        kind = "n" if nwell.interacting(kdb.Region(box)).is_empty() else "p"
        contact = contacts.interacting(poly.interacting(kdb.Region(box)))
        assert contact.count() == 1, f"gate at {box} has {contact.count()} poly contacts"
        reached = [net for net, strap in straps.items() if not strap.interacting(contact).is_empty()]
        assert len(reached) <= 1
        if not reached:
            assert met1.interacting(contact).is_empty(), f"dummy at {box} reaches met1"
        found.append((kind, box, reached[0] if reached else None))
    return found


def rows_of(found, kind):
    """The gates of one stack grouped in rows, each left to right."""
    rows = collections.defaultdict(list)
    for gate_kind, box, strap in found:
        if gate_kind == kind:
            rows[(box.bottom, box.top)].append((box, strap))
    return [sorted(row, key=lambda gate: gate[0].left) for _, row in sorted(rows.items())]


def test_single_flat_cell(drawn):
    _, _, layout, top, _ = drawn
    assert layout.cells() == 1 and top is not None
    assert layout.dbu == pytest.approx(0.001)


def test_every_shape_on_the_manufacturing_grid(drawn):
    _, _, layout, top, _ = drawn
    step = rules.GRID   # dbu is 1 nm
    count = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            for point in points:
                assert point.x % step == 0 and point.y % step == 0, (layout.get_info(index), point)
                count += 1
    assert count > 1000


def test_gates_match_the_record(drawn):
    _, record, layout, top, plans = drawn
    found = gates(layout, top)
    for kind, devices in STRAPS.items():
        sizes = collections.defaultdict(list)
        for gate_kind, box, strap in found:
            if gate_kind == kind:
                sizes[devices.get(strap)].append((box.width(), box.height()))     # nm
        for name in devices.values():
            device = record[name]
            assert sizes[name] == [(round(device.l * 1000), round(device.w * 1000))] * device.units, name
        assert len(sizes[None]) == 2 * len(plans[kind])          # a dummy at each row end
    assert len(found) == sum(device.units for device in record.devices.values()) + 2 * sum(map(len, plans.values()))


def test_rows_of_each_stack(drawn):
    name, record, layout, top, plans = drawn
    found = gates(layout, top)
    for kind, count in zip("np", ROWS[name]):
        assert len(plans[kind]) == len(rows_of(found, kind)) == count
        if count == 1:
            names = dict(zip("AB", STRAPS[kind].values())) | {None: None}
            order = generator.finger_order(record["MN1"].units)
            assert plans[kind][0].gates == [names[gate] for gate in order]


def test_dummy_at_each_row_end(drawn):
    _, _, layout, top, plans = drawn
    for plan in plans["n"] + plans["p"]:
        assert plan.gates[0] is None and plan.gates[-1] is None
        assert None not in plan.gates[1:-1]
        assert plan.diffusions[0] == plan.diffusions[1]
        assert plan.diffusions[-1] == plan.diffusions[-2]
    found = gates(layout, top)
    for kind in "np":
        for row in rows_of(found, kind):
            assert row[0][1] is None and row[-1][1] is None
            assert None not in [strap for _, strap in row[1:-1]]
            for dummy, neighbour in ((row[0][0], row[1][0]), (row[-1][0], row[-2][0])):
                assert dummy.height() == neighbour.height()
                assert dummy.width() == min(neighbour.width(), 1000)     # nm, dummies stop at 1 um


def test_units_share_a_centroid(drawn):
    _, record, layout, top, plans = drawn
    found = gates(layout, top)
    for kind, devices in STRAPS.items():
        if record["MN1"].units % 2 and len(plans[kind]) == 1:
            continue        # an odd count in one row can't be mirrored
        centres = [[box.center().x for gate_kind, box, strap in found if gate_kind == kind and strap == net]
                   for net in devices]
        assert abs(sum(centres[0]) / len(centres[0]) - sum(centres[1]) / len(centres[1])) <= 10


def test_one_label_on_metal_for_each_port(drawn):
    _, record, layout, top, _ = drawn
    labels = {}
    for metal, (layer, datatype, label_layer, label_type) in METALS.items():
        index = layout.find_layer(label_layer, label_type)
        if index is None:
            continue
        drawn_metal = region(layout, top, layer, datatype)
        for shape in top.shapes(index).each():
            text = shape.text
            point = kdb.Box(text.trans.disp, text.trans.disp).enlarged(1, 1)
            assert not drawn_metal.interacting(kdb.Region(point)).is_empty(), f"label {text.string} off its {metal}"
            labels.setdefault(text.string, []).append(metal)
    assert sorted(labels) == sorted(record.ports)
    assert all(len(metals) == 1 for metals in labels.values()), labels
    for layer, datatype in ((0, 0), (67, 5), (67, 16)):
        index = layout.find_layer(layer, datatype)
        assert index is None or top.shapes(index).is_empty()


def nets(layout, top):
    """Net of each port label and of the n-well, from klayout.db's connectivity of the drawn layers.

    Source and drain diffusion is cut at the gates, and only the n+ tap joins the n-well, so a
    p+ source in the well stays off the well's net.
    """
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*numbers), name) for name, numbers in {
        "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
        "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
        "via2": (69, 44), "met3": (70, 20)}.items()}
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(layers["sd"], "sd")
    chain = [("nwell", "tap"), ("tap", "licon"), ("sd", "licon"), ("poly", "licon"), ("licon", "li1"),
             ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
             ("via2", "met3")]
    for name in ("nwell", "tap", "sd", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"):
        l2n.connect(layers[name])
    for lower, upper in chain:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    found = {}
    for metal, (_, _, label_layer, label_type) in METALS.items():
        index = layout.find_layer(label_layer, label_type)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            net = l2n.probe_net(layers[metal], shape.text.trans.disp)
            assert net is not None, f"label {shape.text.string} is on no {metal} net"
            found[shape.text.string] = net.cluster_id
    wells = {l2n.probe_net(layers["nwell"], polygon.bbox().center()).cluster_id
             for polygon in region(layout, top, 64, 20).merged().each()}
    assert len(wells) == 1
    return found, wells.pop()


@pytest.mark.parametrize("case", ["p_well_vnw", "gm_cell"])
def test_p_well_vnw_is_apart_from_vpos(case, tmp_path):
    # the committed record's P stack takes two rows, the case's one
    record = replace(records.load(record_path(case)), p_well="vnw")
    path = tmp_path / "transconductor.gds"
    generator.write(record, path)
    layout = kdb.Layout()
    layout.read(str(path))
    found, well = nets(layout, layout.cell("transconductor"))
    assert sorted(found) == sorted(record.ports)
    assert well == found["vnw"]
    assert len(set(found.values())) == len(found), found


def test_p_well_vpos_ties_the_well_to_vpos(tmp_path):
    # the same probe on a layout with the well on vpos finds it there, so a short would not go unseen
    copy = tmp_path / "gm_cell.toml"
    copy.write_text(RECORD.read_text().replace('p_well = "vnw"', 'p_well = "vpos"'))
    record = records.load(copy)
    assert record.p_well == "vpos"
    path = tmp_path / "transconductor.gds"
    generator.write(record, path)
    layout = kdb.Layout()
    layout.read(str(path))
    found, well = nets(layout, layout.cell("transconductor"))
    assert well == found["vpos"]
    assert len(set(found.values())) == len(found), found


def test_order_is_abba():
    assert generator.finger_order(4) == [None, "A", "B", "B", "A", "A", "B", "B", "A", None]


def test_odd_unit_count_ends_on_out():
    terminals = {"MN1": ("vss", "nn"), "MN2": ("nn", "out")}
    order = [None, "MN1", "MN2", "MN2", "MN1", "MN1", "MN2", None]
    assert generator.diffusion_nets(order, terminals, "vss") == [
        "vss", "vss", "nn", "out", "nn", "vss", "nn", "out", "out"]


def test_in_wire_jogs_between_offset_straps():
    # the gate test finds MN2 and MP2 on the labelled in wire, this one that the case needs the jog
    _, plans = generator.build(records.load(CASES / "layout_one_unit.toml"))
    spans = []
    for plan in (plans["n"][-1], plans["p"][0]):
        x0, _, x1, _ = plan.straps["in"]
        spans.append((x0 + generator.row_x(plan), x1 + generator.row_x(plan)))
    assert spans[0][1] < spans[1][0] or spans[1][1] < spans[0][0]


@pytest.mark.parametrize("case, message", [
    ("layout_off_grid_w", "MN2 w = 4.001 um is off the 5 nm manufacturing grid"),
    ("layout_off_grid_l", "MP1 l = 0.502 um is off the 5 nm manufacturing grid"),
])
def test_size_off_the_grid_fails(case, message):
    record = records.load(CASES / f"{case}.toml")
    with pytest.raises(generator.LayoutError, match=message):
        generator.build(record)


# LABEL MENDING

def _gds_with_text(tmp_path, text_at):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(68, 16)).insert(kdb.Box(0, 0, 1000000, 1000000))
    top.shapes(layout.layer(0, 0)).insert(kdb.Text("vbn", kdb.Trans(kdb.Point(*text_at))))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


def test_label_moves_onto_its_metal(tmp_path):
    path = _gds_with_text(tmp_path, (500000, 500000))
    assert export.move_labels(path, "top", {"vbn": "met1"}) == ["vbn"]
    layout = kdb.Layout()
    layout.read(str(path))
    texts = list(layout.top_cell().shapes(layout.find_layer(68, 5)).each())
    assert [(shape.text.string, shape.text.x, shape.text.y) for shape in texts] == [("vbn", 500, 500)]
    assert layout.find_layer(0, 0) is None


@pytest.mark.parametrize("at, ports, message", [
    ((2000000, 2000000), {"vbn": "met1"}, "off its met1 pin"),
    ((500000, 500000), {"vbn": "met2"}, "off its met2 pin"),
    ((500000, 500000), {"in": "met1"}, "names no port"),
])
def test_label_faults_fail(tmp_path, at, ports, message):
    path = _gds_with_text(tmp_path, at)
    with pytest.raises(export.ExportError, match=message):
        export.move_labels(path, "top", ports)


def test_no_port_texts_fails(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(export.ExportError, match="no port texts"):
        export.move_labels(path, "top", {"vbn": "met1"})


def test_picture_of_the_layout(record, tmp_path):
    from altogm.layout import view
    gds = tmp_path / "transconductor.gds"
    generator.write(record, gds)
    png = view.write_png(gds, tmp_path / "transconductor.png", pixels=300)
    assert png.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")
    # drawn layers, not a blank frame: the byte count of a tall, thin cell fell under a fixed bound
    import matplotlib.image
    pixels = matplotlib.image.imread(png)
    colours = {tuple(pixel) for pixel in pixels.reshape(-1, pixels.shape[-1])}
    assert pixels.shape[:2] == (300, 300) and len(colours) > 10


def test_picture_without_the_kit_layer_properties_fails(record, tmp_path, monkeypatch):
    from altogm import kit
    from altogm.layout import view
    gds = tmp_path / "transconductor.gds"
    generator.write(record, gds)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="no KLayout layer properties at .*nokit"):
        view.write_png(gds, tmp_path / "transconductor.png", pixels=300)
    assert not (tmp_path / "transconductor.png").exists()


def test_layout_command_stops_before_writing_without_layer_properties(tmp_path, monkeypatch, capsys):
    from altogm import cli
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "gds"
    png = tmp_path / "transconductor.png"
    assert cli.main(["layout", "--record", str(RECORD), "--out", str(out), "--png", str(png)]) == 2
    assert "no KLayout layer properties" in capsys.readouterr().err
    assert not out.exists() and not png.exists()
