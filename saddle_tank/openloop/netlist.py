import re

from ..waves import MeasureError

CUT_PORT = "GATEIN"
VARACTOR_PORTS = ("V1REF", "V2REF")


def subcircuit(text, name):
    """Header fields and body lines of one subcircuit of a netlist."""
    lines = join_continuations(text)
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise MeasureError(f"netlist: {len(starts)} definitions of subcircuit {name}, expected one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return lines[start].split(), lines[start + 1:end]
    raise MeasureError(f"netlist: subcircuit {name} has no .ends")


def join_continuations(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def nodes(line, count):
    """Name and first count nodes of an instance line, nodes upper case."""
    fields = line.split()
    if len(fields) < count + 2:
        raise MeasureError(f"netlist: too few fields in {line!r}")
    return fields[0], [f.upper() for f in fields[1:count + 1]], fields[count + 1:]


def only(found, what):
    """The single match, or an error naming what was looked for."""
    if len(found) != 1:
        raise MeasureError(f"core netlist: {len(found)} {what}, expected one")
    return found[0]


def rhigh_lines(body):
    """Name and the two ends of each rhigh of a subcircuit body."""
    found = []
    for line in body:
        if line[0].lower() == "x" and "rhigh" in line.lower().split():
            name, pins, _ = nodes(line, 3)
            found.append((name, pins[:2]))
    return found


def reach(resistors, start, end):
    """The rhigh reached from start through any series or parallel arrangement, stopping at end and VSS;
    an error unless they reach end."""
    names, seen, todo, reached = [], {start}, [start], False
    while todo:
        node = todo.pop()
        for name, pins in resistors:
            if node in pins and name not in names:
                names.append(name)
                for pin in pins:
                    if pin == end:
                        reached = True
                    elif pin != "VSS" and pin not in seen:
                        seen.add(pin)
                        todo.append(pin)
    if not reached:
        raise MeasureError(f"core netlist: no rhigh from {start} to {end}")
    return names


def bias_resistors(text):
    """Each gate's resistors to VBIAS and each varactor node's to VSS, by node: G1, G2, V1, V2."""
    _, body = subcircuit(text, "core")
    resistors = rhigh_lines(body)
    found = {node: reach(resistors, node, end) for node, end in
             (("G1", "VBIAS"), ("G2", "VBIAS"), ("V1", "VSS"), ("V2", "VSS"))}
    names = [name.lower() for group in found.values() for name in group]
    if len(set(names)) != len(names):
        raise MeasureError("core netlist: a bias rhigh is shared by two of g1, g2, v1 and v2")
    return found


def open_core(text):
    """The core subcircuit as core_open: m1's gate block cut from TANKN onto its own port,
    and the two varactor-bias resistor paths returned to their own ports instead of VSS."""
    header, body = subcircuit(text, "core")
    resistors = rhigh_lines(body)
    returns = {}
    for side, port in zip(("V1", "V2"), VARACTOR_PORTS):
        try:
            returns.update({name: port for name in reach(resistors, side, "VSS")})
        except MeasureError:
            raise MeasureError(f"core netlist: no varactor-bias rhigh from {side} to VSS") from None
    out = []
    cut = []
    for line in body:
        kind = line[0].lower()
        if kind == "x" and "cap_cmim" in line.lower().split():
            name, pins, rest = nodes(line, 2)
            if set(pins) == {"TANKN", "G1"}:
                cut.append(name)
                line = " ".join([name] + [CUT_PORT if p == "TANKN" else p for p in pins] + rest)
        elif kind == "x" and "rhigh" in line.lower().split():
            name, pins, rest = nodes(line, 3)
            if name in returns:
                ends = [returns[name] if p == "VSS" else p for p in pins[:2]]
                line = " ".join([name] + ends + [pins[2]] + rest)
        elif kind == "c":
            name, pins, rest = nodes(line, 2)
            # wiring between the gate line and TANKN belongs to the gate block
            if set(pins) == {"TANKN", "G1"}:
                line = " ".join([name] + [CUT_PORT if p == "TANKN" else p for p in pins] + rest)
        out.append(line)
    only(cut, "cap_cmim from TANKN to g1")
    ports = header[2:]
    return "\n".join([f".subckt core_open {' '.join(ports)} {CUT_PORT} {' '.join(VARACTOR_PORTS)}"]
                     + out + [".ends"]) + "\n"


def geometries(text, names):
    """The distinct parameter texts of the named rhigh of the core, as drawn."""
    _, body = subcircuit(text, "core")
    found = {}
    for line in body:
        if line[0].lower() == "x" and "rhigh" in line.lower().split():
            name, _, rest = nodes(line, 3)
            found[name.lower()] = " ".join(rest[1:])
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise MeasureError(f"core netlist: no rhigh named {', '.join(missing)}")
    return sorted({found[n.lower()] for n in names})


def pair_names(text):
    """Instance names of m1 (drain TANKP, gate g1) and m2 (drain TANKN, gate g2)."""
    _, body = subcircuit(text, "core")
    sides = []
    for drain, gate in (("TANKP", "G1"), ("TANKN", "G2")):
        found = [nodes(line, 4)[0] for line in body if line[0].lower() == "x" and "sg13_lv_nmos" in line.lower().split()
                 and nodes(line, 4)[1] == [drain, gate, "VSS", "VSS"]]
        sides.append(only(found, f"nmos with drain {drain}, gate {gate.lower()} and source VSS"))
    return tuple(sides)


def pair_device(text):
    """The instance line of m1 (drain on TANKP, gate g1, source VSS) with its own nodes replaced."""
    _, body = subcircuit(text, "core")
    found = []
    for line in body:
        if line[0].lower() == "x" and "sg13_lv_nmos" in line.lower().split():
            name, pins, rest = nodes(line, 4)
            if pins == ["TANKP", "G1", "VSS", "VSS"]:
                found.append(" ".join(["xpair", "drain", "gate", "0", "0"] + rest))
    return only(found, "nmos with drain TANKP, gate g1 and source VSS")


def instance(text, cell, name, wiring):
    """An instance line of cell in the netlist's port order, each port on its node in wiring;
    an error if the netlist's ports and the wiring's differ."""
    header, _ = subcircuit(text, cell)
    ports = [p.upper() for p in header[2:]]
    missing = [p for p in ports if p not in wiring]
    extra = [p for p in wiring if p not in ports]
    if missing or extra:
        raise MeasureError(f"{cell} ports: the model's decks wire none of {missing} and no longer find {extra}")
    return " ".join([name] + [wiring[p] for p in ports] + [cell])
