# Harmonic signature post-processing

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .runs import pick_folder, run_post

USAGE = """usage: python -m kritanh.analysis.sig [RUN_FOLDER]

Reads the sig testbench's transient signature in the run folder and prints its
figures. Without a folder it reads $SIGNOFF_DIR.
"""

SETTINGS_FILE = "sig.txt"
AC_FILE = "sig_ac.txt"
AC_HEADER = ["frequency", "gdbl", "gdbl", "gref", "gref"]
RECORD_HEADER = ["time", "vid", "idbl", "iref", "ilin"]
SETTING_KEYS = ["frequency", "periods", "points", "settle", "mismatch", "count"]
INTEGER_KEYS = ["periods", "points", "mismatch", "count", "long"]
# The long form of the deck (--at long=1) writes long = 1, the short form leaves it out
OPTIONAL_KEYS = {"long": 0}

MIN_POINTS = 64
MIN_COUNT = 3
MAX_COUNT = 9
LONG_MAX_COUNT = 40
HIGHEST_HARMONIC = 5
STEP_TOLERANCE = 1e-3
FREQUENCY_TOLERANCE = 1e-6
COHERENCE_LIMIT_DB = -80.0
FLOOR_LIMIT_DBC = -80.0
COMPRESSION_DB = -1.0
AMPLITUDE_10MV = 0.010
AMPLITUDE_50MV = 0.050
# The tutorial's test level of -50 dBV, which only the long form records
AMPLITUDE_TEST = 10 ** (-50 / 20)
AMPLITUDE_TOLERANCE = 0.01
DUPLICATE_TOLERANCE = 1e-6

CELLS = [("dbl", "doublet (idbl)"), ("ref", "reference pair (iref)")]


class SigPostError(Exception):
    pass


@dataclass(frozen=True)
class Settings:
    frequency: float
    periods: int
    points: int
    settle: float
    mismatch: bool
    count: int
    long: bool = False


@dataclass(frozen=True)
class Record:
    path: Path
    vid: np.ndarray
    idbl: np.ndarray
    iref: np.ndarray
    ilin: np.ndarray


@dataclass
class Measurement:
    path: Path
    amplitude: float
    floor: float
    compression: dict
    hd2: dict
    hd3: dict


@dataclass
class Signature:
    figures: dict
    table: list
    notes: list = field(default_factory=list)

    def lines(self):
        return self.table + self.notes + [f"{name} = {value:.6g}" for name, value in self.figures.items()]


def decibels(ratio):
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(ratio))


def read_text(path):
    if not path.is_file():
        raise SigPostError(f"{path}: file not found")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SigPostError(f"{path}: cannot be read ({error})") from error


def read_settings(path):
    path = Path(path)
    values = {}

    # parse the key = value lines
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        key, equals, text = line.partition("=")
        key, text = key.strip(), text.strip()
        if not equals or not key or not text:
            raise SigPostError(f"{path}: line {number} is not of the form key = value ({line.strip()})")
        if key not in SETTING_KEYS and key not in OPTIONAL_KEYS:
            raise SigPostError(f"{path}: line {number} has the unknown key {key}")
        if key in values:
            raise SigPostError(f"{path}: line {number} repeats the key {key}")
        try:
            value = float(text)
        except ValueError as error:
            raise SigPostError(f"{path}: line {number} is not numeric ({line.strip()})") from error
        if not math.isfinite(value):
            raise SigPostError(f"{path}: line {number} holds a non-finite value ({line.strip()})")
        if key in INTEGER_KEYS and not value.is_integer():
            raise SigPostError(f"{path}: {key} must be an integer, got {text}")
        values[key] = value
    missing = [key for key in SETTING_KEYS if key not in values]
    if missing:
        raise SigPostError(f"{path}: missing key {', '.join(missing)}")

    for key, default in OPTIONAL_KEYS.items():
        values.setdefault(key, default)
    for key in ("mismatch", "long"):
        if values[key] not in (0, 1):
            raise SigPostError(f"{path}: {key} must be 0 or 1, got {values[key]:g}")
    settings = Settings(
        frequency=values["frequency"],
        periods=int(values["periods"]),
        points=int(values["points"]),
        settle=values["settle"],
        mismatch=values["mismatch"] == 1,
        count=int(values["count"]),
        long=values["long"] == 1,
    )
    check_settings(settings, path)
    return settings


def check_settings(settings, source):
    frequency, periods, points = settings.frequency, settings.periods, settings.points
    if frequency <= 0:
        raise SigPostError(f"{source}: frequency must be positive, got {frequency:g} Hz")
    if settings.settle < 0:
        raise SigPostError(f"{source}: settle must not be negative, got {settings.settle:g}")
    if periods < 1:
        raise SigPostError(f"{source}: periods must be at least 1, got {periods}")
    if points < MIN_POINTS:
        raise SigPostError(f"{source}: {points} points, at least {MIN_POINTS} are needed")

    # check coherence and keep harmonic 5 below Nyquist
    if math.gcd(periods, points) != 1:
        raise SigPostError(
            f"{source}: periods {periods} and points {points} share the factor "
            f"{math.gcd(periods, points)}, so the record is not coherently sampled"
        )
    if not HIGHEST_HARMONIC * periods < points / 2:
        raise SigPostError(
            f"{source}: harmonic {HIGHEST_HARMONIC} sits in bin {HIGHEST_HARMONIC * periods}, "
            f"which is not below Nyquist at {points} points"
        )

    # check the record count
    if settings.mismatch and settings.count != 1:
        raise SigPostError(f"{source}: a mismatch run needs count 1, got {settings.count}")
    if settings.mismatch and settings.long:
        raise SigPostError(f"{source}: a mismatch run has no long form")
    most = LONG_MAX_COUNT if settings.long else MAX_COUNT
    if not settings.mismatch and not MIN_COUNT <= settings.count <= most:
        raise SigPostError(
            f"{source}: count {settings.count} is outside {MIN_COUNT} to {most}"
            + (" of the long form" if settings.long else "")
        )


def read_table(path, header, rows):
    path = Path(path)
    lines = read_text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SigPostError(f"{path}: file is empty")

    # check the header
    names = lines[0].split()
    if names != header:
        raise SigPostError(
            f"{path}: header names {' '.join(names) or 'nothing'}, expected {' '.join(header)}"
        )

    # parse the rows
    table = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SigPostError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(text) for text in fields]
        except ValueError as error:
            raise SigPostError(f"{path}: line {number} is not numeric ({line.strip()})") from error
        if not all(math.isfinite(value) for value in values):
            raise SigPostError(f"{path}: line {number} holds a non-finite value ({line.strip()})")
        table.append(values)
    if len(table) != rows:
        raise SigPostError(f"{path}: {len(table)} data rows, expected {rows}")
    return np.array(table)


def read_gm(path, settings):
    row = read_table(path, AC_HEADER, 1)[0]
    if abs(row[0] / settings.frequency - 1) > FREQUENCY_TOLERANCE:
        raise SigPostError(
            f"{path}: ac point at {row[0]:.6g} Hz, the record runs at {settings.frequency:.6g} Hz"
        )
    gm_dbl, gm_ref = math.hypot(row[1], row[2]), math.hypot(row[3], row[4])
    for name, gm in (("gdbl", gm_dbl), ("gref", gm_ref)):
        if not gm > 0:
            raise SigPostError(f"{path}: |{name}| is {gm:.6g} A/V, it must be positive")
    return gm_dbl, gm_ref


def read_record(path, settings):
    path = Path(path)
    points = settings.points
    table = read_table(path, RECORD_HEADER, points + 1)
    time = table[:, 0]

    # check the time grid
    step = settings.periods / (settings.frequency * points)
    start = settings.settle / settings.frequency
    end = (settings.settle + settings.periods) / settings.frequency
    if abs(time[0] - start) > STEP_TOLERANCE * step:
        raise SigPostError(f"{path}: record starts at {time[0]:.9g} s, expected {start:.9g} s")
    if abs(time[-1] - end) > STEP_TOLERANCE * step:
        raise SigPostError(f"{path}: record ends at {time[-1]:.9g} s, expected {end:.9g} s")
    deviation = np.abs(np.diff(time) / step - 1)
    if np.max(deviation) > STEP_TOLERANCE:
        row = int(np.argmax(deviation)) + 3
        raise SigPostError(
            f"{path}: time step is not uniform at line {row} "
            f"({np.max(deviation):.3g} of a step off, limit {STEP_TOLERANCE:g})"
        )

    # drop the closing sample, which repeats the first period's phase
    return Record(path, *(table[:points, column] for column in range(1, 5)))


def amplitudes(samples):
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / samples.size
    spectrum[0] /= 2
    if samples.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def measure(record, settings, gm):
    periods = settings.periods
    source = record.path

    # check the input tone
    spectrum = amplitudes(record.vid)
    amplitude = spectrum[periods]
    if not amplitude > 0:
        raise SigPostError(f"{source}: vid has no component at the fundamental")
    rest = np.delete(spectrum, [0, periods])
    leakage = decibels(math.sqrt(np.sum(rest**2)) / amplitude)
    if leakage > COHERENCE_LIMIT_DB:
        raise SigPostError(
            f"{source}: vid is not a coherent sine, content outside DC and bin {periods} "
            f"is at {leakage:.1f} dBc, limit {COHERENCE_LIMIT_DB:g} dBc"
        )

    # find the floor of the method
    spectrum = amplitudes(record.ilin)
    if not spectrum[periods] > 0:
        raise SigPostError(f"{source}: ilin has no component at the fundamental")
    harmonics = [spectrum[order * periods] for order in range(2, HIGHEST_HARMONIC + 1)]
    floor = decibels(max(harmonics) / spectrum[periods])
    if not math.isfinite(floor):
        raise SigPostError(f"{source}: harmonics 2 to {HIGHEST_HARMONIC} of ilin are exactly zero")

    # measure each cell
    compression, hd2, hd3 = {}, {}, {}
    for (cell, name), samples in zip(CELLS, (record.idbl, record.iref)):
        spectrum = amplitudes(samples)
        fundamental = spectrum[periods]
        if not fundamental > 0:
            raise SigPostError(f"{source}: the {name} has no component at the fundamental")
        compression[cell] = decibels(fundamental / (gm[cell] * amplitude))
        hd2[cell] = decibels(spectrum[2 * periods] / fundamental)
        hd3[cell] = decibels(spectrum[3 * periods] / fundamental)
    return Measurement(source, amplitude, floor, compression, hd2, hd3)


def find_point(measurements, target, required):
    near = [item for item in measurements if abs(item.amplitude / target - 1) <= AMPLITUDE_TOLERANCE]
    if len(near) > 1 or (required and not near):
        names = ", ".join(item.path.name for item in near) or "none"
        raise SigPostError(
            f"{'exactly one record must' if required else 'at most one record may'} lie within "
            f"{AMPLITUDE_TOLERANCE:.0%} of {target * 1e3:g} mV, found {len(near)} ({names})"
        )
    return near[0] if near else None


def find_1db(measurements, cell, name):
    levels = [decibels(item.amplitude) for item in measurements]
    gains = [item.compression[cell] for item in measurements]

    # interpolate in dBV across the first bracketing pair
    for index in range(len(measurements) - 1):
        if gains[index] > COMPRESSION_DB >= gains[index + 1]:
            fraction = (gains[index] - COMPRESSION_DB) / (gains[index] - gains[index + 1])
            return levels[index] + fraction * (levels[index + 1] - levels[index])
    raise SigPostError(
        f"the {name} does not bracket {COMPRESSION_DB:g} dB compression, C runs from "
        f"{max(gains):+.3f} to {min(gains):+.3f} dB over "
        f"{measurements[0].amplitude * 1e3:.4g} to {measurements[-1].amplitude * 1e3:.4g} mV"
    )


def floored(value, item, figure, notes):
    if value >= item.floor:
        return value
    notes.append(
        f"sig: {figure} measured {value:.1f} dBc, under the {item.floor:.1f} dBc floor of "
        f"{item.path.name}, so it is printed as that floor, an upper bound"
    )
    return item.floor


def tabulate(measurements):
    def bounded(value, floor):
        return f"<{floor:.1f}" if value < floor else f"{value:.1f}"

    table = [
        "sig: record      amplitude          C dbl    C ref    HD2 dbl  HD2 ref  HD3 dbl  HD3 ref  floor",
        "sig:             mV       dBV       dB       dB       dBc      dBc      dBc      dBc      dBc",
    ]
    for item in measurements:
        cells = [f"{item.compression[cell]:+.3f}" for cell, _ in CELLS]
        cells += [bounded(item.hd2[cell], item.floor) for cell, _ in CELLS]
        cells += [bounded(item.hd3[cell], item.floor) for cell, _ in CELLS]
        table.append(
            f"sig: {item.path.name:<11} {item.amplitude * 1e3:<8.3f} {decibels(item.amplitude):<9.2f} "
            + " ".join(f"{text:<8}" for text in cells)
            + f" {item.floor:.1f}"
        )
    return table


def analyse(settings, gm, records):
    measurements = sorted((measure(record, settings, gm) for record in records), key=lambda item: item.amplitude)
    for lower, upper in zip(measurements[:-1], measurements[1:]):
        if upper.amplitude <= lower.amplitude * (1 + DUPLICATE_TOLERANCE):
            raise SigPostError(
                f"{lower.path.name} and {upper.path.name} share the amplitude {lower.amplitude * 1e3:.6g} mV"
            )

    # check the floor of every record
    worst = max(measurements, key=lambda item: item.floor)
    if worst.floor > FLOOR_LIMIT_DBC:
        raise SigPostError(
            f"{worst.path}: floor of the method is {worst.floor:.2f} dBc at "
            f"{worst.amplitude * 1e3:.4g} mV, limit {FLOOR_LIMIT_DBC:g} dBc"
        )

    point = find_point(measurements, AMPLITUDE_10MV, required=True)
    notes = []
    if settings.mismatch:
        figures = {
            "hd2_dbc": floored(point.hd2["dbl"], point, "hd2_dbc", notes),
            "floor_dbc": worst.floor,
        }
    else:
        p1db = {cell: find_1db(measurements, cell, name) for cell, name in CELLS}
        figures = {
            "hd3_dbc": floored(point.hd3["dbl"], point, "hd3_dbc", notes),
            "p1db_ratio": 10 ** ((p1db["dbl"] - p1db["ref"]) / 20),
            "p1db_dbv": p1db["dbl"],
            "p1db_ref_dbv": p1db["ref"],
            "hd3_ref_10mv_dbc": floored(point.hd3["ref"], point, "hd3_ref_10mv_dbc", notes),
            "floor_dbc": worst.floor,
        }
        # add HD3 at the optional points
        for target, label in ((AMPLITUDE_50MV, "50mv"), (AMPLITUDE_TEST, "m50dbv")):
            point = find_point(measurements, target, required=False)
            if point is not None:
                for cell, _ in CELLS:
                    name = f"hd3_{cell}_{label}_dbc"
                    figures[name] = floored(point.hd3[cell], point, name, notes)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise SigPostError(f"{name} is not finite")
    return Signature(figures, tabulate(measurements), notes)


def load(folder):
    folder = Path(folder)
    settings = read_settings(folder / SETTINGS_FILE)
    gm_dbl, gm_ref = read_gm(folder / AC_FILE, settings)
    records = [read_record(folder / f"sig_{number}.txt", settings) for number in range(1, settings.count + 1)]
    return settings, {"dbl": gm_dbl, "ref": gm_ref}, records


def run(folder):
    return analyse(*load(folder))


def work(argv):
    folder = pick_folder(argv, SigPostError)
    if not folder.is_dir():
        raise SigPostError(f"{folder}: folder not found")
    return run(folder).lines()


def main(argv=None):
    return run_post("sig", argv, USAGE, SigPostError, work)


if __name__ == "__main__":
    sys.exit(main())
