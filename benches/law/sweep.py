#!/usr/bin/env python3
"""Transistor best-IIP3 code at one condition: a coarse two-tone sweep, then every code near its best."""

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from kayfold import rf  # noqa: E402
from kayfold.wholecircuit import environment, twotone, twotone_figures  # noqa: E402

LEVEL_DBM = -30.0
COARSE_STEP = 3
REACH = 2


def one(job):
    folder, header, netlist, vdd, code = job
    time, signal, _ = twotone(folder / f"code_{code:02d}", header, netlist, vdd, code, LEVEL_DBM)
    return code, twotone_figures(time, signal, LEVEL_DBM)["iip3_dbm"]


def sweep(pool, folder, header, netlist, vdd, codes):
    return dict(pool.map(one, [(folder, header, netlist, vdd, code) for code in codes]))


def main():
    folder, header, netlist, vdd = environment()
    workers = int(os.environ.get("SWEEP_WORKERS", "3"))
    with ProcessPoolExecutor(workers) as pool:
        # SWEEP_STEP=1 runs every code, for the record against the model's curve
        step = int(os.environ.get("SWEEP_STEP", COARSE_STEP))
        iip3 = sweep(pool, folder, header, netlist, vdd, range(0, 32, step))
        coarse_best = max(iip3, key=iip3.get)
        near = [code for code in range(coarse_best - REACH - 1, coarse_best + REACH + 2)
                if 0 <= code <= 31 and code not in iip3]
        iip3 |= sweep(pool, folder, header, netlist, vdd, near)

    # the best code needs both neighbours measured, unless it sits at an end of the window
    best = max(iip3, key=iip3.get)
    for neighbour in (best - 1, best + 1):
        if 0 <= neighbour <= 31 and neighbour not in iip3:
            raise SystemExit(f"error: code {neighbour} beside the best code {best} was not run")
    for code in sorted(iip3):
        print(f"iip3_code{code} = {iip3[code]:.3f}")
    print(f"best_code = {best}")
    print(f"iip3_best_dbm = {iip3[best]:.3f}")
    # maxima along the codes that were run, in order (the coarse grid is not consecutive)
    print(f"maxima = {rf.count_maxima(dict(enumerate(iip3[code] for code in sorted(iip3))))}")


if __name__ == "__main__":
    main()
