# Drift post test case generator
#
# Every file under tests/cases/drift is written by this script, one folder for
# each case. Run it with the project's Python to rewrite them.

import shutil
from pathlib import Path

import numpy as np

US = 1e-6
TEMPERATURES = (-40, 0, 27, 85, 125)
STEP = 1e-3
NOMINAL = 10e-6

# Gm in uS and the current of one tail in uA at each temperature, near the extracted cell's
GM_RISING = {-40: 150.0, 0: 165.0, 27: 175.0, 85: 190.0, 125: 200.0}
GM_FALLING = {-40: 200.0, 0: 190.0, 27: 175.0, 85: 165.0, 125: 150.0}
GM_INNER = {-40: 170.0, 0: 180.0, 27: 175.0, 85: 160.0, 125: 165.0}
TAILS = {-40: 7.0, 0: 8.8, 27: 10.0, 85: 12.5, 125: 14.3}

SWEEP_HEADER = " v-sweep           idiff             tail              celsius          "
START_HEADER = " time              tail              celsius          "


def row(values):
    return "".join(f"{value: .10e} " for value in values)


def sweep_text(gm_us, tail_ua, temp, celsius=None, departure=0.0, volts=None):
    """A sweep of plus and minus 1 mV whose tail sum departs by departure at the +1 mV point."""
    volts = np.array([-STEP, 0.0, STEP]) if volts is None else np.asarray(volts)
    celsius = temp if celsius is None else celsius
    lines = [SWEEP_HEADER]
    for index, v in enumerate(volts):
        idiff = gm_us * 1e-6 * v + 2e-3 * v ** 2
        tail = 2 * tail_ua * 1e-6 * (1 + (departure if index == len(volts) - 1 else 0.0))
        lines.append(row((v, idiff, tail, celsius)))
    return "\n".join(lines) + "\n"


def start_text(tail_ua, temp, celsius=None, deviation=0.0, end=40.0):
    """A start-up record that ramps to a tail sum deviation away from the sweep's and holds it."""
    celsius = temp if celsius is None else celsius
    time = np.arange(0.0, end + 1e-9, 4.0)
    final = 2 * tail_ua * 1e-6 / (1 + deviation)
    lines = [START_HEADER]
    for moment in time:
        lines.append(row((moment * US, final * min(moment / 10.0, 1.0), celsius)))
    return "\n".join(lines) + "\n"


def folder_files(gm=GM_RISING, tails=TAILS, sweeps=None, starts=None):
    files = {}
    for temp in TEMPERATURES:
        files[f"sweep_{temp}.txt"] = sweep_text(gm[temp], tails[temp], temp)
        files[f"start_{temp}.txt"] = start_text(tails[temp], temp)
    files.update(sweeps or {})
    files.update(starts or {})
    return files


def replace_line(text, number, old, new):
    lines = text.splitlines(keepends=True)
    assert old in lines[number - 1], (number, old)
    lines[number - 1] = lines[number - 1].replace(old, new, 1)
    return "".join(lines)


def without(files, name):
    files = dict(files)
    del files[name]
    return files


def cases():
    good = folder_files()
    sweep_cold = good["sweep_-40.txt"]
    start_cold = good["start_-40.txt"]
    return {
        # runs that the post judges
        "good": good,
        "falling": folder_files(gm=GM_FALLING),
        "inner": folder_files(gm=GM_INNER),
        "tail_under_half": folder_files(tails=TAILS | {-40: 4.999}),
        "tail_over_half": folder_files(tails=TAILS | {-40: 5.001}),
        "started_over": folder_files(starts={"start_85.txt": start_text(TAILS[85], 85, deviation=0.0101)}),
        "started_under": folder_files(starts={"start_85.txt": start_text(TAILS[85], 85, deviation=-0.0101)}),
        "started_inside": folder_files(starts={"start_85.txt": start_text(TAILS[85], 85, deviation=0.0099)}),
        "sweep_departs": folder_files(sweeps={"sweep_0.txt": sweep_text(GM_RISING[0], TAILS[0], 0, departure=0.0101)}),
        "sweep_inside": folder_files(sweeps={"sweep_0.txt": sweep_text(GM_RISING[0], TAILS[0], 0, departure=0.0099)}),
        "temp_not_set": folder_files(sweeps={"sweep_-40.txt": sweep_text(GM_RISING[-40], TAILS[-40], -40, celsius=27)}),
        "temp_just_off": folder_files(sweeps={"sweep_125.txt": sweep_text(GM_RISING[125], TAILS[125], 125, celsius=125.0011)}),
        "temp_just_inside": folder_files(sweeps={"sweep_125.txt": sweep_text(GM_RISING[125], TAILS[125], 125, celsius=125.0009)}),
        "start_temp_not_set": folder_files(starts={"start_125.txt": start_text(TAILS[125], 125, celsius=27)}),
        "negative_gm": folder_files(gm=GM_RISING | {27: -175.0}),
        "no_zero_sample": folder_files(sweeps={"sweep_27.txt": sweep_text(GM_RISING[27], TAILS[27], 27, volts=[-1.5e-3, -0.5e-3, 0.5e-3, 1.5e-3])}),
        "start_ends_early": folder_files(starts={"start_0.txt": start_text(TAILS[0], 0, end=28.0)}),

        # runs that cannot be read
        "missing_sweep": without(good, "sweep_85.txt"),
        "missing_start": without(good, "start_0.txt"),
        "garbled_sweep": good | {"sweep_-40.txt": replace_line(sweep_cold, 3, "e+00 ", "e+0G ")},
        "short_line": good | {"start_-40.txt": replace_line(start_cold, 5, start_cold.splitlines()[4].split()[2], "")},
        "nan_sweep": good | {"sweep_-40.txt": replace_line(sweep_cold, 2, sweep_cold.splitlines()[1].split()[1], "nan")},
        "wrong_header": good | {"sweep_27.txt": good["sweep_27.txt"].replace("idiff             tail", "tail              idiff", 1)},
        "empty_start": good | {"start_125.txt": ""},
    }


def main():
    root = Path(__file__).resolve().parent
    for name, files in cases().items():
        folder = root / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir()
        for file_name, text in files.items():
            (folder / file_name).write_text(text)
        print(f"generate: wrote {name} ({len(files)} files)")


if __name__ == "__main__":
    main()
