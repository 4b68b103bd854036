# mirror-symmetric about x = 0: TANKP, g2 and v1 on the left, TANKN, g1 and v2 on the right
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import box, cuts, label, place, via  # noqa: E402

# frequency trim: fingers of the last varactor group
TRIM_NX = 6
VARACTOR_NX = [10] * 6 + [TRIM_NX]

OUTPUT = "build/layout/core.gds"

# pair: 40 units of two 2 um fingers around one drain, a dummy finger at each end
PITCH = 0.51
UNITS = 40
FINGERS = 2 * UNITS + 2


def strip(i):
    return 0.07 + PITCH * i


def finger(j):
    return 0.34 + PITCH * j


def is_a(unit):
    """abba order: both devices share one centroid."""
    return unit % 4 in (0, 3)


def draw_pair(cell):
    """The pair along u, gates g1 below and g2 above; placed turned by 90 degrees so that above is left."""
    place(cell, "nmos", 0, 0, w=f"{2 * FINGERS}u", l="0.13u", ng=FINGERS)
    length = strip(FINGERS) + 0.16 + 0.07
    for unit in range(UNITS):
        drain = 2 * unit + 2
        centre = strip(drain) + 0.08
        left, right = finger(drain - 1), finger(drain) + 0.13
        if is_a(unit):
            # g1 below, drain to TANKP (upper half)
            box(cell, "GatPoly", left, -0.60, right, -0.18)
            box(cell, "Cont", centre - 0.08, -0.53, centre + 0.08, -0.37)
            via(cell, "Metal1", "Metal2", centre - 0.18, -0.60, centre + 0.18, -0.31)
            via(cell, "Metal1", "Metal3", centre - 0.145, 1.40, centre + 0.145, 1.95)
        else:
            box(cell, "GatPoly", left, 2.18, right, 2.60)
            box(cell, "Cont", centre - 0.08, 2.37, centre + 0.08, 2.53)
            via(cell, "Metal1", "Metal2", centre - 0.18, 2.31, centre + 0.18, 2.60)
            via(cell, "Metal1", "Metal3", centre - 0.145, 0.05, centre + 0.145, 0.60)
    # dummies: gate, source and drain on vss
    for j in (0, FINGERS - 1):
        middle = finger(j) + 0.065
        box(cell, "GatPoly", middle - 0.15, 2.18, middle + 0.15, 2.60)
        box(cell, "Cont", middle - 0.08, 2.37, middle + 0.08, 2.53)
        box(cell, "Metal1", strip(j), 2.31, strip(j + 1) + 0.16, 2.60)
    # sources to the vss rails on both sides
    for i in [0, FINGERS] + list(range(1, FINGERS, 2)):
        box(cell, "Metal1", strip(i), -0.95, strip(i) + 0.16, 2.95)
    box(cell, "Metal1", -1.3, 2.95, length, 3.95)
    box(cell, "Metal1", -1.3, -1.95, length, -0.95)
    box(cell, "Metal1", -1.3, -1.95, -0.5, 3.95)
    place(cell, "ptap1", 0.06, 2.95, w="42u", l="1u")
    place(cell, "ptap1", 0.06, -1.95, w="42u", l="1u")
    # gate lines, continued below the pair in the top cell
    box(cell, "Metal2", -3.0, 2.31, strip(FINGERS - 4) + 0.3, 2.75)
    box(cell, "Metal2", -3.0, -0.75, strip(FINGERS - 2) + 0.3, -0.31)
    # drain buses on metal 3 to 5, out at both ends: each over its own side's gate line (harmless, it adds
    # to the dc block) and clear of the other side's drains, for low TANKP-TANKN coupling
    for metal in ("Metal3", "Metal4", "Metal5"):
        box(cell, metal, -2.5, 1.9, length + 2.5, 2.75)
        box(cell, metal, -2.5, -0.75, length + 2.5, 0.1)
    for name in ("Via3", "Via4"):
        cuts(cell, name, 0.0, 1.95, length, 2.7)
        cuts(cell, name, 0.0, -0.7, length, 0.05)


def draw_side(cell):
    """Left half in top-cell coordinates; the right half is its mirror image."""
    # coupling cap (TANKP / v1) and gate dc block (TANKP / g2)
    place(cell, "cmim", -53.6, 0.0, w="48u", l="48u")
    # bottom plates of both caps are wide metal 5: 0.7 um apart, over the 0.6 of M5.f
    place(cell, "cmim", -24.0, -21.9, w="20u", l="20u")
    # tank exits at both ends of the pair, to the cap plates on top metal 1
    for m5, top, zone in (((-3.0, -0.6, -0.6, 2.2), (-6.0, -3.3, -0.82, 2.2), (-2.9, -0.5, -1.24, 1.78)),
                          ((-3.0, 45.0, -0.6, 47.6), (-6.0, 44.8, -0.82, 48.0), (-2.9, 45.22, -1.24, 47.5))):
        box(cell, "Metal5", *m5)
        box(cell, "TopMetal1", *top)
        cuts(cell, "TopVia1", *zone)
    # gate line down to the hold switch, with a tongue to the dc block's bottom plate
    box(cell, "Metal2", -1.75, -25.45, -1.31, -0.3)
    via(cell, "Metal2", "Metal5", -1.75, -12.0, -1.31, -11.3)
    box(cell, "Metal5", -3.6, -12.0, -1.31, -11.3)

    # hold switch, well on vhold with its own tap
    x, y = -12.5, -26.0
    place(cell, "pmos", x, y, w="32u", l="0.13u", ng=16)
    box(cell, "GatPoly", x + finger(0), y + 2.18, x + finger(15) + 0.13, y + 2.60)
    for i in range(1, 16):
        centre = x + strip(i) + 0.08
        box(cell, "Cont", centre - 0.08, y + 2.37, centre + 0.08, y + 2.53)
    box(cell, "Metal1", x + 0.3, y + 2.31, x + 8.16, y + 2.60)
    for offset in (1.0, 3.9, 6.8):
        via(cell, "Metal1", "Metal3", x + offset, y + 2.31, x + offset + 0.6, y + 2.60)
    box(cell, "Metal3", x + 0.5, y + 2.31, 0.0, y + 2.81)
    for i in range(1, 17, 2):
        centre = x + strip(i) + 0.08
        via(cell, "Metal1", "Metal2", centre - 0.145, y + 0.55, centre + 0.145, y + 1.45)
    box(cell, "Metal2", x, y + 0.55, -1.31, y + 1.45)
    for i in range(0, 17, 2):
        box(cell, "Metal1", x + strip(i), y - 1.6, x + strip(i) + 0.16, y)
    place(cell, "ntap1", x - 1.8, y + 0.5, w="1u", l="1u")
    box(cell, "NWell", x - 2.1, y - 0.31, x + 8.77, y + 2.31)
    box(cell, "Metal1", x - 1.72, y - 1.6, x - 0.88, y + 0.53)
    box(cell, "Metal1", x - 1.72, y - 1.6, x + 8.39, y - 0.9)
    box(cell, "Metal2", x - 1.72, y - 1.6, 0.0, y - 1.1)
    cuts(cell, "Via1", x - 1.67, y - 1.55, x + 8.34, y - 1.15)

    # gate bias resistor: g2 above, vbias below
    place(cell, "rhigh", -2.9, -26.5, w="1u", l="2u", b=0)
    via(cell, "Metal1", "Metal2", -2.88, -24.35, -2.42, -24.05)
    box(cell, "Metal2", -2.88, -24.6, -2.42, -24.05)
    box(cell, "Metal1", -2.88, -28.6, -2.42, -26.65)
    via(cell, "Metal1", "Metal2", -2.88, -28.6, -2.42, -28.1)
    box(cell, "Metal2", -2.88, -28.6, 0.0, -28.1)

    # varactor gate resistor: v1 at its upper head, vss at its lower
    place(cell, "rhigh", -27.6, -5.35, w="1.5u", l="2u", b=0)
    box(cell, "Metal1", -27.58, -3.2, -25.7, -2.94)
    via(cell, "Metal1", "Metal5", -26.5, -3.3, -25.7, -2.5)
    box(cell, "Metal5", -26.5, -2.5, -25.7, -0.3)
    box(cell, "Metal1", -26.9, -30.5, -26.3, -5.5)
    box(cell, "Metal1", -26.9, -30.5, 0.0, -29.5)

    # tongue from the coupling cap's bottom plate up to the varactor bus
    box(cell, "Metal5", -52.0, 48.0, -50.5, 50.1)
    via(cell, "Metal2", "Metal5", -52.0, 49.5, -50.5, 50.1)


def draw_varactors(cell, y):
    """One row of svaricap groups: v1 bus below, v2 bus above, VTUNE across on metal 3."""
    widths = []
    for nx in VARACTOR_NX:
        variant = cell.layout().create_cell("SVaricap", kit.LIBRARY, {"w": "9.74u", "l": "0.3u", "Nx": nx})
        widths.append(variant.dbbox().right)
    gap = 1.2
    x = -(sum(widths) + gap * (len(widths) - 1)) / 2
    first, last = x, None
    for nx, width in zip(VARACTOR_NX, widths):
        x = round(x / kit.GRID) * kit.GRID
        place(cell, "SVaricap", x, y, w="9.74u", l="0.3u", Nx=nx)
        bar = (x + 0.75, x + width - 0.59)
        box(cell, "Metal1", bar[0], y - 1.0, bar[1], y + 0.27)
        cuts(cell, "Via1", bar[0] + 0.05, y - 0.95, bar[1] - 0.05, y - 0.45)
        box(cell, "Metal1", bar[0], y + 10.50, bar[1], y + 11.8)
        cuts(cell, "Via1", bar[0] + 0.05, y + 11.25, bar[1] - 0.05, y + 11.75)
        box(cell, "Metal1", x - 0.6, y + 4.905, x + 0.49, y + 5.865)
        via(cell, "Metal1", "Metal3", x - 0.6, y + 4.905, x - 0.05, y + 5.865)
        last = bar[1]
        x += width + gap
    box(cell, "Metal2", -52.0, y - 1.0, last, y - 0.4)
    box(cell, "Metal2", first + 0.75, y + 11.2, 52.0, y + 11.8)
    box(cell, "Metal2", 50.5, 49.5, 52.0, y + 11.8)
    box(cell, "Metal3", first - 0.6, y + 4.905, x - gap, y + 5.865)
    return first - 0.6, y + 5.385


def main():
    layout, top = kit.new_layout("core")
    pair = layout.create_cell("pair")
    draw_pair(pair)
    top.insert(kit.db.DCellInstArray(pair.cell_index(), kit.db.DTrans(1, False, kit.db.DVector(1.0, 2.5))))
    side = layout.create_cell("side")
    draw_side(side)
    top.insert(kit.db.DCellInstArray(side.cell_index(), kit.db.DTrans()))
    top.insert(kit.db.DCellInstArray(side.cell_index(), kit.db.DTrans(kit.db.DTrans.M90)))
    # vss trunk from the pair's rails to the bottom bus
    box(top, "Metal1", -0.9, -30.5, 0.9, 2.0)
    vtune = draw_varactors(top, 50.5)

    label(top, "TopMetal1", "TANKP", -3.5, 0.5)
    label(top, "TopMetal1", "TANKN", 3.5, 0.5)
    label(top, "Metal1", "VSS", 0.0, -30.0)
    label(top, "Metal2", "VBIAS", -2.0, -28.35)
    label(top, "Metal2", "VHOLD", -5.0, -27.35)
    label(top, "Metal3", "HOLDB", -5.0, -23.45)
    label(top, "Metal3", "VTUNE", vtune[0] + 1.0, vtune[1])

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box_um = top.dbbox()
    print(f"wrote {OUTPUT}: {box_um.width():.2f} x {box_um.height():.2f} um, {box_um.width() * box_um.height():.0f} um2")


if __name__ == "__main__":
    main()
