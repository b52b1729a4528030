import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from kayfold import rf

CASES = Path(__file__).parent / "cases"


def write_sp(path, freq, s11, s21, s12, s22):
    with open(path, "w") as handle:
        names = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]
        handle.write("frequency " + " ".join(f"{n} {n}" for n in names) + "\n")
        for row in zip(freq, *(np.broadcast_to(v, np.shape(freq)) for v in (s11, s21, s12, s22))):
            handle.write(f"{row[0]:.10e} " + " ".join(f"{v.real:.10e} {v.imag:.10e}" for v in map(complex, row[1:])) + "\n")
    return path


def write_table(path, scale, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join([scale] + names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    return path


def two_tone(samples_per_ns=200, length_ns=16.0, level=0.02, a1=5.0, a3=-20.0, f1=5.2e9, f2=5.3e9):
    time = np.arange(int(length_ns * samples_per_ns) + 1) / (samples_per_ns * 1e9)
    x = level * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    return time, a1 * x + a3 * x ** 3


def dbm(amplitude, ohm=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


# S-parameters

def test_amplifier_s21_and_not_s12(tmp_path):
    freq = np.linspace(5e9, 5.4e9, 41)
    path = write_sp(tmp_path / "sp.txt", freq, 0.1, 4.0 * np.exp(1j * 0.3), 0.05, 0.2)
    f, s = rf.read_sparams([path])
    assert rf.s21_db(f, s, 5.2e9) == pytest.approx(20 * math.log10(4), abs=1e-6)


def test_attenuator_rollett_k(tmp_path):
    freq = np.linspace(1e8, 2e10, 50)
    path = write_sp(tmp_path / "sp.txt", freq, 0.2, 0.5, 0.5, 0.2)
    f, s = rf.read_sparams([path])
    # delta = 0.04 - 0.25, K = (1 - 0.04 - 0.04 + 0.0441) / 0.5
    assert rf.k_min(f, s, 1e8, 2e10) == pytest.approx(1.9282, abs=1e-4)
    matched = write_sp(tmp_path / "matched.txt", freq, 0, 0.5, 0.5, 0)
    assert rf.k_min(*rf.read_sparams([matched]), 1e8, 2e10) == pytest.approx(2.125, abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_s11_and_k_either_order(tmp_path, reverse):
    freq = np.linspace(5.1e9, 5.4e9, 31)
    s11 = np.linspace(0.1, 0.4, 31)
    s12 = np.linspace(0.01, 0.1, 31)
    if reverse:
        s11, s12 = s11[::-1], s12[::-1]
    path = write_sp(tmp_path / "sp.txt", freq, s11, 3.0, s12, 0.0)
    f, s = rf.read_sparams([path])
    inside = (freq >= 5.15e9) & (freq <= 5.35e9)
    assert rf.s11_worst_db(f, s, 5.15e9, 5.35e9) == pytest.approx(20 * np.log10(s11[inside].max()), abs=1e-6)
    k = (1 - s11 ** 2 + (3.0 * s12) ** 2) / (2 * 3.0 * s12)
    assert rf.k_min(f, s, 5.1e9, 5.4e9) == pytest.approx(k.min(), rel=1e-6)


def test_two_sweeps_merge(tmp_path):
    band = write_sp(tmp_path / "band.txt", np.linspace(5.1e9, 5.4e9, 7), 0.1, 2.0, 0.1, 0.1)
    wide = write_sp(tmp_path / "wide.txt", np.geomspace(1e8, 2.5e10, 30), 0.1, 2.0, 0.1, 0.1)
    f, s = rf.read_sparams([band, wide])
    assert np.all(np.diff(f) > 0) and f[0] == pytest.approx(1e8) and len(f) == 37


def test_sweeps_that_disagree_raise(tmp_path):
    one = write_sp(tmp_path / "one.txt", [5.2e9, 5.3e9], 0.1, 2.0, 0.1, 0.1)
    two = write_sp(tmp_path / "two.txt", [5.2e9, 5.4e9], 0.1, 3.0, 0.1, 0.1)
    with pytest.raises(rf.MeasureError):
        rf.read_sparams([one, two])


def test_band_outside_sweep_raises(tmp_path):
    path = write_sp(tmp_path / "sp.txt", np.linspace(1e8, 1.99e10, 20), 0.1, 2.0, 0.1, 0.1)
    f, s = rf.read_sparams([path])
    with pytest.raises(rf.MeasureError):
        rf.k_min(f, s, 1e8, 2e10)
    with pytest.raises(rf.MeasureError):
        rf.s21_db(f, s, 2.1e10)


def test_ngspice_sp_table():
    f, s = rf.read_sparams([CASES / "rf_sp_band.txt"])
    assert rf.s21_db(f, s, 5.2e9) == pytest.approx(13.30, abs=0.01)


# noise

def test_noise_figure_known_answers():
    freq = np.array([5.1e9, 5.3e9])
    source = math.sqrt(4 * rf.BOLTZMANN * rf.T0 * 50)
    assert rf.noise_figure_db(freq, np.full(2, source), 5.2e9) == pytest.approx(0.0, abs=1e-9)
    assert rf.noise_figure_db(freq, np.full(2, source * math.sqrt(2)), 5.2e9) == pytest.approx(3.0103, abs=1e-4)
    assert rf.noise_figure_db(freq, np.full(2, source), 5.2e9, source_ohm=100) == pytest.approx(-3.0103, abs=1e-4)


def test_noise_table(tmp_path):
    source = math.sqrt(4 * rf.BOLTZMANN * rf.T0 * 50)
    path = write_table(tmp_path / "n.txt", "frequency", ["inoise_spectrum", "onoise_spectrum"],
                       [[5.1e9, 5.3e9], [2 * source, 2 * source], [1e-9, 1e-9]])
    assert rf.noise_figure_db(*rf.read_noise(path), 5.2e9) == pytest.approx(6.0206, abs=1e-4)
    assert 1.0 < rf.noise_figure_db(*rf.read_noise(CASES / "rf_noise.txt"), 5.2e9) < 5.0


def test_noise_without_inoise_raises(tmp_path):
    path = write_table(tmp_path / "n.txt", "frequency", ["onoise_spectrum"], [[5.1e9, 5.3e9], [1e-9, 1e-9]])
    with pytest.raises(rf.MeasureError):
        rf.read_noise(path)


# two-tone

def test_polynomial_iip3():
    time, out = two_tone()
    result = rf.iip3_dbm(time, out, 5.2e9, 5.3e9, dbm(0.02))
    expected = dbm(math.sqrt(4 / 3 * 5.0 / 20.0))
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert result["iip3_low_dbm"] == pytest.approx(result["iip3_high_dbm"], abs=0.01)


def tones_and_sidebands(louder, upper_tone=0.1):
    """Tones of 0.1 and upper_tone V at 5.2 and 5.3 GHz, and IM3 of 1 and 0.1 mV, the louder on one side."""
    time = np.arange(3201) / 200e9
    tone = lambda f, a: a * np.cos(2 * np.pi * f * time)  # noqa: E731
    low, high = (1e-3, 1e-4) if louder == "low" else (1e-4, 1e-3)
    out = tone(5.2e9, 0.1) + tone(5.3e9, upper_tone) + tone(5.1e9, low) + tone(5.4e9, high)
    return time, out, low, high


@pytest.mark.parametrize("louder", ["low", "high"])
def test_worse_sideband_is_reported(louder):
    time, out, _, _ = tones_and_sidebands(louder)
    result = rf.iip3_dbm(time, out, 5.2e9, 5.3e9, -30)
    assert result["iip3_dbm"] == pytest.approx(-30 + 10 * math.log10(0.1 / 1e-3), abs=1e-3)
    assert result[f"iip3_{louder}_dbm"] == result["iip3_dbm"]


def test_im3_slope_of_a_cubic():
    high = two_tone(level=0.02)
    low = two_tone(level=0.02 * 10 ** (-5 / 20))
    slope = rf.im3_slope((*low, 5.2e9, 5.3e9, -35), (*high, 5.2e9, 5.3e9, -30))
    assert slope == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("a3", [20.0, -20.0])
def test_im3_coefficient_of_a_cubic(a3):
    level, a1 = 0.02, 5.0
    time, out = two_tone(level=level, a1=a1, a3=a3)
    coefficient = rf.im3_coefficients(time, out, 5.2e9, 5.3e9)
    tone = a1 * level + 9 / 4 * a3 * level ** 3
    expected = 3 / 4 * a3 * level ** 3 / tone ** 3
    for side in ("c_low", "c_high"):
        assert coefficient[side].real == pytest.approx(expected, rel=1e-3)
        assert abs(coefficient[side].imag) < 1e-4 * abs(expected)


def test_im3_coefficient_keeps_each_sideband_and_its_phase():
    time = np.arange(3201) / 200e9 + 0.37e-9
    tone = lambda f, a, phase=0.0: a * np.cos(2 * np.pi * f * time + phase)
    out = tone(5.2e9, 1.0) + tone(5.3e9, 1.0) + tone(5.1e9, 0.01, 0.5) + tone(5.4e9, 0.03, -0.5)
    coefficient = rf.im3_coefficients(time, out, 5.2e9, 5.3e9)
    assert coefficient["c_low"] == pytest.approx(0.01 * np.exp(0.5j), abs=1e-6)
    assert coefficient["c_high"] == pytest.approx(0.03 * np.exp(-0.5j), abs=1e-6)


def test_im3_coefficient_does_not_depend_on_the_window_start():
    time, out = two_tone(a3=20.0)
    shifted = rf.im3_coefficients(time[:-37], out[37:], 5.2e9, 5.3e9)
    plain = rf.im3_coefficients(time, out, 5.2e9, 5.3e9)
    assert shifted["c_low"] == pytest.approx(plain["c_low"], rel=1e-6)


@pytest.mark.parametrize("louder", ["low", "high"])
def test_oip3_of_each_sideband(louder):
    time, out, low, high = tones_and_sidebands(louder, upper_tone=0.2)
    result = rf.oip3_dbm(time, out, 5.2e9, 5.3e9)
    expected = {"low": dbm(0.1) + 10 * math.log10(0.1 / low), "high": dbm(0.2) + 10 * math.log10(0.2 / high)}
    assert result["oip3_low_dbm"] == pytest.approx(expected["low"], abs=1e-3)
    assert result["oip3_high_dbm"] == pytest.approx(expected["high"], abs=1e-3)
    assert result["oip3_dbm"] == pytest.approx(min(expected.values()), abs=1e-3)


def test_garbled_two_tone_raises():
    time, out = two_tone()
    out = out.copy()
    out[-10] = np.nan
    with pytest.raises(rf.MeasureError):
        rf.im3_coefficients(time, out, 5.2e9, 5.3e9)
    with pytest.raises(rf.MeasureError):
        rf.oip3_dbm(time, out, 5.2e9, 5.3e9)
    with pytest.raises(rf.MeasureError):
        rf.oip3_dbm(*two_tone(), 5.2e9, 5.3e9, load_ohm=0)


def test_step_must_divide_the_period():
    time = np.arange(2000) * 7.3e-12
    with pytest.raises(rf.MeasureError):
        rf.tone_amplitudes(time, np.sin(time), 5.2e9, 5.3e9)


def test_record_shorter_than_a_period_raises():
    time, out = two_tone(length_ns=8)
    with pytest.raises(rf.MeasureError):
        rf.iip3_dbm(time, out, 5.2e9, 5.3e9, -30)


def test_uneven_step_raises():
    time, out = two_tone()
    time = time.copy()
    time[-100] += 2e-13
    with pytest.raises(rf.MeasureError):
        rf.tone_amplitudes(time, out, 5.2e9, 5.3e9)


# files and command line

def test_missing_file_raises(tmp_path):
    with pytest.raises(rf.MeasureError):
        rf.read_wrdata(tmp_path / "absent.txt")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(rfout)\n0 0.1\n1e-12 nan-ish\n")
    with pytest.raises(rf.MeasureError):
        rf.read_transient(path)
    path.write_text("time v(rfout)\n0 0.1 0.2\n")
    with pytest.raises(rf.MeasureError):
        rf.read_transient(path)


def test_command_line(tmp_path, capsys):
    time, out = two_tone()
    path = write_table(tmp_path / "tone.txt", "time", ["v(rfout)"], [time, out])
    assert rf.main(["twotone", str(path), "--pin", f"{dbm(0.02)}"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["iip3_dbm"]) == pytest.approx(dbm(math.sqrt(1 / 3)), abs=0.05)
    assert rf.main(["sparam", str(tmp_path / "absent.txt")]) == 1


def test_rollett_k_agrees_with_scikit_rf():
    freq = np.linspace(1e9, 10e9, 7)
    rng = np.random.default_rng(7)
    s = (rng.normal(size=(7, 2, 2)) + 1j * rng.normal(size=(7, 2, 2))) * 0.4
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s)
    assert np.allclose(rf.rollett_k(s), network.stability, rtol=1e-9)
