# Harmonic signature post test case generator
#
# Every file in the folders beside this script is written by it. Run it with
# the project's Python to rewrite them.

import math
import shutil
from pathlib import Path

import numpy as np

FREQUENCY = 1e5
PERIODS = 3
POINTS = 128
SETTLE = 5
UT = 25.85e-3
SLOPE = 1.4
RATIO = 3.75
TAIL = 10e-6
RESISTANCE = 100e3
FLOOR_DBC = -100.0
LADDER = [0.010, 0.045, 0.050, 0.056, 0.090, 0.100, 0.112]

AC_HEADER = " frequency       gdbl            gdbl            gref            gref           \n"
RECORD_HEADER = " time            vid             idbl            iref            ilin           \n"


# model the weak-inversion cells
def reference(v):
    return 2 * TAIL * np.tanh(v / (2 * SLOPE * UT))


def doublet(v):
    shift = SLOPE * UT * math.log(RATIO)
    scale = 2 * SLOPE * UT
    return TAIL * (np.tanh((v + shift) / scale) + np.tanh((v - shift) / scale))


GM_REF = 2 * TAIL / (2 * SLOPE * UT)
GM_DBL = GM_REF / math.cosh(math.log(RATIO) / 2) ** 2


def record(
    amplitude,
    idbl=doublet,
    iref=reference,
    floor_dbc=FLOOR_DBC,
    floor_harmonic=3,
    drift=1.0,
    spur_dbc=None,
    periods=PERIODS,
    points=POINTS,
    settle=SETTLE,
):
    # sample the drive on the record grid, end point included
    time = (settle + periods * np.arange(points + 1) / points) / FREQUENCY
    phase = 2 * np.pi * FREQUENCY * time
    vid = amplitude * np.sin(drift * phase)
    if spur_dbc is not None:
        vid = vid + amplitude * 10 ** (spur_dbc / 20) * np.sin((periods + 1) / periods * phase)

    # plant the method floor in the linear element
    ilin = vid / RESISTANCE + amplitude / RESISTANCE * 10 ** (floor_dbc / 20) * np.sin(floor_harmonic * phase)
    return {"time": time, "vid": vid, "idbl": idbl(vid), "iref": iref(vid), "ilin": ilin}


def row(*values):
    return "".join(f" {value:.8e}" for value in values) + " \n"


def record_text(columns):
    names = ["time", "vid", "idbl", "iref", "ilin"]
    return RECORD_HEADER + "".join(row(*values) for values in zip(*(columns[name] for name in names)))


def files(
    records,
    mismatch=0,
    count=None,
    periods=PERIODS,
    points=POINTS,
    settle=SETTLE,
    gm_dbl=GM_DBL,
    gm_ref=GM_REF,
):
    count = len(records) if count is None else count
    settings = {
        "frequency": f"{FREQUENCY:g}",
        "periods": periods,
        "points": points,
        "settle": settle,
        "mismatch": mismatch,
        "count": count,
    }
    texts = {"sig.txt": "".join(f"{key} = {value}\n" for key, value in settings.items())}

    # give the ac point a small phase so that both parts are used
    angle = -0.02
    texts["sig_ac.txt"] = AC_HEADER + row(
        FREQUENCY,
        gm_dbl * math.cos(angle),
        gm_dbl * math.sin(angle),
        gm_ref * math.cos(angle),
        gm_ref * math.sin(angle),
    )
    for number, columns in enumerate(records, start=1):
        texts[f"sig_{number}.txt"] = record_text(columns)
    return texts


def write(folder, texts):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
    return folder


def cases():
    good = files([record(amplitude) for amplitude in LADDER])
    mismatch = files([record(0.010)], mismatch=1)

    # drive the 10 mV record at 1.01 times the frequency
    noncoherent = files([record(0.010, drift=1.01)], mismatch=1)

    nan = dict(mismatch)
    lines = nan["sig_1.txt"].splitlines(keepends=True)
    fields = lines[40].split()
    fields[2] = "nan"
    lines[40] = " " + " ".join(fields) + " \n"
    nan["sig_1.txt"] = "".join(lines)
    return {"good": good, "mismatch": mismatch, "noncoherent": noncoherent, "nan": nan}


def main():
    root = Path(__file__).resolve().parent
    for name, texts in cases().items():
        shutil.rmtree(root / name, ignore_errors=True)
        write(root / name, texts)
        print(f"generate: wrote {name}/ with {len(texts)} files")


if __name__ == "__main__":
    main()
