# Noise testbench post-processing

import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .runs import figure_lines, pick_folder, run_post

USAGE = """usage: python -m kritanh.analysis.noise [RUN_FOLDER]

Reads the noise testbench's densities and device shares in the run folder and
prints its figures. Without a folder it reads $SIGNOFF_DIR.
"""

FREQUENCY = 1e6
FREQUENCY_TOLERANCE = 1e-6
SUM_TOLERANCE = 0.02
DOUBLET_INSTANCE = "x1"
TOP_COMPONENTS = 3

# ngspice-45 writes resistors as onoise_r.<path>, other devices as onoise.<letter>.<path>
CONTRIBUTION_PREFIXES = ("onoise.", "onoise_")
PDK_PREFIX = "sky130_fd_pr__"
INDEX = re.compile(r"(_\d+|\[\d+\])$")

FIGURES = ["noise_excess_db", "noise_nv"]
LOG_FIGURES = ["noise_ref_nv"]

LISTED_SHARE = 1e-4


class NoisePostError(Exception):
    pass


@dataclass
class Spectrum:
    path: Path
    inoise: float
    onoise: float
    totals: dict
    components: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Label:
    model: str
    nets: tuple


def is_contribution(name):
    return name.startswith(CONTRIBUTION_PREFIXES) and name != "onoise_spectrum"


def parent_of(name, contributions):
    # find the longest other name that this one extends by a separator and a suffix
    for index in range(len(name) - 1, 0, -1):
        if name[index] not in "._":
            continue
        base, suffix = name[:index], name[index + 1:]
        if not suffix or "." in suffix or suffix.isdigit():
            return None
        if base in contributions:
            return base
    return None


def read_spectrum(path):
    path = Path(path)

    # read the file
    if not path.is_file():
        raise NoisePostError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoisePostError(f"{path}: cannot be read ({error})") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise NoisePostError(f"{path}: file is empty")

    # check the header
    names = lines[0][1]
    if names[:2] != ["frequency", "frequency"]:
        raise NoisePostError(
            f"{path}: header starts with {' '.join(names[:2])}, expected frequency frequency"
        )
    for required in ("inoise_spectrum", "onoise_spectrum"):
        if required not in names:
            raise NoisePostError(f"{path}: header has no {required} column")
    seen = set()
    for name in names[2:]:
        if name in seen:
            raise NoisePostError(f"{path}: header names {name} twice")
        seen.add(name)
        if name not in ("inoise_spectrum", "onoise_spectrum") and not is_contribution(name):
            raise NoisePostError(f"{path}: header column {name} is not a noise vector")

    # parse the single row
    rows = lines[1:]
    if len(rows) != 1:
        raise NoisePostError(f"{path}: {len(rows)} data rows, exactly 1 is expected")
    number, fields = rows[0]
    if len(fields) != len(names):
        raise NoisePostError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
    values = {}
    for name, text in zip(names[2:], fields[2:]):
        values[name] = parse_value(text, name, number, path)
    for text in fields[:2]:
        frequency = parse_value(text, "frequency", number, path)
        if abs(frequency - FREQUENCY) > FREQUENCY_TOLERANCE * FREQUENCY:
            raise NoisePostError(f"{path}: frequency is {frequency:.8g} Hz, expected {FREQUENCY:g} Hz")

    # check the densities
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if not values[name] > 0:
            raise NoisePostError(f"{path}: {name} is {values[name]:.6g}, it must be positive")
    contributions = {name: value for name, value in values.items() if is_contribution(name)}
    for name, value in contributions.items():
        if value < 0:
            raise NoisePostError(f"{path}: {name} is {value:.6g}, a density cannot be negative")

    # split device totals from their components
    spectrum = Spectrum(path, values["inoise_spectrum"], values["onoise_spectrum"], {})
    parents = {name: parent_of(name, contributions) for name in contributions}
    for name, value in contributions.items():
        if parents[name] is None:
            spectrum.totals[name] = value
            spectrum.components[name] = {}
    for name, value in contributions.items():
        parent = parents[name]
        if parent is not None:
            if parent not in spectrum.totals:
                raise NoisePostError(f"{path}: {name} is a component of {parent}, itself a component")
            spectrum.components[parent][name[len(parent) + 1:]] = value
    if not spectrum.totals:
        raise NoisePostError(
            f"{path}: no device contributions, so the sum check cannot run "
            "(the .noise line needs points per summary)"
        )
    return spectrum


def parse_value(text, name, number, path):
    try:
        value = float(text)
    except ValueError as error:
        raise NoisePostError(f"{path}: line {number}: {name} is not numeric ({text})") from error
    if not math.isfinite(value):
        raise NoisePostError(f"{path}: line {number}: {name} is not finite ({text})")
    return value


def check_sum(spectrum):
    total = sum(value ** 2 for value in spectrum.totals.values())
    ratio = total / spectrum.onoise ** 2
    if abs(ratio - 1) > SUM_TOLERANCE:
        raise NoisePostError(
            f"{spectrum.path}: device totals add up to {ratio * 100:.3f} % of onoise_spectrum "
            f"squared, limit {SUM_TOLERANCE * 100:g} % either way "
            "(a contribution was lost or counted twice)"
        )
    return ratio


def device_path(name):
    # drop the prefix and the type letter
    elements = name[len("onoise."):].split(".")
    if len(elements) > 1 and len(elements[0]) == 1:
        kind, elements = elements[0], elements[1:]
    else:
        kind = ""

    # a PDK cell wraps its transistor in a primitive named after the model
    if len(elements) > 1 and kind and elements[-1].startswith(kind + PDK_PREFIX):
        elements = elements[:-1]
    return ".".join(elements)


def net_stem(net):
    stem = net.split("__")[0]
    return stem or net


def read_cells(path, subckt="doublet"):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoisePostError(f"{path}: cannot be read ({error})") from error

    # join continuation lines
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise NoisePostError(f"{path}: line {number} continues nothing")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
        else:
            cards.append((number, stripped))

    # find the subcircuit bodies
    defined = set()
    body = None
    inside = None
    for number, card in cards:
        fields = card.lower().split()
        if fields[0] == ".subckt":
            if len(fields) < 2 or inside is not None:
                raise NoisePostError(f"{path}: line {number}: unexpected .subckt")
            inside = fields[1]
            defined.add(inside)
            if inside == subckt:
                if body is not None:
                    raise NoisePostError(f"{path}: line {number}: {subckt} defined twice")
                body = []
        elif fields[0] == ".ends":
            if inside is None:
                raise NoisePostError(f"{path}: line {number}: .ends outside a subcircuit")
            inside = None
        elif inside == subckt:
            body.append((number, card))
    if inside is not None:
        raise NoisePostError(f"{path}: subcircuit {inside} has no .ends")
    if body is None:
        raise NoisePostError(f"{path}: no .subckt {subckt}")

    # label the leaf devices
    labels = {}
    hierarchical = set()
    for number, card in body:
        fields = card.split()
        name = fields[0].lower()
        letter = name[0]
        if letter == "x":
            positional = [item for item in fields if "=" not in item]
            if positional != fields[: len(positional)] or len(positional) < 4:
                raise NoisePostError(f"{path}: line {number}: device line not understood ({card})")
            model = positional[-1].lower()
            if model in defined:
                hierarchical.add(name)
                continue
            pins = positional[1:-1]
            nets = pins[:-1] if len(pins) > 2 else pins
            labels[name] = Label(model, tuple(net_stem(net) for net in nets))
        elif letter == "r":
            if len(fields) < 4:
                raise NoisePostError(f"{path}: line {number}: resistor line not understood ({card})")
            labels[name] = Label("resistor", (net_stem(fields[1]), net_stem(fields[2])))
        elif letter == "c":
            if len(fields) < 4:
                raise NoisePostError(f"{path}: line {number}: capacitor line not understood ({card})")
        else:
            raise NoisePostError(f"{path}: line {number}: line in {subckt} not understood ({card})")
    if not labels and not hierarchical:
        raise NoisePostError(f"{path}: .subckt {subckt} holds no devices")
    return labels, hierarchical


def label_of(path, cells, source):
    if cells is None:
        return None
    labels, hierarchical = cells
    elements = path.split(".")
    if len(elements) < 2 or elements[0] != DOUBLET_INSTANCE:
        return None
    instance = elements[1]
    if instance in labels:
        return labels[instance]
    if instance in hierarchical:
        return None
    raise NoisePostError(f"{source}: device {path} is not in the doublet of cells.spice")


def describe_components(components, onoise):
    shares = sorted(
        ((value ** 2 / onoise ** 2 * 100, suffix) for suffix, value in components.items()),
        key=lambda item: (-item[0], item[1]),
    )
    shares = [(share, suffix) for share, suffix in shares if round(share, 2) > 0]
    if not shares:
        return ""
    return " (" + ", ".join(f"{suffix} {share:.2f} %" for share, suffix in shares[:TOP_COMPONENTS]) + ")"


def breakdown(spectrum, cells=None):
    onoise = spectrum.onoise
    devices = []
    groups = defaultdict(lambda: {"power": 0.0, "count": 0, "components": defaultdict(float)})

    # collect the devices and their groups
    for name, value in spectrum.totals.items():
        path = device_path(name)
        label = label_of(path, cells, spectrum.path)
        components = spectrum.components[name]
        title = path if label is None else f"{path} {label.model} {' '.join(label.nets)}"
        devices.append((value ** 2, title, components))
        if label is None:
            key = INDEX.sub(lambda match: "[*]" if match.group(0).startswith("[") else "_*", path)
        else:
            key = f"{label.model} {' '.join(label.nets)}"
        group = groups[key]
        group["power"] += value ** 2
        group["count"] += 1
        for suffix, part in components.items():
            group["components"][suffix] += part ** 2

    # list the devices and the groups, largest first
    # An extracted layout holds thousands of wiring resistors, so devices under
    # LISTED_SHARE are counted and left to the groups below.
    small = sum(1 for power, _, _ in devices if power < LISTED_SHARE * onoise ** 2)
    lines = [
        "noise: doublet devices at 1 MHz, share of the output noise power, largest first "
        f"({small} devices under {LISTED_SHARE * 100:g} % are left out)"
    ]
    for power, title, components in sorted(devices, key=lambda item: (-item[0], item[1])):
        if power < LISTED_SHARE * onoise ** 2:
            continue
        lines.append(
            f"noise: device {power / onoise ** 2 * 100:6.2f} % {title}"
            + describe_components(components, onoise)
        )
    lines.append("noise: doublet device groups at 1 MHz, largest first")
    for key, group in sorted(groups.items(), key=lambda item: (-item[1]["power"], item[0])):
        if group["power"] == 0:
            continue
        components = {suffix: math.sqrt(power) for suffix, power in group["components"].items()}
        count = group["count"]
        lines.append(
            f"noise: group {group['power'] / onoise ** 2 * 100:6.2f} % {key}, "
            f"{count} device{'s' if count != 1 else ''}"
            + describe_components(components, onoise)
        )
    return lines


def analyse(folder):
    folder = Path(folder)
    doublet = read_spectrum(folder / "noise_dbl.txt")
    reference = read_spectrum(folder / "noise_ref.txt")
    sums = [check_sum(doublet), check_sum(reference)]
    cells_path = folder / "cells.spice"
    cells = read_cells(cells_path) if cells_path.exists() else None

    figures = {
        "noise_excess_db": 20 * math.log10(doublet.inoise / reference.inoise),
        "noise_nv": doublet.inoise * 1e9,
        "noise_ref_nv": reference.inoise * 1e9,
    }
    lines = [
        f"noise: device totals make {sums[0] * 100:.3f} % of the doublet output noise power "
        f"and {sums[1] * 100:.3f} % of the reference pair's",
    ]
    if cells is None:
        lines.append("noise: no cells.spice, devices are named by instance path")
    elif cells[0]:
        lines.append("noise: devices of the doublet are labelled from cells.spice")
    else:
        lines.append("noise: the doublet in cells.spice is hierarchical, devices are named by instance path")
    lines += breakdown(doublet, cells)
    return figures, lines


def work(argv):
    folder = pick_folder(argv, NoisePostError)
    if not folder.is_dir():
        raise NoisePostError(f"{folder}: folder not found")
    figures, lines = analyse(folder)
    return figure_lines(figures, FIGURES + LOG_FIGURES, lines)


def main(argv=None):
    return run_post("noise", argv, USAGE, NoisePostError, work)


if __name__ == "__main__":
    sys.exit(main())
