#!/usr/bin/env python3
"""Kayfold IIP3 bench: the whole circuit calibrates, then two tones at the parked code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kayfold.wholecircuit import calibrate, environment, iip3_at  # noqa: E402


def main():
    folder, header, netlist, vdd = environment()
    code = int(calibrate(folder, header, netlist, vdd)["code"])
    print(f"code = {code}")
    for name, value in iip3_at(folder, header, netlist, vdd, code).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
