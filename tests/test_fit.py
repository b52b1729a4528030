import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kayfold import model

ROOT = Path(__file__).parent.parent
GATE, DRAIN = (model.NODES.index(port) for port in model.AUX_PORTS)


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_table(path, freq, columns):
    """A wrdata table as ngspice writes it for an AC run: the scale once, then real and imaginary parts."""
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    rows = [" ".join(f"{value:.12e}" for value in [f] + [part for name in columns
                                                          for part in (columns[name][row].real, columns[name][row].imag)])
            for row, f in enumerate(freq)]
    Path(path).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


# a small linear network on the model's nodes, one admittance matrix a frequency

def admittance(freq, seed):
    generator = np.random.default_rng(seed)
    size = len(model.NODES)
    matrix = generator.normal(size=(len(freq), size, size)) + 1j * generator.normal(size=(len(freq), size, size))
    return 0.02 * matrix + 0.3 * np.eye(size)


def injections():
    """Each drive as currents into the nodes, as the fit deck applies them."""
    size = len(model.NODES)
    currents = {}
    for drive, plus, minus, amperes in [("source", "v(m1_gate)", None, 0.02), ("m1", "v(x)", "v(s1)", 1.0),
                                        ("m2", "v(x)", "v(xdut.y)", 1.0), ("aux", "v(x)", None, 1.0),
                                        ("gate", "v(m1_gate)", "v(s1)", 1.0),
                                        ("auxg", "v(xdut.xcore.auxg)", None, -model.AUX_SHIFT_SIEMENS)]:
        vector = np.zeros(size, complex)
        # a device's injection runs through it from plus to minus, so it draws from plus
        vector[model.NODES.index(plus)] -= amperes
        if minus:
            vector[model.NODES.index(minus)] += amperes
        currents[drive] = vector
    return currents


def solve(matrix, freq_rows):
    tables = {}
    for drive, vector in injections().items():
        freq = model.sweep_of(drive).frequencies()
        rows = np.rint((freq - model.AC_OFFSET) / model.AC_STEP).astype(int)
        volts = np.linalg.solve(matrix[rows], np.broadcast_to(vector, (len(rows), len(vector)))[..., None])[..., 0]
        tables[drive] = (freq, {name: volts[:, index] for index, name in enumerate(model.NODES)})
    return tables


def port_change(freq, seed):
    generator = np.random.default_rng(seed)
    change = 1e-3 * (generator.normal(size=(len(freq), 2, 2)) + 1j * generator.normal(size=(len(freq), 2, 2)))
    change[:, 0, 1] *= 0.1
    return change


def with_change(matrix, change):
    changed = matrix.copy()
    for row, column in np.ndindex(2, 2):
        changed[:, (GATE, DRAIN)[row], (GATE, DRAIN)[column]] += change[:, row, column]
    return changed


def test_network_carried_through_the_aux_is_the_network_solved_with_it():
    grid = model.sweep_of("aux").frequencies()
    matrix, change = admittance(grid, 1), port_change(grid, 2)
    carried = model.update_network(solve(matrix, grid), change)
    direct = solve(with_change(matrix, change), grid)
    for drive, (freq, values) in direct.items():
        assert np.allclose(carried[drive][0], freq)
        for name in model.NODES:
            assert np.allclose(carried[drive][1][name], values[name], rtol=1e-9, atol=1e-15), (drive, name)


@pytest.mark.parametrize("fault", ["sign", "transpose"])
def test_a_wrong_admittance_does_not_carry_the_network(fault):
    grid = model.sweep_of("aux").frequencies()
    matrix, change = admittance(grid, 3), port_change(grid, 4)
    wrong = -change if fault == "sign" else np.swapaxes(change, 1, 2)
    carried = model.update_network(solve(matrix, grid), wrong)
    direct = solve(with_change(matrix, change), grid)
    assert not np.allclose(carried["m1"][1]["v(rfout)"], direct["m1"][1]["v(rfout)"], rtol=1e-3)


def test_no_change_leaves_the_network_as_it_was():
    grid = model.sweep_of("aux").frequencies()
    nodes = solve(admittance(grid, 5), grid)
    carried = model.update_network(nodes, np.zeros((len(grid), 2, 2), complex))
    assert all(np.array_equal(carried[drive][1][name], nodes[drive][1][name]) for drive in nodes for name in model.NODES)


def test_a_drive_off_the_grid_is_refused():
    grid = model.sweep_of("aux").frequencies()
    nodes = solve(admittance(grid, 6), grid)
    freq, values = nodes["source"]
    nodes["source"] = (freq + 0.5e8, values)
    with pytest.raises(model.ModelError, match="grid"):
        model.update_network(nodes, np.zeros((len(grid), 2, 2), complex))


def test_carried_from_both_sides_cancels_what_moves_with_the_aux_current():
    grid = model.sweep_of("aux").frequencies()
    matrix, aux_change = admittance(grid, 7), port_change(grid, 8)
    # a change elsewhere in the network, linear in the aux current, that the two-port leaves out
    elsewhere = np.zeros_like(matrix)
    elsewhere[:, model.NODES.index("v(xdut.y)"), model.NODES.index("v(xdut.y)")] = 0.004
    elsewhere[:, model.NODES.index("v(x)"), model.NODES.index("v(xdut.y)")] = -0.002j

    def solved(share, aux_share):
        return solve(with_change(matrix + share * elsewhere, aux_share * aux_change), grid)

    low, high, share = solved(0.0, 0.0), solved(1.0, 1.0), 0.3
    target = solved(share, share)
    from_low = model.update_network(low, share * aux_change)
    from_high = model.update_network(high, (share - 1) * aux_change)
    blended = model.blend(from_low, from_high, 1 - share)

    def miss(nodes):
        return max(np.max(np.abs(nodes[drive][1][name] - target[drive][1][name]) / np.max(np.abs(target[drive][1][name])))
                   for drive in target for name in model.NODES)

    assert miss(from_low) > 1e-3 and miss(from_high) > 1e-3
    assert miss(blended) < 0.05 * min(miss(from_low), miss(from_high))


def test_blend_weighs_each_side_and_refuses_unlike_sweeps():
    freq = np.array([1.0, 2.0])
    low = {"m1": (freq, {"v(x)": np.array([1.0, 2.0])})}
    high = {"m1": (freq, {"v(x)": np.array([3.0, 6.0])})}
    assert np.allclose(model.blend(low, high, 0.75)["m1"][1]["v(x)"], [1.5, 3.0])
    assert np.allclose(model.blend(high, low, 0.75)["m1"][1]["v(x)"], [2.5, 5.0])
    with pytest.raises(model.ModelError, match="differ"):
        model.blend(low, {"m1": (freq + 1, high["m1"][1])}, 0.5)


# the aux bank's admittance from its two AC tables

def test_bank_admittance_keeps_its_terminals_and_sign(tmp_path):
    grid = model.sweep_of("aux").frequencies()
    ones = np.ones(len(grid), complex)
    # one volt on the gate: 1 uS into the gate, 400 uS into the drain; on the drain: 2 uS and 30 uS
    write_table(tmp_path / "bank_5_gate.txt", grid, {"i(vbank_gate)": -1e-6 * ones, "i(vbank_drain)": -4e-4 * ones})
    write_table(tmp_path / "bank_5_drain.txt", grid, {"i(vbank_gate)": -2e-6 * ones, "i(vbank_drain)": -3e-5 * ones})
    y = model.read_admittance(tmp_path, 5)
    assert y.shape == (len(grid), 2, 2)
    assert y[0, 0, 0] == pytest.approx(1e-6) and y[0, 1, 0] == pytest.approx(4e-4)
    assert y[0, 0, 1] == pytest.approx(2e-6) and y[0, 1, 1] == pytest.approx(3e-5)


def test_bank_table_missing_or_garbled_raises(tmp_path):
    with pytest.raises(model.ModelError, match="bank_5_gate.txt"):
        model.read_admittance(tmp_path, 5)
    (tmp_path / "bank_5_gate.txt").write_text("frequency i(vbank_gate)\n1e3 nonsense\n")
    with pytest.raises(model.ModelError):
        model.read_admittance(tmp_path, 5)


# the AC sweeps and their tables

def test_every_product_lies_on_the_grid_and_the_source_sees_the_tones():
    grid = model.sweep_of("m1").frequencies()
    assert len(grid) == model.GRID_POINTS == 107
    for index in model.FIRST + model.SECOND + [model.LOW, model.HIGH]:
        assert np.sum(np.abs(grid - model.AC_OFFSET - abs(model.frequency(index))) < 1.0) == 1
    source = model.sweep_of("source").frequencies()
    assert np.allclose(source - model.AC_OFFSET, [5.2e9, 5.3e9, 5.4e9])
    assert np.allclose(model.sweep_of("ld").frequencies() - model.AC_OFFSET, [5.2e9])
    assert model.sweep_of("source").command() == "ac lin 3 5200001000 5400001000"


def test_a_table_with_another_count_of_points_raises(tmp_path):
    sweep = model.sweep_of("source")
    freq = sweep.frequencies()
    values = {name: np.ones(len(freq), complex) for name in model.NODES}
    write_table(tmp_path / "ac_3_source.txt", freq, values)
    assert len(model.read_nodes(tmp_path, 3, ["source"])["source"][0]) == 3
    # 'ac lin 2' gives one point in ngspice
    write_table(tmp_path / "ac_3_source.txt", freq[:1], {name: value[:1] for name, value in values.items()})
    with pytest.raises(model.ModelError, match="1 points, not the sweep's 3"):
        model.read_nodes(tmp_path, 3, ["source"])
    write_table(tmp_path / "ac_3_source.txt", freq - model.AC_OFFSET, values)
    with pytest.raises(model.ModelError, match="not the sweep's"):
        model.read_nodes(tmp_path, 3, ["source"])
    write_table(tmp_path / "ac_3_source.txt", freq, dict(values, **{"v(x)": np.full(3, np.nan + 0j)}))
    with pytest.raises(model.ModelError, match="NaN"):
        model.read_nodes(tmp_path, 3, ["source"])


def test_network_reads_each_probe_at_its_frequency():
    grid = model.sweep_of("m1").frequencies()
    values = {name: (index + 1) * (grid - model.AC_OFFSET) / 1e9 + 0j for index, name in enumerate(model.NODES)}
    nodes = {drive: (model.sweep_of(drive).frequencies(), {name: value[np.rint(
        (model.sweep_of(drive).frequencies() - model.AC_OFFSET) / model.AC_STEP).astype(int)]
        for name, value in values.items()}) for drive in ["source", "m1"]}
    network = model.network_of(nodes, 7)
    # out is the first node, x the fourth, s1 the third: m1.vds = x - s1 = (4 - 3) f
    assert network("m1", "out", model.LOW) == pytest.approx(5.1)
    assert network("m1", "m1.vds", model.HIGH) == pytest.approx(5.4)
    assert network("m1", "m1.vds", (-1, 2)) == pytest.approx(5.4)
    assert network("m1", "out", (0, 0)) == pytest.approx(0.0)
    assert network("source", "out", (0, 1)) == pytest.approx(5.3)
    with pytest.raises(model.ModelError, match="no transfer from m2"):
        network("m2", "out", (1, 0))


# the fit deck

def test_code_bits_follow_the_level_of_vcode():
    lines = bench().bit_sources().splitlines()
    assert [line.split()[0] for line in lines] == ["Bd4", "Bd3", "Bd2", "Bd1", "Bd0"]
    for code in range(32):
        bits = []
        for line in lines:
            expression = line.split("v = ", 1)[1].replace("v(vdd)", "1.2").replace("v(code)", repr(float(code)))
            bits.append(eval(expression, {"floor": math.floor}))  # noqa: S307
        assert bits == [1.2 * (code >> bit & 1) for bit in range(4, -1, -1)]


def test_network_is_solved_at_three_codes_and_checked_at_a_fourth():
    assert model.network_codes(range(32)) == [0, 16, 31] and model.check_code(range(32)) == 24
    assert model.network_codes(range(3)) == [0, 1, 2] and model.check_code(range(3)) is None
    assert model.network_codes([0]) == [0] and model.check_code([0]) is None


def test_fit_decks_sweep_once_and_solve_the_network_at_four_codes_only():
    module = bench()
    netlist = ROOT / "tests" / "cases" / "model_extracted_core.spice"
    (sweeps, network), circuit, bank = module.fit_decks("header.spice", netlist, 1.2, noise=False)
    assert "dc vcode 0 31 1" in sweeps and "wrnodev nodes.txt" in sweeps and "ac lin" not in sweeps
    assert ".include nodesets.spice" in network and ".include nodesets.spice" not in sweeps
    assert not any(line.startswith("dc ") for line in network.splitlines())
    assert sorted({int(line.split("_")[1]) for line in network.splitlines() if line.startswith("wrdata ac_")}) == [
        0, 16, 24, 31]
    assert network.count("ac lin 107 1000 10600001000") == 3 * 5 + 4
    assert not any(f"ac_16_{coil}.txt" in network for coil in model.COILS) and not circuit["noise"]
    assert network.count("wrdata unit_") == len(module.UNIT_OFFSETS) and "wrdata unit_" not in sweeps
    assert len(bank) == 2
    (_, noisy), _, _ = module.fit_decks("header.spice", netlist, 1.2)
    assert all(f"wrdata ac_16_{coil}.txt" in noisy for coil in model.COILS)
    with pytest.raises(module.FitDeckError, match="steps of one"):
        module.fit_decks("header.spice", netlist, 1.2, codes=[0, 2])


def test_nodesets_keep_the_circuit_and_leave_the_held_nets():
    module = bench()
    text = ("* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n.ic v(vdd_rf) = 1.2\n.ic v(x) = 1.18153767\n"
            ".ic v(probe_m1) = 0\n.ic v(xdut.xcore.auxg) = 0.319715\n.ic v(code) = 31\n")
    assert module.nodesets(text).splitlines() == [".nodeset v(x) = 1.18153767", ".nodeset v(xdut.xcore.auxg) = 0.319715"]
    with pytest.raises(module.FitDeckError, match="not '.ic"):
        module.nodesets(text + ".ic v(xdut.y) = garbled\n")
    with pytest.raises(module.FitDeckError, match="no net of the circuit"):
        module.nodesets(".ic v(x) = 1.1\n")


def test_device_deck_biases_the_bank_at_every_code():
    module = bench()
    states = {code: {"v(xdut.xcore.auxg)": 0.2 + 0.01 * code, "v(x)": 1.1 + 0.001 * code} for code in range(3)}
    deck = module.device_deck("header.spice", ["XA_bank bank_drain bank_gate 0 0 sg13_lv_nmos w=5u l=0.13u"],
                              states, range(3))
    assert "alter vbank_gate dc = 0.22" in deck and "alter vbank_drain dc = 1.102" in deck
    assert sum(line.startswith("wrdata bank_") for line in deck.splitlines()) == 6
    assert "XA_bank bank_drain bank_gate 0 0" in deck and "unit" not in deck


def test_network_check_reads_gain_and_both_sidebands():
    device = model.Polynomial.single("dev", 1e-3, 0.05, 0.0, 0.4)

    def network(scale, low_scale=1.0):
        def transfer(drive, probe, f):
            if drive == "source":
                return {"dev": 3.0 * scale, "out": -100 * 0.05 * 3.0 * scale}[probe]
            if probe == "out":
                return -100.0 * (low_scale if abs(f - 5.1e9) < 1e3 else 1.0)
            return 0.0
        return model.Network(transfer)

    fit = model.CodeFit(0, {}, {"dev": device}, network(1.0), {}, None, None)
    assert max(model.network_error_db(fit, network(1.0)).values()) == pytest.approx(0.0, abs=1e-12)
    errors = model.network_error_db(fit, network(1.0, low_scale=1.1))
    assert errors["lower IIP3"] == pytest.approx(20 * math.log10(1.1) / 2, rel=1e-6) and errors["upper IIP3"] < 1e-12
    errors = model.network_error_db(model.CodeFit(0, {}, {"dev": device}, network(1.0, low_scale=1.1), {}, None, None),
                                    network(1.0))
    assert errors["lower IIP3"] == pytest.approx(20 * math.log10(1.1) / 2, rel=1e-6)
    assert model.network_error_db(fit, network(1.05))["gain"] == pytest.approx(20 * math.log10(1.05), rel=1e-6)
