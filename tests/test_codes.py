import math

import numpy as np
import pytest

from kayfold import rf
from tests.test_rf import write_sp, write_table


# worst over codes

def test_worst_picks_the_low_value_in_both_orders():
    assert rf.worst({0: 12.0, 16: 10.5, 31: 13.0}, "min") == (16, 10.5)
    assert rf.worst({31: 13.0, 16: 10.5, 0: 12.0}, "min") == (16, 10.5)


def test_worst_picks_the_high_value_in_both_orders():
    assert rf.worst({0: -11.0, 16: -9.0, 31: -12.0}, "max") == (16, -9.0)
    assert rf.worst({31: -12.0, 16: -9.0, 0: -11.0}, "max") == (16, -9.0)


@pytest.mark.parametrize("bad", [{}, {0: math.nan}, {0: 1.0, 1: math.inf}])
def test_worst_refuses_empty_or_broken_input(bad):
    with pytest.raises(rf.MeasureError):
        rf.worst(bad, "min")


def test_worst_refuses_an_unknown_sense():
    with pytest.raises(rf.MeasureError):
        rf.worst({0: 1.0}, "lowest")


# maxima of the IIP3 sweep

def test_one_peak_is_one_maximum():
    assert rf.count_maxima({0: -5.0, 1: -3.0, 2: -1.0, 3: -4.0}) == 1


def test_two_peaks_are_two_maxima():
    assert rf.count_maxima({0: -5.0, 1: -1.0, 2: -4.0, 3: -2.0, 4: -6.0}) == 2


def test_a_plateau_and_an_end_peak_count_once_each():
    assert rf.count_maxima({0: -1.0, 1: -3.0, 2: -2.0, 3: -2.0, 4: -5.0}) == 2


def test_maxima_need_consecutive_finite_codes():
    with pytest.raises(rf.MeasureError):
        rf.count_maxima({0: 1.0, 2: 2.0})
    with pytest.raises(rf.MeasureError):
        rf.count_maxima({0: 1.0, 1: math.nan})
    with pytest.raises(rf.MeasureError):
        rf.count_maxima({})


# figures from a bench folder

def write_code(folder, code, s21):
    freq = np.linspace(5.1e9, 5.4e9, 31)
    write_sp(folder / f"sp_band_{code}.txt", freq, 0.2, s21, 0.01, 0.1)
    wide = np.logspace(8, np.log10(25e9), 50)
    write_sp(folder / f"sp_wide_{code}.txt", wide, 0.2, s21, 0.01, 0.1)


def test_code_figures_take_the_worst_gain(tmp_path):
    write_code(tmp_path, 0, 5.0)
    write_code(tmp_path, 16, 3.0)
    write_code(tmp_path, 31, 4.0)
    result = rf.code_figures(tmp_path, [0, 16, 31], "sparam")
    assert result["s21_db_code16"] == pytest.approx(20 * math.log10(3.0))
    assert result["s21_db"] == pytest.approx(20 * math.log10(3.0))
    assert result["s11_db"] == pytest.approx(20 * math.log10(0.2))


def test_code_figures_fail_on_a_missing_code(tmp_path):
    write_code(tmp_path, 0, 5.0)
    with pytest.raises(rf.MeasureError):
        rf.code_figures(tmp_path, [0, 16], "sparam")


def test_noise_figures_take_the_worst_code(tmp_path):
    freq = np.linspace(5.05e9, 5.35e9, 31)
    source = math.sqrt(4 * rf.BOLTZMANN * rf.T0 * 50)
    for code, factor in ((0, 2.0), (31, 4.0)):
        write_table(tmp_path / f"noise_{code}.txt", "frequency", ["inoise_spectrum", "onoise_spectrum"],
                    [freq, np.full(31, source * math.sqrt(factor)), np.full(31, 1e-9)])
    result = rf.code_figures(tmp_path, [0, 31], "noise")
    assert result["nf_db_code0"] == pytest.approx(10 * math.log10(2.0), abs=1e-6)
    assert result["nf_db"] == pytest.approx(10 * math.log10(4.0), abs=1e-6)
