"""SPICE netlist records, continuation lines joined, and the records of one subcircuit."""

import re


# an instance of the kit's MOS subcircuit: X name, drain, gate, source, body, model
MOS = re.compile(r"^X\S*(\s+\S+){4}\s+sg13_(lv|hv)_(nmos|pmos)(\s|$)", re.I)


# SPICE scale suffixes, atto as ngspice reads it
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE value with its scale suffix (trailing unit letters ignored), such as 5u, 1meg or 2.2e-15."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def records(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _span(lines, name, source):
    heads = [index for index, line in enumerate(lines) if re.match(rf"^\.subckt\s+{name}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise NetlistError(f"{source} holds {len(heads)} subcircuits {name}, not one")
    for index in range(heads[0] + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            return heads[0], index
    raise NetlistError(f"{source}: subcircuit {name} has no .ends")


def subcircuit(text, name, source="the netlist"):
    """(head, body, tail) of subcircuit name, each a joined record."""
    lines = records(text)
    head, tail = _span(lines, name, source)
    return lines[head], lines[head + 1:tail], lines[tail]


def with_body(text, name, body, source="the netlist"):
    """The netlist with subcircuit name's body records replaced."""
    lines = records(text)
    head, tail = _span(lines, name, source)
    return "\n".join(lines[:head + 1] + list(body) + lines[tail:]) + "\n"


def mos_devices(body):
    """The words of every kit MOS instance among a subcircuit's records."""
    return [line.split() for line in body if MOS.match(line)]
