#!/usr/bin/env python3
"""gm/ID, fT and current-density tables of sg13_lv_nmos and sg13_lv_pmos at the locked corners."""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kayfold.corners import corners, header  # noqa: E402
from kayfold.ngspice import run  # noqa: E402

LENGTHS_UM = [0.13, 0.2, 0.35, 0.5, 1.0]
WIDTH_UM = 4.0
FINGERS = 2
VDS = 0.6
VGS_STEP = 0.025
VGS_POINTS = 48
PROBE_HZ = 1e9

DECK = """gm/ID sweep {device} l={length}u
{header}
Vd d 0 {vds}
Vg g 0 0 ac 1
X1 d g 0 0 {device} w={width}u l={length}u ng={fingers}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 1
while point <= {points}
  let vgs = point * {step} * {sign}
  alter vg dc = vgs
  op
  let id = abs(i(vd))
  let gm = @n.x1.n{device}[gm]
  let gds = @n.x1.n{device}[gds]
  ac lin 1 {probe} {probe}
  let cgg = abs(imag(i(vg))) / (2 * pi * {probe})
  echo "row $&point $&vgs $&op1.id $&op1.gm $&op1.gds $&cgg"
  destroy all
  let point = point + 1
end
.endc
.end
"""


def sweep(corner, device, length, folder):
    sign = 1 if device.endswith("nmos") else -1
    deck = DECK.format(
        device=device, length=length, width=WIDTH_UM, fingers=FINGERS,
        header=header(corner), vds=sign * VDS, sign=sign, points=VGS_POINTS,
        step=VGS_STEP, probe=PROBE_HZ,
    )
    log = run(deck, folder, f"{device}_{length}")
    rows = []
    for line in log.splitlines():
        if not line.startswith("row "):
            continue
        _, _, vgs, current, gm, gds, cgg = line.split()
        rows.append([abs(float(vgs)), float(current), float(gm), float(gds), float(cgg)])
    if len(rows) != VGS_POINTS:
        raise RuntimeError(f"{device} l={length}u at {corner['name']}: {len(rows)} of {VGS_POINTS} points")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", help="default: every locked corner")
    args = parser.parse_args()
    table = corners()
    names = args.corner or list(table)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        corner = table[name]
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            path = out / f"{device}_{name}.csv"
            with open(path, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["l_um", "vgs", "id_per_um", "gm_id", "ft_ghz", "gm_gds", "cgg_ff_per_um"])
                for length in LENGTHS_UM:
                    for vgs, current, gm, gds, cgg in sweep(corner, device, length, out / "runs" / name):
                        if current <= 0 or cgg <= 0 or gds <= 0:
                            raise RuntimeError(f"{path}: non-physical point at vgs={vgs}")
                        writer.writerow([
                            length, f"{vgs:.3f}", f"{current / WIDTH_UM:.4e}", f"{gm / current:.3f}",
                            f"{gm / (2 * 3.141592653589793 * cgg) / 1e9:.2f}", f"{gm / gds:.2f}",
                            f"{cgg * 1e15 / WIDTH_UM:.3f}",
                        ])
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
