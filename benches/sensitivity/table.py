#!/usr/bin/env python3
"""The sensitivity run's table in RST, for the cancellation document."""

import argparse
import datetime
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from kayfold.record import simple_table  # noqa: E402
from benches.sensitivity.sensitivity import FIELDS, MISS_DB, cases, depth_db  # noqa: E402

LOG = Path("build/sensitivity/spec/sensitivity/tt/command.log")
COMMAND = ("signoff sim -j 1 --out build/sensitivity --corner tt --samples 0 "
           "benches/sensitivity/sensitivity.toml sensitivity")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CASE = re.compile(rf"^case (\S+) code=(\d+)((?: \w+={NUMBER})+)$")
SEARCH = re.compile(rf"^search code=(\d+) oip3_low_dbm=({NUMBER}) oip3_high_dbm=({NUMBER}) gain_db=({NUMBER})$")
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})$")


class TableError(RuntimeError):
    pass


@dataclass
class Run:
    commit: str
    held_code: int
    at_end: bool
    depth_min_db: float
    written: datetime.datetime
    results: dict = field(default_factory=dict)
    searched: dict = field(default_factory=dict)
    missing: list = field(default_factory=list)


def change(case):
    if case.kind == "base":
        return "as drawn"
    if case.kind == "added":
        return f"{case.amount * 1e15:g} fF from {case.target} to vss"
    if case.kind == "wires":
        return f"extracted capacitors on {case.target} times {case.amount:g}"
    name = {"ct": "Ct", "cc": "Cc", "rs": "Rs"}[case.target]
    return f"{name} {(case.amount - 1) * 100:+.0f}%"


def _case_figures(line, match):
    pairs = [pair.split("=") for pair in match.group(3).split()]
    if [name for name, _ in pairs] != list(FIELDS):
        raise TableError(f"case line without exactly the fields {', '.join(FIELDS)}: {line}")
    figures = {name: float(value) for name, value in pairs}
    if not all(math.isfinite(value) for value in figures.values()):
        raise TableError(f"case line with a value that is not finite: {line}")
    on = {"oip3_low_dbm": figures["oip3_low_dbm"], "oip3_high_dbm": figures["oip3_high_dbm"]}
    off = {"oip3_low_dbm": figures["off_oip3_low_dbm"], "oip3_high_dbm": figures["off_oip3_high_dbm"]}
    if abs(depth_db(on, off) - figures["depth_db"]) > 2e-4:
        raise TableError(f"case line whose depth is not its OIP3s' difference: {line}")
    return figures


def read_run(log, partial=False):
    """The held code and every case's figures from the bench's log; with partial, cases may be missing."""
    log = Path(log)
    if not log.is_file():
        raise TableError(f"no run log {log}")
    known = {case.name for case in cases()}
    commit, held, at_end, minimum, results, searched = None, None, None, None, {}, {}
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        if line.startswith("error"):
            raise TableError(f"{log}: {line}")
        if line.startswith("# commit "):
            commit = line[len("# commit "):]
        elif line.startswith("case "):
            match = CASE.match(line)
            if not match:
                raise TableError(f"{log}: unread case line: {line}")
            name = match.group(1)
            if name not in known:
                raise TableError(f"{log}: unknown case {name}")
            if name in results:
                raise TableError(f"{log}: case {name} twice")
            results[name] = (int(match.group(2)), _case_figures(line, match))
        elif line.startswith("search "):
            match = SEARCH.match(line)
            if not match:
                raise TableError(f"{log}: unread search line: {line}")
            searched[int(match.group(1))] = min(float(match.group(2)), float(match.group(3)))
        elif FIGURE.match(line):
            name, value = FIGURE.match(line).groups()
            if name == "held_code":
                held = int(float(value))
            elif name == "held_code_at_end":
                at_end = float(value) != 0
            elif name == "depth_min_db":
                minimum = float(value)

    for what, value in (("commit", commit), ("held_code", held), ("held_code_at_end", at_end),
                        ("depth_min_db", minimum)):
        if value is None:
            raise TableError(f"{log}: no {what}")
    if held not in searched:
        raise TableError(f"{log}: no search line at the held code {held}")
    if "base" not in results:
        raise TableError(f"{log}: no base case")
    other = [name for name, (code, _) in results.items() if code != held]
    if other:
        raise TableError(f"{log}: case {other[0]} not at the held code {held}")
    if abs(min(figures["depth_db"] for _, figures in results.values()) - minimum) > 2e-4:
        raise TableError(f"{log}: depth_min_db {minimum} is not the least case depth")
    missing = [case.name for case in cases() if case.name not in results]
    if missing and not partial:
        raise TableError(f"{log}: no line for case {', '.join(missing)}")

    written = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.UTC)
    figures = {name: figures for name, (_, figures) in results.items()}
    return Run(commit, held, at_end, minimum, written, figures, searched, missing)





def rst(run, log):
    rows = []
    for case in cases():
        if case.name not in run.results:
            continue
        figures = run.results[case.name]
        rows.append([case.name, change(case), f"{figures['depth_db']:+.2f}",
                     f"{figures['oip3_low_dbm']:.2f} / {figures['oip3_high_dbm']:.2f}",
                     f"{figures['off_oip3_low_dbm']:.2f} / {figures['off_oip3_high_dbm']:.2f}",
                     f"{figures['gain_db']:.2f} / {figures['off_gain_db']:.2f}"])
    table = simple_table(["Case", "Change", "Depth (dB)", "OIP3 lower / upper (dBm)",
                          "Aux off lower / upper (dBm)", "Gain / aux off (dB)"], rows)
    codes = sorted(run.searched)
    search = ", ".join(f"{run.searched[code]:.2f} dBm at {code}" for code in codes)
    parts = [
        f"The depth at code {run.held_code}, held in every case, from ``{COMMAND}`` "
        f"(``make sensitivity``) on {run.written:%Y-%m-%d} at commit {run.commit}, read from {log}. "
        f"The least depth is {run.depth_min_db:+.2f} dB. The held code is the base case's best by the worse "
        f"sideband's OIP3 ({search}).",
        "",
        table,
        "",
    ]
    missed = [name for name, figures in run.results.items() if figures["depth_db"] < MISS_DB]
    if missed:
        parts.append(f"Below {MISS_DB:g} dB: {', '.join(missed)}.")
    else:
        parts.append(f"No case is below {MISS_DB:g} dB.")
    if run.at_end:
        parts += ["", f"Code {run.held_code} is at an end of the searched codes, so the base case's best "
                  "may lie beyond them."]
    if run.missing:
        parts += ["", f"Not run: {', '.join(run.missing)}."]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", type=Path, nargs="?", default=LOG)
    parser.add_argument("--partial", action="store_true", help="allow cases that were not run")
    arguments = parser.parse_args(argv)
    try:
        print(rst(read_run(arguments.log, arguments.partial), arguments.log), end="")
    except (OSError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
