#!/usr/bin/env python3
"""Decomposition tables from the run folders that `make decompose` leaves."""

import datetime
import sys
from pathlib import Path

RUNS = Path("build/signoff/decompose.sim.decompose/spec/decompose")
CORNERS = ["tt", "tt_wcs", "tt_bcs", "ss_cold"]


def main():
    found = [corner for corner in CORNERS if (RUNS / corner / "table.txt").is_file()]
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise SystemExit(f"no decomposition table at {', '.join(missing)} under {RUNS}")
    for corner in found:
        table = RUNS / corner / "table.txt"
        stamp = datetime.datetime.fromtimestamp(table.stat().st_mtime, datetime.timezone.utc)
        print(f"make decompose, {stamp:%Y-%m-%d %H:%M} UTC")
        print(table.read_text())


if __name__ == "__main__":
    sys.exit(main())
