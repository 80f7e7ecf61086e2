# Split run of the PTAT source

import argparse
import math
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..analysis.runs import read_columns
from .corners import corners, header

SUPPLY_LOW = 1.62
SUPPLY_MIDDLE = 1.80
SUPPLY_HIGH = 1.98
SUPPLIES = [SUPPLY_LOW, SUPPLY_MIDDLE, SUPPLY_HIGH]
SUPPLY_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_low"]
TEMPERATURES = [-40, 27, 125]
TEMPERATURE_RUNS = {-40: "tt_m40", 27: "tt", 125: "tt_125"}
ABSOLUTE_RATIO = (125 + 273.15) / (-40 + 273.15)
SUPPLY_TARGET = 5.0
RATIO_LOW = 1.66
RATIO_HIGH = 1.76
RAMP = 10e-6
STOP = 60e-6
MAX_STEP = 100e-9
WINDOW = 10e-6
SETTLE = 1e-3
RAIL_MARGIN = 0.1
FALSE_STATE = 2.0
AMPLIFIER_GAIN = 1e5
AMPLIFIER_RESISTANCE = 1e9
AMPLIFIER_CAPACITANCE = 10e-12
PORTS = ["vdd", "vss", "iout"]
CORE_NET = "r_core"
RESISTOR_BOTTOM = "e8"
KIT = "sky130_fd_pr__"
KINDS = {
    "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt",
    "sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__res_xhigh_po_0p69": "res",
    "sky130_fd_pr__res_high_po_0p35": "res",
}
MOSFETS = {"pfet_lvt", "nfet_lvt", "pfet", "nfet"}


class SplitError(Exception):
    pass


PRINTING = threading.Lock()


def say(text):
    # keep the lines of parallel runs whole
    with PRINTING:
        print(f"ptat_split: {text}", flush=True)


# Netlist of the source

@dataclass
class Device:
    line: int
    name: str
    model: str
    kind: str
    nodes: list
    rest: list

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    def parameter(self, key, default=None):
        for token in self.rest:
            name, _, value = token.partition("=")
            if name.lower() == key and value:
                return value
        return default

    def units(self):
        count = 1.0
        for key in ("m", "mult"):
            value = self.parameter(key, "1")
            try:
                count *= float(value)
            except ValueError:
                raise SplitError(f"{self.name}: {key}={value} is not a number") from None
        if count < 1 or count != int(count):
            raise SplitError(f"{self.name}: {count:g} units is not a whole number")
        return int(count)

    def size(self):
        return (self.parameter("w"), self.parameter("l"))

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, *self.rest])


def kind_of(model):
    lowered = model.lower()
    if lowered in KINDS:
        return KINDS[lowered]
    if lowered.startswith(KIT + "pnp_"):
        return "pnp"
    return "other"


def element_nets(fields):
    """The nets of one element line, for the kit devices and the plain SPICE elements."""
    letter = fields[0][0].upper()
    if letter == "X":
        nodes = []
        for token in fields[1:]:
            if "=" in token:
                break
            nodes.append(token)
        return nodes[:-1]
    count = {"M": 4, "Q": 3, "E": 4, "G": 4, "F": 2, "H": 2}.get(letter, 2)
    return [token for token in fields[1:1 + count] if "=" not in token]


class Netlist:
    """The ptat subcircuit of a netlist, its element lines and its kit devices."""

    def __init__(self, text, source="netlist"):
        self.source = source
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
        start = next((index for index, line in enumerate(lines)
                      if line.lower().split()[:2] == [".subckt", "ptat"]), None)
        if start is None:
            raise SplitError(f"{source}: no .subckt ptat")
        end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
        if end is None:
            raise SplitError(f"{source}: .subckt ptat has no .ends")
        ports = [token.lower() for token in lines[start].split()[2:] if "=" not in token]
        if ports != PORTS:
            raise SplitError(f"{source}: ptat has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
        self.head = lines[:start + 1]
        self.body = lines[start + 1:end]
        self.tail = lines[end:]

        # read the kit devices
        self.devices = []
        for index, line in enumerate(self.body):
            fields = line.split()
            if not fields or fields[0][0] in "*." or fields[0][0].upper() != "X":
                continue
            model = next((position for position, token in enumerate(fields) if token.lower().startswith(KIT)), None)
            if model is None:
                continue
            self.devices.append(Device(index, fields[0], fields[model], kind_of(fields[model]),
                                       [token.lower() for token in fields[1:model]], fields[model + 1:]))

    def nets(self):
        found = set()
        for line in self.body:
            fields = line.split()
            if fields and fields[0][0] not in "*.":
                found.update(net.lower() for net in element_nets(fields))
        return found

    def names(self):
        return {line.split()[0].lower() for line in self.body if line.split() and line.split()[0][0] not in "*."}


# Recognition of the two designs

@dataclass
class Role:
    name: str
    about: str
    test: object


def mosfet(kind, drain=None, gate=None, source=None):
    def test(device):
        return (device.kind == kind and len(device.nodes) == 4
                and (drain is None or device.drain == drain)
                and (gate is None or device.gate == gate)
                and (source is None or device.source == source))
    return test


COMMON = [
    Role("R", "resistor segment on r", lambda device: device.kind == "res" and "r" in device.nodes[:2]),
    Role("Q1", "pnp with its emitter on e1", lambda device: device.kind == "pnp" and device.nodes[2:3] == ["e1"]),
    Role("Q8", "pnp with its emitter on e8", lambda device: device.kind == "pnp" and device.nodes[2:3] == ["e8"]),
    Role("MST", "nfet_01v8 start-up device, drain pg, gate st", mosfet("nfet", "pg", "st")),
]

DESIGNS = {
    "self-biased": [
        Role("M3", "pfet_01v8_lvt diode on pg", mosfet("pfet_lvt", "pg", "pg")),
        Role("M4", "pfet_01v8_lvt, drain ng, gate pg", mosfet("pfet_lvt", "ng", "pg")),
        Role("M5", "pfet_01v8_lvt, drain iout, gate pg", mosfet("pfet_lvt", "iout", "pg")),
        Role("M1", "nfet_01v8_lvt diode on ng, source e1", mosfet("nfet_lvt", "ng", "ng", "e1")),
        Role("M2", "nfet_01v8_lvt, drain pg, gate ng, source r", mosfet("nfet_lvt", "pg", "ng", "r")),
        *COMMON,
    ],
    "amplifier-held": [
        Role("M3", "pfet_01v8_lvt, drain r, gate pg", mosfet("pfet_lvt", "r", "pg")),
        Role("M4", "pfet_01v8_lvt, drain e1, gate pg", mosfet("pfet_lvt", "e1", "pg")),
        Role("M5", "pfet_01v8_lvt, drain iout, gate pg", mosfet("pfet_lvt", "iout", "pg")),
        Role("M1", "nfet_01v8_lvt, drain od, gate r, source ot", mosfet("nfet_lvt", "od", "r", "ot")),
        Role("M2", "nfet_01v8_lvt, drain pg, gate e1, source ot", mosfet("nfet_lvt", "pg", "e1", "ot")),
        Role("M6", "pfet_01v8_lvt diode on od", mosfet("pfet_lvt", "od", "od")),
        Role("M7", "pfet_01v8_lvt, drain pg, gate od", mosfet("pfet_lvt", "pg", "od")),
        Role("M8", "pfet_01v8_lvt, drain nb2, gate pg", mosfet("pfet_lvt", "nb2", "pg")),
        Role("M9", "nfet_01v8_lvt, drain ot, gate nb", mosfet("nfet_lvt", "ot", "nb")),
        Role("M10", "nfet_01v8_lvt diode on nb", mosfet("nfet_lvt", "nb", "nb")),
        Role("M11", "nfet_01v8_lvt diode on nb2, source nb", mosfet("nfet_lvt", "nb2", "nb2", "nb")),
        *COMMON,
    ],
}

# the copies that each design's split idealises, alone and together
CASES = {
    "self-biased": [
        ("as_built", "as built", []),
        ("ideal_m4", "M4 an ideal copy of M3", ["copy_m4"]),
        ("held_m2", "M2's drain held at M1's", ["hold_m2"]),
        ("held_m5", "M5's drain held at M3's", ["hold_m5"]),
        ("all", "all three together", ["copy_m4", "hold_m2", "hold_m5"]),
    ],
    "amplifier-held": [
        ("as_built", "as built", []),
        ("ideal_m4", "M4 an ideal copy of M3", ["copy_m4"]),
        ("held_m5", "M5's drain held at M3's", ["hold_m5"]),
        ("ideal_amp", "the amplifier ideal", ["ideal_amp"]),
        ("all", "all three together", ["copy_m4", "hold_m5", "ideal_amp"]),
    ],
}


def recognise(netlist):
    """The design that the netlist's nets fit, with its kit devices by role."""
    fits = {}
    missing = {}
    for design, roles in DESIGNS.items():
        found = {role.name: [] for role in roles}
        for device in netlist.devices:
            for role in roles:
                if role.test(device):
                    found[role.name].append(device)
                    break
        lacking = [role for role in roles if not found[role.name]]
        if lacking:
            missing[design] = lacking
        else:
            fits[design] = found
    if len(fits) > 1:
        raise SplitError(f"{netlist.source}: the nets fit both designs ({', '.join(fits)})")
    if not fits:
        details = "; ".join(f"{design} lacks " + ", ".join(f"{role.name} ({role.about})" for role in lacking)
                            for design, lacking in missing.items())
        raise SplitError(f"{netlist.source}: the nets fit neither design: {details}")
    design, found = fits.popitem()
    return design, found


def units(devices):
    return sum(device.units() for device in devices)


def one_net(devices, terminal, role):
    nets = {getattr(device, terminal) for device in devices}
    if len(nets) != 1:
        raise SplitError(f"the {role} devices have their {terminal} on {', '.join(sorted(nets))}, not on one net")
    return nets.pop()


# Edits for the ideal copies

class Edit:
    """A copy of the subcircuit's lines on which the idealisations are made."""

    def __init__(self, netlist, roles):
        self.netlist = netlist
        self.roles = roles
        self.devices = {device.line: Device(device.line, device.name, device.model, device.kind,
                                            list(device.nodes), list(device.rest)) for device in netlist.devices}
        self.removed = set()
        self.added = []
        self.taken_nets = netlist.nets()
        self.taken_names = netlist.names()

    def role(self, name):
        return [self.devices[device.line] for device in self.roles[name]]

    def new_net(self, name):
        if name.lower() in self.taken_nets:
            raise SplitError(f"{self.netlist.source}: the net {name} that the split adds is already in the netlist")
        self.taken_nets.add(name.lower())
        return name

    def add(self, line):
        name = line.split()[0].lower()
        if name in self.taken_names:
            raise SplitError(f"{self.netlist.source}: the element {line.split()[0]} that the split adds is already in the netlist")
        self.taken_names.add(name)
        self.added.append(line)

    def meter_core(self):
        # measure the core current in a zero-volt source at the top of the resistor
        core = self.new_net(CORE_NET)
        for device in self.role("R"):
            device.nodes[device.nodes.index("r")] = core
        self.add(f"Vcore r {core} 0")

    def copy_m4(self):
        # replace M4 by a current source that copies M3's current in the unit ratio
        mirror, copy = self.role("M3"), self.role("M4")
        sizes = {device.size() for device in mirror + copy}
        if len(sizes) != 1:
            raise SplitError(f"{self.netlist.source}: M3 and M4 differ in W and L, so their unit ratio is no current ratio")
        supply = one_net(mirror, "source", "M3")
        drain = one_net(copy, "drain", "M4")
        ratio = units(copy) / units(mirror)
        metered = self.new_net(f"{supply}_m3")
        for device in mirror:
            device.nodes[2] = metered
        for device in copy:
            self.removed.add(device.line)
        self.add(f"Vm3 {supply} {metered} 0")
        self.add(f"Fm4 {supply} {drain} Vm3 {ratio:.6g}")

    def hold(self, role, reference):
        # move the drains to a node held at the reference's drain and return their current to the old net
        devices = self.role(role)
        net = one_net(devices, "drain", role)
        level = one_net(self.role(reference), "drain", reference)
        tag = role.lower()
        held = self.new_net(f"{net}_{tag}")
        driven = self.new_net(f"{net}_{tag}_e")
        for device in devices:
            device.nodes[0] = held
        self.add(f"E{tag} {driven} vss {level} vss 1")
        self.add(f"V{tag} {driven} {held} 0")
        self.add(f"F{tag} {net} vss V{tag} 1")

    def hold_m2(self):
        self.hold("M2", "M1")

    def hold_m5(self):
        self.hold("M5", "M3")

    def ideal_amp(self):
        # drive the mirror gate from an ideal amplifier in place of the transistor one
        output = one_net(self.role("M7"), "drain", "M7")
        plus = one_net(self.role("M1"), "gate", "M1")
        minus = one_net(self.role("M2"), "gate", "M2")
        amplifier = {"M1", "M2", "M6", "M7", "M9"}
        inner = {one_net(self.role("M1"), "drain", "M1"), one_net(self.role("M1"), "source", "M1")}
        for name in amplifier:
            for device in self.role(name):
                self.removed.add(device.line)
        left = [device.name for line, device in self.devices.items()
                if line not in self.removed and device.kind in MOSFETS and inner & set(device.nodes[:3])]
        if left:
            raise SplitError(f"{self.netlist.source}: {', '.join(left)} stay on the amplifier's nets "
                             f"{', '.join(sorted(inner))} without a role")
        # A bare VCVS of this gain left the loop unstable, with pg running to kilovolts from the ramp and from
        # the as-built operating point, so the gain is made by a transconductance into one dominant pole
        self.add(f"Gamp vss {output} {plus} {minus} {AMPLIFIER_GAIN / AMPLIFIER_RESISTANCE:g}")
        self.add(f"Ramp {output} vss {AMPLIFIER_RESISTANCE:g}")
        self.add(f"Camp {output} vss {AMPLIFIER_CAPACITANCE:g}")

    def text(self):
        body = []
        for index, line in enumerate(self.netlist.body):
            if index in self.removed:
                continue
            body.append(self.devices[index].text() if index in self.devices else line)
        body += self.added
        body = drop_floating_capacitors(body)
        return "\n".join(self.netlist.head + body + self.netlist.tail) + "\n"


def drop_floating_capacitors(body):
    """Leave out the capacitors on nets that no other element reaches any more."""
    held = set(PORTS)
    for line in body:
        fields = line.split()
        if fields and fields[0][0] not in "*." and fields[0][0].upper() != "C":
            held.update(net.lower() for net in element_nets(fields))
    kept = []
    for line in body:
        fields = line.split()
        if fields and fields[0][0].upper() == "C" and not all(net.lower() in held for net in element_nets(fields)):
            continue
        kept.append(line)
    return kept


def split_netlist(netlist, roles, edits):
    """The netlist with its core metered and the named idealisations made."""
    edit = Edit(netlist, roles)
    edit.meter_core()
    for name in edits:
        getattr(edit, name)()
    return edit.text()


def probe_nets(text):
    """The inner nets of an edited netlist, in a fixed order."""
    return sorted(Netlist(text).nets() - set(PORTS))


# Decks and runs

def deck(title, corner, netlist, supply, nets, data, start=None):
    columns = " ".join(["out", "core", *(f"v(x1.{net})" for net in nets), "v(iout)", "v(ref)"])
    if start is None:
        drive = f"Vdd vdd 0 pwl(0 0 {RAMP:g} {supply:g})"
        nodeset = ""
    else:
        drive = f"Vdd vdd 0 {supply:g}"
        nodeset = "\n".join(f".nodeset {name}={value:.9g}" for name, value in start.items()) + "\n"
    return f"""* {title}
{header(corner)}
{netlist}
{drive}
x1 vdd 0 iout ptat
Vout iout ref 0
xref ref ref 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8
{nodeset}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Use the sparse solver because KLU can overflow inside res_xhigh_po at ss_cold_low, and Gear
* integration because the trapezoidal rule rings from step to step around the ideal amplifier
option sparse
option method=gear
tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}
let out = i(Vout)
let core = i(v.x1.vcore)
wrdata {data} {columns}
.endc
.end
"""


def error_lines(log):
    return [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith("error")]


def settled(times, values, what, source):
    """The final value of a record and its largest departure from it over the last window."""
    if times[-1] < STOP * (1 - 1e-9):
        raise SplitError(f"{source}: the transient stopped at {times[-1] * 1e6:.3g} us, short of {STOP * 1e6:g} us")
    final = values[-1]
    if not final > 0:
        raise SplitError(f"{source}: the {what} ends at {final:.3g} A, it must be positive")
    window = [value for time, value in zip(times, values) if time >= STOP - WINDOW]
    if len(window) < 2:
        raise SplitError(f"{source}: under 2 points in the last {WINDOW * 1e6:g} us")
    return final, max(abs(value / final - 1) for value in window)


def read_point(path, nets, supply, source):
    """Output, core and node voltages at the end of a settled transient."""
    columns = ["time", "out", "core", *(f"v(x1.{net})" for net in nets), "v(iout)", "v(ref)"]
    table = read_columns(path, columns, SplitError, min_rows=2)
    times = table[:, 0]
    result = {}
    for column, what in ((1, "output"), (2, "core")):
        final, spread = settled(times, table[:, column], what, source)
        if spread > SETTLE:
            raise SplitError(f"{source}: the {what} moved {spread * 100:.3g}% in the last {WINDOW * 1e6:g} us, "
                             f"more than {SETTLE * 100:g}%")
        result[what] = final
    result["state"] = {column: float(table[-1, index]) for index, column in enumerate(columns) if index >= 3}

    # reject a state that only an unbounded ideal source can reach
    for column, value in result["state"].items():
        if not -RAIL_MARGIN <= value <= supply + RAIL_MARGIN:
            raise SplitError(f"{source}: {column} ends at {value:.4g} V, outside the rails by more than "
                             f"{RAIL_MARGIN:g} V")

    result["resistor"] = resistance(result["core"], result["state"], source)
    return result


def resistance(core, state, source):
    """The resistor's value from its voltage, V(r_core) - V(e8), and the core current through it."""
    columns = [f"v(x1.{net})" for net in (CORE_NET, RESISTOR_BOTTOM)]
    missing = [column for column in columns if column not in state]
    if missing:
        raise SplitError(f"{source}: no {' or '.join(missing)} in the record, so the resistor cannot be taken")
    top, bottom = (number(state[column], f"{source}: {column}") for column in columns)
    core = number(core, f"{source}: the core current")
    if core <= 0:
        raise SplitError(f"{source}: the core current is {core:.4g} A, so the resistor cannot be taken")
    return resistor_value((top - bottom) / core, source)


def resistor_value(value, source):
    """A resistor value that is present, finite and positive."""
    if value is None:
        raise SplitError(f"{source}: no resistor value")
    value = number(value, f"{source}: the resistor")
    if value <= 0:
        raise SplitError(f"{source}: the resistor is {value:.4g} ohm, it must be positive")
    return value


def run_ngspice(folder, name, deck_text, nets, supply, source):
    (folder / f"{name}.sp").write_text(deck_text)
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    try:
        with open(folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise SplitError("ngspice is not on PATH") from error
    log = (folder / f"{name}.log").read_text(errors="replace")
    errors = error_lines(log)
    if errors:
        stall = next((line[line.index("Timestep too small"):].strip() for line in log.splitlines()
                      if "Timestep too small" in line), None)
        cause = f" after {stall}" if stall else ""
        raise SplitError(f"{source}: {errors[0]}{cause} (see {folder / (name + '.log')})")
    if result.returncode != 0:
        raise SplitError(f"{source}: ngspice exited {result.returncode} (see {folder / (name + '.log')})")
    if not data.is_file():
        raise SplitError(f"{source}: ngspice wrote no {data}")
    return read_point(data, nets, supply, source)


@dataclass
class Point:
    netlist: str
    case: str
    run: str
    corner: dict
    supply: float
    text: str
    nets: list

    @property
    def tag(self):
        return f"{self.supply:.2f}".replace(".", "p")

    def __str__(self):
        return f"{self.netlist} {self.case} {self.run} {self.supply:.2f} V"


def near_as_built(result, as_built, source):
    """Fail a state of an ideal copy whose output lies more than a factor FALSE_STATE from the as-built one."""
    ratio = result["output"] / as_built["output"]
    if not 1 / FALSE_STATE <= ratio <= FALSE_STATE:
        raise SplitError(f"{source}: the output of {result['output'] * 1e6:.4g} uA is {ratio:.3g} times the as-built "
                         f"one, so the state is taken as a false one")
    return result


def run_point(point, folder, as_built=None):
    """Take one point from a supply ramp, or for an ideal copy from the as-built operating point if the ramp fails."""
    source = str(point)
    title = f"PTAT split: {point.netlist}, {point.case}, {point.run} at {point.supply:.2f} V"
    if point.case != "as_built" and as_built is None:
        raise SplitError(f"{source}: no as-built point to compare the ideal copy with")
    try:
        name = f"ramp_{point.tag}"
        result = run_ngspice(folder, name, deck(title, point.corner, point.text, point.supply, point.nets, f"{name}.txt"),
                             point.nets, point.supply, source)
        result["start"] = "ramp"
        return result if as_built is None else near_as_built(result, as_built, source)
    except SplitError as error:
        if as_built is None:
            raise
        reason = str(error)

    # start from the as-built state on the nets that the ideal copy keeps
    start = {f"v({name[2:-1]})": value for name, value in as_built["state"].items()
             if name[2:-1] in {f"x1.{net}" for net in point.nets} | {"iout", "ref"}}
    name = f"start_{point.tag}"
    result = run_ngspice(folder, name,
                         deck(title + ", from the as-built operating point", point.corner, point.text, point.supply,
                              point.nets, f"{name}.txt", start), point.nets, point.supply, source)
    result["start"] = "operating point"
    result["reason"] = reason
    return near_as_built(result, as_built, source)


# Figures and judging

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SplitError(f"{what} is {value!r}, not a number")
    return float(value)


def supply_change(low, high, what="output"):
    """Change of the output from the low to the high supply, in % of its value at the low supply."""
    low = number(low, f"the {what} at {SUPPLY_LOW} V")
    high = number(high, f"the {what} at {SUPPLY_HIGH} V")
    if low <= 0:
        raise SplitError(f"the {what} at {SUPPLY_LOW} V is {low:.3g} A, it must be positive")
    return (high / low - 1) * 100


def judge_supply(changes, names=SUPPLY_CORNERS):
    """Each corner's supply change against the target, and the corner with the greatest change."""
    rows = []
    for name in names:
        if name not in changes:
            raise SplitError(f"no supply change for the corner {name}")
        change = number(changes[name], f"the supply change at {name}")
        rows.append((name, change, abs(change) <= SUPPLY_TARGET))
    if not rows:
        raise SplitError("no corner to judge")
    worst = max(rows, key=lambda row: abs(row[1]))[0]
    return {"rows": rows, "worst": worst, "passes": all(row[2] for row in rows)}


def outside(ratio):
    """How far a ratio lies outside the window, negative inside it."""
    return max(RATIO_LOW - ratio, ratio - RATIO_HIGH)


def judge_temperature(output_ratios, resistor_ratios, supplies=SUPPLIES):
    """Each supply's output ratio times its resistor ratio against the window, and the supply furthest from it.

    Rows hold the supply, the judged ratio, whether it passes, the raw output ratio and the resistor ratio.
    """
    rows = []
    for supply in supplies:
        ratios = {}
        for what, given in (("output", output_ratios), ("resistor", resistor_ratios)):
            if supply not in given:
                raise SplitError(f"no {what} ratio at {supply:.2f} V")
            ratios[what] = number(given[supply], f"the {what} ratio at {supply:.2f} V")
            if ratios[what] <= 0:
                raise SplitError(f"the {what} ratio at {supply:.2f} V is {ratios[what]:.4g}, it must be positive")
        judged = ratios["output"] * ratios["resistor"]
        rows.append((supply, judged, RATIO_LOW <= judged <= RATIO_HIGH, ratios["output"], ratios["resistor"]))
    if not rows:
        raise SplitError("no supply to judge")
    worst = max(rows, key=lambda row: outside(row[1]))[0]
    return {"rows": rows, "worst": worst, "passes": all(row[2] for row in rows)}


def share(as_built, ideal):
    """Fraction of the as-built figure that the ideal copy removes, or None when the as-built figure is zero."""
    as_built = number(as_built, "the as-built figure")
    ideal = number(ideal, "the ideal copy's figure")
    if as_built == 0:
        return None
    return 1 - ideal / as_built


def figures(results, case_names):
    """Supply changes and temperature ratios of every case from its points."""
    found = {}
    for case in case_names:
        def point(run, supply):
            key = (case, run, supply)
            if key not in results:
                raise SplitError(f"no point for {case} {run} at {supply:.2f} V")
            return results[key]

        changes = {corner: supply_change(point(corner, SUPPLY_LOW)["output"], point(corner, SUPPLY_HIGH)["output"])
                   for corner in SUPPLY_CORNERS}
        temperature = {}
        for supply in SUPPLIES:
            cold, hot = point(TEMPERATURE_RUNS[-40], supply), point(TEMPERATURE_RUNS[125], supply)
            resistor = {temp: resistor_value(point(TEMPERATURE_RUNS[temp], supply).get("resistor"),
                                             f"{case} {TEMPERATURE_RUNS[temp]} at {supply:.2f} V")
                        for temp in TEMPERATURES}
            temperature[supply] = {
                "core": {temp: point(TEMPERATURE_RUNS[temp], supply)["core"] for temp in TEMPERATURES},
                "output": {temp: point(TEMPERATURE_RUNS[temp], supply)["output"] for temp in TEMPERATURES},
                "resistor": resistor,
                "core_ratio": hot["core"] / cold["core"],
                "output_ratio": hot["output"] / cold["output"],
                "resistor_ratio": resistor[125] / resistor[-40],
            }
        found[case] = {
            "changes": changes,
            "supply": judge_supply(changes),
            "low": {corner: point(corner, SUPPLY_LOW)["output"] for corner in SUPPLY_CORNERS},
            "temperature": temperature,
            "judged": judge_temperature({supply: temperature[supply]["output_ratio"] for supply in SUPPLIES},
                                        {supply: temperature[supply]["resistor_ratio"] for supply in SUPPLIES}),
        }
        for supply, judged, _, _, _ in found[case]["judged"]["rows"]:
            temperature[supply]["judged_ratio"] = judged
    return found


# Report

def short_reason(reason):
    # drop the point's own name and the log path that the message repeats
    reason = reason.split(": ", 1)[-1]
    return re.sub(r" \(see [^)]*\)$", "", reason).replace("|", "/")


def mark(passes):
    return "pass" if passes else "fail"


def percent(value):
    if value is None:
        return "undefined"
    return f"{value * 100:.0f}%"


def report(studies, command, commit):
    lines = [
        "<!-- Generated by python -m kritanh.study.ptat_split (make ptat-split); edit the generator, not this file -->",
        "",
        "# PTAT split run",
        "",
        "The split run shows you which copy in the PTAT source spoils its output over supply and temperature. "
        "Each suspect copy is replaced by an ideal one, alone and then all together, and what is left is compared "
        "with the as-built source. You start it with `make ptat-split`, which reads the schematic netlist and the "
        "extracted one of the last `signoff run signoff/doublet.toml`. The design is recognised by its labelled "
        "nets and its devices by model and terminals, so the same run reads both netlists, and a netlist of "
        "neither design stops the run with the devices it lacks.",
        "",
        f"Run: `{command}` (`make ptat-split`) at commit {commit}.",
        "",
        "## Netlists",
        "",
        "| netlist | file | design | devices recognised (units) |",
        "|---|---|---|---|",
    ]
    for study in studies:
        devices = ", ".join(f"{name} {units(found)}" for name, found in study["roles"].items())
        lines.append(f"| {study['name']} | `{study['path']}` | {study['design']} | {devices} |")

    # cases
    lines += ["", "## Cases", "",
              "Every case keeps the rest of the netlist as drawn. A held drain is moved to a node that an ideal "
              "voltage source holds at the named drain's voltage, and a current-controlled source returns the "
              "drain current to the original net. An ideal copy is a current source of M3's current, metered in "
              "M3's sources, times the ratio of units."]
    if any(study["design"] == "amplifier-held" for study in studies):
        lines[-1] += (" The ideal amplifier replaces M1, M2, M6, M7 and M9 and sets "
                      f"`pg` to {AMPLIFIER_GAIN:g} times V(r) - V(e1), referred to vss. It is a transconductance of "
                      f"{AMPLIFIER_GAIN / AMPLIFIER_RESISTANCE * 1e6:g} uS into {AMPLIFIER_RESISTANCE / 1e9:g} Gohm "
                      f"and {AMPLIFIER_CAPACITANCE * 1e12:g} pF to vss, because a bare voltage source of that gain "
                      "left the loop unstable and `pg` ran to kilovolts both from the ramp and from the as-built "
                      "operating point.")
    lines += ["", "| design | case | copy replaced |", "|---|---|---|"]
    for design in dict.fromkeys(study["design"] for study in studies):
        for case, about, _ in CASES[design]:
            lines.append(f"| {design} | {case} | {about} |")

    # method
    lines += ["", "## How each point is taken", "",
              f"The source drives a 6/8 um nfet_01v8 diode from `iout`, like the tail reference. The supply ramps "
              f"from 0 V in {RAMP * 1e6:g} us and the transient runs to {STOP * 1e6:g} us with steps of at most "
              f"{MAX_STEP * 1e9:g} ns on the sparse solver with Gear integration. A point is taken at the end, and "
              f"the run fails unless both the output and the core current (the current into the resistor at `r`) "
              f"stay within {SETTLE * 100:g}% over the last {WINDOW * 1e6:g} us and every net ends within "
              f"{RAIL_MARGIN * 1e3:g} mV of the rails. An ideal copy must also end with an output within a factor "
              f"of {FALSE_STATE:g} of the as-built one at the same corner and supply. These checks reject false "
              "states of the ideal copies, such as `pg` hundreds of volts below ground or a source left nearly off, "
              "which a bare voltage-source amplifier reached from a ramp. If the ramp of an ideal copy fails, the point is taken again "
              "from the as-built operating point at the same corner and supply, with a .nodeset on every net the "
              "copy keeps. Each point also gives the resistor's value, V(r_core) - V(e8) over the core current, "
              "which spans the whole chain from `r` to `e8`.", "",
              f"The targets are an output within {SUPPLY_TARGET:g}% from {SUPPLY_LOW} to {SUPPLY_HIGH} V at every "
              f"corner, and a judged ratio from -40 to 125 C within {RATIO_LOW} to {RATIO_HIGH} at tt at each "
              "supply. The judged ratio is output(125) / output(-40) times R(125) / R(-40), the ratio that the "
              "loop would give with a flat resistor, because an ideal PTAT core carries delta-VBE / R. The "
              "resistor is divided out because ngspice applies the temperature coefficient of the res_high_po "
              "body, while the window is the loop's target with a flat resistor. The ratio of absolute "
              f"temperatures is {ABSOLUTE_RATIO:.4f}."]
    started = [f"| {study['name']} | {case} | {run} | {supply:.2f} | {reason} |"
               for study in studies for case, run, supply, reason in study["starts"]]
    if started:
        lines += ["", "These points started from the as-built operating point after their ramp failed:", "",
                  "| netlist | case | corner | supply (V) | why the ramp failed |", "|---|---|---|---|---|"]
        lines += started
    else:
        lines += ["", "Every point started from the supply ramp."]

    # supply
    lines += ["", "## Output against supply", "",
              f"Each cell gives the output's change from {SUPPLY_LOW} to {SUPPLY_HIGH} V in % of its value at "
              f"{SUPPLY_LOW} V, marked against the {SUPPLY_TARGET:g}% target. The worst corner has the greatest "
              "change."]
    for study in studies:
        lines += ["", f"### {study['name']}", "",
                  "| case | " + " | ".join(SUPPLY_CORNERS) + " | worst corner | all corners |",
                  "|---|" + "---|" * (len(SUPPLY_CORNERS) + 2)]
        for case, _, _ in CASES[study["design"]]:
            judged = study["figures"][case]["supply"]
            cells = [f"{change:+.3f} {mark(passes)}" for _, change, passes in judged["rows"]]
            lines.append(f"| {case} | " + " | ".join(cells) + f" | {judged['worst']} | {mark(judged['passes'])} |")
        lines += ["", f"Output at {SUPPLY_LOW} V (uA):", "",
                  "| case | " + " | ".join(SUPPLY_CORNERS) + " |", "|---|" + "---|" * len(SUPPLY_CORNERS)]
        for case, _, _ in CASES[study["design"]]:
            low = study["figures"][case]["low"]
            lines.append(f"| {case} | " + " | ".join(f"{low[corner] * 1e6:.3f}" for corner in SUPPLY_CORNERS) + " |")

    # temperature
    lines += ["", "## Output against temperature at tt", "",
              f"The core and output currents and the resistor at -40, 27 and 125 C, their ratios from -40 to 125 C, "
              f"and the output over the core at each temperature. The judged ratio, the output ratio times the "
              f"resistor ratio, is marked against the {RATIO_LOW} to {RATIO_HIGH} window, and the worst supply has "
              "the judged ratio furthest from it. The output ratio is the raw one, with the resistor's own change "
              "left in."]
    for study in studies:
        lines += ["", f"### {study['name']}", "",
                  "| case | supply (V) | core at -40/27/125 C (uA) | output at -40/27/125 C (uA) | "
                  "resistor at -40/27/125 C (kohm) | core ratio | output ratio | resistor ratio | judged ratio | "
                  "output/core at -40/27/125 C |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for case, _, _ in CASES[study["design"]]:
            found = study["figures"][case]
            for supply, ratio, passes, raw, resistor_ratio in found["judged"]["rows"]:
                values = found["temperature"][supply]
                core = "/".join(f"{values['core'][temp] * 1e6:.3f}" for temp in TEMPERATURES)
                output = "/".join(f"{values['output'][temp] * 1e6:.3f}" for temp in TEMPERATURES)
                resistor = "/".join(f"{values['resistor'][temp] * 1e-3:.3f}" for temp in TEMPERATURES)
                gain = "/".join(f"{values['output'][temp] / values['core'][temp]:.3f}" for temp in TEMPERATURES)
                lines.append(f"| {case} | {supply:.2f} | {core} | {output} | {resistor} | "
                             f"{values['core_ratio']:.4f} | {raw:.4f} | {resistor_ratio:.4f} | "
                             f"{ratio:.4f} {mark(passes)} | {gain} |")
        lines += ["", "| case | worst supply (V) | all supplies |", "|---|---|---|"]
        for case, _, _ in CASES[study["design"]]:
            judged = study["figures"][case]["judged"]
            lines.append(f"| {case} | {judged['worst']:.2f} | {mark(judged['passes'])} |")

    # shares
    biased = [study for study in studies if study["design"] == "self-biased"]
    if biased:
        lines += ["", "## Shares of the self-biased source", "",
                  "Read each share as the fraction of the as-built figure that the ideal copy removes, 1 - ideal / as built. "
                  f"The supply share uses the supply change, and the temperature share uses the excess of the judged "
                  f"ratio over {ABSOLUTE_RATIO:.4f}. A share over 100% overshoots, and a negative one makes the figure "
                  "worse."]
        for study in biased:
            built = study["figures"]["as_built"]
            lines += ["", f"### {study['name']}", "",
                      "| case | " + " | ".join(f"supply, {corner}" for corner in SUPPLY_CORNERS) + " | "
                      + " | ".join(f"temperature, {supply:.2f} V" for supply in SUPPLIES) + " |",
                      "|---|" + "---|" * (len(SUPPLY_CORNERS) + len(SUPPLIES))]
            for case, _, _ in CASES["self-biased"][1:]:
                found = study["figures"][case]
                supply_cells = [percent(share(built["changes"][corner], found["changes"][corner]))
                                for corner in SUPPLY_CORNERS]
                temperature_cells = [percent(share(built["temperature"][supply]["judged_ratio"] - ABSOLUTE_RATIO,
                                                   found["temperature"][supply]["judged_ratio"] - ABSOLUTE_RATIO))
                                     for supply in SUPPLIES]
                lines.append(f"| {case} | " + " | ".join(supply_cells + temperature_cells) + " |")
    return "\n".join(lines) + "\n"


# Command line

def points_of(name, text, nets, case, found):
    """Every point of one case: the supply corners at both ends and tt at three temperatures and supplies."""
    points = []
    for corner in SUPPLY_CORNERS:
        supplies = SUPPLIES if corner == TEMPERATURE_RUNS[27] else [SUPPLY_LOW, SUPPLY_HIGH]
        points += [Point(name, case, corner, dict(found[corner], name=corner), supply, text, nets)
                   for supply in supplies]
    for temp, run in TEMPERATURE_RUNS.items():
        if run in SUPPLY_CORNERS:
            continue
        points += [Point(name, case, run, dict(found["tt"], name=run, temp=temp), supply, text, nets)
                   for supply in SUPPLIES]
    return points


def parse_netlists(values):
    named = {}
    for value in values:
        name, separator, path = value.partition("=")
        if not separator or not re.fullmatch(r"[A-Za-z0-9_-]+", name) or not path:
            raise SplitError(f"--netlist {value}: expected NAME=PATH with a name of letters, digits, _ and -")
        if name in named:
            raise SplitError(f"--netlist {name} is given twice")
        named[name] = Path(path)
    return named


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.study.ptat_split",
                                     description="Replace each suspect copy of the PTAT source by an ideal one and measure what is left.")
    parser.add_argument("--netlist", action="append", required=True, metavar="NAME=PATH",
                        help="a ptat netlist to split, named for the report (repeat for more)")
    parser.add_argument("--out", default="build/study/ptat_split", help="run folder")
    parser.add_argument("--report", default="doc/ptat_split.md", help="Markdown report to write")
    parser.add_argument("--commit", required=True, help="commit named on the report's Run line")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    command = "python -m kritanh.study.ptat_split " + " ".join(argv if argv is not None else sys.argv[1:])

    try:
        # read the corners and recognise every netlist
        found = corners()
        missing = [name for name in SUPPLY_CORNERS if name not in found]
        if missing:
            raise SplitError(f"the configuration has no corner {', '.join(missing)}")
        if found["tt"]["temp"] != 27:
            raise SplitError(f"tt runs at {found['tt']['temp']} C, the temperature figures need it at 27 C")
        studies = []
        points = []
        for name, path in parse_netlists(args.netlist).items():
            if not path.is_file():
                raise SplitError(f"{path}: file not found")
            netlist = Netlist(path.read_text(), str(path))
            design, roles = recognise(netlist)
            say(f"{name}: {design} ({', '.join(f'{role} {units(devices)}' for role, devices in roles.items())})")
            studies.append({"name": name, "path": str(path), "design": design, "roles": roles, "starts": []})
            for case, _, edits in CASES[design]:
                text = split_netlist(netlist, roles, edits)
                points += points_of(name, text, probe_nets(text), case, found)

        # clear the run folders
        out = Path(args.out)
        for folder in {out / point.netlist / point.case / point.run for point in points}:
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)

        # run the as-built points, then the ideal copies that may start from them
        results = {}
        failures = []

        def work(point):
            say(f"{point.netlist} {point.case} {point.run} {point.supply:.2f} V")
            as_built = None if point.case == "as_built" else results.get((point.netlist, "as_built", point.run, point.supply))
            return run_point(point, out / point.netlist / point.case / point.run, as_built)

        for phase in (True, False):
            batch = [point for point in points if (point.case == "as_built") == phase]
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                jobs = [(point, pool.submit(work, point)) for point in batch]
                for point, job in jobs:
                    try:
                        result = job.result()
                    except SplitError as error:
                        say(f"failed: {error}")
                        failures.append(str(error))
                        continue
                    results[(point.netlist, point.case, point.run, point.supply)] = result
                    if result["start"] != "ramp":
                        say(f"{point}: started from the as-built operating point ({result['reason']})")
            if failures:
                raise SplitError("; ".join(failures))

        # sum up every netlist
        for study in studies:
            cases = [case for case, _, _ in CASES[study["design"]]]
            mine = {(case, run, supply): result for (name, case, run, supply), result in results.items()
                    if name == study["name"]}
            study["figures"] = figures(mine, cases)
            study["starts"] = [(case, run, supply, short_reason(result["reason"]))
                               for (case, run, supply), result in mine.items() if result["start"] != "ramp"]
            for case in cases:
                judged = study["figures"][case]
                say(f"{study['name']} {case}: supply {mark(judged['supply']['passes'])} "
                    f"(worst {judged['supply']['worst']}), temperature {mark(judged['judged']['passes'])} "
                    f"(worst {judged['judged']['worst']:.2f} V)")
    except SplitError as error:
        print(f"ptat_split: error: {error}", file=sys.stderr)
        return 2

    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(report(studies, command, args.commit))
    say(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
