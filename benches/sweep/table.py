#!/usr/bin/env python3
"""Writes doc/model_sweep.rst from the run folders that `make sweep` leaves."""

import argparse
import datetime
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kayfold import drawn  # noqa: E402
from kayfold.record import simple_table, source_commit  # noqa: E402
from kayfold.netlist import NetlistError  # noqa: E402
from law.table import TableError, code_error, read_figures  # noqa: E402

CONFIG = Path("benches/sweep/sweep.toml")
MODEL_OUT = Path("build/sweep/model")
TRIP_OUT = Path("build/sweep/trip")
RECORD = Path("doc/model_sweep.rst")
COMMANDS = [
    "signoff sim -j 3 --out build/sweep/model benches/sweep/sweep.toml model",
    "signoff sim -j 3 --out build/sweep/trip benches/sweep/sweep.toml trip",
    "python3 benches/sweep/table.py",
]

LOCKED = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DRAWN = ["lna_core", "aux_replica"]
CODES = range(32)
TOP_CODE = 31
SUMMARY = ["best_code", "best_code_fine", "iip3_best_dbm", "iip3_maxima", "network_check_db",
           "gain_best_db", "nf_best_db"]
PER_CODE = ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db", "nf_db", "aux_ua"]
TRIP = ["trip_code", "trip_point"]


@dataclass
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    model: dict | None = None
    trip: dict | None = None
    errors: list = field(default_factory=list)


def conditions_of(config):
    """The conditions of the sweep's configuration, in its order."""
    try:
        corners = tomllib.loads(Path(config).read_text())["corner"]
        return [Condition(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]))
                for corner in corners]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: no corners read ({error})") from error


def first_error(log):
    """The first line of a log that names an error, or None."""
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        if re.search(r"\berror\b", line, re.I):
            return line.strip()
    return None


def read_run(folder, log_name, names):
    """The named figures of one condition's run folder, which must hold the drawn blocks."""
    if not folder.is_dir():
        raise TableError(f"no run folder {folder}")
    log = folder / log_name
    try:
        figures = read_figures(log, names)
    except TableError as error:
        raise TableError(first_error(log) or str(error)) from error
    for cell in DRAWN:
        try:
            (drawn.require_drawn if cell == "lna_core" else drawn.require_extracted)(folder / "cells.spice", cell)
        except NetlistError as error:
            raise TableError(str(error)) from error
    return figures


def read_model(folder):
    names = SUMMARY + [f"{name}_code{code}" for code in CODES for name in PER_CODE]
    figures = read_run(folder, "command.log", names)
    best = figures["best_code"]
    if best != int(best) or int(best) not in CODES:
        raise TableError(f"{folder}: best_code {best} is not a code")
    return figures


def parked_code(trip_point):
    """The code the SAR parks on: the last code whose replica voltage is above the reference's."""
    return int(min(max(math.floor(trip_point), 0), TOP_CODE))


def read_trip(folder):
    figures = read_run(folder, "run.log", TRIP)
    parked = parked_code(figures["trip_point"])
    if parked != figures["trip_code"]:
        raise TableError(f"{folder}: trip_code {figures['trip_code']:g} does not match "
                         f"trip_point {figures['trip_point']:g}")
    return figures


def read_conditions(config, model_runs, trip_runs):
    conditions = conditions_of(config)
    for condition in conditions:
        for kind, runs, reader in (("model", model_runs, read_model), ("trip", trip_runs, read_trip)):
            try:
                setattr(condition, kind, reader(Path(runs) / condition.name))
            except TableError as error:
                condition.errors.append(f"{kind}: {error}")
    return conditions


# tables

CALIBRATION_HEADER = ["Best code", "Fine", "IIP3 (dBm)", "Maxima", "Trip point", "Parked", "Parked - best",
                      "Code error (LSB)", "IIP3 parked (dBm)"]


def calibration_cells(condition):
    model, trip = condition.model, condition.trip
    if model is None:
        cells = ["failed"] * 4
    else:
        cells = [f"{int(model['best_code'])}", f"{model['best_code_fine']:.2f}", f"{model['iip3_best_dbm']:.2f}",
                 f"{int(model['iip3_maxima'])}"]
    if trip is None:
        return cells + ["failed"] * 5
    parked = parked_code(trip["trip_point"])
    cells += [f"{trip['trip_point']:.2f}", f"{parked}"]
    if model is None:
        return cells + ["failed"] * 3
    return cells + [f"{parked - int(model['best_code']):+d}",
                    f"{code_error(trip['trip_point'], model['best_code_fine']):+.2f}",
                    f"{model[f'iip3_dbm_code{parked}']:.2f}"]


def locked_table(conditions):
    rows = [[condition.name, condition.process, f"{condition.vdd:g}", f"{condition.temp:g}"]
            + calibration_cells(condition) for condition in conditions if condition.name in LOCKED]
    return simple_table(["Corner", "Process", "Supply (V)", "Temp (C)"] + CALIBRATION_HEADER, rows)


def temperature_table(conditions):
    sweep = [condition for condition in conditions
             if condition.process == "tt" and math.isclose(condition.vdd, 1.2)]
    rows = [[condition.name, f"{condition.temp:g}"] + calibration_cells(condition)
            for condition in sorted(sweep, key=lambda condition: condition.temp)]
    return simple_table(["Condition", "Temp (C)"] + CALIBRATION_HEADER, rows)


def code_table(model):
    rows = []
    for code in CODES:
        value = {name: model[f"{name}_code{code}"] for name in PER_CODE}
        rows.append([f"{code}", f"{value['aux_ua']:.2f}", f"{value['iip3_dbm']:.2f}", f"{value['iip3_low_dbm']:.2f}",
                     f"{value['iip3_high_dbm']:.2f}", f"{value['gain_db']:.2f}", f"{value['nf_db']:.2f}"])
    return simple_table(["Code", "Aux (uA)", "IIP3 (dBm)", "Lower (dBm)", "Upper (dBm)", "Gain (dB)", "NF (dB)"],
                        rows)





def run_dates(model_runs, trip_runs, conditions):
    """The UTC span over which the runs' logs were written."""
    logs = [Path(model_runs) / condition.name / "command.log" for condition in conditions]
    logs += [Path(trip_runs) / condition.name / "run.log" for condition in conditions]
    times = [log.stat().st_mtime for log in logs if log.is_file()]
    if not times:
        raise TableError(f"no run logs under {model_runs} or {trip_runs}")
    first, last = (datetime.datetime.fromtimestamp(time, datetime.UTC) for time in (min(times), max(times)))
    if first.date() == last.date():
        return f"on {first:%Y-%m-%d} between {first:%H:%M} and {last:%H:%M} UTC"
    return f"between {first:%Y-%m-%d %H:%M} and {last:%Y-%m-%d %H:%M} UTC"


def paragraph(text):
    return textwrap.fill(text, 110) + "\n"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def record(conditions, model_runs, trip_runs):
    failed = [condition for condition in conditions if condition.errors]
    parts = [
        ".. Generated by benches/sweep/table.py from the sweep's run folders. Do not edit.",
        "",
        heading("Model sweep over corners and temperature", "="),
        paragraph("This page is generated by ``benches/sweep/table.py``. It records the behavioural model of the "
                  "cancellation at every aux code, fitted with the coils driven so that it also gives the noise "
                  "figure. Every fit and every trip point was simulated on the drawn view, which is the one that "
                  "sign-off judges: aux_replica extracted from build/gds, lna_core extracted with its RF "
                  "fingers regrouped into the drawn cells (build/drawn), and the wire loads of "
                  "circuits/wire_loads_drawn.spice."),
        paragraph(f"The runs were made {run_dates(model_runs, trip_runs, conditions)} "
                  f"on commit {source_commit(TableError)}, "
                  "with the commands that ``make sweep`` runs::"),
        "\n".join(f"   {command}" for command in COMMANDS),
        "",
        paragraph(f"The model's run folders are {Path(model_runs)}/<condition> and the trip points' "
                  f"{Path(trip_runs)}/<condition>."),
        paragraph("The trip point comes from benches/sweep/trip.sp, which compares the replica and reference "
                  "voltages at every code. The SAR parks on the last code below the trip point. The code error "
                  "is the one of benches/law/table.py, the trip point less half an LSB, held inside the window, "
                  "less the model's best code between codes (Fine)."),
        heading("Locked corners", "-"),
        locked_table(conditions),
        "",
        heading("Temperature at tt, 1.2 V", "-"),
        temperature_table(conditions),
        "",
        heading("Every code", "-"),
        paragraph("IIP3 is the worse sideband at -30 dBm a tone, and Lower and Upper are the two sidebands."),
    ]
    for condition in conditions:
        parts.append(heading(f"{condition.name} ({condition.process}, {condition.vdd:g} V, {condition.temp:g} C)",
                             "~"))
        if condition.model is None:
            parts += ["The model's run failed.", ""]
        else:
            parts += [code_table(condition.model), ""]
    parts.append(heading("Failed conditions", "-"))
    if failed:
        parts += [f"- {condition.name}, {error}" for condition in failed for error in condition.errors]
    else:
        parts.append("None.")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--model", type=Path, default=MODEL_OUT / "spec" / "model")
    parser.add_argument("--trip", type=Path, default=TRIP_OUT / "spec" / "trip")
    parser.add_argument("--out", type=Path, default=RECORD)
    arguments = parser.parse_args(argv)
    try:
        conditions = read_conditions(arguments.config, arguments.model, arguments.trip)
        arguments.out.write_text(record(conditions, arguments.model, arguments.trip))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = [condition for condition in conditions if condition.errors]
    for condition in failed:
        for error in condition.errors:
            print(f"error: {condition.name}, {error}", file=sys.stderr)
    print(f"wrote {arguments.out}: {len(conditions) - len(failed)} of {len(conditions)} conditions")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
