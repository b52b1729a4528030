#!/usr/bin/env python3
"""Kayfold IIP3 bench: the whole circuit calibrates, then two tones at the parked code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kayfold.wholecircuit import BenchError, calibrate, environment, iip3_at  # noqa: E402

# The IM3 slope, which no row judges, needs a second level; it is taken at typical only.
SLOPE_CORNERS = ("tt",)


def main():
    folder, header, netlist, vdd = environment()
    if "SIGNOFF_CORNER" not in os.environ:
        raise BenchError("not run by signoff: SIGNOFF_CORNER unset")
    code = int(calibrate(folder, header, netlist, vdd, parked=True)["code"])
    print(f"code = {code}")
    levels = (-35.0, -30.0) if os.environ["SIGNOFF_CORNER"] in SLOPE_CORNERS else (-30.0,)
    for name, value in iip3_at(folder, header, netlist, vdd, code, levels).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
