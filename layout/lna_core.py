"""Layout of lna_core: python3 layout/lna_core.py writes build/gds/lna_core.gds."""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "lna_core.gds")

GRID = 0.005
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# cut size, space and the margin kept to the pad's edge
CUT_RULES = {"Via1": (0.19, 0.31, 0.05), "Via2": (0.19, 0.31, 0.05), "Via3": (0.19, 0.31, 0.05),
             "Via4": (0.19, 0.31, 0.05), "TopVia1": (0.42, 0.58, 0.45)}

# device rows, y of each row's active bottom edge
M1_Y, AUX1_Y, AUX2_Y, M2_Y, M4_Y = 0.0, 8.5, 17.0, 26.5, -16.0
M1_PITCH, AUX_PITCH, M2_PITCH = 3.0, 2.5, 3.0
COLUMN_RIGHT = 31.5

top = gdstk.Cell("lna_core")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(layer, x0, y0, x1, y1, cell=top):
    kit.rect(cell, layer, snap(x0), snap(y0), snap(x1), snap(y1))


def place(cell, x, y, into=top):
    into.add(gdstk.Reference(cell, (snap(x), snap(y))))


def cuts(layer, x0, y0, x1, y1, cell=top, margin=None):
    size, space, default = CUT_RULES[layer]
    margin = default if margin is None else margin
    pitch = size + space
    columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1
    if x1 - x0 < size + 2 * margin - 1e-6 or y1 - y0 < size + 2 * margin - 1e-6:
        raise ValueError(f"no room for {layer} in ({x0}, {y0}) to ({x1}, {y1})")
    left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
    bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(layer, x, y, x + size, y + size, cell)


def stack(lower, upper, x0, y0, x1, y1, cell=top):
    """Pads on Metal<lower> to Metal<upper> (6 is TopMetal1) over one area, with the cuts between."""
    for level in range(lower, upper + 1):
        box(METALS[level - 1], x0, y0, x1, y1, cell)
    for level in range(lower, upper):
        cuts(CUTS[level - 1], x0, y0, x1, y1, cell)


def shapes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == kit.LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# repeated MOS cell
def mos_unit(name, device, width, fingers, even, odd):
    """One instance of the schematic: the kit PCell, one poly strap above the fingers with a
    contact and a Via1 on each finger. Its strips run down to the row's source line ("down") or
    to a Via1 below the active ("out"), reach from their tops to Metal3 tabs over the strap
    ("up"), or are cut up to a Metal2 bar at the given via heights."""
    unit = gdstk.Cell(name)
    device_cell = kit.pcell(device, name + "_device", w=width, l="0.13u", ng=str(fingers))
    unit.add(gdstk.Reference(device_cell))

    poly = [shape for shape in shapes(device_cell, "GatPoly") if shape[3] - shape[1] > 5]
    strips = [shape for shape in shapes(device_cell, "Metal1") if shape[3] - shape[1] > 4.9]
    if len(poly) != fingers or len(strips) != fingers + 1:
        raise RuntimeError(f"{name}: found {len(poly)} fingers and {len(strips)} strips")

    left, right = poly[0][0] - 0.1, poly[-1][2] + 0.1
    box("GatPoly", left, 5.15, right, 5.48, unit)
    box("Metal1", left, 5.2, right, 5.46, unit)
    box("Metal2", left, 5.18, right, 5.58, unit)
    for x0, _, x1, _ in poly:
        middle = (x0 + x1) / 2
        box("Cont", middle - 0.08, 5.245, middle + 0.08, 5.405, unit)
        box("Via1", middle - 0.095, 5.235, middle + 0.095, 5.425, unit)

    for index, (x0, _, x1, _) in enumerate(strips):
        role = even if index % 2 == 0 else odd
        middle = (x0 + x1) / 2
        if role == "down":
            box("Metal1", x0, -0.65, x1, 0.0, unit)
            continue
        if role == "out":
            box("Metal1", x0, SOURCE_VIA, x1, 0.0, unit)
            box("Metal1", middle - 0.105, SOURCE_VIA - 0.145, middle + 0.105, SOURCE_VIA + 0.145, unit)
            box("Via1", middle - 0.095, SOURCE_VIA - 0.095, middle + 0.095, SOURCE_VIA + 0.095, unit)
            continue
        if role == "up":
            box("Metal1", middle - 0.105, DRAIN_VIA - 0.145, middle + 0.105, DRAIN_VIA + 0.145, unit)
            box("Metal2", middle - 0.26, DRAIN_VIA - 0.145, middle + 0.26, DRAIN_VIA + 0.145, unit)
            box("Metal3", middle - 0.145, DRAIN_VIA - 0.145, middle + 0.145, DRAIN_BAR[0] + 0.1, unit)
            for layer in ("Via1", "Via2"):
                box(layer, middle - 0.095, DRAIN_VIA - 0.095, middle + 0.095, DRAIN_VIA + 0.095, unit)
            continue
        box("Metal1", middle - 0.105, role[0] - 0.145, middle + 0.105, role[-1] + 0.145, unit)
        for height in role:
            box("Via1", middle - 0.095, height - 0.095, middle + 0.095, height + 0.095, unit)
    return unit, strips


def row(unit, count, pitch, x, y):
    for index in range(count):
        place(unit, x + index * pitch, y)


def ptap(name, x0, x1, y):
    """Substrate tie strip, 1 um high, with its active bottom at y."""
    place(kit.pcell("ptap1", name, w=f"{x1 - x0:.3f}u", l="1u"), x0, y)


# Metal2 bars are kept short across the strips they don't contact, to hold down the
# drain-to-source and drain-to-gate coupling of M1 and the load on x.
NMOS_DRAIN, NMOS_BAR = [2.0, 2.5, 3.0], (1.75, 3.25)

# M2's sources drop to a Metal2 bar below the row and its drains rise to a Metal3 bar above
# the gate strap, so that neither bar crosses the other net's strips. The x-y coupling across
# M2 set Rollett K near 20 GHz, and what is left of it is the PCell's own strip sidewall.
PMOS_SOURCE_BAR, SOURCE_VIA = (-1.4, -0.8), -1.1
DRAIN_VIA, DRAIN_BAR = 4.8, (5.0, 5.9)

m1_unit, m1_strips = mos_unit("m1_unit", "nmos", "15u", 3, "down", NMOS_DRAIN)
aux_unit, aux_strips = mos_unit("aux_unit", "nmos", "10u", 2, "down", NMOS_DRAIN)
m2_unit, m2_strips = mos_unit("m2_unit", "pmos", "20u", 4, "out", "up")
m4_unit, m4_strips = mos_unit("m4_unit", "nmos", "600u", 120, "down", NMOS_DRAIN)

m1_right = 9 * M1_PITCH + m1_strips[-1][2]
aux_right = 11 * AUX_PITCH + aux_strips[-1][2]
m2_right = 9 * M2_PITCH + m2_strips[-1][2]
m4_right = m4_strips[-1][2]

# input device M1, ten cells
row(m1_unit, 10, M1_PITCH, 0.0, M1_Y)
ptap("tap_m1", -3.2, 29.5, M1_Y - 2.0)
box("Metal1", -9.5, M1_Y - 0.65, m1_right, M1_Y - 0.25)
box("Metal2", 0.0, M1_Y + NMOS_BAR[0], COLUMN_RIGHT, M1_Y + NMOS_BAR[1])
box("Metal2", -14.3, M1_Y + 5.18, m1_right, M1_Y + 5.58)

# aux bank, two rows of twelve, sources straight into their ties
for y, bus_left in ((AUX1_Y, -7.1), (AUX2_Y, -5.0)):
    row(aux_unit, 12, AUX_PITCH, 0.0, y)
    ptap(f"tap_aux_{int(y)}", -3.2, 29.5, y - 2.0)
    box("Metal1", 0.0, y - 1.97, aux_right, y - 0.25)
    box("Metal2", 0.0, y + NMOS_BAR[0], COLUMN_RIGHT, y + NMOS_BAR[1])
    box("Metal2", bus_left, y + 5.18, aux_right, y + 5.58)

# folded common gate M2 in its well, tie above
row(m2_unit, 10, M2_PITCH, 0.0, M2_Y)
box("NWell", -1.6, M2_Y - 1.5, 31.0, M2_Y + 8.1)
box("pSD", -0.18, M2_Y - 0.3, 9 * M2_PITCH + 2.52, M2_Y + 5.3)
place(kit.pcell("ntap1", "tap_m2", w="31u", l="1u"), -1.0, M2_Y + 6.5)
box("Metal2", 0.0, M2_Y + PMOS_SOURCE_BAR[0], COLUMN_RIGHT, M2_Y + PMOS_SOURCE_BAR[1])
box("Metal3", m2_strips[1][0] - 0.1, M2_Y + DRAIN_BAR[0], 9 * M2_PITCH + m2_strips[-2][2] + 0.1, M2_Y + DRAIN_BAR[1])
box("Metal2", -9.0, M2_Y + 5.18, m2_right, M2_Y + 5.58)

# fold node x: Metal3 straps through the column and a spine up to TopMetal1 on the right
x_bars = [(y + NMOS_BAR[0], y + NMOS_BAR[1]) for y in (M1_Y, AUX1_Y, AUX2_Y)]
x_bars.append((M2_Y + PMOS_SOURCE_BAR[0], M2_Y + PMOS_SOURCE_BAR[1]))
for middle in (3.0, 9.0, 15.0, 21.0):
    box("Metal3", middle - 0.4, x_bars[0][0], middle + 0.4, x_bars[-1][1])
    for y0, y1 in x_bars:
        cuts("Via2", middle - 0.4, y0, middle + 0.4, y1)
spine = (30.0, x_bars[0][0], COLUMN_RIGHT, x_bars[-1][1])
for layer in ("Metal3", "Metal4", "Metal5"):
    box(layer, *spine)
for y0, y1 in x_bars:
    cuts("Via2", spine[0], y0, spine[2], y1)
for layer in ("Via3", "Via4", "TopVia1"):
    cuts(layer, *spine)
box("TopMetal1", 30.0, -5.5, 37.0, M2_Y)
kit.port(top, "x", "TopMetal1", 31.0, 10.0, 36.0, 14.0)

# trap: Ct on x, Rt below it
place(kit.pcell("cmim", "cap_ct", w="13.6u", l="13.6u"), 36.0, -6.0)
rt = kit.pcell("rppd", "res_rt", w="27u", l="0.5u", b="0")
place(rt, 36.0, -9.0)
t_bar, trap_bar = [(36.0 + x0, -9.0 + y0, 36.0 + x1, -9.0 + y1) for x0, y0, x1, y1 in shapes(rt, "Metal1")]
stack(1, 5, trap_bar[0] + 0.05, trap_bar[1], 49.9, trap_bar[3])
box("Metal5", trap_bar[0] + 0.05, trap_bar[1], 49.9, -6.0)
box("Metal1", t_bar[0], t_bar[1] - 0.5, t_bar[2], t_bar[3])
kit.port(top, "t", "Metal1", 52.0, t_bar[1] - 0.5, 56.0, t_bar[3])

# aux coupling: Cc on x, Rs between Cc and the aux gate
place(kit.pcell("cmim", "cap_cc", w="24u", l="24u"), 36.0, 16.0)
rs = kit.pcell("rppd", "res_rs", w="2u", l="0.7u", b="0")
place(rs, 32.5, 15.5)
rs_bars = [(32.5 + x0, 15.5 + y0, 32.5 + x1, 15.5 + y1) for x0, y0, x1, y1 in shapes(rs, "Metal1")]
box("Metal2", aux_right, AUX1_Y + 5.18, 34.5, AUX1_Y + 5.58)
box("Metal2", 32.5, AUX1_Y + 5.18, 34.5, rs_bars[0][3] + 0.05)
cuts("Via1", rs_bars[0][0], rs_bars[0][1], rs_bars[0][2], rs_bars[0][3])
stack(1, 5, rs_bars[1][0], rs_bars[1][1], rs_bars[1][2], rs_bars[1][3])
box("Metal5", 32.5, 16.2, 36.0, 17.2)

# aux gate: the two buses joined on the left, Raux from vaux
box("Metal3", -5.0, AUX1_Y + 5.18, -4.0, AUX2_Y + 5.58)
for y in (AUX1_Y, AUX2_Y):
    cuts("Via2", -5.0, y + 5.18, -4.0, y + 5.58)
raux = kit.pcell("rhigh", "res_raux", w="0.5u", l="6u", b="0")
place(raux, -7.0, 14.5)
raux_pads = [(-7.0 + x0, 14.5 + y0, -7.0 + x1, 14.5 + y1) for x0, y0, x1, y1 in shapes(raux, "Metal1")]
box("Metal2", -7.1, AUX1_Y + 5.18, -6.4, raux_pads[0][3] + 0.1)
cuts("Via1", *raux_pads[0], margin=0.03)
kit.port(top, "vaux", "Metal2", -7.1, raux_pads[1][1] - 0.05, -6.4, raux_pads[1][3] + 0.5)
cuts("Via1", *raux_pads[1], margin=0.03)

# input: Cin from g, Rb1 from vb1, Cex to s1
place(kit.pcell("cmim", "cap_cin", w="50u", l="50u"), -65.6, -25.0)
kit.port(top, "g", "TopMetal1", -45.0, -5.0, -35.0, 5.0)
stack(2, 6, -14.3, 4.6, -12.5, 6.4)
box("Metal5", -15.3, 4.6, -12.5, 6.4)
box("TopMetal1", -14.3, -6.5, -12.5, 6.4)
box("TopMetal1", -14.3, -6.5, -8.0, -4.0)
place(kit.pcell("cmim", "cap_cex", w="3.5u", l="3.5u"), -11.0, -7.0)
box("Metal5", -9.5, -3.0, -8.0, M1_Y - 0.25)
stack(1, 5, -9.5, M1_Y - 0.65, -8.0, M1_Y - 0.25)
kit.port(top, "s1", "Metal1", -7.5, M1_Y - 0.65, -5.5, M1_Y - 0.25)

rb1 = kit.pcell("rhigh", "res_rb1", w="0.5u", l="8u", b="0")
place(rb1, -11.0, 7.0)
rb1_pads = [(-11.0 + x0, 7.0 + y0, -11.0 + x1, 7.0 + y1) for x0, y0, x1, y1 in shapes(rb1, "Metal1")]
box("Metal2", -11.1, M1_Y + 5.18, -10.4, rb1_pads[0][3] + 0.1)
cuts("Via1", *rb1_pads[0], margin=0.03)
box("Metal2", -11.1, rb1_pads[1][1] - 0.05, -10.4, 26.5)
cuts("Via1", *rb1_pads[1], margin=0.03)
kit.port(top, "vb1", "Metal2", -11.1, 20.0, -10.4, 22.0)
stack(2, 6, -12.0, 26.5, -10.0, 28.5)
box("TopMetal1", -23.0, 26.5, -10.0, 34.0)
place(kit.pcell("cmim", "cap_cb1", w="20u", l="20u"), -40.0, 30.0)

# vss: a Metal3 track down the left side through every tie, Cb1 and Cyb on Metal5
box("Metal3", -3.0, M4_Y - 1.97, -2.0, 32.0)
for y in (M4_Y, M1_Y, AUX1_Y, AUX2_Y):
    stack(1, 3, -3.0, y - 1.97, -2.0, y - 1.03)
stack(3, 5, -3.0, 30.0, -2.0, 32.0)
box("Metal5", -20.0, 30.0, -2.0, 32.0)
kit.port(top, "vss", "Metal3", -3.0, 1.0, -2.0, 3.0)

# vb2 and vdd: Cb2 above the column
box("Metal2", -9.0, M2_Y + 5.18, -8.0, 55.5)
kit.port(top, "vb2", "Metal2", -9.0, 40.0, -8.0, 42.0)
stack(2, 6, -10.0, 53.5, -7.5, 55.5)
box("TopMetal1", -10.0, 53.5, -7.5, 59.5)
place(kit.pcell("cmim", "cap_cb2", w="50u", l="50u"), -45.0, 58.0)
stack(1, 2, -0.85, M2_Y + 6.55, 29.8, M2_Y + 7.45)
stack(2, 5, -0.85, M2_Y + 6.55, 0.5, M2_Y + 7.45)
box("Metal5", -0.85, M2_Y + 6.55, 0.5, 58.0)
kit.port(top, "vdd", "Metal2", 10.0, M2_Y + 6.55, 14.0, M2_Y + 7.45)

# output: y up to Co, rfout on Co's plate
for middle in (6.0, 12.0, 18.0, 24.0):
    box("Metal3", middle - 0.4, M2_Y + DRAIN_BAR[0], middle + 0.4, 36.5)
    stack(3, 4, middle - 0.4, 35.0, middle + 0.4, 36.5)
    cuts("Via4", middle - 0.4, 35.0, middle + 0.4, 36.5)
box("Metal5", 2.0, 35.0, 25.0, 36.5)
cuts("TopVia1", 2.0, 35.0, 25.0, 36.5)
box("TopMetal1", 2.0, 35.0, 25.0, 39.0)
kit.port(top, "y", "Metal3", 5.6, 33.5, 6.4, 34.5)
place(kit.pcell("cmim", "cap_co", w="16u", l="16u"), 6.0, 38.0)
kit.port(top, "rfout", "Metal5", 22.0, 45.0, 26.0, 47.0)

# ybias: the M4 diode below the column with its tie, Cyb below it
place(m4_unit, 0.0, M4_Y)
ptap("tap_m4", -3.2, 62.0, M4_Y - 2.0)
box("Metal1", 0.0, M4_Y - 1.97, m4_right, M4_Y - 0.25)
box("Metal2", 0.0, M4_Y + 0.6, 64.0, M4_Y + 5.58)
stack(2, 6, 62.0, M4_Y + 0.6, 64.0, M4_Y + 5.58)
box("TopMetal1", 58.0, M4_Y - 8.0, 64.0, M4_Y + 5.58)
kit.port(top, "ybias", "Metal2", 10.0, M4_Y + 2.0, 14.0, M4_Y + 4.0)
place(kit.pcell("cmim", "cap_cyb", w="60u", l="60u"), 0.0, M4_Y - 67.0)
box("Metal5", -3.0, M4_Y - 7.0, 0.0, M4_Y - 1.03)
stack(3, 5, -3.0, M4_Y - 1.97, -2.0, M4_Y - 1.03)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
library = gdstk.Library("lna_core")
library.add(top, *top.dependencies(True))
library.write_gds(OUTPUT)
print(f"wrote {OUTPUT}")
