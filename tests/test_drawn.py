import shutil
from pathlib import Path

import pytest

from kayfold import drawn, rf

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "cases" / "model_extracted_core.spice"
SCHEMATIC = ROOT / "circuits" / "lna_core.spice"


def test_an_extracted_block_passes_and_counts_its_devices():
    assert drawn.require_extracted(EXTRACTED, "lna_core") == 7


def test_the_schematic_block_fails():
    with pytest.raises(drawn.NetlistError, match="not the extracted layout: 45 of 45"):
        drawn.require_extracted(SCHEMATIC, "lna_core")


def test_one_device_without_the_post_layout_model_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED.read_text().replace("X4 vss auxg x vss sg13_lv_nmos ad=1.6p pd=10.6u as=1.6p ps=10.6u w=5u l=0.13u pre_layout=0",
                                                  "X4 vss auxg x vss sg13_lv_nmos ad=1.6p pd=10.6u as=1.6p ps=10.6u w=5u l=0.13u"))
    with pytest.raises(drawn.NetlistError, match="1 of 7 devices lack pre_layout=0, the first X4"):
        drawn.require_extracted(path, "lna_core")


def test_a_missing_netlist_cell_or_end_fails(tmp_path):
    with pytest.raises(drawn.NetlistError, match="no netlist"):
        drawn.require_extracted(tmp_path / "cells.spice", "lna_core")
    with pytest.raises(drawn.NetlistError, match="0 subcircuits aux_replica"):
        drawn.require_extracted(EXTRACTED, "aux_replica")
    path = tmp_path / "cut.spice"
    path.write_text(EXTRACTED.read_text().replace(".ends lna_core", ""))
    with pytest.raises(drawn.NetlistError, match="no .ends"):
        drawn.require_extracted(path, "lna_core")


def test_codes_refuses_a_run_on_the_schematic_core(tmp_path, capsys):
    shutil.copy(SCHEMATIC, tmp_path / "cells.spice")
    assert rf.main(["codes", "sparam", str(tmp_path), "--drawn", "lna_core"]) == 1
    assert "not the extracted layout" in capsys.readouterr().err


# the drawn view: the extraction's RF fingers regrouped into the schematic's instances

DRAWN_SCHEMATIC = ROOT / "tests" / "cases" / "drawn_schematic.spice"
DRAWN_EXTRACTED = ROOT / "tests" / "cases" / "drawn_extracted.spice"


def _devices(text, cell="core"):
    from kayfold.netlist import mos_devices, subcircuit
    return {words[0]: words for words in mos_devices(subcircuit(text, cell)[1])}


def test_regroup_puts_back_the_schematics_instances_with_the_summed_areas():
    text, summary = drawn.regroup(DRAWN_EXTRACTED.read_text(), DRAWN_SCHEMATIC.read_text(), "core")
    assert summary == [("XM1_0", 6, 2), ("XM2_0", 4, 1)]
    devices = _devices(text)
    # the six NMOS fingers, drawn either way round: 3p on x and 9p on s1 in all, shared by two
    m1 = dict(word.split("=") for word in devices["XM1_1"][6:])
    assert devices["XM1_1"][1:6] == ["x", "gate", "s1", "vss", "sg13_lv_nmos"]
    assert (m1["ng"], m1["w"], m1["pre_layout"], m1["rfmode"]) == ("3", "15u", "0", "1")
    assert float(m1["ad"]) == pytest.approx(0.5e-12 * 6 / 2)
    assert float(m1["as"]) == pytest.approx(1.5e-12 * 6 / 2)
    assert float(m1["pd"]) == pytest.approx(2e-6 * 6 / 2)
    assert float(m1["ps"]) == pytest.approx(4e-6 * 6 / 2)
    # every other device and capacitor is kept, the fingers are gone
    assert "X3" in devices and "Cw0 x vss 1e-15" in text
    assert not any(name in devices for name in ("X0", "X1", "X2", "X5", "X6", "X7", "X8", "X9", "X10"))
    assert len([name for name in devices if name.startswith("XM")]) == 3


def test_regroup_refuses_fingers_that_miss_the_drawn_width_or_a_group():
    short = DRAWN_EXTRACTED.read_text().replace("X10 s1 gate x vss sg13_lv_nmos", "X10 s1 gate y vss sg13_lv_nmos")
    with pytest.raises(drawn.NetlistError, match="X10 on gate gate between s1 and y matches no RF instance"):
        drawn.regroup(short, DRAWN_SCHEMATIC.read_text(), "core")
    dropped = "\n".join(line for line in DRAWN_EXTRACTED.read_text().splitlines() if not line.startswith("X10 "))
    with pytest.raises(drawn.NetlistError, match="add up to 25 um in 5 fingers, not the schematic's 30 um in 6"):
        drawn.regroup(dropped, DRAWN_SCHEMATIC.read_text(), "core")
    longer = DRAWN_EXTRACTED.read_text().replace("ps=2u w=5u l=0.13u pre_layout=0 rfmode=1\nX7",
                                                 "ps=2u w=5u l=0.26u pre_layout=0 rfmode=1\nX7")
    with pytest.raises(drawn.NetlistError, match="X10 has l=0.26u"):
        drawn.regroup(longer, DRAWN_SCHEMATIC.read_text(), "core")
    garbled = DRAWN_EXTRACTED.read_text().replace("ad=0.5p", "ad=half", 1)
    with pytest.raises(drawn.NetlistError, match="is not a number"):
        drawn.regroup(garbled, DRAWN_SCHEMATIC.read_text(), "core")


def test_the_drawn_view_passes_and_the_fingers_fail(tmp_path):
    text, _ = drawn.regroup(DRAWN_EXTRACTED.read_text(), DRAWN_SCHEMATIC.read_text(), "core")
    path = tmp_path / "drawn.spice"
    path.write_text(text)
    assert drawn.require_drawn(path, "core") == 4
    with pytest.raises(drawn.NetlistError, match="10 RF devices of one finger, the first X0"):
        drawn.require_drawn(DRAWN_EXTRACTED, "core")


def test_main_writes_the_view_and_fails_on_a_missing_file(tmp_path, capsys):
    out = tmp_path / "drawn" / "core.spice"
    assert drawn.main([str(DRAWN_EXTRACTED), str(DRAWN_SCHEMATIC), "core", str(out)]) == 0
    assert out.read_text().startswith("* core as drawn: written by kayfold/drawn.py")
    assert drawn.main([str(tmp_path / "none.spice"), str(DRAWN_SCHEMATIC), "core", str(out)]) == 1
    assert "no netlist" in capsys.readouterr().err
