# run with $PYTHON_EXE and TMPDIR in a build folder: the pcells write temporary files
import os
import sys

_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
for _path in (_KLAYOUT, os.path.join(_KLAYOUT, "pycell4klayout-api", "source", "python")):
    if _path not in sys.path:
        sys.path.insert(0, _path)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.text": (8, 25), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.text": (10, 25), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.text": (30, 25), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.text": (50, 25), "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.text": (67, 25), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopMetal1.text": (126, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# cut, space, enclosure
CUT = {"Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05), "Via3": (0.19, 0.22, 0.05),
       "Via4": (0.19, 0.22, 0.05), "TopVia1": (0.42, 0.42, 0.42)}
# arrays of 4 x 4 cuts and more need the wider space (Vn.b1)
ARRAY_SPACE = 0.29
GRID = 0.005

LIBRARY = "SG13_dev"


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def place(cell, device, x, y, rotation=0, mirror=False, **params):
    """Place a kit PCell with its origin at (x, y); rotation in degrees, mirror about the x axis first."""
    layout = cell.layout()
    variant = layout.create_cell(device, LIBRARY, params)
    if variant is None:
        raise ValueError(f"no PCell {device} in {LIBRARY}")
    # DTrans(x, y) with whole numbers reads as a rotation code; a DVector does not
    trans = db.DTrans(rotation // 90 % 4, mirror, db.DVector(x, y))
    return cell.insert(db.DCellInstArray(variant.cell_index(), trans))


def box(cell, name, x1, y1, x2, y2):
    return cell.shapes(layer(cell, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, name, x1, y1, x2, y2):
    """Centred array of cuts inside the box (the box is where cuts may go)."""
    size, space, _ = CUT[name]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))

    def count(length, gap):
        return int((length - size + 1e-6) // (size + gap) + 1)

    nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    if nx > 3 and ny > 3 and name != "TopVia1":
        space = ARRAY_SPACE
        nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    if nx < 1 or ny < 1:
        raise ValueError(f"box {x2 - x1:.3f} x {y2 - y1:.3f} too small for {name}")
    ox = round((x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2) / GRID) * GRID
    oy = round((y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2) / GRID) * GRID
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            box(cell, name, x, y, x + size, y + size)
    return nx * ny


def via(cell, bottom, top, x1, y1, x2, y2):
    """Stack from metal bottom to metal top over the box: metal on each level, cuts on each via level."""
    i, j = METALS.index(bottom), METALS.index(top)
    for metal in METALS[i:j + 1]:
        box(cell, metal, x1, y1, x2, y2)
    for via_name in VIAS[i:j]:
        margin = CUT[via_name][2]
        cuts(cell, via_name, min(x1, x2) + margin, min(y1, y2) + margin, max(x1, x2) - margin, max(y1, y2) - margin)


def label(cell, metal, text, x, y):
    """Port label on METAL.text, to sit on drawn metal of that layer in the top cell."""
    shape = db.DText(text, db.DTrans(db.DVector(x, y)))
    shape.size = 0.5
    return cell.shapes(layer(cell, metal + ".text")).insert(shape)
