#!/usr/bin/env python3
"""The cancellation's depth at one held code on the drawn core, against its parasitics and its Ct, Cc and Rs."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from kayfold import drawn  # noqa: E402
from kayfold.netlist import NetlistError, spice_number, subcircuit, with_body  # noqa: E402
from kayfold.record import source_commit  # noqa: E402
from kayfold.ngspice import SimulationError  # noqa: E402
from kayfold.rf import MeasureError  # noqa: E402
from kayfold.wholecircuit import BenchError, environment, twotone, twotone_figures  # noqa: E402

# The base case's two-tone picks the best of these codes, which every case then holds, because
# the calibration cannot see these parasitics. A code in HELD_CODE skips the search.
CODES = (23, 24, 25, 26, 27, 28)
HELD_CODE = None

LEVEL_DBM = -30.0
MISS_DB = 3.0
CORE = "lna_core"
GROUND = "vss"
ADDED_FARAD = 20e-15
WIRE_FACTORS = (0.8, 1.2)
PART_FACTORS = (0.9, 1.1)

# Ct, Cc and Rs by their nets and model, since the extraction renames them. Each is scaled by the
# instance multiplier m, which multiplies every element of the kit's subcircuit: the MIM's C by m
# and the rppd's R by 1/m, both exactly (in ngspice at tt, 0.9000 and 1.1000). A
# scaled area or length would miss, through the MIM's perimeter term and the rppd's end resistance.
PARTS = {
    "ct": ("cap_cmim", ("x", "trap"), 1),
    "cc": ("cap_cmim", ("x", "ccg"), 1),
    "rs": ("rppd", ("ccg", "auxg"), -1),
}

FIELDS = ("depth_db", "oip3_low_dbm", "oip3_high_dbm", "off_oip3_low_dbm", "off_oip3_high_dbm", "gain_db",
          "off_gain_db")


class SensitivityError(BenchError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    kind: str = "base"
    target: str = ""
    amount: float = 0.0


def cases():
    found = [Case("base")]
    found += [Case(f"{net}_20f", "added", net, ADDED_FARAD) for net in ("g", "x", "y")]
    found += [Case(f"x_wires_{factor:g}", "wires", "x", factor) for factor in WIRE_FACTORS]
    found += [Case(f"{part}_{factor:g}", "part", part, factor) for part in PARTS for factor in PART_FACTORS]
    return found


# netlist edits

def _value(text, what):
    try:
        return spice_number(text)
    except NetlistError as error:
        raise SensitivityError(f"{what}: {error}") from None


def _instance(line):
    """(words, nodes, model, parameter indices) of an X record."""
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return words, words[1:plain[-1]], words[plain[-1]].lower(), range(plain[-1] + 1, len(words))


def added_capacitor(head, body, net, farad):
    ports = [word.lower() for word in head.split()[2:] if "=" not in word]
    for needed in (net, GROUND):
        if needed not in ports:
            raise SensitivityError(f"{CORE} has no port {needed}")
    name = f"Csensitivity_{net}"
    if any(line.split()[:1] == [name] for line in body):
        raise SensitivityError(f"{CORE} already holds {name}")
    return body + [f"{name} {net} {GROUND} {farad:.6g}"], 1


def scaled_wires(body, net, factor):
    """Every capacitor element with net as a terminal, its value times factor."""
    edited, count = [], 0
    for line in body:
        words = line.split()
        if words and words[0][0].lower() == "c" and len(words) >= 4 and net in (words[1].lower(), words[2].lower()):
            value = _value(words[3], words[0])
            words[3] = f"{value * factor:.9g}"
            line = " ".join(words)
            count += 1
        edited.append(line)
    if not count:
        raise SensitivityError(f"{CORE} has no capacitor on {net}")
    return edited, count


def scaled_part(body, part, factor):
    """The one instance of part's model across its nets, with m set so that its value goes by factor."""
    model, nets, sense = PARTS[part]
    edited, found = [], []
    for line in body:
        if line[:1].lower() == "x":
            words, nodes, name, parameters = _instance(line)
            if name == model and sorted(node.lower() for node in nodes[:2]) == sorted(nets):
                multiplier = factor if sense > 0 else 1 / factor
                old = [index for index in parameters if words[index].lower().startswith("m=")]
                if old:
                    index = old[0]
                    words[index] = f"m={_value(words[index][2:], words[0]) * multiplier:.12g}"
                else:
                    words.append(f"m={multiplier:.12g}")
                line = " ".join(words)
                found.append(words[0])
        edited.append(line)
    if len(found) != 1:
        raise SensitivityError(f"{CORE} holds {len(found)} {model} between {' and '.join(nets)}, not one"
                               + (f": {', '.join(found)}" if found else ""))
    return edited, 1


def edited(text, case, source="the netlist"):
    """The netlist with the core changed as the case says, and the number of records changed or added."""
    try:
        head, body, _ = subcircuit(text, CORE, source)
    except NetlistError as error:
        raise SensitivityError(str(error)) from error
    if case.kind == "base":
        return text, 0
    if case.kind == "added":
        body, count = added_capacitor(head, body, case.target, case.amount)
    elif case.kind == "wires":
        body, count = scaled_wires(body, case.target, case.amount)
    elif case.kind == "part":
        body, count = scaled_part(body, case.target, case.amount)
    else:
        raise SensitivityError(f"case {case.name}: unknown kind {case.kind}")
    return with_body(text, CORE, body, source), count


# figures

def worse_oip3(figures, prefix=""):
    return min(figures[f"{prefix}oip3_low_dbm"], figures[f"{prefix}oip3_high_dbm"])


def depth_db(on, off):
    """The worse sideband's OIP3 at the code over the worse sideband's with the aux's gate at 0 V."""
    return worse_oip3(on) - worse_oip3(off)


def best_code(by_code):
    """The code whose worse sideband has the highest OIP3; the first in the list on a tie."""
    if not by_code:
        raise SensitivityError("no code was run")
    return max(by_code, key=lambda code: worse_oip3(by_code[code]))


def case_figures(on, off):
    result = {"depth_db": depth_db(on, off)}
    for name in ("oip3_low_dbm", "oip3_high_dbm", "gain_db"):
        result[name] = on[name]
        result[f"off_{name}"] = off[name]
    return result


def case_line(name, code, figures):
    return f"case {name} code={code} " + " ".join(f"{field}={figures[field]:.4f}" for field in FIELDS)


def misses(results):
    return [name for name, figures in results.items() if figures["depth_db"] < MISS_DB]


# runs




def selected():
    """Every case, or base and those named in SENSITIVITY_CASES (comma-separated)."""
    every = cases()
    names = os.environ.get("SENSITIVITY_CASES", "").strip()
    if not names:
        return every
    wanted = {name.strip() for name in names.split(",") if name.strip()}
    unknown = wanted - {case.name for case in every}
    if unknown:
        raise SensitivityError(f"SENSITIVITY_CASES names no case {', '.join(sorted(unknown))}")
    return [case for case in every if case.name == "base" or case.name in wanted]


class Runner:
    def __init__(self, folder, header, vdd):
        self.folder, self.header, self.vdd = folder, header, vdd
        self.seconds = []

    def __call__(self, netlist, case, code, aux_off):
        start = time.monotonic()
        name = "aux_off" if aux_off else f"code_{code}"
        record = twotone(self.folder / case, self.header, netlist, self.vdd, code, LEVEL_DBM, name=name,
                         aux_off=aux_off)
        self.seconds.append(time.monotonic() - start)
        return twotone_figures(*record[:2], LEVEL_DBM)


def main():
    folder, header, netlist, vdd = environment()
    workers = int(os.environ.get("SENSITIVITY_WORKERS", "2"))
    chosen = selected()
    print(f"# commit {source_commit(SensitivityError)}")
    try:
        drawn.require_drawn(netlist, CORE)
        text = Path(netlist).read_text()
        netlists = {}
        for case in chosen:
            changed, count = edited(text, case, netlist)
            if case.kind == "base":
                netlists[case.name] = netlist
                continue
            (folder / case.name).mkdir(parents=True, exist_ok=True)
            netlists[case.name] = folder / case.name / "cells.spice"
            netlists[case.name].write_text(changed)
            print(f"# {case.name}: {count} records of {CORE} changed or added")
    except NetlistError as error:
        raise SensitivityError(str(error)) from error

    runner = Runner(folder, header, vdd)
    with ThreadPoolExecutor(workers) as pool:
        codes = (HELD_CODE,) if HELD_CODE is not None else CODES
        search = {code: pool.submit(runner, netlists["base"], "base", code, False) for code in codes}
        searched = {code: future.result() for code, future in search.items()}
        code = best_code(searched)

        off = {case.name: pool.submit(runner, netlists[case.name], case.name, code, True) for case in chosen}
        on = {case.name: pool.submit(runner, netlists[case.name], case.name, code, False)
              for case in chosen if case.name != "base"}
        results = {"base": case_figures(searched[code], off["base"].result())}
        results |= {name: case_figures(future.result(), off[name].result()) for name, future in on.items()}

    for searched_code, figures in searched.items():
        print(f"search code={searched_code} oip3_low_dbm={figures['oip3_low_dbm']:.4f} "
              f"oip3_high_dbm={figures['oip3_high_dbm']:.4f} gain_db={figures['gain_db']:.4f}")
    print(f"held_code = {code}")
    print(f"held_code_at_end = {int(len(codes) > 1 and code in (min(codes), max(codes)))}")
    for case in chosen:
        print(case_line(case.name, code, results[case.name]))
    for name in misses(results):
        print(f"miss {name} depth_db={results[name]['depth_db']:.4f} below {MISS_DB:g} dB")
    print(f"cases_run = {len(chosen)}")
    print(f"cases_missed = {len(misses(results))}")
    print(f"depth_min_db = {min(figures['depth_db'] for figures in results.values()):.4f}")
    print(f"twotone_runs = {len(runner.seconds)}")
    print(f"twotone_mean_s = {sum(runner.seconds) / len(runner.seconds):.1f}")
    print(f"twotone_max_s = {max(runner.seconds):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
