"""Small layouts with known LU.b and wide-line spacing answers, drawn into a test's folder."""

import math

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METALS = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)


def write(path, boxes, cell="case"):
    """Write boxes, each (layer, x0, y0, x1, y1) in um, as the single top cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for (layer, datatype), x0, y0, x1, y1 in boxes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


# LU.b

N_PLUS = [(ACTIV, 0, 0, 0.5, 0.5)]


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0, y0, x1, y1)]


def tie_straight(distance):
    """N+ square at the origin and a tie to its right, so its far edge is distance from the tie."""
    return N_PLUS + tie(distance, -1, distance + 1, 1.5)


def tie_diagonal(distance):
    """A tie beyond the upper right corner, so the N+ corner at the origin is distance away."""
    corner = round(distance / math.sqrt(2), 3)
    return N_PLUS + tie(corner, corner, corner + 1, corner + 1), corner * math.sqrt(2)


def guard_ring(inner):
    """A small N+ square at the centre of a tie ring, with its centre inner from the ring."""
    ring = tie(-inner - 2, -inner - 2, inner + 2, -inner)
    ring += tie(-inner - 2, inner, inner + 2, inner + 2)
    ring += tie(-inner - 2, -inner, -inner, inner)
    ring += tie(inner, -inner, inner + 2, inner)
    return [(ACTIV, -0.25, -0.25, 0.25, 0.25)] + ring


def near_and_far(reverse):
    """N+ squares 5 um and 25 um from one tie, drawn in either order and on either side."""
    near = (ACTIV, -5.5, 0, -5, 0.5) if reverse else (ACTIV, 5, 0, 5.5, 0.5)
    far = (ACTIV, 25.5, 0, 26, 0.5) if reverse else (ACTIV, -26, 0, -25.5, 0.5)
    boxes = [near, far] if reverse else [far, near]
    return boxes + tie(-0.5, 0, 0.5, 0.5)


def n_plus_in_nwell():
    """One N+ square 5 um from a tie, and one inside NWell far from every tie."""
    return (N_PLUS + tie(5.5, 0, 6.5, 0.5)
            + [(ACTIV, 100, 0, 100.5, 0.5), (NWELL, 98, -2, 103, 3)])


# wide-line spacing

def beside(layer, width, gap, run, length=None, neighbour=0.2):
    """A line of width and length and a narrow neighbour beside it at gap over run."""
    length = max(length or 0, run + 2)
    return [(layer, 0, 0, width, length),
            (layer, width + gap, 1, width + gap + neighbour, 1 + run)]


def facing(layer, width, gap, length=5):
    """Two lines of the same width facing each other at gap."""
    return [(layer, 0, 0, width, length), (layer, width + gap, 0, 2 * width + gap, length)]


def between(layer, width, gap, length=5):
    """A line with a narrow neighbour at gap on both sides."""
    return [(layer, -gap - 0.2, 0, -gap, length), (layer, 0, 0, width, length),
            (layer, width + gap, 0, width + gap + 0.2, length)]


def wide_in_part(layer, gap):
    """A line 0.5 um wide for 5 um that goes on 0.2 um wide, with a neighbour at gap
    beside the narrow part only."""
    return [(layer, 0, 0, 0.5, 5), (layer, 0, 5, 0.2, 15), (layer, 0.2 + gap, 6, 0.4 + gap, 14)]
