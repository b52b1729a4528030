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
