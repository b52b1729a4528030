#!/usr/bin/env python3
"""The branch currents' mismatch, one group of devices at a time.

At one seed, kayfold_analog's operating point at a fixed code is taken once with
every device's mismatch ("all") and once for each group below with only that
group's: the kit's devices of lna_bias and lna_core outside it get mm_ok = 0.
signoff's sample statistics over the seeds then give each group's part of the
spread of M1's current and of I2.
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from kayfold.ngspice import SimulationError, run  # noqa: E402
from kayfold.wholecircuit import (  # noqa: E402
    HELD_CODE, SOURCE_OHM, BenchError, code_sources, environment, preamble,
)

# the parked code at tt in the sign-off run
CODE = 28

# device names by group, in lna_bias and lna_core
GROUPS = {
    "ref": r"XMp0|XMp1\w*",
    "d1": r"XMn1\w*",
    "d2": r"XMn2\w*|XMp2\w*|XRd\w*",
    "m1": r"XM1_\d+",
    "m2": r"XM2_\d+",
    "aux": r"XA\d+",
}
CELLS = ("lna_bias", "lna_core")
MISMATCHED = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil")

# name printed by the deck, and the figure it becomes (mA)
PRINTS = {"i(l.xdut.xls.l1)": "i_m1_ma", "i(l.xdut.xlo.l1)": "i2_ma"}

DECK = HELD_CODE + """
Rrf rfin 0 {source_ohm}
Rload rfout 0 {source_ohm}
Xdut rfin rfout iref en d4 d3 d2 d1 d0 cmp_clk rep_en cmp vdd 0 vdd 0 kayfold_analog
.control
set num_threads=1
op
print {prints}
.endc
.end
"""


def isolate(text, keep):
    """The netlist with mm_ok = 0 on every kit device of CELLS outside the groups in keep."""
    unknown = [group for group in keep if group not in GROUPS]
    if unknown:
        raise BenchError(f"unknown group {', '.join(unknown)}")
    pattern = re.compile("|".join(GROUPS[group] for group in keep)) if keep else None
    lines = text.splitlines()
    found = {group: 0 for group in GROUPS}
    for cell in CELLS:
        heads = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
        if len(heads) != 1:
            raise BenchError(f"{len(heads)} definitions of {cell} in the netlist")
        index = heads[0] + 1
        while not re.match(rf"\.ends\b", lines[index], re.I):
            tokens = lines[index].split()
            if tokens and tokens[0][0] in "Xx" and any(t in MISMATCHED for t in tokens):
                if "mm_ok" in lines[index] or re.search(r"[$;]", lines[index]):
                    raise BenchError(f"{cell}: cannot set mm_ok on '{lines[index]}'")
                for group, expression in GROUPS.items():
                    found[group] += bool(re.fullmatch(expression, tokens[0]))
                if not (pattern and pattern.fullmatch(tokens[0])):
                    lines[index] += " mm_ok=0"
            index += 1
            if index == len(lines):
                raise BenchError(f"{cell} has no .ends")
    empty = [group for group, count in found.items() if not count]
    if empty:
        raise BenchError(f"no device in group {', '.join(empty)}")
    return "\n".join(lines) + "\n"


def read_prints(log):
    """The printed branch currents in mA, by figure name."""
    values = {}
    for name, figure in PRINTS.items():
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        if not match:
            raise BenchError(f"no value of {name} in the log")
        try:
            value = float(match.group(1))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{name} = {match.group(1)} is not a number")
        values[figure] = value * 1e3
    return values


def main():
    folder, header, netlist, vdd = environment()
    text = Path(netlist).read_text()
    # every variant is written before the first run, so that a netlist it can't read runs nothing
    variants = {"all": text} | {group: isolate(text, [group]) for group in GROUPS}
    for tag, variant_text in variants.items():
        variant = folder / f"cells_{tag}.spice"
        variant.write_text(variant_text)
        deck = preamble(f"Kayfold branch currents, mismatch of {tag}", header, variant,
                        [ROOT / "circuits" / "kayfold_analog.spice"])
        deck += DECK.format(vdd=vdd, code_sources=code_sources(CODE, vdd), prints=" ".join(PRINTS),
                            source_ohm=SOURCE_OHM)
        for figure, value in read_prints(run(deck, folder / tag, "branch")).items():
            print(f"{figure}_{tag} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
