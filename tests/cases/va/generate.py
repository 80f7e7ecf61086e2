# Verilog-A model test case generator
#
# Every folder beside this script is written by it, and the run folder of the
# generator's tests is written by write_run at test time, because it holds a
# stand-in GDS that the repository ignores. Run it with the project's Python to
# rewrite the folders.

import hashlib
import importlib.util
import json
import math
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent

# reuse the sig post's case generator for the signature records
_spec = importlib.util.spec_from_file_location("sig_cases", ROOT.parent / "sig" / "generate.py")
sig_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sig_cases)

# the model's column is a doublet with a slightly larger slope factor
MODEL_SLOPE = 1.42
CAPACITANCE = {
    "differential": {"dbl": 1.3005e-12, "va": 1.3001e-12},
    "common": {"dbl": 0.69926e-12, "va": 0.69925e-12},
}
LEAKAGE = 1e-10

# figures of the va testbench's post at tt (signoff sim at commit 24dc57b with uncommitted changes)
FIGURES = {
    "gm0_dbl_us": 178.247, "gm0_va_us": 178.231,
    "p1db_dbl_mv": 108.578, "p1db_va_mv": 108.766,
    "hd3_50mv_dbl_dbc": -46.1378, "hd3_50mv_va_dbc": -47.4493,
    "cin_dbl_ff": 1300.54, "cin_va_ff": 1300.09,
    "cincm_dbl_ff": 699.26, "cincm_va_ff": 699.258,
    "hd3_10mv_dbl_dbc": -83.1722, "hd3_10mv_va_dbc": -125.082, "floor_dbc": -135.157,
}
# figure, extracted and model names, kind and tolerance of va_check
EDGES = [
    ("gm0", "gm0_dbl_us", "gm0_va_us", "relative", 0.05),
    ("p1db", "p1db_dbl_mv", "p1db_va_mv", "relative", 0.05),
    ("hd3_50mv", "hd3_50mv_dbl_dbc", "hd3_50mv_va_dbc", "db", 3.0),
    ("cin", "cin_dbl_ff", "cin_va_ff", "relative", 0.05),
    ("cincm", "cincm_dbl_ff", "cincm_va_ff", "relative", 0.05),
]
STEP = 0.002

# figures of a whole sign-off run for the generator's tests
RUN_FIGURES = {
    "post.log": {"gm_ratio": 0.665207, "vos_mv": 9.34315e-09, "vos_signed_mv": 9.34315e-09,
                 "tail_dbl_ua": 20.1325, "tail_ref_ua": 20.1325},
    "run.log": {"unit_slope_low": 1.41799, "unit_slope": 1.4517, "unit_slope_high": 1.49394},
}
RUN_INPUTS = {
    "build/layout/doublet.gds": "stand-in layout of the doublet\n",
    "build/xschem/doublet.spice": "* stand-in schematic netlist of the doublet\n",
    "build/benches/dc.spice": "* stand-in dc testbench\n",
}


def model(v):
    shift = MODEL_SLOPE * sig_cases.UT * math.log(sig_cases.RATIO)
    scale = 2 * MODEL_SLOPE * sig_cases.UT
    return sig_cases.TAIL * (sig_cases.np.tanh((v + shift) / scale) + sig_cases.np.tanh((v - shift) / scale))


MODEL_GM = sig_cases.GM_REF * sig_cases.SLOPE / MODEL_SLOPE / math.cosh(math.log(sig_cases.RATIO) / 2) ** 2


def phasor_row(values):
    return "".join(f" {part:.10e}" for value in values for part in (value.real, value.imag)) + " \n"


def capacitance_text(mode, capacitance=None, cells=("dbl", "va"), frequency=sig_cases.FREQUENCY):
    capacitance = CAPACITANCE[mode] if capacitance is None else capacitance
    vp, vn = (0.5, -0.5) if mode == "differential" else (1.0, 1.0)
    omega = 2 * math.pi * frequency

    # each input's current, with a small loss on both
    currents = []
    for cell in cells:
        for voltage in (vp, vn):
            currents.append(voltage * (LEAKAGE + 1j * omega * capacitance[cell]))
    names = ["vp", "vn"] + [f"{side}{cell}" for cell in cells for side in ("p", "n")]
    header = " frequency       " + "".join(f" {name:<16}{name:<16}" for name in names) + "\n"
    row = f" {frequency:.10e}" + phasor_row([vp, vn, *currents])
    return header + row


def post_files(ladder=None, **options):
    ladder = sig_cases.LADDER if ladder is None else ladder
    records = [sig_cases.record(amplitude, iref=model) for amplitude in ladder]
    texts = sig_cases.files(records, gm_ref=MODEL_GM, **options)
    texts["va_dm.txt"] = capacitance_text("differential")
    texts["va_cm.txt"] = capacitance_text("common")
    return texts


def post_cases():
    good = post_files()

    # the 50 mV record moved to 60 mV
    no_50mv = post_files([0.060 if amplitude == 0.050 else amplitude for amplitude in sig_cases.LADDER])

    # the differential file driven in phase, and a negative capacitance of the model
    in_phase = dict(good, **{"va_dm.txt": capacitance_text("common")})
    negative = dict(good, **{"va_cm.txt": capacitance_text("common", {"dbl": 0.7e-12, "va": -0.7e-12})})

    header, row = good["va_cm.txt"].splitlines()
    garbled = dict(good, **{"va_cm.txt": header + "\n" + row.strip().rsplit(" ", 1)[0] + " abc \n"})
    missing = {name: text for name, text in good.items() if name != "va_cm.txt"}
    mismatch = post_files([0.010], mismatch=1)
    return {"good": good, "no_50mv": no_50mv, "in_phase": in_phase, "negative": negative,
            "garbled": garbled, "missing": missing, "mismatch": mismatch}


def log_text(figures):
    return "va: record      amplitude\n" + "".join(f"{name} = {value:.10g}\n" for name, value in figures.items())


def edge_value(extracted, kind, tolerance, direction, past):
    # the model just past (or just inside) its tolerance, above or below the cell
    margin = tolerance * (1 + STEP if past else 1 - STEP)
    if kind == "relative":
        return extracted * (1 + direction * margin)
    return extracted + direction * margin


def check_cases():
    found = {"good": log_text(FIGURES)}
    for figure, extracted, modelled, kind, tolerance in EDGES:
        for direction, side in ((1, "above"), (-1, "below")):
            for past, reach in ((True, "past"), (False, "inside")):
                figures = dict(FIGURES)
                figures[modelled] = edge_value(FIGURES[extracted], kind, tolerance, direction, past)
                found[f"{figure}_{side}_{reach}"] = log_text(figures)

    # a value that is no number, and a figure left out
    found["garbled"] = log_text(FIGURES).replace("gm0_va_us = 178.231", "gm0_va_us = 178.2.31")
    found["short"] = log_text({name: value for name, value in FIGURES.items() if name != "p1db_va_mv"})
    return found


PENDING = {
    "none": "# Items that fail now\nunbuilt:bench:drift             the drift testbench is not built yet\n",
    "gm0": "# Items that fail now\nmisses:va_gm0                   the model's Gm(0) is outside 5% of the cell's\n",
    "wild": "misses:va_*                     every figure of the model check\n",
}


def write_text(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def write_run(folder, figures=RUN_FIGURES, report=None, inputs=RUN_INPUTS):
    """A finished whole run of signoff/doublet.toml under folder/run, with its built files under folder/root."""
    folder = Path(folder)
    run, root = folder / "run", folder / "root"
    for name, text in inputs.items():
        write_text(root / name, text)
    for log, values in figures.items():
        write_text(run / "spec" / "dc" / "tt" / log, "".join(f"{name} = {value}\n" for name, value in values.items()))
    digests = {name: hashlib.sha256(text.encode()).hexdigest() for name, text in inputs.items()}
    if report is None:
        report = {"version": "1.6c", "name": "doublet", "top": None, "verdict": "PASS", "release": False,
                  "not_run": [], "figures": {}, "checks": {"spec": {}, "lvs": {}}, "inputs": digests}
    write_text(run / "report.json", json.dumps(report, indent=1) + "\n")
    return run, root


def all_cases():
    texts = {f"post/{name}/{file}": text for name, files in post_cases().items() for file, text in files.items()}
    texts.update({f"check/{name}/spec/va/tt/post.log": text for name, text in check_cases().items()})
    texts.update({f"pending/{name}": text for name, text in PENDING.items()})
    return texts


def main():
    for name in ("post", "check", "pending"):
        shutil.rmtree(ROOT / name, ignore_errors=True)
    texts = all_cases()
    for name, text in texts.items():
        write_text(ROOT / name, text)
    print(f"generate: wrote {len(texts)} files under post/, check/ and pending/")


if __name__ == "__main__":
    main()
