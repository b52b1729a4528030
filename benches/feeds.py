#!/usr/bin/env python3
"""S-parameters and noise of the extracted core with one RF-model gate resistance per drawn feed."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kayfold import drawn, feeds, netlist  # noqa: E402
from kayfold.ngspice import SimulationError, run  # noqa: E402
from kayfold.rf import MeasureError, code_figures  # noqa: E402
from kayfold.wholecircuit import BenchError, environment  # noqa: E402

ANALOG_INCLUDE = ".include $ROOT/circuits/kayfold_analog.spice"
CODES = [0, 16, 31]


def deck(template, header, netlist):
    text = template.read_text()
    if text.count(ANALOG_INCLUDE) != 1:
        raise BenchError(f"{template.name} has no single line '{ANALOG_INCLUDE}'")
    title, rest = text.split("\n", 1)
    includes = f".include {header}\n.include {netlist}\n.include {ROOT / 'circuits' / 'kayfold_analog.spice'}"
    return title + "\n" + rest.replace(ANALOG_INCLUDE, includes)


def main():
    folder, header, netlist, _ = environment()
    drawn.require_extracted(netlist, "lna_core")
    fingers = feeds.drawn_fingers((ROOT / "circuits" / "lna_core.spice").read_text(), "lna_core")
    text, added = feeds.restore_feeds(Path(netlist).read_text(), "lna_core", fingers)
    restored = folder / "cells_feeds.spice"
    restored.write_text(text)

    print(f"feeds_added = {added}")
    for kind in ("sparam", "noise"):
        run(deck(ROOT / "benches" / f"{kind}.sp", header, restored), folder / kind)
        for name, value in code_figures(folder / kind, CODES, kind).items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, MeasureError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
