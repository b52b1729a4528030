import importlib.util
import math
import shutil
import threading
from pathlib import Path

import numpy as np
import pytest
from scipy.special import iv

from kayfold import model

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
COILS = {"lg": 4.05e-9, "ls": 0.36e-9, "ld": 1.18e-9, "lo": 2.5e-9, "lt": 2.2975e-9}
OFFSETS = [0.01 * step for step in range(-4, 5)]
LOAD = 100.0


def single_device(device, gain, feedback=None, phase=0.0):
    """One device whose controlling voltage is gain times the source, loaded by LOAD.

    feedback maps a frequency to the device's own transimpedance there (its injection
    back onto its controlling voltage); elsewhere it is zero.
    """
    feedback = feedback or {}
    gm = device.gm()

    def transfer(drive, probe, f):
        if drive == "source":
            return {"dev": gain * np.exp(1j * phase), "out": -LOAD * gm * gain * np.exp(1j * phase)}[probe]
        if probe == "out":
            return -LOAD
        for key, value in feedback.items():
            if abs(key - f) < 1e3:
                return value
        return 0.0

    return model.Network(transfer), {"dev": device}


# cubic device

@pytest.mark.parametrize("g3", [-0.4, 0.4])
def test_cubic_device_iip3(g3):
    g1, gain = 0.05, 3.0
    network, devices = single_device(model.Polynomial.single("dev", 1e-3, g1, 0.0, g3), gain)
    result = model.two_tone(network, devices, -30.0)
    amplitude = gain * model.tone_volts(-30.0)
    tone = abs(g1 * amplitude + 9 / 4 * g3 * amplitude ** 3)
    im3 = 3 / 4 * abs(g3) * amplitude ** 3
    expected = -30.0 + 10 * math.log10(tone / im3)
    assert result["iip3_low_dbm"] == pytest.approx(expected, abs=1e-9)
    assert result["iip3_high_dbm"] == pytest.approx(expected, abs=1e-9)
    assert abs(result["im3_low"]) == pytest.approx(LOAD * im3, rel=1e-9)
    # small-signal intercept: A^2 = 4/3 |g1/g3| at the device, referred to the source
    small = 10 * math.log10((4 / 3 * g1 / abs(g3)) / gain ** 2 / (8 * 50 * 1e-3))
    assert result["iip3_dbm"] == pytest.approx(small, abs=0.3)


def test_cubic_sign_sets_compression():
    network, devices = single_device(model.Polynomial.single("dev", 1e-3, 0.05, 0.0, -0.4), 3.0)
    compressive = model.two_tone(network, devices)
    network, devices = single_device(model.Polynomial.single("dev", 1e-3, 0.05, 0.0, 0.4), 3.0)
    expansive = model.two_tone(network, devices)
    assert abs(compressive["tone1"]) < abs(expansive["tone1"])
    assert compressive["im3_low"] == pytest.approx(-expansive["im3_low"], rel=1e-9)


# exponential device

def test_exponential_im3_is_the_bessel_product():
    current, n_ut = 20e-6, 0.036
    source = model.tone_volts(-30.0)
    gain, phase = 1.2 * n_ut / source, 0.7
    network, devices = single_device(model.Exponential(current, n_ut, "dev"), gain, phase=phase)
    result = model.two_tone(network, devices)
    alpha = 1.2
    expected = current * 2 * iv(2, alpha) * iv(1, alpha)
    assert abs(result["im3_low"]) == pytest.approx(LOAD * expected, rel=1e-9)
    # 2 arg A - arg B, then the load's sign
    assert np.angle(-result["im3_low"]) == pytest.approx(phase, abs=1e-9)
    # past cubic: the Bessel product exceeds the cubic term by about a third here
    cubic = 3 / 4 * current / (6 * n_ut ** 3) * (alpha * n_ut) ** 3
    assert 1.25 < expected / cubic < 1.45
    assert devices["dev"].mean_rise(alpha * n_ut / 2, alpha * n_ut / 2) == pytest.approx(iv(0, alpha) ** 2)


def test_exponential_meets_the_cubic_at_small_swing():
    current, n_ut = 20e-6, 0.036
    gain = 0.05 * n_ut / model.tone_volts(-30.0)
    exponential = model.two_tone(*single_device(model.Exponential(current, n_ut, "dev"), gain))
    cubic = model.Polynomial.single("dev", current, current / n_ut, current / (2 * n_ut ** 2),
                                    current / (6 * n_ut ** 3))
    polynomial = model.two_tone(*single_device(cubic, gain))
    assert exponential["im3_low"] == pytest.approx(polynomial["im3_low"], rel=0.01)
    assert exponential["tone1"] == pytest.approx(polynomial["tone1"], rel=1e-4)


def test_charge_current_leads_its_charge_by_the_target_frequency():
    charge = model.Charge(("dev",), 0.0, {(2,): 7e-14, (3,): -1.5e-13})
    first = {"dev": (0.013j, 0.012j)}
    plain = model.Polynomial(("dev",), 0.0, charge.terms)
    low = charge.third(first, model.LOW, {})
    assert low == pytest.approx(2j * math.pi * 5.1e9 * plain.mixing(first, model.LOW), rel=1e-12)
    assert low == pytest.approx(2j * math.pi * 5.1e9 * 3 * -1.5e-13 * 0.013j ** 2 * np.conj(0.012j), rel=1e-9)
    assert charge.mixing(first, (0, 0)) == 0
    assert charge.mixing(first, (2, 0)) == pytest.approx(2j * math.pi * 10.4e9 * 7e-14 * 0.013j ** 2, rel=1e-9)


def test_measured_exponential_law_gives_the_bessel_product():
    current, n_ut = 20e-6, 0.036
    voltage = np.linspace(0.15, 0.45, 301)
    law = model.Law(voltage, current * np.exp((voltage - 0.3) / n_ut))
    gain = 1.2 * n_ut / model.tone_volts(-30.0)
    curve = model.two_tone(*single_device(model.Curve(law, 0.3, "dev"), gain))
    bessel = model.two_tone(*single_device(model.Exponential(current, n_ut, "dev"), gain))
    assert curve["im3_low"] == pytest.approx(bessel["im3_low"], rel=1e-4)
    assert curve["tone1"] == pytest.approx(bessel["tone1"], rel=1e-6)


def test_drain_modulated_exponential_is_the_bessel_product_of_the_barrier_swing():
    # i = I exp((vg + sigma vd) / nUt): the barrier swings by a + sigma c at each tone
    current, n_ut, sigma = 20e-6, 0.036, 0.08
    voltage = np.linspace(0.1, 0.5, 401)
    law = model.Law(voltage, current * np.exp((voltage - 0.3) / n_ut))
    curve = model.Curve(law, 0.3, "gate", drain="drain", dibl=sigma)
    gate, drain = 0.011 * np.exp(0.4j), 0.014 * np.exp(1.5j)
    first = {"gate": (gate, gate), "drain": (drain, drain)}
    barrier = gate + sigma * drain
    alpha = 2 * abs(barrier) / n_ut
    expected = current * iv(2, alpha) * iv(1, alpha) * np.exp(1j * np.angle(barrier))
    assert curve.mixing(first, model.LOW) == pytest.approx(expected, rel=1e-6)
    assert curve.controls == ("gate", "drain")
    # the drain's slope is sigma times the gate's
    assert curve.slope(first, (1, 0), "drain") == pytest.approx(sigma * curve.slope(first, (1, 0), "gate"), rel=1e-12)
    # without DIBL the drain does nothing
    plain = model.Curve(law, 0.3, "gate", drain="drain", dibl=0.0)
    alpha = 2 * abs(gate) / n_ut
    assert plain.mixing(first, model.LOW) == pytest.approx(
        current * iv(2, alpha) * iv(1, alpha) * np.exp(1j * np.angle(gate)), rel=1e-6)


def aux_sweep(path, sigma, levels=(1.17, 1.2, 1.23)):
    """An aux sweep table whose current is I0 exp((vg + sigma vx) / nUt), x 18 mV below vdd_rf."""
    names = ["v-sweep", "i(l.xdut.xld.l1)", "i(l.xdut.xls.l1)", "i(l.xdut.xlo.l1)", "v(vdd_rf)", "v(x)",
             "v(xdut.xcore.auxg)"]
    rows = []
    for level in levels:
        for gate in np.linspace(0.2, 0.4, 41):
            aux = 5e-6 * np.exp((gate - 0.3 + sigma * (level - 1.2)) / 0.036)
            rows.append([0.0, 6.7e-3 + aux, 2.5e-3, 4.2e-3, level, level - 0.018, gate])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("sigma", [0.0, 0.025, 0.06])
def test_aux_law_reads_its_dibl_factor(tmp_path, sigma):
    aux_sweep(tmp_path / "aux.txt", sigma)
    state = {"v(vdd_rf)": 1.2, "v(xdut.xcore.auxg)": 0.31}
    law, dibl = model.fit_aux_law(tmp_path / "aux.txt", state)
    assert dibl == pytest.approx(sigma, abs=1e-5)
    assert law(0.31) == pytest.approx(5e-6 * np.exp(0.01 / 0.036), rel=1e-6)


def test_aux_law_refuses_a_sweep_without_its_drain_levels(tmp_path):
    aux_sweep(tmp_path / "aux.txt", 0.03, levels=(1.17, 1.2))
    with pytest.raises(model.ModelError, match="not three"):
        model.fit_aux_law(tmp_path / "aux.txt", {"v(vdd_rf)": 1.2, "v(xdut.xcore.auxg)": 0.31})
    aux_sweep(tmp_path / "aux.txt", 0.03, levels=(1.1, 1.13, 1.16))
    with pytest.raises(model.ModelError, match="middle level"):
        model.fit_aux_law(tmp_path / "aux.txt", {"v(vdd_rf)": 1.2, "v(xdut.xcore.auxg)": 0.31})
    aux_sweep(tmp_path / "aux.txt", -0.05)
    with pytest.raises(model.ModelError, match="DIBL factor"):
        model.fit_aux_law(tmp_path / "aux.txt", {"v(vdd_rf)": 1.2, "v(xdut.xcore.auxg)": 0.31})
    text = (tmp_path / "aux.txt").read_text().replace("v(x) ", "v(y) ")
    (tmp_path / "aux.txt").write_text(text)
    with pytest.raises(model.ModelError, match="no column v\\(x\\)"):
        model.fit_aux_law(tmp_path / "aux.txt", {"v(vdd_rf)": 1.2, "v(xdut.xcore.auxg)": 0.31})


def test_quartic_charge_current_is_j_w_times_its_charge_product():
    # q = Q4 v^4 holds even products only: at 2f1 it is Q4 (4 a^2 |a|^2 + 12 a^2 |b|^2)
    charge = model.Charge(("dev",), 0.0, {(4,): 2.6e-13})
    a, b = 0.013j, 0.012j
    first = {"dev": (a, b)}
    product = 2.6e-13 * (4 * a ** 2 * abs(a) ** 2 + 12 * a ** 2 * abs(b) ** 2)
    assert charge.mixing(first, (2, 0)) == pytest.approx(2j * math.pi * 10.4e9 * product, rel=1e-9)
    assert abs(charge.mixing(first, model.LOW)) < 1e-12 * abs(charge.mixing(first, (2, 0)))


def test_combined_injection_is_the_sum_of_its_drives():
    def transfer(drive, probe, f):
        return {"aux": 3.0 + 1.0j, "m2": 1.0 - 2.0j}[drive] * f / 1e9

    network = model.Network(transfer, {"y": {"aux": 1.0, "m2": -1.0}})
    assert network("y", "out", (1, 0)) == pytest.approx((2.0 + 3.0j) * 5.2)
    assert network("y", "out", (-1, 0)) == pytest.approx((2.0 - 3.0j) * 5.2)
    with pytest.raises(KeyError):
        network("z", "out", (1, 0))


def test_law_refuses_a_swing_past_its_ends():
    voltage = np.linspace(0.25, 0.36, 32)
    law = model.Law(voltage, 5e-6 * np.exp((voltage - 0.25) / 0.036))
    curve = model.Curve(law, 0.34, "dev")
    with pytest.raises(model.ModelError, match="leaves its measured law"):
        curve.mixing({"dev": (0.01, 0.01)}, model.LOW)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.Law(voltage[::-1], 5e-6 * np.exp(voltage[::-1] / 0.036))


# memory terms

def test_reactive_difference_impedance_flips_the_sidebands():
    device = model.Polynomial.single("dev", 1e-3, 0.05, 0.2, 0.3)
    network, devices = single_device(device, 3.0, feedback={0.1e9: 40j})
    result = model.two_tone(network, devices)
    low = result["im3_low"] / (result["tone1"] ** 2 * np.conj(result["tone2"]))
    high = result["im3_high"] / (result["tone2"] ** 2 * np.conj(result["tone1"]))
    assert low.real == pytest.approx(high.real, rel=1e-6)
    assert low.imag == pytest.approx(-high.imag, rel=1e-6)
    assert abs(low.imag) > 0.1 * abs(low.real)
    assert result["iip3_low_dbm"] == pytest.approx(result["iip3_high_dbm"], abs=1e-6)


@pytest.mark.parametrize("low_worse", [True, False])
def test_worse_sideband_follows_the_2f_impedance(low_worse):
    near, far = (30.0, 10.0) if low_worse else (10.0, 30.0)
    device = model.Polynomial.single("dev", 1e-3, 0.05, 0.2, 0.0)
    network, devices = single_device(device, 3.0, feedback={10.4e9: near, 10.6e9: far})
    result = model.two_tone(network, devices)
    worse = result["iip3_low_dbm"] if low_worse else result["iip3_high_dbm"]
    better = result["iip3_high_dbm"] if low_worse else result["iip3_low_dbm"]
    assert result["iip3_dbm"] == worse
    assert better > worse + 4
    assert abs(result["im3_low"]) / abs(result["im3_high"]) == pytest.approx(near / far, rel=1e-9)


# noise

def test_coil_in_series_with_the_source_adds_its_resistance():
    inductance = 1.2e-9
    resistance = 2 * math.pi * 5.2e9 * inductance / 10

    def transfer(drive, probe, f):
        return {"source": 2.0 + 1.0j, "lx": 2.0 + 1.0j}[drive]

    network = model.Network(transfer)
    nf = model.noise_figure_db(network, {}, {"lx": inductance}, 290.0 - 273.15, 0.036)
    assert nf == pytest.approx(10 * math.log10(1 + resistance / 50), abs=1e-9)
    hot = model.noise_figure_db(network, {}, {"lx": inductance}, 127.0, 0.036)
    assert hot == pytest.approx(10 * math.log10(1 + resistance / 50 * 400.15 / 290), abs=1e-9)


def test_gamma_is_shot_noise_in_weak_inversion():
    n_ut = 0.036
    n = n_ut / model.thermal_volts(27.0)
    assert model.gamma(1 / n_ut, n_ut, 27.0) == pytest.approx(n / 2, rel=1e-9)
    assert model.gamma(0.2 / n_ut, n_ut, 27.0) > n / 2
    with pytest.raises(model.ModelError):
        model.gamma(2 / n_ut, n_ut, 27.0)


# fits

def test_fit_recovers_a_known_polynomial():
    center = 0.534
    voltage = np.linspace(0.47, 0.62, 41)
    dv = voltage - center
    current = 2.5e-3 + 0.027 * dv + 0.097 * dv ** 2 + 0.14 * dv ** 3 - 0.6 * dv ** 4 + 1.5 * dv ** 5
    fit = model.fit_polynomial(("vgs",), [voltage], current, [center], 5)
    assert fit.current == pytest.approx(2.5e-3, rel=1e-9)
    assert fit.terms[(1,)] == pytest.approx(0.027, rel=1e-6)
    assert fit.terms[(2,)] == pytest.approx(0.097, rel=1e-6)
    assert fit.terms[(3,)] == pytest.approx(0.14, rel=1e-5)


def test_fit_recovers_a_drain_cross_term():
    gate, drain = np.meshgrid(np.linspace(-0.08, 0.08, 17), np.linspace(-0.3, 0.2, 11))
    gate, drain = gate.ravel() + 0.62, drain.ravel() + 0.67
    dg, dd = gate - 0.62, drain - 0.67
    current = 3e-3 + 0.031 * dg + 0.002 * dd + 0.087 * dg ** 2 - 0.05 * dg * dd + 0.022 * dg ** 3 + 0.3 * dg ** 2 * dd
    fit = model.fit_polynomial(("vsg", "vsd"), [gate, drain], current, [0.62, 0.67], 3)
    assert fit.gm() == pytest.approx(0.031, rel=1e-6)
    assert fit.terms[(0, 1)] == pytest.approx(0.002, rel=1e-6)
    assert fit.terms[(1, 1)] == pytest.approx(-0.05, rel=1e-6)
    assert fit.terms[(2, 1)] == pytest.approx(0.3, rel=1e-6)
    assert fit.terms[(0, 2)] == pytest.approx(0.0, abs=1e-9)


def test_two_controls_mix_like_one_when_the_drain_follows():
    # i = g3 (vg + vd)^3 with vd = vg in phase is i = 8 g3 vg^3
    pair = model.Polynomial(("dev", "drain"), 1e-3, {(1, 0): 0.05, (3, 0): 0.1, (2, 1): 0.3, (1, 2): 0.3, (0, 3): 0.1})
    alone = model.Polynomial.single("dev", 1e-3, 0.05, 0.0, 0.8)
    first = {"dev": (0.02, 0.015), "drain": (0.02, 0.015)}
    assert pair.mixing(first, (2, -1)) == pytest.approx(alone.mixing(first, (2, -1)), rel=1e-12)
    assert alone.mixing(first, (2, -1)) == pytest.approx(3 * 0.8 * 0.02 ** 2 * 0.015, rel=1e-12)


def test_fit_recovers_the_aux_law():
    gate = 0.25 + 0.0036 * np.arange(32) + 1e-4 * np.sin(np.arange(32))
    current = 3e-6 * np.exp((gate - gate[0]) / 0.037)
    for index in (0, 15, 31):
        fit = model.fit_exponential(gate, current, index)
        assert fit.n_ut == pytest.approx(0.037, rel=1e-6)
        assert fit.current == pytest.approx(current[index], rel=1e-12)


# garbled input

def test_fit_refuses_bad_sweeps():
    voltage = np.linspace(0.4, 0.6, 21)
    current = voltage ** 2
    with pytest.raises(model.ModelError, match="too few"):
        model.fit_polynomial(("v",), [voltage[:7]], current[:7], [0.5], 5)
    with pytest.raises(model.ModelError, match="NaN"):
        model.fit_polynomial(("v",), [voltage], np.where(voltage > 0.55, np.nan, current), [0.5], 3)
    with pytest.raises(model.ModelError, match="outside"):
        model.fit_polynomial(("v",), [voltage], current, [0.7], 3)
    with pytest.raises(model.ModelError, match="outside"):
        model.fit_polynomial(("v", "d"), [voltage, np.full(21, 0.6)], current, [0.5, 0.6], 2)
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_exponential(voltage[:3], -current[:3], 1)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.fit_exponential(voltage[::-1], current, 1)


def test_missing_fit_tables_raise(tmp_path):
    with pytest.raises(model.ModelError, match="state.txt"):
        model.read_fit(tmp_path, range(3), COILS, 10, OFFSETS, 5)


def test_state_rows_must_be_the_codes(tmp_path):
    shutil.copyfile(CASES / "model_op.txt", tmp_path / "state.txt")
    assert model.read_state(tmp_path, [0])[0]["v(x)"] == pytest.approx(1.17971759)
    with pytest.raises(model.ModelError, match="rows are codes"):
        model.read_state(tmp_path, [0, 1])
    with pytest.raises(model.ModelError, match="rows are codes"):
        model.read_state(tmp_path, [1])


def test_codes_must_run_in_steps_of_one():
    assert model.contiguous(range(3, 6)) == [3, 4, 5]
    for codes in ([], [0, 2], [3, 2]):
        with pytest.raises(model.ModelError):
            model.contiguous(codes)


@pytest.mark.parametrize("case, message", [
    ("model_op_nan.txt", "NaN"),
    ("model_op_garbled.txt", "not numbers"),
    ("model_op_no_gate.txt", "no column v\\(xdut.xcore.auxg\\)"),
])
def test_garbled_operating_point_raises(tmp_path, case, message):
    shutil.copyfile(CASES / case, tmp_path / "state.txt")
    with pytest.raises(model.ModelError, match=message):
        model.read_fit(tmp_path, [0], COILS, 10, OFFSETS, 5)


def test_coil_law_is_checked(tmp_path):
    shutil.copyfile(CASES / "model_op.txt", tmp_path / "state.txt")
    wrong = dict(COILS, ld=2 * COILS["ld"])
    with pytest.raises(model.ModelError, match="coil ld"):
        model.read_fit(tmp_path, [0], wrong, 10, OFFSETS, 5)
    # the good table passes the coil check and then misses its sweeps
    with pytest.raises(model.ModelError, match="m1_0_0.txt"):
        model.read_fit(tmp_path, [0], COILS, 10, OFFSETS, 5)


def test_spice_numbers():
    assert model.spice_number("2.2975n") == pytest.approx(2.2975e-9)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("50") == 50.0
    with pytest.raises(model.ModelError):
        model.spice_number("{lg}")


# fit deck text

def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probe_copies_keep_every_instance_and_add_no_device():
    module = bench()
    analog_text = (ROOT / "circuits" / "kayfold_analog.spice").read_text()
    core_text = (ROOT / "circuits" / "lna_core.spice").read_text()
    analog, probes, coils = module.probe_copy(analog_text)
    core, units, unit, bank = module.probe_core(core_text)
    assert set(coils) == set(model.COILS) and probes[:4] == ["m1", "m2", "aux", "gate"]
    assert units == sum(1 for line in core_text.splitlines() if line.startswith("XM1_"))
    assert len(bank) == sum(1 for line in core_text.splitlines() if line.startswith("XA"))
    assert unit.startswith("sg13_lv_nmos") and "rfmode=1" in unit
    for original, copy in ((analog_text, analog), (core_text, core)):
        names = [line.split()[0] for line in original.splitlines() if line[:1] and line[:1] in "xX"]
        copied = [line.split()[0] for line in copy.splitlines() if line[:1] and line[:1] in "xX"]
        assert copied == names
        assert all(line[:1] in "xXgGeE*.+" or not line.strip() for line in copy.splitlines())


def test_probe_core_finds_extracted_fingers_by_their_nets():
    module = bench()
    text = (ROOT / "tests" / "cases" / "model_extracted_core.spice").read_text()
    core, units, unit, bank = module.probe_core(text)
    assert units == 3
    assert unit.split()[0] == "sg13_lv_nmos" and "w=5u" in unit.split()
    # either way round, an aux finger lands with its drain on bank_drain and its gate on bank_gate
    nets = sorted(tuple(line.split()[1:5]) for line in bank)
    assert nets and all(set(words) == {"bank_drain", "bank_gate", "0"} and words[1] == "bank_gate" and words[3] == "0"
                        for words in nets)
    assert all(line.split()[5] == "sg13_lv_nmos" for line in bank)
    assert "Gprobe_gate gate s1 probe_gate 0 1" in core
    assert "Gshift_aux vss auxg shift_aux" in core
    with pytest.raises(module.FitDeckError, match="gate nets"):
        module.probe_core(text.replace("X5 x auxg vss", "X5 x vb1 vss"))
    with pytest.raises(module.FitDeckError, match="M1"):
        module.probe_core(text.replace("X1 s1 gate x", "X1 s1 vb1 x"))


def test_probe_copy_refuses_a_circuit_without_coils():
    module = bench()
    text = ".subckt kayfold_analog a b vss\nXcore a b x s1 y lna_core\n.ends kayfold_analog\n"
    with pytest.raises(module.FitDeckError, match="no coil"):
        module.probe_copy(text)
    with pytest.raises(module.FitDeckError, match="lna_core"):
        module.probe_core(text)


# figures at the parked and the best code

def model_figures(best=22):
    rows = {}
    for code, iip3 in ((22, 5.10), (28, 3.52)):
        rows[code] = {"iip3_dbm": iip3, "iip3_low_dbm": iip3 + 0.4, "iip3_high_dbm": iip3, "iip3_bessel_dbm": iip3 - 1,
                      "gain_db": 18.0, "nf_db": 2.1}
    return {"codes": rows, "best_code": best, "iip3_maxima": 1, "network_check_db": 0.05}


def two_tone_run(iip3, spread):
    return {"iip3_dbm": iip3, "iip3_low_dbm": iip3 + spread, "iip3_high_dbm": iip3, "gain_db": 17.5}


def test_agreement_reads_each_code_from_its_own_run():
    runs = {28: two_tone_run(2.82, 0.3), 22: two_tone_run(6.35, 0.9)}
    result = bench().agreement(model_figures(), 28, runs)
    assert result["code"] == 28 and result["best_code"] == 22
    assert result["model_iip3_dbm"] == 3.52 and result["transistor_iip3_dbm"] == 2.82
    assert result["iip3_error_db"] == pytest.approx(0.70, abs=1e-9)
    assert result["transistor_iip3_low_dbm"] == pytest.approx(3.12)
    # the model sits below the transistors here, above them at the parked code
    assert result["best_model_iip3_dbm"] == 5.10 and result["best_transistor_iip3_dbm"] == 6.35
    assert result["best_iip3_error_db"] == pytest.approx(1.25, abs=1e-9)
    assert result["best_transistor_iip3_low_dbm"] == pytest.approx(7.25)
    assert result["best_transistor_iip3_high_dbm"] == 6.35


def test_agreement_error_is_the_same_either_way_round():
    forward = bench().agreement(model_figures(), 28, {28: two_tone_run(2.82, 0.3), 22: two_tone_run(6.35, 0.9)})
    swapped = model_figures()
    swapped["codes"][28]["iip3_dbm"], swapped["codes"][22]["iip3_dbm"] = 2.82, 6.35
    backward = bench().agreement(swapped, 28, {28: two_tone_run(3.52, 0.3), 22: two_tone_run(5.10, 0.9)})
    assert backward["iip3_error_db"] == pytest.approx(forward["iip3_error_db"], abs=1e-9)
    assert backward["best_iip3_error_db"] == pytest.approx(forward["best_iip3_error_db"], abs=1e-9)


def test_agreement_at_the_best_code_reuses_the_parked_run():
    result = bench().agreement(model_figures(best=28), 28, {28: two_tone_run(2.82, 0.3)})
    assert result["best_code"] == 28
    for name in ("model_iip3_dbm", "transistor_iip3_dbm", "transistor_iip3_low_dbm", "transistor_iip3_high_dbm",
                 "iip3_error_db"):
        assert result["best_" + name] == result[name]


@pytest.mark.parametrize("case, message", [
    ("no best run", "no transistor two-tone at code 22"),
    ("no parked run", "no transistor two-tone at code 28"),
    ("no sideband", "no iip3_low_dbm"),
    ("garbled", "iip3_dbm at code 22 is '6.3.5'"),
    ("nan", "best_model_iip3_dbm is nan"),
    ("no model code", "the model has no code 28"),
])
def test_agreement_refuses_a_missing_or_garbled_run(case, message):
    runs = {28: two_tone_run(2.82, 0.3), 22: two_tone_run(6.35, 0.9)}
    figures = model_figures()
    if case == "no best run":
        del runs[22]
    elif case == "no parked run":
        del runs[28]
    elif case == "no sideband":
        del runs[22]["iip3_low_dbm"]
    elif case == "garbled":
        runs[22]["iip3_dbm"] = "6.3.5"
    elif case == "nan":
        figures["codes"][22]["iip3_dbm"] = math.nan
    else:
        del figures["codes"][28]
    module = bench()
    with pytest.raises(module.BenchError, match=message):
        module.agreement(figures, 28, runs)


def test_transistor_runs_go_side_by_side_once_a_code(monkeypatch):
    module = bench()
    calls, meeting = [], threading.Barrier(2, timeout=5)

    def fake(folder, header, netlist, vdd, code, levels, depth):
        calls.append((code, levels, depth))
        meeting.wait()
        return two_tone_run(float(code), 0.0)

    monkeypatch.setattr(module, "iip3_at", fake)
    runs = module.transistor_runs("folder", "header", "netlist", 1.2, (28, 22))
    assert sorted(calls) == [(22, (model.TONE_DBM,), False), (28, (model.TONE_DBM,), False)]
    assert runs[22]["iip3_dbm"] == 22.0 and runs[28]["iip3_dbm"] == 28.0

    calls.clear()
    meeting = threading.Barrier(1)
    runs = module.transistor_runs("folder", "header", "netlist", 1.2, (28, 28))
    assert calls == [(28, (model.TONE_DBM,), False)] and list(runs) == [28]
