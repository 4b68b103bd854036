import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0

# layer, width above which the line is wide, space, run above which it applies (um)
WIDE_SPACE = [
    ("Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("Metal1", (8, 0), 10.0, 0.6, 10.0),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("Metal2", (10, 0), 10.0, 0.6, 10.0),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("Metal3", (30, 0), 10.0, 0.6, 10.0),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("Metal4", (50, 0), 10.0, 0.6, 10.0),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("Metal5", (67, 0), 10.0, 0.6, 10.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


class RuleError(RuntimeError):
    """A layout that cannot be measured."""


def load(path, top):
    """Flat regions of a GDS top cell, one per layer, read on demand."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise RuleError(f"{path}: not a readable layout ({err})") from None
    if not layout.has_cell(top):
        raise RuleError(f"{path}: no cell {top}")
    cell = layout.cell(top)

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    return layout.dbu, region


def disc(radius, dbu, points=64):
    """Polygon inscribed in a circle of radius um, in database units."""
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / points)),
                                round(r * math.sin(2 * math.pi * k / points))) for k in range(points)])


def tie_reach(dbu, region):
    """LU.b: N+ active outside a well, parts farther than 20 um from a p+ substrate tie."""
    wells = region(NWELL).join(region(PWELL_BLOCK))
    activ = region(ACTIV).not_(wells)
    nplus = activ.not_(region(PSD).join(region(NSD_BLOCK)))
    ties = activ.and_(region(PSD))
    if ties.is_empty():
        return nplus.merged()
    # the inscribed disc reaches a little less than 20 um, so the check errs strict
    reach = ties.minkowski_sum(disc(TIE_REACH_UM, dbu)).merged()
    return nplus.not_(reach).merged()


def wide_space(dbu, region, spec, wide_um, space_um, run_um):
    """Edge pairs closer than space_um between any line and a part wider than wide_um, over a run above run_um."""
    metal = region(spec)
    half = round(wide_um / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half).and_(metal)
    space, run = round(space_um / dbu), round(run_um / dbu) + 1
    # klayout's two-layer check drops the metal edges that lie on the wide layer, so two wide lines
    # facing each other are seen only by the wide layer's own space check
    narrow_to_wide = metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run, None)
    wide_to_wide = wide.space_check(space, False, db.Metrics.Euclidian, None, run, None)
    return narrow_to_wide + wide_to_wide


def measure(path, top):
    """Violation counts of both rules: LU.b pieces, and wide-metal edge pairs by layer and rule."""
    dbu, region = load(path, top)
    counts = {"lu_b_violations": tie_reach(dbu, region).count()}
    total = 0
    for name, spec, wide_um, space_um, run_um in WIDE_SPACE:
        n = wide_space(dbu, region, spec, wide_um, space_um, run_um).count()
        key = f"{name.lower()}_w{wide_um:g}_violations".replace(".", "p")
        counts[key] = n
        total += n
    counts["wide_space_violations"] = total
    return counts


def main(args):
    """Print each count as name = number; exit non-zero when the layout cannot be measured."""
    if len(args) != 2:
        print("usage: rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        counts = measure(*args)
    except RuleError as err:
        print(f"rules: {err}", file=sys.stderr)
        return 1
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
