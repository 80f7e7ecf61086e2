# Ranges post-processing tests

import shutil
from pathlib import Path

import numpy as np
import pytest

from kritanh.analysis import ranges
from kritanh.analysis.ranges import RangesPostError, Sweep, analyse, main, read_start, read_sweep

CASES = Path(__file__).parent / "cases" / "ranges"

GM = 178e-6
TAIL = 20e-6
SUPPLY = 1.8
ISUP = 12.4e-6
VID = 1e-3
VOUT_VID = 10e-3


def grid():
    return np.round(np.arange(30, 201) * 0.01, 10)


def flat(v, value):
    return np.full(v.shape, value)


def sweep(name, vid, idbl, sdbl, v=None, supply=SUPPLY):
    v = grid() if v is None else v
    return Sweep(name, v, vid, idbl, sdbl, supply, flat(v, ISUP), flat(v, 0.62))


def falling(value):
    # flat curve that halves below 0.5 V, so every low edge lies inside the sweep
    return np.where(grid() < 0.5, 0.5 * value, value)


def runs(gm=None, tails=None, iout=None, out_tails=None, supply=SUPPLY):
    # build the three sweeps from the Gm, tail sum and output current curves
    v = grid()
    gm = falling(GM) if gm is None else gm
    tails = falling(TAIL) if tails is None else tails
    iout = falling(GM * VOUT_VID) if iout is None else iout
    out_tails = falling(TAIL) if out_tails is None else out_tails
    negative = sweep("cm_neg", -VID, -gm * VID, tails, supply=supply)
    positive = sweep("cm_pos", VID, gm * VID, tails, supply=supply)
    output = sweep("out", VOUT_VID, iout, out_tails, supply=supply)
    return negative, positive, output


def step_curve(value, at, departure, side):
    # flat curve that departs by a fixed fraction beyond the voltage at
    v = grid()
    curve = flat(v, value)
    beyond = v >= at - 1e-9 if side == "high" else v <= at + 1e-9
    curve[beyond] *= 1 + departure
    return curve


def write_table(path, names, columns):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value:.10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_sweep(path, item):
    write_table(path, ranges.HEADER, [item.v, flat(item.v, item.vid), item.idbl, item.sdbl,
                                       flat(item.v, item.supply), item.isup, item.source_node])


def write_start(path, final=TAIL, end=40e-6):
    time = np.linspace(0.0, end, 401)
    write_table(path, ranges.START_HEADER, [time, final * np.clip(time / 10e-6, 0.0, 1.0)])


def write_run(folder, sweeps=None, final=TAIL):
    negative, positive, output = runs() if sweeps is None else sweeps
    write_sweep(folder / "cm_neg.txt", negative)
    write_sweep(folder / "cm_pos.txt", positive)
    write_sweep(folder / "out.txt", output)
    write_start(folder / "start.txt", final)


# nominal figures and hand edges
def test_linear_gm_gives_hand_edges():
    v = grid()
    gm = GM * (1 + 0.05 * (v - 1.2))
    figures, limits = analyse(*runs(gm=gm), TAIL)
    print(f"ranges: Gm 5 %/V gives {figures['cm_low_v']:.4f} to {figures['cm_high_v']:.4f} V, hand 1.0 to 1.4 V")
    assert figures["cm_low_v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["cm_high_v"] == pytest.approx(1.4, abs=1e-9)
    assert limits["cm_low_v"] == limits["cm_high_v"] == "gm"
    assert figures["gm_us"] == pytest.approx(GM * 1e6, rel=1e-12)
    assert figures["tail_sum_ua"] == pytest.approx(TAIL * 1e6, rel=1e-12)
    assert figures["iout_ua"] == pytest.approx(GM * VOUT_VID * 1e6, rel=1e-12)
    assert figures["supply_ua"] == pytest.approx(ISUP * 1e6, rel=1e-12)


def test_flat_curves_reach_the_supply_and_refuse_the_low_end():
    print("ranges: flat curves down to the sweep's start leave the low edge undecided")
    v = grid()
    with pytest.raises(RangesPostError, match="holds out to the low end of the sweep"):
        analyse(*runs(gm=flat(v, GM), tails=flat(v, TAIL)), TAIL)


def low_edges():
    return dict(gm=falling(GM), tails=falling(TAIL), iout=falling(GM * VOUT_VID), out_tails=falling(TAIL))


def test_every_edge_up_to_the_supply():
    figures, limits = analyse(*runs(**low_edges()), TAIL)
    print(f"ranges: high edges at the supply, {figures['cm_high_v']} and {figures['out_high_v']} V")
    assert figures["cm_high_v"] == SUPPLY
    assert figures["out_high_v"] == SUPPLY
    assert figures["cm_tail_high_v"] == SUPPLY
    assert limits["cm_high_v"] == limits["out_high_v"] == "supply"


@pytest.mark.parametrize("supply", [1.62, 1.98])
def test_edge_clipped_at_each_supply(supply):
    figures, _ = analyse(*runs(supply=supply, **low_edges()), TAIL)
    print(f"ranges: supply {supply} V clips the high edges")
    assert figures["cm_high_v"] == supply
    assert figures["out_high_v"] == supply
    assert figures["vdd_v"] == supply


# cases just past and just inside each limit
@pytest.mark.parametrize("criterion", ["gm", "tails", "iout", "out_tails"])
@pytest.mark.parametrize("departure, caught", [(0.0101, True), (-0.0101, True), (0.0099, False), (-0.0099, False)])
def test_limit_of_each_criterion(criterion, departure, caught):
    curves = low_edges()
    nominal = {"gm": GM, "tails": TAIL, "iout": GM * VOUT_VID, "out_tails": TAIL}[criterion]
    curves[criterion] = np.where(grid() < 0.5, 0.5 * nominal, step_curve(nominal, 1.5, departure, "high"))
    name = "out_high_v" if criterion in ("iout", "out_tails") else "cm_high_v"
    figures, limits = analyse(*runs(**curves), TAIL)
    print(f"ranges: {criterion} {departure * 100:+.2f} % from 1.5 V gives {name} {figures[name]:.5f} V")
    if caught:
        assert 1.49 < figures[name] < 1.5
        assert limits[name] == {"gm": "gm", "tails": "tail", "iout": "idbl", "out_tails": "tail"}[criterion]
    else:
        assert figures[name] == SUPPLY


@pytest.mark.parametrize("first", ["gm", "tail"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_nearer_criterion_sets_the_edge(first, side):
    # one criterion leaves its band 0.1 V from nominal, the other 0.2 V
    v = grid()
    near, far = (1.1, 1.0) if side == "low" else (1.3, 1.4)
    gm_at, tail_at = (near, far) if first == "gm" else (far, near)
    gm = step_curve(GM, gm_at, -0.02, side)
    tails = step_curve(TAIL, tail_at, -0.02, side)
    if side == "high":
        gm[v < 0.5] *= 0.5
        tails[v < 0.5] *= 0.5
    figures, limits = analyse(*runs(gm=gm, tails=tails), TAIL)
    name = f"cm_{side}_v"
    print(f"ranges: {first} first on the {side} side sets {name} {figures[name]:.4f} V by {limits[name]}")
    assert limits[name] == first
    assert abs(figures[name] - near) < 0.01


def test_tail_range_ignores_gm():
    v = grid()
    gm = GM * (1 + 0.05 * (v - 1.2))
    tails = np.where(v < 0.9, 0.5 * TAIL, TAIL)
    figures, limits = analyse(*runs(gm=gm, tails=tails), TAIL)
    print(f"ranges: tail range {figures['cm_tail_low_v']:.3f} to {figures['cm_tail_high_v']:.3f} V")
    assert 0.89 < figures["cm_tail_low_v"] < 0.9
    assert figures["cm_tail_high_v"] == SUPPLY
    assert limits["cm_tail_low_v"] == "tail"


# started state
@pytest.mark.parametrize("departure, fails", [(0.0101, True), (-0.0101, True), (0.0099, False)])
def test_started_state(departure, fails):
    sweeps = runs(**low_edges())
    started = TAIL / (1 + departure)
    print(f"ranges: sweep {departure * 100:+.2f} % from the started state")
    if fails:
        with pytest.raises(RangesPostError, match="from the started state"):
            analyse(*sweeps, started)
    else:
        analyse(*sweeps, started)


# refused inputs
def test_vid_order_checked():
    negative, positive, output = runs(**low_edges())
    with pytest.raises(RangesPostError, match="must exceed"):
        analyse(positive, negative, output, TAIL)
    print("ranges: swapped common-mode files refused")


def test_grids_must_match():
    negative, positive, output = runs(**low_edges())
    shifted = Sweep(positive.source, positive.v + 0.001, positive.vid, positive.idbl, positive.sdbl,
                    positive.supply, positive.isup, positive.source_node)
    with pytest.raises(RangesPostError, match="not on the same grid"):
        analyse(negative, shifted, output, TAIL)
    print("ranges: common-mode sweeps on different grids refused")


def test_supplies_must_match():
    negative, positive, _ = runs(**low_edges())
    _, _, output = runs(supply=1.62, **low_edges())
    with pytest.raises(RangesPostError, match="different supplies"):
        analyse(negative, positive, output, TAIL)
    print("ranges: sweeps at different supplies refused")


def test_negative_gm_refused():
    curves = low_edges()
    curves["gm"] = -curves["gm"]
    with pytest.raises(RangesPostError, match="Gm at 1.2 V"):
        analyse(*runs(**curves), TAIL)
    print("ranges: negative Gm refused")


def test_no_nominal_sample(tmp_path):
    v = grid() + 0.005
    item = sweep("cm_pos", VID, flat(v, GM * VID), flat(v, TAIL), v=v)
    with pytest.raises(RangesPostError, match="no sample at 1.2 V"):
        analyse(sweep("cm_neg", -VID, flat(v, -GM * VID), flat(v, TAIL), v=v), item, runs()[2], TAIL)
    print("ranges: sweep without a 1.2 V sample refused")


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "file not found"),
    ("garbled.txt", "is not numeric"),
    ("header.txt", "header names"),
    ("short_row.txt", "has 6 fields"),
    ("supply_moves.txt", "supply is not constant"),
    ("not_increasing.txt", "not strictly increasing"),
])
def test_bad_sweep_file(name, message):
    with pytest.raises(RangesPostError, match=message):
        read_sweep(CASES / name)
    print(f"ranges: {name} refused")


@pytest.mark.parametrize("end, final, message", [(20e-6, TAIL, "must reach"), (40e-6, 0.0, "must be positive")])
def test_bad_start_file(tmp_path, end, final, message):
    write_start(tmp_path / "start.txt", final, end)
    with pytest.raises(RangesPostError, match=message):
        read_start(tmp_path / "start.txt")
    print(f"ranges: start record refused ({message})")


# command line
def test_main_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path, runs(**low_edges()))
    assert main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in ranges.FIGURES + ranges.LOG_FIGURES:
        assert f"\n{name} = " in "\n" + printed
    assert "ranges: cm_high_v set by supply" in printed
    print("ranges: every figure printed")


@pytest.mark.parametrize("missing", ["cm_neg.txt", "cm_pos.txt", "out.txt", "start.txt"])
def test_main_missing_file(tmp_path, capsys, missing):
    write_run(tmp_path, runs(**low_edges()))
    (tmp_path / missing).unlink()
    assert main([str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert "file not found" in captured.err
    assert " = " not in captured.out
    print(f"ranges: run without {missing} fails")


def test_main_signoff_dir(tmp_path, monkeypatch, capsys):
    shutil.rmtree(tmp_path)
    tmp_path.mkdir()
    write_run(tmp_path, runs(**low_edges()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert "cm_low_v = " in capsys.readouterr().out
    print("ranges: run folder taken from SIGNOFF_DIR")


def test_main_no_input(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    print("ranges: no folder and no SIGNOFF_DIR fails")


def test_main_help(capsys):
    assert main(["--help"]) == 0
    assert capsys.readouterr().out.startswith("usage: python -m kritanh.analysis.ranges")
    print("ranges: --help prints the usage")
