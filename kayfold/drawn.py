"""The drawn view of a block: its extraction with the RF fingers regrouped into the drawn PCells.

signoff's extraction writes every finger of an RF device as a device of its own (ng = 1,
rfmode = 1). The kit's RF model gives a device of fewer than three fingers a 40 nm longer
gate-charge length (33.9 nm on the PMOS) and puts its gate resistance once on every instance,
so a lone finger is not the finger of a drawn three- or four-finger PCell. regroup() puts the
schematic's RF instances back (the count and ng that the layout draws), with the extracted
fingers' drain and source areas and perimeters shared among them, and keeps every other
extracted device and capacitor. The result is written at build time (make drawn) and signed
off through signoff's `extracted` key; it is never committed.
"""

import argparse
import sys
from pathlib import Path

from kayfold.netlist import MOS, NetlistError, mos_devices, spice_number, subcircuit, with_body

AREA_KEYS = ("ad", "as", "pd", "ps")


def require_extracted(path, cell):
    """Fail unless every MOS of cell in the netlist at path carries the post-layout model (pre_layout=0).

    The kit's devices default to pre_layout=1, which adds the fringe capacitance that an extraction
    carries instead, so a schematic block has none of them set to 0.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    _, body, _ = subcircuit(path.read_text(), cell, str(path))
    devices = mos_devices(body)
    if not devices:
        raise NetlistError(f"{cell} in {path} has no MOS devices")
    schematic = [words[0] for words in devices if "pre_layout=0" not in words[6:]]
    if schematic:
        raise NetlistError(f"{cell} in {path} is not the extracted layout: {len(schematic)} of {len(devices)} "
                           f"devices lack pre_layout=0, the first {schematic[0]}")
    return len(devices)


def require_drawn(path, cell):
    """require_extracted, and no RF device left as a lone finger (the view that signoff judges)."""
    count = require_extracted(path, cell)
    _, body, _ = subcircuit(Path(path).read_text(), cell, str(path))
    fingers = [words[0] for words in mos_devices(body)
               if _parameters(words).get("rfmode") == "1" and int(_parameters(words).get("ng", "1")) < 2]
    if fingers:
        raise NetlistError(f"{cell} in {path} holds {len(fingers)} RF devices of one finger, the first "
                           f"{fingers[0]}: the extraction's fingers, not the drawn view")
    return count


def _parameters(words):
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words[6:] if "=" in word}


def _si(text, what):
    try:
        return spice_number(text)
    except NetlistError as error:
        raise NetlistError(f"{what}: {error}") from None


def _group(words):
    """An RF device's group: its model, gate, bulk and the unordered pair of drain and source."""
    return words[5].lower(), words[2], words[4], frozenset((words[1], words[3]))


def _schematic_groups(schematic_text, cell):
    _, body, _ = subcircuit(schematic_text, cell, "the schematic")
    groups = {}
    for words in mos_devices(body):
        parameters = _parameters(words)
        if parameters.get("rfmode") != "1":
            continue
        groups.setdefault(_group(words), []).append(words)
    if not groups:
        raise NetlistError(f"the schematic's {cell} has no RF-model devices")
    for key, instances in groups.items():
        shapes = {(p["w"], p["l"], p.get("ng", "1"), tuple(w[1:5]))
                  for p, w in ((_parameters(words), words) for words in instances)}
        if len(shapes) != 1:
            raise NetlistError(f"the schematic's RF instances on gate {key[1]} differ in size or orientation")
    return groups


def regroup(extracted_text, schematic_text, cell):
    """The extracted netlist with each RF group's fingers replaced by the schematic's instances.

    Returns the text and a list of (group's first instance, fingers, instances). The fingers of
    a group must add up to the schematic's width and finger count at its length; their areas
    and perimeters are summed on the schematic's drain and source nets and shared equally.
    """
    groups = _schematic_groups(schematic_text, cell)
    _, body, _ = subcircuit(extracted_text, cell, "the extraction")
    fingers = {key: [] for key in groups}
    kept = []
    for line in body:
        if not MOS.match(line):
            kept.append(line)
            continue
        words = line.split()
        parameters = _parameters(words)
        if parameters.get("rfmode") != "1":
            kept.append(line)
            continue
        key = _group(words)
        if key not in groups:
            raise NetlistError(f"extracted RF device {words[0]} on gate {words[2]} between {words[1]} and "
                               f"{words[3]} matches no RF instance of the schematic")
        fingers[key].append(words)

    added, summary = [], []
    for key, instances in groups.items():
        found = fingers[key]
        first = instances[0]
        drawn = _parameters(first)
        name = first[0]
        if not found:
            raise NetlistError(f"the extraction has no RF fingers for {name} (gate {key[1]})")
        drain, source = first[1], first[3]
        length = _si(drawn["l"], f"{name} l")
        ng = int(drawn.get("ng", "1"))
        want_width = _si(drawn["w"], f"{name} w") * len(instances)
        want_fingers = ng * len(instances)
        totals = dict.fromkeys(AREA_KEYS, 0.0)
        width, count = 0.0, 0
        for words in found:
            parameters = _parameters(words)
            if abs(_si(parameters.get("l", "0"), f"{words[0]} l") - length) > 1e-12:
                raise NetlistError(f"{words[0]} has l={parameters.get('l')}, not the schematic's {drawn['l']}")
            width += _si(parameters.get("w", "0"), f"{words[0]} w")
            count += int(parameters.get("ng", "1"))
            # the finger's own drain side is the schematic's drain if its drain sits on that net
            same = words[1] == drain
            for side, mine in (("d", "d" if same else "s"), ("s", "s" if same else "d")):
                for kind in ("a", "p"):
                    value = parameters.get(kind + mine)
                    if value is None:
                        raise NetlistError(f"{words[0]} has no {kind}{mine}")
                    totals[kind + side] += _si(value, f"{words[0]} {kind}{mine}")
        if abs(width - want_width) > 1e-3 * want_width or count != want_fingers:
            raise NetlistError(f"the extracted fingers of {name}'s group add up to {width * 1e6:.6g} um in "
                               f"{count} fingers, not the schematic's {want_width * 1e6:.6g} um in {want_fingers}")
        share = {key_: value / len(instances) for key_, value in totals.items()}
        for words in instances:
            kept_words = [word for word in words[6:] if word.split("=", 1)[0].lower()
                          not in AREA_KEYS + ("pre_layout",)]
            areas = [f"ad={share['ad']:.6g}", f"pd={share['pd']:.6g}", f"as={share['as']:.6g}", f"ps={share['ps']:.6g}"]
            added.append(" ".join(words[:6] + kept_words + areas + ["pre_layout=0"]))
        summary.append((name, len(found), len(instances)))
    return with_body(extracted_text, cell, kept + added), summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a block's drawn view from signoff's extraction")
    parser.add_argument("extracted", type=Path, help="signoff extract's netlist of the block")
    parser.add_argument("schematic", type=Path, help="the block's schematic")
    parser.add_argument("cell")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        for path in (args.extracted, args.schematic):
            if not path.is_file():
                raise NetlistError(f"no netlist {path}")
        text, summary = regroup(args.extracted.read_text(), args.schematic.read_text(), args.cell)
    except NetlistError as error:
        print(f"drawn: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* {args.cell} as drawn: written by kayfold/drawn.py from {args.extracted}, "
                        f"its RF fingers regrouped as in {args.schematic}\n" + text)
    for name, found, instances in summary:
        print(f"{args.cell}: {found} extracted fingers into {instances} instances like {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
