import os
import tempfile
from pathlib import Path

import gdspy
import klayout.db as kdb
import laygo2.interface.gdspy

from altogm.layout import rules as R
from altogm.layout import tech


class ExportError(RuntimeError):
    pass


def move_labels(path, cellname, ports):
    """Put each port text on the label layer of its pin's metal (ports: net -> metal).

    laygo2 0.6.9 writes pin texts on layer 0/0, where Magic and KLayout attach
    them to nothing. Its writer also takes our nm integers for um, so the
    layout is scaled by 1/1000 here as well.
    """
    layout = kdb.Layout()
    layout.read(str(path))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ExportError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    layout.transform(kdb.ICplxTrans(0.001))
    top = layout.cell(cellname)
    if top is None:
        raise ExportError(f"{path}: no cell {cellname}")
    stray = layout.find_layer(0, 0)
    if stray is None:
        raise ExportError(f"{path}: laygo2 wrote no port texts")
    pins = {}
    for (name, purpose), (layer, datatype) in R.LAYERS.items():
        if purpose == "pin":
            index = layout.find_layer(layer, datatype)
            if index is not None:
                pins[name] = (index, kdb.Region(top.shapes(index)))
    moved = []
    for shape in list(top.shapes(stray).each()):
        if not shape.is_text():
            raise ExportError(f"{path}: a shape other than a text on layer 0/0")
        text = shape.text
        point = kdb.Point(text.x, text.y)
        metal = ports.get(text.string)
        if metal is None:
            raise ExportError(f"{path}: text {text.string} on layer 0/0 names no port")
        _, region = pins.get(metal, (None, kdb.Region()))
        if region.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty():
            raise ExportError(f"{path}: port text {text.string} is off its {metal} pin")
        layer, datatype = R.LAYERS[(metal, "label")]
        label = layout.layer(layer, datatype)
        top.shapes(label).insert(kdb.Text(text.string, kdb.Trans(point)))
        moved.append(text.string)
    layout.clear_layer(stray)
    layout.delete_layer(stray)
    layout.write(str(path))
    return moved


def write_gds(library, cellname, path):
    """Export through laygo2's gdspy writer, then mend the labels; a failed export leaves no file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(handle)
    with tempfile.NamedTemporaryFile("w", suffix=".layermap", delete=False) as layermap:
        layermap.write(tech.layermap_text())
    # gdspy files every new cell in a library of its own as well, so a second
    # export of the same cell in one process would fail without a fresh one
    gdspy.current_library = gdspy.GdsLibrary()
    try:
        laygo2.interface.gdspy.export(library, filename=temporary, cellname=cellname, scale=1e-9,
                                      layermapfile=layermap.name)
        ports = {pin.netname: pin.layer[0] for pin in library[cellname].pins.values()}
        moved = move_labels(temporary, cellname, ports)
        if sorted(moved) != sorted(ports):
            raise ExportError(f"{path}: labelled {sorted(moved)}, the ports are {sorted(ports)}")
        os.replace(temporary, path)
    finally:
        os.unlink(layermap.name)
        if os.path.exists(temporary):
            os.unlink(temporary)
    return path
