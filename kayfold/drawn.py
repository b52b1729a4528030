"""Whether a run's netlist holds a block as extracted from its layout or as its schematic."""

import re
from pathlib import Path

from kayfold.netlist import NetlistError, subcircuit


def block_devices(text, cell, source="the netlist"):
    """The MOS instance records of one subcircuit."""
    _, body, _ = subcircuit(text, cell, source)
    return [line for line in body if re.match(r"^X\S*(\s+\S+){4}\s+sg13_(lv|hv)_(nmos|pmos)(\s|$)", line, re.I)]


def require_extracted(path, cell):
    """Fail unless every MOS of cell in the netlist at path carries the post-layout model (pre_layout=0).

    The kit's devices default to pre_layout=1, which adds the fringe capacitance that an extraction
    carries instead, so a schematic block has none of them set to 0.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    devices = block_devices(path.read_text(), cell, str(path))
    if not devices:
        raise NetlistError(f"{cell} in {path} has no MOS devices")
    schematic = [line.split()[0] for line in devices if not re.search(r"\spre_layout=0(\s|$)", line)]
    if schematic:
        raise NetlistError(f"{cell} in {path} is not the extracted layout: {len(schematic)} of {len(devices)} "
                           f"devices lack pre_layout=0, the first {schematic[0]}")
    return len(devices)
