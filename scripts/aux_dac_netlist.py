#!/usr/bin/env python3
"""Types out circuits/aux_dac.spice: the 32-tap string and its five-level switch tree."""

import sys

BITS = 5
TAPS = 2 ** BITS

HEAD = """\
* aux_dac: 5-bit rppd string on an aux-type diode, transmission-gate tree
* Written by scripts/aux_dac_netlist.py; edit the script, not this file.
* wdiode sets the window bottom (code 0 sits at the diode's Vgs at idac).
* lseg sets the LSB (one rppd segment carries idac).
.subckt aux_dac d4 d3 d2 d1 d0 idac vdac vdd vss wdiode=1600u lseg=3.03u

* bottom diode, same type and length as the aux so the window follows its threshold
* At 7 uA in 5 um fingers, as the aux units have, the diode sits deep in weak
* inversion and puts code 0 at about 4 uA of the bank's current at tt. The aux's
* higher drain voltage (DIBL) is part of that ratio.
Xdiode t0 t0 vss vss sg13_lv_nmos w={wdiode} l=0.13u ng=320
"""

TAIL = """
* wire loads until drawn
Xwire_vdac vdac vss cparasitic c=20f
Xwire_idac idac vss cparasitic c=20f
.ends aux_dac

* The taps sit at 0.08 to 0.5 V over the corners, where the PMOS is nearly off, so the NMOS
* carries the gate. Its 4 um settle a full-scale step on the aux gate within nine cycles at ss_cold.
.subckt aux_dac_gate a b on onb vdd vss
Xn a on b vss sg13_lv_nmos w=4u l=0.13u ng=2
Xp a onb b vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends aux_dac_gate

.subckt aux_dac_inv a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends aux_dac_inv
"""


def netlist():
    lines = [HEAD, "* string, segment k sits between taps k+1 and k"]
    for segment in range(TAPS - 1, -1, -1):
        top = "idac" if segment == TAPS - 1 else f"t{segment + 1}"
        lines.append(f"Xseg{segment} {top} t{segment} vss rppd w=2u l={{lseg}}")

    lines += ["", "* code buffers"]
    for bit in range(BITS):
        lines.append(f"Xinv{bit}b d{bit} d{bit}b vdd vss aux_dac_inv")
        lines.append(f"Xinv{bit}t d{bit}b d{bit}t vdd vss aux_dac_inv")

    for level in range(1, BITS + 1):
        bit = level - 1
        lines += ["", f"* tree level d{bit}"]
        for pair in range(TAPS >> level):
            low, high = (f"t{2 * pair}", f"t{2 * pair + 1}") if level == 1 else \
                (f"s{level - 1}_{2 * pair}", f"s{level - 1}_{2 * pair + 1}")
            out = "vdac" if level == BITS else f"s{level}_{pair}"
            lines.append(f"Xg{level}l{pair} {low} {out} d{bit}b d{bit}t vdd vss aux_dac_gate")
            lines.append(f"Xg{level}h{pair} {high} {out} d{bit}t d{bit}b vdd vss aux_dac_gate")
    return "\n".join(lines) + "\n" + TAIL


if __name__ == "__main__":
    sys.stdout.write(netlist())
