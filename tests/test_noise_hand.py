# Noise figure chain against the core's hand value

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kritanh.analysis import noise

DECK = Path(__file__).parent / "cases" / "noise_ideal" / "deck.sp"
RATIO = 15 / 4


def test_ideal_tails_give_the_core_penalty(tmp_path):
    # With noiseless tails and every unit at the same current density, each
    # device's noise scales with its current, so the doublet's input noise over
    # the reference pair's is (1 + A) / (2 sqrt(A)) in density, whatever the
    # kit's noise model is.
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
    assert (kit / "libs.tech" / "combined" / "sky130.lib.spice").is_file(), f"no sky130A under {kit.parent}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # run the deck in its own folder
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace("{kit}", str(kit)))
    print("noise hand check: running the ideal-tail deck at tt")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # read it with the bench's own post-processing
    figures, _ = noise.analyse(tmp_path)
    hand = 20 * math.log10((1 + RATIO) / (2 * math.sqrt(RATIO)))
    print(f"noise hand check: excess {figures['noise_excess_db']:.3f} dB, hand value {hand:.3f} dB")
    assert figures["noise_excess_db"] == pytest.approx(hand, abs=0.05)
