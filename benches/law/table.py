#!/usr/bin/env python3
"""Law-study table from the run folders that `make law` leaves.

For each condition it joins the model's best code and the aux current there
(law bench) with the calibration path's trip point (trip bench), and gives the
law's systematic code error: the code the SAR rounds to, trip point - 0.5 held
inside the window, less the model's best code between codes.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

LAW_FIGURES = ["best_code", "best_code_fine", "iip3_maxima", "iip3_best_dbm", "aux_best_ua",
               "i2_ma", "aux_n_ut_mv", "aux_over_n_ut3", "lsb_ratio"]
DROPS = ["dropminus2_db", "dropminus1_db", "dropplus1_db", "dropplus2_db"]
TOP_CODE = 31


class TableError(Exception):
    pass


def read_figures(log, names):
    """The named figures of one run's log; a missing log or figure, or a non-number, fails."""
    if not log.is_file():
        raise TableError(f"{log} is missing")
    found = {}
    for name, text in re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M):
        try:
            found[name] = float(text)
        except ValueError as error:
            raise TableError(f"{log}: {name} = {text} is not a number") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{log} lacks {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise TableError(f"{log}: {name} is {found[name]}")
    return found


def code_error(trip_point, best_fine):
    """Systematic code error in LSB: where the SAR rounds to, inside the window, less the best code."""
    rounded_from = min(max(trip_point - 0.5, 0.0), float(TOP_CODE))
    return rounded_from - best_fine


def row(law, trip):
    drops = [f"{law[name]:.2f}" if name in law else "edge" for name in DROPS]
    return [
        f"{int(law['best_code'])}", f"{law['best_code_fine']:.2f}", f"{int(law['iip3_maxima'])}",
        f"{law['iip3_best_dbm']:.2f}", *drops, f"{law['aux_best_ua']:.1f}",
        f"{law['aux_best_ua'] / law['i2_ma']:.2f}", f"{law['aux_n_ut_mv']:.1f}",
        f"{1e3 * law['aux_over_n_ut3']:.2f}", f"{100 * (law['lsb_ratio'] - 1):.1f}",
        f"{trip['trip_point']:.2f}", f"{code_error(trip['trip_point'], law['best_code_fine']):+.2f}",
    ]


HEADER = ["Condition", "Best", "Fine", "Maxima", "IIP3 (dBm)", "-2", "-1", "+1", "+2", "Aux (uA)",
          "Aux/I2 (1e-3)", "n Ut (mV)", "Aux/(n Ut)^3 (nA/mV^3)", "LSB (%)", "Trip point", "Error (LSB)"]


def render(rows):
    widths = [max(len(str(line[index])) for line in rows + [HEADER]) for index in range(len(HEADER))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(HEADER, widths)), rule]
    lines += [" ".join(str(text).ljust(width) for text, width in zip(line, widths)) for line in rows]
    lines.append(rule)
    return "\n".join(lines)


def table(config, law_runs, trip_runs):
    corners = [corner["name"] for corner in tomllib.loads(config.read_text())["corner"]]
    rows = []
    for corner in corners:
        law = read_figures(law_runs / corner / "command.log", LAW_FIGURES)
        trip = read_figures(trip_runs / corner / "run.log", ["trip_point"])
        rows.append([corner] + row(law, trip))
    return render(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", type=Path, default=Path("benches/law/law.toml"))
    parser.add_argument("--runs", type=Path, default=Path("build/law/law/spec/law"))
    parser.add_argument("--trip", type=Path, default=Path("build/law/trip/spec/trip"))
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.config, arguments.runs, arguments.trip))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
