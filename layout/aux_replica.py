"""Layout of aux_replica: python3 layout/aux_replica.py writes build/gds/aux_replica.gds."""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "aux_replica.gds")

UNITS = 48
UNIT_PITCH = 1.8
VIA = 0.19
LINE = 0.36

top = gdstk.Cell("aux_replica")
cells = {}


def rect(layer, x0, y0, x1, y1):
    kit.rect(top, layer, x0, y0, x1, y1)


def place(name, cell_name, x, y, **params):
    """Place one PCell with its origin at (x, y); return its strip centres and gate fingers."""
    cell = kit.pcell(name, cell_name, **params)
    cells[cell.name] = cell
    top.add(gdstk.Reference(cell, (x, y)))
    strips, fingers = set(), set()
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == kit.LAYER["Metal1"]:
            strips.add(round(x + (x0 + x1) / 2, 3))
        if (polygon.layer, polygon.datatype) == kit.LAYER["GatPoly"]:
            fingers.add((round(x + x0, 3), round(x + x1, 3)))
    return sorted(strips), sorted(fingers)


def metal(level):
    return "Metal%d" % level if level <= 5 else "TopMetal1"


def via(x, y, lower, upper, pad=0.4):
    """A via stack from Metal<lower> to Metal<upper>, with a pad on every level."""
    names = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}
    for level in range(lower, upper + 1):
        half = pad / 2 if level > 1 else 0.145
        rect(metal(level), x - half, y - pad / 2, x + half, y + pad / 2)
    for level in range(lower, upper):
        rect(names[level], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def cuts(layer, xs, ys):
    for x in xs:
        for y in ys:
            rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def hline(layer, y, x0, x1, width=LINE):
    rect(layer, x0, y - width / 2, x1, y + width / 2)


def vline(layer, x, y0, y1, width=LINE):
    rect(layer, x - width / 2, y0, x + width / 2, y1)


def gate_bar(fingers, y_edge, side, contacts=None):
    """Poly bar joining every finger beyond the active edge, contacted onto a Metal1 bar."""
    if contacts is None:
        contacts = [(a + b) / 2 for a, b in fingers]
    x0, x1 = min(fingers[0][0], contacts[0] - 0.15), max(fingers[-1][1], contacts[-1] + 0.15)
    if side < 0:
        poly = (y_edge - 0.52, y_edge - 0.18)
    else:
        poly = (y_edge + 0.18, y_edge + 0.52)
    rect("GatPoly", x0, poly[0], x1, poly[1])
    middle = (poly[0] + poly[1]) / 2
    for x in contacts:
        rect("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    rect("Metal1", min(contacts) - 0.13, middle - 0.13, max(contacts) + 0.13, middle + 0.13)
    return middle


def strap(strips, y, x_from=None, x_to=None):
    """Via1 on each strip at height y, joined by a Metal2 line."""
    for x in strips:
        via(x, y, 1, 2)
    hline("Metal2", y, min(strips + [x_from or strips[0]]) - 0.2, max(strips + [x_to or strips[-1]]) + 0.2)


def extend(strips, y0, y1, width=0.16):
    for x in strips:
        rect("Metal1", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


# replica row, 48 units between two dummies
# Every unit keeps the aux's cell and orientation and has its own contacted gate.
vdac_y, nrd_y, rail_a = -0.385, 2.5, (5.55, 6.15)
row_end = (UNITS + 1) * UNIT_PITCH
for index in range(UNITS + 2):
    x = index * UNIT_PITCH
    strips, fingers = place("nmos", "aux_unit", x, 0, w="10u", l="0.13u", ng="2")
    source_left, drain, source_right = strips
    rect("GatPoly", fingers[0][0], -0.52, fingers[-1][1], -0.18)
    rect("Cont", drain - 0.08, -0.43, drain + 0.08, -0.27)
    extend([source_left, source_right], 5.0, rail_a[0] + 0.1)
    if 0 < index <= UNITS:
        rect("Metal1", drain - 0.2, -0.55, drain + 0.2, -0.22)
        rect("Via1", drain - VIA / 2, vdac_y - VIA / 2, drain + VIA / 2, vdac_y + VIA / 2)
        via(drain, nrd_y, 1, 2)
    else:
        # dummy: gate, drain and source all on vss, so that LVS drops it
        outer = -0.45 if index == 0 else row_end + 1.32 + 0.45
        rect("Metal1", min(outer - 0.15, drain - 0.2), -0.55, max(outer + 0.15, drain + 0.2), -0.22)
        vline("Metal1", outer, -0.55, rail_a[1], width=0.3)
        extend([drain], 5.0, rail_a[0] + 0.1)
hline("Metal2", vdac_y, -2.0, UNITS * UNIT_PITCH + 1.0)
kit.port(top, "vdac", "Metal2", -2.0, vdac_y - LINE / 2, -1.0, vdac_y + LINE / 2)

# row taps
place("ptap1", "tap_row_a", -1.5, 5.6, w="93u", l="0.5u")
rect("Metal1", -1.5, rail_a[0], 92.4, rail_a[1])
# The 48 sources return about 120 uA along this rail, so Metal2 and Metal3 double it.
rail_vias = [-1.2 + step * 1.0 for step in range(93)]
cuts("Via1", rail_vias, [sum(rail_a) / 2])
cuts("Via2", rail_vias, [sum(rail_a) / 2])
rect("Metal2", -1.5, rail_a[0], 92.4, rail_a[1])
rect("Metal3", -1.5, rail_a[0], 92.4, rail_a[1])
kit.port(top, "vss", "Metal1", 40.0, rail_a[0], 41.0, rail_a[1])

# drain switch and enable inverter, in one well tied to vdd
switch_x = 93.0
strips, fingers = place("pmos", "drain_switch", switch_x, 0, w="80u", l="0.13u", ng="16")
rep_off_y = gate_bar(fingers, 0, -1)
strap(strips[0::2], nrd_y, x_from=UNIT_PITCH)
strap(strips[1::2], 4.0, x_from=94.0)
rect("NWell", switch_x - 0.31, -0.31, 104.5, 7.04)
place("ntap1", "switch_tap", switch_x, 5.8, w="11u", l="1u")

strips, fingers = place("pmos", "inverter_p", 103.0, 0.5, w="1u", l="0.13u", ng="1")
off_p_drain, off_p_source = strips
rect("GatPoly", fingers[0][0] - 0.085, 1.68, fingers[0][0] + 0.215, 2.02)
rect("Cont", fingers[0][0] - 0.015, 1.77, fingers[0][0] + 0.145, 1.93)
extend([off_p_drain], 0.5, rep_off_y - 0.13)
via(off_p_source, 1.0, 1, 2)
vline("Metal2", off_p_source, 0.8, 6.5, width=0.29)
via(off_p_source, 6.3, 1, 2)

strips, fingers = place("nmos", "inverter_n", 106.5, 0.5, w="0.5u", l="0.13u", ng="1")
off_n_drain, off_n_source = strips
rect("GatPoly", fingers[0][0], 1.18, fingers[0][1], 2.02)
rect("GatPoly", fingers[0][0] - 0.085, 1.68, fingers[0][0] + 0.215, 2.02)
rect("Cont", fingers[0][0] - 0.015, 1.77, fingers[0][0] + 0.145, 1.93)
extend([off_n_drain], 0.5, rep_off_y - 0.13)
rect("Metal1", 103.2, 1.72, 107.05, 1.98)
rect("Metal1", switch_x + 0.3, rep_off_y - 0.13, off_n_drain + 0.08, rep_off_y + 0.13)
place("ptap1", "inverter_tap", 108.0, 0.4, w="0.78u", l="0.78u")
rect("Metal1", off_n_source - 0.08, 0.55, 108.64, 0.95)
rect("Metal1", 108.14, -1.3, 108.64, 1.09)
rect("Metal1", 91.9, -1.3, 108.64, -0.9)
rect("Metal1", 91.9, -1.3, 92.4, 15.85)

# mirror, diode halves at both ends around the output halves
# Each 40u/4u device is drawn as two ng=4 halves in parallel; LVS merges them back.
mirror_y = 9.5
ndiode_y, nsink_s_y, nsink_y = 10.7, 12.0, 13.3
pitch = 19.32
for slot, role in enumerate(["diode", "out", "out", "diode"]):
    strips, fingers = place("nmos", "mirror_half", slot * pitch, mirror_y, w="20u", l="4u", ng="4")
    sources, drains = strips[0::2], strips[1::2]
    ithr_bar = gate_bar(fingers, mirror_y, -1, contacts=[c for a, b in fingers for c in (a + 1, (a + b) / 2, b - 1)])
    if role == "diode":
        extend(drains, mirror_y, ithr_bar)
        for x in sources:
            via(x, ndiode_y, 1, 2)
    else:
        for x in sources:
            via(x, nsink_s_y, 1, 2)
        for x in drains:
            via(x, nsink_y, 1, 2)
rect("Metal1", -0.3, ithr_bar - 0.13, 3 * pitch + 17.5, ithr_bar + 0.13)
kit.port(top, "ithr", "Metal1", -0.3, ithr_bar - 0.13, 0.3, ithr_bar + 0.13)

# mirror source switches and the cascode, gates on one rep_en bar above them
switch_y = 11.5
strips, fingers = place("nmos", "mirror_switch", 77.8, switch_y, w="8u", l="0.13u", ng="4")
extend(strips[0::2], switch_y, 9.2)
extend(strips[1::2], switch_y, ndiode_y - 0.15)
for x in strips[1::2]:
    via(x, ndiode_y, 1, 2)
hline("Metal2", ndiode_y, -0.2, strips[-2] + 0.2)
rep_en_y = gate_bar(fingers, switch_y + 2.0, 1)

strips, fingers = place("nmos", "mirror_switch", 81.3, switch_y, w="8u", l="0.13u", ng="4")
extend(strips[0::2], switch_y, 9.2)
for x in strips[1::2]:
    via(x, nsink_s_y, 1, 2)
hline("Metal2", nsink_s_y, pitch - 0.2, strips[-2] + 0.2)
gate_bar(fingers, switch_y + 2.0, 1)

strips, fingers = place("nmos", "cascode", 84.8, switch_y, w="16u", l="0.13u", ng="8")
for x in strips[0::2]:
    via(x, nsink_y, 1, 2)
hline("Metal2", nsink_y, pitch - 0.2, strips[-1] + 0.2)
strap(strips[1::2], nsink_s_y, x_to=89.6)
gate_bar(fingers, switch_y + 2.0, 1)
rect("Metal1", 78.0, rep_en_y - 0.13, 90.7, rep_en_y + 0.13)

place("ptap1", "tap_switches", 77.7, 9.0, w="14.5u", l="0.5u")
rect("Metal1", 77.6, 8.95, 92.4, 9.55)

# taps above the mirror, joined to the row's rail at the left end
place("ptap1", "tap_row_b", -1.5, 15.3, w="93u", l="0.5u")
rect("Metal1", -1.5, 15.25, 92.4, 15.85)
rect("Metal1", -1.5, rail_a[0], -1.0, 15.85)

# rep_en to the inverter
via(90.5, rep_en_y, 1, 3)
vline("Metal3", 90.5, rep_en_y, 16.3)
via(90.5, 16.3, 2, 3)
hline("Metal2", 16.3, 90.3, 105.2)
via(105.0, 16.3, 2, 3)
vline("Metal3", 105.0, 1.85, 16.3)
via(105.0, 1.85, 1, 3)
kit.port(top, "rep_en", "Metal2", 97.0, 16.12, 98.0, 16.48)

# resistors, R_rep halves outside the two R_ref halves
# The order rhigh, rsil, rsil, rhigh puts both resistors on one centroid, so a gradient in x or y
# shifts R_ref and R_rep alike.
rsil_y = 10.0
rhigh_y = rsil_y + 34.8 / 2 - 3.36 / 2
rhigh_x = (95.0, 113.4)
rsil_x = (106.4, 110.0)
for x in rhigh_x:
    place("rhigh", "r_rep_half", x, rhigh_y, w="10u", l="3.36u")
for x in rsil_x:
    place("rsil", "r_ref_half", x, rsil_y, w="2u", l="34.8u")
vrep_line, vdd_line = rhigh_y - 0.28, rhigh_y + 3.64
for x in rhigh_x:
    rect("Metal1", x + 0.02, vrep_line - 0.57, x + 9.98, vrep_line + 0.13)
    rect("Metal1", x + 0.02, vdd_line - 0.13, x + 9.98, vdd_line + 0.59)
    columns = [x + 0.6 + step * 0.8 for step in range(12)]
    cuts("Via1", columns, [vrep_line, vrep_line - 0.42, vdd_line, vdd_line + 0.42])
# Every ohm in series with R_ref (250 ohm) or R_rep (240 ohm) moves the trip by about 0.05 LSB,
# so the resistor wiring is wide, every terminal has a via array, and vrep, vthr and vdd are
# labelled at the resistors.
hline("Metal2", vrep_line, 93.8, rhigh_x[1] + 10.0, width=1.5)
hline("Metal2", vdd_line, 95.0, rhigh_x[1] + 10.0, width=1.5)
kit.port(top, "vdd", "Metal2", 106.9, vdd_line - 0.75, 107.9, vdd_line + 0.75)
kit.port(top, "vrep", "Metal2", 108.7, vrep_line - 0.75, 109.7, vrep_line + 0.75)

# R_ref terminals, pads reaching beyond the poly heads
rsil_bottom, rsil_top = rsil_y - 0.2, rsil_y + 35.0
bottom_rows, top_rows = [rsil_bottom, rsil_bottom - 0.42], [rsil_top + 0.42 * row for row in range(3)]
for x in rsil_x:
    columns = [x + 0.35 + 0.42 * step for step in range(4)]
    cuts("Via1", columns, bottom_rows + top_rows)
    cuts("Via2", columns, top_rows)
    for layer in ("Metal1", "Metal2", "Metal3"):
        rect(layer, x + 0.02, rsil_top - 0.13, x + 1.98, rsil_top + 1.05)

# nref, between the two R_ref halves
for layer in ("Metal1", "Metal2"):
    rect(layer, rsil_x[0] + 0.02, rsil_y - 1.0, rsil_x[1] + 1.98, rsil_y - 0.07)

# vdd from the well tap and from R_ref's top
via(102.5, 6.3, 1, 3)
vline("Metal3", 102.5, 6.3, vdd_line)
via(102.5, vdd_line, 2, 3)
strap_columns = [rsil_x[0] + 0.35 + 0.42 * step for step in range(4)]
for layer in ("Via2", "Via3"):
    cuts(layer, strap_columns, [vdd_line - 0.42, vdd_line, vdd_line + 0.42])
cuts("Via3", strap_columns, top_rows)
for layer in ("Metal3", "Metal4"):
    rect(layer, rsil_x[0] + 0.02, vdd_line - 0.7, rsil_x[0] + 1.98, rsil_top + 1.05)

# vrep from the switch to R_rep and its filter
via(94.0, 4.0, 2, 3)
vline("Metal3", 94.0, 4.0, 35.0)
via(94.0, vrep_line, 2, 3)

# vthr from R_ref to the cascode and its filter
vline("Metal3", 111.6, 8.0, rsil_top)
via(111.6, 8.0, 2, 3)
hline("Metal2", 8.0, 89.4, 111.8)
via(89.6, 8.0, 2, 3)
vline("Metal3", 89.6, 8.0, 16.3)
via(89.6, nsink_s_y, 2, 3)
kit.port(top, "vthr", "Metal2", rsil_x[1] + 0.5, rsil_top - 0.1, rsil_x[1] + 1.5, rsil_top + 0.9)

# filter caps above the mirror, bottom plates on vdd, top plates brought out on TopMetal1
cap_y = 18.0
for x in (61.0, 78.0):
    place("cmim", "filter_cap", x, cap_y, w="14u", l="14u")
rect("Metal5", 75.5, 24.0, 77.5, 27.0)
rect("Metal5", 92.5, 27.0, 102.9, 28.0)
via(102.5, 27.5, 3, 5)

# vrep runs above both caps on TopMetal1
via(94.0, 34.8, 3, 5)
rect("Metal5", 93.3, 34.3, 95.0, 35.3)
rect("TopVia1", 93.99, 34.59, 94.41, 35.01)
rect("TopMetal1", 61.07, 33.8, 95.0, 35.8)
rect("TopMetal1", 61.07, 31.0, 63.07, 35.8)

via(89.6, 16.1, 3, 5)
rect("Metal5", 88.8, 15.5, 90.4, 16.7)
rect("TopVia1", 89.39, 15.89, 89.81, 16.31)
rect("TopMetal1", 88.6, 15.4, 90.6, 18.5)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
library = gdstk.Library("aux_replica")
library.add(top, *cells.values())
library.write_gds(OUTPUT)
print(f"wrote {OUTPUT}")
