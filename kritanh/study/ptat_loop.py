# Equilibria of the PTAT loop

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..analysis.runs import read_columns
from .corners import corners, header

TOPS = {"doublet": ("x1", "Vdp", "Vdn"), "refpair": ("x2", "Vrp", "Vrn")}
CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_low"]
SWEEP_STEP = 0.001
KICK = 0.02
KICK_TIME = 20e-6
SETTLE_TOLERANCE = 0.01
TAIL_TOLERANCE = 0.01
LOOP_FLOOR = 1e-11
LOOP_POINTS = [1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3]
SEGMENT_LIMIT = 5.0
RESISTOR = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_0p69\b", re.I)
METERS = {"XM3": ("source", "vdd", "Vm3"), "XM7": ("drain", "pg", "Vamp"), "XM2": ("drain", "pg", "Vamp"),
          "XMST": ("drain", "pg", "Vst")}
METER_LINES = ["Vm3 vdd vdd_Vm3 0", "Vamp pg_Vamp pg 0", "Vst pg pg_Vst 0"]
PROBED_NETS = ["r", "e1", "e8"]
METER_TOLERANCE = 1e-12
HAND_CORNER = "tt"
HAND_LIMIT = 0.05
HAND_FACTOR = 2.0
PNP_RATIO = 8
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# The loop current at the top of the sweep is the leakage of M3, about 1 nA at 125 C, and at the bottom
# the resistor chain holds it to tens of uA, so the table asks for this much of the span only.
LOOP_LOW = 1e-8
LOOP_HIGH = 1e-5


class LoopError(Exception):
    pass


# Data files

def read_table(path, names):
    """Columns of an ngspice wrdata file with wr_singlescale and wr_vecnames, by header name."""
    table = read_columns(path, names, LoopError, min_rows=2)
    return {name: table[:, column] for column, name in enumerate(names)}


# Equilibria on the forced gate node

def crossings(volts, current, tails, source="sweep"):
    """Zero crossings of the current the loop drives into the forced node, each with its tail and stability.

    current is the current that flows from the loop into the forcing source. An equilibrium is
    stable when that current falls as the node rises, because the node's own capacitance then
    pulls it back.
    """
    volts, current, tails = (np.asarray(values, dtype=float) for values in (volts, current, tails))
    if volts.ndim != 1 or volts.shape != current.shape or volts.shape != tails.shape:
        raise LoopError(f"{source}: the sweep columns differ in shape")
    if volts.size < 3:
        raise LoopError(f"{source}: {volts.size} points, at least 3 are needed")
    steps = np.diff(volts)
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise LoopError(f"{source}: the forced voltage is not monotonic")

    # walk the nonzero samples, taking a run of exact zeros as one crossing at its middle
    nonzero = np.flatnonzero(current != 0)
    if nonzero.size == 0:
        raise LoopError(f"{source}: the current is zero over the whole sweep, so the equilibria are undecided")
    found = []
    if nonzero[0] > 0:
        middle = nonzero[0] // 2
        found.append((volts[middle], tails[middle], middle, nonzero[0]))
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        same = np.sign(current[left]) == np.sign(current[right])
        if right == left + 1:
            if not same:
                fraction = current[left] / (current[left] - current[right])
                found.append((volts[left] + fraction * steps[left],
                              tails[left] + fraction * (tails[right] - tails[left]), left, right))
            continue
        if same:
            raise LoopError(
                f"{source}: the current touches zero from {volts[left + 1]:.6g} to {volts[right - 1]:.6g} V "
                "without crossing"
            )
        middle = (left + right) // 2
        found.append((volts[middle], tails[middle], left, right))
    if nonzero[-1] < volts.size - 1:
        middle = (nonzero[-1] + volts.size) // 2
        found.append((volts[middle], tails[middle], nonzero[-1], middle))

    result = []
    for volt, tail, left, right in found:
        slope = (current[right] - current[left]) / (volts[right] - volts[left])
        result.append({"volts": float(volt), "tail": float(tail), "stable": bool(slope < 0)})
    return result


# The amplifier across the loop current

def loop_axis(volts, loop, columns, source="sweep"):
    """The loop current in rising order, over the floor, with the other columns in the same order."""
    volts, loop = np.asarray(volts, dtype=float), np.asarray(loop, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if volts.ndim != 1 or loop.shape != volts.shape or any(column.shape != volts.shape for column in columns):
        raise LoopError(f"{source}: the sweep columns differ in shape")

    # leave out the points under the floor, where the currents are at the solver's resolution
    keep = loop >= LOOP_FLOOR
    if np.count_nonzero(keep) < 3:
        raise LoopError(f"{source}: under 3 points carry a loop current of {LOOP_FLOOR:g} A or more")
    volts, loop = volts[keep], loop[keep]
    columns = [column[keep] for column in columns]
    rising = np.diff(loop) * np.sign(volts[0] - volts[-1])
    if np.any(rising <= 0):
        index = int(np.argmax(rising <= 0))
        raise LoopError(
            f"{source}: the loop current does not rise steadily as the gate falls, at {volts[index + 1]:.6g} V"
        )
    order = np.argsort(loop)
    return loop[order], [column[order] for column in columns]


def amplifier_table(volts, loop, difference, amplifier, source="sweep"):
    """V(r) - V(e1) and the amplifier's output current at each of LOOP_POINTS, None where the sweep does not reach."""
    loop, (difference, amplifier) = loop_axis(volts, loop, [difference, amplifier], source)
    if loop[0] > LOOP_LOW or loop[-1] < LOOP_HIGH:
        raise LoopError(
            f"{source}: the loop current spans {loop[0]:.3g} to {loop[-1]:.3g} A, "
            f"short of {LOOP_LOW:g} to {LOOP_HIGH:g} A"
        )
    rows = []
    for point in LOOP_POINTS:
        if point < loop[0] or point > loop[-1]:
            rows.append({"current": point, "difference": None, "amplifier": None})
            continue
        rows.append({
            "current": point,
            "difference": float(np.interp(np.log(point), np.log(loop), difference)),
            "amplifier": float(np.interp(np.log(point), np.log(loop), amplifier)),
        })
    return rows


def hand_figures(volts, loop, resistor, amplifier, crossing, temperature, source="sweep"):
    """The crossing's loop current against UT ln 8 / R, and the amplifier's current on either side of it.

    resistor is the voltage across the resistor chain, V(r) - V(e8), so R is taken from the run at the
    crossing itself. Below the crossing the amplifier must pull the gate down (a negative current into
    it), and above it must push the gate up.
    """
    volts = np.asarray(volts, dtype=float)
    loop, (resistor, amplifier, swept) = loop_axis(volts, loop, [resistor, amplifier, volts], source)
    if not swept[-1] <= crossing <= swept[0]:
        raise LoopError(f"{source}: the crossing at {crossing:.6g} V lies outside the swept gate voltages")

    # take the current and the resistor's drop at the crossing
    ascending = np.argsort(swept)
    current = float(np.interp(crossing, swept[ascending], loop[ascending]))
    drop = float(np.interp(crossing, swept[ascending], resistor[ascending]))
    if not drop > 0:
        raise LoopError(f"{source}: the resistor chain carries {drop:.6g} V at the crossing, it must be positive")
    resistance = drop / current
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    expected = thermal * np.log(PNP_RATIO) / resistance
    deviation = current / expected - 1

    # read the amplifier a factor below and above the crossing
    below, above = current / HAND_FACTOR, current * HAND_FACTOR
    if below < loop[0] or above > loop[-1]:
        raise LoopError(
            f"{source}: the sweep spans {loop[0]:.3g} to {loop[-1]:.3g} A, short of {below:.3g} to {above:.3g} A"
        )
    below_current = float(np.interp(np.log(below), np.log(loop), amplifier))
    above_current = float(np.interp(np.log(above), np.log(loop), amplifier))
    return {
        "current": current, "resistance": float(resistance), "expected": float(expected),
        "deviation": float(deviation), "within": bool(abs(deviation) <= HAND_LIMIT),
        "below": below_current, "above": above_current, "signs": bool(below_current < 0 < above_current),
    }


def meter_balance(force, amplifier, startup, source="sweep"):
    """The largest departure of the forcing current from the amplifier's less the start-up device's.

    The gates on pg draw no current, so the two meters must account for all of it. A larger departure
    means a meter sits on the wrong terminal.
    """
    force, amplifier, startup = (np.asarray(values, dtype=float) for values in (force, amplifier, startup))
    if force.size == 0 or force.shape != amplifier.shape or force.shape != startup.shape:
        raise LoopError(f"{source}: the meter columns differ in shape or are empty")
    departure = np.abs(force - (amplifier - startup))
    worst = int(np.argmax(departure))
    if departure[worst] > METER_TOLERANCE:
        raise LoopError(
            f"{source}: the forcing current departs {departure[worst]:.3g} A from the amplifier's less the "
            f"start-up device's at row {worst + 1}, over {METER_TOLERANCE:g} A"
        )
    return float(departure[worst]), worst


def kick_settles(tails, target, tolerance=SETTLE_TOLERANCE, source="kick"):
    """The final tail after a kick, and whether it came back within the tolerance of the equilibrium."""
    tails = np.asarray(tails, dtype=float)
    if tails.size < 2 or not np.all(np.isfinite(tails)):
        raise LoopError(f"{source}: the kick record is short or not finite")
    if not target > 0:
        raise LoopError(f"{source}: the equilibrium tail is {target:.6g} A, it must be positive")
    final = float(tails[-1])
    return final, abs(final / target - 1) <= tolerance


def worst_segment(volts_by_net, segments):
    """The largest voltage across one resistor segment, with the pair of nets that carries it."""
    if not segments:
        raise LoopError("no resistor segment to measure")
    worst = None
    for top, bottom in segments:
        if top not in volts_by_net or bottom not in volts_by_net:
            raise LoopError(f"no voltage for the segment from {top} to {bottom}")
        across = abs(volts_by_net[top] - volts_by_net[bottom])
        if worst is None or across > worst[0]:
            worst = (across, top, bottom)
    return worst


# Decks

def split_run(path):
    """The part of a signoff run deck before its control block, and the part after it."""
    if not Path(path).is_file():
        raise LoopError(f"{path}: file not found")
    text = Path(path).read_text()
    if ".control" not in text or ".endc" not in text:
        raise LoopError(f"{path}: no control block")
    head, rest = text.split(".control", 1)
    return head, rest.split(".endc", 1)[1]


def ptat_segments(cells, top):
    """Inner nets of the PTAT resistor chain in the extracted top, as (top, bottom) pairs."""
    if not Path(cells).is_file():
        raise LoopError(f"{cells}: file not found")
    inside = False
    segments = []
    for line in Path(cells).read_text().splitlines():
        if line.lower().startswith(f".subckt {top} "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside:
            match = RESISTOR.match(line)
            if match and "vss" not in match.groups():
                segments.append(match.groups())
    if not segments:
        raise LoopError(f"{cells}: no resistor segment of the PTAT source in {top}")
    return segments


def supply(head, source="deck"):
    """The supply voltage that a signoff run deck sets."""
    match = re.search(r"^\.param vdd=([-+0-9.eE]+)\s*$", head, re.M)
    if not match:
        raise LoopError(f"{source}: no .param vdd line")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise LoopError(f"{source}: .param vdd={match.group(1)} is not a number") from error


def control(*lines):
    """A control block on one thread that writes wrdata files with one scale and named columns."""
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"])


def sweep_deck(head, rest, instance, plus, minus):
    # force the mirror gate and sweep it from the supply to ground
    body = control(f"dc Vforce {supply(head)} 0 -{SWEEP_STEP}", "let loop = i(Vforce)",
                   f"let tail = -(i({plus}) + i({minus}))", "wrdata sweep.txt loop tail")
    return f"{head}Vforce {instance}.x2_pg 0 1.3\n{body}\n{rest}"


def held_supply(head, source="deck"):
    """The deck's head with its supply ramp taken out, so that vdd holds its dc value from the start."""
    held, count = re.subn(r"^(Vdd\s+\S+\s+\S+\s+dc\s+\S+)\s+pwl\([^)]*\)\s*$", r"\1", head, flags=re.M | re.I)
    if count != 1:
        raise LoopError(f"{source}: no single 'Vdd ... dc ... pwl(...)' line to hold")
    return held


def kick_deck(head, rest, instance, plus, minus, start):
    # Release the mirror gate from a kicked state with the supply held, and watch the tail.
    # Gear's method, because the trapezoidal rule rings at the 0.1 us step on a stiff node of the amplifier.
    body = control("option sparse", "option method=gear", f"tran 10n {KICK_TIME} 0 0.1u",
                   f"let tail = -(i({plus}) + i({minus}))", "wrdata kick.txt tail")
    return f"{held_supply(head)}.ic v({instance}.x2_pg)={start:.6f}\n{body}\n{rest}"


def previous_sweep_deck(head, rest, instance, plus, minus, nets):
    # the dc sweep of the testbench before this study, with its node shunt and sparse solver
    probes = " ".join(f"v({instance}.{net})" for net in nets)
    body = control("option rshunt=1e12", "option sparse", "dc Vid -0.3 0.3 0.002",
                   f"let tail = -(i({plus}) + i({minus}))", f"wrdata previous.txt tail {probes}")
    return f"{head}{body}\n{rest}"


def fresh_folder(folder, spiceinit):
    """An empty run folder holding signoff's .spiceinit."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder


def run_ngspice(folder, deck, name):
    (folder / name).write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LoopError(f"{folder / name}: ngspice exited {result.returncode}")


# One top in one run

def study_top(run, top, work, spiceinit):
    instance, plus, minus = TOPS[top]
    folder = fresh_folder(work / f"{run.name}_{top}", spiceinit)
    shutil.copy(run / "cells.spice", folder / "cells.spice")
    head, rest = split_run(run / "run.sp")
    source = f"{run.name} {top}"

    # sweep the forced gate
    run_ngspice(folder, sweep_deck(head, rest, instance, plus, minus), "sweep.sp")
    sweep = read_table(folder / "sweep.txt", ["v-sweep", "loop", "tail"])
    found = crossings(sweep["v-sweep"], sweep["loop"], sweep["tail"], source)

    # kick each equilibrium both ways
    for state in found:
        state["kicks"] = []
        for sign in (1, -1):
            run_ngspice(folder, kick_deck(head, rest, instance, plus, minus, state["volts"] + sign * KICK), "kick.sp")
            record = read_table(folder / "kick.txt", ["time", "tail"])
            state["kicks"].append(kick_settles(record["tail"], state["tail"], source=source))

    # repeat the previous dc sweep and measure any state it left the loop in
    segments = ptat_segments(folder / "cells.spice", top)
    nets = sorted({net for pair in segments for net in pair})
    run_ngspice(folder, previous_sweep_deck(head, rest, instance, plus, minus, nets), "previous.sp")
    names = ["v-sweep", "tail"] + [f"v({instance}.{net})" for net in nets]
    previous = read_table(folder / "previous.txt", names)
    zero = int(np.argmin(np.abs(previous["v-sweep"])))
    departure = np.abs(previous["tail"] / previous["tail"][zero] - 1)
    worst = int(np.argmax(departure))
    across = max(
        worst_segment({net: previous[f"v({instance}.{net})"][point] for net in nets}, segments)
        for point in range(previous["v-sweep"].size)
    )
    return {
        "run": run.name, "top": top, "states": found,
        "previous": {"departure": float(departure[worst]), "input": float(previous["v-sweep"][worst]),
                     "segment": across},
    }


# The loop alone, on the schematic

def device_nets(fields):
    """The nets of one X line of the netlist, up to its model name."""
    nets = []
    for field in fields[1:]:
        if field.lower().startswith("sky130_fd_pr__") or "=" in field:
            break
        nets.append(field)
    return nets


def metered_netlist(netlist):
    """The PTAT netlist with zero-volt meters in M3, in the amplifier's output and in the start-up device.

    Only the amplifier-held loop is supported. The self-biased loop that came before it, with M3 a diode
    on pg and no amplifier, is refused.
    """
    devices = {}
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            devices.setdefault(fields[0].split("[")[0].upper(), []).append((fields[0], device_nets(fields)))

    # refuse the self-biased loop
    if any(len(nets) >= 2 and nets[0] == nets[1] == "pg" for _, nets in devices.get("XM3", [])):
        raise LoopError("the PTAT netlist is the self-biased loop (XM3 is a diode on pg), "
                        "and this study supports only the amplifier-held loop")
    missing = sorted(set(METERS) - set(devices))
    if missing:
        raise LoopError(f"the PTAT netlist has no {', '.join(missing)}")

    # check the terminals that carry a meter and the nets that are probed
    for name, (terminal, net, _) in METERS.items():
        position = 0 if terminal == "drain" else 2
        for instance, nets in devices[name]:
            if len(nets) < 4 or nets[position] != net:
                found = nets[position] if len(nets) > position else "nothing"
                raise LoopError(f"the PTAT netlist has {instance} with {terminal} {found}, expected {net}")
    known = {net for group in devices.values() for _, nets in group for net in nets}
    absent = [net for net in PROBED_NETS if net not in known]
    if absent:
        raise LoopError(f"the PTAT netlist has no net {', '.join(absent)}")

    # place the meters before .ends
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        name = fields[0].split("[")[0].upper() if fields else ""
        if name in METERS:
            terminal, net, meter = METERS[name]
            fields[1 if terminal == "drain" else 3] = f"{net}_{meter}"
            line = " ".join(fields)
        if line.lower().startswith(".ends"):
            lines += METER_LINES
        lines.append(line)
    if METER_LINES[0] not in lines:
        raise LoopError("the PTAT netlist has no .ends, so no meter was placed")
    return "\n".join(lines) + "\n"


ALONE_NAMES = ["v-sweep", "loop", "amplifier", "startup", "force", "vr", "ve1", "ve8"]


def alone_deck(corner, netlist):
    probes = [f"let v{net} = v(x1.{net})" for net in PROBED_NETS]
    body = control(f"dc Vforce {corner['vdd']} 0 -{SWEEP_STEP}", "let loop = i(v.x1.vm3)",
                   "let amplifier = i(v.x1.vamp)", "let startup = i(v.x1.vst)", "let force = i(Vforce)",
                   *probes, "wrdata alone.txt " + " ".join(ALONE_NAMES[1:]))
    return f"""* PTAT loop alone at {corner['name']}
{header(corner)}
.param vdd={corner['vdd']}
{netlist}
Vdd vdd 0 {{vdd}}
x1 vdd 0 iout ptat
Vout iout 0 0.9
Vforce x1.pg 0 1.3
.option klu
{body}
.end
"""


def alone_results(corner, table, source):
    """Equilibria, amplifier table and, at the hand corner, the hand figures of one sweep of the loop alone."""
    volts, loop = table["v-sweep"], table["loop"]
    meter_balance(table["force"], table["amplifier"], table["startup"], source)
    with_startup = crossings(volts, table["force"], loop, source)

    # the amplifier's output alone gives the equilibria without the start-up device
    amplifier_only = crossings(volts, table["amplifier"], loop, source)
    rows = amplifier_table(volts, loop, table["vr"] - table["ve1"], table["amplifier"], source)
    hand = None
    if corner["name"] == HAND_CORNER and len(with_startup) == 1:
        hand = hand_figures(volts, loop, table["vr"] - table["ve8"], table["amplifier"],
                            with_startup[0]["volts"], corner["temp"], source)
    return {"corner": corner["name"], "with_startup": with_startup, "amplifier_only": amplifier_only,
            "rows": rows, "hand": hand}


def study_alone(corner, netlist, work, spiceinit):
    folder = fresh_folder(work / f"alone_{corner['name']}", spiceinit)
    run_ngspice(folder, alone_deck(corner, netlist), "alone.sp")
    table = read_table(folder / "alone.txt", ALONE_NAMES)
    return alone_results(corner, table, f"alone {corner['name']}")


# Report

def describe(states):
    if not states:
        return "none"
    return ", ".join(f"{state['tail'] * 1e6:.3g} uA at {state['volts']:.3f} V, "
                     f"{'stable' if state['stable'] else 'unstable'}" for state in states)


def hand_lines(alone):
    study = next((study for study in alone if study["corner"] == HAND_CORNER), None)
    if study is None or study["hand"] is None:
        return [f"The hand figures are undecided, because {HAND_CORNER} has not exactly one equilibrium with "
                "the start-up device."]
    hand = study["hand"]
    return [f"Two hand figures check the sweep at {HAND_CORNER}. The amplifier holds V(r) equal to V(e1), so the "
            f"resistor chain carries UT ln {PNP_RATIO} and the loop current is that over its resistance R, which "
            "is taken from the run at the crossing. The amplifier must pull `pg` down below the crossing and "
            f"push it up above, and it is read at 1/{HAND_FACTOR:g} and {HAND_FACTOR:g} times the crossing's "
            "current.", "",
            "| figure | run | hand | limit | holds |",
            "|---|---|---|---|---|",
            f"| loop current at the crossing | {hand['current'] * 1e6:.4g} uA | "
            f"{hand['expected'] * 1e6:.4g} uA (R = {hand['resistance'] / 1e3:.4g} kohm) | "
            f"{HAND_LIMIT * 100:g}% | {'yes' if hand['within'] else 'no'} ({hand['deviation'] * 100:+.2f}%) |",
            f"| amplifier current below the crossing | {hand['below']:.3g} A | negative | sign | "
            f"{'yes' if hand['below'] < 0 else 'no'} |",
            f"| amplifier current above the crossing | {hand['above']:.3g} A | positive | sign | "
            f"{'yes' if hand['above'] > 0 else 'no'} |"]


def report(alone, tops, command):
    lines = ["# PTAT loop equilibria", "",
             f"Generated by `{command}` (`kritanh/study/ptat_loop.py`). Do not edit it by hand.", "",
             "## The loop alone", "",
             "The mirror gate `pg` of the schematic `ptat` is forced from the supply to ground in "
             f"{SWEEP_STEP * 1e3:g} mV steps. Zero-volt meters sit in the sources of M3 (the loop current), in the "
             "drains of M7 and M2 (the amplifier's output into `pg`) and in the drain of MST. An equilibrium lies "
             "where the current into `pg` crosses zero, and it holds where that current falls as `pg` rises. "
             "The amplifier alone leaves MST out, and its equilibria are those the loop has without the start-up "
             "device. The current given for each is the loop current.", "",
             "| corner | equilibria with the start-up device | amplifier alone |",
             "|---|---|---|"]
    for study in alone:
        lines.append(f"| {study['corner']} | {describe(study['with_startup'])} | "
                     f"{describe(study['amplifier_only'])} |")
    lines += ["", "V(r) - V(e1) and the amplifier's output current into `pg`, against the loop current. A negative "
              "current pulls `pg` down and raises the loop current.", "",
              "| corner | " + " | ".join(f"{point:.0e} A" for point in LOOP_POINTS) + " |",
              "|---|" + "---|" * len(LOOP_POINTS)]
    for study in alone:
        cells = ["not reached" if row["difference"] is None
                 else f"{row['difference'] * 1e3:.3g} mV / {row['amplifier']:.3g} A"
                 for row in study["rows"]]
        lines.append(f"| {study['corner']} | " + " | ".join(cells) + " |")
    lines += [""] + hand_lines(alone)
    lines += ["", "## Inside the tops", "",
              "The same gate is forced inside each extracted top of the dc testbench's run folders, and the tail "
              "current given is the sum of the top's two output currents, 20 uA at tt. Each "
              f"equilibrium is then released from {KICK * 1e3:.0f} mV above and below, and it holds when the tail "
              f"comes back within {SETTLE_TOLERANCE * 100:g}% after {KICK_TIME * 1e6:g} us. The last columns repeat "
              "the dc sweep of the testbench before this study (1 Tohm node shunt, sparse solver) and give its "
              "largest tail departure from the zero-input tail, the input where it lies, and the largest voltage "
              "across one res_xhigh_po segment anywhere in that sweep.", "",
              "| run | top | equilibria | kicks settle | previous sweep: tail departure | at input | largest segment voltage in it |",
              "|---|---|---|---|---|---|---|"]
    for study in tops:
        kicks = all(settled for state in study["states"] for _, settled in state["kicks"])
        previous = study["previous"]
        lines.append(
            f"| {study['run']} | {study['top']} | {describe(study['states'])} | {'yes' if kicks else 'no'} | "
            f"{previous['departure'] * 100:.3g}% | {previous['input'] * 1e3:.0f} mV | {previous['segment'][0]:.3g} V |"
        )
    return "\n".join(lines) + "\n"


def judge(alone, tops):
    """Every corner alone and every top must hold exactly one equilibrium, and the hand figures must hold."""
    problems = []
    for study in alone:
        if [state["stable"] for state in study["with_startup"]] != [True]:
            problems.append(f"alone {study['corner']}: {describe(study['with_startup'])}")
        if study["corner"] != HAND_CORNER:
            continue
        hand = study["hand"]
        if hand is None:
            problems.append(f"alone {study['corner']}: hand figures undecided")
            continue
        if not hand["within"]:
            problems.append(
                f"alone {study['corner']}: the loop current {hand['current'] * 1e6:.4g} uA departs "
                f"{hand['deviation'] * 100:+.2f}% from UT ln {PNP_RATIO} / R = {hand['expected'] * 1e6:.4g} uA, "
                f"over {HAND_LIMIT * 100:g}%"
            )
        if not hand["signs"]:
            problems.append(
                f"alone {study['corner']}: the amplifier drives {hand['below']:.3g} A below the crossing and "
                f"{hand['above']:.3g} A above it, expected negative and positive"
            )
    if not any(study["corner"] == HAND_CORNER for study in alone):
        problems.append(f"no run of the loop alone at {HAND_CORNER}, so the hand figures are undecided")
    for study in tops:
        states = study["states"]
        if len(states) != 1 or not states[0]["stable"] or not all(settled for _, settled in states[0]["kicks"]):
            problems.append(f"{study['run']} {study['top']}: {describe(states)}")
    return problems


def order_key(run):
    name = run.name
    if name in CORNER_ORDER:
        return (0, CORNER_ORDER.index(name))
    match = re.fullmatch(r"tt_sample_(\d+)", name)
    return (1, int(match.group(1))) if match else (2, name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.study.ptat_loop",
                                     description="Find the equilibria of the PTAT loop and whether each holds.")
    parser.add_argument("--runs", required=True, help="signoff sim output folder of the dc testbench")
    parser.add_argument("--netlist", default="build/xschem/ptat.spice", help="schematic netlist of ptat")
    parser.add_argument("--out", default="build/study/ptat_loop", help="work folder")
    parser.add_argument("--report", help="Markdown report to write")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        runs_root = Path(args.runs)
        spiceinit = runs_root / "spice" / ".spiceinit"
        if not spiceinit.is_file():
            raise LoopError(f"{spiceinit}: file not found")
        runs = sorted((path for path in (runs_root / "spec" / "dc").glob("*") if (path / "run.sp").is_file()),
                      key=order_key)
        if not runs:
            raise LoopError(f"{runs_root}: no run folder of the dc testbench")
        netlist_path = Path(args.netlist)
        if not netlist_path.is_file():
            raise LoopError(f"{netlist_path}: file not found")
        netlist = metered_netlist(netlist_path.read_text())
        work = Path(args.out)
        work.mkdir(parents=True, exist_ok=True)
        found_corners = corners()
        missing = [name for name in CORNER_ORDER if name not in found_corners]
        if missing:
            raise LoopError(f"the configuration has no corner {', '.join(missing)}")

        # run every corner alone and every top of every run
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            alone_jobs = [pool.submit(study_alone, found_corners[name], netlist, work, spiceinit) for name in CORNER_ORDER]
            top_jobs = [pool.submit(study_top, run, top, work, spiceinit) for run in runs for top in TOPS]
            alone = []
            for job in alone_jobs:
                alone.append(job.result())
                print(f"ptat_loop: alone {alone[-1]['corner']}: {describe(alone[-1]['with_startup'])}; "
                      f"amplifier alone {describe(alone[-1]['amplifier_only'])}")
            tops = []
            for job in top_jobs:
                tops.append(job.result())
                study = tops[-1]
                print(f"ptat_loop: {study['run']} {study['top']}: {describe(study['states'])}; "
                      f"previous sweep departed {study['previous']['departure'] * 100:.3g}%")
    except LoopError as error:
        print(f"ptat_loop: error: {error}", file=sys.stderr)
        return 2

    # judge the runs
    problems = judge(alone, tops)

    if args.report:
        command = "python -m kritanh.study.ptat_loop " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(args.report).write_text(report(alone, tops, command))
        print(f"ptat_loop: wrote {args.report}")
    if problems:
        print("ptat_loop: failed: " + "; ".join(problems), file=sys.stderr)
        return 1
    print(f"ptat_loop: one held equilibrium in {len(alone)} corners alone and {len(tops)} tops, "
          f"hand figures hold at {HAND_CORNER}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
