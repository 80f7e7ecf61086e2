# PTAT supply sensitivity against its hand estimate

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kritanh.study import supply_hand
from kritanh.study.corners import corners

ROOT = Path(__file__).resolve().parents[1]

# The hand estimate leaves out the amplifier's own supply rejection and the pnps' Early
# effect. At ss_hot_low the copy term gds5/I5 - gds3/I3 is about 0.73 of 0.76 %/V, so a
# band of 20% catches a factor of 2, a swapped sign and a missing loop residue.
TOLERANCE = 0.2

# A factor of 2 in the loop gain is 6 dB
LOOP_TOLERANCE_DB = 3.0
COUNTS = {"m3": 3, "m2": 8}

# one unit of each device, as a run at ss_hot_low prints them
CANNED = {"i5": -1.31e-6, "gds5": 5.15e-8, "i3": -1.31e-6, "gds3": 4.19e-8, "gm3": 3.0e-5,
          "gm2": 1.4e-5, "gds2": 5.0e-9, "gds7": 2.0e-8, "vr": 0.55, "ve8": 0.478,
          "iout": 1.57e-5, "iout_high": 1.5706e-5, "iout_low": 1.5694e-5}


def schematic(folder):
    # netlist the schematic as make does for LVS
    for tool in ("xschem", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
               "--tcl", "set top_subckt 1; set lvs_netlist 1; set undo_type memory",
               "-o", str(folder), "-N", "ptat.spice", "xschem/ptat.sch"]
    subprocess.run(command, cwd=ROOT, env={**os.environ, "HOME": str(home)}, check=True, capture_output=True)
    return (folder / "ptat.spice").read_text()


def test_run_matches_hand_estimate_at_ss_hot_low(tmp_path, monkeypatch):
    print("supply_hand: netlisting ptat and running ss_hot_low")
    netlist = schematic(tmp_path)
    monkeypatch.chdir(ROOT)
    corner = corners()["ss_hot_low"]
    figures = supply_hand.measure(corner, netlist, tmp_path / "run")
    print(f"supply_hand: run {figures['run_pct_per_v']:.3f} %/V, hand {figures['hand_pct_per_v']:.3f} %/V")
    assert figures["run_pct_per_v"] > 0
    assert abs(figures["hand_pct_per_v"] / figures["run_pct_per_v"] - 1) <= TOLERANCE

    print("supply_hand: loop gain by Middlebrook's injections against the hand value")
    loop = supply_hand.measure_loop(corner, netlist, tmp_path / "loop")
    hand_db = 20 * math.log10(figures["loop_gain"])
    print(f"supply_hand: loop gain {loop['low_db']:.1f} dB by run, {hand_db:.1f} dB by hand, "
          f"phase margin {loop['margin_deg']:.1f} deg")
    assert abs(loop["low_db"] - hand_db) <= LOOP_TOLERANCE_DB
    assert loop["margin_deg"] > 45


def test_estimate_from_canned_figures():
    print("supply_hand: copy term and loop residue from one operating point")
    figures = supply_hand.estimate(CANNED, COUNTS)
    copy = (5.15e-8 - 4.19e-8) / 1.31e-6 * 100
    assert figures["copy_pct_per_v"] == pytest.approx(copy)
    assert figures["resistance"] == pytest.approx(0.072 / 3.93e-6)
    assert figures["run_pct_per_v"] == pytest.approx(1.2e-8 / 0.02 / 1.57e-5 * 100)


def test_swapped_conductances_fail_the_band():
    print("supply_hand: M3's and M5's conductances swapped give the wrong sign")
    swapped = dict(CANNED, gds5=CANNED["gds3"], gds3=CANNED["gds5"])
    good = supply_hand.estimate(CANNED, COUNTS)
    bad = supply_hand.estimate(swapped, COUNTS)
    assert bad["hand_pct_per_v"] < 0 < good["hand_pct_per_v"]


def test_missing_or_garbled_figure_fails():
    print("supply_hand: a run without a figure or with a garbled one is refused")
    log = "\n".join(f"{name} = {value}" for name, value in CANNED.items() if name != "gds7")
    with pytest.raises(supply_hand.HandError, match="no"):
        supply_hand.parse(log)
    garbled = log.replace("iout = 1.57e-05", "iout = 1.57e-05x")
    with pytest.raises(supply_hand.HandError):
        supply_hand.parse(garbled)


def test_netlist_without_the_amplifier_fails():
    print("supply_hand: a ptat without the amplifier's devices is refused")
    with pytest.raises(supply_hand.HandError, match="XM7"):
        supply_hand.flat_names(".subckt ptat vdd vss iout\nXM5[1] iout pg vdd vdd x\nXM3[1] r pg vdd vdd x\n"
                               "XM2[1] pg e1 ot vss x\n.ends\n")


def test_dead_device_fails():
    print("supply_hand: a device without current is refused")
    with pytest.raises(supply_hand.HandError, match="no current"):
        supply_hand.estimate(dict(CANNED, i3=0.0), COUNTS)


def test_units_are_counted_from_the_netlist():
    print("supply_hand: M3 and M2 units counted, a netlist without M2 refused")
    netlist = "XM3[1] r pg vdd vdd x\nXM3[2] r pg vdd vdd x\nXM2_1 pg e1 ot vss x\nXM20 a b c d x\n"
    assert supply_hand.units(netlist) == {"m3": 2, "m2": 1}
    with pytest.raises(supply_hand.HandError, match="M2"):
        supply_hand.units("XM3[1] r pg vdd vdd x\n")


def test_loop_break_needs_the_amplifier_output():
    print("supply_hand: a loop deck without the amplifier's output devices is refused")
    with pytest.raises(supply_hand.HandError, match="XM7"):
        supply_hand.loop_deck({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}, ".subckt ptat\nXM3_1 r pg vdd vdd x\n.ends\n")
