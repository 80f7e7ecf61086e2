# Tail headroom with the resistor's temperature coefficient

import argparse
import re
import subprocess
import sys
from pathlib import Path

from .tail_sweep import corners, header

TC2 = 2.7e-6
SUPPLY_LOW = 0.8
SUPPLY_HIGH = 1.98
SUPPLY_STEP = 0.02
SLOPE_LOW = 1.62
SLOPE_HIGH = 1.98
STEPS = 24
SETTLE = 0.005
RESISTOR = re.compile(r"^(XR\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_xhigh_po_0p69\s+L=(\S+)", re.I)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
LOOP_VOLTAGES = ["veb", "vsg_m3", "vds_m2", "vgs_m1", "vsd_m4"]
NEEDED = ["kit_ohm", "nominal_kit", "nominal_tc", "itune", "tail", "steps", "reference",
          "vds", "vdsat", "ptat_vsd", "gm_nominal", "gm_double"]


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


def tc_deck(corner, plain, kit_ohm):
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
echo vds = $&@m.x1.x1.xmma.msky130_fd_pr__nfet_01v8[vds]
echo vdsat = $&@m.x1.x1.xmma.msky130_fd_pr__nfet_01v8[vdsat]
let vsd = {corner['vdd']} - v(itune)
echo ptat_vsd = $&vsd
destroy all
dc Vid -1m 1m 1m
let iout = -(i(Vop) - i(Von))
let gm = (iout[2] - iout[0]) / 2m
echo gm_double = $&gm
.endc
.end
"""


def supply_deck(corner, netlist):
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
echo veb = $&v(x1.e1)
let vsg = {corner['vdd']} - v(x1.pg)
echo vsg_m3 = $&vsg
let vds = v(x1.pg) - v(x1.r)
echo vds_m2 = $&vds
let vgs = v(x1.ng) - v(x1.e1)
echo vgs_m1 = $&vgs
let vsd = {corner['vdd']} - v(x1.ng)
echo vsd_m4 = $&vsd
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


def parse(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise HeadroomError("ngspice is not on PATH") from error
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise HeadroomError(f"ngspice exited {result.returncode} (see {folder / 'run.log'})")
    return parse(result.stdout)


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


def report(rows, netlist, command):
    lines = [
        "<!-- Generated by python -m kritanh.analysis.headroom (make headroom); edit the generator, not this file -->",
        "",
        "# Tail headroom with the resistor's temperature coefficient",
        "",
        "ngspice simulates the kit's res_xhigh_po without the tc1 and tc2 of its model card, so the PTAT source",
        "gives less current at 125 C than the silicon would. This run replaces every res_xhigh_po_0p69 of the",
        f"PTAT source in `{netlist}` by a plain resistor of the kit's 25 C value that carries the card's",
        "tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6, then raises `itune` until the tail is twice that nominal.",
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


def supply_report(rows):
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
    for name, supply, figures in rows:
        lines.append(f"| {name} | {supply:.2f} | {figures['current'] * 1e6:.2f} | {figures['collapse']:.2f} | "
                     f"{(SLOPE_LOW - figures['collapse']) * 1e3:.0f} | {figures['slope_pct_per_v']:.1f} |")
    lines += [
        "",
        "The loop's voltages at each corner's own supply, from an operating point before the sweep:",
        "",
        "| corner | VEB of Q1 (V) | VSG of M3 (V) | VDS of M2 (V) | VGS of M1 (V) | VSD of M4 (V) |",
        "|---|---|---|---|---|---|",
    ]
    for name, supply, figures in rows:
        lines.append(f"| {name} | {figures['veb']:.3f} | {figures['vsg_m3']:.3f} | {figures['vds_m2']:.3f} | "
                     f"{figures['vgs_m1']:.3f} | {figures['vsd_m4']:.3f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.analysis.headroom",
                                     description="Tail headroom at twice the nominal tail with a plain TC resistor.")
    parser.add_argument("--netlist", default="build/xschem/doublet.spice")
    parser.add_argument("--corners", nargs="+", default=["ss_hot", "ss_hot_low"])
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
    try:
        plain, length = plain_resistors(netlist)
        for name in args.corners:
            if name not in found:
                raise HeadroomError(f"unknown corner {name}")
            corner = dict(found[name], name=name)
            print(f"headroom: {name}, kit resistor", flush=True)
            values = run(Path(args.runs) / name / "kit", kit_deck(corner, netlist, length))
            for key in ("kit_ohm", "nominal_kit"):
                if key not in values:
                    raise HeadroomError(f"{name}: the kit run printed no {key}")
            print(f"headroom: {name}, plain resistor of {values['kit_ohm']:.1f} ohm with tc1 and tc2", flush=True)
            values.update(run(Path(args.runs) / name / "tc", tc_deck(corner, plain, values["kit_ohm"])))
            summary = judge(values)
            print(f"headroom: {name}: nominal {values['nominal_tc'] * 1e6:.2f} uA ({summary['factor']:.3f} times the kit's), "
                  f"2x reached, tail vds {values['vds']:.3f} V against vdsat {values['vdsat']:.3f} V, "
                  f"Gm/I {summary['departure_pct']:+.2f}%", flush=True)
            rows.append((name, values, summary))
        supplies = []
        for name in args.supply_corners:
            if name not in found:
                raise HeadroomError(f"unknown corner {name}")
            corner = dict(found[name], name=name)
            print(f"headroom: {name}, PTAT output against supply", flush=True)
            folder = Path(args.runs) / name / "supply"
            voltages = run(folder, supply_deck(corner, netlist))
            missing = [name for name in LOOP_VOLTAGES if name not in voltages]
            if missing:
                raise HeadroomError(f"{name}: the supply run printed no {', '.join(missing)}")
            figures = supply_figures(read_supply(folder / "supply.txt"), corner["vdd"])
            figures.update({key: voltages[key] for key in LOOP_VOLTAGES})
            print(f"headroom: {name}: {figures['current'] * 1e6:.2f} uA at {corner['vdd']} V, gives out at {figures['collapse']:.2f} V", flush=True)
            supplies.append((name, corner["vdd"], figures))
    except HeadroomError as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1

    command = "`make headroom`" + (f" at commit {args.commit}" if args.commit else "")
    Path(args.out).write_text("\n".join(report(rows, args.netlist, command) + supply_report(supplies)) + "\n")
    print(f"headroom: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
