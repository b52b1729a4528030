"""Figures from transient waveforms: edge times, supply power, parked code and tone gain."""

import argparse
import math
import re
import sys

import numpy as np

from kayfold.wrdata import read_table

DIRECTIONS = ("rise", "fall")


class WaveformError(ValueError):
    """A waveform or file that a figure can't be taken from."""


def _trace(time, values, name="values"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveformError("time needs at least two points")
    if values.shape != time.shape:
        raise WaveformError(f"{name} has {values.size} points against {time.size} of time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError(f"time or {name} holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase at every point")
    return time, values


def crossing_time(time, values, level, direction, after=None):
    """First time after `after` at which `values` crosses `level` going `direction` (rise or fall)."""
    if direction not in DIRECTIONS:
        raise WaveformError(f"direction must be rise or fall, not {direction!r}")
    time, values = _trace(time, values)
    start = time[0] if after is None else float(after)
    if not time[0] <= start < time[-1]:
        raise WaveformError(f"the search start {start:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")

    # Crossing segments
    above = values > level
    if direction == "rise":
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])

    for index in found:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        crossed = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if crossed > start:
            return float(crossed)
    raise WaveformError(f"no {direction} through {level:g} after {start:g} s")


def _window(time, start, stop):
    if not stop > start:
        raise WaveformError(f"the window {start:g} to {stop:g} s is empty")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveformError(f"the window {start:g} to {stop:g} s reaches outside the run ({time[0]:g} to {time[-1]:g} s)")


def _integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def average(time, values, start, stop):
    """Time average of `values` from `start` to `stop`."""
    time, values = _trace(time, values)
    _window(time, start, stop)
    return _integral(time, values, start, stop) / (stop - start)


def average_power(time, voltage, current, start, stop):
    """Average power that a supply delivers from `start` to `stop`.

    The current is the source's branch current as ngspice gives it (positive
    into the source's plus terminal), so a supply that feeds the circuit has a
    negative current and gives a positive power.
    """
    time, voltage = _trace(time, voltage, "voltage")
    _, current = _trace(time, current, "current")
    _window(time, start, stop)
    return -_integral(time, voltage * current, start, stop) / (stop - start)


def read_code(time, nodes, at, supply, margin=0.1):
    """Code from node voltages at time `at`, MSB first, each compared with half supply.

    A node closer to half supply than margin times the supply is not a logic
    level, and raises.
    """
    if len(nodes) == 0:
        raise WaveformError("no code nodes given")
    if not supply > 0:
        raise WaveformError(f"supply must be positive, not {supply!r}")
    code = 0
    for position, node in enumerate(nodes):
        node_time, node = _trace(time, node, f"code node {position}")
        if not node_time[0] <= at <= node_time[-1]:
            raise WaveformError(f"the time {at:g} s lies outside the run")
        volts = float(np.interp(at, node_time, node))
        if abs(volts - supply / 2) < margin * supply:
            raise WaveformError(f"code node {position} is at {volts:.3f} V, no logic level for a {supply:g} V supply")
        code = 2 * code + (volts > supply / 2)
    return code


def tone_amplitude(time, values, frequency, start, periods):
    """Amplitude of the tone at `frequency` over `periods` whole periods from `start`, on a fixed step."""
    time, values = _trace(time, values)
    if not frequency > 0 or int(periods) != periods or periods < 1:
        raise WaveformError("the tone needs a positive frequency and a whole number of periods")
    stop = start + periods / frequency
    _window(time, start, stop)

    # Fixed step over the window
    first = int(np.searchsorted(time, start - 1e-6 * (time[1] - time[0])))
    step = time[first + 1] - time[first]
    count = round((stop - start) / step)
    if abs(count * step - (stop - start)) > 1e-3 * step:
        raise WaveformError(f"{periods} periods are no whole number of {step:g} s steps")
    if abs(time[first] - start) > 1e-3 * step:
        raise WaveformError(f"no sample at the window start {start:g} s")
    if first + count >= time.size:
        raise WaveformError("the run ends inside the window")
    spacing = np.diff(time[first:first + count + 1])
    if np.max(np.abs(spacing - step)) > 1e-3 * step:
        raise WaveformError("the step is not fixed over the window; use linearize or a fixed tran step")

    # One DFT bin
    phase = 2 * np.pi * frequency * (time[first:first + count] - start)
    return float(2 * np.abs(np.sum(values[first:first + count] * np.exp(-1j * phase))) / count)


def tone_gain_db(time, source, output, frequency, start, periods):
    """Gain in dB from `source` to `output` at one tone frequency."""
    amplitude_in = tone_amplitude(time, source, frequency, start, periods)
    amplitude_out = tone_amplitude(time, output, frequency, start, periods)
    if amplitude_in <= 0:
        raise WaveformError("the source holds no tone at that frequency")
    if amplitude_out <= 0:
        raise WaveformError("the output holds no tone at that frequency")
    return 20 * math.log10(amplitude_out / amplitude_in)


def _bare(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match[1] if match else name


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_vecnames, by name, with 'time' first."""
    header, table = read_table(path, WaveformError)
    if len(table) < 2:
        raise WaveformError(f"{path} holds fewer than two points")
    if header[0].lower() != "time":
        raise WaveformError(f"{path} has no header of vector names; set wr_vecnames before wrdata")

    # Either one time column (wr_singlescale) or one before each vector
    if header.count(header[0]) == 1:
        columns = {_bare(name): table[:, index] for index, name in enumerate(header)}
    else:
        if len(header) % 2 or any(name.lower() != "time" for name in header[::2]):
            raise WaveformError(f"{path} has a header that is neither one time column nor time before each vector")
        for index in range(2, len(header), 2):
            if not np.array_equal(table[:, index], table[:, 0]):
                raise WaveformError(f"{path}: the vectors have different time points")
        columns = {"time": table[:, 0]} | {_bare(name): table[:, index] for index, name in enumerate(header) if index % 2}
    return columns


def vector(columns, name, path):
    key = _bare(name)
    if key not in columns:
        raise WaveformError(f"{path} has no vector {name}; it has {', '.join(columns)}")
    return columns[key]


def _supply(columns, args):
    if args.vdd is not None:
        return args.vdd
    if "vdd" in columns:
        return float(columns["vdd"][0])
    raise WaveformError(f"{args.file} has no vdd vector; give --vdd")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kayfold.transient", description=__doc__)
    parser.add_argument("figure", choices=("cal_time", "power", "code", "gain"))
    parser.add_argument("file", help="ngspice wrdata file written with wr_vecnames")
    parser.add_argument("--vdd", type=float, help="supply in V (default: the vdd vector at the first point)")
    parser.add_argument("--start", default="en", help="cal_time: the node whose rise starts the time")
    parser.add_argument("--stop", default="done", help="cal_time: the node whose rise ends it")
    parser.add_argument("--voltage", default="vdd", help="power: the supply node")
    parser.add_argument("--current", default="i(vsupply)", help="power: the supply's branch current")
    parser.add_argument("--nodes", nargs="+", default=["code4", "code3", "code2", "code1", "code0"], help="code: MSB first")
    parser.add_argument("--input", default="rfin", help="gain: the source node")
    parser.add_argument("--output", default="rfout", help="gain: the output node")
    parser.add_argument("--frequency", type=float, help="gain: the tone in Hz")
    parser.add_argument("--from", dest="begin", type=float, help="power and gain: window start in s; code: the time in s")
    parser.add_argument("--to", dest="end", type=float, help="power: window end in s")
    parser.add_argument("--periods", type=int, help="gain: whole periods in the window")
    parser.add_argument("--name", help="the printed name (default: by figure)")
    args = parser.parse_args(argv)

    try:
        columns = read_wrdata(args.file)
        time = columns["time"]
        if args.figure == "cal_time":
            half = _supply(columns, args) / 2
            started = crossing_time(time, vector(columns, args.start, args.file), half, "rise")
            finished = crossing_time(time, vector(columns, args.stop, args.file), half, "rise", after=started)
            name, value = "cal_time_us", (finished - started) * 1e6
        elif args.figure == "power":
            if args.begin is None or args.end is None:
                raise WaveformError("power needs --from and --to")
            voltage = vector(columns, args.voltage, args.file)
            current = vector(columns, args.current, args.file)
            name, value = "power_mw", average_power(time, voltage, current, args.begin, args.end) * 1e3
        elif args.figure == "code":
            if args.begin is None:
                raise WaveformError("code needs --from, the time at which the code is read")
            nodes = [vector(columns, node, args.file) for node in args.nodes]
            name, value = "code", read_code(time, nodes, args.begin, _supply(columns, args))
        else:
            if args.frequency is None or args.begin is None or args.periods is None:
                raise WaveformError("gain needs --frequency, --from and --periods")
            source = vector(columns, args.input, args.file)
            output = vector(columns, args.output, args.file)
            name, value = "gain_db", tone_gain_db(time, source, output, args.frequency, args.begin, args.periods)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name or name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
