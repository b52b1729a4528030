#!/usr/bin/env python3
"""Kayfold model bench: the model at every code against the transistor two-tone at the parked and the best code."""

import math
import numbers
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kayfold import model, netlist  # noqa: E402
from kayfold.ngspice import SimulationError, run  # noqa: E402
from kayfold.rf import MeasureError  # noqa: E402
from kayfold.wholecircuit import SOURCE_OHM, BenchError, calibrate, environment, iip3_at  # noqa: E402

TEMPLATE = ROOT / "benches" / "model" / "fit.sp"
DEVICES_TEMPLATE = ROOT / "benches" / "model" / "devices.sp"
ANALOG = ROOT / "circuits" / "kayfold_analog.spice"
CODES = range(32)
RELTOL = 1e-4

# M1 through iref (vb1, then its gate through Rb1), vdd_rf (its drain) and a current
# into s1 (its source against the body), 10 mA a volt; M2 through vdd_rf (x against vb2)
# and a current into y (its drain), 1 mA a volt; the aux's law past the window's ends
# through a current into its gate, 1 uA a volt, at three levels of vdd_rf for its drain
M1_SWEEP = "iref 20u 100u 5u vrf {low:.6g} {high:.6g} 0.015"
M1_SPAN = 0.06
M1_SHIFTS = [-3, -1.5, 0, 1.5, 3]
M2_SWEEP = "vrf {low:.6g} {high:.6g} 0.01 vshift_y -2.4 4.8 0.4"
M2_SPAN = 0.08
AUX_SWEEP = "vshift_aux -4 4 0.1 vrf {low:.6g} {high:.6g} 0.03"
AUX_SPAN = 0.03

# injections of the nonlinear currents, each in parallel with a device's channel
INJECTIONS = {"m1": ("x", "s1"), "m2": ("x", "y"), "aux": ("x", "vss")}

STATE = ["i(l.xdut.xls.l1)", "i(l.xdut.xlo.l1)", "i(l.xdut.xld.l1)", "v(vdd_rf)", "v(shift_y)", "v(shift_s1)",
         "v(m1_gate)", "v(s1)", "v(x)", "v(xdut.vb2)", "v(xdut.y)",
         "v(xdut.ybias)", "v(xdut.xcore.auxg)"]

# nets brought out of the copies: the three shift controls, and M1's gate, source and drain for its unit
EXPOSED = ["shift_y", "shift_s1", "shift_aux", "m1_gate", "s1", "x"]
UNIT_OFFSETS = [0.01 * step for step in range(-4, 5)]

# the AC source behind each drive of the network; the aux gate is driven through its shift
SOURCES = {"source": "vsource", "auxg": "vshift_aux"}

# The network's analyses start from the top code's operating point as a nodeset, which
# takes about a third of the time of gmin stepping. KLU can put a nodeset only on a node
# with a diagonal entry, which a net held by a source alone (vdd_rf) lacks, so the nodeset
# covers the nets inside the circuit and these of its ports.
NODESET_NETS = {"rfin", "rfout", "iref", "en", "d4", "d3", "d2", "d1", "d0", "cmp_clk", "rep_en", "cmp",
                "m1_gate", "s1", "x"}


class FitDeckError(RuntimeError):
    pass


def subcircuit(text, name, source):
    """The records of one subcircuit, continuation lines joined: (head, body, tail)."""
    try:
        return netlist.subcircuit(text, name, source)
    except netlist.NetlistError as error:
        raise FitDeckError(str(error)) from error


def probe_core(text):
    """lna_core as lna_core_probed: M1's gate as a port, a probe from it to s1, a shift into the aux gate.

    Returns the subcircuit text, the count of M1 instances, the first one's model and sizes,
    and the aux devices on the device deck's nets (drain bank_drain, gate bank_gate, the rest
    on ground). M1 and the aux are found by their nets, since an extracted netlist renumbers
    the devices and may swap a finger's drain and source: M1 is every NMOS between x and s1,
    the aux every NMOS between x and vss.
    """
    head, body, tail = subcircuit(text, "lna_core", "the netlist")
    devices = [words for words in netlist.mos_devices(body) if words[5].lower() == "sg13_lv_nmos"]
    units = [words for words in devices if {words[1], words[3]} == {"x", "s1"}]
    aux = [words for words in devices if {words[1], words[3]} == {"x", "vss"}]
    gates = {words[2] for words in aux}
    if len(gates) != 1:
        raise FitDeckError(f"lna_core's aux devices from x to vss have {len(gates)} gate nets, not one")
    if any(words[4] != "vss" for words in aux):
        raise FitDeckError("lna_core's aux devices do not all have their body on vss")
    if not units or any(unit[2] != units[0][2] or unit[4] != units[0][4] for unit in units):
        raise FitDeckError("lna_core has no M1 devices from x to s1 on one gate and body")
    gate, aux_gate = units[0][2], gates.pop()
    words = head.split()
    out = [" ".join([words[0], "lna_core_probed"] + words[2:] + ["probe_gate", gate, "shift_aux"])]
    out += body
    out.append(f"Gprobe_gate {gate} s1 probe_gate 0 1")
    out.append(f"Gshift_aux vss {aux_gate} shift_aux 0 {model.AUX_SHIFT_SIEMENS:g}")
    out.append(tail)
    nets = {"x": "bank_drain", aux_gate: "bank_gate", "vss": "0"}
    bank = [" ".join([f"{words[0]}_bank"] + [nets[net] for net in words[1:5]] + words[5:]) for words in aux]
    return "\n".join(out) + "\n", len(units), " ".join(units[0][5:]), bank


def probe_copy(text):
    """kayfold_analog with a zero-DC source beside each device and in series with each coil.

    Returns the subcircuit text, its probe port names and the coil inductances by instance.
    """
    head, records, end = subcircuit(text, "kayfold_analog", ANALOG.name)

    words = head.split()
    ports = [word for word in words[2:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[2:] if "=" in word)

    body, coils = [], {}
    for line in records:
        core = re.match(r"^(X\w+\s.*\s)lna_core(\s.*)?$", line, re.I)
        if core:
            body.append(f"{core.group(1)}probe_gate m1_gate shift_aux lna_core_probed{core.group(2) or ''}")
            continue
        match = re.match(r"^(X\w+)\s+(\S+)\s+(\S+)\s+coil\s+l=(\S+)\s*$", line, re.I)
        if not match:
            body.append(line)
            continue
        name, first, second, value = match.groups()
        key = name.lower()[1:]
        value = value.strip("{}")
        coils[key] = model.spice_number(parameters.get(value, value))
        body.append(f"{name} {first} {key}_series coil l={match.group(4)}")
        body.append(f"Eprobe_{key} {key}_series {second} probe_{key} 0 1")
    if not coils:
        raise FitDeckError(f"{ANALOG.name} has no coil instances")
    nets = " ".join(body).split()
    for device, (plus, minus) in INJECTIONS.items():
        if plus not in nets or (minus not in nets and minus not in ports):
            raise FitDeckError(f"kayfold_analog has no net {plus} or {minus} for the {device} probe")

    if not any("lna_core_probed" in line for line in body):
        raise FitDeckError("kayfold_analog has no lna_core instance")
    probes = list(INJECTIONS) + ["gate"] + list(coils)
    out = [" ".join(words[:2] + ports + [f"probe_{name}" for name in probes] + EXPOSED
                    + [f"{key}={value}" for key, value in parameters.items()])]
    out += body
    out.append("* probe injections, in parallel with each device's channel")
    for device, (plus, minus) in INJECTIONS.items():
        out.append(f"Gprobe_{device} {plus} {minus} probe_{device} 0 1")
    out.append(f"Gshift_y vss y shift_y 0 {model.Y_SHIFT_SIEMENS:g}")
    out.append(f"Gshift_s1 vss s1 shift_s1 0 {model.S1_SHIFT_SIEMENS:g}")
    out.append(end)
    return "\n".join(out) + "\n", probes, coils


def bit_sources():
    """Each code bit as vdd times bit b of the level of vcode, plus a half LSB so that floor() never sits on an edge."""
    lines = []
    for bit in range(4, -1, -1):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"Bd{bit} d{bit}_source 0 v = v(vdd) * (floor(v(code) / {low} + {0.5 / low:g})"
                     f" - 2 * floor(v(code) / {high} + {0.5 / high:g}))")
    return "\n".join(lines)


def analysis(command, table, columns):
    return [command, f"wrdata {table} {' '.join(columns)}", "destroy all"]


def sweep_steps(code, vdd):
    """M1, M2 and the aux swept at the terminal the signal drives, at one code."""
    steps = [f"* device sweeps at code {code}", f"alter vcode dc = {code}"]
    for index, shift in enumerate(M1_SHIFTS):
        steps.append(f"alter vshift_s1 dc = {shift:g}")
        steps += analysis("dc " + M1_SWEEP.format(low=vdd - M1_SPAN, high=vdd + M1_SPAN),
                          f"m1_{code}_{index}.txt", STATE)
    steps.append("alter vshift_s1 dc = 0")
    steps += analysis("dc " + M2_SWEEP.format(low=vdd - M2_SPAN, high=vdd + M2_SPAN), f"m2_{code}.txt", STATE)
    steps += analysis("dc " + AUX_SWEEP.format(low=vdd - AUX_SPAN, high=vdd + AUX_SPAN), f"aux_{code}.txt", STATE)
    return steps


def network_steps(code, drives):
    """One AC sweep for each drive at one code, one excitation at a time."""
    steps = [f"* network at code {code}", f"alter vcode dc = {code}"]
    for drive in drives:
        source = SOURCES.get(drive, f"vprobe_{drive}")
        steps.append(f"alter {source} acmag = 1")
        steps += analysis(model.sweep_of(drive).command(), f"ac_{code}_{drive}.txt", model.NODES)
        steps.append(f"alter {source} acmag = 0")
    return steps


def fit_decks(header, netlist, vdd, codes=CODES, noise=True):
    """The fit's two decks and what the reader and the device deck need to know of the circuit.

    The first solves the operating point at every code, sweeps the devices and writes the
    top code's node voltages; the second solves the network from those as a nodeset.
    """
    try:
        codes = model.contiguous(codes)
    except model.ModelError as error:
        raise FitDeckError(str(error)) from error
    core, units, unit, bank = probe_core(Path(netlist).read_text())
    analog, probes, coils = probe_copy(ANALOG.read_text())
    if set(coils) != set(model.COILS):
        raise FitDeckError(f"kayfold_analog's coils are {sorted(coils)}, not {sorted(model.COILS)}")

    sweeps = ["* operating point at every code, each from the one before",
              *analysis(f"dc vcode {codes[0]} {codes[-1]} 1", "state.txt", STATE)[:2], "wrnodev nodes.txt",
              "destroy all"]
    sweeps += sweep_steps(model.sweep_code(codes), vdd)
    network = unit_steps(model.sweep_code(codes))
    for code in model.network_codes(codes):
        network += network_steps(code, list(model.DRIVES) + (list(coils) if noise else []))
    if model.check_code(codes) is not None:
        network += network_steps(model.check_code(codes), ["source", *model.DEVICES])

    common = dict(header=header, netlist=netlist, core=core, analog=analog, vdd=vdd, source_ohm=SOURCE_OHM, unit=unit,
                  bits=bit_sources(), drives="\n".join(f"Vprobe_{name} probe_{name} 0 dc 0 ac 0" for name in probes),
                  probe_ports=" ".join([f"probe_{name}" for name in probes] + EXPOSED), reltol=RELTOL)
    decks = [TEMPLATE.read_text().format(part="operating points and device sweeps", nodesets="",
                                         steps="\n".join(sweeps), **common),
             TEMPLATE.read_text().format(part="the network at a few codes", nodesets=".include nodesets.spice",
                                         steps="\n".join(network), **common)]
    circuit = {"coils": coils, "units": units, "offsets": UNIT_OFFSETS, "shifts": len(M1_SHIFTS), "noise": noise}
    return decks, circuit, bank


def nodesets(text):
    """.nodeset lines from wrnodev's .ic lines, for the nets inside the circuit and NODESET_NETS."""
    lines = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\) = ([-+]?\d+\.?\d*(?:e[-+]?\d+)?)", line.strip(), re.I)
        if not match:
            raise FitDeckError(f"wrnodev wrote {line.strip()!r}, not '.ic v(net) = volts'")
        net, volts = match.groups()
        if net.startswith("xdut.") or net in NODESET_NETS:
            lines.append(f".nodeset v({net}) = {float(volts):.9g}")
    if not any(line.startswith(".nodeset v(xdut.") for line in lines):
        raise FitDeckError("wrnodev wrote no net of the circuit")
    return "\n".join(lines) + "\n"


def unit_steps(code):
    """M1's gate capacitance against vgs, on one unit at M1's operating point at one code."""
    steps = [f"* M1 unit at code {code}", f"alter vcode dc = {code}", "alter vunit_offset acmag = 1"]
    for index, offset in enumerate(UNIT_OFFSETS):
        steps.append(f"alter vunit_offset dc = {offset:g}")
        steps += analysis(f"ac lin 1 {model.F1:g} {model.F1:g}", f"unit_{index}.txt", ["i(vunit_offset)"])
    return steps + ["alter vunit_offset dc = 0", "alter vunit_offset acmag = 0"]


def device_deck(header, bank, states, codes):
    """The aux bank at every code's gate and drain levels, as a circuit of its own.

    It sees only ideal sources, so each analysis solves 48 devices instead of the whole
    circuit. At a mismatch seed the copy draws its own mismatch, not that of the bank in
    the circuit; the network takes only its change of admittance between codes.
    """
    steps = []
    for code in codes:
        state = states[code]
        steps += [f"* aux bank at code {code}",
                  f"alter vbank_gate dc = {state['v(xdut.xcore.auxg)']:.9g}",
                  f"alter vbank_drain dc = {state['v(x)']:.9g}"]
        for terminal in ("gate", "drain"):
            steps.append(f"alter vbank_{terminal} acmag = 1")
            steps += analysis(model.sweep_of("aux").command(), f"bank_{code}_{terminal}.txt",
                              ["i(vbank_gate)", "i(vbank_drain)"])
            steps.append(f"alter vbank_{terminal} acmag = 0")
    return DEVICES_TEMPLATE.read_text().format(header=header, bank="\n".join(bank), reltol=RELTOL,
                                               steps="\n".join(steps))


def run_fit(folder, header, netlist, vdd, codes=CODES, noise=True):
    """Run the fit's two decks and then the device deck in folder, and return the model's inputs read back from them.

    Without noise the coils are not driven, and the fits carry no noise figure.
    """
    (sweeps, network), circuit, bank = fit_decks(header, netlist, vdd, codes, noise)
    folder = Path(folder)
    run(sweeps, folder, "fit")
    nodes = folder / "nodes.txt"
    if not nodes.is_file():
        raise FitDeckError(f"the fit deck wrote no {nodes}")
    (folder / "nodesets.spice").write_text(nodesets(nodes.read_text()))
    run(network, folder, "network")
    codes = model.contiguous(codes)
    run(device_deck(header, bank, model.read_state(folder, codes), codes), folder, "devices")
    return model.read_fit(folder, codes, **circuit)


def transistor_runs(folder, header, netlist, vdd, codes):
    """The transistor two-tone at each code, once a code, side by side with one ngspice each."""
    codes = sorted(set(codes))
    with ThreadPoolExecutor(len(codes)) as pool:
        done = pool.map(lambda code: iip3_at(folder, header, netlist, vdd, code, levels=(model.TONE_DBM,),
                                             depth=False), codes)
        return dict(zip(codes, done))


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise BenchError(f"{name} is {value!r}")
    return value


def _transistor(runs, code, name):
    if code not in runs:
        raise BenchError(f"no transistor two-tone at code {code}")
    if name not in runs[code]:
        raise BenchError(f"the two-tone at code {code} has no {name}")
    return _finite(f"{name} at code {code}", runs[code][name])


def agreement(figures, code, runs):
    """The bench's figures: the model against the transistor two-tone at the parked code and at the model's best.

    runs maps a code to its two-tone figures, and holds one run where the two codes are the same.
    """
    rows = figures["codes"]
    best = figures["best_code"]
    for name, index in (("parked", code), ("best", best)):
        if index not in rows:
            raise BenchError(f"the model has no code {index} ({name})")
    parked, optimum = rows[code], rows[best]
    result = {
        "code": code,
        "model_iip3_dbm": parked["iip3_dbm"],
        "best_code": best,
        "iip3_maxima": figures["iip3_maxima"],
        "iip3_error_db": abs(parked["iip3_dbm"] - _transistor(runs, code, "iip3_dbm")),
        "transistor_iip3_dbm": _transistor(runs, code, "iip3_dbm"),
        "model_gain_db": parked["gain_db"],
        "model_nf_db": parked["nf_db"],
        "model_iip3_low_dbm": parked["iip3_low_dbm"],
        "model_iip3_high_dbm": parked["iip3_high_dbm"],
        "model_bessel_iip3_dbm": parked["iip3_bessel_dbm"],
        "transistor_iip3_low_dbm": _transistor(runs, code, "iip3_low_dbm"),
        "transistor_iip3_high_dbm": _transistor(runs, code, "iip3_high_dbm"),
        "network_check_db": figures["network_check_db"],
        "best_model_iip3_dbm": optimum["iip3_dbm"],
        "best_transistor_iip3_dbm": _transistor(runs, best, "iip3_dbm"),
        "best_transistor_iip3_low_dbm": _transistor(runs, best, "iip3_low_dbm"),
        "best_transistor_iip3_high_dbm": _transistor(runs, best, "iip3_high_dbm"),
        "best_iip3_error_db": abs(optimum["iip3_dbm"] - _transistor(runs, best, "iip3_dbm")),
    }
    for name, value in result.items():
        _finite(name, value)
    return result


def main():
    started = time.time()
    folder, header, netlist, vdd = environment()
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("not run by signoff: SIGNOFF_TEMP unset")
    # the calibration and the fit share nothing, so they go side by side, one ngspice each
    with ThreadPoolExecutor(2) as pool:
        calibration = pool.submit(calibrate, folder, header, netlist, vdd, parked=True)
        fitting = pool.submit(run_fit, folder / "fit", header, netlist, vdd)
        code, fit = int(calibration.result()["code"]), fitting.result()
    figures = model.evaluate(fit, float(os.environ["SIGNOFF_TEMP"]))
    runs = transistor_runs(folder, header, netlist, vdd, (code, figures["best_code"]))

    for name, value in agreement(figures, code, runs).items():
        print(f"{name} = {value:.6g}")
    for index, row in sorted(figures["codes"].items()):
        print(f"# code {index}: vg {row['aux_gate_v']:.4f} V, aux {row['aux_current_ua']:.2f} uA, "
              f"IIP3 {row['iip3_low_dbm']:.2f} / {row['iip3_high_dbm']:.2f} dBm "
              f"(Bessel {row['iip3_bessel_dbm']:.2f}), gain {row['gain_db']:.2f} dB, NF {row['nf_db']:.2f} dB")
    print(f"# run time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitDeckError, SimulationError, model.ModelError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
