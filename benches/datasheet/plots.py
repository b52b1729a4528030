#!/usr/bin/env python3
"""Datasheet curves as small PNGs, from the run folders of `make sweep` and `make plots`.

The inputs are made by these commands (the Makefile's sweep and plots targets):
    signoff sim -j 3 --out build/sweep/model benches/sweep/sweep.toml model
    signoff sim -j 3 --out build/sweep/trip benches/sweep/sweep.toml trip
    SWEEP_STEP=1 SWEEP_WORKERS=3 signoff sim -j 1 --out build/datasheet/twotone --corner tt benches/sweep/sweep.toml twotone
    signoff sim -j 3 --out build/datasheet/sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot signoff/kayfold.toml sparam
    signoff sim -j 3 --out build/datasheet/noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot signoff/kayfold.toml noise
    signoff sim -j 1 --out build/datasheet/whole --corner tt --samples 0 signoff/kayfold.toml whole
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kayfold import drawn, rf, transient  # noqa: E402
from kayfold.netlist import NetlistError  # noqa: E402
from law.table import TableError, read_figures  # noqa: E402
from sweep.table import CODES, parked_code, read_conditions  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODE = 31
BAND = (5.15e9, 5.35e9)
SIZE = (6, 4)
DPI = 100
MAX_BYTES = 300_000
CODE_BITS = ["code4", "code3", "code2", "code1", "code0"]


class PlotError(Exception):
    pass


# run folders

def bench_folder(out, bench, corner):
    """A condition's run folder inside a signoff --out folder."""
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def corner_folders(out, bench):
    """The locked corners' run folders of one bench, tt first; tt must be there."""
    folders = {}
    for corner in CORNERS:
        folder = Path(out) / "spec" / bench / corner
        if folder.is_dir():
            folders[corner] = folder
    if "tt" not in folders:
        raise PlotError(f"no tt run under {Path(out) / 'spec' / bench}")
    return folders


def require_drawn(folder):
    try:
        drawn.require_drawn(folder / "cells.spice", "lna_core")
    except NetlistError as error:
        raise PlotError(str(error)) from error


def figures(log, names):
    try:
        return read_figures(log, names)
    except TableError as error:
        raise PlotError(str(error)) from error


# readers

def read_sparam(folder, code=CODE):
    """Frequency and S-matrix of one corner at one code, the band sweep merged into the wide one."""
    require_drawn(folder)
    try:
        return rf.read_sparams([folder / f"sp_wide_{code}.txt", folder / f"sp_band_{code}.txt"])
    except rf.MeasureError as error:
        raise PlotError(str(error)) from error


def read_noise_figure(folder, code=CODE):
    """Frequency and NF in dB of one corner at one code, referred to a 290 K source."""
    require_drawn(folder)
    try:
        frequency, inoise = rf.read_noise(folder / f"noise_{code}.txt")
        if len(frequency) < 2:
            raise PlotError(f"{folder / f'noise_{code}.txt'} holds one frequency only")
        return frequency, np.array([rf.noise_figure_db(frequency, inoise, point) for point in frequency])
    except rf.MeasureError as error:
        raise PlotError(str(error)) from error


def read_twotone(folder):
    """The transistor IIP3 by code and the best code from benches/law/sweep.py's log."""
    require_drawn(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    codes = sorted({int(code) for code in re.findall(r"^iip3_code(\d+)(?:\s|$)", log.read_text(), re.M)})
    if not codes:
        raise PlotError(f"{log} holds no iip3_code figures")
    found = figures(log, [f"iip3_code{code}" for code in codes] + ["best_code", "iip3_best_dbm"])
    return {code: found[f"iip3_code{code}"] for code in codes}, int(found["best_code"]), found["iip3_best_dbm"]


def read_calibration(folder):
    """The whole bench's waveform: time, en, done, the code bits and the code they spell."""
    require_drawn(folder)
    path = folder / "whole.txt"
    try:
        columns = transient.read_wrdata(path)
        names = ["time", "v(en)", "v(done)"] + [f"v({bit})" for bit in CODE_BITS] + ["v(vdd)"]
        waves = {name: transient.vector(columns, name, path) for name in names}
    except transient.WaveformError as error:
        raise PlotError(str(error)) from error
    supply = float(np.median(waves["v(vdd)"]))
    code = sum((waves[f"v({bit})"] > supply / 2).astype(int) << (4 - index) for index, bit in enumerate(CODE_BITS))
    return waves, code, supply


def read_sweep(config, model_runs, trip_runs):
    """The temperature sweep at tt: temperature, best code, its IIP3, the parked code and its IIP3."""
    try:
        conditions = read_conditions(config, model_runs, trip_runs)
    except TableError as error:
        raise PlotError(str(error)) from error
    rows = []
    for condition in conditions:
        if condition.process != "tt" or not np.isclose(condition.vdd, 1.2):
            continue
        if condition.errors:
            raise PlotError(f"{condition.name}: {condition.errors[0]}")
        parked = parked_code(condition.trip["trip_point"])
        rows.append((condition.temp, condition.model["best_code"], condition.model["iip3_best_dbm"], parked,
                     condition.model[f"iip3_dbm_code{parked}"]))
    if len(rows) < 2:
        raise PlotError(f"fewer than two tt conditions under {model_runs}")
    named = {condition.name: condition for condition in conditions}
    if "tt" not in named:
        raise PlotError(f"{config} has no corner tt")
    return np.array(sorted(rows)), named


# plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, above {MAX_BYTES}")
    return path


def style(corner):
    return {"linewidth": 2.0 if corner == "tt" else 1.0, "color": "black" if corner == "tt" else None}


def plot_sparam(folders, path, code=CODE):
    figure, (gain, match) = plt.subplots(1, 2, figsize=SIZE)
    for corner, folder in folders.items():
        frequency, s = read_sparam(folder, code)
        shown = (frequency >= 2e9) & (frequency <= 10e9)
        gain.plot(frequency[shown] / 1e9, rf.db20(s[shown, 1, 0]), label=corner, **style(corner))
        match.plot(frequency[shown] / 1e9, rf.db20(s[shown, 0, 0]), label=corner, **style(corner))
    for axis, title in ((gain, "S21 (dB)"), (match, "S11 (dB)")):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.set_xlabel("Frequency (GHz)")
        axis.set_title(title)
        axis.grid(True, linewidth=0.3)
    match.axhline(-8, color="red", linewidth=0.8, linestyle="--")
    gain.axhline(10, color="red", linewidth=0.8, linestyle="--")
    gain.legend(fontsize=7)
    figure.suptitle(f"S-parameters at code {code}, drawn core", fontsize=10)
    return save(figure, path)


def plot_noise(folders, path, code=CODE):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in folders.items():
        frequency, nf = read_noise_figure(folder, code)
        axis.plot(frequency / 1e9, nf, label=corner, **style(corner))
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.set_title(f"Noise figure at code {code}, drawn core, 290 K source", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    return save(figure, path)


def plot_iip3_code(model, twotone, parked, path):
    figure, axis = plt.subplots(figsize=SIZE)
    codes = list(CODES)
    axis.plot(codes, [model[f"iip3_dbm_code{code}"] for code in codes], color="black", label="model, worse sideband")
    axis.plot(codes, [model[f"iip3_low_dbm_code{code}"] for code in codes], color="0.5", linewidth=0.8,
              linestyle="--", label="model, lower")
    axis.plot(codes, [model[f"iip3_high_dbm_code{code}"] for code in codes], color="0.5", linewidth=0.8,
              linestyle=":", label="model, upper")
    transistor, best, best_dbm = twotone
    axis.plot(sorted(transistor), [transistor[code] for code in sorted(transistor)], "o", color="tab:blue",
              markersize=4, label="transistor two-tone")
    axis.plot([best], [best_dbm], "s", markerfacecolor="none", color="tab:blue", markersize=9,
              label=f"transistor best, code {best}")
    axis.axvline(parked, color="tab:red", linewidth=0.8, label=f"predicted parked code {parked}")
    axis.set_xlabel("Aux code")
    axis.set_ylabel("IIP3 (dBm)")
    axis.set_title("IIP3 against code at tt, -30 dBm a tone, drawn core", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    return save(figure, path)


def plot_temperature(rows, path):
    temperature, best, best_dbm, parked, parked_dbm = rows.T
    figure, (power, code) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    power.plot(temperature, best_dbm, "o-", color="black", markersize=3, label="at the best code")
    power.plot(temperature, parked_dbm, "s--", color="tab:red", markersize=3, label="at the parked code")
    power.set_ylabel("IIP3 (dBm)")
    power.legend(fontsize=7)
    code.plot(temperature, best, "o-", color="black", markersize=3, label="model's best code")
    code.plot(temperature, parked, "s--", color="tab:red", markersize=3, label="predicted parked code")
    code.set_ylabel("Code")
    code.set_xlabel("Temperature (C)")
    code.legend(fontsize=7)
    for axis in (power, code):
        axis.grid(True, linewidth=0.3)
    power.set_title("Model over temperature at tt, 1.2 V, drawn view", fontsize=10)
    return save(figure, path)


def plot_calibration(calibration, path):
    waves, code, supply = calibration
    time = waves["time"] * 1e6
    shown = time <= 3.95
    figure, (bits, value) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    traces = ["en", "done"] + CODE_BITS
    for index, name in enumerate(traces):
        offset = 1.5 * (len(traces) - 1 - index)
        bits.plot(time[shown], waves[f"v({name})"][shown] / supply + offset, linewidth=0.8)
    bits.set_yticks([1.5 * (len(traces) - 1 - index) + 0.5 for index in range(len(traces))], traces)
    bits.set_title("Calibration at tt, drawn view", fontsize=10)
    value.step(time[shown], code[shown], where="post", color="black", linewidth=1.0)
    value.set_ylabel("Code")
    value.set_xlabel("Time (us)")
    for axis in (bits, value):
        axis.grid(True, linewidth=0.3)
    return save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sparam", type=Path, default=Path("build/datasheet/sparam"))
    parser.add_argument("--noise", type=Path, default=Path("build/datasheet/noise"))
    parser.add_argument("--whole", type=Path, default=Path("build/datasheet/whole"))
    parser.add_argument("--model", type=Path, default=Path("build/sweep/model"))
    parser.add_argument("--trip", type=Path, default=Path("build/sweep/trip"))
    parser.add_argument("--twotone", type=Path, default=Path("build/datasheet/twotone"))
    parser.add_argument("--config", type=Path, default=Path("benches/sweep/sweep.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)
    try:
        rows, conditions = read_sweep(arguments.config, arguments.model / "spec" / "model",
                                      arguments.trip / "spec" / "trip")
        tt = conditions["tt"]
        written = [
            plot_sparam(corner_folders(arguments.sparam, "sparam"), arguments.out / "datasheet_sparam.png"),
            plot_noise(corner_folders(arguments.noise, "noise"), arguments.out / "datasheet_noise.png"),
            plot_iip3_code(tt.model, read_twotone(bench_folder(arguments.twotone, "twotone", "tt")),
                           parked_code(tt.trip["trip_point"]), arguments.out / "datasheet_iip3_code.png"),
            plot_temperature(rows, arguments.out / "datasheet_temperature.png"),
            plot_calibration(read_calibration(bench_folder(arguments.whole, "whole", "tt")),
                             arguments.out / "datasheet_calibration.png"),
        ]
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
