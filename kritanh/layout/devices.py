# Kit devices drawn by Magic's generators

import json
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .magic import GRID_UM, LayoutError, MagicError, UNITS_PER_UM, run_magic, snap

# Kit minimum sizes in um
MOS_MINIMA = {
    "nfet_01v8": (0.42, 0.15),
    "nfet_01v8_lvt": (0.42, 0.15),
    "pfet_01v8": (0.42, 0.15),
    "pfet_01v8_lvt": (0.42, 0.35),
}
RES_WIDTHS = {
    "res_xhigh_po_0p35": 0.35,
    "res_xhigh_po_0p69": 0.69,
    "res_high_po_0p35": 0.35,
    "res_high_po_0p69": 0.69,
}
# Magic's generators draw the poly body 0.16 um shorter than L, so the kit's 0.5 um would leave
# a 0.34 um body under P+poly.1a's 0.35 um
RES_MIN_LENGTH = 0.52


def check_size(name, value, minimum, which="the kit's minimum"):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise LayoutError(f"{name} must be a number in um, got {value!r}")
    if value < minimum - 1e-9:
        raise LayoutError(f"{name} = {value} um is under {which} of {minimum} um")
    if abs(round(value / GRID_UM) * GRID_UM - value) > 1e-9:
        raise LayoutError(f"{name} = {value} um is off the {GRID_UM} um grid")


@dataclass(frozen=True)
class Mos:
    model: str
    w: float
    l: float

    def __post_init__(self):
        if self.model not in MOS_MINIMA:
            raise LayoutError(f"model {self.model!r} is not a MOS device this library draws")
        wmin, lmin = MOS_MINIMA[self.model]
        check_size("W", self.w, wmin)
        check_size("L", self.l, lmin)

    @property
    def key(self):
        return f"{self.model}_w{self.w:g}_l{self.l:g}"

    @property
    def generator(self):
        return f"sky130_fd_pr__{self.model}"

    def parameters(self):
        # One finger, gate contact on top, metal strips on source and drain
        return {
            "w": f"{self.w:g}", "l": f"{self.l:g}", "nf": 1, "m": 1, "guard": 0,
            "topc": 1, "botc": 0, "full_metal": 1,
            "viasrc": 100, "viadrn": 100, "viagate": 100,
        }


@dataclass(frozen=True)
class Resistor:
    model: str
    l: float

    def __post_init__(self):
        if self.model not in RES_WIDTHS:
            raise LayoutError(f"model {self.model!r} is not a resistor this library draws")
        check_size("resistor L", self.l, RES_MIN_LENGTH, "the generator's clean minimum")

    @property
    def w(self):
        return RES_WIDTHS[self.model]

    @property
    def key(self):
        return f"{self.model}_l{self.l:g}"

    @property
    def generator(self):
        return f"sky130_fd_pr__{self.model}"

    def parameters(self):
        return {"w": f"{self.w:g}", "l": f"{self.l:g}", "m": 1, "nx": 1, "guard": 0,
                "full_metal": 1, "vias": 1}


# Fixed bipolar cells of the kit, drawn at one size each
# Fixed kit pnps and the array pitch at which their collector rings abut
BIPOLAR_MODELS = {"pnp_05v5_W0p68L0p68": 3.72, "pnp_05v5_W3p40L3p40": 6.44}


@dataclass(frozen=True)
class Bipolar:
    """A fixed kit transistor: emitter in the centre, base ring, collector ring."""
    model: str

    def __post_init__(self):
        if self.model not in BIPOLAR_MODELS:
            raise LayoutError(f"model {self.model!r} is not a bipolar device this library draws")

    @property
    def key(self):
        return self.model

    @property
    def generator(self):
        return f"sky130_fd_pr__{self.model}"

    @property
    def cell(self):
        return f"sky130_fd_pr__rf_{self.model}"

    @property
    def pitch(self):
        return BIPOLAR_MODELS[self.model]

    def parameters(self):
        return {"nx": 1, "ny": 1}


@dataclass(frozen=True)
class TapColumn:
    """A substrate tap strip standing in a row slot; its height follows the row."""
    width: float = 0.6

    @property
    def key(self):
        return "tap_column"


@dataclass
class Footprint:
    """Device geometry in um about the cell origin."""
    bbox: tuple
    body: tuple
    terminals: dict


def read_mag(path):
    shapes = {}
    layer = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<<"):
            layer = line.strip("<> ").strip()
        elif line.startswith("rect ") and layer:
            x0, y0, x1, y1 = (int(v) / UNITS_PER_UM for v in line.split()[1:5])
            shapes.setdefault(layer, []).append((x0, y0, x1, y1))
    return shapes


def bound(rects):
    if not rects:
        raise MagicError("a device footprint has no shape where one was expected")
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def footprint_from_shapes(device, shapes):
    metal = shapes.get("metal1", [])
    if isinstance(device, Mos):
        diff = shapes.get("ndiff", []) + shapes.get("pdiff", []) + shapes.get("ndiffc", []) + shapes.get("pdiffc", [])
        body = bound(diff)
        top = body[3]
        gate = [r for r in metal if r[1] >= top - 1e-9]
        strips = [r for r in metal if r[1] < top - 1e-9]
        left = [r for r in strips if r[2] <= 0]
        right = [r for r in strips if r[0] >= 0]
        terminals = {"gate": bound(gate), "left": bound(left), "right": bound(right)}
    else:
        body = bound(shapes.get("xpolycontact", []) + shapes.get("ppolyres", []) + shapes.get("xpolyres", []))
        terminals = {"top": bound([r for r in metal if r[1] > 0]),
                     "bottom": bound([r for r in metal if r[3] < 0])}
    everything = [r for layer, rects in shapes.items() if layer != "checkpaint" for r in rects]
    return Footprint(bbox=bound(everything), body=body, terminals=terminals)


# Contact pads painted on the base and collector rings
PAD = 0.3
PAD_CUT = 0.17


def kit_mag(cell):
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "mag" / f"{cell}.mag"
    if not root or not path.is_file():
        raise MagicError(f"the kit cell {cell}.mag is missing (PDK_ROOT={root!r})")
    return path


def bottom_side(rects):
    """Lower and upper edge of a ring's bottom side, taken on the ring's vertical centre line."""
    x0, y0, x1, y1 = bound(rects)
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    tops = [r[3] for r in rects if r[0] <= xc <= r[2] and r[3] <= yc]
    return y0, max(tops)


def bipolar_footprint(device, shapes):
    """Read a fixed cell's rings and choose a contact pad on each.

    The rings are li only, so the row paints viali and metal1 pads on them.  The
    collector pad sits on the collector ring's lower left corner and the base pad
    on the base ring's lower right corner, which keeps both pads and their drops
    clear of the emitter stub that rises from the centre.
    """
    emitter = bound(shapes.get("metal1", []))
    base_rects = shapes.get("nsubdiff", [])
    collector_rects = shapes.get("psubdiff", [])
    base = bound(base_rects)
    collector = bound(collector_rects)
    everything = [r for layer, rects in shapes.items() if layer not in ("checkpaint", "comment") for r in rects]
    bbox = bound(everything)

    # pad centres on the corners of the rings
    h = PAD / 2
    low, high = bottom_side(base_rects)
    base_x, base_y = snap(base[2] - (high - low) / 2), snap((low + high) / 2)
    low, high = bottom_side(collector_rects)
    collector_x, collector_y = snap(collector[0] + (high - low) / 2), snap((low + high) / 2)
    terminals = {
        "emitter": emitter,
        "collector": (collector_x - h, collector_y - h, collector_x + h, collector_y + h),
        "base": (base_x - h, base_y - h, base_x + h, base_y + h),
    }
    return Footprint(bbox=bbox, body=bbox, terminals=terminals)


def cache_key(device):
    # Key on every generator parameter, so that a changed call is drawn afresh
    params = " ".join(f"{k}={v}" for k, v in sorted(device.parameters().items()))
    return f"{device.generator} {params}"


def probe(devices, cache_path=None):
    """Draw each device once in a scratch cell and read back its footprint."""
    cache = {}
    if cache_path and Path(cache_path).is_file():
        cache = json.loads(Path(cache_path).read_text())

    # read fixed cells from the kit's own layout, which the generator places unchanged
    fixed = {}
    for device in devices:
        if isinstance(device, Bipolar):
            fixed[device.key] = bipolar_footprint(device, read_mag(kit_mag(device.cell)))
    devices = [d for d in devices if not isinstance(d, Bipolar)]
    wanted = [d for d in devices if cache_key(d) not in cache]
    if wanted:
        scratch = Path(tempfile.mkdtemp(prefix="kritanh-probe-"))
        lines = ["drc off", "snap internal", "load probe -silent"]
        for index, device in enumerate(wanted):
            params = " ".join(f"{k} {v}" for k, v in device.parameters().items())
            lines += [
                "box values 0 0 0 0",
                f"magic::gencell sky130::{device.generator} p{index} {params}",
                f"select cell p{index}",
                f"set def [instance list celldef p{index}]",
                "select clear",
                "load $def",
                f"save dev{index}",
                "load probe",
            ]
        lines.append("quit -noprompt")
        run_magic("\n".join(lines) + "\n", scratch)
        for index, device in enumerate(wanted):
            path = scratch / f"dev{index}.mag"
            if not path.is_file():
                raise MagicError(f"the probe of {device.key} wrote no layout (see {scratch})")
            fp = footprint_from_shapes(device, read_mag(path))
            cache[cache_key(device)] = {"bbox": fp.bbox, "body": fp.body, "terminals": fp.terminals}
        if cache_path:
            Path(cache_path).parent.mkdir(parents=True, exist_ok=True)
            Path(cache_path).write_text(json.dumps(cache, indent=1, sort_keys=True))
    prints = dict(fixed)
    for device in devices:
        entry = cache[cache_key(device)]
        prints[device.key] = Footprint(bbox=tuple(entry["bbox"]), body=tuple(entry["body"]),
                                       terminals={k: tuple(v) for k, v in entry["terminals"].items()})
    return prints
