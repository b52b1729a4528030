"""The drawn gate feeds of the RF devices, put back into an extracted netlist.

The kit's RF model (rfmode = 1) puts one gate resistance rgo on every instance, whatever its
finger count. The extraction gives one device a finger, so an instance drawn with N fingers on
one gate feed gets N times rgo in parallel, a third to a quarter of what the schematic has. A
resistor of (N/k - 1) rgo in series with each extracted device of k fingers restores one rgo per
drawn feed.
"""

from kayfold.netlist import MOS, NetlistError, subcircuit, with_body

# rgo of the kit's sg13_lv devices with rfmode = 1 (sg13g2_moslv_parm.lib)
RGO_OHM = {"sg13_lv_nmos": 40.0, "sg13_lv_pmos": 22.0}


class FeedError(NetlistError):
    pass


def _rf_device(line):
    """(name, nodes, model, parameters) of an RF-model MOS line, or None."""
    if not MOS.match(line):
        return None
    words = line.split()
    if words[5].lower() not in RGO_OHM:
        return None
    parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if parameters.get("rfmode") != "1":
        return None
    return words[0], words[1:5], words[5].lower(), parameters


def drawn_fingers(schematic_text, cell):
    """Fingers per drawn gate feed, by gate net, from the schematic's RF instances."""
    _, body, _ = subcircuit(schematic_text, cell, "the schematic")
    fingers = {}
    for line in body:
        device = _rf_device(line)
        if device is None:
            continue
        gate, count = device[1][1], int(device[3].get("ng", "1"))
        if fingers.setdefault(gate, count) != count:
            raise FeedError(f"the RF devices on gate {gate} have {fingers[gate]} and {count} fingers")
    if not fingers:
        raise FeedError(f"the schematic's {cell} has no RF-model devices")
    return fingers


def restore_feeds(netlist_text, cell, fingers):
    """The netlist with a series gate resistor on every extracted RF device of cell.

    Returns the text and the number of resistors added. Every RF device must sit on a gate net
    of the schematic's, and none may hold more fingers than its drawn instance.
    """
    _, records, _ = subcircuit(netlist_text, cell)
    body, added = [], 0
    for line in records:
        device = _rf_device(line)
        if device is None:
            body.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if gate not in fingers:
            raise FeedError(f"{name} sits on gate {gate}, which no RF instance of the schematic has")
        extracted = int(parameters.get("ng", "1"))
        if extracted > fingers[gate]:
            raise FeedError(f"{name} has {extracted} fingers, more than the {fingers[gate]} of one feed")
        ohms = (fingers[gate] / extracted - 1) * RGO_OHM[model]
        if ohms <= 0:
            body.append(line)
            continue
        node = f"{gate}_feed_{name.lower()}"
        words = line.split()
        words[2] = node
        body.append(f"Rfeed_{name} {gate} {node} {ohms:g}")
        body.append(" ".join(words))
        added += 1
    return with_body(netlist_text, cell, body), added
