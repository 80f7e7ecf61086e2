# Tail and unit sizing sweep on hand-written schematics

import argparse
import itertools
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .corners import CONFIG, LIMITS, corners, header

SOURCE = Path("kritanh/study/tail_sweep.py")
HELPERS = Path("kritanh/study/corners.py")
RATIOS = [0.5, 0.71, 1, 1.41, 2]
SHEET = {"typical": 2000, "high": 2300, "low": 1700}

# candidates: tail W/L of one device per tail, optional cascode, and the unit finger
VARIANTS = {
    "cascode 4/8, unit 40/1": dict(tail=(4, 8), cascode=(4, 1), resistor=3.5, unit=(40, 1)),
    "simple 4/8, unit 40/0.5": dict(tail=(4, 8), unit=(40, 0.5)),
    "simple 5/8, unit 40/0.5": dict(tail=(5, 8), unit=(40, 0.5)),
    "simple 6/8, unit 40/0.5": dict(tail=(6, 8), unit=(40, 0.5)),
    "simple 8/8, unit 40/0.5": dict(tail=(8, 8), unit=(40, 0.5)),
    "simple 6/4, unit 40/0.5": dict(tail=(6, 4), unit=(40, 0.5)),
    "simple 6/8, unit 40/1": dict(tail=(6, 8), unit=(40, 1)),
    "simple 6/8, unit 80/1": dict(tail=(6, 8), unit=(80, 1)),
}


class TailSweepError(Exception):
    pass


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TailSweepError(f"git {' '.join(arguments)} could not run ({error})") from error
    if result.returncode != 0:
        raise TailSweepError(f"git {' '.join(arguments)} failed: {result.stderr.strip() or result.returncode}")
    return result.stdout


def commit_of(inputs=(SOURCE, HELPERS, LIMITS, CONFIG)):
    """Short hash of HEAD and the inputs of the sweep that differ from it."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    if not commit:
        raise TailSweepError("git rev-parse printed no commit")
    changed = [line[3:] for line in git("status", "--porcelain", "--", *map(str, inputs)).splitlines() if line.strip()]
    return commit, changed


def run_line(command, commit, changed):
    line = f"Run: `{command}` (`make tail-sweep`) at commit {commit}"
    if changed:
        line += ", with uncommitted changes to " + ", ".join(f"`{path}`" for path in changed)
    return line + "."


def stand_in_current(corner):
    # PTAT stand-in of the testbenches: 10 uA at tt and 27 C, with the card's tc1 and tc2
    def factor(sheet, temp):
        return 1 + (-1.47e-3 - 5e-7 * sheet) * (temp - 25) + 2.7e-6 * (temp - 25) ** 2

    sheet = SHEET[corner.get("res", "typical")]
    temp = corner["temp"]
    return 10e-6 * (temp + 273.15) / 300.15 * (2000 / sheet) * factor(2000, 27) / factor(sheet, temp)


def nfet(name, drain, gate, source, size):
    return f"X{name} {drain} {gate} {source} vss sky130_fd_pr__nfet_01v8 W={size[0]} L={size[1]} nf=1\n"


def cells(tail, unit, cascode=None, resistor=None):
    def reference():
        if cascode:
            return (f"XRB gate iref vss sky130_fd_pr__res_xhigh_po_0p35 L={resistor}\n"
                    + nfet("MC0", "gate", "iref", "y", cascode) + nfet("MM0", "y", "gate", "vss", tail))
        return "Rshort iref gate 1\n" + nfet("MM0", "gate", "gate", "vss", tail)

    def tails(prefix, node, count):
        text = ""
        for index in range(count):
            if cascode:
                text += nfet(f"MC{prefix}{index}", node, "iref", f"z{prefix}", cascode)
                text += nfet(f"MM{prefix}{index}", f"z{prefix}", "gate", "vss", tail)
            else:
                text += nfet(f"MM{prefix}{index}", node, "gate", "vss", tail)
        return text

    text = ".subckt doublet vss inp inn outp outn iref\n" + reference() + tails("A", "sa", 1) + tails("B", "sb", 1)
    for index in range(15):
        text += nfet(f"MA1_{index}", "outp", "inp", "sa", unit) + nfet(f"MB2_{index}", "outn", "inn", "sb", unit)
    for index in range(4):
        text += nfet(f"MA2_{index}", "outn", "inn", "sa", unit) + nfet(f"MB1_{index}", "outp", "inp", "sb", unit)
    text += ".ends\n.subckt pair vss inp inn outp outn iref\n" + reference() + tails("T", "s", 2)
    for index in range(19):
        text += nfet(f"MA_{index}", "outp", "inp", "s", unit) + nfet(f"MB_{index}", "outn", "inn", "s", unit)
    return text + ".ends\n"


def deck(corner, variant):
    nominal = stand_in_current(corner)
    device = "@m.x1.xmma0.msky130_fd_pr__nfet_01v8"
    text = f"* tail sweep at {corner['name']}\n{header(corner)}\n{cells(**variant)}"
    text += f"""Vcm cm 0 1.2
Vid vid 0 dc 0 ac 1
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
x1 0 inp inn outp_d outn_d iref_d doublet
x2 0 inp inn outp_r outn_r iref_r pair
Vdp outp_d 0 1.2
Vdn outn_d 0 1.2
Vrp outp_r 0 1.2
Vrn outn_r 0 1.2
Bsd sense_d 0 V = i(Vdn) - i(Vdp)
Bsr sense_r 0 V = i(Vrn) - i(Vrp)
Ird 0 iref_d {nominal}
Irr 0 iref_r {nominal}
.control
set num_threads=1
noise v(sense_d) Vid lin 1 1meg 1meg
echo noise_dbl = $&inoise_spectrum
noise v(sense_r) Vid lin 1 1meg 1meg
echo noise_ref = $&inoise_spectrum
destroy all
"""
    for ratio in RATIOS:
        text += f"""alter Ird dc = {ratio * nominal}
dc Vid -1m 1m 1m
let gm = (v(sense_d)[2] - v(sense_d)[0]) / 2m
let tail = -(i(Vdp)[1] + i(Vdn)[1]) / 2
echo gm = $&gm
echo tail = $&tail
destroy all
op
echo vds = $&{device}[vds]
echo vdsat = $&{device}[vdsat]
echo reference = $&v(iref_d)
destroy all
"""
    return text + ".endc\n.end\n"


def parse(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def run(folder, name, text):
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, capture_output=True, text=True, timeout=600)
    (path / "run.log").write_text(result.stdout + result.stderr)
    values = parse(result.stdout)
    needed = {"noise_dbl": 1, "noise_ref": 1, "gm": 5, "tail": 5, "vds": 5, "vdsat": 5, "reference": 5}
    for key, count in needed.items():
        if len(values.get(key, [])) != count:
            raise RuntimeError(f"{path}/run.log: expected {count} values of {key}, found {len(values.get(key, []))}")
    return values


def summarise(values):
    per_tail = [gm / tail for gm, tail in zip(values["gm"], values["tail"])]
    nominal = per_tail[RATIOS.index(1)]
    return {
        "excess": 20 * math.log10(values["noise_dbl"][0] / values["noise_ref"][0]),
        "tracking": 100 * max(abs(x / nominal - 1) for x in per_tail),
        "reach": values["tail"][-1] / values["tail"][RATIOS.index(1)],
        "vds": values["vds"][-1],
        "vdsat": values["vdsat"][-1],
        "reference": values["reference"][-1],
    }


def report(results, found, line):
    lines = [
        "<!-- Generated by python -m kritanh.study.tail_sweep (make tail-sweep); edit the generator, not this file -->",
        "",
        "# Tail and unit sizing sweep",
        "",
        "Each candidate is a hand-written schematic of the doublet and the reference pair on the kit's devices. Its tail",
        "reference is a current source of the value that the behavioural PTAT stand-in (`benches/ptat_model.sch`) gives",
        "at the corner, stepped open loop from 0.5 to 2 times that value. The noise excess is taken at 1 times.",
        "",
        line,
        "",
        "| candidate | corner | reference at 1x | noise excess (dB) | Gm/I departure (%) | reached at 2x | tail vds at 2x (V) | tail vdsat at 2x (V) | reference node at 2x (V) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (name, corner), figures in results.items():
        lines.append(
            f"| {name} | {corner} | {stand_in_current(found[corner]) * 1e6:.2f} uA | {figures['excess']:.2f} | "
            f"{figures['tracking']:.2f} | {figures['reach']:.3f} | {figures['vds']:.3f} | "
            f"{figures['vdsat']:.3f} | {figures['reference']:.3f} |"
        )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.study.tail_sweep")
    parser.add_argument("--out", default="doc/tail_sweep.md")
    parser.add_argument("--runs", default="build/runs/tail_sweep")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    # name the run before spending time on it
    try:
        commit, changed = commit_of()
    except TailSweepError as error:
        print(f"tail_sweep: error: {error}", file=sys.stderr)
        return 2
    command = " ".join(["python -m kritanh.study.tail_sweep", *(argv if argv is not None else sys.argv[1:])])

    found = corners()
    jobs = list(itertools.product(VARIANTS, found))
    folder = Path(args.runs)

    def work(job):
        name, corner = job
        slug = re.sub(r"[^a-z0-9]+", "_", name.lower()) + "_" + corner
        print(f"tail_sweep: {name} at {corner}", flush=True)
        return job, summarise(run(folder, slug, deck(found[corner], VARIANTS[name])))

    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(work, jobs))

    lines = report(results, found, run_line(command, commit, changed))
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"tail_sweep: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
