# DC post-processing tests

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kritanh.analysis.dc import DcPostError, analyse, main, read_start, read_sweep

CASES = Path(__file__).parent / "cases" / "dc"
ROOT = Path(__file__).parent.parent

SLOPE = 1.4
UT = 25.85e-3
TAIL = 10e-6
STEP = 0.5e-3
RATIO = 15 / 4
LIMIT_1DB = 10 ** (-1 / 20)
TAIL_SUM = 2 * TAIL
START = (TAIL_SUM, TAIL_SUM)


# model the weak-inversion transfers
def pair(v, tail, ratio, slope=SLOPE):
    return tail * np.tanh((v + slope * UT * np.log(ratio)) / (2 * slope * UT))


def pair_gm(v, tail, ratio, slope=SLOPE):
    scale = 2 * slope * UT
    return tail / scale / np.cosh((v + slope * UT * np.log(ratio)) / scale) ** 2


def doublet(v, ratio_a=RATIO, ratio_b=RATIO):
    return pair(v, TAIL, ratio_a) + pair(v, TAIL, 1 / ratio_b)


def doublet_gm(v, ratio_a=RATIO, ratio_b=RATIO):
    return pair_gm(v, TAIL, ratio_a) + pair_gm(v, TAIL, 1 / ratio_b)


def reference(v, slope=SLOPE):
    return pair(v, 2 * TAIL, 1.0, slope)


def reference_gm(v, slope=SLOPE):
    return pair_gm(v, 2 * TAIL, 1.0, slope)


def grid(first=-600, last=600, step=STEP, shift=0.0):
    return step * np.arange(first, last + 1) + shift


def analytic_edges(gm):
    limit = gm(0.0) * LIMIT_1DB
    edges = []
    for direction in (-1, 1):
        x = direction * np.linspace(0.0, 0.3, 6001)
        first = np.flatnonzero(gm(x) < limit)[0]
        edges.append(brentq(lambda u: gm(u) - limit, x[first - 1], x[first], xtol=1e-12))
    return edges


def flat_tails(v):
    return np.full(np.shape(v), TAIL_SUM), np.full(np.shape(v), TAIL_SUM)


def post(v, idbl, iref, sdbl=None, sref=None, start=START):
    # fill in flat tail sums that match the started state
    flat_dbl, flat_ref = flat_tails(v)
    sdbl = flat_dbl if sdbl is None else sdbl
    sref = flat_ref if sref is None else sref
    return analyse(v, idbl, iref, sdbl, sref, start)


def write_table(path, names, columns):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value:.8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_sweep(path, v, idbl, iref, sdbl=None, sref=None):
    flat_dbl, flat_ref = flat_tails(v)
    sdbl = flat_dbl if sdbl is None else sdbl
    sref = flat_ref if sref is None else sref
    return write_table(path, ["v-sweep", "idbl", "iref", "sdbl", "sref"], [v, idbl, iref, sdbl, sref])


def write_start(path, end=40e-6, final=START):
    # ramp both sums up with the supply, then hold the final values
    time = np.linspace(0.0, end, 401)
    ramp = np.clip(time / 10e-6, 0.0, 1.0)
    return write_table(path, ["time", "sdbl", "sref"], [time, final[0] * ramp, final[1] * ramp])


def write_run(folder, v=None):
    v = grid() if v is None else v
    write_start(folder / "start.txt")
    return write_sweep(folder / "dc.txt", v, doublet(v), reference(v))


def expect(fails, message, v, idbl, iref, sdbl=None, sref=None, start=START):
    # analyse, expecting the named error only where the case fails
    if fails:
        with pytest.raises(DcPostError, match=message):
            post(v, idbl, iref, sdbl, sref, start)
    else:
        post(v, idbl, iref, sdbl, sref, start)


# check the gain ratio at zero input
@pytest.mark.parametrize("ratio", [RATIO, 2 + math.sqrt(3)])
def test_gm_ratio_hand_value(ratio):
    v = grid()
    figures = post(v, doublet(v, ratio, ratio), reference(v))
    expected = 4 * ratio / (1 + ratio) ** 2
    assert figures["gm_ratio"] == pytest.approx(expected, rel=1e-3)
    assert figures["gm0_ref_us"] == pytest.approx(reference_gm(0.0) * 1e6, rel=1e-3)
    assert figures["gm0_dbl_us"] == pytest.approx(doublet_gm(0.0, ratio, ratio) * 1e6, rel=1e-3)
    print(f"dc: A = {ratio:.6g} gives gm_ratio {figures['gm_ratio']:.6g}, hand value {expected:.6g}")


# recover the input offset
@pytest.mark.parametrize("offset_mv", [2.0, -2.0, 1.23, -1.23])
def test_offset_recovered(offset_mv):
    v = grid()
    figures = post(v, doublet(v - offset_mv * 1e-3), reference(v))
    assert figures["vos_signed_mv"] == pytest.approx(offset_mv, abs=0.01)
    assert figures["vos_mv"] == pytest.approx(abs(offset_mv), abs=0.01)
    print(f"dc: offset of {offset_mv:+.3g} mV recovered as {figures['vos_signed_mv']:+.6g} mV")


def test_offset_exact_zero_sample():
    v = grid()
    idbl = doublet(v - 1e-3)
    idbl[np.argmin(np.abs(v - 1e-3))] = 0.0
    figures = post(v, idbl, reference(v))
    assert figures["vos_signed_mv"] == pytest.approx(1.0, abs=1e-9)
    print("dc: exact zero sample taken as the single crossing")


def test_offset_zero_run_rejected():
    v = grid()
    idbl = doublet(v)
    idbl[600:602] = 0.0
    with pytest.raises(DcPostError, match="undecided"):
        post(v, idbl, reference(v))
    print("dc: two adjacent zero samples rejected")


# measure the 1 dB range
def test_range_symmetric():
    v = grid()
    figures = post(v, doublet(v), reference(v))
    negative, positive = analytic_edges(doublet_gm)
    span_dbl = positive - negative
    negative, positive = analytic_edges(reference_gm)
    span_ref = positive - negative
    assert figures["range_1db_dbl_mv"] == pytest.approx(span_dbl * 1e3, rel=0.01)
    assert figures["range_1db_ref_mv"] == pytest.approx(span_ref * 1e3, rel=0.01)
    assert figures["range_1db_ratio"] == pytest.approx(span_dbl / span_ref, rel=0.01)
    print(f"dc: range_1db_ratio {figures['range_1db_ratio']:.6g}, analytic {span_dbl / span_ref:.6g}")


@pytest.mark.parametrize("ratio_a, ratio_b, nearer", [(RATIO, 6.0, "negative"), (6.0, RATIO, "positive")])
def test_range_asymmetric(ratio_a, ratio_b, nearer):
    v = grid()
    gm = lambda u: doublet_gm(u, ratio_a, ratio_b)
    negative, positive = analytic_edges(gm)
    assert (abs(negative) < abs(positive)) == (nearer == "negative")
    span_ref = np.subtract(*analytic_edges(reference_gm)[::-1])
    figures = post(v, doublet(v, ratio_a, ratio_b), reference(v))
    assert figures["range_1db_dbl_mv"] == pytest.approx((positive - negative) * 1e3, rel=0.01)
    assert figures["range_1db_ratio"] == pytest.approx((positive - negative) / span_ref, rel=0.01)
    print(
        f"dc: {nearer} edge nearer ({negative * 1e3:.4g} mV, {positive * 1e3:.4g} mV), "
        f"span {figures['range_1db_dbl_mv']:.6g} mV"
    )


# probe the limits of the post
def wide_reference_slope(edge):
    return edge / (2 * UT * math.acosh(10 ** (1 / 40)))


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_range_reference_beyond_sweep(side):
    slope = wide_reference_slope(0.3 + 2 * STEP)
    v = grid(-700, 600) if side == "positive" else grid(-600, 700)
    with pytest.raises(DcPostError, match=f"iref stays above its 1 dB limit out to the {side} end"):
        post(v, doublet(v), reference(v, slope))
    print(f"dc: reference 1 dB point 2 steps past the {side} end rejected")


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_range_reference_inside_sweep(side):
    edge = 0.3 - 2 * STEP
    slope = wide_reference_slope(edge)
    v = grid(-700, 600) if side == "positive" else grid(-600, 700)
    figures = post(v, doublet(v), reference(v, slope))
    assert figures["range_1db_ref_mv"] == pytest.approx(2 * edge * 1e3, rel=0.01)
    print(f"dc: reference 1 dB point 2 steps inside the {side} end gives {figures['range_1db_ref_mv']:.6g} mV")


@pytest.mark.parametrize("error, fails", [(1.05e-6, True), (0.95e-6, False), (-1.05e-6, True), (-0.95e-6, False)])
def test_step_uniformity(error, fails):
    v = grid()
    v[300] += error * STEP
    idbl, iref = doublet(v), reference(v)
    expect(fails, "not uniform", v, idbl, iref)
    print(f"dc: step error {error:+.3g} relative {'rejected' if fails else 'accepted'}")


def test_sweep_not_increasing():
    v = grid()[::-1]
    with pytest.raises(DcPostError, match="strictly increasing"):
        post(v, doublet(v), reference(v))
    v = grid()
    v[301] = v[300]
    with pytest.raises(DcPostError, match="strictly increasing"):
        post(v, doublet(v), reference(v))
    print("dc: reversed sweep and repeated point rejected")


@pytest.mark.parametrize("shift, fails", [(1.1e-3, True), (0.9e-3, False), (-1.1e-3, True), (-0.9e-3, False), (0.5, True)])
def test_zero_sample(shift, fails):
    v = grid(shift=shift * STEP)
    idbl, iref = doublet(v), reference(v)
    expect(fails, "no sample at zero", v, idbl, iref)
    print(f"dc: grid shifted by {shift:+.3g} step {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("end", [-1, 0])
@pytest.mark.parametrize("margin, fails", [(1e-9, True), (-1e-9, False)])
def test_two_sign_changes(end, margin, fails):
    # bend one end back through zero by a margin of 1 nA
    v = grid()
    base = doublet(v)
    bend = (base[end] + margin * np.sign(base[end])) * (v / v[end]) ** 2
    idbl = base - bend
    expect(fails, "2 sign changes", v, idbl, reference(v))
    print(f"dc: bent end sample {idbl[end]:+.3g} A at {v[end]:+.3g} V {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("end", [-1, 0])
@pytest.mark.parametrize("margin, fails", [(1e-9, True), (-1e-9, False)])
def test_no_sign_change(end, margin, fails):
    # lift or drop the transfer so that it just clears zero at one end
    v = grid()
    base = doublet(v)
    idbl = base - base[end] - margin * np.sign(base[end])
    expect(fails, "0 sign changes", v, idbl, reference(v))
    print(f"dc: shifted end sample {idbl[end]:+.3g} A at {v[end]:+.3g} V {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("cell", ["idbl", "iref"])
@pytest.mark.parametrize("scale, fails", [(-1e-6, True), (1e-6, False)])
def test_gm_zero_sign(cell, scale, fails):
    v = grid()
    idbl, iref = doublet(v), reference(v)
    if cell == "idbl":
        idbl = scale * idbl
    else:
        iref = scale * iref
    expect(fails, f"Gm of {cell} at zero input .* must be positive", v, idbl, iref)
    print(f"dc: {cell} scaled by {scale:+.3g} {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("first, last, fails", [(-50, 49, True), (-50, 50, False)])
def test_point_count(first, last, fails):
    v = grid(first, last, step=6e-3)
    expect(fails, "100 points", v, doublet(v), reference(v))
    print(f"dc: {v.size} points {'rejected' if fails else 'accepted'}")


# check the tail sums along the sweep
def tilted(v, end, departure):
    # depart linearly towards one end of the sweep, flat on the other side
    return TAIL_SUM * (1 + departure * np.clip(v / v[end], 0.0, None))


def short(cell):
    return {"sdbl": "dbl", "sref": "ref"}[cell]


@pytest.mark.parametrize("cell", ["sdbl", "sref"])
@pytest.mark.parametrize("end", [-1, 0])
@pytest.mark.parametrize("departure, fails", [(0.0101, True), (0.0099, False), (-0.0101, True), (-0.0099, False)])
def test_tail_sweep_departure(cell, end, departure, fails):
    v = grid()
    sums = {"sdbl": None, "sref": None}
    sums[cell] = tilted(v, end, departure)
    if fails:
        message = f"tail sum {cell} departs by 1.01 % from its zero-input value at {v[end]:+.6g} V"
        with pytest.raises(DcPostError, match=re.escape(message)):
            post(v, doublet(v), reference(v), sums["sdbl"], sums["sref"])
    else:
        figures = post(v, doublet(v), reference(v), sums["sdbl"], sums["sref"])
        assert figures[f"tail_dev_{short(cell)}_pct"] == pytest.approx(0.99, rel=1e-9)
    print(f"dc: {cell} {departure * 100:+.3g} % at {v[end]:+.3g} V {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("worse", ["sdbl", "sref"])
def test_tail_sweep_worse_cell(worse):
    # tilt each cell towards its own end so that the voltage shows which was reported
    v = grid()
    other = "sref" if worse == "sdbl" else "sdbl"
    ends = {"sdbl": 0, "sref": -1}
    sums = {worse: tilted(v, ends[worse], 0.025), other: tilted(v, ends[other], -0.015)}
    message = f"tail sum {worse} departs by 2.5 % from its zero-input value at {v[ends[worse]]:+.6g} V"
    with pytest.raises(DcPostError, match=re.escape(message)):
        post(v, doublet(v), reference(v), sums["sdbl"], sums["sref"])
    print(f"dc: {worse} at 2.5 % reported over {other} at 1.5 %")


@pytest.mark.parametrize("cell", ["sdbl", "sref"])
@pytest.mark.parametrize("departure, fails", [(0.0101, True), (0.0099, False), (-0.0101, True), (-0.0099, False)])
def test_tail_start_departure(cell, departure, fails):
    v = grid()
    start = {"sdbl": TAIL_SUM, "sref": TAIL_SUM}
    start[cell] = TAIL_SUM / (1 + departure)
    pair = (start["sdbl"], start["sref"])
    if fails:
        message = (
            f"tail sum {cell} at zero input is 20 uA, {departure * 100:+.4g} % "
            f"from its started state of {start[cell] * 1e6:.6g} uA"
        )
        with pytest.raises(DcPostError, match=re.escape(message)):
            post(v, doublet(v), reference(v), start=pair)
    else:
        figures = post(v, doublet(v), reference(v), start=pair)
        assert figures[f"tail_start_dev_{short(cell)}_pct"] == pytest.approx(departure * 100, rel=1e-9)
        assert figures[f"tail_{short(cell)}_ua"] == pytest.approx(start[cell] * 1e6, rel=1e-12)
    print(f"dc: start {start[cell] * 1e6:.6g} uA for {cell} {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("worse", ["sdbl", "sref"])
def test_tail_start_worse_cell(worse):
    v = grid()
    other = "sref" if worse == "sdbl" else "sdbl"
    start = {worse: TAIL_SUM / 0.975, other: TAIL_SUM / 1.015}
    message = f"tail sum {worse} at zero input is 20 uA, -2.5 % from its started state"
    with pytest.raises(DcPostError, match=re.escape(message)):
        post(v, doublet(v), reference(v), start=(start["sdbl"], start["sref"]))
    print(f"dc: {worse} at -2.5 % from start reported over {other} at +1.5 %")


def test_tail_figures():
    v = grid()
    sdbl = tilted(v, -1, 0.005)
    sref = tilted(v, 0, -0.007)
    start = (TAIL_SUM / 1.003, TAIL_SUM / 0.996)
    figures = post(v, doublet(v), reference(v), sdbl, sref, start)
    assert figures["tail_dbl_ua"] == pytest.approx(20 / 1.003, rel=1e-12)
    assert figures["tail_ref_ua"] == pytest.approx(20 / 0.996, rel=1e-12)
    assert figures["tail_dev_dbl_pct"] == pytest.approx(0.5, rel=1e-9)
    assert figures["tail_dev_ref_pct"] == pytest.approx(0.7, rel=1e-9)
    assert figures["tail_start_dev_dbl_pct"] == pytest.approx(0.3, rel=1e-9)
    assert figures["tail_start_dev_ref_pct"] == pytest.approx(-0.4, rel=1e-9)
    print(
        "dc: tail figures "
        + ", ".join(f"{name} {figures[name]:.6g}" for name in figures if name.startswith("tail_"))
    )


@pytest.mark.parametrize("cell", ["sdbl", "sref"])
def test_tail_zero_not_positive(cell):
    v = grid()
    sums = {"sdbl": None, "sref": None}
    sums[cell] = -flat_tails(v)[0]
    with pytest.raises(DcPostError, match=f"tail sum {cell} at zero input is -2e-05 A, it must be positive"):
        post(v, doublet(v), reference(v), sums["sdbl"], sums["sref"])
    print(f"dc: negative {cell} at zero input rejected")


@pytest.mark.parametrize("start, message", [
    ((0.0, TAIL_SUM), "started sdbl is 0 A"),
    ((TAIL_SUM, -TAIL_SUM), "started sref is -2e-05 A"),
    ((TAIL_SUM, math.nan), "started sref is nan A"),
    ((TAIL_SUM,), "started state has 1 values"),
])
def test_start_pair_rejected(start, message):
    v = grid()
    with pytest.raises(DcPostError, match=message):
        post(v, doublet(v), reference(v), start=start)
    print(f"dc: started state {start} rejected")


@pytest.mark.parametrize("cell", ["sdbl", "sref"])
def test_tail_columns_checked(cell):
    v = grid()
    sums = {"sdbl": None, "sref": None}
    sums[cell] = flat_tails(v)[0][:-1]
    with pytest.raises(DcPostError, match="differ in shape"):
        post(v, doublet(v), reference(v), sums["sdbl"], sums["sref"])
    sums[cell] = flat_tails(v)[0]
    sums[cell][10] = math.inf
    with pytest.raises(DcPostError, match=f"{cell} holds a non-finite value"):
        post(v, doublet(v), reference(v), sums["sdbl"], sums["sref"])
    print(f"dc: short and non-finite {cell} rejected")


# reject bad input files
BAD_FILES = [
    ("absent.txt", "file not found"),
    ("empty.txt", "file is empty"),
    ("header_two_columns.txt", "header names v-sweep idbl, expected v-sweep idbl iref sdbl sref"),
    ("non_numeric.txt", "line 3 is not numeric"),
    ("two_fields.txt", "line 3 has 2 fields, expected 5"),
    ("four_fields.txt", "line 3 has 4 fields, expected 5"),
    ("six_fields.txt", "line 3 has 6 fields, expected 5"),
    ("nan.txt", "line 3 holds a non-finite"),
    ("inf.txt", "line 3 holds a non-finite"),
]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_bad_file(name, message, capsys):
    path = CASES / name
    assert path.exists() == (name != "absent.txt")
    with pytest.raises(DcPostError, match=message) as caught:
        read_sweep(path)
    assert name in str(caught.value)
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("dc: error: ") and name in output.err
    print(f"dc: {name} rejected ({message})")


def test_header_only(tmp_path, capsys):
    path = write_sweep(tmp_path / "dc.txt", [], [], [])
    write_start(tmp_path / "start.txt")
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "no data rows" in output.err and str(path) in output.err
    print("dc: header without rows rejected")


def test_short_file_from_disk(tmp_path, capsys):
    path = write_run(tmp_path, grid(-50, 49, step=6e-3))
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "100 points" in output.err and str(path) in output.err
    print("dc: 100-point file rejected by main")


# reject bad start records
BAD_START_FILES = [
    ("absent.txt", "file not found"),
    ("start_empty.txt", "file is empty"),
    ("start_header_only.txt", "no data rows after the header"),
    ("start_header_two_columns.txt", "header names time sdbl, expected time sdbl sref"),
    ("start_two_fields.txt", "line 3 has 2 fields, expected 3"),
    ("start_non_numeric.txt", "line 3 is not numeric"),
    ("start_nan.txt", "line 3 holds a non-finite"),
    ("start_inf.txt", "line 3 holds a non-finite"),
    ("start_repeated_time.txt", "time is not strictly increasing at line 4"),
    ("start_ends_early.txt", "record ends at 29.9 us, it must reach 30 us"),
    ("start_zero_sdbl.txt", "final sdbl is 0 A, it must be positive"),
    ("start_negative_sref.txt", "final sref is -1e-09 A, it must be positive"),
]


@pytest.mark.parametrize("name, message", BAD_START_FILES)
def test_bad_start_file(name, message, tmp_path, capsys):
    case = CASES / name
    assert case.exists() == (name != "absent.txt")
    with pytest.raises(DcPostError, match=message) as caught:
        read_start(case)
    assert name in str(caught.value)

    # run main on a good sweep with the case beside it
    v = grid()
    path = write_sweep(tmp_path / "dc.txt", v, doublet(v), reference(v))
    if case.exists():
        shutil.copyfile(case, tmp_path / "start.txt")
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("dc: error: ") and str(tmp_path / "start.txt") in output.err
    assert re.search(message, output.err)
    print(f"dc: {name} as start.txt rejected ({message})")


@pytest.mark.parametrize("end, fails", [(30e-6 - 0.1e-6, True), (30e-6, False)])
def test_start_end_time(end, fails, tmp_path):
    path = write_start(tmp_path / "start.txt", end=end)
    if fails:
        with pytest.raises(DcPostError, match="it must reach 30 us"):
            read_start(path)
    else:
        assert read_start(path) == pytest.approx(START, rel=1e-8)
    print(f"dc: start record ending at {end * 1e6:.6g} us {'rejected' if fails else 'accepted'}")


@pytest.mark.parametrize("cell", ["sdbl", "sref"])
@pytest.mark.parametrize("final, fails", [(-1e-12, True), (0.0, True), (1e-12, False)])
def test_start_final_sign(cell, final, fails, tmp_path):
    values = {"sdbl": TAIL_SUM, "sref": TAIL_SUM}
    values[cell] = final
    path = write_start(tmp_path / "start.txt", final=(values["sdbl"], values["sref"]))
    if fails:
        with pytest.raises(DcPostError, match=f"final {cell} is .* it must be positive"):
            read_start(path)
    else:
        assert read_start(path)[["sdbl", "sref"].index(cell)] == pytest.approx(final, rel=1e-8)
    print(f"dc: final {cell} of {final:+.3g} A {'rejected' if fails else 'accepted'}")


def test_start_takes_last_sample(tmp_path):
    # overshoot after the ramp, so the peak and the last sample differ
    time = np.linspace(0.0, 40e-6, 401)
    bump = 1 + 0.2 * np.exp(-(((time - 15e-6) / 3e-6) ** 2))
    sdbl = 21e-6 * np.clip(time / 10e-6, 0.0, 1.0) * bump
    sref = 19e-6 * np.clip(time / 10e-6, 0.0, 1.0) * bump
    path = write_table(tmp_path / "start.txt", ["time", "sdbl", "sref"], [time, sdbl, sref])
    assert read_start(path) == pytest.approx((sdbl[-1], sref[-1]), rel=1e-8)
    print(f"dc: started state taken at {time[-1] * 1e6:.6g} us, not at the overshoot peak")


def test_start_read_beside_named_path(tmp_path, capsys):
    # put a decoy start.txt one folder up, which must not be used
    folder = tmp_path / "run"
    folder.mkdir()
    v = grid()
    path = write_sweep(folder / "dc.txt", v, doublet(v), reference(v))
    write_start(tmp_path / "start.txt")
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == "" and f"{folder / 'start.txt'}: file not found" in output.err
    write_start(folder / "start.txt")
    assert main([str(path)]) == 0
    print("dc: start.txt taken from the folder of the named dc.txt")


# run the command line
FIGURE_NAMES = [
    "gm_ratio", "vos_mv", "vos_signed_mv", "range_1db_ratio",
    "gm0_dbl_us", "gm0_ref_us", "range_1db_dbl_mv", "range_1db_ref_mv",
    "tail_dbl_ua", "tail_ref_ua", "tail_dev_dbl_pct", "tail_dev_ref_pct",
    "tail_start_dev_dbl_pct", "tail_start_dev_ref_pct",
]


def test_main_signoff_dir(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    output = capsys.readouterr()
    lines = output.out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURE_NAMES
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["gm_ratio"] == pytest.approx(4 * RATIO / (1 + RATIO) ** 2, rel=1e-3)
    assert values["vos_mv"] < 0.01
    assert values["tail_dbl_ua"] == pytest.approx(20.0, rel=1e-6)
    assert values["tail_ref_ua"] == pytest.approx(20.0, rel=1e-6)
    assert output.err == ""
    print("dc: SIGNOFF_DIR run printed " + ", ".join(lines[:4] + lines[8:10]))


def test_main_no_input(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "SIGNOFF_DIR" in output.err
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert main([]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "SIGNOFF_DIR" in output.err
    print("dc: no path and no SIGNOFF_DIR rejected")


def test_main_signoff_dir_without_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "dc.txt: file not found" in output.err
    print("dc: SIGNOFF_DIR without dc.txt rejected")


def test_main_signoff_dir_without_start(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "start.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 2
    output = capsys.readouterr()
    assert output.out == "" and output.err.startswith("dc: error: ")
    assert "start.txt: file not found" in output.err
    print("dc: SIGNOFF_DIR without start.txt rejected")


def test_main_refused_tail(tmp_path, capsys):
    v = grid()
    write_start(tmp_path / "start.txt")
    path = write_sweep(tmp_path / "dc.txt", v, doublet(v), reference(v), sref=tilted(v, -1, 0.0101))
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == "" and output.err.startswith("dc: error: ") and "tail sum sref departs" in output.err
    write_start(tmp_path / "start.txt", final=(TAIL_SUM, TAIL_SUM * 1.0102))
    write_sweep(path, v, doublet(v), reference(v))
    assert main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == "" and output.err.startswith("dc: error: ") and "started state" in output.err
    print("dc: sweep and start departures fail the run with exit 2")


def test_main_too_many_arguments(tmp_path, capsys):
    assert main([str(tmp_path / "a.txt"), str(tmp_path / "b.txt")]) == 2
    assert capsys.readouterr().out == ""
    print("dc: two paths rejected")


def test_module_entry_point(tmp_path):
    good = write_run(tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "kritanh.analysis.dc"]
    run = subprocess.run(command + [str(good)], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 0 and run.stdout.startswith("gm_ratio = ")
    assert run.stdout.splitlines()[-1].startswith("tail_start_dev_ref_pct = ")
    run = subprocess.run(command + [str(tmp_path / "absent.txt")], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 2 and run.stdout == "" and run.stderr.startswith("dc: error: ")
    (tmp_path / "start.txt").unlink()
    run = subprocess.run(command + [str(good)], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 2 and run.stdout == "" and run.stderr.startswith("dc: error: ")
    print("dc: python -m kritanh.analysis.dc exits 0 on a good run, 2 on a missing dc.txt or start.txt")
