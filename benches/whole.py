#!/usr/bin/env python3
"""Kayfold whole-circuit bench: enable, calibrate, park the code and amplify a -40 dBm tone.

The model is then fitted at the same corner and seed, and code_error_lsb is the
distance of the parked code from the model's best-IIP3 code. At a mismatch seed the
rows read only the calibration time and the code, so the run ends once the code is parked.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import FitDeckError, run_fit  # noqa: E402
from kayfold import model  # noqa: E402
from kayfold.ngspice import SimulationError  # noqa: E402
from kayfold.wholecircuit import BenchError, calibrate, environment  # noqa: E402


def main():
    folder, header, netlist, vdd = environment()
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("not run by signoff: SIGNOFF_TEMP unset")
    # the calibration and the model's fit share nothing, so they go side by side, one ngspice each
    with ThreadPoolExecutor(2) as pool:
        calibration = pool.submit(calibrate, folder, header, netlist, vdd, parked=bool(os.environ.get("SIGNOFF_SEED")))
        fitting = pool.submit(run_fit, folder / "fit", header, netlist, vdd, noise=False)
        result, fit = calibration.result(), fitting.result()
    figures = model.evaluate(fit, float(os.environ["SIGNOFF_TEMP"]))
    code = int(result["code"])
    result["model_best_code"] = figures["best_code"]
    result["code_error_lsb"] = abs(code - figures["best_code"])
    result["model_iip3_maxima"] = figures["iip3_maxima"]
    result["model_iip3_parked_dbm"] = figures["codes"][code]["iip3_dbm"]
    result["model_iip3_best_dbm"] = figures["codes"][figures["best_code"]]["iip3_dbm"]
    result["model_network_check_db"] = figures["network_check_db"]

    for name, value in result.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitDeckError, SimulationError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
