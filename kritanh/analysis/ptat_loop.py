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

from .runs import read_columns
from .tail_sweep import corners, header

TOPS = {"doublet": ("x1", "Vdp", "Vdn"), "refpair": ("x2", "Vrp", "Vrn")}
CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_low"]
SWEEP_STEP = 0.001
KICK = 0.02
KICK_TIME = 20e-6
SETTLE_TOLERANCE = 0.01
TAIL_TOLERANCE = 0.01
RATIO_LOW = 1e-9
RATIO_FLOOR = 1e-11
RATIO_HIGH = 1e-4
RATIO_POINTS = [1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3]
SEGMENT_LIMIT = 5.0
RESISTOR = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_0p69\b", re.I)
METERS = {"XM3": ("source", "Vm3"), "XM2": ("drain", "Vm2"), "XMST": ("drain", "Vst")}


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


# Return ratio of the loop alone

def return_ratio(volts, mirror, returned, source="sweep"):
    """Current ratio and incremental return ratio of the loop, against the mirror diode's current.

    mirror is the current of the pfet diode that the forced gate sets, and returned is the current
    that the loop sends back into it. The ratio of the two is 1 at an equilibrium, and the
    incremental return ratio d(returned)/d(mirror) must be below 1 there for the state to hold.
    """
    volts, mirror, returned = (np.asarray(values, dtype=float) for values in (volts, mirror, returned))
    if volts.shape != mirror.shape or volts.shape != returned.shape or volts.size < 3:
        raise LoopError(f"{source}: the sweep columns differ in shape or hold under 3 points")
    # leave out the points under the floor, where the currents are at the solver's resolution
    keep = mirror >= RATIO_FLOOR
    if np.count_nonzero(keep) < 3:
        raise LoopError(f"{source}: under 3 points carry a mirror current of {RATIO_FLOOR:g} A or more")
    volts, mirror, returned = volts[keep], mirror[keep], returned[keep]
    rising = np.diff(mirror) * np.sign(volts[0] - volts[-1])
    if np.any(rising <= 0):
        index = int(np.argmax(rising <= 0))
        raise LoopError(
            f"{source}: the mirror current does not rise steadily as the gate falls, at {volts[index + 1]:.6g} V"
        )
    order = np.argsort(mirror)
    mirror, returned = mirror[order], returned[order]
    if np.any(np.diff(mirror) <= 0):
        raise LoopError(f"{source}: the mirror current repeats a value, so the ratio is undecided")
    if mirror[0] > RATIO_LOW or mirror[-1] < RATIO_HIGH:
        raise LoopError(
            f"{source}: the mirror current spans {mirror[0]:.3g} to {mirror[-1]:.3g} A, "
            f"short of {RATIO_LOW:g} to {RATIO_HIGH:g} A"
        )
    incremental = np.gradient(returned, np.log(mirror)) / mirror
    rows = []
    for point in RATIO_POINTS:
        if point > mirror[-1]:
            rows.append({"current": point, "ratio": None, "return_ratio": None})
            continue
        rows.append({
            "current": point,
            "ratio": float(np.interp(np.log(point), np.log(mirror), returned / mirror)),
            "return_ratio": float(np.interp(np.log(point), np.log(mirror), incremental)),
        })
    return rows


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


def kick_deck(head, rest, instance, plus, minus, start):
    # release the mirror gate from a kicked state and watch the tail
    body = control("option sparse", f"tran 10n {KICK_TIME} 0 0.1u",
                   f"let tail = -(i({plus}) + i({minus}))", "wrdata kick.txt tail")
    return f"{head}.ic v({instance}.x2_pg)={start:.6f}\n{body}\n{rest}"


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

def metered_netlist(netlist):
    """The PTAT netlist with zero-volt meters in the mirror diode, the loop pair and the start-up device."""
    lines = []
    meters = set()
    for line in netlist.splitlines():
        fields = line.split()
        name = fields[0].split("[")[0].upper() if fields else ""
        if name in METERS:
            terminal, meter = METERS[name]
            if terminal == "source":
                fields[3] = f"{fields[3]}_{meter}"
            else:
                fields[1] = f"{fields[1]}_{meter}"
            meters.add(name)
            line = " ".join(fields)
        if line.lower().startswith(".ends"):
            lines += ["Vm3 vdd vdd_Vm3 0", "Vm2 pg pg_Vm2 0", "Vst pg pg_Vst 0"]
        lines.append(line)
    missing = sorted(set(METERS) - meters)
    if missing:
        raise LoopError(f"the PTAT netlist has no {', '.join(missing)}")
    if "Vm3 vdd vdd_Vm3 0" not in lines:
        raise LoopError("the PTAT netlist has no .ends, so no meter was placed")
    return "\n".join(lines) + "\n"


def study_alone(corner, netlist, work, spiceinit):
    folder = fresh_folder(work / f"alone_{corner['name']}", spiceinit)
    deck = f"""* PTAT loop alone at {corner['name']}
{header(corner)}
.param vdd={corner['vdd']}
{netlist}
Vdd vdd 0 {{vdd}}
x1 vdd 0 iout ptat
Vout iout 0 0.9
Vforce x1.pg 0 1.3
.option klu
{control(f"dc Vforce {corner['vdd']} 0 -{SWEEP_STEP}", "let mirror = i(v.x1.vm3)", "let loop = i(v.x1.vm2)",
         "let force = i(Vforce)", "wrdata alone.txt mirror loop force")}
.end
"""
    run_ngspice(folder, deck, "alone.sp")
    table = read_table(folder / "alone.txt", ["v-sweep", "mirror", "loop", "force"])
    source = f"alone {corner['name']}"
    with_startup = crossings(table["v-sweep"], table["force"], table["mirror"], source)

    # the loop pair alone gives the equilibria without the start-up device, zero among them
    loop_only = crossings(table["v-sweep"], table["mirror"] - table["loop"], table["mirror"], source)
    rows = return_ratio(table["v-sweep"], table["mirror"], table["loop"], source)
    return {"corner": corner["name"], "with_startup": with_startup, "loop_only": loop_only, "rows": rows}


# Report

def describe(states):
    if not states:
        return "none"
    return ", ".join(f"{state['tail'] * 1e6:.3g} uA at {state['volts']:.3f} V, "
                     f"{'stable' if state['stable'] else 'unstable'}" for state in states)


def report(alone, tops, command):
    lines = ["# PTAT loop equilibria", "",
             f"Generated by `{command}` (`kritanh/analysis/ptat_loop.py`). Do not edit it by hand.", "",
             "## The loop alone", "",
             "The mirror gate `pg` of the schematic `ptat` is forced from the supply to ground. The current that "
             "the loop pair sends back is compared with the mirror diode's. An equilibrium lies where they are "
             "equal, and it holds where the incremental return ratio is below 1.", "",
             "| corner | equilibria with the start-up device (mirror current) | loop pair alone |",
             "|---|---|---|"]
    for study in alone:
        lines.append(f"| {study['corner']} | {describe(study['with_startup'])} | {describe(study['loop_only'])} |")
    lines += ["", "Current ratio and incremental return ratio of the loop pair alone, against the mirror current:", "",
              "| corner | " + " | ".join(f"{point:.0e} A" for point in RATIO_POINTS) + " |",
              "|---|" + "---|" * len(RATIO_POINTS)]
    for study in alone:
        cells = ["not reached" if row["ratio"] is None else f"{row['ratio']:.3g} / {row['return_ratio']:.3g}"
                 for row in study["rows"]]
        lines.append(f"| {study['corner']} | " + " | ".join(cells) + " |")
    lines += ["", "## Inside the tops", "",
              "The same gate is forced inside each extracted top of the dc testbench's run folders, and the tail "
              "current given is the sum of the top's two output currents, 20 uA at tt. Each "
              f"equilibrium is then released from {KICK * 1e3:.0f} mV above and below, and it holds when the tail "
              f"comes back within {SETTLE_TOLERANCE * 100:g}% after {KICK_TIME * 1e6:g} us. The last columns repeat "
              "the dc sweep of the testbench before this study (1 Tohm node shunt, sparse solver) and give its "
              "largest tail departure from the zero-input tail, the input where it lies, and the largest voltage "
              "across one resistor segment anywhere in that sweep.", "",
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


def order_key(run):
    name = run.name
    if name in CORNER_ORDER:
        return (0, CORNER_ORDER.index(name))
    match = re.fullmatch(r"tt_sample_(\d+)", name)
    return (1, int(match.group(1))) if match else (2, name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.analysis.ptat_loop",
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
                print(f"ptat_loop: alone {alone[-1]['corner']}: {describe(alone[-1]['with_startup'])}")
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
    problems = []
    for study in alone:
        if [state["stable"] for state in study["with_startup"]] != [True]:
            problems.append(f"alone {study['corner']}: {describe(study['with_startup'])}")
    for study in tops:
        states = study["states"]
        if len(states) != 1 or not states[0]["stable"] or not all(settled for _, settled in states[0]["kicks"]):
            problems.append(f"{study['run']} {study['top']}: {describe(states)}")

    if args.report:
        command = "python -m kritanh.analysis.ptat_loop " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(args.report).write_text(report(alone, tops, command))
        print(f"ptat_loop: wrote {args.report}")
    if problems:
        print("ptat_loop: more or fewer than one held equilibrium: " + "; ".join(problems), file=sys.stderr)
        return 1
    print(f"ptat_loop: one held equilibrium in {len(alone)} corners alone and {len(tops)} tops")
    return 0


if __name__ == "__main__":
    sys.exit(main())
