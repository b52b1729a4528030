"""Tests of the transient figures."""

import math
from pathlib import Path

import numpy as np
import pytest

from kayfold import transient
from kayfold.transient import WaveformError

CASES = Path(__file__).parent / "cases"


def ramp_edges(times, edges, high=1.2, width=1e-9):
    """A waveform that steps between 0 and high at each edge time, with a linear ramp."""
    values = np.zeros_like(times)
    level = 0.0
    for edge in edges:
        rising = level == 0.0
        ramp = np.clip((times - edge) / width, 0, 1)
        values = np.where(times >= edge, high * ramp if rising else high * (1 - ramp), values)
        level = high if rising else 0.0
    return values


# Crossings

def test_crossing_interpolates_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert transient.crossing_time(time, values, 0.25, "rise") == pytest.approx(1.25, abs=1e-12)


def test_crossing_keeps_rise_and_fall_apart():
    time = np.linspace(0, 10e-6, 10001)
    values = ramp_edges(time, [2e-6, 5e-6])
    assert transient.crossing_time(time, values, 0.6, "rise") == pytest.approx(2.0005e-6, abs=1e-12)
    assert transient.crossing_time(time, values, 0.6, "fall") == pytest.approx(5.0005e-6, abs=1e-12)


@pytest.mark.parametrize("after, direction, expected", [
    (0.5e-6, "rise", 1.0005e-6),
    (1.5e-6, "rise", 3.0005e-6),
    (0.5e-6, "fall", 2.0005e-6),
    (2.5e-6, "fall", 4.0005e-6),
])
def test_crossing_takes_first_edge_after_start(after, direction, expected):
    time = np.linspace(0, 6e-6, 6001)
    values = ramp_edges(time, [1e-6, 2e-6, 3e-6, 4e-6])
    assert transient.crossing_time(time, values, 0.6, direction, after=after) == pytest.approx(expected, abs=1e-12)


def test_calibration_time_from_enable_to_done():
    time = np.linspace(0, 5e-6, 50001)
    enable = ramp_edges(time, [0.5e-6])
    done = ramp_edges(time, [3.75e-6])
    started = transient.crossing_time(time, enable, 0.6, "rise")
    finished = transient.crossing_time(time, done, 0.6, "rise", after=started)
    assert (finished - started) * 1e6 == pytest.approx(3.25, abs=1e-6)


def test_crossing_missing_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveformError, match="no rise"):
        transient.crossing_time(time, np.zeros_like(time), 0.6, "rise")
    with pytest.raises(WaveformError, match="no fall"):
        transient.crossing_time(time, ramp_edges(time, [0.5e-6]), 0.6, "fall")


@pytest.mark.parametrize("time, values, direction, after", [
    ([0.0, 1.0, 1.0, 2.0], [0, 0, 1, 1], "rise", None),
    ([0.0, 1.0, 2.0], [0, 1], "rise", None),
    ([0.0, 1.0, 2.0], [0, float("nan"), 1], "rise", None),
    ([0.0, 1.0, 2.0], [0, 1, 1], "up", None),
    ([0.0, 1.0, 2.0], [0, 1, 1], "rise", 5.0),
    ([0.0], [0.0], "rise", None),
])
def test_crossing_garbled_input_raises(time, values, direction, after):
    with pytest.raises(WaveformError):
        transient.crossing_time(time, values, 0.5, direction, after=after)


# Power

def test_power_of_a_known_load():
    time = np.linspace(0, 1e-6, 1001)
    voltage = np.full_like(time, 1.2)
    current = np.full_like(time, -5e-3)
    assert transient.average_power(time, voltage, current, 0.2e-6, 0.8e-6) == pytest.approx(6e-3, rel=1e-9)


def test_power_window_excludes_outside_current():
    time = np.linspace(0, 2e-6, 2001)
    voltage = np.full_like(time, 1.2)
    current = np.where(time < 1e-6, -10e-3, -2e-3)
    assert transient.average_power(time, voltage, current, 1.2e-6, 1.8e-6) == pytest.approx(2.4e-3, rel=1e-9)
    assert transient.average_power(time, voltage, current, 0.2e-6, 0.8e-6) == pytest.approx(12e-3, rel=1e-9)


def test_power_averages_a_pulse_on_an_uneven_grid():
    time = np.unique(np.concatenate((np.linspace(0, 1e-6, 11), np.linspace(0.4e-6, 0.6e-6, 401))))
    voltage = np.full_like(time, 1.0)
    current = -np.interp(time, [0, 0.4e-6, 0.5e-6, 0.6e-6, 1e-6], [1e-3, 1e-3, 3e-3, 1e-3, 1e-3])
    # a triangle of 2 mA height and 0.2 us base on 1 mA: 1 mW plus 0.2 mW over 1 us
    assert transient.average_power(time, voltage, current, 0.0, 1e-6) == pytest.approx(1.2e-3, rel=1e-6)


def test_power_window_outside_run_raises():
    time = np.linspace(0, 1e-6, 11)
    ones = np.ones_like(time)
    with pytest.raises(WaveformError, match="outside"):
        transient.average_power(time, ones, -ones, 0.5e-6, 2e-6)
    with pytest.raises(WaveformError, match="empty"):
        transient.average_power(time, ones, -ones, 0.6e-6, 0.5e-6)
    with pytest.raises(WaveformError):
        transient.average_power(time, ones, -ones[:-1], 0.1e-6, 0.5e-6)


# Code

def nodes_for(code, supply=1.2, count=5):
    time = np.array([0.0, 1e-6])
    return time, [np.full(2, supply if code >> bit & 1 else 0.0) for bit in reversed(range(count))]


@pytest.mark.parametrize("code", [0, 1, 16, 21, 30, 31])
def test_code_read_msb_first(code):
    time, nodes = nodes_for(code)
    assert transient.read_code(time, nodes, 0.5e-6, 1.2) == code


def test_code_bit_order_matters():
    time, nodes = nodes_for(0b10110)
    assert transient.read_code(time, nodes, 0.5e-6, 1.2) == 22
    assert transient.read_code(time, nodes[::-1], 0.5e-6, 1.2) == 0b01101


def test_code_threshold_is_half_supply():
    time = np.array([0.0, 1e-6])
    high, low = np.full(2, 0.75), np.full(2, 0.45)
    assert transient.read_code(time, [high, low, low, low, high], 0.5e-6, 1.2) == 17
    with pytest.raises(WaveformError, match="no logic level"):
        transient.read_code(time, [high, low, low, low, high], 0.5e-6, 1.8)


def test_code_garbled_input_raises():
    time, nodes = nodes_for(5)
    with pytest.raises(WaveformError, match="no logic level"):
        transient.read_code(time, nodes[:4] + [np.full(2, 0.62)], 0.5e-6, 1.2)
    with pytest.raises(WaveformError, match="outside"):
        transient.read_code(time, nodes, 2e-6, 1.2)
    with pytest.raises(WaveformError):
        transient.read_code(time, [], 0.5e-6, 1.2)
    with pytest.raises(WaveformError):
        transient.read_code(time, nodes, 0.5e-6, 0.0)


# Tone gain

def tone(frequency, step, stop, amplitude, phase=0.0, offset=0.0):
    time = np.arange(round(stop / step) + 1) * step
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_amplitude_of_a_known_tone():
    frequency, step = 5.2e9, 1 / (5.2e9 * 40)
    time, values = tone(frequency, step, 30e-9, 0.1, phase=0.7, offset=0.6)
    assert transient.tone_amplitude(time, values, frequency, 20e-9, 52) == pytest.approx(0.1, rel=1e-9)


def test_gain_of_a_known_tone():
    frequency, step = 5.2e9, 1 / (5.2e9 * 40)
    time, source = tone(frequency, step, 30e-9, 3.16e-3, offset=0.4)
    _, output = tone(frequency, step, 30e-9, 15.8e-3, phase=1.1, offset=0.45)
    gain = transient.tone_gain_db(time, source, output, frequency, start=20e-9, periods=52)
    assert gain == pytest.approx(20 * math.log10(15.8 / 3.16), abs=1e-6)


def test_gain_sign_follows_direction():
    frequency, step = 5.2e9, 1 / (5.2e9 * 40)
    time, big = tone(frequency, step, 30e-9, 0.1)
    _, small = tone(frequency, step, 30e-9, 0.02)
    assert transient.tone_gain_db(time, big, small, frequency, 20e-9, 52) == pytest.approx(-13.979400, abs=1e-5)
    assert transient.tone_gain_db(time, small, big, frequency, 20e-9, 52) == pytest.approx(13.979400, abs=1e-5)


def test_gain_ignores_another_tone():
    frequency, step = 5.2e9, 1 / (5.2e9 * 40)
    time, source = tone(frequency, step, 30e-9, 0.01)
    _, output = tone(frequency, step, 30e-9, 0.05)
    _, spur = tone(5.3e9, step, 30e-9, 0.05)
    gain = transient.tone_gain_db(time, source, output + spur, frequency, 10e-9, 104)
    assert gain == pytest.approx(20 * math.log10(5), abs=1e-6)


def test_gain_needs_a_fixed_step_and_whole_periods():
    frequency, step = 5.2e9, 1 / (5.2e9 * 40)
    time, source = tone(frequency, step, 30e-9, 0.01)
    with pytest.raises(WaveformError, match="whole number"):
        transient.tone_gain_db(time, source, source, frequency, 20e-9, 2.5)
    with pytest.raises(WaveformError, match="steps"):
        transient.tone_gain_db(time, source, source, frequency * 1.013, 20e-9, 10)
    uneven = time.copy()
    uneven[4500] += 0.3 * step
    with pytest.raises(WaveformError, match="fixed"):
        transient.tone_gain_db(uneven, source, source, frequency, 20e-9, 10)
    with pytest.raises(WaveformError, match="outside"):
        transient.tone_gain_db(time, source, source, frequency, 25e-9, 52)
    with pytest.raises(WaveformError, match="no tone"):
        transient.tone_gain_db(time, np.zeros_like(time), source, frequency, 20e-9, 10)


# wrdata files and the command line

def test_wrdata_both_layouts_agree():
    single = transient.read_wrdata(CASES / "transient_single_scale.txt")
    paired = transient.read_wrdata(CASES / "transient_paired_scale.txt")
    assert list(single) == ["time", "en", "done", "vdd", "i(vsupply)"]
    assert list(paired) == list(single)
    for name in single:
        assert np.array_equal(single[name], paired[name])


@pytest.mark.parametrize("case, message", [
    ("transient_no_header.txt", "no header"),
    ("transient_garbled.txt", "not numbers"),
    ("transient_short_row.txt", "width"),
    ("transient_missing.txt", "can't read"),
])
def test_wrdata_bad_files_raise(case, message):
    with pytest.raises(WaveformError, match=message):
        transient.read_wrdata(CASES / case)


def test_command_prints_figures(capsys):
    path = str(CASES / "transient_single_scale.txt")
    assert transient.main(["cal_time", path]) == 0
    assert transient.main(["power", path, "--from", "4e-6", "--to", "5e-6"]) == 0
    assert transient.main(["code", path, "--nodes", "en", "done", "--from", "4.5e-6"]) == 0
    assert transient.main(["code", path, "--nodes", "en", "done", "--from", "2e-6", "--name", "early_code"]) == 0
    printed = capsys.readouterr()
    assert printed.out.split("\n")[:4] == ["cal_time_us = 3.25", "power_mw = 6", "code = 3", "early_code = 2"]


def test_command_missing_vector_fails(capsys):
    path = str(CASES / "transient_single_scale.txt")
    assert transient.main(["power", path, "--current", "i(vbad)", "--from", "4e-6", "--to", "5e-6"]) == 1
    assert "no vector i(vbad)" in capsys.readouterr().err


def test_command_missing_file_fails(capsys):
    assert transient.main(["cal_time", str(CASES / "transient_missing.txt")]) == 1
    assert "can't read" in capsys.readouterr().err
