#!/usr/bin/env python3
"""Tracking-study table from the run folders that `make study` leaves."""

import re
import sys
from pathlib import Path

RUNS = Path("build/signoff/study.sim.study/spec/study")
CORNERS = ["tt_cold", "tt_27", "tt_hot", "ss_27", "ff_27"]
COLUMNS = [
    ("best_code", "Best code"),
    ("iip3_best_dbm", "IIP3 at best (dBm)"),
    ("iip3_best_minus1_dbm", "at best - 1"),
    ("iip3_best_plus1_dbm", "at best + 1"),
    ("i3_ratio_best", "I3/I2 at best"),
    ("maxima", "Maxima"),
    ("parked_code", "Parked code"),
    ("code_error_lsb", "Parked - best"),
    ("i2_ma", "I2 (mA)"),
]


def figures(corner):
    log = RUNS / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"no study run at {corner}: {log} is missing")
    found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    # a best code at either end of the window has no neighbour on that side
    optional = ("iip3_best_minus1_dbm", "iip3_best_plus1_dbm")
    missing = [name for name, _ in COLUMNS if name not in found and name not in optional]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing)}")
    return found


def main():
    rows = [[corner] + [figures(corner).get(name, "none") for name, _ in COLUMNS] for corner in CORNERS]
    header = ["Condition"] + [title for _, title in COLUMNS]
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    lines += [" ".join(str(text).ljust(width) for text, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
