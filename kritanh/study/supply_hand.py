# PTAT supply sensitivity and loop gain, by hand and by run

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .corners import corners, header

STEP = 0.01
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
PFET = "msky130_fd_pr__pfet_01v8_lvt"
NFET = "msky130_fd_pr__nfet_01v8_lvt"
# device, model and the figures read from it
PROBES = {"m5": ("xm5_1", PFET), "m3": ("xm3_1", PFET), "m2": ("xm2_1", NFET), "m7": ("xm7", PFET)}
NEEDED = ["i5", "gds5", "i3", "gds3", "gm3", "gm2", "gds2", "gds7", "vr", "ve8", "iout", "iout_high", "iout_low"]


class HandError(Exception):
    pass


def flat_names(netlist):
    """The ptat subcircuit with bus instance names such as XM5[1] written as XM5_1, so ngspice can probe them."""
    text = re.sub(r"^(X\w+)\[(\d+)\]", r"\1_\2", netlist, flags=re.M)
    for device, _ in PROBES.values():
        if not re.search(rf"^{device}\s", text, re.M | re.I):
            raise HandError(f"the netlist has no {device.upper()} (an amplifier-held ptat is needed)")
    return text


def units(netlist):
    """Units of M3 and of M2, counted from the netlist."""
    counts = {name: len(re.findall(rf"^XM{name[1]}(?:\[\d+\]|_\d+)?\s", netlist, re.M | re.I)) for name in ("m3", "m2")}
    empty = [name.upper() for name, count in counts.items() if count == 0]
    if empty:
        raise HandError(f"the netlist has no {', '.join(empty)}")
    return counts


def bench(netlist, vdd):
    """The source into a 6/8 um diode like the tail reference, up to the control block's opening lines."""
    return f"""{netlist}
Vdd vdd 0 {vdd}
x1 vdd 0 out ptat
Vout out ref 0
xref ref ref 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8
.option klu
.control
set num_threads=1
option noopiter"""


def deck(corner, netlist):
    vdd = corner["vdd"]
    probes = []
    for short, (device, model) in PROBES.items():
        for quantity in ("id", "gds", "gm"):
            probes.append(f"echo {short}_{quantity} = $&@m.x1.{device}.{model}[{quantity}]")
    return f"""* PTAT supply sensitivity at {corner['name']}
{header(corner)}
{bench(netlist, vdd)}

* operating point and the small-signal figures of one unit of each device
op
{chr(10).join(probes)}
echo vr = $&v(x1.r)
echo ve8 = $&v(x1.e8)
echo iout = $&i(Vout)
destroy all

* output a step above and below the corner's supply
alter Vdd dc = {vdd + STEP}
op
echo iout_high = $&i(Vout)
destroy all
alter Vdd dc = {vdd - STEP}
op
echo iout_low = $&i(Vout)
.endc
.end
"""


def parse(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    renamed = {"i5": "m5_id", "gds5": "m5_gds", "i3": "m3_id", "gds3": "m3_gds", "gm3": "m3_gm",
               "gm2": "m2_gm", "gds2": "m2_gds", "gds7": "m7_gds"}
    for name, source in renamed.items():
        if source in values:
            values[name] = values[source]
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise HandError(f"the run printed no {', '.join(missing)}")
    return values


def estimate(values, counts):
    """Supply sensitivity of the output in %/V, from the run and by hand.

    The loop holds M3's current, so M5 moves by its own output conductance less the
    gate step that cancels M3's, gds5/I5 - gds3/I3. What the loop gain T0 leaves of
    M3's own step, (gds3/I3)/(1 + T0), adds to it. T0 is the amplifier's gm over its
    output conductance times the resistor and M3's gm, with the pnps' emitter
    resistances cancelling between the two branches.
    """
    i5, i3 = abs(values["i5"]), abs(values["i3"])
    if min(i5, i3, abs(values["iout"])) <= 0:
        raise HandError("a device carries no current")
    branch = counts["m3"] * i3
    resistance = (values["vr"] - values["ve8"]) / branch
    if resistance <= 0:
        raise HandError(f"the resistor chain reads {resistance:.4g} ohm")
    gm_amplifier = counts["m2"] * values["gm2"]
    output = counts["m2"] * values["gds2"] + values["gds7"]
    loop_gain = gm_amplifier / output * resistance * counts["m3"] * values["gm3"]
    copy = values["gds5"] / i5 - values["gds3"] / i3
    residue = values["gds3"] / i3 / (1 + loop_gain)
    run = (values["iout_high"] - values["iout_low"]) / (2 * STEP) / values["iout"]
    return {"run_pct_per_v": run * 100, "hand_pct_per_v": (copy + residue) * 100,
            "copy_pct_per_v": copy * 100, "residue_pct_per_v": residue * 100,
            "loop_gain": loop_gain, "resistance": resistance}


def run_deck(folder, name, text):
    """Run one deck in its folder and return ngspice's output; an error line or a failed measure fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise HandError("ngspice is not on PATH") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in result.stdout.splitlines() if line.startswith("Error") or "failed" in line]
    if result.returncode != 0 or errors:
        raise HandError(f"ngspice failed ({errors[0] if errors else result.returncode}); see {folder / name}.log")
    return result.stdout


def measure(corner, netlist, folder):
    return estimate(parse(run_deck(folder, "hand", deck(corner, flat_names(netlist)))), units(netlist))


def loop_deck(corner, netlist):
    # break the loop at the amplifier's output and inject there, by voltage and then by current
    broken = re.sub(r"^(XM7|XM2_\d+) pg ", r"\1 po ", netlist, flags=re.M)
    if broken.count(" po ") < 2:
        raise HandError("the amplifier's output devices XM7 and XM2 were not found on pg")
    broken = broken.replace(".ends", "Vinj pg po dc 0 ac {vac}\nIinj 0 pg dc 0 ac {iac}\n.ends", 1)
    return f"""* PTAT loop gain at {corner['name']}
{header(corner)}
.param vac=1 iac=0
{bench(broken, corner['vdd'])}

* Middlebrook's two injections, combined into the loop gain
ac dec 20 10 1e9
let tv = -v(x1.po) / v(x1.pg)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 1e9
let ix = i(v.x1.vinj)
let ti = -ix / (1 - ix)
let tv2 = ac1.tv
let loop = (tv2 * ti - 1) / (tv2 + ti + 2)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossover when magnitude=0
meas ac margin find phase when magnitude=0
meas ac low find magnitude at=10
echo crossover = $&crossover
echo margin = $&margin
echo low = $&low
.endc
.end
"""


def measure_loop(corner, netlist, folder):
    """Loop gain at 10 Hz in dB, its crossover in Hz and the phase margin in degrees."""
    output = run_deck(folder, "loop", loop_deck(corner, flat_names(netlist)))
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in ("crossover", "margin", "low") if name not in values]
    if missing:
        raise HandError(f"the loop run printed no {', '.join(missing)}")
    return {"low_db": values["low"], "crossover_hz": values["crossover"], "margin_deg": values["margin"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.study.supply_hand",
                                     description="Compare the PTAT output's supply sensitivity with a hand estimate.")
    parser.add_argument("--netlist", default="build/xschem/ptat.spice")
    parser.add_argument("--corner", nargs="+", default=["ss_hot_low"])
    parser.add_argument("--out", help="run folder (a temporary one if not given)")
    args = parser.parse_args(argv)
    rows = ["| corner | supply sensitivity, run (%/V) | by hand (%/V) | copy term | loop residue | loop gain by hand (dB) "
            "| loop gain at 10 Hz, run (dB) | crossover (MHz) | phase margin (deg) |", "|---|---|---|---|---|---|---|---|---|"]
    try:
        found = corners()
        path = Path(args.netlist)
        if not path.is_file():
            raise HandError(f"{path}: file not found")
        for name in args.corner:
            if name not in found:
                raise HandError(f"no corner {name}")
            with tempfile.TemporaryDirectory(prefix="supply_hand_") as scratch:
                folder = Path(args.out or scratch) / name
                figures = measure(found[name], path.read_text(), folder)
                loop = measure_loop(found[name], path.read_text(), folder)
            print(f"supply_hand: {name}: run {figures['run_pct_per_v']:.3f} %/V, hand {figures['hand_pct_per_v']:.3f} %/V "
                  f"(copy {figures['copy_pct_per_v']:.3f}, loop residue {figures['residue_pct_per_v']:.3f}, "
                  f"loop gain {figures['loop_gain']:.1f} by hand and {loop['low_db']:.1f} dB by run, "
                  f"crossover {loop['crossover_hz'] / 1e6:.2f} MHz, phase margin {loop['margin_deg']:.1f} deg)")
            rows.append(f"| {name} | {figures['run_pct_per_v']:.3f} | {figures['hand_pct_per_v']:.3f} | "
                        f"{figures['copy_pct_per_v']:.3f} | {figures['residue_pct_per_v']:.3f} | "
                        f"{20 * math.log10(figures['loop_gain']):.1f} | {loop['low_db']:.1f} | "
                        f"{loop['crossover_hz'] / 1e6:.2f} | {loop['margin_deg']:.1f} |")
    except HandError as error:
        print(f"supply_hand: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
