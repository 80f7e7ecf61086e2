# Verilog-A model testbench post-processing

import math
import sys
from pathlib import Path

from . import sig
from .runs import pick_folder, read_columns, run_post

USAGE = """usage: python -m kritanh.analysis.va [RUN_FOLDER]

Reads the va testbench's signature and input currents in the run folder and
prints the figures of the extracted doublet and of its Verilog-A model side by
side. Without a folder it reads $SIGNOFF_DIR.
"""

CELLS = ["dbl", "va"]
DIFFERENTIAL_FILE = "va_dm.txt"
COMMON_FILE = "va_cm.txt"
DRIVE_TOLERANCE = 1e-6

FIGURES = [
    "gm0_dbl_us", "gm0_va_us", "p1db_dbl_mv", "p1db_va_mv", "hd3_50mv_dbl_dbc", "hd3_50mv_va_dbc",
    "cin_dbl_ff", "cin_va_ff", "cincm_dbl_ff", "cincm_va_ff",
    "hd3_10mv_dbl_dbc", "hd3_10mv_va_dbc", "floor_dbc",
]

# The deck writes the sig testbench's files with the model in the reference
# pair's columns, so these are the sig post's names for the model's figures.
SIG_NAMES = {
    "hd3_dbc": "hd3_10mv_dbl_dbc",
    "hd3_ref_10mv_dbc": "hd3_10mv_va_dbc",
    "hd3_dbl_50mv_dbc": "hd3_50mv_dbl_dbc",
    "hd3_ref_50mv_dbc": "hd3_50mv_va_dbc",
    "floor_dbc": "floor_dbc",
}


class VaPostError(Exception):
    pass


def capacitance_header(cells):
    names = ["vp", "vn"] + [f"{side}{cell}" for cell in cells for side in ("p", "n")]
    return ["frequency"] + [name for name in names for _ in range(2)]


def read_capacitance(path, cells, mode):
    """Capacitance that each input of each cell presents to the drive of one .ac point, in F.

    mode is "differential" (inp and inn in antiphase) or "common" (in phase). The file
    holds v(inp), v(inn) and the current into each cell's inp and inn, as real and
    imaginary parts.
    """
    table = read_columns(path, capacitance_header(cells), VaPostError)
    if len(table) != 1:
        raise VaPostError(f"{path}: {len(table)} data rows, expected 1")
    frequency, values = table[0][0], table[0][1:]
    if not frequency > 0:
        raise VaPostError(f"{path}: frequency is {frequency:g} Hz, it must be positive")
    phasors = values[0::2] + 1j * values[1::2]
    vp, vn, currents = phasors[0], phasors[1], phasors[2:]

    # check the drive
    if mode == "differential":
        wanted, stray = vp - vn, vp + vn
    elif mode == "common":
        wanted, stray = vp + vn, vp - vn
    else:
        raise VaPostError(f"unknown drive {mode!r}")
    if not abs(wanted) > 0 or abs(stray) > DRIVE_TOLERANCE * abs(wanted):
        raise VaPostError(
            f"{path}: v(inp) {abs(vp):.6g} V and v(inn) {abs(vn):.6g} V are not a {mode} drive"
        )

    # take the mean of both inputs
    omega = 2 * math.pi * frequency
    found = {}
    for index, cell in enumerate(cells):
        into_p, into_n = currents[2 * index], currents[2 * index + 1]
        capacitance = ((into_p / vp).imag + (into_n / vn).imag) / (2 * omega)
        if not capacitance > 0:
            raise VaPostError(f"{path}: the input capacitance of {cell} is {capacitance:.6g} F, it must be positive")
        found[cell] = float(capacitance)
    return found


def from_sig(error):
    return VaPostError(str(error).replace("reference pair", "model"))


def analyse(folder):
    folder = Path(folder)
    try:
        settings, gm, records = sig.load(folder)
        if settings.mismatch:
            raise VaPostError(f"{folder / sig.SETTINGS_FILE}: the va testbench runs without mismatch")
        signature = sig.analyse(settings, gm, records)
    except sig.SigPostError as error:
        raise from_sig(error) from error
    found = signature.figures
    if "hd3_dbl_50mv_dbc" not in found:
        raise VaPostError(f"{folder}: no record lies within 1% of 50 mV")

    # rename the sig figures
    figures = {
        "gm0_dbl_us": gm["dbl"] * 1e6,
        "gm0_va_us": gm["ref"] * 1e6,
        "p1db_dbl_mv": 10 ** (found["p1db_dbv"] / 20) * 1e3,
        "p1db_va_mv": 10 ** (found["p1db_ref_dbv"] / 20) * 1e3,
    }
    figures.update({name: found[sig_name] for sig_name, name in SIG_NAMES.items()})

    # read the input capacitance under both drives
    differential = read_capacitance(folder / DIFFERENTIAL_FILE, CELLS, "differential")
    common = read_capacitance(folder / COMMON_FILE, CELLS, "common")
    for cell in CELLS:
        figures[f"cin_{cell}_ff"] = differential[cell] * 1e15
        figures[f"cincm_{cell}_ff"] = common[cell] * 1e15

    for name, value in figures.items():
        if not math.isfinite(value):
            raise VaPostError(f"{name} is not finite")

    # relabel the signature table and its notes
    table = [line.replace("sig:", "va:", 1) for line in signature.table]
    for column in ("C", "HD2", "HD3"):
        table[0] = table[0].replace(f"{column} ref", f"{column} va ")
    notes = []
    for note in signature.notes:
        for sig_name, name in SIG_NAMES.items():
            note = note.replace(f" {sig_name} ", f" {name} ")
        notes.append(note.replace("sig:", "va:", 1))
    return figures, table + notes


def work(argv):
    folder = pick_folder(argv, VaPostError)
    if not folder.is_dir():
        raise VaPostError(f"{folder}: folder not found")
    figures, lines = analyse(folder)
    return lines + [f"{name} = {figures[name]:.6g}" for name in FIGURES]


def main(argv=None):
    return run_post("va", argv, USAGE, VaPostError, work)


if __name__ == "__main__":
    sys.exit(main())
