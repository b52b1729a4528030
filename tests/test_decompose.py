import math
import re

import numpy as np
import pytest

from benches.decompose import decompose as bench
from kayfold import rf

CORE = """.subckt lna_core g s1 x y vaux vdd vss
XM1_0 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_1 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM2_0 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
.ends lna_core
"""


def cubic_phasors(a1, a3, level=0.002):
    time = np.arange(16001) * 1e-12
    x = level * (np.cos(2 * np.pi * bench.F1 * time) + np.cos(2 * np.pi * bench.F2 * time))
    return rf.tone_phasors(time, a1 * x + a3 * x ** 3, bench.F1, bench.F2)


@pytest.mark.parametrize("a3", [-20.0, 7.0])
def test_cubic_gives_three_quarters_a3_over_a1_cubed(a3):
    figures = bench.output_figures(cubic_phasors(3.0, a3))
    expected = 3 * a3 / (4 * 3.0 ** 3)
    for side in ("c_low", "c_high"):
        assert figures[side].real == pytest.approx(expected, rel=1e-3)
        assert abs(figures[side].imag) < 1e-3 * abs(expected)


def test_worse_sideband_is_picked_either_way():
    phasor = cubic_phasors(3.0, -20.0)
    low_bad = dict(phasor, low=phasor["low"] * 2)
    high_bad = dict(phasor, high=phasor["high"] * 2)
    assert bench.output_figures(low_bad)["oip3_dbm"] == pytest.approx(bench.output_figures(low_bad)["oip3_low_dbm"])
    assert bench.output_figures(high_bad)["oip3_dbm"] == pytest.approx(bench.output_figures(high_bad)["oip3_high_dbm"])
    assert bench.output_figures(low_bad)["oip3_dbm"] == pytest.approx(bench.output_figures(phasor)["oip3_dbm"] - 10 * math.log10(2))


def test_missing_tone_raises():
    phasor = dict(cubic_phasors(3.0, -20.0), f2=0j)
    with pytest.raises(bench.DecomposeError):
        bench.output_figures(phasor)


def test_injection_line_reproduces_the_phasor():
    tones = {"f1": 1e-3 * np.exp(0.7j), "f2": 2e-3 * np.exp(-2.1j)}
    lines = bench.injection_sources(2.5e-3, tones).splitlines()
    time = np.arange(16001) * 1e-12
    total = np.zeros_like(time)
    for line in lines:
        offset, amplitude, frequency, _, _, phase = map(float, re.search(r"sin\((.*)\)", line).group(1).split())
        total += offset + amplitude * np.sin(2 * np.pi * frequency * time + math.radians(phase))
    measured = rf.tone_phasors(time, total, bench.F1, bench.F2)
    for key in ("f1", "f2"):
        assert abs(measured[key] - tones[key]) < 1e-3 * abs(tones[key])


def test_core_variants_move_m1_only():
    header, body = bench.subckt(CORE, "lna_core")
    measured = bench.core_variant(header, body, "measured")
    off = bench.core_variant(header, body, "output_side")
    assert measured[-1] == "Vm1 x m1_drain 0"
    assert all(line.split()[1:3] == ["m1_drain", "gate"] for line in measured if line.startswith("XM1"))
    assert all(line.split()[1:3] == ["m1_drain", "vss"] for line in off if line.startswith("XM1"))
    assert [line for line in measured if line.startswith("XM2")] == [body[2]]


def test_core_without_m1_raises():
    header, body = bench.subckt(CORE.replace("XM1_", "XQ1_"), "lna_core")
    with pytest.raises(bench.DecomposeError):
        bench.core_variant(header, body, "measured")


def test_missing_subckt_raises():
    with pytest.raises(bench.DecomposeError):
        bench.subckt(CORE, "lna_bias")
