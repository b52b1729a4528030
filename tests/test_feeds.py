from pathlib import Path

import pytest

from kayfold import feeds, netlist

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "feeds_schematic.spice").read_text()
EXTRACTED = (CASES / "feeds_extracted.spice").read_text()


def test_fingers_per_feed_come_from_the_schematic_rf_instances():
    assert feeds.drawn_fingers(SCHEMATIC, "core") == {"gate": 3, "vb2": 4}


def test_each_extracted_finger_gets_the_rest_of_its_feed():
    text, added = feeds.restore_feeds(EXTRACTED, "core", feeds.drawn_fingers(SCHEMATIC, "core"))
    assert added == 3
    lines = text.splitlines()
    assert "Rfeed_X0 gate gate_feed_x0 80" in lines
    assert "X0 x gate_feed_x0 s1 vss sg13_lv_nmos w=5u l=0.13u pre_layout=0 rfmode=1" in lines
    assert "Rfeed_X1 gate gate_feed_x1 80" in lines
    # two of four fingers: one more rgo of the PMOS's 22 ohm
    assert "Rfeed_X2 vb2 vb2_feed_x2 22" in lines
    assert "X3 y y vss vss sg13_lv_nmos w=5u l=0.13u pre_layout=0" in lines
    assert "Cw0 x vss 1e-15" in lines


def test_a_device_on_an_unknown_gate_or_with_too_many_fingers_fails():
    fingers = feeds.drawn_fingers(SCHEMATIC, "core")
    with pytest.raises(feeds.FeedError, match="gate vb1"):
        feeds.restore_feeds(EXTRACTED.replace("X0 x gate s1", "X0 x vb1 s1"), "core", fingers)
    with pytest.raises(feeds.FeedError, match="more than the 4"):
        feeds.restore_feeds(EXTRACTED.replace("w=10u l=0.13u ng=2", "w=25u l=0.13u ng=5"), "core", fingers)


def test_a_missing_cell_or_a_schematic_without_rf_devices_fails():
    with pytest.raises(netlist.NetlistError, match="0 subcircuits lna_core"):
        feeds.restore_feeds(EXTRACTED, "lna_core", {"gate": 3})
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        feeds.drawn_fingers(SCHEMATIC.replace(".ends core", ""), "core")
    with pytest.raises(feeds.FeedError, match="no RF-model devices"):
        feeds.drawn_fingers(SCHEMATIC.replace("rfmode=1", "rfmode=0"), "core")
    with pytest.raises(feeds.FeedError, match="3 and 2 fingers"):
        feeds.drawn_fingers(SCHEMATIC.replace("XM1_1 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3",
                                              "XM1_1 x gate s1 vss sg13_lv_nmos w=10u l=0.13u ng=2"), "core")
