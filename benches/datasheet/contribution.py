#!/usr/bin/env python3
"""The aux's contribution at the parked code: OIP3 with the aux against its gate at 0 V, at -40 dBm a tone."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from kayfold.wholecircuit import BenchError, calibrate, environment, iip3_at  # noqa: E402

LEVEL_DBM = -40.0

# at -40 dBm the IM3 sits near the simulator's floor, so the step and reltol are tighter than at -30
STEP = 0.5e-12
RELTOL = 1e-6


def main():
    folder, header, netlist, vdd = environment()
    code = int(calibrate(folder, header, netlist, vdd, parked=True)["code"])
    print(f"code = {code}")

    result = iip3_at(folder, header, netlist, vdd, code, levels=(LEVEL_DBM,), step=STEP, reltol=RELTOL)
    result["depth_low_db"] = result["oip3_low_dbm"] - result["aux_off_oip3_low_dbm"]
    result["depth_high_db"] = result["oip3_high_dbm"] - result["aux_off_oip3_high_dbm"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
