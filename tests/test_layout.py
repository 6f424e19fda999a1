import klayout.db as kdb
import pytest

from altogm.layout import export, rules
from altogm.layout import transconductor as generator
from conftest import RECORD

METALS = {"met1": (68, 20, 68, 5), "met2": (69, 20, 69, 5), "met3": (70, 20, 70, 5)}


@pytest.fixture(scope="module")
def layout(record, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "transconductor.gds"
    plans = generator.write(record, path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell("transconductor"), plans


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    assert index is not None, f"no shapes on {layer}/{datatype}"
    return kdb.Region(cell.begin_shapes_rec(index))


def test_single_flat_cell(layout):
    layout, top, _ = layout
    assert layout.cells() == 1 and top is not None
    assert layout.dbu == pytest.approx(0.001)


def test_every_shape_on_the_manufacturing_grid(layout):
    layout, top, _ = layout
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


def test_gates_match_the_record(layout, record):
    layout, top, plans = layout
    gates = region(layout, top, 66, 20) & region(layout, top, 65, 20)
    nwell = region(layout, top, 64, 20)
    found = {"n": [], "p": []}
    for polygon in gates.merged().each():
        box = polygon.bbox()
        kind = "p" if not nwell.interacting(kdb.Region(box)).is_empty() else "n"
        found[kind].append((box.width() / 1000, box.height() / 1000))
    for kind, names in (("n", ("MN1", "MN2")), ("p", ("MP1", "MP2"))):
        units = sum(record[name].units for name in names)
        assert len(found[kind]) == units + 2                  # each unit, and a dummy at each end
        for name in names:
            assert set(found[kind]) == {(record[name].l, record[name].w)}


def test_one_label_on_metal_for_each_port(layout):
    layout, top, _ = layout
    labels = {}
    for metal, (layer, datatype, label_layer, label_type) in METALS.items():
        index = layout.find_layer(label_layer, label_type)
        if index is None:
            continue
        drawn = region(layout, top, layer, datatype)
        for shape in top.shapes(index).each():
            text = shape.text
            point = kdb.Box(text.trans.disp, text.trans.disp).enlarged(1, 1)
            assert not drawn.interacting(kdb.Region(point)).is_empty(), f"label {text.string} off its {metal}"
            labels.setdefault(text.string, []).append(metal)
    assert sorted(labels) == sorted(generator.PORTS)
    assert all(len(metals) == 1 for metals in labels.values()), labels
    for layer, datatype in ((0, 0), (67, 5), (67, 16)):
        index = layout.find_layer(layer, datatype)
        assert index is None or top.shapes(index).is_empty()


def test_dummy_at_each_row_end(layout):
    layout, top, plans = layout
    for plan in plans.values():
        assert plan.gates[0] is None and plan.gates[-1] is None
        assert None not in plan.gates[1:-1]
        assert plan.diffusions[0] == plan.diffusions[1] == plan.dummy_net
        assert plan.diffusions[-1] == plan.diffusions[-2] == plan.dummy_net
    # in the drawing the end gates reach no gate strap of the row
    poly = region(layout, top, 66, 20)
    straps = region(layout, top, 68, 20)
    gates = (poly & region(layout, top, 65, 20)).merged()
    xs = sorted({polygon.bbox().center().x for polygon in gates.each()})
    contacts = region(layout, top, 66, 44) & poly
    for polygon in gates.each():
        box = polygon.bbox()
        column = contacts & kdb.Region(kdb.Box(box.left, box.bottom - 2000, box.right, box.top + 2000))
        end = box.center().x in (xs[0], xs[-1])
        assert column.count() == 1
        assert (straps & column).is_empty() == end


def test_order_is_abba():
    assert generator.finger_order(4) == [None, "A", "B", "B", "A", "A", "B", "B", "A", None]


def test_unit_too_narrow_for_tracks(record):
    from dataclasses import replace
    narrow = replace(record, devices={name: replace(device, w=0.6) for name, device in record.devices.items()})
    with pytest.raises(generator.LayoutError, match="met2 tracks"):
        generator.build(narrow)


def test_rows_need_one_unit_size(record):
    from dataclasses import replace
    devices = dict(record.devices)
    devices["MN2"] = replace(devices["MN2"], l=1.0)
    with pytest.raises(generator.LayoutError, match="MN1 and MN2 share one row"):
        generator.build(replace(record, devices=devices))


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
    assert png.stat().st_size > 5000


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
