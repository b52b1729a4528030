"""Corner headers for our own ngspice runs, read from the locked corner table."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kayfold.limits.toml"

# kit corner names for the passive and bipolar libraries
PASSIVE = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}


def pdk_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise RuntimeError(f"no ngspice models under {models}")
    return models


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    if not found:
        raise RuntimeError(f"{path} has no [[corner]] tables")
    return found


def header(corner, seed=None):
    """Model lines for one corner dict; with a seed, the mismatch libraries."""
    models = pdk_models()
    suffix = "_mismatch" if seed is not None else ""
    process = corner["process"]
    lines = [
        f"* {corner['name']} at {corner['vdd']} V, {corner['temp']} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{PASSIVE[corner.get('res')]}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{PASSIVE[corner.get('cap')]}{suffix}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"
