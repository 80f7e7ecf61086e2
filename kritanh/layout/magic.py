# Magic Tcl writer and batch runner

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

# Magic internal units per micron with the kit's magscale 1 2
UNITS_PER_UM = 200

GRID_UM = 0.005

DONE = "KRITANH-SCRIPT-DONE"
DEVICE_CELL = "KRITANH-DEVICE-CELL"


class LayoutError(ValueError):
    """A layout parameter or result that cannot be drawn."""


class MagicError(RuntimeError):
    """Magic failed or did not write what it was asked to."""


def magicrc():
    root = os.environ.get("PDK_ROOT", "")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not root or not rc.is_file():
        raise MagicError(f"the sky130A magicrc is missing (PDK_ROOT={root!r})")
    return rc


def to_units(value_um):
    units = round(value_um * UNITS_PER_UM)
    if abs(units - value_um * UNITS_PER_UM) > 1e-6:
        raise LayoutError(f"{value_um} um is off the {GRID_UM} um grid")
    return units


def snap(value_um):
    return round(value_um / GRID_UM) * GRID_UM


def tcl_box(box):
    x0, y0, x1, y1 = box
    return " ".join(str(round(v * UNITS_PER_UM)) for v in (x0, y0, x1, y1))


class MagicScript:
    """Collects the Tcl that draws one top cell."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = [
            "drc off",
            "snap internal",
            f"load {cell} -silent",
        ]
        self.device_defs = {}
        self.generated = []

    def define_device(self, key, generator, parameters, generated=True):
        """Draw the device once, keep its cell and remove the instance.

        A generated cell is saved beside the top cell at the end; a fixed kit
        cell is left where Magic read it from, because saving it would write
        into the PDK.
        """
        if key in self.device_defs:
            return
        var = f"def_{len(self.device_defs)}"
        params = " ".join(f"{name} {value}" for name, value in parameters.items())
        self.lines += [
            "box values 0 0 0 0",
            f"magic::gencell sky130::{generator} probe_{var} {params}",
            f"select cell probe_{var}",
            f"set {var} [instance list celldef probe_{var}]",
            "delete",
            "select clear",
        ]
        self.device_defs[key] = var
        if generated:
            self.generated.append(var)

    def place_device(self, key, name, x, y):
        var = self.device_defs[key]
        self.lines += [
            f"box values {tcl_box((x, y, x, y))}",
            f"getcell ${var} child 0 0",
            f"identify {name}",
            "select clear",
        ]

    def paint(self, layer, box):
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box {box}")
        self.lines += [f"box values {tcl_box(box)}", f"paint {layer}"]

    def port(self, net, layer, box, index, direction="inout"):
        self.lines += [
            f"box values {tcl_box(box)}",
            f"label {net} FreeSans 0.2um 0 0 0 c {layer}",
            f"port make {index}",
            f"port direction {direction}",
        ]

    def text(self):
        return "\n".join(self.lines) + "\n"

    def finish(self, write_lef=False):
        out = [
            "select top cell",
            "box values 0 0 0 0",
            f"save {self.cell}",
            f"gds write {self.cell}.gds",
        ]
        if write_lef:
            out.append(f"lef write {self.cell}.lef -hide")

        # save each generated device cell, so that the .mag opens alone
        for var in self.generated:
            out += [f"load ${var} -silent", f"save ${var}", f"puts \"{DEVICE_CELL} ${var}\""]
        out.append("quit -noprompt")
        self.lines += out


def run_magic(script_text, workdir, log_name="magic.log"):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / "draw.tcl"
    # Mark the end, so that a script that Tcl stopped half way cannot pass
    lines = script_text.rstrip("\n").splitlines()
    if lines and lines[-1].startswith("quit"):
        lines.insert(len(lines) - 1, f"puts {DONE}")
    else:
        lines.append(f"puts {DONE}")
    script.write_text("\n".join(lines) + "\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.name)]
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise MagicError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MagicError("magic did not finish in 600 s") from error
    (workdir / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode}, see {workdir / log_name}")
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if line.startswith(("Error", "Magic error", "Unrecognized layer")) or "error while" in line.lower()]
    if bad:
        raise MagicError(f"magic reported: {bad[0]} (see {workdir / log_name})")
    if DONE not in result.stdout:
        raise MagicError(f"magic stopped before the end of its script (see {workdir / log_name})")
    return result.stdout


def saved_cells(log):
    """Names of the device cells that a finished script saved."""
    return [line.split()[1] for line in log.splitlines() if line.startswith(DEVICE_CELL + " ")]


def build_cell(script, outdir, products, extra=None):
    """Run a script in a scratch folder and move its products into outdir only when all exist.

    extra maps more file names to their text, written beside the products.
    """
    outdir = Path(outdir)
    scratch = Path(tempfile.mkdtemp(prefix=f"kritanh-{script.cell}-"))
    try:
        log = run_magic(script.text(), scratch)
        products = list(products) + [f"{cell}.mag" for cell in saved_cells(log)]
        for name, text in (extra or {}).items():
            (scratch / name).write_text(text)
            products.append(name)
        missing = [name for name in products if not (scratch / name).is_file()]
        if missing:
            raise MagicError(f"magic did not write {', '.join(missing)} (see {scratch / 'magic.log'})")
        outdir.mkdir(parents=True, exist_ok=True)
        for name in products:
            os.replace(scratch / name, outdir / name)
        shutil.copy(scratch / "draw.tcl", outdir / f"{script.cell}.tcl")
        shutil.copy(scratch / "magic.log", outdir / f"{script.cell}.magic.log")
    except MagicError as error:
        raise MagicError(f"{script.cell}: {error} (scratch kept in {scratch})") from error
    shutil.rmtree(scratch, ignore_errors=True)
    return log
