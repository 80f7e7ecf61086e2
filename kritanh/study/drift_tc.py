# Gm drift with the resistor's temperature coefficient

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..analysis import drift
from ..analysis.drift import label

SEGMENT_MODEL = "sky130_fd_pr__res_xhigh_po_0p69"
CARD_SUBCKT = "sky130_fd_pr__res_xhigh_po"
CARD_NAME = "models_resistors.spice"
PLAIN_MODEL = "rtc_xhigh_po"
TOP = "doublet"
PROBE_VOLTS = 0.1
PROBE_TEMPERATURES = (25,) + drift.TEMPERATURES
HAND_TEMPERATURES = (-40, 125)
HAND_TOLERANCE_PCT = 5
RUN_FOLDER = Path("spec") / "drift" / "tt"
INSTANCE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_\w+)\s*(.*)$", re.I)
LENGTH = re.compile(r"^l\s*=\s*([0-9.eE+-]+)$", re.I)
MODEL = re.compile(r"^\.model\s+resbody\s+r\s+(.*)$", re.I)
VALUE = re.compile(r"^(\S+) = (\S+)$")
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small", re.I)


class DriftTcError(Exception):
    pass


# Card and netlist

def card_path(deck):
    """The resistor card that a signoff run deck includes."""
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].strip('"').endswith(CARD_NAME):
            return Path(fields[1].strip('"'))
    raise DriftTcError(f"the run deck includes no {CARD_NAME}")


def card_coefficients(text, source="card"):
    """tc1, tc2 and tnom of the res_xhigh_po body, as the card writes them."""
    inside = False
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.split()[:2] == [".subckt", CARD_SUBCKT]:
            inside = True
        elif inside and stripped.lower().startswith(".ends"):
            break
        elif inside and stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif inside:
            joined.append(stripped)
    if not inside:
        raise DriftTcError(f"{source}: no subcircuit {CARD_SUBCKT}")
    for line in joined:
        match = MODEL.match(line)
        if match:
            break
    else:
        raise DriftTcError(f"{source}: {CARD_SUBCKT} has no .model resbody")

    # split name = value pairs, values may be braced expressions
    pairs = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(1)))
    pairs = {name.lower(): value for name, value in pairs.items()}
    missing = [name for name in ("tc1", "tc2", "tnom") if name not in pairs]
    if missing:
        raise DriftTcError(f"{source}: .model resbody gives no {', '.join(missing)}")
    try:
        tnom = float(pairs["tnom"])
    except ValueError as error:
        raise DriftTcError(f"{source}: tnom = {pairs['tnom']} is not a number") from error
    return {"tc1": pairs["tc1"], "tc2": pairs["tc2"], "tnom": tnom}


def segments(cells, top=TOP):
    """Every res_xhigh_po segment of the top that carries current, as (name, a, b, length)."""
    inside = False
    found = []
    for number, line in enumerate(cells.splitlines(), start=1):
        lowered = line.lower().split()
        if lowered[:2] == [".subckt", top]:
            inside = True
            continue
        if inside and lowered[:1] == [".ends"]:
            break
        match = INSTANCE.match(line) if inside else None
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
    if not inside:
        raise DriftTcError(f"no subcircuit {top}")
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


def split_deck(deck):
    """The model part of a signoff run deck, up to its cells, and the rest."""
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[:index]) + "\n", "\n".join(lines[index:]) + "\n"
    raise DriftTcError("the run deck does not include cells.spice")


# Probe of the resistors and of a kit device

def probe_deck(models, coefficients, lengths, tnom):
    names = {length: length.replace(".", "p") for length in lengths}
    kit = "\n".join(
        f"Vkit{names[length]} k{names[length]} 0 {PROBE_VOLTS}\n"
        f"Xkit{names[length]} k{names[length]} 0 0 {SEGMENT_MODEL} l={length}"
        for length in lengths
    )

    # unroll the temperatures, because a vector name cannot hold a minus sign
    blocks = []
    for temp in PROBE_TEMPERATURES:
        tag = label(temp)
        printed = [f"celsius_{tag}", f"plain_{tag}", f"vth_{tag}"] + [f"kit_{names[length]}_{tag}" for length in lengths]
        blocks += [
            f"option temp={temp}",
            "op",
            f"let celsius_{tag} = v(temp)",
            f"let plain_{tag} = -{PROBE_VOLTS} / i(Vplain) / 1000",
            f"let vth_{tag} = @m.xunit.msky130_fd_pr__nfet_01v8[vth]",
        ]
        blocks += [f"let kit_{names[length]}_{tag} = -{PROBE_VOLTS} / i(Vkit{names[length]})" for length in lengths]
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


def probe_figures(values, lengths, tnom):
    """Kit and plain resistance, unit vth and the temperature in effect at each probe temperature."""
    names = ["tc1", "tc2"]
    for temp in PROBE_TEMPERATURES:
        tag = label(temp)
        names += [f"celsius_{tag}", f"plain_{tag}", f"vth_{tag}"]
        names += [f"kit_{length.replace('.', 'p')}_{tag}" for length in lengths]
    missing = [name for name in names if name not in values]
    if missing:
        raise DriftTcError(f"the probe printed no {', '.join(missing)}")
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


def resistance_ratio(coefficients_numeric, tnom, temp):
    """R(temp)/R(tnom) from the card's coefficients."""
    delta = temp - tnom
    return 1 + coefficients_numeric["tc1"] * delta + coefficients_numeric["tc2"] * delta ** 2


def hand_check(kit_points, tc_points, numeric, tnom):
    """Own Gm against the signoff bench's Gm times R(tnom)/R(T), at each hand temperature."""
    kit = {entry["temp"]: entry for entry in kit_points}
    own = {entry["temp"]: entry for entry in tc_points}
    rows = []
    for temp in HAND_TEMPERATURES:
        expected = kit[temp]["gm"] / resistance_ratio(numeric, tnom, temp)
        rows.append({"temp": temp, "expected": expected, "gm": own[temp]["gm"],
                     "error_pct": (own[temp]["gm"] / expected - 1) * 100})
    return rows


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


def report(study, command, commit):
    kit = {entry["temp"]: entry for entry in study["kit_points"]}
    own = {entry["temp"]: entry for entry in study["tc_points"]}
    numeric = study["numeric"]
    tnom = study["coefficients"]["tnom"]
    probe = study["probe"]
    lengths = study["lengths"]
    segment_names = ", ".join(name for name, *_ in study["segments"])
    hand = study["hand"]
    kit_drift = study["kit_figures"]["gm_drift_pct"]
    own_drift = study["tc_figures"]["gm_drift_pct"]
    worst_hand = max(abs(row["error_pct"]) for row in hand)
    cold, hot = drift.TEMPERATURES[0], drift.TEMPERATURES[-1]
    tail_rise = kit[hot]["tail"] / kit[cold]["tail"]
    kelvin_rise = (hot + 273.15) / (cold + 273.15)
    head_move = max((probe["kit"][length][hot] / study["ohms"][length] - 1) * 100 for length in lengths)

    lines = [
        "<!-- Generated by python -m kritanh.study.drift_tc (make drift); edit the generator, not this file -->",
        "",
        "# Gm drift over temperature",
        "",
        "The doublet's Gm follows its tails, which the PTAT source sets to the delta-VBE of its pnp pair over a "
        "chain of res_xhigh_po segments. The kit's card gives the body of that resistor a temperature coefficient "
        "that ngspice drops, so a simulation of the extracted cell holds each segment near its value at the "
        f"card's {tnom:g} C at every temperature. The datasheet's drift is therefore the figure of `make drift`, "
        "which runs the same testbench with the coefficient put back.",
        "",
        "| run | gm_drift_pct (%) | limit (%) |",
        "|---|---|---|",
        f"| with the card's tc1 and tc2 (`make drift`), the datasheet figure | {own_drift:.2f} | at most 10 (stretch) |",
        f"| `signoff` drift testbench, kit resistor without its coefficient | {kit_drift:.2f} | at most 10 (stretch) |",
        "",
        "`gm_drift_pct` is the spread of Gm over -40, 0, 27, 85 and 125 C (the largest less the smallest) over Gm "
        "at 27 C. Gm is d(I(outp) - I(outn))/d(V(inp) - V(inn)) at zero input, with currents into the pins, the "
        "inputs at a 1.2 V common mode and the outputs held at 1.2 V, as in the dc testbench. `itune` carries no "
        "current in either run.",
        "",
        "## Figures at each temperature",
        "",
        "The tail is the current of one tail, half the sum of the currents into `outp` and `outn` at zero input. "
        f"R(T)/R({tnom:g} C) is the value of the plain resistor that ngspice gave in the probe run described below.",
        "",
    ]
    rows = []
    for temp in drift.TEMPERATURES:
        rows.append([
            f"{temp}", f"{kit[temp]['gm'] * 1e6:.2f}", f"{kit[temp]['tail'] * 1e6:.3f}",
            f"{own[temp]['gm'] * 1e6:.2f}", f"{own[temp]['tail'] * 1e6:.3f}",
            f"{probe['plain'][temp]:.4f}",
        ])
    lines += table(rows, ["temperature (C)", "Gm, signoff (uS)", "tail, signoff (uA)",
                          "Gm, with tc (uS)", "tail, with tc (uA)", f"R(T)/R({tnom:g} C)"])
    lines += [
        "",
        f"Even without the coefficient, Gm is not flat. The tail rises {tail_rise:.3f} times from {cold} to {hot} C "
        f"while absolute temperature rises {kelvin_rise:.3f} times, so the source is more than proportional to "
        "absolute temperature in this netlist.",
        "",
        "## Why the two runs differ",
        "",
        f"The card ({card_name(study['card'])}, `.model resbody` inside `{CARD_SUBCKT}`) gives the body "
        f"tc1 = `{study['coefficients']['tc1']}`, which is {numeric['tc1']:.4g} per kelvin at the typical sheet "
        f"resistance, tc2 = {numeric['tc2']:.4g} per square kelvin and tnom = {tnom:g} C. The body's value is an "
        "expression of its own voltage, and ngspice applies none of the model's coefficients to it, so only the "
        "two small heads of each segment move with temperature. The probe run reads one kit segment alone "
        "at 0.1 V, a plain resistor with the card's coefficients, and one kit unit finger of the pairs at "
        "VGS = 0.6 V:",
        "",
    ]
    rows = []
    for temp in sorted(PROBE_TEMPERATURES):
        row = [f"{temp}"] + [f"{probe['kit'][length][temp] / 1e3:.4f}" for length in lengths]
        row += [f"{probe['plain'][temp]:.4f}", f"{probe['vth'][temp]:.4f}"]
        rows.append(row)
    lines += table(rows, ["temperature (C)"] + [f"kit segment, l = {length} um (kohm)" for length in lengths]
                   + [f"plain resistor, R(T)/R({tnom:g} C)", "vth of the unit finger (V)"])
    values = ", ".join(f"{study['ohms'][length]:.1f} ohm for l = {length} um" for length in lengths)
    lines += [
        "",
        f"The own run replaces each of the {len(study['segments'])} res_xhigh_po segments of the PTAT source "
        f"that carry current ({segment_names} in the extracted netlist) by a plain resistor of the kit segment's "
        f"value at {tnom:g} C ({values}) that carries the card's tc1, tc2 and tnom. The shorted dummy segments "
        f"stay as they are. The kit segment moves by {head_move:+.2f}% from {tnom:g} to {hot} C in the table above, "
        "which is its heads' own coefficient. The plain resistor gives the heads the body's coefficient in place "
        "of that, and it has no capacitance to the substrate, which no dc point sees. Everything else is the "
        "signoff run's own: its deck, "
        "its extracted netlist of `doublet`, and its `.spiceinit` (`set ngbehavior=hsa`, `set numdgt=10`).",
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
        "## Hand check",
        "",
        f"The PTAT current is delta-VBE over R, so Gm with the coefficient is expected to be the signoff Gm times "
        f"R({tnom:g} C)/R(T), from tc1 and tc2.",
        "",
    ]
    rows = []
    for row in hand:
        temp = row["temp"]
        ratio = 1 / resistance_ratio(numeric, tnom, temp)
        tail_part = own[temp]["tail"] / kit[temp]["tail"] / ratio - 1
        slope_part = (own[temp]["gm"] / own[temp]["tail"]) / (kit[temp]["gm"] / kit[temp]["tail"]) - 1
        rows.append([f"{temp}", f"{kit[temp]['gm'] * 1e6:.2f}", f"{ratio:.4f}", f"{row['expected'] * 1e6:.2f}",
                     f"{row['gm'] * 1e6:.2f}", f"{row['error_pct']:+.2f}", f"{tail_part * 100:+.2f}",
                     f"{slope_part * 100:+.2f}"])
    lines += table(rows, ["temperature (C)", "Gm, signoff (uS)", f"R({tnom:g} C)/R(T)", "expected (uS)",
                          "Gm, with tc (uS)", "difference (%)", "of which the tail (%)", "of which Gm per tail (%)"])
    lines += [
        "",
        f"The two agree within {worst_hand:.2f}%. The difference is second order, and the last two columns split it. "
        "The tail does not follow 1/R exactly, for a cause this run does not establish, and Gm per tail current "
        "falls as the tail grows, which the bias testbench's `gm_tracking_pct` also measures. "
        "`tests/test_drift_hand.py` repeats the check on the figures of one run, copied into `tests/cases/drift_hand/`, "
        f"with a tolerance of {HAND_TOLERANCE_PCT:g}%, and shows that a coefficient of the wrong sign or of twice "
        "its size misses by far more.",
        "",
        "## Runs",
        "",
        "| figures | command | commit |",
        "|---|---|---|",
        f"| signoff columns | `{study['signoff_command']}`, run by `{command}` | {commit} |",
        f"| columns with tc, probe and hand check | `{command}` | {commit} |",
        "",
        "You can repeat both runs with `make drift`, which takes a few seconds. The own run keeps its files in "
        "`build/study/drift_tc`, with `drift.csv` and `run.txt` at its top.",
    ]
    return "\n".join(lines) + "\n"


# Study

def study(signoff_folder, out, command):
    run = Path(signoff_folder) / RUN_FOLDER
    spiceinit_path = Path(signoff_folder) / "spice" / ".spiceinit"
    for path in (run / "run.sp", run / "cells.spice", spiceinit_path):
        if not path.is_file():
            raise DriftTcError(f"{path}: file not found")
    deck = (run / "run.sp").read_text()
    cells = (run / "cells.spice").read_text()
    spiceinit = spiceinit_path.read_text()

    # read the card that the run includes
    card = card_path(deck)
    if not card.is_file():
        raise DriftTcError(f"{card}: file not found")
    coefficients = card_coefficients(card.read_text(), str(card))
    found = segments(cells)
    lengths = sorted({length for *_, length in found})
    print(f"drift_tc: {len(found)} segments of {TOP} to replace, card {card}", flush=True)

    # judge the signoff run's own records
    kit_points = drift.read_folder(run)
    kit_figures = drift.figures(kit_points, str(run))
    print(f"drift_tc: signoff run gives gm_drift_pct = {kit_figures['gm_drift_pct']:.4g}", flush=True)

    # probe the kit segment, the plain resistor and a unit finger
    models, _ = split_deck(deck)
    folder = fresh_folder(out / "probe", spiceinit)
    print("drift_tc: probe of the resistors and a unit finger", flush=True)
    log = run_ngspice(folder, probe_deck(models, coefficients, lengths, coefficients["tnom"]), "probe.sp", spiceinit)
    values = parse_values(log)
    ohms = probe_figures(values, lengths, coefficients["tnom"])
    numeric = {"tc1": values["tc1"], "tc2": values["tc2"]}
    probe = {
        "plain": {temp: values[f"plain_{label(temp)}"] for temp in PROBE_TEMPERATURES},
        "vth": {temp: values[f"vth_{label(temp)}"] for temp in PROBE_TEMPERATURES},
        "kit": {length: {temp: values[f"kit_{length.replace('.', 'p')}_{label(temp)}"] for temp in PROBE_TEMPERATURES}
                for length in lengths},
    }
    for temp in PROBE_TEMPERATURES:
        expected = resistance_ratio(numeric, coefficients["tnom"], temp)
        if abs(probe["plain"][temp] / expected - 1) > 1e-6:
            raise DriftTcError(f"the plain resistor reads {probe['plain'][temp]:.6g} of its value at {temp} C, "
                               f"the card's coefficients give {expected:.6g}")

    # rerun the deck with plain resistors
    folder = fresh_folder(out / "tc", spiceinit)
    (folder / "cells.spice").write_text(plain_cells(cells, coefficients, ohms))
    print("drift_tc: the drift testbench with plain resistors", flush=True)
    run_ngspice(folder, deck, "run.sp", spiceinit)
    tc_points = drift.read_folder(folder)
    tc_figures = drift.figures(tc_points, str(folder))
    print(f"drift_tc: with tc1 and tc2 gm_drift_pct = {tc_figures['gm_drift_pct']:.4g}", flush=True)

    return {
        "card": card, "coefficients": coefficients, "numeric": numeric, "segments": found, "lengths": lengths,
        "ohms": ohms, "probe": probe, "kit_points": kit_points, "kit_figures": kit_figures,
        "tc_points": tc_points, "tc_figures": tc_figures,
        "hand": hand_check(kit_points, tc_points, numeric, coefficients["tnom"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.study.drift_tc",
                                     description="Gm drift of the extracted doublet with plain resistors carrying the card's tc1 and tc2.")
    parser.add_argument("--signoff", default="build/study/drift_tc/signoff",
                        help="signoff sim output folder of the drift testbench at tt")
    parser.add_argument("--signoff-command", default="signoff sim signoff/doublet.toml drift --corner tt -j 2 "
                        "--out build/study/drift_tc/signoff")
    parser.add_argument("--out", default="build/study/drift_tc")
    parser.add_argument("--report", default="doc/drift.md")
    parser.add_argument("--command", default="make drift")
    parser.add_argument("--commit", default="")
    args = parser.parse_args(argv)

    out = Path(args.out)
    commit = args.commit or "unknown"
    try:
        out.mkdir(parents=True, exist_ok=True)
        result = study(args.signoff, out, args.command)
        result["signoff_command"] = args.signoff_command
        text = report(result, args.command, commit)
    except (DriftTcError, drift.DriftPostError) as error:
        print(f"drift_tc: error: {error}", file=sys.stderr)
        return 1

    # write the table, the run record and the page
    (out / drift.CSV_NAME).write_text(drift.csv_text(result["tc_points"]))
    (out / "run.txt").write_text(f"command = {args.command}\ncommit = {commit}\n")
    Path(args.report).write_text(text)
    for row in result["hand"]:
        print(f"drift_tc: hand check at {row['temp']} C: {row['gm'] * 1e6:.2f} uS against "
              f"{row['expected'] * 1e6:.2f} uS expected ({row['error_pct']:+.2f}%)")
    print(f"drift_tc: wrote {out / drift.CSV_NAME}, {out / 'run.txt'} and {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
