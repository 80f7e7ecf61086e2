# Doublet datasheet generator

import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bias, dc, sig
from .model_check import CheckError, read_figure
from .runs import read_columns

USAGE = """Writes doc/datasheet.md and its plots from the runs it names. It only reads
runs and fails, naming the run or file, when one is missing or cannot be read."""

CONFIG = "signoff/doublet.toml"
SIGNOFF_RUN = "build/signoff/doublet"
LONG_RUN = "build/study/long"
DRIFT_RUN = "build/study/drift_tc"
VA_RUN = "build/study/va"
VA_LOG = "spec/va/tt/post.log"
OUT = "doc/datasheet.md"
PLOTS = "doc/datasheet"
CELL = "doublet"

RUN_KEYS = ["command", "commit"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
DRIFT_HEADER = ["temp_c", "gm_us", "tail_ua"]
VA_HEADER = ["figure", "extracted", "model", "difference", "unit", "tolerance", "result"]
DENSITY_HEADER = ["frequency", "inoise_spectrum", "onoise_spectrum"]

DECK_BENCHES = ["dc", "sig", "noise", "bias"]
OUTPUT_SOURCES = ["Vdp", "Vdn", "Vrp", "Vrn"]
DRIFT_ROW = "gm_drift"
DRIFT_SPAN = (-40.0, 125.0)
DRIFT_REFERENCE_C = 27.0
DRIFT_SUPPLIES = ("1.62", "1.8", "1.98")
DENSITY_SPAN = (1e3, 100e6)
SPOT_FREQUENCY = 1e6
FREQUENCY_TOLERANCE = 1e-6
SPOT_TOLERANCE_DB = 0.01
PNG_LIMIT = 300_000
LAYOUT_WIDTH_PX = 800
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

INCLUDE_DEPTH = 4

SAMPLE = re.compile(r"^(\S+) sample \d+$")


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    command: str
    commit: str
    more: tuple = ()

    def cite(self):
        extra = "".join(f", {key} `{value}`" for key, value in self.more)
        return f"`{self.command}` at commit `{self.commit}`{extra}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    own: bool


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    label: str
    corners: tuple | None
    reason: str
    samples: int


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Config:
    name: str
    corners: list
    rows: list
    layout: str


@dataclass
class Report:
    name: str
    verdict: str
    corners: list
    figures: dict
    inputs: dict


@dataclass
class Summary:
    row: Row
    cells: dict = field(default_factory=dict)
    least: Value | None = None
    margin: float | None = None
    status: str = ""


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found ({what})")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read ({error})") from error


def read_run(folder, what):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: run folder not found ({what})")
    path = folder / "run.txt"
    keys = {}

    # parse the key = value lines
    for number, line in enumerate(read_text(path, f"names the {what}").splitlines(), start=1):
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if not equals or not key or not value:
            raise DatasheetError(f"{path}: line {number} is not of the form key = value ({line.strip()})")
        if not key.isidentifier():
            raise DatasheetError(f"{path}: line {number} has the key {key!r}, which is no plain name")
        if key in keys:
            raise DatasheetError(f"{path}: line {number} repeats the key {key}")
        keys[key] = value
    missing = [key for key in RUN_KEYS if key not in keys]
    if missing:
        raise DatasheetError(f"{path}: missing key {', '.join(missing)}")
    if len(keys["commit"].split()) != 1:
        raise DatasheetError(f"{path}: commit is not one word ({keys['commit']})")
    more = tuple((key, value) for key, value in keys.items() if key not in RUN_KEYS)
    return Run(folder, keys["command"], keys["commit"], more)


def load_toml(path):
    try:
        return tomllib.loads(read_text(path, "the sign-off configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from error


def merge(into, data, path):
    for key, value in data.items():
        if key == "include":
            continue
        if key not in into:
            into[key] = value
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, path)
        else:
            raise DatasheetError(f"{path}: sets {key} again, which an included file already sets")


def to_float(value, what, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: {what} is not a number ({value!r})")
    return float(value)


def load_included(path, root, depth=0):
    """A configuration with every file it includes merged ahead of its own entries, to any depth."""
    if depth > INCLUDE_DEPTH:
        raise DatasheetError(f"{path}: includes nest deeper than {INCLUDE_DEPTH} files")
    data = load_toml(path)
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    merged = {}
    for include in includes:
        merge(merged, load_included(Path(root) / include, root, depth + 1)[1], Path(root) / include)
    merge(merged, data, path)
    return data, merged


def read_config(path, root):
    path = Path(path)
    data, merged = load_included(path, root)
    own = [entry.get("name") for entry in data.get("corner", [])]

    corners = []
    for entry in merged.get("corner", []):
        try:
            corners.append(Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=to_float(entry["vdd"], f"vdd of corner {entry['name']}", path),
                temp=to_float(entry["temp"], f"temp of corner {entry['name']}", path),
                res=entry.get("res", "typical"),
                cap=entry.get("cap", "typical"),
                own=entry["name"] in own,
            ))
        except KeyError as error:
            raise DatasheetError(f"{path}: a corner has no {error.args[0]}") from error
    if not corners:
        raise DatasheetError(f"{path}: no corners")

    rows = []
    for entry in merged.get("spec", []):
        try:
            name, figure = entry["name"], entry["figure"]
        except KeyError as error:
            raise DatasheetError(f"{path}: a spec row has no {error.args[0]}") from error
        minimum = entry.get("min")
        maximum = entry.get("max")
        if minimum is None and maximum is None:
            raise DatasheetError(f"{path}: row {name} has neither min nor max")
        rows.append(Row(
            name=name,
            figure=figure,
            minimum=None if minimum is None else to_float(minimum, f"min of row {name}", path),
            maximum=None if maximum is None else to_float(maximum, f"max of row {name}", path),
            unit=entry.get("unit", ""),
            stretch=bool(entry.get("stretch", False)),
            label=entry.get("about", name),
            corners=tuple(entry["corners"]) if "corners" in entry else None,
            reason=entry.get("reason", ""),
            samples=int(entry.get("samples", 0)),
        ))
    if not rows:
        raise DatasheetError(f"{path}: no spec rows")

    layout = merged.get("library", {}).get("layout")
    if not layout:
        raise DatasheetError(f"{path}: [library] names no layout")
    return Config(merged.get("name", path.stem), corners, rows, layout)


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(read_text(path, "the report of the signoff run"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from error
    try:
        items = report["checks"]["spec"]["items"]
        figures = report["figures"]
        inputs = report["inputs"]
        verdict = report["verdict"]
        name = report["name"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no {error} in the report") from error
    corners = [item["text"] for item in items if item.get("name") == "corners"]
    if len(corners) != 1:
        raise DatasheetError(f"{path}: the spec check lists its corners {len(corners)} times, expected once")
    return Report(name, verdict, [corner.strip() for corner in corners[0].split(",")], figures, inputs)


def read_values(path, rows):
    path = Path(path)
    known = {row.name: row for row in rows}
    lines = read_text(path, "the specification's values").splitlines()
    records = list(csv.reader(lines))
    if not records or records[0] != VALUES_HEADER:
        found = ",".join(records[0]) if records else "nothing"
        raise DatasheetError(f"{path}: header is {found}, expected {','.join(VALUES_HEADER)}")

    values = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(
                f"{path}: line {number} has {len(record)} fields, expected {len(VALUES_HEADER)}"
            )
        name, where, text, unit, netlist = record
        if name not in known:
            raise DatasheetError(f"{path}: line {number} names the unknown row {name!r}")
        try:
            value = float(text)
        except ValueError as error:
            raise DatasheetError(f"{path}: line {number} value is not numeric ({text!r})") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} value is not finite ({text})")
        if not where:
            raise DatasheetError(f"{path}: line {number} names no place")
        if unit != known[name].unit:
            raise DatasheetError(
                f"{path}: line {number} gives row {name} in {unit!r}, the specification in {known[name].unit!r}"
            )
        values.append(Value(name, where, value, unit, netlist))
    return values


def read_status(path, rows):
    path = Path(path)
    lines = [line.strip() for line in read_text(path, "the specification's table").splitlines() if line.strip()]

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: line {number} is not a table row ({line})")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0], 1) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not | {' | '.join(TABLE_HEADER)} |")
    status = {}
    labels = {row.label: row.name for row in rows}
    for number, line in enumerate(lines[2:], start=3):
        fields = cells(line, number)
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} cells, expected {len(TABLE_HEADER)}")
        label = fields[0]
        if label not in labels:
            raise DatasheetError(f"{path}: line {number} names a row the specification does not hold ({label})")
        if labels[label] in status:
            raise DatasheetError(f"{path}: line {number} repeats the row {label}")
        if not fields[-1]:
            raise DatasheetError(f"{path}: line {number} has no status")
        status[labels[label]] = fields[-1]
    missing = [row.name for row in rows if row.name not in status]
    if missing:
        raise DatasheetError(f"{path}: no line for row {', '.join(missing)}")
    return status


def read_bench_voltages(folder, corners):
    # read the common mode and the output sources of every deck the figures come from
    pattern = re.compile(r"^(Vcm|Vdp|Vdn|Vrp|Vrn)\s+\S+\s+0\s+(\S+)\s*$")
    found = {}
    for bench in DECK_BENCHES:
        for corner in corners:
            path = Path(folder) / "spec" / bench / corner / "run.sp"
            sources = {}
            for line in read_text(path, f"the {bench} deck at {corner}").splitlines():
                match = pattern.match(line)
                if match:
                    try:
                        sources[match.group(1)] = float(match.group(2))
                    except ValueError as error:
                        raise DatasheetError(f"{path}: {match.group(1)} is not a plain voltage ({line})") from error
            outputs = [name for name in OUTPUT_SOURCES if name in sources]
            if "Vcm" not in sources or not outputs:
                raise DatasheetError(f"{path}: no Vcm or output source, so the bench's voltages are unknown")
            found[(bench, corner)] = (sources["Vcm"], {sources[name] for name in outputs})
    common = {value for value, _ in found.values()}
    outputs = set().union(*(values for _, values in found.values()))
    if len(common) != 1 or len(outputs) != 1:
        raise DatasheetError(
            f"{folder}: the benches use more than one input common mode ({sorted(common)} V) "
            f"or output voltage ({sorted(outputs)} V)"
        )
    return common.pop(), outputs.pop()


def read_bias_runs(folder, corners):
    sweeps = {}
    for corner in corners:
        path = Path(folder) / "spec" / "bias" / corner / "bias.txt"
        try:
            sweep = bias.read_bias(path)
            bias.analyse(sweep)
        except bias.BiasPostError as error:
            raise DatasheetError(f"bias run at {corner}: {error}") from error
        sweeps[corner] = sweep
    return sweeps


def read_drift(path, what):
    path = Path(path)
    records = list(csv.reader(read_text(path, what).splitlines()))
    if not records or records[0] != DRIFT_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(DRIFT_HEADER)}")
    rows = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(DRIFT_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(record)} fields, expected {len(DRIFT_HEADER)}")
        try:
            values = [float(text) for text in record]
        except ValueError as error:
            raise DatasheetError(f"{path}: line {number} is not numeric ({','.join(record)})") from error
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}: line {number} holds a non-finite value")
        if not values[1] > 0 or not values[2] > 0:
            raise DatasheetError(f"{path}: line {number} has a Gm or tail that is not positive")
        rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} temperatures, at least 2 are needed")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: temperatures are not strictly increasing")
    if table[0, 0] > DRIFT_SPAN[0] or table[-1, 0] < DRIFT_SPAN[1]:
        raise DatasheetError(
            f"{path}: temperatures run from {table[0, 0]:g} to {table[-1, 0]:g} C, "
            f"they must span {DRIFT_SPAN[0]:g} to {DRIFT_SPAN[1]:g} C"
        )
    if not np.any(table[:, 0] == DRIFT_REFERENCE_C):
        raise DatasheetError(f"{path}: no row at {DRIFT_REFERENCE_C:g} C")
    return table


def drift_spread(table):
    """Gm spread over the table's temperatures over Gm at 27 C, in percent."""
    reference = table[table[:, 0] == DRIFT_REFERENCE_C, 1][0]
    return float((table[:, 1].max() - table[:, 1].min()) / reference * 100)


def check_drift_row(table, values, folder):
    # hold the drift row to the same measure of the bench's own table
    printed = [item for item in values if item.row == DRIFT_ROW]
    if len(printed) != 1:
        raise DatasheetError(
            f"{folder}/spec/values.csv: {len(printed)} values of row {DRIFT_ROW}, "
            "expected 1 beside the drift bench's drift.csv"
        )
    spread = drift_spread(table)
    if not math.isclose(spread, printed[0].value, rel_tol=1e-4, abs_tol=1e-4):
        raise DatasheetError(
            f"{folder}: row {DRIFT_ROW} is {printed[0].value:g} %, the spread of the drift bench's "
            f"drift.csv is {spread:.6g} %"
        )


def read_compare(path):
    path = Path(path)
    records = list(csv.reader(read_text(path, "the Verilog-A comparison").splitlines()))
    if not records or records[0] != VA_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VA_HEADER)}")
    rows = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VA_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(record)} fields, expected {len(VA_HEADER)}")
        if not record[0] or not record[-1]:
            raise DatasheetError(f"{path}: line {number} has no figure or no result")
        for column in (1, 2):
            try:
                value = float(record[column])
            except ValueError as error:
                raise DatasheetError(
                    f"{path}: line {number} {VA_HEADER[column]} is not numeric ({record[column]!r})"
                ) from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {number} {VA_HEADER[column]} is not finite")
        rows.append(record)
    if not rows:
        raise DatasheetError(f"{path}: no figures")
    return rows


def read_va_hd3(path):
    """HD3 at 10 mV of the extracted doublet and of the model, from the va testbench's log."""
    try:
        return tuple(read_figure(Path(path), name) for name in ("hd3_10mv_dbl_dbc", "hd3_10mv_va_dbc"))
    except CheckError as error:
        raise DatasheetError(f"the Verilog-A testbench's log: {error}") from error


def long_folder(run, bench, corner):
    matches = sorted((Path(run.folder) / "spec" / bench).glob(f"{corner}_long_*"))
    if len(matches) != 1:
        raise DatasheetError(
            f"{run.folder}/spec/{bench}: {len(matches)} folders for {corner} in the long form, expected 1"
        )
    return matches[0]


def long_where(where, corners):
    corner, _, setting = where.partition(" ")
    if corner not in corners or not setting.startswith("long="):
        raise DatasheetError(f"long run: values.csv names {where!r}, which is no corner in the long form")
    return corner


def read_long_dc(run, corner):
    folder = long_folder(run, "dc", corner)
    try:
        v, idbl, iref, sdbl, sref = dc.read_sweep(folder / "dc.txt")
        zero = dc.check_grid(v, {"idbl": idbl, "iref": iref, "sdbl": sdbl, "sref": sref}, folder / "dc.txt")
    except dc.DcPostError as error:
        raise DatasheetError(str(error)) from error
    step = float((v[-1] - v[0]) / (v.size - 1))
    return {
        "v": v,
        "gm_dbl": np.gradient(idbl, v),
        "gm_ref": np.gradient(iref, v),
        "zero": zero,
        "step": step,
    }


def read_long_sig(run, corner):
    folder = long_folder(run, "sig", corner)
    try:
        settings, gm, records = sig.load(folder)
        if not settings.long:
            raise DatasheetError(f"{folder}: sig.txt does not mark a long-form run")
        measurements = sorted((sig.measure(record, settings, gm) for record in records), key=lambda item: item.amplitude)
    except sig.SigPostError as error:
        raise DatasheetError(str(error)) from error
    return measurements


def read_density(path):
    table = read_columns(path, DENSITY_HEADER, DatasheetError, min_rows=2)
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: frequency is not strictly increasing")
    if frequency[0] > DENSITY_SPAN[0] * (1 + FREQUENCY_TOLERANCE) or frequency[-1] < DENSITY_SPAN[1] * (1 - FREQUENCY_TOLERANCE):
        raise DatasheetError(
            f"{path}: frequency runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"it must span {DENSITY_SPAN[0]:g} to {DENSITY_SPAN[1]:g} Hz"
        )
    if not np.all(density > 0):
        raise DatasheetError(f"{path}: a density is not positive")
    return frequency, density


def read_gain(path):
    """Gain from the differential input to the sensed output, onoise over inoise, at each frequency."""
    table = read_columns(path, DENSITY_HEADER, DatasheetError, min_rows=2)
    if not np.all(table[:, 1] > 0):
        raise DatasheetError(f"{path}: a density is not positive")
    return table[:, 0], table[:, 2] / table[:, 1]


def spot(frequency, density, path):
    index = np.flatnonzero(np.abs(frequency / SPOT_FREQUENCY - 1) <= FREQUENCY_TOLERANCE)
    if index.size != 1:
        raise DatasheetError(f"{path}: no point at {SPOT_FREQUENCY:g} Hz")
    return float(density[index[0]])


def read_long_noise(run, corner, excess):
    folder = long_folder(run, "noise", corner)
    cells = {}
    for cell in ("dbl", "ref"):
        path = folder / f"density_{cell}.txt"
        cells[cell] = read_density(path)

    # hold the sweep to the spot analysis of the same run
    ratio = 20 * math.log10(spot(*cells["dbl"], folder / "density_dbl.txt") / spot(*cells["ref"], folder / "density_ref.txt"))
    if abs(ratio - excess) > SPOT_TOLERANCE_DB:
        raise DatasheetError(
            f"{folder}: the densities give {ratio:.4f} dB of excess at 1 MHz, the spot analysis "
            f"{excess:.4f} dB, limit {SPOT_TOLERANCE_DB:g} dB apart"
        )
    return cells


def margin(value, minimum, maximum):
    """Distance to the nearest limit in the row's unit, positive where the value meets it."""
    if minimum is None and maximum is None:
        raise DatasheetError("a row needs a min or a max")
    distances = []
    if minimum is not None:
        distances.append(value - minimum)
    if maximum is not None:
        distances.append(maximum - value)
    return min(distances)


def least(values, row):
    """The value with the least margin; the first of equal ones."""
    best = None
    for item in values:
        distance = margin(item.value, row.minimum, row.maximum)
        if best is None or distance < best[1]:
            best = (item, distance)
    return best


def summarise(rows, values, status):
    summaries = []
    for row in rows:
        own = [item for item in values if item.row == row.name]
        summary = Summary(row, status=status[row.name])
        if own:
            summary.least, summary.margin = least(own, row)
        for item in own:
            summary.cells.setdefault(item.where, []).append(item)
        summaries.append(summary)
    return summaries


def per_corner(summary, corners):
    return summary.cells and all(where in corners for where in summary.cells)


def fmt(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.4g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{fmt(row.minimum)} to {fmt(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"at least {fmt(row.minimum)}{unit}"
    return f"at most {fmt(row.maximum)}{unit}"


def row_title(row):
    return f"`{row.name}` (stretch)" if row.stretch else f"`{row.name}`"


def cell_text(items, row):
    parts = []
    for item in items:
        text = f"{fmt(item.value)} ({signed(margin(item.value, row.minimum, row.maximum))})"
        if item.netlist != "layout":
            text += f" on the {item.netlist}"
        parts.append(text)
    return ", ".join(parts)


def where_text(summary):
    wheres = list(summary.cells)
    if len(wheres) == 1:
        return wheres[0]
    matches = [SAMPLE.match(where) for where in wheres]
    if all(matches) and len({match.group(1) for match in matches}) == 1:
        return f"{len(wheres)} mismatch samples at {matches[0].group(1)}"
    return ", ".join(wheres)


def value_text(summary):
    items = [item for group in summary.cells.values() for item in group]
    if len(items) == 1:
        return fmt(items[0].value)
    if len(summary.cells) == 1:
        values = [item.value for item in items]
        return f"{fmt(min(values))} to {fmt(max(values))}"
    return f"{fmt(summary.least.value)}, the worst of {len(items)} ({summary.least.where})"


def spec_tables(summaries, corners):
    lines = [
        "| row | about | limit | " + " | ".join(corners) + " | least margin | status |",
        "|---|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    notes = []
    others = []
    for summary in summaries:
        row = summary.row
        if summary.cells and not per_corner(summary, corners):
            others.append(summary)
            continue
        cells = []
        for corner in corners:
            if corner in summary.cells:
                cells.append(cell_text(summary.cells[corner], row))
            elif row.corners is not None and corner not in row.corners:
                cells.append("held at " + ", ".join(row.corners) + " only")
                if row.reason and (row.name, row.reason) not in notes:
                    notes.append((row.name, row.reason))
            else:
                cells.append("not measured")
        if summary.least is None:
            worst = "not measured"
        else:
            worst = f"{signed(summary.margin)} at {summary.least.where}"
        lines.append(
            f"| {row_title(row)} | {row.label} | {limit_text(row)} | " + " | ".join(cells)
            + f" | {worst} | {summary.status} |"
        )
    lines.append("")
    for name, reason in notes:
        lines.append(f"The row `{name}` is held at fewer corners, because {reason}.")
        lines.append("")

    if others:
        lines += [
            "| row | about | limit | measured at | value | least margin | status |",
            "|---|---|---|---|---|---|---|",
        ]
        for summary in others:
            row = summary.row
            lines.append(
                f"| {row_title(row)} | {row.label} | {limit_text(row)} | {where_text(summary)} | "
                f"{value_text(summary)} | {signed(summary.margin)} | {summary.status} |"
            )
        lines.append("")
    return lines


def plot_line(name, title):
    return f"![{title}](datasheet/{name})"


def layer_shapes(path):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(f"{path}: cannot be read as a layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{path}: {len(tops)} top cells, expected 1")
    shapes = {}
    for index in layout.layer_indexes():
        region = db.Region(tops[0].begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            info = layout.get_info(index)
            shapes[(info.layer, info.datatype)] = region
    return layout.dbu, tops[0].dbbox(), shapes


def check_layout(root, config, report, run):
    key = config.layout.format(cell=CELL)
    path = Path(root) / key
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found (the layout the signoff run judged)")
    if key not in report.inputs:
        raise DatasheetError(f"the signoff run's report lists no input {key}")
    if hashlib.sha256(path.read_bytes()).hexdigest() == report.inputs[key]:
        return path

    # Magic stamps the time into every GDS it writes, so a rebuilt layout is held
    # to the flat copy the run judged, layer by layer
    judged = run.folder / "cells" / CELL / "flat.gds"
    if not judged.is_file():
        raise DatasheetError(
            f"{path}: differs from the layout the signoff run judged, and the run holds no {judged.name} "
            "to compare it with (rerun the sign-off on this layout)"
        )
    dbu, box, shapes = layer_shapes(path)
    judged_dbu, judged_box, judged_shapes = layer_shapes(judged)
    differ = [
        f"{layer}/{datatype}"
        for (layer, datatype), region in judged_shapes.items()
        if dbu != judged_dbu or (layer, datatype) not in shapes or not (shapes[(layer, datatype)] ^ region).is_empty()
    ]
    if differ or box != judged_box:
        raise DatasheetError(
            f"{path}: differs from the layout the signoff run judged ({judged}) on "
            f"{', '.join(differ) if differ else 'its bounding box'}, so the picture would not show it "
            "(rerun the sign-off on this layout)"
        )
    print(f"datasheet: {path} was written again after the signoff run, and its shapes equal the judged copy")
    return path


def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise DatasheetError("PDK_ROOT is not set, so the layout's layer colours cannot be read")
    path = Path(kit) / LAYER_PROPERTIES
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found (the kit's KLayout layer properties)")
    return path


@dataclass
class Inputs:
    config: Config
    report: Report
    signoff: Run
    long: Run
    drift: Run
    values: list
    status: dict
    long_values: list
    common_mode: float
    output_voltage: float
    sweeps: dict
    gm: dict
    signature: dict
    noise: dict
    noise_gain: tuple
    drift_signoff: np.ndarray
    drift_study: np.ndarray
    drift_supplies: dict
    va: Run
    compare: list
    hd3_10mv: tuple
    gds: Path
    lyp: Path


def gather(root):
    root = Path(root)
    config = read_config(root / CONFIG, root)
    corners = [corner.name for corner in config.corners]
    print(f"datasheet: configuration {CONFIG}, corners {', '.join(corners)}")

    # the whole sign-off run
    signoff = read_run(root / SIGNOFF_RUN, "the signoff run")
    report = read_report(signoff.folder / "report.json")
    if report.name != config.name:
        raise DatasheetError(
            f"{signoff.folder}/report.json: the run signed off {report.name}, the configuration is {config.name}"
        )
    if report.corners != corners:
        raise DatasheetError(
            f"{signoff.folder}/report.json: the run holds corners {', '.join(report.corners)}, "
            f"the configuration {', '.join(corners)}"
        )
    for name in ("spec.width", "spec.height"):
        if name not in report.figures:
            raise DatasheetError(f"{signoff.folder}/report.json: no figure {name}")
    values = read_values(signoff.folder / "spec" / "values.csv", config.rows)
    status = read_status(signoff.folder / "spec" / "table.md", config.rows)
    common_mode, output_voltage = read_bench_voltages(signoff.folder, corners)
    sweeps = read_bias_runs(signoff.folder, corners)
    print(f"datasheet: signoff run {signoff.folder}, {signoff.cite()}, verdict {report.verdict}")

    # the long testbenches
    long = read_run(root / LONG_RUN, "the long testbenches, make long")
    long_values = read_values(long.folder / "spec" / "values.csv", config.rows)
    excess = {}
    for item in long_values:
        corner = long_where(item.where, corners)
        if item.row == "noise_excess":
            excess[corner] = item.value
    gm, signature, noise = {}, {}, {}
    for corner in corners:
        if corner not in excess:
            raise DatasheetError(f"{long.folder}/spec/values.csv: no noise_excess at {corner}")
        gm[corner] = read_long_dc(long, corner)
        signature[corner] = read_long_sig(long, corner)
        noise[corner] = read_long_noise(long, corner, excess[corner])
        print(f"datasheet: long forms at {corner} read")
    # the doublet's gain at 1 MHz and at the top of the density sweep at tt
    gain_path = long_folder(long, "noise", "tt") / "density_dbl.txt"
    frequency, gain = read_gain(gain_path)
    noise_gain = (spot(frequency, gain, gain_path), float(frequency[-1]), float(gain[-1]))
    print(f"datasheet: long run {long.folder}, {long.cite()}")

    # drift and the Verilog-A comparison
    drift_signoff = read_drift(signoff.folder / "spec" / "drift" / "tt" / "drift.csv", "the signoff run's drift bench")
    check_drift_row(drift_signoff, values, signoff.folder)
    drift = read_run(root / DRIFT_RUN, "the drift study with the resistor's coefficient")
    drift_study = read_drift(drift.folder / "drift.csv", "the drift study with the resistor's coefficient")
    drift_supplies = {supply: read_drift(drift.folder / f"drift_{supply}.csv", f"the drift study at {supply} V")
                      for supply in DRIFT_SUPPLIES}
    if not np.array_equal(drift_supplies["1.8"], drift_study):
        raise DatasheetError(f"{drift.folder}: drift.csv and drift_1.8.csv differ, so they are not from one run")
    va = read_run(root / VA_RUN, "the Verilog-A comparison")
    compare = read_compare(va.folder / "compare.csv")
    hd3_10mv = read_va_hd3(va.folder / VA_LOG)
    print(f"datasheet: drift study {drift.cite()}, Verilog-A comparison {va.cite()}")

    gds = check_layout(root, config, report, signoff)
    return Inputs(
        config, report, signoff, long, drift, values, status, long_values, common_mode, output_voltage,
        sweeps, gm, signature, noise, noise_gain, drift_signoff, drift_study, drift_supplies, va, compare, hd3_10mv,
        gds, layer_properties(),
    )


DESCRIPTION = """\
The doublet is a linearised transconductor for SKY130. It takes a differential voltage on
`inp` and `inn` and sinks a differential current from `outp` and `outn`. Two source-coupled
nfet_01v8 pairs in weak inversion share their inputs and outputs. In each pair one side is 15
unit fingers wide and the other 4 (A = 3.75, on a W/L = 40/0.5 um unit), and the wide side of
pair A is on `inp` while the wide side of pair B is on `inn`. The two tanh curves are
therefore offset by plus and minus n UT ln A along the input axis, and their sum is flat near
zero input. This is the multi-tanh doublet of Gilbert's "The Multi-tanh Principle: A Tutorial
Overview" (Section IV), moved to MOS transistors in weak inversion. At zero input Gm is
4A/(1 + A)^2 = 0.665 of a single pair at the same total current, and because the offset comes
from a width ratio, it tracks n UT at every corner without trim.

Each pair has its own tail, one 6/8 um nfet that mirrors a diode of the same size. A PTAT
source inside the cell (a pnp_05v5 1:8 array across a composite resistor) sets each tail to
10 uA at tt and 27 C, so Gm = I/(2 n UT) holds over temperature to first order. Current into
`itune` adds to the PTAT current and scales both tails together, so you can tune Gm by up to 2:1.

The resistor is one res_xhigh_po segment in series with six res_high_po segments, so
res_xhigh_po carries only about 8% of the delta-VBE, where the specification describes the
source with res_xhigh_po alone. The res_high_po part rises with temperature (+0.514e-3 per
kelvin on its body) and cancels what is left of the drift of Gm, which the res_xhigh_po part
(-2.47e-3 per kelvin) and the slope factor would otherwise give.

The reference pair (`refpair`) is a plain 19:19 pair on the same unit finger, at the same
total current and with its own PTAT source. Every ratio in the specification compares the two
extracted cells under identical testbench conditions.
"""

PINS = """\
| pin | direction | function |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V, 1.80 V nominal |
| `vss` | ground | substrate and source return |
| `inp`, `inn` | input | differential input |
| `outp`, `outn` | output | current outputs (drains), which sink both tail currents |
| `itune` | input | current added to the tail reference; leave it open for the nominal tail |

The load must supply the tail currents and hold the output common mode.
"""


def corner_table(inputs):
    lines = [
        "| corner | process | vdd | temperature | resistors and capacitors | nominal tail | Gm at the nominal tail | held by |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in inputs.config.corners:
        passives = corner.res if corner.res == corner.cap else f"{corner.res} resistors, {corner.cap} capacitors"
        sweep = inputs.sweeps[corner.name]
        tail = sweep.nominal_tail * 1e6
        gm = nominal_gm(sweep) * 1e6
        lines.append(
            f"| `{corner.name}` | {corner.process} | {corner.vdd:.2f} V | {corner.temp:g} C | {passives} | "
            f"{tail:.2f} uA | {gm:.1f} uS | {'the project' if corner.own else 'the specification'} |"
        )
    return lines


def nominal_gm(sweep):
    """Gm of the bias testbench's point at the nominal tail."""
    points = [point for point in sweep.points if point.ratio == 1.0]
    if len(points) != 1:
        raise DatasheetError(f"{sweep.path}: {len(points)} points at the nominal tail, expected 1")
    return points[0].gm


def drift_limit(rows):
    """The most the drift row allows, from the specification."""
    found = [row for row in rows if row.name == DRIFT_ROW]
    if len(found) != 1 or found[0].maximum is None:
        raise DatasheetError(f"the configuration has no row {DRIFT_ROW} with a max")
    return found[0].maximum


def drift_supply_table(supplies, limit):
    lines = [f"| supply | Gm at -40 C (uS) | Gm at 27 C (uS) | Gm at 125 C (uS) | drift (%) | within {limit:g}% |",
             "|---|---|---|---|---|---|"]
    for supply, table in supplies.items():
        spread = drift_spread(table)
        gm = {float(row[0]): row[1] for row in table}
        lines.append(f"| {float(supply):.2f} V | {gm[DRIFT_SPAN[0]]:.2f} | {gm[DRIFT_REFERENCE_C]:.2f} | "
                     f"{gm[DRIFT_SPAN[1]]:.2f} | {spread:.2f} | {'yes' if spread <= limit else 'no'} |")
    return lines


def comparison_table(inputs):
    corners = [corner.name for corner in inputs.config.corners]
    rows = {row.name: row for row in inputs.config.rows}
    names = [row.name for row in inputs.config.rows if any(item.row == row.name for item in inputs.long_values)]
    lines = [
        "| row | form | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    for name in names:
        for form, values, place in (
            ("short (sign-off)", inputs.values, lambda where: where),
            ("long", inputs.long_values, lambda where: long_where(where, corners)),
        ):
            found = {place(item.where): item.value for item in values if item.row == name and place(item.where) in corners}
            cells = [fmt(found[corner]) if corner in found else "not measured" for corner in corners]
            unit = f" ({rows[name].unit})" if rows[name].unit else ""
            lines.append(f"| `{name}`{unit} | {form} | " + " | ".join(cells) + " |")
    return lines


def compare_table(rows):
    lines = ["| " + " | ".join(VA_HEADER) + " |", "|" + "---|" * len(VA_HEADER)]
    lines += ["| " + " | ".join(record) + " |" for record in rows]
    return lines


def write_markdown(inputs, plots):
    corners = [corner.name for corner in inputs.config.corners]
    signoff, long = inputs.signoff.cite(), inputs.long.cite()
    summaries = summarise(inputs.config.rows, inputs.values, inputs.status)
    steps = sorted({round(data["step"] * 1e3, 6) for data in inputs.gm.values()})
    counts = sorted({len(items) for items in inputs.signature.values()})
    levels = [20 * math.log10(item.amplitude) for items in inputs.signature.values() for item in items]
    study = drift_spread(inputs.drift_study)
    bench = drift_spread(inputs.drift_signoff)
    width, height = inputs.report.figures["spec.width"], inputs.report.figures["spec.height"]
    area = inputs.report.figures.get(f"{CELL}.area_um2")
    vdds = [corner.vdd for corner in inputs.config.corners]
    temps = [corner.temp for corner in inputs.config.corners]
    own = [f"`{corner.name}`" for corner in inputs.config.corners if corner.own]
    own_text = f" The project holds it at {' and '.join(own)} too." if own else ""

    lines = [
        "*This page is generated by `make datasheet` (`python -m kritanh.analysis.datasheet`) and must not be edited by hand.*",
        "",
        "# Doublet datasheet",
        "",
        DESCRIPTION,
        "## Pins",
        "",
        PINS,
        "## Operating conditions",
        "",
        f"The doublet works from {min(vdds):.2f} to {max(vdds):.2f} V and from {min(temps):g} to "
        f"{max(temps):g} C. The specification holds at the corners below, on the extracted netlists "
        f"of `doublet` and `refpair`.{own_text} The nominal tail is the one the bias testbench "
        "measured at each corner.",
        "",
        *corner_table(inputs),
        "",
        f"Every testbench drives both cells from one differential source at an input common mode "
        f"of {fmt(inputs.common_mode)} V and holds every output at {fmt(inputs.output_voltage)} V. "
        "ngspice drops the temperature coefficient of res_xhigh_po, so the dc, sig, noise and bias "
        "testbenches add to `itune` the current that the model card's coefficients would add.",
        "",
        f"Run: {signoff}, verdict {inputs.report.verdict}.",
        "",
        "## Specification",
        "",
        "Each cell gives the value and, in parentheses, its margin: the distance to the nearest "
        "limit in the row's unit, positive where the row is met. Binding rows gate sign-off at "
        "every corner. Stretch rows are measured and printed, and gate nothing. The status is the "
        "one `signoff` gave.",
        "",
        *spec_tables(summaries, corners),
        "The `startup` row covers two starts in one transient of the startup testbench: from 0 V "
        "after the 10 us supply ramp, and the return after the supply falls to 0 V in 1 us, stays "
        "there 5 us and ramps back in 10 us. Each is timed until both tails hold 90% of their "
        "current before the dip, and the row gives the later of the two.",
        "",
        f"Run: {signoff}.",
        "",
        "## Long testbenches",
        "",
        "The long forms of the dc, sig and noise testbenches run the same decks with finer steps "
        "and more amplitudes. The table compares the rows they print with the sign-off run.",
        "",
        *comparison_table(inputs),
        "",
        f"Runs: {long} (long), and {signoff} (short).",
        "",
        "### Gm against input",
        "",
        plot_line(plots["gm"], "Gm against differential input"),
        "",
        f"Gm is the derivative of the differential output current of each cell in a dc sweep of "
        f"plus and minus 300 mV in {' and '.join(fmt(step) for step in steps)} mV steps. The right "
        "panel divides each curve by its value at zero input.",
        "",
        f"Run: {long}.",
        "",
        "### Harmonic signature",
        "",
        plot_line(plots["signature"], "HD3 and compression against amplitude"),
        "",
        f"Each point is a coherent transient at 100 kHz ({', '.join(str(count) for count in counts)} amplitudes, "
        f"{min(levels):.0f} to {max(levels):.0f} dBV peak differential). Compression is the fundamental "
        "output against Gm(0) times the amplitude, and the 1-dB point is where it crosses -1 dB. "
        "A harmonic under the floor of the method is drawn at the floor.",
        "",
        f"Run: {long}.",
        "",
        "### Noise",
        "",
        plot_line(plots["noise"], "Input-referred noise density"),
        "",
        "The density is referred to the differential input of each cell. Its ratio at 1 MHz "
        "matches the spot analysis of the same run within 0.01 dB. Above about 10 MHz the "
        "input reaches the held outputs through capacitance (gate to drain, and the wiring's) as well as "
        "through Gm, so the gain from input to output rises (the doublet's from "
        f"{inputs.noise_gain[0] * 1e6:.1f} uS at 1 MHz to {inputs.noise_gain[2] * 1e6:.1f} uS at "
        f"{inputs.noise_gain[1] / 1e6:.0f} MHz at tt, onoise over inoise in the same run), and the "
        "density referred to the input falls there.",
        "",
        f"Run: {long}.",
        "",
        "## Gm over the bias range",
        "",
        plot_line(plots["bias"], "Gm per tail current over the bias range"),
        "",
        "The bias testbench sets each tail by bisecting `itune` to 0.5, 0.71, 1, 1.41 and 2 times "
        "its nominal value, and measures Gm from a sweep of plus and minus 1 mV. The right panel "
        "gives the departure of Gm per tail current from the nominal point, which the row "
        "`gm_tracking` holds within 5%.",
        "",
        f"Run: {signoff}.",
        "",
        "## Drift over temperature",
        "",
        plot_line(plots["drift"], "Gm against temperature"),
        "",
        f"The drift of Gm from -40 to 125 C at tt and 1.80 V is {study:.2f}% of Gm at 27 C, the spread of "
        "Gm over the temperatures of a run in which the res_xhigh_po segment of the PTAT resistor "
        "is replaced by a plain resistor that carries the model card's tc1 and tc2. This is the drift "
        "you can expect. The same run at each supply gives:",
        "",
        *drift_supply_table(inputs.drift_supplies, drift_limit(inputs.config.rows)),
        "",
        f"The sign-off run's drift testbench gives {bench:.2f}% at 1.80 V by the same measure (the row "
        f"`{DRIFT_ROW}`). It differs because ngspice drops the temperature coefficient of res_xhigh_po "
        "(design review, finding R7), so in that run the res_xhigh_po segment keeps its value at every "
        "temperature while the res_high_po segments follow their own coefficient.",
        "",
        f"Runs: {inputs.drift.cite()} (with the coefficient), and {signoff} (sign-off drift testbench).",
        "",
        "## Verilog-A model",
        "",
        "The Verilog-A view is compared with the extracted doublet as follows.",
        "",
        *compare_table(inputs.compare),
        "",
        f"At 10 mV the extracted doublet's HD3 is {inputs.hd3_10mv[0]:.1f} dBc and the model's "
        f"{inputs.hd3_10mv[1]:.1f} dBc, so the model is no guide to the cell's distortion at small "
        "inputs. With a constant slope factor the doublet's cubic term nearly cancels there, and the "
        "model gives a notch. The cell's slope factor rises with its current, which leaves a residual; "
        "the sum-of-tanh model with that rise comes within 2.7 dB of the cell (the characterisation "
        "report, section Model comparison). The comparison therefore judges HD3 at 50 mV, where the "
        "tanh terms dominate.",
        "",
        f"Run: {inputs.va.cite()}.",
        "",
        "## Size and layout",
        "",
        f"The doublet with its PTAT source measures {width:g} x {height:g} um"
        + (f" ({area:.0f} um2)" if area is not None else "")
        + ", the bounding box of the GDS that `signoff` measures in the rows `width` and `height`.",
        "",
        plot_line(plots["layout"], "Layout of the doublet"),
        "",
        f"Run: {signoff}, which judged this layout.",
        "",
    ]
    return "\n".join(lines)


def generate(root=".", out=OUT, plots_folder=PLOTS):
    from . import datasheet_plots

    root = Path(root)
    inputs = gather(root)

    # draw into a fresh folder, then put it in place
    out = root / out
    folder = root / plots_folder
    staging = folder.with_name(folder.name + ".new")
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    plots = datasheet_plots.draw(inputs, staging, LAYOUT_WIDTH_PX)
    png = staging / plots["layout"]
    size = png.stat().st_size
    if size > PNG_LIMIT:
        shutil.rmtree(staging)
        raise DatasheetError(f"{png.name}: {size} bytes, limit {PNG_LIMIT}")
    text = write_markdown(inputs, plots)
    if folder.exists():
        shutil.rmtree(folder)
    staging.rename(folder)
    for name in sorted(plots.values()):
        print(f"datasheet: wrote {folder / name}")
    out.write_text(text)
    print(f"datasheet: wrote {out}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kritanh.analysis.datasheet", description=USAGE)
    parser.add_argument("--root", default=".", help="project root that holds the runs (default .)")
    args = parser.parse_args(argv)
    try:
        generate(args.root)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
