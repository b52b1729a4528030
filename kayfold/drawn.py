"""Whether a run's netlist holds a block as extracted from its layout or as its schematic."""

from pathlib import Path

from kayfold.netlist import NetlistError, mos_devices, subcircuit


def require_extracted(path, cell):
    """Fail unless every MOS of cell in the netlist at path carries the post-layout model (pre_layout=0).

    The kit's devices default to pre_layout=1, which adds the fringe capacitance that an extraction
    carries instead, so a schematic block has none of them set to 0.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    _, body, _ = subcircuit(path.read_text(), cell, str(path))
    devices = mos_devices(body)
    if not devices:
        raise NetlistError(f"{cell} in {path} has no MOS devices")
    schematic = [words[0] for words in devices if "pre_layout=0" not in words[6:]]
    if schematic:
        raise NetlistError(f"{cell} in {path} is not the extracted layout: {len(schematic)} of {len(devices)} "
                           f"devices lack pre_layout=0, the first {schematic[0]}")
    return len(devices)
