# Tail headroom with the resistor's temperature coefficient

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .corners import corners, header

TC2 = 2.7e-6
SUPPLY_LOW = 0.8
SUPPLY_HIGH = 1.98
SUPPLY_STEP = 0.02
SLOPE_LOW = 1.62
SLOPE_HIGH = 1.98
STEPS = 24
SETTLE = 0.005
BOLTZMANN_OVER_Q = 8.617333e-5
DEFAULT_NETLIST = "build/xschem/doublet.spice"
RESISTOR = re.compile(r"^(XR\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_xhigh_po_0p69\s+L=(\S+)", re.I)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
ECHOED = re.compile(r"^(\w+) =(.*)$")
ERROR_LINE = re.compile(r"(error|fatal)\s*:|simulation\(s\) aborted|timestep too small", re.I)
BRACKETED = re.compile(r"^(\w+)\[(\d+)\]$")
NEEDED = ["kit_ohm", "nominal_kit", "nominal_tc", "itune", "tail", "steps", "reference",
          "vds", "vdsat", "ptat_vsd", "gm_nominal", "gm_double"]
M5_VDSAT = "@m.{n}xm5_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
TAIL = "@m.x1.x1.xmma.msky130_fd_pr__nfet_01v8"
PROBE_POINTS = ["nominal", "double"]


@dataclass(frozen=True)
class Design:
    name: str
    nets: str
    loop: tuple
    drains: tuple
    output: bool

    def heading(self, key):
        return dict((name, heading) for name, heading, _ in self.loop)[key]

    def expression(self, key):
        return dict((name, expression) for name, _, expression in self.loop)[key]


# Loop voltages as key, heading and expression, where {n} is the ptat instance path and {vdd} the supply
SELF_BIASED = Design(
    name="self-biased", nets="ng",
    loop=(("veb", "VEB of Q1", "v({n}e1)"),
          ("vsg_m3", "VSG of M3", "{vdd} - v({n}pg)"),
          ("vds_m2", "VDS of M2", "v({n}pg) - v({n}r)"),
          ("vgs_m1", "VGS of M1", "v({n}ng) - v({n}e1)"),
          ("vsd_m4", "VSD of M4", "{vdd} - v({n}ng)")),
    drains=("vsd_m4", "vds_m2"), output=False)

AMPLIFIER_HELD = Design(
    name="amplifier-held", nets="od and ot",
    loop=(("veb", "VEB of Q1", "v({n}e1)"),
          ("vsg_m3", "VSG of M3 and M4", "{vdd} - v({n}pg)"),
          ("vsd_m3", "VSD of M3", "{vdd} - v({n}r)"),
          ("vsd_m4", "VSD of M4", "{vdd} - v({n}e1)"),
          ("vds_m9", "VDS of the tail M9", "v({n}ot)"),
          ("vds_m2", "VDS of M2", "v({n}pg) - v({n}ot)"),
          ("vsd_m5", "VSD of M5", "{vdd} - v({out})"),
          ("vdsat_m5", "vdsat of M5", M5_VDSAT)),
    drains=("vsd_m3", "vsd_m4"), output=True)


# The doublet with its outputs held, its inputs at the common mode and itune open
BENCH = """Vdd vdd 0 {vdd}
Vcm cm 0 1.2
Vid vid 0 0
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
x1 vdd 0 inp inn outp outn itune doublet
Vop outp 0 1.2
Von outn 0 1.2
Itune vdd itune dc 0"""


class HeadroomError(Exception):
    pass


def ptat_nets(netlist):
    """Nets of the ptat subcircuit, its ports included."""
    lines = []
    for line in netlist.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    nets = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == "ptat":
            nets = {field.lower() for field in fields[2:] if "=" not in field}
        elif nets is not None and keyword == ".ends":
            return nets
        elif nets is not None and not keyword.startswith("."):
            nodes = [field for field in fields[1:] if "=" not in field]
            if keyword[0] in "xmqd":
                nodes = nodes[:-1]
            else:
                nodes = nodes[:2]
            nets.update(node.lower() for node in nodes)
    if nets is None:
        raise HeadroomError("the netlist has no subcircuit ptat")
    raise HeadroomError("the subcircuit ptat has no .ends")


def design_of(netlist):
    """Tell the self-biased loop (net ng) from the amplifier-held one (nets od and ot)."""
    nets = ptat_nets(netlist)
    held = {"od", "ot"} <= nets
    if "ng" in nets and held:
        raise HeadroomError("the ptat subcircuit has ng as well as od and ot, so its loop is not recognised")
    if "ng" in nets:
        return SELF_BIASED
    if held:
        return AMPLIFIER_HELD
    missing = " and ".join(sorted({"od", "ot"} - nets))
    raise HeadroomError(f"the ptat subcircuit has no net ng (self-biased loop) and no {missing} (amplifier-held loop)")


def plain_names(netlist):
    """Rename bus instances such as XM5[1] to XM5_1.

    ngspice reads the bracket of an @device[parameter] reference as the start of the
    parameter, so a bracketed instance cannot be probed. Only the names change.
    """
    lines = []
    taken = {}
    scope = ""
    for line in netlist.splitlines():
        fields = line.split(maxsplit=1)
        if fields and fields[0].lower() in (".subckt", ".ends"):
            scope = line.lower() if fields[0].lower() == ".subckt" else ""
        elif fields:
            taken.setdefault(scope, set()).add(fields[0].lower())
    scope = ""
    for line in netlist.splitlines():
        fields = line.split(maxsplit=1)
        if fields and fields[0].lower() in (".subckt", ".ends"):
            scope = line.lower() if fields[0].lower() == ".subckt" else ""
        match = BRACKETED.match(fields[0]) if fields else None
        if match:
            name = f"{match.group(1)}_{match.group(2)}"
            if name.lower() in taken.get(scope, set()):
                raise HeadroomError(f"{fields[0]} cannot become {name}, which the netlist already holds")
            line = name + (" " + fields[1] if len(fields) > 1 else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def plain_resistors(netlist):
    """Swap every res_xhigh_po_0p69 for a plain resistor with the card's tc1 and tc2."""
    lines = []
    lengths = set()
    for line in netlist.splitlines():
        match = RESISTOR.match(line)
        if match:
            name, top, bottom, _, length = match.groups()
            lengths.add(length)
            lines.append(f"R{name[1:]} {top} {bottom} rtc r={{kit_ohm}} "
                         f"tc1={{-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}} tc2={TC2}")
        else:
            lines.append(line)
    if not lengths:
        raise HeadroomError("the netlist has no res_xhigh_po_0p69 to replace")
    if len(lengths) > 1:
        raise HeadroomError(f"resistor lengths differ ({', '.join(sorted(lengths))}), one plain value cannot stand for them")
    return "\n".join(lines) + "\n", lengths.pop()


def headroom_keys(design, point):
    keys = ["reference", "vsg_m3", *design.drains, "m5_vdsat", "tail_vds", "tail_vdsat"]
    return [f"{point}_{key}" for key in keys]


def probe(design, point, vdd):
    """Echo lines for the headroom table at one point of the tc run."""
    expressions = [("reference", "v(itune)")]
    expressions += [(key, design.expression(key)) for key in ("vsg_m3", *design.drains)]
    expressions += [("m5_vdsat", M5_VDSAT), ("tail_vds", f"{TAIL}[vds]"), ("tail_vdsat", f"{TAIL}[vdsat]")]
    lines = []
    for key, expression in expressions:
        lines.append(f"let {key} = {expression.format(n='x1.x2.', vdd=vdd, out='itune')}")
        lines.append(f"echo {point}_{key} = $&{key}")
    return "\n".join(lines)


def kit_deck(corner, netlist, length):
    # the kit resistor alone gives the 25 C value that the plain one starts from
    return f"""* tail headroom at {corner['name']} with the kit's resistor
{header(corner)}
.param vdd={corner['vdd']}
{netlist}
{BENCH}
Vr rk 0 0.1
xrk rk 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}
.option klu
.control
set num_threads=1

* kit value of one segment, and the nominal tail without the coefficient
op
let kit = -0.1 / i(Vr)
set kit = "$&kit"
echo kit_ohm = $kit
let tail = -(i(Vop) + i(Von)) / 2
echo nominal_kit = $&tail
destroy all
.endc
"""


def tc_deck(corner, plain, kit_ohm, design):
    return f"""* tail headroom at {corner['name']} with the card's resistor temperature coefficient
{header(corner)}
.param vdd={corner['vdd']}
.model rtc r tnom=25
.param kit_ohm={kit_ohm}
{plain}
{BENCH}
.option klu
.control
set num_threads=1

* headroom at the nominal tail
op
{probe(design, "nominal", corner['vdd'])}
destroy all

* nominal tail with the coefficient, and Gm there
dc Vid -1m 1m 1m
let iout = -(i(Vop) - i(Von))
let gm = (iout[2] - iout[0]) / 2m
let tail = -(i(Vop)[1] + i(Von)[1]) / 2
set nominal = "$&tail"
echo nominal_tc = $nominal
echo gm_nominal = $&gm
destroy all

* bisect itune for twice the nominal tail
let target = 2 * $nominal
set target = "$&target"
set below = 0
let top = 4 * $nominal
set above = "$&top"
set steps = 0
repeat {STEPS}
let itune = ($below + $above) / 2
set itune = "$&itune"
alter Itune dc = $itune
op
let tail = -(i(Vop) + i(Von)) / 2
let count = $steps + 1
set steps = "$&count"
let error = abs(tail / $target - 1)
if error < {SETTLE}
break
end
if tail < $target
set below = "$itune"
else
set above = "$itune"
end
destroy all
end
echo itune = $itune
echo steps = $steps
echo tail = $&tail
echo reference = $&v(itune)
echo vds = $&{TAIL}[vds]
echo vdsat = $&{TAIL}[vdsat]
let vsd = {corner['vdd']} - v(itune)
echo ptat_vsd = $&vsd
{probe(design, "double", corner['vdd'])}
destroy all
dc Vid -1m 1m 1m
let iout = -(i(Vop) - i(Von))
let gm = (iout[2] - iout[0]) / 2m
echo gm_double = $&gm
.endc
.end
"""


def supply_deck(corner, netlist, design):
    loop = []
    for key, _, expression in design.loop:
        loop.append(f"let {key} = {expression.format(n='x1.', vdd=corner['vdd'], out='out')}")
        loop.append(f"echo {key} = $&{key}")
    loop = "\n".join(loop)
    return f"""* PTAT output against supply at {corner['name']}
{header(corner)}
.param vdd={corner['vdd']}
{netlist}
Vdd vdd 0 {{vdd}}
x1 vdd 0 out ptat
Vout out ref 0
xref ref ref 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop voltages at the corner's supply
op
{loop}
destroy all

dc Vdd {SUPPLY_LOW} {SUPPLY_HIGH} {SUPPLY_STEP}
let iout = i(Vout)
wrdata supply.txt iout
.endc
.end
"""


def read_supply(path):
    """Read a wrdata file of supply and output current."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise HeadroomError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0] != ["v-sweep", "iout"]:
        raise HeadroomError(f"{path}: header must be 'v-sweep iout'")
    points = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            supply, current = (float(field) for field in fields)
        except ValueError:
            raise HeadroomError(f"{path}: line {number} is not two numbers") from None
        points.append((supply, current))
    if len(points) < 3:
        raise HeadroomError(f"{path}: too few points")
    return points


def supply_figures(points, nominal_supply):
    """Output at the corner's supply, its slope from 1.62 to 1.98 V, and where the loop gives out.

    The loop gives out at the highest supply under 1.62 V at which the output
    has fallen to half its value at 1.62 V.
    """
    def at(supply):
        for (v0, i0), (v1, i1) in zip(points, points[1:]):
            if v0 - 1e-9 <= supply <= v1 + 1e-9:
                return i0 + (i1 - i0) * (supply - v0) / (v1 - v0)
        raise HeadroomError(f"the sweep does not reach {supply} V")

    nominal = at(nominal_supply)
    lowest = at(SLOPE_LOW)
    if nominal <= 0 or lowest <= 0:
        raise HeadroomError(f"no output current at {min(nominal_supply, SLOPE_LOW)} V")
    collapse = None
    for supply, current in reversed(points):
        if supply <= SLOPE_LOW + 1e-9 and current < lowest / 2:
            collapse = supply
            break
    if collapse is None:
        raise HeadroomError("the sweep does not start low enough for the loop to give out")
    slope = (at(SLOPE_HIGH) - lowest) / (SLOPE_HIGH - SLOPE_LOW) / nominal * 100
    return {"current": nominal, "collapse": collapse, "slope_pct_per_v": slope}


def parse(log, names=()):
    """Read the echoed figures; a figure of names that is not a number fails."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
            continue
        echoed = ECHOED.match(line.strip())
        if echoed and echoed.group(1) in names:
            raise HeadroomError(f"{echoed.group(1)} is not a number: '{echoed.group(2).strip()}'")
    return values


def run(folder, text, names=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise HeadroomError("ngspice is not on PATH") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise HeadroomError(f"ngspice exited {result.returncode} (see {folder / 'run.log'})")
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise HeadroomError(f"{folder / 'run.log'}: {errors[0]}")
    try:
        return parse(result.stdout, names)
    except HeadroomError as error:
        raise HeadroomError(f"{folder / 'run.log'}: {error}") from None


def judge(values):
    """Check that the run reached twice its nominal tail, and sum up its figures."""
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise HeadroomError(f"the run printed no {', '.join(missing)}")
    if values["nominal_tc"] <= 0 or values["nominal_kit"] <= 0:
        raise HeadroomError(f"nominal tail is not positive ({values['nominal_kit']:g}, {values['nominal_tc']:g} A)")
    reached = values["tail"] / values["nominal_tc"]
    if abs(reached / 2 - 1) > 2 * SETTLE:
        raise HeadroomError(f"the tail reached only {reached:.3f} times nominal in {values['steps']:g} steps")
    per_tail_nominal = values["gm_nominal"] / values["nominal_tc"]
    per_tail_double = values["gm_double"] / values["tail"]
    return {
        "factor": values["nominal_tc"] / values["nominal_kit"],
        "reached": reached,
        "departure_pct": 100 * (per_tail_double / per_tail_nominal - 1),
        "saturated": values["vds"] >= values["vdsat"],
    }


def four_ut(temp):
    return 4 * BOLTZMANN_OVER_Q * (temp + 273.15)


def headroom_rows(values, design, corner):
    """The nominal and twice-nominal rows of the headroom table for one corner."""
    missing = [key for point in PROBE_POINTS for key in headroom_keys(design, point) if key not in values]
    missing += [key for key in ("nominal_tc", "tail") if key not in values]
    if missing:
        raise HeadroomError(f"the run printed no {', '.join(missing)}")
    rows = []
    for point, tail in zip(PROBE_POINTS, (values["nominal_tc"], values["tail"])):
        figure = {key: values[f"{point}_{key}"] for key in ("reference", "vsg_m3", *design.drains,
                                                            "m5_vdsat", "tail_vds", "tail_vdsat")}
        figure.update(point=point, tail=tail, room=corner["vdd"] - figure["reference"], four_ut=four_ut(corner["temp"]))
        rows.append(figure)
    return rows


def report(rows, netlist, command, design):
    lines = [
        "<!-- Generated by python -m kritanh.study.headroom (make headroom); edit the generator, not this file -->",
        "",
        "# Tail headroom with the resistor's temperature coefficient",
        "",
        "ngspice simulates the kit's res_xhigh_po without the tc1 and tc2 of its model card, so the PTAT source",
        "gives less current at 125 C than the silicon would. This run replaces every res_xhigh_po_0p69 of the",
        f"PTAT source in `{netlist}` by a plain resistor of the kit's 25 C value that carries the card's",
        "tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6, then raises `itune` until the tail is twice that nominal.",
        "The res_high_po segments of the composite resistor stay as the kit gives them, because ngspice applies",
        "their body's coefficient.",
        f"The netlist's `ptat` is the {design.name} loop, recognised by its nets {design.nets}.",
        "",
        f"Run: {command}.",
        "",
        "| corner | segment (kohm) | nominal tail, kit resistor (uA) | nominal tail, with tc (uA) | ratio | tail at 2x (uA) | reference node (V) | PTAT output vsd (V) | tail vds (V) | tail vdsat (V) | Gm/I departure at 2x (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, values, summary in rows:
        lines.append(
            f"| {name} | {values['kit_ohm'] / 1e3:.3f} | {values['nominal_kit'] * 1e6:.2f} | "
            f"{values['nominal_tc'] * 1e6:.2f} | {summary['factor']:.3f} | {values['tail'] * 1e6:.2f} | "
            f"{values['reference']:.3f} | {values['ptat_vsd']:.3f} | {values['vds']:.3f} | "
            f"{values['vdsat']:.3f} | {summary['departure_pct']:+.2f} |"
        )
    return lines


def headroom_report(table, design):
    drains = " | ".join(f"{design.heading(key)} (V)" for key in design.drains)
    lines = [
        "",
        "## Headroom at the nominal and twice the nominal tail",
        "",
        "The same tc runs read the doublet's own PTAT source (`x1.x2`) at the nominal tail, with `itune` open, "
        "and at twice it. The output copy M5 drives the reference node, so its VSD is vdd less that node. "
        "The model's vdsat of one M5 unit is given beside 4 UT at the corner's temperature, because in weak "
        "inversion the device saturates near 4 UT rather than at that vdsat. The tail device is the doublet's MMA.",
        "",
        f"| corner | point | tail (uA) | reference node (V) | M5 VSD, vdd less reference (V) | M5 vdsat (V) | 4 UT (V) | "
        f"{design.heading('vsg_m3')} (V) | {drains} | tail vds (V) | tail vdsat (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, rows in table:
        for row in rows:
            drain_values = " | ".join(f"{row[key]:.3f}" for key in design.drains)
            lines.append(
                f"| {name} | {'nominal' if row['point'] == 'nominal' else '2x'} | {row['tail'] * 1e6:.2f} | "
                f"{row['reference']:.3f} | {row['room']:.3f} | {row['m5_vdsat']:.3f} | {row['four_ut']:.3f} | "
                f"{row['vsg_m3']:.3f} | {drain_values} | {row['tail_vds']:.3f} | {row['tail_vdsat']:.3f} |")
    return lines


def supply_report(rows, design):
    lines = [
        "",
        "## PTAT output against supply",
        "",
        "The same netlist's `ptat` alone drives a 6/8 um nfet diode like the tail reference, with vdd swept from "
        f"{SUPPLY_LOW} to {SUPPLY_HIGH} V in {SUPPLY_STEP * 1e3:g} mV steps. The loop gives out where its output "
        f"falls to half its value at {SLOPE_LOW} V.",
        "",
        f"| corner | supply (V) | output (uA) | gives out at (V) | margin under {SLOPE_LOW} V (mV) | slope from {SLOPE_LOW} to {SLOPE_HIGH} V (%/V) |",
        "|---|---|---|---|---|---|",
    ]
    for name, supply, temp, figures in rows:
        lines.append(f"| {name} | {supply:.2f} | {figures['current'] * 1e6:.2f} | {figures['collapse']:.2f} | "
                     f"{(SLOPE_LOW - figures['collapse']) * 1e3:.0f} | {figures['slope_pct_per_v']:.1f} |")
    headings = [f"{heading} (V)" for _, heading, _ in design.loop]
    if design.output:
        headings.append("4 UT (V)")
    lines += [
        "",
        "The loop's voltages at each corner's own supply, from an operating point before the sweep:",
        "",
        "| corner | " + " | ".join(headings) + " |",
        "|---|" + "---|" * len(headings),
    ]
    for name, supply, temp, figures in rows:
        cells = [f"{figures[key]:.3f}" for key, _, _ in design.loop]
        if design.output:
            cells.append(f"{four_ut(temp):.3f}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.study.headroom",
                                     description="Tail headroom at twice the nominal tail with a plain TC resistor.")
    parser.add_argument("--netlist", default=DEFAULT_NETLIST)
    parser.add_argument("--corners", nargs="+", default=["ss_hot", "ss_hot_low", "ss_cold"])
    parser.add_argument("--table-corners", nargs="+", default=["ss_hot_low", "ss_cold"])
    parser.add_argument("--supply-corners", nargs="+", default=["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_low"])
    parser.add_argument("--runs", default="build/runs/headroom")
    parser.add_argument("--out", default="doc/headroom.md")
    parser.add_argument("--commit", default="")
    args = parser.parse_args(argv)

    try:
        netlist = Path(args.netlist).read_text()
    except OSError as error:
        print(f"headroom: error: {args.netlist}: {error.strerror}", file=sys.stderr)
        return 2
    found = corners()
    rows = []
    table = []
    try:
        design = design_of(netlist)
        print(f"headroom: {args.netlist} holds the {design.name} loop", flush=True)
        outside = [name for name in args.table_corners if name not in args.corners]
        if outside:
            raise HeadroomError(f"table corner {', '.join(outside)} is not among the tc run's corners")
        named = plain_names(netlist)
        plain, length = plain_resistors(named)
        tc_names = NEEDED + [key for point in PROBE_POINTS for key in headroom_keys(design, point)]
        for name in args.corners:
            if name not in found:
                raise HeadroomError(f"unknown corner {name}")
            corner = dict(found[name], name=name)
            print(f"headroom: {name}, kit resistor", flush=True)
            values = run(Path(args.runs) / name / "kit", kit_deck(corner, netlist, length), ["kit_ohm", "nominal_kit"])
            for key in ("kit_ohm", "nominal_kit"):
                if key not in values:
                    raise HeadroomError(f"{name}: the kit run printed no {key}")
            print(f"headroom: {name}, plain resistor of {values['kit_ohm']:.1f} ohm with tc1 and tc2", flush=True)
            values.update(run(Path(args.runs) / name / "tc", tc_deck(corner, plain, values["kit_ohm"], design), tc_names))
            summary = judge(values)
            print(f"headroom: {name}: nominal {values['nominal_tc'] * 1e6:.2f} uA ({summary['factor']:.3f} times the kit's), "
                  f"2x reached, tail vds {values['vds']:.3f} V against vdsat {values['vdsat']:.3f} V, "
                  f"Gm/I {summary['departure_pct']:+.2f}%", flush=True)
            rows.append((name, values, summary))
            if name in args.table_corners:
                table.append((name, headroom_rows(values, design, corner)))
        supplies = []
        loop_names = [key for key, _, _ in design.loop]
        for name in args.supply_corners:
            if name not in found:
                raise HeadroomError(f"unknown corner {name}")
            corner = dict(found[name], name=name)
            print(f"headroom: {name}, PTAT output against supply", flush=True)
            folder = Path(args.runs) / name / "supply"
            voltages = run(folder, supply_deck(corner, named, design), loop_names)
            missing = [key for key in loop_names if key not in voltages]
            if missing:
                raise HeadroomError(f"{name}: the supply run printed no {', '.join(missing)}")
            figures = supply_figures(read_supply(folder / "supply.txt"), corner["vdd"])
            figures.update({key: voltages[key] for key in loop_names})
            print(f"headroom: {name}: {figures['current'] * 1e6:.2f} uA at {corner['vdd']} V, gives out at {figures['collapse']:.2f} V", flush=True)
            supplies.append((name, corner["vdd"], corner["temp"], figures))
    except HeadroomError as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1

    if args.netlist == DEFAULT_NETLIST:
        command = "`make headroom`"
    else:
        command = f"`python -m kritanh.study.headroom --netlist {args.netlist}`"
    if args.commit:
        command += f" at commit {args.commit}"
    text = report(rows, args.netlist, command, design) + headroom_report(table, design) + supply_report(supplies, design)
    Path(args.out).write_text("\n".join(text) + "\n")
    print(f"headroom: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
