"""Schematic sizes against design/sizes.json"""

import re
from dataclasses import dataclass, field

TOLERANCE = 0.01

# Map gate nets to rows of sizes.json. A key may add the drain net and the
# device kind ("N P nfet") where one gate drives devices of different rows.
GATE_ROLES = {
    "dac16_unit": {
        "VBN": "source",
        "VCAS": "cascode",
        "SWP": "switch",
        "SWN": "switch",
    },
    "prim_nmos": {
        "G": "source",
    },
    "prim_ring": {
        "G": "switch",
    },
    "prim_ring_dnw": {
        "G": "switch",
    },
    # Three devices on IREF: the reference and output sources and the four dummy fingers
    "prim_mirror": {
        "IREF": ("source", 3),
        "VCAS": ("cascode", 2),
    },
    # Driver: the data inverter, a pull-up and an enable, cross and tail
    # stack a gate, told apart by drain and kind where one gate drives both
    "dac16_slice": {
        "VCAS": "cascode",
        "P OUTP": "switch",
        "N OUTN": "switch",
        "D DB pfet": "drive_inv_p",
        "D DB nfet": "drive_inv_n",
        "DB P pfet": "pull_up_p",
        "DB P nfet": "enable_n",
        "D N pfet": "pull_up_n",
        "D N nfet": "enable_n",
        "N PA": "cross_n",
        "P NA": "cross_n",
        "VTAIL": "tail_n",
    },
    # The 16 sources, the reference and the array's dummies, the reference
    # cascode, the bias branch and the driver rail; the elements' slices are
    # checked on their own
    "dac16": {
        "IREF": ("source", 17),
        "IREF PBIAS": "bias_sink",
        "VSS": ("source", 1, "finger"),
        "VCAS IREF": "cascode",
        "VCAS VCAS": "bias_upper_n",
        "PBIAS PBIAS": "bias_diode_p",
        "PBIAS VCAS": "bias_mirror_p",
        "VLOW": "bias_lower_n",
        "VSS VSS pfet": "rail_clamp_p",
        "VDD": "rail_cap_n",
        "PBIAS VTAIL": "tail_feed_p",
        "VTAIL VTAIL": "tail_diode_n",
    },
    # The dummy segments are one device of many fingers, each a source finger
    "prim_array": {
        "G": ("source", 16),
        "VSS": ("source", 1, "finger"),
    },
}

# Cells drawn at another cell's sizes
SIZE_ROWS = {
    "prim_nmos": "dac16_unit",
    "prim_ring": "dac16_unit",
    "prim_ring_dnw": "dac16_unit",
    "prim_mirror": "dac16_unit",
    "prim_array": "dac16_unit",
    "dac16": "dac16_unit",
    "dac16_slice": "dac16_unit",
}

PARAMETER = re.compile(r"""(\w+)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|\S+)""")


@dataclass
class Element:
    name: str
    nets: list
    model: str
    parameters: dict = field(default_factory=dict)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_element(line):
    first = PARAMETER.search(line)
    positional = (line[: first.start()] if first else line).split()
    parameters = {}
    for key, value in PARAMETER.findall(line[first.start():] if first else ""):
        parameters[key.lower()] = value
    name = positional[0]
    kind = name[0].upper()
    if kind == "X":
        return Element(name, positional[1:-1], positional[-1], parameters)
    if kind == "M":
        return Element(name, positional[1:5], " ".join(positional[5:]), parameters)
    return Element(name, positional[1:], "", parameters)


def parse_subckt(text, cell):
    """Return the ports and elements of subcircuit `cell`."""
    ports = None
    elements = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ValueError(f"nested .subckt in {cell}")
            if len(words) > 1 and words[1].lower() == cell.lower():
                if ports is not None:
                    raise ValueError(f"more than one .subckt {cell}")
                ports = [word for word in words[2:] if "=" not in word]
                inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            elements.append(parse_element(line))
    if ports is None:
        raise ValueError(f"no .subckt {cell} in the netlist")
    if inside:
        raise ValueError(f".subckt {cell} has no .ends")
    return ports, elements


def number(element, key):
    """Return a parameter as a float, or None when absent."""
    value = element.parameters.get(key)
    if value is None:
        return None
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"{element.name}: {key}={value} is not a number") from None


def off_by(actual, expected):
    return abs(actual - expected) > TOLERANCE * abs(expected)


def check_element(element, role, row, per_finger=False):
    messages = []
    label = f"{element.name} ({role})"

    # Check the device kind
    if element.model != row["device"]:
        messages.append(f"{label}: model {element.model}, sizes.json has {row['device']}")

    # Check width, length and fingers
    try:
        width = number(element, "w")
        length = number(element, "l")
        fingers = number(element, "nf")
        multiplier = number(element, "m")
    except ValueError as error:
        return messages + [str(error)]
    if fingers is None:
        fingers = 1.0
    expected = {"W": float(row["w"]), "L": float(row["l"]), "nf": float(row["fingers"])}
    checked = (("W", width), ("L", length), ("nf", fingers))
    if per_finger:
        expected = {"W/nf": expected["W"] / expected["nf"], "L": expected["L"]}
        checked = (("W/nf", None if width is None else width / fingers), ("L", length))
    for key, actual in checked:
        if actual is None:
            messages.append(f"{label}: no {key}")
        elif off_by(actual, expected[key]):
            messages.append(f"{label}: {key}={actual:g}, sizes.json has {expected[key]:g}")

    # Refuse a multiplier, which sizes.json does not hold
    if multiplier is not None and multiplier != 1:
        messages.append(f"{label}: m={multiplier:g}, sizes.json assumes 1")
    return messages


def _rules(gate_roles):
    """Rules from GATE_ROLES keys "GATE", "GATE DRAIN" or "GATE DRAIN KIND", most specific first."""
    rules = []
    for key, role in gate_roles.items():
        role = role if isinstance(role, tuple) else (role, 1)
        parts = key.upper().split()
        gate, drain, kind = (parts + [None, None])[:3]
        rules.append({"key": key.upper(), "gate": gate, "drain": drain, "kind": kind and kind.lower(),
                      "role": role[0], "count": role[1], "per_finger": role[2:] == ("finger",)})
    rules.sort(key=lambda rule: -len(rule["key"].split()))
    return rules


def _matches(rule, element):
    if element.nets[1].upper() != rule["gate"]:
        return False
    if rule["drain"] is not None and element.nets[0].upper() != rule["drain"]:
        return False
    return rule["kind"] is None or rule["kind"] in element.model.lower()


def compare(netlist_text, sizes, cell, gate_roles=None):
    """Return mismatch messages between a cell's netlist and sizes.json.

    Instances of the netlist's other subcircuits are left to their own
    comparison. A netlist without the cell's .subckt raises ValueError.
    """
    entry = SIZE_ROWS.get(cell, cell)
    if entry not in sizes:
        raise ValueError(f"sizes.json has no entry {entry}")
    rows = sizes[entry]
    rules = _rules(gate_roles or GATE_ROLES[cell])
    _, elements = parse_subckt(netlist_text, cell)
    others = {line.split()[1].lower() for line in logical_lines(netlist_text)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}
    messages = []

    # Sort the elements by rule
    found = {rule["key"]: [] for rule in rules}
    for element in elements:
        if element.model.lower() in others:
            continue
        if len(element.nets) != 4:
            messages.append(f"{element.name}: not a four-terminal device")
            continue
        rule = next((rule for rule in rules if _matches(rule, element)), None)
        if rule is None:
            messages.append(f"{element.name}: gate {element.nets[1]} matches no row of sizes.json")
            continue
        found[rule["key"]].append(element)

    # Check the number of devices under each rule
    for rule in rules:
        key, role, count = rule["key"], rule["role"], rule["count"]
        members = found[key]
        names = ", ".join(element.name for element in members)
        if not members:
            messages.append(f"no device with gate {key} ({role})")
        elif count == 1 and len(members) > 1:
            messages.append(f"more than one device with gate {key} ({role}): {names}")
        elif len(members) != count:
            messages.append(f"{len(members)} devices with gate {key} ({role}), expected {count}: {names}")
        if role not in rows:
            messages.append(f"sizes.json has no row {role}")
            continue
        for element in members:
            messages.extend(check_element(element, role, rows[role], rule["per_finger"]))
    return messages
