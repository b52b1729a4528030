import shutil
from pathlib import Path

import pytest

from benches.sensitivity import sensitivity as bench
from benches.sensitivity import table
from kayfold.corners import pdk_models
from kayfold.netlist import records, subcircuit
from kayfold.ngspice import run

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "sensitivity_cells.spice").read_text()
LOG = CASES / "sensitivity_run.log"


def case(name):
    return next(found for found in bench.cases() if found.name == name)


def core(text):
    return subcircuit(text, "lna_core")[1]


def changes(name):
    """The core's records that the case removed and added, by name, and the records outside the core."""
    text, count = bench.edited(CELLS, case(name))
    before = {line.split()[0]: line for line in core(CELLS)}
    after = {line.split()[0]: line for line in core(text)}
    removed = {key: line for key, line in before.items() if after.get(key) != line}
    added = {key: line for key, line in after.items() if before.get(key) != line}
    outside = [line for line in records(text) if line not in core(text)]
    return removed, added, count, outside


# cases

def test_case_list():
    names = [found.name for found in bench.cases()]
    assert names == ["base", "g_20f", "x_20f", "y_20f", "x_wires_0.8", "x_wires_1.2",
                     "ct_0.9", "ct_1.1", "cc_0.9", "cc_1.1", "rs_0.9", "rs_1.1"]


def test_base_is_unchanged():
    assert bench.edited(CELLS, case("base")) == (CELLS, 0)


# netlist edits

@pytest.mark.parametrize("net", ["g", "x", "y"])
def test_added_capacitor_on_one_port(net):
    removed, added, count, _ = changes(f"{net}_20f")
    assert removed == {} and count == 1
    (line,) = added.values()
    words = line.split()
    assert words[1:3] == [net, "vss"]
    assert float(words[3]) == pytest.approx(20e-15, rel=1e-9)


@pytest.mark.parametrize("factor", [0.8, 1.2])
def test_every_capacitor_on_x_scaled(factor):
    removed, added, count, _ = changes(f"x_wires_{factor:g}")
    assert sorted(added) == ["Cw10", "Cw55", "Cw68", "Cw71"] and count == 4
    for name, line in added.items():
        old, new = removed[name].split(), line.split()
        assert new[:3] == old[:3]
        assert float(new[3]) / float(old[3]) == pytest.approx(factor, rel=1e-9)


@pytest.mark.parametrize("name, device, multiplier", [
    ("ct_0.9", "X78", 0.9), ("ct_1.1", "X78", 1.1), ("cc_0.9", "X9", 0.9), ("cc_1.1", "X9", 1.1),
    ("rs_0.9", "X205", 1 / 0.9), ("rs_1.1", "X205", 1 / 1.1),
])
def test_one_part_gets_its_multiplier(name, device, multiplier):
    removed, added, count, _ = changes(name)
    assert list(added) == [device] and count == 1
    old, new = removed[device].split(), added[device].split()
    assert new[:-1] == old
    assert new[-1].startswith("m=")
    assert float(new[-1][2:]) == pytest.approx(multiplier, rel=1e-9)


def test_an_existing_multiplier_is_multiplied():
    text = CELLS.replace("X78 x trap cap_cmim l=13.6u w=13.6u", "X78 x trap cap_cmim l=13.6u w=13.6u m=2")
    edited, _ = bench.edited(text, case("ct_1.1"))
    (line,) = [line for line in core(edited) if line.startswith("X78 ")]
    assert line.split()[-1] == "m=2.2"


@pytest.mark.parametrize("name", [found.name for found in bench.cases()])
def test_other_cells_are_untouched(name):
    *_, outside = changes(name)
    assert outside == [line for line in records(CELLS) if line not in core(CELLS)]
    assert "X1 x trap cap_cmim l=13.6u w=13.6u" in outside and "C1 x vss 1f" in outside


@pytest.mark.parametrize("name, old, new", [
    ("ct_1.1", "X78 x trap cap_cmim", "X78 x trap2 cap_cmim"),
    ("cc_0.9", "X9 x ccg cap_cmim", "X9 x ccg rhigh"),
    ("rs_1.1", "X205 ccg auxg vss rppd", "X205 ccg auxg2 vss rppd"),
    ("ct_0.9", "X17 vb2 vdd cap_cmim", "X17 trap x cap_cmim"),
    ("g_20f", ".subckt lna_core g s1", ".subckt lna_core gate s1"),
    ("x_20f", "ybias rfout t vb1 vb2 vaux vdd vss", "ybias rfout t vb1 vb2 vaux vdd gnd"),
    ("x_wires_0.8", "Cw68 vss x 5.00813e-14", "Cw68 vss x 50f!"),
    ("x_wires_1.2", ".subckt lna_core", ".subckt lna_core_other"),
])
def test_missing_or_doubled_device_or_net_fails(name, old, new):
    assert old in CELLS
    with pytest.raises(bench.SensitivityError):
        bench.edited(CELLS.replace(old, new), case(name))


def test_no_capacitor_on_x_fails():
    text = "\n".join(line for line in CELLS.splitlines() if not line.startswith(("Cw10", "Cw55", "Cw68", "Cw71", "+")))
    with pytest.raises(bench.SensitivityError, match="no capacitor on x"):
        bench.edited(text, case("x_wires_1.2"))


def kit_line(name, device, label, plus, minus):
    """The case's edited record of device, renamed and moved onto two other nets."""
    words = next(line for line in core(bench.edited(CELLS, case(name))[0]) if line.split()[0] == device).split()
    words[:3] = [label, plus, minus]
    return " ".join(words)


def test_the_multiplier_scales_the_kit_parts_exactly(tmp_path):
    """The edited Ct and Rs records in ngspice at tt: C by 0.9 and R by 1.1."""
    models = pdk_models()
    deck = [
        "multiplier check",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        "Vss vss 0 0",
        "Vc0 c0 0 dc 0 ac 1", kit_line("base", "X78", "Xc0", "c0", "0"),
        "Vc1 c1 0 dc 0 ac 1", kit_line("ct_0.9", "X78", "Xc1", "c1", "0"),
        "Vr0 r0 0 dc 0.1", kit_line("base", "X205", "Xr0", "r0", "0"),
        "Vr1 r1 0 dc 0.1", kit_line("rs_1.1", "X205", "Xr1", "r1", "0"),
        ".control",
        "op",
        "let resistance = i(vr0) / i(vr1)",
        "echo \"resistance = $&resistance\"",
        "ac lin 1 1e8 1e8",
        "let capacitance = imag(i(vc1)) / imag(i(vc0))",
        "echo \"capacitance = $&capacitance\"",
        ".endc",
        ".end",
    ]
    log = run("\n".join(deck) + "\n", tmp_path, "multiplier")
    figures = dict(line.split(" = ") for line in log.splitlines() if line.startswith(("resistance =", "capacitance =")))
    assert float(figures["capacitance"]) == pytest.approx(0.9, rel=1e-4)
    assert float(figures["resistance"]) == pytest.approx(1.1, rel=1e-4)


# depth and the held code

@pytest.mark.parametrize("on, off, depth", [
    ((18.0, 20.0), (16.0, 15.0), 3.0),
    ((20.0, 18.0), (15.0, 16.0), 3.0),
    ((15.0, 19.0), (16.0, 17.0), -1.0),
])
def test_depth_is_worse_sideband_over_worse_sideband(on, off, depth):
    figures = lambda pair: {"oip3_low_dbm": pair[0], "oip3_high_dbm": pair[1]}  # noqa: E731
    assert bench.depth_db(figures(on), figures(off)) == pytest.approx(depth)


@pytest.mark.parametrize("order", [(22, 28), (28, 22)])
def test_best_code_has_the_best_worse_sideband(order):
    by_code = {22: {"oip3_low_dbm": 21.0, "oip3_high_dbm": 16.0}, 28: {"oip3_low_dbm": 18.0, "oip3_high_dbm": 17.5}}
    assert bench.best_code({code: by_code[code] for code in order}) == 28


def test_best_code_of_nothing_fails():
    with pytest.raises(bench.SensitivityError):
        bench.best_code({})


def test_misses_are_the_cases_below_three_db():
    results = {"base": {"depth_db": 3.01}, "x_20f": {"depth_db": 2.99}, "ct_1.1": {"depth_db": -0.5}}
    assert bench.misses(results) == ["x_20f", "ct_1.1"]


def test_case_figures_and_line():
    on = {"oip3_low_dbm": 18.0, "oip3_high_dbm": 19.5, "gain_db": 11.2}
    off = {"oip3_low_dbm": 15.5, "oip3_high_dbm": 14.0, "gain_db": 11.4}
    figures = bench.case_figures(on, off)
    assert figures["depth_db"] == pytest.approx(4.0)
    assert figures["off_oip3_high_dbm"] == 14.0 and figures["gain_db"] == 11.2 and figures["off_gain_db"] == 11.4
    line = bench.case_line("x_20f", 28, figures)
    assert line.startswith("case x_20f code=28 depth_db=4.0000 ")
    assert table.CASE.match(line)


@pytest.mark.parametrize("names, error", [
    ("", None), ("x_20f", None), ("x_20f,nothing", "nothing"),
])
def test_case_selection(monkeypatch, names, error):
    monkeypatch.setenv("SENSITIVITY_CASES", names)
    if error:
        with pytest.raises(bench.SensitivityError, match=error):
            bench.selected()
    else:
        chosen = [found.name for found in bench.selected()]
        assert chosen == (["base", "x_20f"] if names else [found.name for found in bench.cases()])


# table

def test_table_reads_every_case():
    run_read = table.read_run(LOG)
    assert run_read.held_code == 28 and run_read.commit == "1a2b3c4"
    assert list(run_read.results) == [found.name for found in bench.cases()]
    assert run_read.results["x_20f"]["depth_db"] == pytest.approx(3.5)
    assert run_read.results["x_20f"]["off_oip3_high_dbm"] == pytest.approx(14.56)
    assert run_read.depth_min_db == pytest.approx(0.92)
    text = table.rst(run_read, LOG)
    assert "x_20f        20 fF from x to vss" in text
    assert "+3.50" in text and "18.00 / 18.40" in text
    assert "Below 3 dB: x_wires_0.8, x_wires_1.2, ct_0.9, ct_1.1, cc_0.9, cc_1.1, rs_0.9, rs_1.1." in text
    assert "(17.20 dBm at 22, 18.20 dBm at 28)" in text
    assert "Code 28 is at an end of the searched codes" in text
    assert "Not run" not in text


def edited_log(tmp_path, change):
    path = tmp_path / "command.log"
    path.write_text(change(LOG.read_text()))
    return path


def drop(prefix):
    return lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(prefix)) + "\n"


@pytest.mark.parametrize("change, error", [
    (drop("case ct_1.1 "), "no line for case ct_1.1"),
    (drop("case base "), "no base case"),
    (drop("held_code ="), "no held_code"),
    (drop("held_code_at_end"), "no held_code_at_end"),
    (drop("search code=28"), "no search line at the held code 28"),
    (lambda text: text.replace("search code=22 oip3_low_dbm=17.9000", "search code=22 oip3_low_dbm=x"), "unread search"),
    (drop("depth_min_db"), "no depth_min_db"),
    (drop("# commit"), "no commit"),
    (lambda text: text.replace("depth_db=3.5000 oip3", "depth_db=3.5000 oip3x"), "exactly the fields"),
    (lambda text: text.replace("case x_20f code=28 depth_db=3.5000", "case x_20f code=28 depth_db=1.7500"), "not its"),
    (lambda text: text.replace("case x_20f code=28", "case x_20f code=27"), "not at the held code"),
    (lambda text: text.replace("case x_20f ", "case x_30f "), "unknown case"),
    (lambda text: text.replace("depth_min_db = 0.9200", "depth_min_db = 1.8400"), "least case depth"),
    (lambda text: text.replace("depth_db=3.5000 ", "depth_db=3.5000 depth_db=3.5000 "), "exactly the fields"),
    (lambda text: text.replace(" off_gain_db=11.4400\ncase x_wires_0.8", "\ncase x_wires_0.8"), "exactly the fields"),
    (lambda text: text + "error: ngspice exited 1 on code_28.sp\n", "ngspice exited"),
    (lambda text: text.replace("off_gain_db=11.4400", "off_gain_db=nan", 1), "unread case line"),
])
def test_table_garbled_or_missing_fails(tmp_path, change, error):
    with pytest.raises(table.TableError, match=error):
        table.read_run(edited_log(tmp_path, change))


def test_table_twice_the_same_case_fails(tmp_path):
    line = next(line for line in LOG.read_text().splitlines() if line.startswith("case g_20f "))
    with pytest.raises(table.TableError, match="twice"):
        table.read_run(edited_log(tmp_path, lambda text: text + line + "\n"))


def test_table_partial_run_names_what_was_not_run(tmp_path):
    path = edited_log(tmp_path, drop("case ct_1.1 "))
    text = table.rst(table.read_run(path, partial=True), path)
    assert "Not run: ct_1.1." in text


def test_table_without_log_fails(tmp_path, capsys):
    assert table.main([str(tmp_path / "command.log")]) == 1
    assert "no run log" in capsys.readouterr().err


def test_table_main_prints_rst(tmp_path, capsys):
    shutil.copy(LOG, tmp_path / "command.log")
    assert table.main([str(tmp_path / "command.log")]) == 0
    assert "The depth at code 28, held in every case" in capsys.readouterr().out


def test_table_held_code_inside_the_list(tmp_path):
    path = edited_log(tmp_path, lambda text: text.replace("held_code_at_end = 1", "held_code_at_end = 0"))
    assert "at an end of the searched codes" not in table.rst(table.read_run(path), path)
