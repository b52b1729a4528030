"""The branch mismatch bench: which devices keep their mismatch, and reading its prints."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "mismatch"))

import branch  # noqa: E402
from kayfold.wholecircuit import BenchError  # noqa: E402

CELLS = (ROOT / "tests" / "cases" / "branch" / "cells.spice").read_text()


def device(text, name):
    return next(line for line in text.splitlines() if line.split() and line.split()[0] == name)


def test_only_the_kept_group_keeps_its_mismatch():
    text = branch.isolate(CELLS, ["d1"])
    assert not device(text, "XMn1a").endswith("mm_ok=0")
    for name in ("XMp0", "XMp1a", "XMn2a", "XRda", "XMp2a", "XRb1", "XM1_0", "XM2_0", "XA0"):
        assert device(text, name).endswith(" mm_ok=0"), name
    # a capacitor has no mismatch switch, and cells outside lna_bias and lna_core keep theirs
    assert device(text, "XCin") == device(CELLS, "XCin")
    assert device(text, "XMx") == device(CELLS, "XMx")


def test_two_groups_and_no_group():
    text = branch.isolate(CELLS, ["m1", "d2"])
    for name in ("XM1_0", "XMn2a", "XRda", "XMp2a"):
        assert "mm_ok" not in device(text, name), name
    assert device(text, "XMn1a").endswith(" mm_ok=0")
    assert all("mm_ok" in device(branch.isolate(CELLS, []), name) for name in ("XM1_0", "XMp0", "XA0"))


def test_unknown_group_fails():
    with pytest.raises(BenchError, match="unknown group"):
        branch.isolate(CELLS, ["d3"])


def test_group_without_devices_fails():
    with pytest.raises(BenchError, match="no device in group aux"):
        branch.isolate(CELLS.replace("XA0 x auxg", "* removed"), ["d1"])


def test_missing_cell_and_missing_end_fail():
    with pytest.raises(BenchError, match="0 definitions of lna_core"):
        branch.isolate(CELLS.replace(".subckt lna_core", ".subckt other_core"), ["d1"])
    with pytest.raises(BenchError, match="lna_core has no .ends"):
        branch.isolate(CELLS[:CELLS.index(".ends lna_core")], ["d1"])


def test_device_already_switched_fails():
    with pytest.raises(BenchError, match="cannot set mm_ok"):
        branch.isolate(CELLS.replace("w=6.3u l=0.13u ng=1", "w=6.3u l=0.13u ng=1 mm_ok=1"), ["d1"])


LOG = """Circuit: Kayfold branch currents
i(l.xdut.xls.l1) = 2.486500e-03
i(l.xdut.xlo.l1) = 4.174700e-03
"""


def test_prints_are_read_in_milliamps_by_name():
    assert branch.read_prints(LOG) == pytest.approx({"i_m1_ma": 2.4865, "i2_ma": 4.1747})


def test_missing_or_garbled_print_fails():
    with pytest.raises(BenchError, match="no value of i\\(l.xdut.xlo.l1\\)"):
        branch.read_prints(LOG.replace("i(l.xdut.xlo.l1) = 4.174700e-03\n", ""))
    with pytest.raises(BenchError, match="not a number"):
        branch.read_prints(LOG.replace("4.174700e-03", "4.17x"))
    with pytest.raises(BenchError, match="not a number"):
        branch.read_prints(LOG.replace("2.486500e-03", "nan"))
