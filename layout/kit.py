"""IHP SG13G2 PCells as gdstk cells, and the layer numbers that the layout scripts draw on."""

import os
import shutil
import sys
import tempfile

import gdstk

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# (layer, datatype) of drawing, pin and text shapes
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

_cache = {}


def _library():
    import klayout.db as db

    os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
    for path in (os.path.join(KLAYOUT, "python"),
                 os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    # The kit's library writes and removes fixed files in the temporary folder as it loads,
    # so builds side by side (the planted faults') would remove each other's: each load
    # gets a folder of its own.
    private = tempfile.mkdtemp(prefix="kayfold-pcells-")
    saved, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not load from " + KLAYOUT)
    return db, library


def pcell(name, cell_name, **params):
    """One kit PCell, drawn by KLayout with string parameters ('2u'), returned flat as a gdstk cell."""
    key = (name, tuple(sorted(params.items())))
    if key in _cache:
        return _cache[key]
    db, _ = _library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("top")
    device = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if device is None:
        raise RuntimeError(f"PCell {name} with {params} was not drawn")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcell.gds")
        layout.write(path)
        drawn = gdstk.read_gds(path).top_level()
    shapes = [cell for cell in drawn if cell.name == "top"][0]
    cell = gdstk.Cell(cell_name)
    cell.add(*[polygon.copy() for polygon in shapes.polygons])
    _cache[key] = cell
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named drawing layer."""
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))


def port(cell, text, layer, x0, y0, x1, y1):
    """A port: its pin shape and its text label on a metal layer, in the top cell."""
    number, _ = LAYER[layer]
    rect(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=PIN_DATATYPE))
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=TEXT_DATATYPE))
