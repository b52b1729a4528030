#!/usr/bin/env python3
"""Best-IIP3 code by a two-tone sweep over every code, against the code the SAR parks on."""

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from kayfold import rf  # noqa: E402
from kayfold.wholecircuit import calibrate, environment, twotone, twotone_figures  # noqa: E402

LEVEL_DBM = -30.0
CODES = range(32)


def sweep_one(job):
    folder, header, netlist, vdd, code = job
    time, signal, ratio = twotone(folder / f"code_{code:02d}", header, netlist, vdd, code, LEVEL_DBM)
    return code, twotone_figures(time, signal, LEVEL_DBM), ratio


def main():
    folder, header, netlist, vdd = environment()
    parked = calibrate(folder / "whole", header, netlist, vdd)
    workers = int(os.environ.get("STUDY_WORKERS", "2"))
    jobs = [(folder, header, netlist, vdd, code) for code in CODES]
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(sweep_one, jobs))
    iip3 = {code: value["iip3_dbm"] for code, value, _ in results}
    table = {code: value for code, value, _ in results}
    ratio = {code: value for code, _, value in results}
    best = max(iip3, key=iip3.get)

    for code in CODES:
        print(f"iip3_code{code} = {iip3[code]:.3f}")
        for name in ("oip3_dbm", "oip3_low_dbm", "oip3_high_dbm", "gain_db"):
            print(f"{name.removesuffix('_dbm').removesuffix('_db')}_code{code} = {table[code][name]:.3f}")
    print(f"best_code = {best}")
    print(f"iip3_best_dbm = {iip3[best]:.3f}")
    for offset, name in ((-1, "minus1"), (1, "plus1")):
        if best + offset in iip3:
            print(f"iip3_best_{name}_dbm = {iip3[best + offset]:.3f}")
    print(f"i3_ratio_best = {ratio[best]:.4f}")
    print(f"maxima = {rf.count_maxima(iip3)}")
    print(f"parked_code = {parked['code']:.0f}")
    print(f"code_error_lsb = {parked['code'] - best:.0f}")
    print(f"i2_ma = {parked['i2_ma']:.4f}")


if __name__ == "__main__":
    main()
