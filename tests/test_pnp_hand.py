# Delta-VBE chain against the pnp array's hand value

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kritanh.analysis import pnp

DECK = Path(__file__).parent / "cases" / "pnp_hand" / "deck.sp"
MODEL = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pnp_05v5_W3p40L3p40.model.spice"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# The 1:8 array of W3p40 units reads 1.3 % above the hand value from -40 to 125 C
# at 300 nA (base recombination and the card's tnf1, tnf2). ln 7 and ln 9 lie 6.4 %
# under and 5.7 % over ln 8, so a 1:7 array would read about 5 % low and a 1:9 array
# about 7 % high, both outside the 3 % band.
TOLERANCE = 0.03


def emission_coefficient(kit):
    # Take NF from the kit's own card (nf = '1.000*dknfpp5x', dknfpp5x = 1 at tt)
    text = (kit / MODEL).read_text()
    match = re.search(r"\bnf\s*=\s*'?([0-9.]+)", text)
    assert match, f"no nf in {kit / MODEL}"
    return float(match.group(1))


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_array_delta_vbe_is_nf_vt_ln8(temp, tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
    assert (kit / "libs.tech" / "combined" / "sky130.lib.spice").is_file(), f"no sky130A under {kit.parent}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    nf = emission_coefficient(kit)

    # run the deck in its own folder
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace("{kit}", str(kit)).replace("{temp}", str(temp)))
    print(f"pnp hand check: running the schematic-level array at {temp} C")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # read it with the bench's own post-processing
    figures = pnp.analyse(pnp.read_point(tmp_path / "pnp.txt"))
    hand = nf * BOLTZMANN * (temp + 273.15) / CHARGE * math.log(8) * 1e3
    print(f"pnp hand check: {temp} C, array {figures['dvbe_array_mv']:.3f} mV, "
          f"kit {figures['dvbe_kit_mv']:.3f} mV, hand value {hand:.3f} mV (nf {nf:g}), "
          f"error against the kit {figures['dvbe_error_pct']:.3f} %")
    assert figures["dvbe_array_mv"] == pytest.approx(hand, rel=TOLERANCE)
