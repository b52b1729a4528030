"""Batch ngspice runs in a folder of their own."""

import os
import shutil
import subprocess
from pathlib import Path

from kayfold.corners import pdk_models

# the co-simulation faults are only warnings in ngspice, and the logic then sits still
FATAL = ("Error", "error:", "Simulation interrupted", "no simulations run", "imestep too small",
         "Unable to open input file", "mismatched XSPICE/co-simulator", "simulation(s) aborted")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="run"):
    """Write deck to folder/name.sp, run ngspice there on one thread and return its log.

    Under signoff, SPICE_USERINIT_DIR already loads the kit's OSDI models; a
    direct run gets a copy of the kit's .spiceinit. Any error line raises,
    because a failed operating point or measure would otherwise pass silently.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if not environment.get("SPICE_USERINIT_DIR"):
        # runs side by side in one folder each write it, so it is swapped in whole
        partial = folder / f".spiceinit.{name}"
        shutil.copyfile(pdk_models().parent / ".spiceinit", partial)
        os.replace(partial, folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}; see {name}.log")
    for line in log.splitlines():
        if any(marker in line for marker in FATAL):
            raise SimulationError(f"{path}: {line.strip()}")
    return log
