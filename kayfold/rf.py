"""RF figures from ngspice wrdata output: S-parameters, noise figure and two-tone IIP3."""

import argparse
import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

from kayfold import drawn, netlist
from kayfold.wrdata import read_table

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(ValueError):
    pass


# wrdata tables

def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames set.

    A complex vector appears as two columns under the same name (real, then
    imaginary part). Returns the scale name and a dict of name to array.
    """
    header, data = read_table(path, MeasureError)

    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return header[0], data[:, 0], vectors


def _vector(vectors, name, path):
    for key, value in vectors.items():
        if key.lower() == name.lower():
            return value
    raise MeasureError(f"{path}: no vector {name}")


# S-parameters

def read_sparams(paths):
    """Merge one or more .sp tables of the same circuit into (freq, S[n, 2, 2])."""
    freq_parts, s_parts = [], []
    for path in paths:
        scale, freq, vectors = read_wrdata(path)
        if scale.lower() != "frequency":
            raise MeasureError(f"{path}: scale is {scale}, not frequency")
        s = np.empty((len(freq), 2, 2), dtype=complex)
        for row in range(2):
            for col in range(2):
                value = _vector(vectors, f"S_{row + 1}_{col + 1}", path)
                if not np.iscomplexobj(value):
                    raise MeasureError(f"{path}: S_{row + 1}_{col + 1} is not complex")
                s[:, row, col] = value
        freq_parts.append(freq)
        s_parts.append(s)
    freq = np.concatenate(freq_parts)
    s = np.concatenate(s_parts)
    order = np.argsort(freq, kind="stable")
    freq, s = freq[order], s[order]

    # two sweeps may share a point, which must then agree
    keep = np.ones(len(freq), dtype=bool)
    for index in np.nonzero(np.diff(freq) <= 1e-9 * freq[1:])[0]:
        if not np.allclose(s[index], s[index + 1], rtol=1e-6, atol=1e-9):
            raise MeasureError(f"sweeps disagree at {freq[index]:g} Hz")
        keep[index + 1] = False
    return freq[keep], s[keep]


def _at(freq, values, f0):
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return np.interp(f0, freq, values.real) + 1j * np.interp(f0, freq, values.imag)


def _band(freq, f_low, f_high):
    if f_low >= f_high:
        raise MeasureError("empty band")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise MeasureError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {f_low:g} to {f_high:g} Hz")
    inside = (freq >= f_low * (1 - 1e-9)) & (freq <= f_high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {f_low:g} to {f_high:g} Hz")
    return inside


def db20(value):
    magnitude = np.abs(value)
    if np.any(magnitude <= 0):
        raise MeasureError("zero magnitude")
    return 20 * np.log10(magnitude)


def s21_db(freq, s, f0):
    return float(db20(_at(freq, s[:, 1, 0], f0)))


def s11_worst_db(freq, s, f_low, f_high):
    inside = _band(freq, f_low, f_high)
    edges = [_at(freq, s[:, 0, 0], f) for f in (f_low, f_high)]
    return float(np.max(db20(np.concatenate([s[inside, 0, 0], edges]))))


def rollett_k(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    feedback = 2 * np.abs(s12 * s21)
    if np.any(feedback == 0):
        raise MeasureError("S12 S21 is zero, K is undefined")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / feedback


def k_min(freq, s, f_low, f_high):
    inside = _band(freq, f_low, f_high)
    return float(np.min(rollett_k(s[inside])))


# noise

def noise_figure_db(freq, inoise, f0, source_ohm=50.0):
    """NF from ngspice's input-referred noise (V/sqrt(Hz)) with the source resistor at 290 K."""
    if source_ohm <= 0:
        raise MeasureError("source resistance must be positive")
    if np.any(np.abs(inoise) <= 0):
        raise MeasureError("input noise is not positive")
    density = _at(freq, np.abs(inoise) ** 2, f0).real
    return float(10 * np.log10(density / (4 * BOLTZMANN * T0 * source_ohm)))


def read_noise(path):
    scale, freq, vectors = read_wrdata(path)
    if scale.lower() != "frequency":
        raise MeasureError(f"{path}: scale is {scale}, not frequency")
    return freq, np.real(_vector(vectors, "inoise_spectrum", path))


# two-tone

def common_period(f1, f2):
    """Shortest time holding a whole number of cycles of both tones (1 Hz grid)."""
    a, b = Fraction(round(f1)), Fraction(round(f2))
    if a <= 0 or b <= 0 or a == b:
        raise MeasureError("tones must be positive and distinct")
    return 1.0 / math.gcd(int(a), int(b))


def tone_phasors(time, signal, f1, f2):
    """Complex amplitudes at f1, f2, 2f1-f2 and 2f2-f1 over the record's last common period."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("time or signal holds a NaN or an infinity")
    period = common_period(f1, f2)
    step = np.diff(time)
    if len(step) == 0 or np.any(step <= 0):
        raise MeasureError("time is not increasing")
    dt = float(np.median(step))
    count = period / dt
    if abs(count - round(count)) > 1e-3:
        raise MeasureError(f"step {dt:g} s does not divide the common period {period:g} s")
    count = int(round(count))
    if len(time) < count + 1:
        raise MeasureError(f"record shorter than one common period ({period:g} s)")
    if np.max(np.abs(step[-count:] - dt)) > 1e-3 * dt:
        raise MeasureError("step is not fixed over the window")

    samples = signal[-count:]
    t = time[-count:]
    result = {}
    for name, f in (("f1", f1), ("f2", f2), ("low", 2 * f1 - f2), ("high", 2 * f2 - f1)):
        result[name] = complex(2 * np.sum(samples * np.exp(-2j * np.pi * f * t)) / count)
    return result


def tone_amplitudes(time, signal, f1, f2):
    """Amplitudes at f1, f2, 2f1-f2 and 2f2-f1 over the record's last common period."""
    return {name: abs(value) for name, value in tone_phasors(time, signal, f1, f2).items()}


def im3_coefficients(time, signal, f1, f2):
    """Each sideband's IM3 over the output tones cubed, in V^-2.

    c_low = V(2f1-f2) / (V(f1)^2 V(f2)*), and c_high likewise with the tones swapped.
    The ratio does not depend on where the window starts. For y = a1 x + a3 x^3 it is
    3 a3 / (4 a1^3): a positive real part is expansive, a negative one compressive.
    """
    phasor = tone_phasors(time, signal, f1, f2)
    for name, value in phasor.items():
        if value == 0:
            raise MeasureError(f"no {name} component")
    return {
        "c_low": phasor["low"] / (phasor["f1"] ** 2 * phasor["f2"].conjugate()),
        "c_high": phasor["high"] / (phasor["f2"] ** 2 * phasor["f1"].conjugate()),
    }


def oip3_dbm(time, signal, f1, f2, load_ohm=50.0):
    """OIP3 of each IM3 sideband at the output, against its neighbouring tone, and the worse one."""
    if not load_ohm > 0:
        raise MeasureError("the load must be positive")
    amplitude = tone_amplitudes(time, signal, f1, f2)
    for name, value in amplitude.items():
        if value <= 0:
            raise MeasureError(f"no {name} component")

    def side(tone, im3):
        tone_dbm = 10 * math.log10(amplitude[tone] ** 2 / (2 * load_ohm) / 1e-3)
        return tone_dbm + 10 * math.log10(amplitude[tone] / amplitude[im3])

    low, high = side("f1", "low"), side("f2", "high")
    return {"oip3_dbm": min(low, high), "oip3_low_dbm": low, "oip3_high_dbm": high}


def iip3_dbm(time, signal, f1, f2, pin_dbm):
    """IIP3 of each IM3 sideband against its neighbouring tone, and the worse one."""
    amplitude = tone_amplitudes(time, signal, f1, f2)
    for name, value in amplitude.items():
        if value <= 0:
            raise MeasureError(f"no {name} component")
    low = pin_dbm + 10 * math.log10(amplitude["f1"] / amplitude["low"])
    high = pin_dbm + 10 * math.log10(amplitude["f2"] / amplitude["high"])
    return {"iip3_dbm": min(low, high), "iip3_low_dbm": low, "iip3_high_dbm": high}


def im3_slope(first, second):
    """IM3 slope in dB per dB from two (time, signal, f1, f2, pin_dbm) records, worse sideband."""
    if first[4] == second[4]:
        raise MeasureError("the two input levels are equal")
    slopes = []
    for side in ("low", "high"):
        levels = [20 * math.log10(tone_amplitudes(*record[:4])[side]) for record in (first, second)]
        slopes.append((levels[1] - levels[0]) / (second[4] - first[4]))
    return slopes[0] if abs(slopes[0] - 3) >= abs(slopes[1] - 3) else slopes[1]


def read_transient(path, signal_name=None):
    scale, time, vectors = read_wrdata(path)
    if scale.lower() != "time":
        raise MeasureError(f"{path}: scale is {scale}, not time")
    if signal_name is None:
        if len(vectors) != 1:
            raise MeasureError(f"{path}: name the signal, the file holds {len(vectors)}")
        signal_name = next(iter(vectors))
    signal = _vector(vectors, signal_name, path)
    if np.iscomplexobj(signal):
        raise MeasureError(f"{path}: {signal_name} is complex")
    return time, signal


# worst over the bench's DAC codes

def worst(per_code, sense):
    """(code, value) of the worst entry of {code: value}; sense is 'min' or 'max' (what is bad)."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be min or max, not {sense!r}")
    if not per_code:
        raise MeasureError("no codes to pick a worst from")
    for code, value in per_code.items():
        if not math.isfinite(value):
            raise MeasureError(f"code {code} gave {value}")
    pick = min if sense == "min" else max
    code = pick(per_code, key=per_code.get)
    return code, per_code[code]


def count_maxima(per_code):
    """Number of local maxima of {code: value} over consecutive codes (a plateau counts once)."""
    if not per_code:
        raise MeasureError("no codes to count maxima in")
    codes = sorted(per_code)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError("the codes are not consecutive")
    values = [per_code[code] for code in codes]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a code gave a value that is not finite")
    padded = [-math.inf] + values + [-math.inf]
    return sum(1 for index in range(1, len(padded) - 1)
               if padded[index] > padded[index - 1] and padded[index] >= padded[index + 1])


def code_figures(folder, codes, kind, f0=5.2e9, s11_band=(5.15e9, 5.35e9), k_band=(0.1e9, 20e9)):
    """Worst figures over codes from the files sparam.sp or noise.sp wrote into folder."""
    folder = Path(folder)
    table = {}
    for code in codes:
        if kind == "sparam":
            band_freq, band = read_sparams([folder / f"sp_band_{code}.txt"])
            wide_freq, wide = read_sparams([folder / f"sp_wide_{code}.txt"])
            table.setdefault("s21_db", {})[code] = s21_db(band_freq, band, f0)
            table.setdefault("s11_db", {})[code] = s11_worst_db(band_freq, band, *s11_band)
            table.setdefault("k_min", {})[code] = k_min(wide_freq, wide, *k_band)
        elif kind == "noise":
            freq, inoise = read_noise(folder / f"noise_{code}.txt")
            table.setdefault("nf_db", {})[code] = noise_figure_db(freq, inoise, f0)
        else:
            raise MeasureError(f"unknown kind {kind!r}")
    senses = {"s21_db": "min", "s11_db": "max", "k_min": "min", "nf_db": "max"}
    result = {}
    for name, per_code in table.items():
        for code, value in per_code.items():
            result[f"{name}_code{code}"] = value
        result[name] = worst(per_code, senses[name])[1]
    return result


# command line

def _print(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kayfold.rf")
    commands = parser.add_subparsers(dest="command", required=True)

    sparam = commands.add_parser("sparam", help="s21_db, s11_db and k_min from .sp tables of one circuit")
    sparam.add_argument("files", nargs="+")
    sparam.add_argument("--f0", type=float, default=5.2e9)
    sparam.add_argument("--s11-band", type=float, nargs=2, default=(5.15e9, 5.35e9))
    sparam.add_argument("--k-band", type=float, nargs=2, default=(0.1e9, 20e9))
    sparam.add_argument("--prefix", default="")

    noise = commands.add_parser("noise", help="nf_db from a .noise table")
    noise.add_argument("file")
    noise.add_argument("--f0", type=float, default=5.2e9)
    noise.add_argument("--source-ohm", type=float, default=50.0)
    noise.add_argument("--prefix", default="")

    twotone = commands.add_parser("twotone", help="iip3_dbm, and im3_slope given a second level")
    twotone.add_argument("file")
    twotone.add_argument("--pin", type=float, required=True, help="each tone's available power, dBm")
    twotone.add_argument("--second", help="the same bench at another level")
    twotone.add_argument("--pin2", type=float)
    twotone.add_argument("--f1", type=float, default=5.2e9)
    twotone.add_argument("--f2", type=float, default=5.3e9)
    twotone.add_argument("--signal")
    twotone.add_argument("--prefix", default="")

    codes = commands.add_parser("codes", help="worst figures over DAC codes from a bench folder")
    codes.add_argument("kind", choices=("sparam", "noise"))
    codes.add_argument("folder")
    codes.add_argument("--codes", type=int, nargs="+", default=[0, 16, 31])
    codes.add_argument("--drawn", metavar="CELL", action="append", default=[],
                       help="fail unless the run's cells.spice holds CELL as extracted")

    args = parser.parse_args(argv)
    try:
        if args.command == "codes":
            for cell in args.drawn:
                drawn.require_drawn(Path(args.folder) / "cells.spice", cell)
            for name, value in code_figures(args.folder, args.codes, args.kind).items():
                _print(name, value)
        elif args.command == "sparam":
            freq, s = read_sparams(args.files)
            _print(args.prefix + "s21_db", s21_db(freq, s, args.f0))
            _print(args.prefix + "s11_db", s11_worst_db(freq, s, *args.s11_band))
            _print(args.prefix + "k_min", k_min(freq, s, *args.k_band))
        elif args.command == "noise":
            freq, inoise = read_noise(args.file)
            _print(args.prefix + "nf_db", noise_figure_db(freq, inoise, args.f0, args.source_ohm))
        else:
            time, signal = read_transient(args.file, args.signal)
            for name, value in iip3_dbm(time, signal, args.f1, args.f2, args.pin).items():
                _print(args.prefix + name, value)
            if args.second is not None:
                if args.pin2 is None:
                    raise MeasureError("--second needs --pin2")
                time2, signal2 = read_transient(args.second, args.signal)
                slope = im3_slope((time2, signal2, args.f1, args.f2, args.pin2),
                                  (time, signal, args.f1, args.f2, args.pin))
                _print(args.prefix + "im3_slope", slope)
    except (MeasureError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
