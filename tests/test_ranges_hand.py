# Common-mode range of the ranges testbench against single kit devices

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).parent / "cases" / "ranges_hand" / "devices.sp"
NOMINAL = 1.2
LIMIT = 0.01

# Figures of `signoff sim signoff/doublet.toml ranges --corner tt` on the cells of
# commit c30ea0c: the doublet's tail sum at 1.2 V and its common-mode range
TAIL_SUM = 20.1325e-6
BENCH_LOW = 1.0797
BENCH_HIGH = 1.3372

# At zero input every unit finger carries the tail over 19, so the doublet's Gm
# follows one unit's gm at that current times the tail current, which moves with
# the pair's source node through the tail's output conductance. 20 mV is a sixth of
# the distance from 1.2 V to either edge.
TOLERANCE = 0.02


def read(path, names):
    lines = path.read_text().splitlines()
    assert lines and lines[0].split()[1:] == names, f"{path}: header {lines[:1]}"
    return np.loadtxt(lines[1:], ndmin=2)


def crossing(v, ratio, direction):
    # first voltage, walking out from nominal, where the ratio leaves its 1 % band
    start = int(np.argmin(np.abs(v - NOMINAL)))
    index = start
    while 0 <= index + direction < v.size:
        following = index + direction
        if abs(ratio[following] - 1) > LIMIT:
            inner, outer = abs(ratio[index] - 1), abs(ratio[following] - 1)
            return v[index] + (LIMIT - inner) / (outer - inner) * (v[following] - v[index])
        index = following
    raise AssertionError(f"the predicted Gm stays within {LIMIT:.0%} to the end of the sweep")


def test_crossing_finds_both_edges_in_order():
    print("ranges hand check: crossing of a made-up ratio on both sides")
    v = np.round(np.arange(0.9, 1.6001, 0.01), 10)
    ratio = 1 + 0.05 * (v - NOMINAL)
    assert crossing(v, ratio, -1) == pytest.approx(1.0, abs=1e-9)
    assert crossing(v, ratio, 1) == pytest.approx(1.4, abs=1e-9)
    with pytest.raises(AssertionError, match="stays within"):
        crossing(v, np.ones_like(v), 1)


def test_common_mode_edges_from_single_devices(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
    assert (kit / "libs.tech" / "combined" / "sky130.lib.spice").is_file(), f"no sky130A under {kit.parent}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # run one unit finger and one tail of the kit
    tail = TAIL_SUM / 2
    deck = (DECK.read_text().replace("{kit}", str(kit))
            .replace("{unit_current}", f"{tail / 19:.6g}").replace("{tail_current}", f"{tail:.6g}"))
    (tmp_path / "devices.sp").write_text(deck)
    print(f"ranges hand check: unit finger at {tail / 19 * 1e6:.4g} uA and a 6/8 um tail at {tail * 1e6:.4g} uA, tt")
    result = subprocess.run(["ngspice", "-b", "devices.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    unit = read(tmp_path / "unit.txt", ["source", "gm"])
    drain = read(tmp_path / "tail.txt", ["tail"])

    # predict the doublet's Gm against common mode
    cm, source, gm = unit[:, 0], unit[:, 1], unit[:, 2]
    current = np.interp(source, drain[:, 0], drain[:, 1])
    nominal = int(np.argmin(np.abs(cm - NOMINAL)))
    ratio = gm / gm[nominal] * current / current[nominal]
    low, high = crossing(cm, ratio, -1), crossing(cm, ratio, 1)
    slope = np.gradient(drain[:, 1], drain[:, 0])
    conductance = np.interp(source[nominal], drain[:, 0], slope)
    print(f"ranges hand check: tail output conductance {conductance * 1e6:.3f} uS at {source[nominal]:.3f} V")
    assert conductance > 0
    print(f"ranges hand check: predicted {low:.4f} to {high:.4f} V, testbench {BENCH_LOW:.4f} to {BENCH_HIGH:.4f} V; "
          f"pair source {source[nominal]:.4f} V at {NOMINAL} V")
    assert low == pytest.approx(BENCH_LOW, abs=TOLERANCE)
    assert high == pytest.approx(BENCH_HIGH, abs=TOLERANCE)
