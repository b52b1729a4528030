import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches.decompose import decompose as bench
from kayfold import rf
from kayfold.netlist import NetlistError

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


# the drawn core's top, its loads and the figures added for it

BLOCKS = (Path(__file__).parent / "cases" / "decompose_blocks.spice").read_text()


def drawn(analog=None):
    return bench.Circuit("drawn", {
        "lna_core": BLOCKS, "lna_bias": BLOCKS, "coil": BLOCKS,
        "kayfold_analog": analog or (bench.ROOT / "circuits" / "kayfold_analog.spice").read_text(),
    })


def top_lines(text):
    return [line for line in text.splitlines() if not line.startswith(".")]


def test_top_drops_the_calibration_and_ties_its_nets_to_vss():
    lines = top_lines(drawn().top("native"))
    cells = [bench.instance(line)[2] for line in lines if line.startswith("X")]
    assert not {"aux_dac", "aux_replica", "comparator"} & set(cells)
    assert not [line for line in lines if line.startswith(("XPvrep", "XPvthr"))]
    assert [line for line in lines if line.startswith("XPvdac")] == ["XPvdac vdac vss cparasitic c=10f"]
    wires = [bench.instance(line)[1] for line in lines if line.startswith("Xwires")]
    assert wires == [["g", "s1", "x", "y", "t", "vss", "vss", "vss"]]
    assert not [line for line in lines if "Cload" in line]


@pytest.mark.parametrize("net", ["g", "x", "y"])
def test_load_goes_on_its_net_alone(net):
    lines = top_lines(drawn().top("native", net))
    assert [line for line in lines if "Cload" in line] == [f"XCload {net} vss cparasitic c=2e-14"]


def test_load_on_a_missing_net_raises():
    with pytest.raises(bench.DecomposeError):
        drawn().top("native", "vrep")


def test_analog_without_core_raises():
    analog = (bench.ROOT / "circuits" / "kayfold_analog.spice").read_text().replace(" lna_core\n", " lna_other\n")
    with pytest.raises(bench.DecomposeError):
        drawn(analog).top("native")


def test_deck_names_the_load_and_the_settings():
    text = bench.deck(drawn(), "native", "load_y", "header.spice", "cells.spice", 1.08, load="y")
    assert text.splitlines()[0] == "Kayfold IM3 decomposition: drawn, native, 20 fF on y"
    assert "Vdd vdd 0 1.08" in text
    assert "option method=gear reltol=0.0001 klu" in text
    assert "tran 1e-12 1.6e-08 0 1e-12" in text


def test_intercepts_agree_with_the_output_tones():
    phasor = cubic_phasors(3.0, -20.0)
    phasor = dict(phasor, f2=phasor["f2"] * 0.8, high=phasor["high"] * 1.7)
    figures = bench.output_figures(phasor)
    found = bench.intercepts(figures["c_low"], figures["c_high"], figures["tone_ratio"])
    for key in ("oip3_low_dbm", "oip3_high_dbm", "oip3_dbm"):
        assert found[key] == pytest.approx(figures[key], abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.2, 0.4), (0.4j, -0.2)])
def test_intercepts_pick_the_worse_sideband_either_way(low, high):
    found = bench.intercepts(low, high, 1.0)
    assert found["oip3_low_dbm"] - found["oip3_high_dbm"] == pytest.approx(10 * math.log10(abs(high) / abs(low)))
    assert found["oip3_dbm"] == pytest.approx(min(found["oip3_low_dbm"], found["oip3_high_dbm"]))
    # c = 0.1 V^-2 into 50 ohm intercepts at 100 mW
    assert bench.intercepts(0.1, 0.1, 1.0)["oip3_dbm"] == pytest.approx(20.0)


@pytest.mark.parametrize("low, high, ratio", [(0, 0.1, 1.0), (0.1, complex("nan"), 1.0), (0.1, 0.1, 0.0)])
def test_intercepts_refuse_a_missing_term(low, high, ratio):
    with pytest.raises(bench.DecomposeError):
        bench.intercepts(low, high, ratio)


def test_interaction_is_the_native_less_both_parts():
    native = {"c_low": 0.15 - 0.25j, "c_high": 0.06 - 0.37j, "tone_ratio": 1.0}
    m1_alone = {"c_low": 0.61 - 0.36j, "c_high": 0.59 - 0.35j}
    output_side = {"c_low": -0.19 + 0.14j, "c_high": -0.16 + 0.10j}
    rest = bench.interaction(native, m1_alone, output_side)
    assert rest["c_low"] == pytest.approx(-0.27 - 0.03j)
    assert rest["c_high"] == pytest.approx(-0.37 - 0.12j)
    assert rest["oip3_dbm"] == pytest.approx(rest["oip3_high_dbm"])


def test_turn_wraps_and_keeps_its_sign():
    assert bench.turn_deg(np.exp(-1j * math.radians(170)), np.exp(1j * math.radians(170))) == pytest.approx(20)
    assert bench.turn_deg(np.exp(1j * math.radians(170)), np.exp(-1j * math.radians(170))) == pytest.approx(-20)
    assert bench.turn_deg(-0.3 + 0.0j, 0.3 + 0.3j) == pytest.approx(135)
    with pytest.raises(bench.DecomposeError):
        bench.turn_deg(0.1, 0)


def aux_rows(oip3):
    rows = {"native": {"oip3_dbm": 14.0}}
    rows.update({bench.aux_name(volts): {"oip3_dbm": value} for volts, value in zip(bench.AUX_VOLTS, oip3)})
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_best_aux_either_way(order):
    oip3 = [13.0, 14.5, 18.0, 16.0, 12.0, 11.0, 10.0][::order]
    volts, depth = bench.best_aux(aux_rows(oip3))
    assert volts == bench.AUX_VOLTS[oip3.index(18.0)]
    assert depth == pytest.approx(4.0)


def test_missing_aux_run_raises():
    rows = aux_rows([13.0] * len(bench.AUX_VOLTS))
    del rows[bench.aux_name(0.30)]
    with pytest.raises(KeyError):
        bench.best_aux(rows)


def figure_rows(loads):
    row = bench.output_figures(cubic_phasors(3.0, -20.0))
    rows = {"native": row, "m1_alone": row, "output_side": row,
            "interaction": bench.interaction(row, row, dict(row, c_low=-row["c_low"], c_high=-row["c_high"]))}
    rows.update({bench.aux_name(volts): row for volts in bench.AUX_VOLTS})
    rows.update({bench.load_name(net): dict(row, c_low=row["c_low"] * 1j) for net in loads})
    return rows


def test_table_lists_every_part_and_the_loads_at_tt():
    text = bench.table(figure_rows(bench.LOADED_NETS), "tt")
    assert "2f interaction (the rest)" in text
    assert "aux gate at 0.38 V" in text
    assert "20 fF on g" in text and "20 fF on y" in text
    load_line = next(line for line in text.splitlines() if line.startswith("20 fF on x"))
    assert "+90, +0" in load_line


def test_table_without_loads_has_one_table():
    text = bench.table(figure_rows(()), "ss_cold")
    assert text.startswith("corner ss_cold")
    assert "fF on" not in text


def test_unknown_row_raises():
    with pytest.raises(bench.DecomposeError):
        bench.condition("first_cut_native")


def test_transfer_without_an_im3_point_raises(tmp_path):
    shutil.copyfile(Path(__file__).parent / "cases" / "decompose_ac_short.txt", tmp_path / "native_ac.txt")
    with pytest.raises(bench.DecomposeError):
        bench.transfer(tmp_path, "native")


def test_transfer_reads_each_frequency(tmp_path):
    shutil.copyfile(Path(__file__).parent / "cases" / "decompose_ac.txt", tmp_path / "native_ac.txt")
    found = bench.transfer(tmp_path, "native")
    assert found["low"]["rfout"] == pytest.approx(-19.143018240 - 50.651896425j)
    assert found["f2"]["x"] == pytest.approx(-27.124154343 - 3.0786965067j)
    assert found["high"]["m1"] == pytest.approx(-0.064541721620 - 0.29597109221j)


def test_drawn_circuit_takes_the_drawn_view_only():
    assert bench.drawn_circuit(Path(__file__).parent / "cases" / "decompose_blocks.spice").label == "drawn"
    with pytest.raises(NetlistError):
        bench.drawn_circuit(bench.ROOT / "circuits" / "lna_core.spice")
