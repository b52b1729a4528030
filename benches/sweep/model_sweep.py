#!/usr/bin/env python3
"""The model's gain, NF and IIP3 at every code at one condition, on the drawn view."""

import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import FitDeckError, run_fit  # noqa: E402
from law.law import fine_best  # noqa: E402
from kayfold import drawn, model  # noqa: E402
from kayfold.netlist import NetlistError  # noqa: E402
from kayfold.ngspice import SimulationError  # noqa: E402
from kayfold.wholecircuit import BenchError, environment  # noqa: E402

PER_CODE = {
    "iip3_dbm": "iip3_dbm",
    "iip3_low_dbm": "iip3_low_dbm",
    "iip3_high_dbm": "iip3_high_dbm",
    "gain_db": "gain_db",
    "nf_db": "nf_db",
    "aux_ua": "aux_current_ua",
}


def figures_of(evaluated):
    """The printed figures: the best code and its neighbourhood, then every code's row."""
    codes = evaluated["codes"]
    worse = {code: row["iip3_dbm"] for code, row in codes.items()}
    best = evaluated["best_code"]
    result = {
        "best_code": best,
        "best_code_fine": fine_best(worse, best),
        "iip3_best_dbm": worse[best],
        "iip3_maxima": evaluated["iip3_maxima"],
        "network_check_db": evaluated["network_check_db"],
        "gain_best_db": codes[best]["gain_db"],
        "nf_best_db": codes[best]["nf_db"],
    }
    for code, row in sorted(codes.items()):
        for name, key in PER_CODE.items():
            result[f"{name}_code{code}"] = row[key]
    return result


def main():
    started = time.time()
    folder, header, netlist, vdd = environment()
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("not run by signoff: SIGNOFF_TEMP unset")

    # refuse a --schematic run, whose fit would look just as plausible
    drawn.require_drawn(folder / "cells.spice", "lna_core")

    fit = run_fit(folder / "fit", header, netlist, vdd, noise=True)
    result = figures_of(model.evaluate(fit, float(os.environ["SIGNOFF_TEMP"])))

    for name, value in result.items():
        if value is None or not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    print(f"# run time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitDeckError, SimulationError, NetlistError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
