"""Latch-up rule LU.b and the wide-line spacing rules, measured on a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

LU_B_UM = 20.0

METALS = [(10, 0), (30, 0), (50, 0), (67, 0)]

# figure, kit rule, layers, line wider than, run longer than, space at least (um)
SPACING_RULES = [
    ("m1_wide", "M1.e", [(8, 0)], 0.3, 1.0, 0.22),
    ("mx_wide", "Mn.e", METALS, 0.39, 1.0, 0.24),
    ("mx_wide10", "Mn.f", METALS, 10.0, 10.0, 0.6),
    ("tm2_wide", "TM2.bR", [(134, 0)], 5.0, 50.0, 5.0),
]

TOTALS = ["lu_b"] + [rule[0] for rule in SPACING_RULES]


class RuleError(ValueError):
    pass


# reading

def read_top(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from error
    if header != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}") from error

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: needs exactly one top cell, found {names}")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.b

def reach(ties, radius):
    """Every point within radius (dbu) of a tie."""
    if radius <= 0:
        return ties.dup()
    # enough points to keep the circle within 0.5 dbu of round
    count = 8 * math.ceil(math.pi / math.acos(1 - 0.5 / radius) / 8)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                  round(radius * math.sin(2 * math.pi * k / count)))
                         for k in range(count)])

    # Sum over convex pieces because KLayout is very slow on a tie with a hole
    # (a guard ring), and keep it from merging the pieces back first.
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    return pieces.minkowski_sum(circle).merged()


def latchup(layout, top):
    """Return (N+ areas, areas with a part beyond LU_B_UM of a tie, worst distance in um)."""
    def layer(number, datatype):
        return flat_region(layout, top, (number, datatype))

    # The derivations follow the kit deck (ihp-sg13g2.drc and 7_2_latchup.drc):
    # nactiv = Activ not (pSD or nSD block), pactiv = Activ and pSD,
    # pwell = chip not PWell block not NWell not the 1 nm digisub edge,
    # nact_fet = nactiv and pwell (the N+ areas), ptap = pactiv and pwell (the ties).
    activ, psd = layer(1, 0), layer(14, 0)
    digisub = layer(60, 0)
    not_pwell = layer(31, 0) + layer(46, 21) + (digisub - digisub.sized(-1))
    n_plus = (activ - psd - layer(7, 21) - not_pwell).merged()
    ties = ((activ & psd) - not_pwell).merged()

    areas = n_plus.count()
    if areas == 0:
        return 0, 0, 0.0
    if ties.is_empty():
        return areas, areas, math.inf

    # The kit only flags an area that lies wholly beyond its octagonal 20 um reach.
    # We flag an area if any part of it lies beyond a round 20 um reach.
    limit = round(LU_B_UM / layout.dbu)
    beyond = n_plus - reach(ties, limit)
    failing = n_plus.interacting(beyond).count()

    # worst distance by bisection on the reach, to 1 dbu
    if beyond.is_empty():
        low, high = 0, limit
    else:
        box = (n_plus + ties).bbox()
        low, high = limit, math.ceil(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return areas, failing, high * layout.dbu


# wide-line spacing

def wide_spacing(metal, dbu, width, run, space):
    """Count the gaps narrower than space beside a line wider than width over a run longer than run."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Check transparently because each wide edge lies on a metal edge, which would
    # otherwise shield it, and two wide lines facing each other would go unflagged.
    # A gap is then reported from both sides, so merge the markers to count it once.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    return pairs.polygons().merged(True, 0).count()


# figures

def measure(path):
    layout, top = read_top(path)
    cell = top.name
    areas, failing, worst = latchup(layout, top)
    figures = {f"{cell}_lu_b": failing, f"{cell}_lu_b_worst_um": worst}
    for name, _, layers, width, run, space in SPACING_RULES:
        figures[f"{cell}_{name}"] = sum(
            wide_spacing(flat_region(layout, top, layer), layout.dbu, width, run, space)
            for layer in layers)
    figures[f"{cell}_n_plus_areas"] = areas
    return cell, figures


def measure_all(paths):
    figures, cells = {}, {}
    for path in paths:
        cell, own = measure(path)
        if cell in cells:
            raise RuleError(f"{path}: top cell {cell} is also the top cell of {cells[cell]}")
        cells[cell] = path
        figures.update(own)
    for name in TOTALS:
        figures[name] = sum(figures[f"{cell}_{name}"] for cell in cells)
    return figures


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}" if math.isfinite(value) else "inf"


def main(argv=None):
    kit_rules = ", ".join(["LU.b"] + [rule[1] for rule in SPACING_RULES])
    parser = argparse.ArgumentParser(prog="python3 -m kayfold.rules",
                                     description=f"Counts of {kit_rules} on GDS files")
    parser.add_argument("files", nargs="+", help="GDS files, each with a single top cell")
    args = parser.parse_args(argv)
    try:
        figures = measure_all(args.files)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
