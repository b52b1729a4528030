#!/usr/bin/env python3
"""Kayfold whole-circuit bench: enable, calibrate, park the code and amplify a -40 dBm tone."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kayfold.wholecircuit import calibrate, environment  # noqa: E402


def main():
    folder, header, netlist, vdd = environment()
    for name, value in calibrate(folder, header, netlist, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
