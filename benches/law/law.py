#!/usr/bin/env python3
"""Where the model puts the best code at one condition, and the aux current a reference law must hit there."""

import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import run_fit  # noqa: E402
from kayfold import model  # noqa: E402
from kayfold.wholecircuit import BenchError, environment  # noqa: E402


def fine_best(worse, best):
    """The best code between codes, from a parabola through the best one and its neighbours."""
    if best - 1 not in worse or best + 1 not in worse:
        return float(best)
    low, middle, high = worse[best - 1], worse[best], worse[best + 1]
    curvature = low - 2 * middle + high
    if curvature >= 0:
        return float(best)
    return best + 0.5 * (low - high) / curvature


def current_at(codes, position):
    """The aux current at a code between codes, interpolated in ln I."""
    lower = min(max(int(math.floor(position)), min(codes)), max(codes) - 1)
    fraction = position - lower
    low, high = codes[lower]["aux_current_ua"], codes[lower + 1]["aux_current_ua"]
    return math.exp((1 - fraction) * math.log(low) + fraction * math.log(high))


def main():
    started = time.time()
    folder, header, netlist, vdd = environment()
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("not run by signoff: SIGNOFF_TEMP unset")
    celsius = float(os.environ["SIGNOFF_TEMP"])

    fit = run_fit(folder / "fit", header, netlist, vdd, noise=False)
    figures = model.evaluate(fit, celsius)
    codes = figures["codes"]
    worse = {code: row["iip3_dbm"] for code, row in codes.items()}
    best = figures["best_code"]
    fine = fine_best(worse, best)
    state = {row.code: row.state for row in fit}[best]
    i1 = state[model.OP_CURRENTS["m1"]]
    i2 = state[model.OP_CURRENTS["m2"]]
    n_ut = codes[best]["aux_n_ut_mv"] * 1e-3
    target = current_at(codes, fine)

    result = {
        "best_code": best,
        "best_code_fine": fine,
        "iip3_maxima": figures["iip3_maxima"],
        "iip3_best_dbm": worse[best],
        "aux_best_ua": target,
        "i1_ma": i1 * 1e3,
        "i2_ma": i2 * 1e3,
        "aux_over_i2_ppm": target * 1e-6 / i2 * 1e6,
        "aux_n_ut_mv": n_ut * 1e3,
        "aux_over_n_ut3": target / (n_ut * 1e3) ** 3,
        "lsb_ratio": codes[min(best + 1, 31)]["aux_current_ua"] / codes[min(best + 1, 31) - 1]["aux_current_ua"],
        "aux_gate_best_v": codes[best]["aux_gate_v"],
        "vx_v": state["v(x)"],
    }
    for offset in (-2, -1, 1, 2):
        if best + offset in worse:
            result[f"drop{offset:+d}_db"] = worse[best] - worse[best + offset]
    for name, value in result.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name.replace('+', 'plus').replace('-', 'minus')} = {value:.6g}")
    for code, row in sorted(codes.items()):
        print(f"# code {code}: aux {row['aux_current_ua']:.2f} uA, IIP3 {row['iip3_low_dbm']:.2f} / "
              f"{row['iip3_high_dbm']:.2f} dBm, gain {row['gain_db']:.2f} dB")
    print(f"# run time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
