# Corners and model includes

import os
import tomllib
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIMITS = Path("signoff/doublet.limits.toml")
CONFIG = Path("signoff/doublet.toml")


def corners():
    # read the corners of the specification and the project's own
    found = {}
    for path in (LIMITS, CONFIG):
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            found[corner["name"]] = corner
    return found


def header(corner):
    process = corner["process"]
    res = corner.get("res", "typical")
    rescap = "res_typical__cap_typical" if res == "typical" else f"res_{res}__cap_{res}"
    parameters = {"typical": "nom"}.get(res, res)
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{parameters}.spice",
             f".include {KIT}/continuous/parameters_cap_{parameters}.spice"]
    lines += [f".include {KIT}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice", f".include {KIT}/rescap/{rescap}__lin.spice",
              f".temp {corner['temp']}"]
    return "\n".join(lines)
