# Gm drift with the resistor's temperature coefficient

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from ..analysis import drift
from ..analysis.drift import label

SEGMENT_MODEL = "sky130_fd_pr__res_xhigh_po_0p69"
CARD_SUBCKT = "sky130_fd_pr__res_xhigh_po"
CARD_NAME = "models_resistors.spice"
PLAIN_MODEL = "rtc_xhigh_po"
TOP = "doublet"
SUPPLIES = ("1.62", "1.8", "1.98")
REPORTED_SUPPLY = "1.8"
LIMIT_ROW = "gm_drift"
PROBE_VOLTS = 0.1
LOW_VOLTS = 0.01
PROBE_TEMPERATURES = (25,) + drift.TEMPERATURES
HAND_TEMPERATURES = (-40, 125)
HAND_TOLERANCE_PCT = 5
CHAIN_TOLERANCE = 0.01
LEAST_DEVIATION = 1e-5
TABLE_TOLERANCE = 1e-6
RUN_FOLDER = Path("spec") / "drift"

# The two resistor kinds of the PTAT chain: the wrapper the extracted netlist names, the card it calls
# and the card's body model. Only the first is replaced, because ngspice drops its body's coefficient.
XHIGH = "xhigh"
HIGH = "high"
KINDS = {
    XHIGH: {"wrapper": SEGMENT_MODEL, "card": CARD_SUBCKT, "body": "resbody"},
    HIGH: {"wrapper": "sky130_fd_pr__res_high_po_0p35", "card": "sky130_fd_pr__res_high_po", "body": "rbody_model"},
}
PLAIN = "plain"
COMPARISONS = {"tc": "(a) chain with plain resistors", "kit": "(b) chain of the kit's netlist"}
UNMODELLED = ("narrow", "short", "dw", "dlr", "tce", "tc", "scale")

INSTANCE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_\w+)\s*(.*)$", re.I)
LENGTH = re.compile(r"^l\s*=\s*([0-9.eE+-]+)$", re.I)
PAIR = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{']+)")
PROBE_NODE = re.compile(r"\b[vi]\s*\(", re.I)
VALUE = re.compile(r"^(\S+) = (\S+)$")
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small", re.I)


class DriftTcError(Exception):
    pass


# SPICE text

def logical_lines(text):
    """Lines with comments dropped and continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([number, stripped])
    return [(number, line.strip()) for number, line in lines]


def pairs(text):
    """name = value pairs, names lowered, braces kept."""
    return {name.lower(): value for name, value in PAIR.findall(text)}


def unbraced(value):
    value = value.strip()
    if value[:1] in "{'" and value[-1:] in "}'":
        return value[1:-1].strip()
    return value


def subckt_lines(text, name, source):
    """The header and the lines inside one subcircuit."""
    lines = logical_lines(text)
    for index, (_, line) in enumerate(lines):
        fields = line.lower().split()
        if fields[:2] == [".subckt", name.lower()]:
            break
    else:
        raise DriftTcError(f"{source}: no subcircuit {name}")
    inside = []
    for number, line in lines[index + 1:]:
        if line.lower().split()[0] == ".ends":
            return lines[index][1], inside
        inside.append((number, line))
    raise DriftTcError(f"{source}: subcircuit {name} has no .ends")


def model_pairs(inside, model, subckt, source):
    for _, line in inside:
        fields = line.split(None, 3)
        if len(fields) >= 3 and fields[0].lower() == ".model" and fields[1].lower() == model.lower():
            return pairs(fields[3] if len(fields) > 3 else "")
    raise DriftTcError(f"{source}: {subckt} has no .model {model}")


def coefficients_of(values, model, source, required):
    """tc1, tc2 and tnom of one model; a model without tc1 and tc2 has none."""
    missing = [name for name in ("tc1", "tc2", "tnom") if name not in values]
    if required and missing:
        raise DriftTcError(f"{source}: .model {model} gives no {', '.join(missing)}")
    if "tc1" not in values and "tc2" not in values:
        return None
    if "tnom" not in values:
        raise DriftTcError(f"{source}: .model {model} gives a coefficient without tnom")
    try:
        tnom = float(values["tnom"])
    except ValueError as error:
        raise DriftTcError(f"{source}: tnom = {values['tnom']} is not a number") from error
    return {"tc1": values.get("tc1", "0"), "tc2": values.get("tc2", "0"), "tnom": tnom}


# Cards

def card_path(deck):
    """The resistor card that a signoff run deck includes."""
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].strip('"').endswith(CARD_NAME):
            return Path(fields[1].strip('"'))
    raise DriftTcError(f"the run deck includes no {CARD_NAME}")


def card_coefficients(text, source="card", kind=XHIGH):
    """tc1, tc2 and tnom of one kind's body, as the card writes them."""
    subckt, body = KINDS[kind]["card"], KINDS[kind]["body"]
    _, inside = subckt_lines(text, subckt, source)
    return coefficients_of(model_pairs(inside, body, subckt, source), body, source, required=True)


def read_card(text, kind, source="card"):
    """One kind's subcircuit: its defaults, parameters, resistors and their models' coefficients."""
    subckt, body_model = KINDS[kind]["card"], KINDS[kind]["body"]
    header, inside = subckt_lines(text, subckt, source)
    body_coefficients = card_coefficients(text, source, kind)

    # read every resistor of the subcircuit
    resistors = []
    for number, line in inside:
        if not line[0].lower() == "r":
            continue
        fields = line.split(None, 4)
        if len(fields) < 4 or "=" in fields[3]:
            raise DriftTcError(f"{source}: line {number}: resistor {fields[0]} names no model")
        model = fields[3]
        values = pairs(fields[4] if len(fields) > 4 else "")
        model_values = model_pairs(inside, model, subckt, source)
        unread = [name for name in UNMODELLED if name in model_values or name in values]
        if unread:
            raise DriftTcError(f"{source}: line {number}: {fields[0]} gives {', '.join(unread)}, "
                               "which the hand check does not model")

        # take r= or else the sheet resistance over the instance's squares
        if "r" in values:
            value = unbraced(values["r"])
        elif "rsh" in model_values and "l" in values and "w" in values:
            value = f"({unbraced(model_values['rsh'])})*({unbraced(values['l'])})/({unbraced(values['w'])})"
        else:
            raise DriftTcError(f"{source}: line {number}: {fields[0]} gives neither r nor rsh, l and w")
        if model.lower() == body_model.lower():
            coefficients = body_coefficients
        else:
            coefficients = coefficients_of(model_values, model, source, required=False)
        resistors.append({"name": fields[0].lower(), "model": model.lower(), "value": value,
                          "coefficients": coefficients, "body": model.lower() == body_model.lower()})

    bodies = [resistor for resistor in resistors if resistor["body"]]
    if len(bodies) != 1:
        raise DriftTcError(f"{source}: {subckt} has {len(bodies)} resistors of {body_model}, expected 1")
    head_fields = header.split()
    defaults = " ".join(f"{name}={value}" for name, value in pairs(" ".join(head_fields[2:])).items())
    parameters = [line for _, line in inside if line.lower().startswith(".param")]
    return {"kind": kind, "defaults": defaults, "parameters": parameters, "resistors": resistors,
            "body": body_coefficients}


def included_files(deck, folder):
    """Files the deck includes, then the files those include, in order."""
    first = []
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            path = Path(fields[1].strip('"'))
            first.append(path if path.is_absolute() else Path(folder) / path)
    second = []
    for path in first:
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                fields = line.split()
                if len(fields) == 2 and fields[0].lower() == ".include":
                    second.append(path.parent / fields[1].strip('"'))
    return first + second


def wrapper_width(text, kind, source="wrapper"):
    """The width that a fixed-width wrapper gives its card."""
    wrapper, subckt = KINDS[kind]["wrapper"], KINDS[kind]["card"]
    _, inside = subckt_lines(text, wrapper, source)
    for number, line in inside:
        fields = line.split()
        models = [field for field in fields if field.lower() == subckt.lower()]
        if fields[0].lower().startswith("x") and models:
            values = pairs(line)
            if unbraced(values.get("l", "")) != "l":
                raise DriftTcError(f"{source}: line {number}: {wrapper} does not pass its l to {subckt}")
            try:
                return float(unbraced(values.get("w", "")))
            except ValueError as error:
                raise DriftTcError(f"{source}: line {number}: {wrapper} gives no numeric w") from error
    raise DriftTcError(f"{source}: {wrapper} does not call {subckt}")


def find_wrapper(paths, kind):
    wrapper = KINDS[kind]["wrapper"]
    pattern = re.compile(rf"^\.subckt\s+{wrapper}\s", re.I | re.M)
    for path in paths:
        if path.is_file():
            text = path.read_text(errors="replace")
            if pattern.search(text):
                return path, text
    raise DriftTcError(f"no file the run deck includes defines {wrapper}")


# Netlist

def top_lines(cells, top=TOP):
    inside = False
    found = []
    for number, line in logical_lines(cells):
        fields = line.lower().split()
        if fields[:2] == [".subckt", top]:
            inside = True
            continue
        if inside and fields[0] == ".ends":
            return found
        if inside:
            found.append((number, line))
    if not inside:
        raise DriftTcError(f"no subcircuit {top}")
    raise DriftTcError(f"subcircuit {top} has no .ends")


def segments(cells, top=TOP):
    """Every res_xhigh_po segment of the top that carries current, as (name, a, b, length)."""
    found = []
    for number, line in top_lines(cells, top):
        match = INSTANCE.match(line)
        if not match:
            continue
        name, first, second, _, model, rest = match.groups()
        if not model.lower().startswith("sky130_fd_pr__res_xhigh_po"):
            continue
        if first == second:
            continue
        if model != SEGMENT_MODEL:
            raise DriftTcError(f"line {number}: {name} is a {model}, only {SEGMENT_MODEL} can be replaced")
        length = LENGTH.match(rest.strip())
        if not length:
            raise DriftTcError(f"line {number}: {name} has parameters '{rest.strip()}', expected l= alone")
        found.append((name, first, second, length.group(1)))
    if not found:
        raise DriftTcError(f"{top} has no {SEGMENT_MODEL} segment between two nets")
    return found


def plain_cells(cells, coefficients, ohms, top=TOP):
    """The cells with every current-carrying segment of the top as a plain resistor with the card's tc1 and tc2."""
    chosen = {name: (length, first, second) for name, first, second, length in segments(cells, top)}
    lines = [
        f".model {PLAIN_MODEL} r tc1={coefficients['tc1']} tc2={coefficients['tc2']} tnom={coefficients['tnom']:g}"
    ]
    inside = False
    replaced = 0
    for line in cells.splitlines():
        lowered = line.lower().split()
        if lowered[:2] == [".subckt", top]:
            inside = True
        elif inside and lowered[:1] == [".ends"]:
            inside = False
        match = INSTANCE.match(line) if inside else None
        if match and match.group(1) in chosen:
            length, first, second = chosen[match.group(1)]
            if length not in ohms:
                raise DriftTcError(f"no kit value for a segment of l={length}")
            lines.append(f"Rtc{match.group(1)} {first} {second} {PLAIN_MODEL} r={ohms[length]:.6f}")
            replaced += 1
        else:
            lines.append(line)
    if replaced != len(chosen):
        raise DriftTcError(f"replaced {replaced} of {len(chosen)} segments")
    return "\n".join(lines) + "\n"


def element_nodes(number, fields):
    """The nodes of one element line of an extracted top."""
    letter = fields[0][0].lower()
    if letter == "x":
        named = [index for index, field in enumerate(fields) if "=" in field]
        end = named[0] if named else len(fields)
        return fields[1:end - 1], fields[end - 1]
    if letter == "r":
        return fields[1:3], None
    raise DriftTcError(f"line {number}: cannot tell the nodes of {fields[0]}")


def chain_elements(cells, top=TOP):
    """Every resistor of the top between two nets, and the nets each other element touches."""
    wrappers = {KINDS[kind]["wrapper"].lower(): kind for kind in KINDS}
    elements = []
    others = {}
    for number, line in top_lines(cells, top):
        fields = line.split()
        if fields[0][0].lower() == "c":
            continue
        nodes, model = element_nodes(number, fields)
        resistor = fields[0][0].lower() == "r" or (model or "").lower().startswith("sky130_fd_pr__res_")
        if resistor and len(nodes) < 2:
            raise DriftTcError(f"line {number}: resistor {fields[0]} has {len(nodes)} nodes")
        if not resistor or nodes[0] == nodes[1]:
            for node in nodes:
                others.setdefault(node, fields[0])
            continue

        # take kit segments and plain resistors
        if fields[0][0].lower() == "x":
            kind = wrappers.get(model.lower())
            if kind is None or len(nodes) != 3:
                raise DriftTcError(f"line {number}: {fields[0]} is a {model}, which the hand check has no card for")
            length = LENGTH.match(" ".join(fields[len(nodes) + 2:]))
            if not length:
                raise DriftTcError(f"line {number}: {fields[0]} has parameters "
                                   f"'{' '.join(fields[len(nodes) + 2:])}', expected l= alone")
            others.setdefault(nodes[2], fields[0])
            elements.append({"name": fields[0], "kind": kind, "a": nodes[0], "b": nodes[1], "sub": nodes[2],
                             "model": model, "length": length.group(1)})
        else:
            values = pairs(" ".join(fields[4:]))
            if len(fields) < 5 or fields[3].lower() != PLAIN_MODEL or "r" not in values:
                raise DriftTcError(f"line {number}: {fields[0]} is not a plain resistor of {PLAIN_MODEL}")
            try:
                ohms = float(values["r"])
            except ValueError as error:
                raise DriftTcError(f"line {number}: {fields[0]} has r={values['r']}") from error
            elements.append({"name": fields[0], "kind": PLAIN, "a": nodes[0], "b": nodes[1],
                             "model": PLAIN_MODEL, "ohms": ohms})
    return elements, others


def series_path(elements, others):
    """The elements in order along one series path, with its two end nets."""
    if not elements:
        raise DriftTcError("the top has no resistor between two nets")
    degree = {}
    for element in elements:
        for net in (element["a"], element["b"]):
            degree[net] = degree.get(net, 0) + 1
    ends = sorted(net for net, count in degree.items() if count == 1)
    branched = sorted(net for net, count in degree.items() if count > 2)
    if branched:
        raise DriftTcError(f"the resistors are not one series path: net {branched[0]} joins {degree[branched[0]]}")
    if len(ends) != 2:
        raise DriftTcError(f"the resistors are not one series path: they have {len(ends)} open ends")

    # walk from one end to the other
    order = []
    nets = [ends[0]]
    left = list(elements)
    while True:
        step = [element for element in left if nets[-1] in (element["a"], element["b"])]
        if not step:
            break
        element = step[0]
        left.remove(element)
        order.append(element)
        nets.append(element["b"] if element["a"] == nets[-1] else element["a"])
    if left:
        raise DriftTcError(f"the resistors are not one series path: {left[0]['name']} lies off the path "
                           f"from {ends[0]} to {ends[1]}")

    # refuse an inner net that reaches any other element
    for net in nets[1:-1]:
        if net in others:
            raise DriftTcError(f"the resistors are not one series path: their net {net} also reaches {others[net]}")
    return order, ends


def chain(cells, top=TOP):
    return series_path(*chain_elements(cells, top))


def split_deck(deck):
    """The model part of a signoff run deck, up to its cells, and the rest."""
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[:index]) + "\n", "\n".join(lines[index:]) + "\n"
    raise DriftTcError("the run deck does not include cells.spice")


def outer_models(cells):
    """The .model lines of the cells that lie outside every subcircuit."""
    depth = 0
    found = []
    for _, line in logical_lines(cells):
        word = line.lower().split()[0]
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".model" and depth == 0:
            found.append(line)
    return found


# Probe of the resistors and of a kit device

def probe_deck(models, coefficients, lengths, tnom):
    names = {length: length.replace(".", "p") for length in lengths}
    kit = "\n".join(
        f"Vkit{names[length]} k{names[length]} 0 {PROBE_VOLTS}\n"
        f"Xkit{names[length]} k{names[length]} 0 0 {SEGMENT_MODEL} l={length}\n"
        f"Vlow{names[length]} q{names[length]} 0 {LOW_VOLTS}\n"
        f"Xlow{names[length]} q{names[length]} 0 0 {SEGMENT_MODEL} l={length}"
        for length in lengths
    )

    # unroll the temperatures, because a vector name cannot hold a minus sign
    blocks = []
    for temp in PROBE_TEMPERATURES:
        tag = label(temp)
        printed = [f"celsius_{tag}", f"plain_{tag}", f"vth_{tag}"] + [f"kit_{names[length]}_{tag}" for length in lengths]
        printed += [f"low_{names[length]}_{tag}" for length in lengths]
        blocks += [
            f"option temp={temp}",
            "op",
            f"let celsius_{tag} = v(temp)",
            f"let plain_{tag} = -{PROBE_VOLTS} / i(Vplain) / 1000",
            f"let vth_{tag} = @m.xunit.msky130_fd_pr__nfet_01v8[vth]",
        ]
        blocks += [f"let kit_{names[length]}_{tag} = -{PROBE_VOLTS} / i(Vkit{names[length]})" for length in lengths]
        blocks += [f"let low_{names[length]}_{tag} = -{LOW_VOLTS} / i(Vlow{names[length]})" for length in lengths]
        blocks += [f"let tc1 = v(tc1)", f"let tc2 = v(tc2)", f"print {' '.join(printed)} tc1 tc2", "destroy all"]
    body = "\n".join(blocks)
    return f"""{models}
.model {PLAIN_MODEL} r tc1={coefficients['tc1']} tc2={coefficients['tc2']} tnom={tnom:g}
.param tc1_card = {coefficients['tc1']}
.param tc2_card = {coefficients['tc2']}
Btc1 tc1 0 V = {{tc1_card}}
Btc2 tc2 0 V = {{tc2_card}}
Btemp temp 0 V = temper
{kit}
Vplain p 0 {PROBE_VOLTS}
Rplain p 0 {PLAIN_MODEL} r=1000
Vg g 0 0.6
Vd d 0 1.2
Xunit d g 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5
.control
set num_threads=1
{body}
.endc
.end
"""


def card_quantities(card):
    """Names of the figures a hand subcircuit gives: each resistor's value and each coefficient."""
    names = []
    for resistor in card["resistors"]:
        if not PROBE_NODE.search(resistor["value"]):
            names.append(f"r_{resistor['name']}")
    for model in sorted({resistor["model"] for resistor in card["resistors"] if resistor["coefficients"]}):
        names += [f"tc1_{model}", f"tc2_{model}"]
    return names


def hand_subckt(card):
    """A subcircuit with the card's own parameters that gives each figure as a node voltage."""
    names = card_quantities(card)
    lines = [f".subckt hand_{card['kind']} {' '.join(names)} {card['defaults']}"] + card["parameters"]
    for resistor in card["resistors"]:
        if f"r_{resistor['name']}" in names:
            lines.append(f"Br_{resistor['name']} r_{resistor['name']} 0 V = {{{resistor['value']}}}")
    done = set()
    for resistor in card["resistors"]:
        coefficients = resistor["coefficients"]
        if coefficients and resistor["model"] not in done:
            done.add(resistor["model"])
            for name in ("tc1", "tc2"):
                lines.append(f"B{name}_{resistor['model']} {name}_{resistor['model']} 0 "
                             f"V = {{{unbraced(coefficients[name])}}}")
    lines.append(f".ends hand_{card['kind']}")
    return "\n".join(lines)


def card_deck(models, cards, widths, lengths):
    """Every card figure of each kind at each of its lengths, at tt from the run's own header."""
    subckts = []
    instances = []
    printed = []
    for kind, card in cards.items():
        subckts.append(hand_subckt(card))
        names = card_quantities(card)
        for length in lengths[kind]:
            tag = f"{kind}_{length.replace('.', 'p')}"
            nodes = [f"n_{tag}_{name}" for name in names]
            instances.append(f"Xhand_{tag} {' '.join(nodes)} hand_{kind} w={widths[kind]:g} l={length}")
            printed += [(f"card_{tag}_{name}", f"n_{tag}_{name}") for name in names]
    lets = "\n".join(f"let {vector} = v({node})" for vector, node in printed)
    shown = "\n".join(f"print {vector}" for vector, _ in printed)
    return f"""{models}
{chr(10).join(subckts)}
{chr(10).join(instances)}
.control
set num_threads=1
op
{lets}
{shown}
.endc
.end
"""


def chain_lines(order, prefix, sub):
    """The chain's own element lines with its nets renamed along the path."""
    lines = []
    net = None
    for index, element in enumerate(order):
        first = f"{prefix}{index}"
        second = f"{prefix}{index + 1}"
        name = f"{element['name'][0]}{prefix}_{element['name'][1:]}"
        if element["kind"] == PLAIN:
            lines.append(f"{name} {first} {second} {PLAIN_MODEL} r={element['ohms']:.6f}")
        else:
            lines.append(f"{name} {first} {second} {sub} {element['model']} l={element['length']}")
        net = second
    return lines, net


def chain_deck(models, plain_models, chains):
    """Each chain alone between a source and ground, at every probe temperature."""
    lines = []
    for key, order in chains.items():
        elements, last = chain_lines(order, f"{key}c", "chain_sub")
        lines += [f"V{key}_top {key}c0 0 {PROBE_VOLTS}", f"V{key}_end {last} 0 0"] + elements
    blocks = []
    for temp in PROBE_TEMPERATURES:
        tag = label(temp)
        blocks += [f"option temp={temp}", "op", f"let celsius_{tag} = v(temp)"]
        blocks += [f"let chain_{key}_{tag} = -{PROBE_VOLTS} / i(V{key}_top)" for key in chains]
        blocks += [f"print celsius_{tag} " + " ".join(f"chain_{key}_{tag}" for key in chains), "destroy all"]
    return f"""{models}
{chr(10).join(plain_models)}
Btemp temp 0 V = temper
Vsub chain_sub 0 0
{chr(10).join(lines)}
.control
set num_threads=1
{chr(10).join(blocks)}
.endc
.end
"""


def parse_values(log):
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise DriftTcError(f"the {what} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise DriftTcError(f"the {what} printed {bad[0]} = {values[bad[0]]}")


def probe_figures(values, lengths, tnom):
    """Kit and plain resistance, unit vth and the temperature in effect at each probe temperature."""
    names = ["tc1", "tc2"]
    for temp in PROBE_TEMPERATURES:
        tag = label(temp)
        names += [f"celsius_{tag}", f"plain_{tag}", f"vth_{tag}"]
        names += [f"kit_{length.replace('.', 'p')}_{tag}" for length in lengths]
        names += [f"low_{length.replace('.', 'p')}_{tag}" for length in lengths]
    need(values, names, "probe")
    for temp in PROBE_TEMPERATURES:
        found = values[f"celsius_{label(temp)}"]
        if abs(found - temp) > drift.TEMP_TOLERANCE:
            raise DriftTcError(f"the probe ran at {found:g} C, expected {temp} C")
    if tnom not in PROBE_TEMPERATURES:
        raise DriftTcError(f"the card's tnom of {tnom:g} C is not a probe temperature")
    ohms = {length: values[f"kit_{length.replace('.', 'p')}_{label(int(tnom))}"] for length in lengths}
    for length, ohm in ohms.items():
        if not ohm > 0:
            raise DriftTcError(f"kit segment of l={length} reads {ohm:g} ohm")
    return ohms


def chain_figures(values, keys):
    """Each chain's resistance at each probe temperature."""
    names = [f"celsius_{label(temp)}" for temp in PROBE_TEMPERATURES]
    names += [f"chain_{key}_{label(temp)}" for key in keys for temp in PROBE_TEMPERATURES]
    need(values, names, "chain probe")
    for temp in PROBE_TEMPERATURES:
        found = values[f"celsius_{label(temp)}"]
        if abs(found - temp) > drift.TEMP_TOLERANCE:
            raise DriftTcError(f"the chain probe ran at {found:g} C, expected {temp} C")
    result = {}
    for key in keys:
        result[key] = {temp: values[f"chain_{key}_{label(temp)}"] for temp in PROBE_TEMPERATURES}
        for temp, ohm in result[key].items():
            if not ohm > 0:
                raise DriftTcError(f"the {key} chain reads {ohm:g} ohm at {temp} C")
    return result


# Hand model of the chain

def resistance_ratio(coefficients_numeric, tnom, temp):
    """R(temp)/R(tnom) from the card's coefficients."""
    delta = temp - tnom
    return 1 + coefficients_numeric["tc1"] * delta + coefficients_numeric["tc2"] * delta ** 2


def part_ratio(coefficients, temp):
    if coefficients is None:
        return 1.0
    return resistance_ratio(coefficients, coefficients["tnom"], temp)


def numeric_coefficients(values, tag, model, tnom):
    return {"tc1": values[f"card_{tag}_tc1_{model}"], "tc2": values[f"card_{tag}_tc2_{model}"], "tnom": tnom}


def hand_parts(values, cards, lengths, kit_ohms):
    """Heads and body of each kind at each length, in ohm at the card's tt, with numeric coefficients.

    A res_xhigh_po body is an expression of its own voltage, so its value is the kit segment's
    at the body's tnom less its heads there.
    """
    parts = {}
    for kind, card in cards.items():
        parts[kind] = {"segments": {}}
        for length in lengths[kind]:
            tag = f"{kind}_{length.replace('.', 'p')}"
            need(values, [f"card_{tag}_{name}" for name in card_quantities(card)], "card probe")
            heads = []
            body = None
            for resistor in card["resistors"]:
                coefficients = resistor["coefficients"]
                numeric = (numeric_coefficients(values, tag, resistor["model"], coefficients["tnom"])
                           if coefficients else None)
                ohms = values.get(f"card_{tag}_r_{resistor['name']}")
                if resistor["body"]:
                    body = ohms
                    parts[kind]["body_tc"] = numeric
                else:
                    heads.append([ohms, numeric])
            tnom = card["body"]["tnom"]
            if body is None:
                if kind != XHIGH or length not in kit_ohms:
                    raise DriftTcError(f"the card gives no value for the body of {KINDS[kind]['card']} l={length}")
                body = kit_ohms[length] - sum(ohms * part_ratio(numeric, tnom) for ohms, numeric in heads)
            for ohms in [body] + [ohms for ohms, _ in heads]:
                if not ohms > 0:
                    raise DriftTcError(f"the card gives {ohms:g} ohm for a part of {KINDS[kind]['card']} l={length}")
            parts[kind]["segments"][length] = {"heads": heads, "body": body}
    return parts


def element_resistance(element, parts, temp):
    """One chain element at temp from the cards, as ngspice treats it."""
    if element["kind"] == PLAIN:
        return element["ohms"] * part_ratio(parts[XHIGH]["body_tc"], temp)
    segment = parts[element["kind"]]["segments"][element["length"]]
    heads = sum(ohms * part_ratio(numeric, temp) for ohms, numeric in segment["heads"])

    # ngspice drops the res_xhigh_po body's coefficient and applies the others
    if element["kind"] == XHIGH:
        return heads + segment["body"]
    return heads + segment["body"] * part_ratio(parts[element["kind"]]["body_tc"], temp)


def hand_resistance(order, parts, temp):
    return sum(element_resistance(element, parts, temp) for element in order)


def compare_chain(hand, measured, what):
    """R(T)/R(27 C) - 1 of the hand chain against the measured one at each hand temperature."""
    rows = []
    reference = drift.REFERENCE
    for temp in HAND_TEMPERATURES:
        expected = hand[temp] / hand[reference] - 1
        found = measured[temp] / measured[reference] - 1
        if abs(expected) < LEAST_DEVIATION:
            raise DriftTcError(f"{what}: the hand deviation at {temp} C is {expected:.3g}, "
                               f"under {LEAST_DEVIATION:g}, so no relative difference can be judged")
        rows.append({"temp": temp, "hand": expected, "measured": found, "difference": found / expected - 1})
    return rows


def chain_failures(rows, what):
    return [f"{what} at {row['temp']} C: measured {row['measured'] * 100:+.4f}%, hand {row['hand'] * 100:+.4f}%, "
            f"{row['difference'] * 100:+.2f}% of the hand deviation, limit {CHAIN_TOLERANCE * 100:g}%"
            for row in rows if not abs(row["difference"]) <= CHAIN_TOLERANCE]


def read_hand(path):
    """The parts, chains and measured chains that a study wrote into hand.json."""
    try:
        record = json.loads(Path(path).read_text())
        measured = {key: {int(temp): float(ohm) for temp, ohm in values.items()}
                    for key, values in record["measured"].items()}
        return record["parts"], record["chains"], measured
    except (OSError, ValueError, KeyError, AttributeError) as error:
        raise DriftTcError(f"{path}: cannot be read ({error})") from error


def changed_parts(parts, kind, part, factor):
    """A copy of the parts with tc1 of one kind's body or heads times factor, or None where it has none."""
    changed = json.loads(json.dumps(parts))
    if part == "body":
        if not changed[kind].get("body_tc"):
            return None
        changed[kind]["body_tc"]["tc1"] *= factor
        return changed
    found = False
    for segment in changed[kind]["segments"].values():
        for _, numeric in segment["heads"]:
            if numeric:
                numeric["tc1"] *= factor
                found = True
    return changed if found else None


def coefficient_misses(order, parts, measured, factors=(-1, 2)):
    """The smallest difference at either end when one tc1 of the cards is changed, for each that the chain uses."""
    base = {temp: hand_resistance(order, parts, temp) for temp in PROBE_TEMPERATURES}
    misses = []
    for kind in parts:
        for part in ("body", "head"):
            for factor in factors:
                changed = changed_parts(parts, kind, part, factor)
                if changed is None:
                    continue
                hand = {temp: hand_resistance(order, changed, temp) for temp in PROBE_TEMPERATURES}
                if hand == base:
                    continue
                try:
                    rows = compare_chain(hand, measured, "changed coefficient")
                    smallest = min(abs(row["difference"]) for row in rows)
                except DriftTcError:
                    smallest = None
                misses.append({"kind": kind, "part": part, "factor": factor, "smallest": smallest})
    return misses


def hand_check(kit_points, tc_points, hand_kit, hand_tc):
    """Own Gm against the signoff bench's Gm times R_kit(T)/R_tc(T) of the chain, at each hand temperature."""
    kit = {entry["temp"]: entry for entry in kit_points}
    own = {entry["temp"]: entry for entry in tc_points}
    rows = []
    for temp in HAND_TEMPERATURES:
        ratio = hand_kit[temp] / hand_tc[temp]
        expected = kit[temp]["gm"] * ratio
        rows.append({"temp": temp, "ratio": ratio, "expected": expected, "gm": own[temp]["gm"],
                     "error_pct": (own[temp]["gm"] / expected - 1) * 100})
    return rows


# Signoff run records

def supply_folders(signoff_folder):
    """The drift run of each supply, all of which must be there."""
    folders = {supply: Path(signoff_folder) / RUN_FOLDER / f"tt_vdd_{supply}" for supply in SUPPLIES}
    missing = [f"vdd = {supply} V ({folder})" for supply, folder in folders.items() if not folder.is_dir()]
    if missing:
        raise DriftTcError(f"no drift run at {'; '.join(missing)}")
    return folders


def check_bench_table(path, points):
    """The bench's own drift.csv, which must hold the figures of its sweeps."""
    if not path.is_file():
        raise DriftTcError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != drift.CSV_HEADER:
        raise DriftTcError(f"{path}: header is not {drift.CSV_HEADER}")
    rows = [line for line in lines[1:] if line.strip()]
    by_temp = {entry["temp"]: entry for entry in points}
    if len(rows) != len(drift.TEMPERATURES):
        raise DriftTcError(f"{path}: {len(rows)} rows, expected {len(drift.TEMPERATURES)}")
    for number, (line, temp) in enumerate(zip(rows, drift.TEMPERATURES), start=2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise DriftTcError(f"{path}: line {number} is not numeric ({line.strip()})") from error
        if len(values) != 3 or values[0] != temp:
            raise DriftTcError(f"{path}: line {number} is '{line.strip()}', expected three fields at {temp} C")
        gm, tail = by_temp[temp]["gm"] * 1e6, by_temp[temp]["tail"] * 1e6
        if not (abs(values[1] - gm) <= TABLE_TOLERANCE and abs(values[2] - tail) <= TABLE_TOLERANCE):
            raise DriftTcError(f"{path}: line {number} gives {values[1]:g} uS and {values[2]:g} uA, "
                               f"the sweeps give {gm:.6f} uS and {tail:.6f} uA")


def read_limit(path):
    """The most gm_drift_pct may be, and whether its row is a stretch row."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DriftTcError(f"{path}: cannot be read ({error})") from error
    rows = [spec for spec in config.get("spec", []) if spec.get("name") == LIMIT_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise DriftTcError(f"{path}: expected one row {LIMIT_ROW} with a max")
    return float(rows[0]["max"]), bool(rows[0].get("stretch", False))


# Runs

def run_ngspice(folder, deck, name, spiceinit):
    (folder / name).write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise DriftTcError("ngspice is not on PATH") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise DriftTcError(f"{folder / name}: ngspice exited {result.returncode}")
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise DriftTcError(f"{folder / name}: {errors[0]}")
    if "ngbehavior=hsa" in spiceinit and "Compatibility modes selected: hs a" not in log:
        raise DriftTcError(f"{folder / name}: ngspice did not read the .spiceinit beside it")
    return log


def fresh_folder(folder, spiceinit):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    return folder


def lengths_of(order):
    found = {kind: set() for kind in KINDS}
    for element in order:
        if element["kind"] in KINDS:
            found[element["kind"]].add(element["length"])
    return {kind: sorted(values, key=float) for kind, values in found.items()}


def read_supply(run):
    """The signoff run of one supply: its deck, its cells and its judged records."""
    for path in (run / "run.sp", run / "cells.spice"):
        if not path.is_file():
            raise DriftTcError(f"{path}: file not found")
    kit_points = drift.read_folder(run)
    kit_figures = drift.figures(kit_points, str(run))
    check_bench_table(run / drift.CSV_NAME, kit_points)
    return {"run": run, "deck": (run / "run.sp").read_text(), "cells": (run / "cells.spice").read_text(),
            "kit_points": kit_points, "kit_figures": kit_figures}


def supply_study(record, spiceinit, out, supply):
    """The probe, the chain check and the rerun with plain resistors for one supply."""
    run, deck, cells = record["run"], record["deck"], record["cells"]
    kit_points, kit_figures = record["kit_points"], record["kit_figures"]
    tag = f"drift_tc: vdd = {supply} V:"

    # read the cards that the run includes
    card = card_path(deck)
    if not card.is_file():
        raise DriftTcError(f"{card}: file not found")
    card_text = card.read_text()
    coefficients = card_coefficients(card_text, str(card))
    found = segments(cells)
    lengths = sorted({length for *_, length in found}, key=float)
    kit_order, kit_ends = chain(cells)
    chain_lengths = lengths_of(kit_order)
    kinds = [kind for kind in KINDS if chain_lengths[kind]]
    cards = {kind: read_card(card_text, kind, str(card)) for kind in kinds}
    included = included_files(deck, run)
    widths = {}
    for kind in kinds:
        path, text = find_wrapper(included, kind)
        widths[kind] = wrapper_width(text, kind, str(path))
    kept = [element for element in kit_order if element["kind"] != XHIGH]
    print(f"{tag} {counted(len(found), 'res_xhigh_po segment')} to replace, "
          f"{counted(len(kept), 'res_high_po segment')} kept, "
          f"chain of {len(kit_order)} from {kit_ends[0]} to {kit_ends[1]}", flush=True)
    print(f"{tag} signoff run gives gm_drift_pct = {kit_figures['gm_drift_pct']:.4g}", flush=True)

    # probe the kit segment, the plain resistor and a unit finger
    models, _ = split_deck(deck)
    folder = fresh_folder(out / "probe", spiceinit)
    log = run_ngspice(folder, probe_deck(models, coefficients, lengths, coefficients["tnom"]), "probe.sp", spiceinit)
    values = parse_values(log)
    ohms = probe_figures(values, lengths, coefficients["tnom"])
    numeric = {"tc1": values["tc1"], "tc2": values["tc2"]}
    probe = {
        "plain": {temp: values[f"plain_{label(temp)}"] for temp in PROBE_TEMPERATURES},
        "vth": {temp: values[f"vth_{label(temp)}"] for temp in PROBE_TEMPERATURES},
        "kit": {length: {temp: values[f"kit_{length.replace('.', 'p')}_{label(temp)}"] for temp in PROBE_TEMPERATURES}
                for length in lengths},
        "low": {length: values[f"low_{length.replace('.', 'p')}_{label(int(coefficients['tnom']))}"]
                for length in lengths},
    }
    for temp in PROBE_TEMPERATURES:
        expected = resistance_ratio(numeric, coefficients["tnom"], temp)
        if abs(probe["plain"][temp] / expected - 1) > 1e-6:
            raise DriftTcError(f"the plain resistor reads {probe['plain'][temp]:.6g} of its value at {temp} C, "
                               f"the card's coefficients give {expected:.6g}")

    # evaluate the cards' heads, bodies and coefficients
    folder = fresh_folder(out / "card", spiceinit)
    log = run_ngspice(folder, card_deck(models, cards, widths, chain_lengths), "card.sp", spiceinit)
    parts = hand_parts(parse_values(log), cards, chain_lengths, ohms)

    # measure both chains alone
    plain = plain_cells(cells, coefficients, ohms)
    tc_order, tc_ends = chain(plain)
    if sorted(tc_ends) != sorted(kit_ends):
        raise DriftTcError(f"the plain chain runs from {tc_ends[0]} to {tc_ends[1]}, "
                           f"the kit chain from {kit_ends[0]} to {kit_ends[1]}")
    folder = fresh_folder(out / "chain", spiceinit)
    chains = {"tc": tc_order, "kit": kit_order}
    log = run_ngspice(folder, chain_deck(models, outer_models(plain), chains), "chain.sp", spiceinit)
    measured = chain_figures(parse_values(log), list(chains))

    # compare each chain with its hand value
    hand = {key: {temp: hand_resistance(order, parts, temp) for temp in PROBE_TEMPERATURES}
            for key, order in chains.items()}
    comparisons = {key: compare_chain(hand[key], measured[key], COMPARISONS[key]) for key in chains}
    misses = {key: coefficient_misses(chains[key], parts, measured[key]) for key in chains}
    for key, rows in comparisons.items():
        for row in rows:
            print(f"{tag} {COMPARISONS[key]} at {row['temp']} C: measured {row['measured'] * 100:+.4f}%, "
                  f"hand {row['hand'] * 100:+.4f}% ({row['difference'] * 100:+.3f}% of it)", flush=True)
    written = {key: {str(temp): ohms for temp, ohms in values.items()} for key, values in measured.items()}
    (out / "hand.json").write_text(json.dumps({"parts": parts, "chains": chains, "measured": written}, indent=1) + "\n")

    # rerun the deck with plain resistors
    folder = fresh_folder(out / "tc", spiceinit)
    (folder / "cells.spice").write_text(plain)
    run_ngspice(folder, deck, "run.sp", spiceinit)
    tc_points = drift.read_folder(folder)
    tc_figures = drift.figures(tc_points, str(folder))
    print(f"{tag} with the cards' coefficients gm_drift_pct = {tc_figures['gm_drift_pct']:.4g}", flush=True)

    return {
        "supply": supply, "card": card, "coefficients": coefficients, "numeric": numeric, "segments": found,
        "lengths": lengths, "ohms": ohms, "probe": probe, "kit_points": kit_points, "kit_figures": kit_figures,
        "tc_points": tc_points, "tc_figures": tc_figures, "cards": cards, "widths": widths, "parts": parts,
        "chains": chains, "ends": kit_ends, "kept": kept, "measured": measured, "hand_chain": hand,
        "comparisons": comparisons, "misses": misses,
        "hand": hand_check(kit_points, tc_points, hand["kit"], hand["tc"]),
    }


# Report

def table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def card_name(card):
    """The card's path under $PDK_ROOT where it lies there."""
    root = os.environ.get("PDK_ROOT")
    if root and Path(card).is_relative_to(root):
        return f"$PDK_ROOT/{Path(card).relative_to(root)}"
    return str(card)


def names_of(elements):
    return ", ".join(element["name"] for element in elements) or "none"


def counted(number, noun):
    if number == 0:
        return f"no {noun}"
    return f"one {noun}" if number == 1 else f"{number} {noun}s"


def makeup(replaced, kept):
    if not kept:
        return "all of res_xhigh_po"
    if not replaced:
        return "all of res_high_po"
    return f"{counted(len(replaced), 'segment')} of res_xhigh_po and {counted(len(kept), 'segment')} of res_high_po"


def verdict(value, limit):
    return "within" if value <= limit else "over"


def report(results, limit, command, commit, signoff_command):
    shown = results[REPORTED_SUPPLY]
    most, stretch = limit
    row_kind = "stretch row" if stretch else "row"
    kit = {entry["temp"]: entry for entry in shown["kit_points"]}
    own = {entry["temp"]: entry for entry in shown["tc_points"]}
    numeric = shown["numeric"]
    tnom = shown["coefficients"]["tnom"]
    probe = shown["probe"]
    lengths = shown["lengths"]
    measured = shown["measured"]
    parts = shown["parts"]
    cold, hot = drift.TEMPERATURES[0], drift.TEMPERATURES[-1]
    reference = drift.REFERENCE
    tail_rise = kit[hot]["tail"] / kit[cold]["tail"]
    kelvin_rise = (hot + 273.15) / (cold + 273.15)
    head_move = max((probe["kit"][length][hot] / shown["ohms"][length] - 1) * 100 for length in lengths)
    voltage_share = max(abs(probe["low"][length] / shown["ohms"][length] - 1) * 100 for length in lengths)
    replaced = [element for element in shown["chains"]["kit"] if element["kind"] == XHIGH]
    kept = shown["kept"]
    plain_names = ", ".join(f"Rtc{element['name']}" for element in replaced)

    lines = [
        "<!-- Generated by python -m kritanh.study.drift_tc (make drift); edit the generator, not this file -->",
        "",
        "# Gm drift over temperature",
        "",
        "The doublet's Gm follows its tails, which the PTAT source sets to the delta-VBE of its pnp pair over a "
        f"chain of {len(shown['chains']['kit'])} resistor segments in series between `{shown['ends'][0]}` and "
        f"`{shown['ends'][1]}`, {makeup(replaced, kept)}. The kit's card gives "
        "the res_xhigh_po body a temperature coefficient that ngspice drops, so a simulation of the extracted "
        f"cell holds those segments near their value at the card's {tnom:g} C at every temperature. The "
        "res_high_po body's coefficient is applied by ngspice. The datasheet's drift is therefore the figure of "
        "`make drift`, which runs the sign-off drift testbench again with the res_xhigh_po coefficient put back.",
        "",
        f"`make drift` runs the testbench at tt and at each of three supplies. The {row_kind} `{LIMIT_ROW}` allows "
        f"at most {most:g}%. A figure over it is a finding of the study, which still writes its tables and "
        "this page.",
        "",
    ]
    rows = []
    for supply in SUPPLIES:
        result = results[supply]
        own_drift = result["tc_figures"]["gm_drift_pct"]
        kit_drift = result["kit_figures"]["gm_drift_pct"]
        rows.append([f"{supply}", f"{own_drift:.2f}", verdict(own_drift, most), f"{kit_drift:.2f}",
                     verdict(kit_drift, most)])
    lines += table(rows, ["vdd (V)", "gm_drift_pct with the cards' coefficients (%)", f"against {most:g}%",
                          "gm_drift_pct, `signoff` testbench (%)", f"against {most:g}%"])
    lines += [
        "",
        f"The datasheet reads the figure at {REPORTED_SUPPLY} V, with the cards' coefficients. "
        "`gm_drift_pct` is the spread of Gm over -40, 0, 27, 85 and 125 C (the largest less the smallest) over Gm "
        "at 27 C. Gm is d(I(outp) - I(outn))/d(V(inp) - V(inn)) at zero input, with currents into the pins, the "
        "inputs at a 1.2 V common mode and the outputs held at 1.2 V, as in the dc testbench. `itune` carries no "
        "current in either run.",
        "",
        f"## Figures at each temperature at {REPORTED_SUPPLY} V",
        "",
        "The tail is the current of one tail, half the sum of the currents into `outp` and `outn` at zero input. "
        "The chain columns give the resistance of the whole chain, measured by ngspice in each netlist as "
        "described under \"Hand checks\".",
        "",
    ]
    rows = []
    for temp in drift.TEMPERATURES:
        rows.append([
            f"{temp}", f"{kit[temp]['gm'] * 1e6:.2f}", f"{kit[temp]['tail'] * 1e6:.3f}",
            f"{own[temp]['gm'] * 1e6:.2f}", f"{own[temp]['tail'] * 1e6:.3f}",
            f"{measured['kit'][temp] / 1e3:.4f}", f"{measured['tc'][temp] / 1e3:.4f}",
        ])
    lines += table(rows, ["temperature (C)", "Gm, signoff (uS)", "tail, signoff (uA)", "Gm, with tc (uS)",
                          "tail, with tc (uA)", "chain, signoff (kohm)", "chain, with tc (kohm)"])
    relation = "more" if tail_rise > kelvin_rise else "less"
    lines += [
        "",
        f"In the signoff run the tail rises {tail_rise:.3f} times from {cold} to {hot} C while absolute temperature "
        f"rises {kelvin_rise:.3f} times, so the source is {relation} than proportional to absolute temperature "
        "in that netlist.",
        "",
        "## Why the two runs differ",
        "",
        f"The card ({card_name(shown['card'])}, `.model resbody` inside `{CARD_SUBCKT}`) gives the body "
        f"tc1 = `{shown['coefficients']['tc1']}`, which is {numeric['tc1']:.4g} per kelvin at the typical sheet "
        f"resistance, tc2 = {numeric['tc2']:.4g} per square kelvin and tnom = {tnom:g} C. The body's value is an "
        "expression of its own voltage, and ngspice applies none of the model's coefficients to it, so only the "
        "two small heads of each segment move with temperature.",
    ]
    if HIGH in shown["cards"]:
        high = shown["cards"][HIGH]
        high_tc = parts[HIGH]["body_tc"]
        lines += [
            "",
            f"The same card gives the body of `{KINDS[HIGH]['card']}` (`.model {KINDS[HIGH]['body']}`) "
            f"tc1 = `{high['body']['tc1']}` = {high_tc['tc1']:.4g} per kelvin, tc2 = `{high['body']['tc2']}` = "
            f"{high_tc['tc2']:.4g} per square kelvin and tnom = {high_tc['tnom']:g} C. That body is a plain "
            "resistor of sheet resistance, so ngspice applies them. The head carries no coefficient.",
        ]
    lines += [
        "",
        f"The probe run reads one res_xhigh_po segment alone at {PROBE_VOLTS:g} V (and at {LOW_VOLTS:g} V for the "
        "hand check), a plain resistor with the card's coefficients, and one kit unit finger of the pairs at "
        "VGS = 0.6 V:",
        "",
    ]
    rows = []
    for temp in sorted(PROBE_TEMPERATURES):
        row = [f"{temp}"] + [f"{probe['kit'][length][temp] / 1e3:.4f}" for length in lengths]
        row += [f"{probe['plain'][temp]:.4f}", f"{probe['vth'][temp]:.4f}"]
        rows.append(row)
    lines += table(rows, ["temperature (C)"] + [f"res_xhigh_po, l = {length} um (kohm)" for length in lengths]
                   + [f"plain resistor, R(T)/R({tnom:g} C)", "vth of the unit finger (V)"])
    values = ", ".join(f"{shown['ohms'][length]:.1f} ohm for l = {length} um" for length in lengths)
    if len(kept) == 1:
        kept_text = (f"and so does the res_high_po segment that carries current ({names_of(kept)}), whose "
                     "coefficient ngspice applies")
    elif kept:
        kept_text = (f"and so do the {len(kept)} res_high_po segments that carry current ({names_of(kept)}), "
                     "whose coefficient ngspice applies")
    else:
        kept_text = "and the chain holds no res_high_po segment"
    if len(replaced) == 1:
        replaced_text = "the res_xhigh_po segment that carries current"
    else:
        replaced_text = f"each of the {len(replaced)} res_xhigh_po segments that carry current"
    lines += [
        "",
        f"The own run replaces {replaced_text} "
        f"({names_of(replaced)} in the extracted netlist) by a plain resistor ({plain_names}) of the kit "
        f"segment's value at {tnom:g} C ({values}) that carries the card's tc1, tc2 and tnom. The shorted "
        f"dummy segments stay as they are, {kept_text}. The kit segment moves by {head_move:+.2f}% from "
        f"{tnom:g} to {hot} C "
        "in the table above, which is its heads' own coefficient. The plain resistor gives the heads the body's "
        "coefficient in place of that, and it has no capacitance to the substrate, which no dc point sees. "
        "Everything else is the signoff run's own: its deck, its extracted netlist of `doublet`, and its "
        "`.spiceinit` (`set ngbehavior=hsa`, `set numdgt=10`). Each supply is run from its own signoff folder "
        "in the same way.",
        "",
        "## How temperature is set",
        "",
        "Both runs set the temperature inside the control block with `option temp=T` before each analysis. In "
        "ngspice 45 this holds for every analysis that follows, ahead of the `.temp` line that `signoff` writes "
        "into the header. The testbench records `temper` through a B source in every data file, and its "
        "post-processing refuses a file whose recorded temperature is not the one asked for. The kit devices "
        "follow it, as the probe run shows: the unit finger's vth moves from "
        f"{probe['vth'][cold]:.4f} V at {cold} C to {probe['vth'][hot]:.4f} V at {hot} C, and the plain "
        "resistor follows its coefficients to within 1e-6 at every temperature.",
        "",
        "Each temperature first runs a sweep of plus and minus 1 mV. After the five sweeps, each temperature runs a "
        "transient from a 10 us supply ramp to 40 us, which gives the state the PTAT source starts into. The "
        "post-processing refuses a run in which the tail sum at zero input departs by more than 1% from that state "
        "or along the sweep, or in which a tail carries less than half its nominal 10 uA.",
        "",
        "## Hand checks",
        "",
        "### Resistance of the chain",
        "",
        "The study checks that the resistors of `doublet` that carry current form one series path, with no other "
        "element on its inner nets, and fails otherwise. Each chain is measured by ngspice alone: its own elements, "
        f"copied from each netlist with their nets renamed, between {PROBE_VOLTS:g} V and ground with the substrate "
        "at ground, on the run's model header and `.spiceinit`. The hand value adds up the segments from the "
        "cards. A res_high_po "
        "segment is its head plus its body, each from the card's own equations at tt (sheet resistance times "
        f"squares, at the wrapper's width), the body times 1 + tc1 dT + tc2 dT^2 about its tnom. A plain resistor "
        f"is its value times the res_xhigh_po body's 1 + tc1 dT + tc2 dT^2 about {tnom:g} C. A kit res_xhigh_po "
        "segment is its heads from the card's equations, each with the head model's own coefficients, plus "
        f"a body without coefficient, the kit segment's value at {tnom:g} C less the heads. Every coefficient is "
        "the card's expression as ngspice evaluates it.",
        "",
        "Two comparisons are made, each of R(T)/R(27 C) - 1 at -40 and at 125 C:",
        "",
        "- (a) the chain from the cards against the chain of the `make drift` netlist (plain resistors),",
        "- (b) the chain from the cards with the res_xhigh_po body's coefficient set to zero against the chain of "
        "the kit's own netlist (the signoff run's cells).",
        "",
        f"A comparison fails the study when the measured deviation differs from the hand one by more than "
        f"{CHAIN_TOLERANCE * 100:g}% of the hand deviation. The hand value and ngspice evaluate the same "
        "equations of the cards, except for the res_xhigh_po body, whose value is the kit segment's read alone "
        f"at {PROBE_VOLTS:g} V less its heads. The body's voltage term lowers that reading, while a segment in "
        f"the chain sees less voltage. The probe reads no segment more than {voltage_share:.3f}% apart at "
        f"{PROBE_VOLTS:g} and {LOW_VOLTS:g} V, which bounds what this leaves in (b) to about that share of the "
        "deviation, and it moves neither the plain resistors nor (a). The limit is "
        f"{CHAIN_TOLERANCE * 100 / voltage_share:.0f} times that bound, and far under what a "
        "wrong body coefficient gives (next table). A hand deviation under "
        f"{LEAST_DEVIATION:g} fails as undecided. The figures at {REPORTED_SUPPLY} V:",
        "",
    ]
    rows = []
    labels = {"tc": "(a) with plain resistors", "kit": "(b) the kit's netlist"}
    hand = shown["hand_chain"]
    for key in ("tc", "kit"):
        for row in shown["comparisons"][key]:
            temp = row["temp"]
            rows.append([labels[key], f"{temp}", f"{hand[key][temp] / 1e3:.4f}", f"{measured[key][temp] / 1e3:.4f}",
                         f"{row['hand'] * 100:+.4f}", f"{row['measured'] * 100:+.4f}",
                         f"{row['difference'] * 100:+.3f}"])
    lines += table(rows, ["comparison", "temperature (C)", "hand (kohm)", "measured (kohm)",
                          "hand, R(T)/R(27 C) - 1 (%)", "measured (%)", "difference, of the hand deviation (%)"])
    worst = {key: max(abs(row["difference"]) for supply in SUPPLIES for row in results[supply]["comparisons"][key])
             for key in ("tc", "kit")}
    lines += [
        "",
        f"At 27 C the hand chains are {hand['tc'][reference] / 1e3:.4f} and {hand['kit'][reference] / 1e3:.4f} kohm "
        f"against {measured['tc'][reference] / 1e3:.4f} and {measured['kit'][reference] / 1e3:.4f} kohm measured. "
        "Over the three supplies, the largest difference is "
        f"{worst['tc'] * 100:.3f}% of the hand deviation in (a) and {worst['kit'] * 100:.3f}% in (b).",
        "",
        "The hand chain was also computed with one tc1 of the cards changed at a time, against the same "
        "measured chains. Each entry is the smaller difference of the two temperatures, and a coefficient that "
        "a netlist does not use is left out:",
        "",
    ]
    parts_names = {"body": "body", "head": "heads"}
    factor_names = {-1: "of the wrong sign", 2: "twice its size"}
    misses = {key: {(miss["kind"], miss["part"], miss["factor"]): miss["smallest"] for miss in shown["misses"][key]}
              for key in ("tc", "kit")}
    rows = []
    for change in sorted(set(misses["tc"]) | set(misses["kit"]), key=lambda item: (list(KINDS).index(item[0]),
                                                                                  item[1], -item[2])):
        kind, part, factor = change
        cells = []
        for key in ("tc", "kit"):
            if change not in misses[key]:
                cells.append("not used")
            elif misses[key][change] is None:
                cells.append("undecided")
            else:
                cells.append(f"{misses[key][change] * 100:.1f}")
        rows.append([f"{KINDS[kind]['card']} {parts_names[part]}, tc1 {factor_names[factor]}"] + cells)
    lines += table(rows, ["changed coefficient", "(a), difference (%)", "(b), difference (%)"])
    # name the parts whose coefficient the limit cannot hold by far
    near = [(change, key, smallest) for key in ("tc", "kit") for change, smallest in misses[key].items()
            if smallest is not None and smallest <= 5 * CHAIN_TOLERANCE]
    if near:
        total = hand_resistance(shown["chains"]["kit"], parts, reference)
        notes = []
        for (kind, part, factor), key, smallest in near:
            ohms = 0.0
            for element in shown["chains"]["kit"]:
                if element["kind"] == kind:
                    segment = parts[kind]["segments"][element["length"]]
                    ohms += sum(value for value, _ in segment["heads"]) if part == "head" else segment["body"]
            held = "just outside the limit" if smallest > CHAIN_TOLERANCE else "inside the limit, so it is not caught"
            notes.append(f"tc1 of the {KINDS[kind]['card']} {parts_names[part]} {factor_names[factor]} in "
                         f"{labels[key].split()[0]} misses by {smallest * 100:.1f}%, {held} (that part is "
                         f"{ohms / total * 100:.1f}% of the chain at 27 C)")
        lines += ["", "These changes are not held by far, because the part carries a small share of the chain:", ""]
        lines += [f"- {note}," for note in notes[:-1]] + [f"- {notes[-1]}."]
    lines += [
        "",
        "### Gm against the chain",
        "",
        "The PTAT current is delta-VBE over R, so Gm with the coefficient is expected to be the signoff Gm times "
        "R_kit(T)/R_tc(T), the hand chain of the kit's netlist over the hand chain with plain resistors. The "
        "ratio is the composite's, because only part of the chain carries the res_xhigh_po coefficient.",
        "",
    ]
    rows = []
    for row in shown["hand"]:
        temp = row["temp"]
        tail_part = own[temp]["tail"] / kit[temp]["tail"] / row["ratio"] - 1
        slope_part = (own[temp]["gm"] / own[temp]["tail"]) / (kit[temp]["gm"] / kit[temp]["tail"]) - 1
        rows.append([f"{temp}", f"{kit[temp]['gm'] * 1e6:.2f}", f"{row['ratio']:.4f}", f"{row['expected'] * 1e6:.2f}",
                     f"{row['gm'] * 1e6:.2f}", f"{row['error_pct']:+.2f}", f"{tail_part * 100:+.2f}",
                     f"{slope_part * 100:+.2f}"])
    lines += table(rows, ["temperature (C)", "Gm, signoff (uS)", "R_kit(T)/R_tc(T)", "expected (uS)",
                          "Gm, with tc (uS)", "difference (%)", "of which the tail (%)", "of which Gm per tail (%)"])
    worst_hand = max(abs(row["error_pct"]) for row in shown["hand"])
    moves = {}
    for factor in (-1, 2):
        changed = changed_parts(parts, XHIGH, "body", factor)
        moves[factor] = max(abs(hand_resistance(shown["chains"]["tc"], parts, temp)
                                / hand_resistance(shown["chains"]["tc"], changed, temp) - 1) * 100
                            for temp in HAND_TEMPERATURES)
    lines += [
        "",
        f"The two agree within {worst_hand:.2f}% at {REPORTED_SUPPLY} V. The last two columns split the difference "
        "into the tail's departure from 1/R and the change of Gm per tail current as the tail moves, which the "
        "bias testbench's `gm_tracking_pct` also measures. A res_xhigh_po tc1 of the wrong sign would move the "
        f"expected Gm by up to {moves[-1]:.2f}% and one of twice its size by up to {moves[2]:.2f}%, because only "
        "that part of the chain differs between the two runs. The coefficients themselves are held by the chain "
        "comparisons above. `tests/test_drift_hand.py` repeats both checks on the figures of two runs, copied "
        f"into `tests/cases/drift_hand/`, with a tolerance of {HAND_TOLERANCE_PCT:g}% on Gm.",
        "",
        "## Runs",
        "",
        "| figures | command | commit |",
        "|---|---|---|",
        f"| signoff columns | `{signoff_command}`, run by `{command}` | {commit} |",
        f"| columns with tc, probes and hand checks | `{command}` | {commit} |",
        "",
        "You can repeat both runs with `make drift`. The own run keeps the files of "
        "each supply in `build/study/drift_tc/tt_vdd_V`, with `drift.csv` (the figures at "
        f"{REPORTED_SUPPLY} V), `drift_V.csv` of each supply and `run.txt` at its top.",
    ]
    return "\n".join(lines) + "\n"


# Study

def study(signoff_folder, out):
    folders = supply_folders(signoff_folder)
    spiceinit_path = Path(signoff_folder) / "spice" / ".spiceinit"
    if not spiceinit_path.is_file():
        raise DriftTcError(f"{spiceinit_path}: file not found")
    spiceinit = spiceinit_path.read_text()

    # judge every supply's records before any simulation
    records = {supply: read_supply(folder) for supply, folder in folders.items()}
    results = {supply: supply_study(record, spiceinit, out / f"tt_vdd_{supply}", supply)
               for supply, record in records.items()}

    # fail on a hand chain that misses its measurement
    failures = []
    for supply, result in results.items():
        failures += [f"vdd = {supply} V: {line}" for key, what in (("tc", "(a)"), ("kit", "(b)"))
                     for line in chain_failures(result["comparisons"][key], what)]
    if failures:
        raise DriftTcError("the hand chain misses the measured one: " + "; ".join(failures))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.study.drift_tc",
                                     description="Gm drift of the extracted doublet at three supplies with plain "
                                                 "resistors carrying the res_xhigh_po card's tc1 and tc2.")
    parser.add_argument("--signoff", default="build/study/drift_tc/signoff",
                        help="signoff sim output folder of the drift testbench at tt and each supply")
    parser.add_argument("--signoff-command", default="signoff sim signoff/doublet.toml drift --corner tt "
                        f"--at vdd={','.join(SUPPLIES)} -j 3 --out build/study/drift_tc/signoff")
    parser.add_argument("--limits", default="signoff/doublet.limits.toml")
    parser.add_argument("--out", default="build/study/drift_tc")
    parser.add_argument("--report", default="doc/drift.md")
    parser.add_argument("--command", default="make drift")
    parser.add_argument("--commit", default="")
    args = parser.parse_args(argv)

    out = Path(args.out)
    commit = args.commit or "unknown"
    try:
        limit = read_limit(args.limits)
        out.mkdir(parents=True, exist_ok=True)
        results = study(args.signoff, out)
        text = report(results, limit, args.command, commit, args.signoff_command)
    except (DriftTcError, drift.DriftPostError) as error:
        print(f"drift_tc: error: {error}", file=sys.stderr)
        return 1

    # write the tables, the run record and the page
    for supply, result in results.items():
        (out / f"drift_{supply}.csv").write_text(drift.csv_text(result["tc_points"]))
    (out / drift.CSV_NAME).write_text(drift.csv_text(results[REPORTED_SUPPLY]["tc_points"]))
    (out / "run.txt").write_text(f"command = {args.command}\ncommit = {commit}\n")
    Path(args.report).write_text(text)
    for supply, result in results.items():
        for row in result["hand"]:
            print(f"drift_tc: vdd = {supply} V: hand check at {row['temp']} C: {row['gm'] * 1e6:.2f} uS against "
                  f"{row['expected'] * 1e6:.2f} uS expected ({row['error_pct']:+.2f}%)")
    most, _ = limit
    for supply, result in results.items():
        own_drift = result["tc_figures"]["gm_drift_pct"]
        kit_drift = result["kit_figures"]["gm_drift_pct"]
        print(f"drift_tc: vdd = {supply} V: gm_drift_pct {own_drift:.2f}% with the cards' coefficients "
              f"({verdict(own_drift, most)} {most:g}%), {kit_drift:.2f}% in the signoff testbench "
              f"({verdict(kit_drift, most)} {most:g}%)")
    print(f"drift_tc: wrote {out / drift.CSV_NAME}, the table of each supply, {out / 'run.txt'} and {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
