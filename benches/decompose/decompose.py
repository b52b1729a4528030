#!/usr/bin/env python3
"""Kayfold's native IM3 split into M1, the output side, their 2f interaction and the aux, on the drawn core."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from kayfold import drawn, rf  # noqa: E402
from kayfold.ngspice import run  # noqa: E402
from kayfold.wholecircuit import SOURCE_OHM, environment, tone_volts  # noqa: E402

F1 = 5.2e9
F2 = 5.3e9
LEVEL_DBM = -30.0
STEP = 1e-12
RELTOL = 1e-4
SETTLE = 6e-9
X_GROUND_F = 10e-9
WORKERS = int(os.environ.get("DECOMPOSE_WORKERS", "1"))

# aux gate voltages, past the DAC window's top of 0.32 V
AUX_VOLTS = (0.26, 0.28, 0.30, 0.32, 0.34, 0.36, 0.38)

# the native IM3's turn with 20 fF on each RF net, at tt only
LOAD_F = 20e-15
LOADED_NETS = ("g", "x", "y")
LOAD_CORNER = "tt"

DROPPED_CELLS = ("aux_dac", "aux_replica", "comparator")


class DecomposeError(RuntimeError):
    pass


# netlist text

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subckt(text, name):
    """Header tokens and body lines of one .subckt in a netlist."""
    lines = joined_lines(text)
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return tokens, body
                body.append(inner)
            raise DecomposeError(f"{name} has no .ends")
    raise DecomposeError(f"no .subckt {name}")


def ports(header):
    return [token for token in header[2:] if "=" not in token]


def parameters(header):
    return [token for token in header[2:] if "=" in token]


def instance(line):
    """(name, nodes, cell, parameters) of an X line."""
    tokens = line.split()
    plain = [index for index, token in enumerate(tokens) if "=" not in token]
    cell_index = plain[-1]
    return tokens[0], tokens[1:cell_index], tokens[cell_index], tokens[cell_index + 1:]


def write_instance(name, nodes, cell, params):
    return " ".join([name, *nodes, cell, *params])


def renamed(header, body, new_name, cells):
    """A subckt under a new name, with its instances of our cells renamed by `cells`."""
    lines = [" ".join([".subckt", new_name, *header[2:]])]
    for line in body:
        if line[0].lower() == "x":
            name, nodes, cell, params = instance(line)
            line = write_instance(name, nodes, cells.get(cell.lower(), cell), params)
        lines.append(line)
    lines.append(f".ends {new_name}")
    return "\n".join(lines)


# core variants

def is_m1(name):
    return name.lower() == "xm1" or name.lower().startswith("xm1_")


def core_variant(header, body, variant):
    """The core with M1's drain current measured by Vm1, and for the output side M1 turned off.

    Turned off, M1 keeps its drain junction and overlap capacitance on x, so the fold
    node keeps its tuning while an ideal source carries M1's tones.
    """
    core_ports = ports(header)
    vss = core_ports[-1]
    found = 0
    lines = []
    for line in body:
        if line[0].lower() == "x" and is_m1(instance(line)[0]):
            name, nodes, cell, params = instance(line)
            if nodes[0].lower() != "x":
                raise DecomposeError(f"{name} has its drain on {nodes[0]}, not x")
            nodes = ["m1_drain", vss if variant == "output_side" else nodes[1], *nodes[2:]]
            line = write_instance(name, nodes, cell, params)
            found += 1
        lines.append(line)
    if not found:
        raise DecomposeError("no M1 instance in the core")
    lines.append("Vm1 x m1_drain 0")
    return lines


# the analog top around the core

PASSIVE_CELLS = ("cparasitic", "wire_loads")


class Circuit:
    def __init__(self, label, netlists):
        self.label = label
        self.core = subckt(netlists["lna_core"], "lna_core")
        self.bias = subckt(netlists["lna_bias"], "lna_bias")
        self.coil = subckt(netlists["coil"], "coil")
        self.analog = subckt(netlists["kayfold_analog"], "kayfold_analog")
        self.core_ports = ports(self.core[0])
        for needed in ("x", "vaux"):
            if needed not in self.core_ports:
                raise DecomposeError(f"{label}: lna_core has no port {needed}")

    def name(self, part):
        return f"{self.label}_{part}"

    def top(self, variant, load=None):
        """The analog top with the DAC, replica and comparator left out; the aux gate and x are ports.

        With load, a wire load of LOAD_F goes from that net to vss.
        """
        cells = {"coil": self.name("coil"), "lna_bias": self.name("bias"),
                 "lna_core": self.name(f"core_{variant}")}
        body, aux_node, x_node = [], None, None
        for line in self.analog[1]:
            if line[0].lower() != "x":
                body.append(line)
                continue
            name, nodes, cell, params = instance(line)
            if cell.lower() in DROPPED_CELLS:
                continue
            if cell.lower() == "lna_core":
                aux_node = nodes[self.core_ports.index("vaux")]
                x_node = nodes[self.core_ports.index("x")]
            body.append(line)
        if aux_node is None:
            raise DecomposeError(f"{self.label}: kayfold_analog has no lna_core")

        # nets that a remaining block still uses
        live = set()
        for line in body:
            if line[0].lower() == "x" and instance(line)[2].lower() not in PASSIVE_CELLS:
                live.update(node.lower() for node in instance(line)[1])
        live.update(("vss", "0"))

        # wire loads on the dropped blocks' nets go, and wire_loads ties those nets to vss, since
        # they would float
        kept = []
        for line in body:
            if line[0].lower() == "x":
                name, nodes, cell, params = instance(line)
                if cell.lower() == "cparasitic" and any(node.lower() not in live for node in nodes):
                    continue
                if cell.lower() == "wire_loads":
                    nodes = [node if node.lower() in live else "vss" for node in nodes]
                    line = write_instance(name, nodes, cell, params)
            kept.append(line)
        body = kept

        if load is not None:
            if load.lower() not in live:
                raise DecomposeError(f"{self.label}: kayfold_analog has no net {load} for the load")
            body.append(f"XCload {load} vss cparasitic c={LOAD_F:g}")

        outer = ports(self.analog[0])
        for needed in ("rfin", "rfout", "iref", "en", "vdd_rf", "vss_rf", "vdd", "vss"):
            if needed not in outer:
                raise DecomposeError(f"{self.label}: kayfold_analog has no port {needed}")
        header = [".subckt", "top", "rfin", "rfout", "iref", "en", aux_node, x_node,
                  "vdd_rf", "vss_rf", "vdd", "vss", *parameters(self.analog[0])]
        return renamed(header, body, self.name(f"top_{variant}"), cells)

    def cells(self, variant, load=None):
        core = core_variant(*self.core, "output_side" if variant == "output_side" else "measured")
        texts = [
            renamed(self.coil[0], self.coil[1], self.name("coil"), {}),
            renamed(self.bias[0], self.bias[1], self.name("bias"), {}),
            renamed(self.core[0], core, self.name(f"core_{variant}"), {}),
            self.top(variant, load),
        ]
        return "\n\n".join(texts) + "\n"


def drawn_circuit(netlist):
    """The core, bias and coils as signoff passes them, in kayfold_analog; lna_core must be the drawn view."""
    drawn.require_drawn(netlist, "lna_core")
    text = Path(netlist).read_text()
    return Circuit("drawn", {
        "lna_core": text, "lna_bias": text, "coil": text,
        "kayfold_analog": (ROOT / "circuits" / "kayfold_analog.spice").read_text(),
    })


# decks

DECK = """{title}
.include {header}
.include {netlist}
{cells}
Vdd vdd 0 {vdd}
Iref iref 0 50u
Ven en 0 {vdd}
Vaux vaux 0 {vaux}

* two tones from one 50 ohm source
Vtone1 rf_source tone_mid dc 0 sin(0 {amplitude} {f1})
Vtone2 tone_mid 0 dc 0 sin(0 {amplitude} {f2})
Rrf rf_source rfin {source_ohm}
Rload rfout 0 {source_ohm}

Xdut rfin rfout iref en vaux x vdd 0 vdd 0 {top}
{extra}
.control
set num_threads=1
option method=gear reltol={reltol} klu
set wr_vecnames
set wr_singlescale
op
print v(x) i(v.xdut.xcore.vm1)
{analyses}
.endc
.end
"""

# 1 A drawn from x, as M1 draws it, at f1, f2 and both IM3 frequencies
TRANSFER = """ac lin 4 {low} {high}
wrdata {name}_ac.txt v(rfout) v(x) i(v.xdut.xcore.vm1)
"""

TRANSIENT = """save v(rfout) v(x) i(v.xdut.xcore.vm1)
tran {step} {stop} 0 {step}
linearize v(rfout) v(x) i(v.xdut.xcore.vm1)
wrdata {name}.txt v(rfout) v(x) i(v.xdut.xcore.vm1)
rusage totiter
"""


def deck(circuit, variant, name, header, netlist, vdd, vaux=0.0, extra="", transient=True, transfer=False,
         load=None):
    analyses = ""
    if transfer:
        analyses += TRANSFER.format(low=2 * F1 - F2, high=2 * F2 - F1, name=name)
        extra += "\nIac x 0 dc 0 ac 1"
    if transient:
        analyses += TRANSIENT.format(step=STEP, stop=SETTLE + rf.common_period(F1, F2), name=name)
    title = f"Kayfold IM3 decomposition: {circuit.label}, {variant}"
    if load is not None:
        title += f", {LOAD_F * 1e15:g} fF on {load}"
    return DECK.format(
        title=title, header=header, netlist=netlist, cells=circuit.cells(variant, load), vdd=vdd, vaux=vaux,
        amplitude=tone_volts(LEVEL_DBM), f1=F1, f2=F2, source_ohm=SOURCE_OHM, reltol=RELTOL,
        top=circuit.name(f"top_{variant}"), extra=extra, analyses=analyses,
    )


# figures

def transfer(folder, name):
    _, freq, vectors = rf.read_wrdata(folder / f"{name}_ac.txt")
    expected = {"f1": F1, "f2": F2, "low": 2 * F1 - F2, "high": 2 * F2 - F1}
    result = {}
    for key, f in expected.items():
        index = int(np.argmin(np.abs(freq - f)))
        if abs(freq[index] - f) > 1e3:
            raise DecomposeError(f"{name}_ac.txt has no point at {f:g} Hz")
        result[key] = {"rfout": vectors["v(rfout)"][index], "x": vectors["v(x)"][index],
                       "m1": vectors["i(v.xdut.xcore.vm1)"][index]}
    return result


def record(folder, name):
    _, time, vectors = rf.read_wrdata(folder / f"{name}.txt")
    return time, {key: np.real(value) for key, value in vectors.items()}


def intercepts(c_low, c_high, tone_ratio):
    """Each sideband's OIP3 from its c, beside output tones whose amplitudes stand at |f1| / |f2|."""
    for side, value in (("lower", c_low), ("upper", c_high)):
        if not (np.isfinite(value) and value != 0):
            raise DecomposeError(f"no IM3 on the {side} sideband")
    if not (np.isfinite(tone_ratio) and tone_ratio > 0):
        raise DecomposeError(f"tone ratio {tone_ratio}")
    low = 10 * math.log10(tone_ratio / (abs(c_low) * 2 * SOURCE_OHM * 1e-3))
    high = 10 * math.log10(1 / (tone_ratio * abs(c_high) * 2 * SOURCE_OHM * 1e-3))
    return {"oip3_low_dbm": low, "oip3_high_dbm": high, "oip3_dbm": min(low, high)}


def output_figures(phasor):
    """c per sideband, OIP3 per sideband and gain from output phasors at f1, f2, low and high."""
    for key, value in phasor.items():
        if value == 0:
            raise DecomposeError(f"no {key} component")
    available = 1e-3 * 10 ** (LEVEL_DBM / 10)

    def dbm(amplitude):
        return 10 * math.log10(amplitude ** 2 / (2 * SOURCE_OHM) / 1e-3)

    low = dbm(abs(phasor["f1"])) + 10 * math.log10(abs(phasor["f1"]) / abs(phasor["low"]))
    high = dbm(abs(phasor["f2"])) + 10 * math.log10(abs(phasor["f2"]) / abs(phasor["high"]))
    gain = np.mean([10 * math.log10(abs(phasor[key]) ** 2 / (2 * SOURCE_OHM) / available) for key in ("f1", "f2")])
    return {
        "c_low": phasor["low"] / (phasor["f1"] ** 2 * phasor["f2"].conjugate()),
        "c_high": phasor["high"] / (phasor["f2"] ** 2 * phasor["f1"].conjugate()),
        "oip3_low_dbm": low, "oip3_high_dbm": high, "oip3_dbm": min(low, high), "gain_db": float(gain),
        "tone_ratio": abs(phasor["f1"]) / abs(phasor["f2"]),
    }


def record_figures(time, signal):
    return output_figures(rf.tone_phasors(time, signal, F1, F2))


def interaction(native, m1_alone, output_side):
    """What the native IM3 holds beyond M1 alone and the output side: M1 against x's 2f and beat swing."""
    c = {side: native[side] - m1_alone[side] - output_side[side] for side in ("c_low", "c_high")}
    return dict(c, **intercepts(c["c_low"], c["c_high"], native["tone_ratio"]))


def phase_deg(value):
    if not (np.isfinite(value) and value != 0):
        raise DecomposeError(f"no phase for {value}")
    return math.degrees(np.angle(value))


def turn_deg(value, reference):
    """Phase of value against reference, from -180 to 180 degrees."""
    return phase_deg(value * np.conj(reference))


def injection(native_time, native, off_transfer):
    """M1's tones as measured in the whole core, less what M1 turned off draws from x by itself."""
    current = rf.tone_phasors(native_time, native["i(v.xdut.xcore.vm1)"], F1, F2)
    swing = rf.tone_phasors(native_time, native["v(x)"], F1, F2)
    count = int(round(rf.common_period(F1, F2) / STEP))
    tones = {}
    for key in ("f1", "f2"):
        admittance = off_transfer[key]["m1"] / off_transfer[key]["x"]
        tones[key] = current[key] - admittance * swing[key]
    return float(np.mean(native["i(v.xdut.xcore.vm1)"][-count:])), tones


def injection_sources(mean, tones):
    # ngspice's sin is A sin(wt + phase), and a phasor P stands for |P| cos(wt + arg P)
    lines = []
    for index, (key, f) in enumerate((("f1", F1), ("f2", F2))):
        phase = math.degrees(np.angle(tones[key])) + 90
        offset = mean if index == 0 else 0.0
        lines.append(f"Iinj{index + 1} x 0 dc {offset:.9g} sin({offset:.9g} {abs(tones[key]):.9g} {f:.9g} 0 0 {phase:.6f})")
    return "\n".join(lines)


# runs

class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd

    def simulate(self, circuit, variant, name, **options):
        text = deck(circuit, variant, name, self.header, self.netlist, self.vdd, **options)
        run(text, self.folder, name)
        return name


def aux_name(volts):
    return f"aux_{round(volts * 1000):03d}mv"


def load_name(net):
    return f"load_{net}"


def start(bench, circuit, pool, loads):
    jobs = {
        "native": pool.submit(bench.simulate, circuit, "native", "native", transfer=True),
        "m1_alone": pool.submit(bench.simulate, circuit, "m1_alone", "m1_alone",
                                extra=f"Cground x 0 {X_GROUND_F:g}"),
        "off_m1": pool.submit(bench.simulate, circuit, "output_side", "off_m1",
                              transient=False, transfer=True),
    }
    for volts in AUX_VOLTS:
        jobs[aux_name(volts)] = pool.submit(bench.simulate, circuit, "native", aux_name(volts), vaux=volts)
    for net in loads:
        jobs[load_name(net)] = pool.submit(bench.simulate, circuit, "native", load_name(net), load=net)
    return jobs


def finish(bench, circuit, pool, jobs, loads):
    folder = bench.folder
    native_time, native = record(folder, jobs["native"].result())
    mean, tones = injection(native_time, native, transfer(folder, jobs["off_m1"].result()))
    output_side = pool.submit(bench.simulate, circuit, "output_side", "output_side",
                              extra=injection_sources(mean, tones))

    rows = {"native": record_figures(native_time, native["v(rfout)"])}

    # M1 alone: its drain current into the whole core's transimpedance from x
    impedance = transfer(folder, jobs["native"].result())
    alone_time, alone = record(folder, jobs["m1_alone"].result())
    current = rf.tone_phasors(alone_time, alone["i(v.xdut.xcore.vm1)"], F1, F2)
    rows["m1_alone"] = output_figures({key: impedance[key]["rfout"] * current[key] for key in current})

    rows["output_side"] = record_figures(*_output(folder, output_side.result()))
    rows["interaction"] = interaction(rows["native"], rows["m1_alone"], rows["output_side"])
    for volts in AUX_VOLTS:
        rows[aux_name(volts)] = record_figures(*_output(folder, jobs[aux_name(volts)].result()))
    for net in loads:
        rows[load_name(net)] = record_figures(*_output(folder, jobs[load_name(net)].result()))
    return rows


def _output(folder, name):
    time, vectors = record(folder, name)
    return time, vectors["v(rfout)"]


# report

COLUMNS = ("c_low", "c_high", "oip3_low_dbm", "oip3_high_dbm", "oip3_dbm", "gain_db")


def best_aux(rows):
    volts = max(AUX_VOLTS, key=lambda v: rows[aux_name(v)]["oip3_dbm"])
    return volts, rows[aux_name(volts)]["oip3_dbm"] - rows["native"]["oip3_dbm"]


def print_figures(rows):
    for row, values in rows.items():
        for column in COLUMNS:
            if column not in values:
                continue
            value = values[column]
            if isinstance(value, complex):
                print(f"{row}_{column}_re = {value.real:.5g}")
                print(f"{row}_{column}_im = {value.imag:.5g}")
            else:
                print(f"{row}_{column} = {value:.5g}")
        print(f"{row}_phase_low_deg = {phase_deg(values['c_low']):.4g}")
        print(f"{row}_phase_high_deg = {phase_deg(values['c_high']):.4g}")
        if row.startswith("load_"):
            print(f"{row}_turn_low_deg = {turn_deg(values['c_low'], rows['native']['c_low']):.4g}")
            print(f"{row}_turn_high_deg = {turn_deg(values['c_high'], rows['native']['c_high']):.4g}")
    volts, depth = best_aux(rows)
    print(f"best_vaux = {volts:.3f}")
    print(f"depth_db = {depth:.4g}")


def condition(row):
    named = {"native": "aux gate at 0 V", "m1_alone": "M1 alone (x at AC ground)",
             "output_side": "output side alone", "interaction": "2f interaction (the rest)"}
    if row in named:
        return named[row]
    if row.startswith("aux_"):
        return f"aux gate at {int(row.split('_')[1][:-2]) / 1000:.2f} V"
    if row.startswith("load_"):
        return f"aux gate at 0 V, {LOAD_F * 1e15:g} fF on {row.split('_', 1)[1]}"
    raise DecomposeError(f"no condition for row {row}")


def complex_text(value):
    return f"{value.real:+.3f}{value.imag:+.3f}j"


def layout(header, lines):
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += [" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return out


def table(rows, corner):
    header = ["Condition", "c lower (V^-2)", "c upper (V^-2)", "Phase lo, hi (deg)", "OIP3 lo, hi",
              "OIP3 (dBm)", "Gain (dB)"]
    lines = []
    for row, values in rows.items():
        if row.startswith("load_"):
            continue
        gain = f"{values['gain_db']:.2f}" if "gain_db" in values else ""
        lines.append([condition(row), complex_text(values["c_low"]), complex_text(values["c_high"]),
                      f"{phase_deg(values['c_low']):.0f}, {phase_deg(values['c_high']):.0f}",
                      f"{values['oip3_low_dbm']:.2f}, {values['oip3_high_dbm']:.2f}",
                      f"{values['oip3_dbm']:.2f}", gain])
    out = [f"corner {corner}", *layout(header, lines)]
    volts, depth = best_aux(rows)
    out.append(f"best aux gate {volts:.2f} V, {depth:+.2f} dB of worse-sideband OIP3 over the gate at 0 V")

    loaded = [row for row in rows if row.startswith("load_")]
    if loaded:
        header = ["Load", "c lower (V^-2)", "c upper (V^-2)", "Phase lo, hi (deg)", "Turn lo, hi (deg)",
                  "OIP3 (dBm)", "Gain (dB)"]
        lines = []
        for row in ["native", *loaded]:
            values = rows[row]
            load = "none" if row == "native" else f"{LOAD_F * 1e15:g} fF on {row.split('_', 1)[1]}"
            turn_low = turn_deg(values["c_low"], rows["native"]["c_low"])
            turn_high = turn_deg(values["c_high"], rows["native"]["c_high"])
            lines.append([load, complex_text(values["c_low"]), complex_text(values["c_high"]),
                          f"{phase_deg(values['c_low']):.0f}, {phase_deg(values['c_high']):.0f}",
                          f"{turn_low:+.0f}, {turn_high:+.0f}", f"{values['oip3_dbm']:.2f}",
                          f"{values['gain_db']:.2f}"])
        out += ["", f"corner {corner}, native IM3 with a load from one net to vss", *layout(header, lines)]
    return "\n".join(out)


def main():
    folder, header, netlist, vdd = environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise DecomposeError("SIGNOFF_CORNER unset")
    loads = LOADED_NETS if corner == LOAD_CORNER else ()
    bench = Bench(folder, header, netlist, vdd)
    circuit = drawn_circuit(netlist)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = start(bench, circuit, pool, loads)
        rows = finish(bench, circuit, pool, jobs, loads)
    print_figures(rows)
    text = table(rows, corner)
    (folder / "table.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
