# Harmonic signature post-processing tests

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kritanh.analysis import sig
from kritanh.analysis.sig import SigPostError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sig"

spec = importlib.util.spec_from_file_location("sig_cases", CASES / "generate.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

LADDER = cases.LADDER
NORMAL = ["hd3_dbc", "p1db_ratio", "p1db_dbv", "p1db_ref_dbv", "hd3_ref_10mv_dbc", "floor_dbc"]
WITH_50MV = NORMAL + ["hd3_dbl_50mv_dbc", "hd3_ref_50mv_dbc"]


def build(folder, records=None, **options):
    records = [cases.record(amplitude) for amplitude in LADDER] if records is None else records
    return cases.write(folder, cases.files(records, **options))


def printed(capsys, folder):
    code = sig.main([str(folder)])
    output = capsys.readouterr()
    assert code == 0, output.err
    lines = output.out.splitlines()
    figures = {}
    for line in lines:
        if line.startswith("sig:"):
            assert "=" not in line, line
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    notes = [line for line in lines if "upper bound" in line]
    return figures, notes, lines


def refused(capsys, folder, message):
    with pytest.raises(SigPostError, match=message):
        sig.run(folder)
    assert sig.main([str(folder)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("sig: error: ")
    return output.err


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


# solve the same model finely
def fine_compression(cell, gm, amplitude):
    theta = 2 * np.pi * np.arange(4096) / 4096
    spectrum = np.abs(np.fft.rfft(cell(amplitude * np.sin(theta)))) * 2 / theta.size
    return 20 * math.log10(spectrum[1] / (gm * amplitude))


def fine_hd3(cell, amplitude):
    theta = 2 * np.pi * np.arange(4096) / 4096
    spectrum = np.abs(np.fft.rfft(cell(amplitude * np.sin(theta))))
    return 20 * math.log10(spectrum[3] / spectrum[1])


def fine_1db(cell, gm):
    return brentq(lambda amplitude: fine_compression(cell, gm, amplitude) + 1, 0.02, 0.3, xtol=1e-10)


def cubic(g1, g3):
    return lambda v: g1 * v + g3 * v**3


def cubic_for(hd3_dbc, amplitude, sign):
    # solve g3 a^3/4 = r |g1 a + 3/4 g3 a^3| for the sign of g3
    ratio = 10 ** (hd3_dbc / 20)
    return sign * 4 * ratio * cases.GM_DBL / (amplitude**2 * (1 - sign * 3 * ratio))


def same_line(stored, wanted):
    # compare numbers loosely, because the last printed digit may differ between libm builds
    stored, wanted = stored.split(), wanted.split()
    try:
        stored_values, wanted_values = np.array(stored, dtype=float), np.array(wanted, dtype=float)
    except ValueError:
        return stored == wanted
    return stored_values.shape == wanted_values.shape and np.allclose(
        stored_values, wanted_values, rtol=1e-7, atol=1e-15, equal_nan=True
    )


def test_committed_cases_match_generator():
    for name, texts in cases.cases().items():
        folder = CASES / name
        assert sorted(path.name for path in folder.iterdir()) == sorted(texts), name
        for file, text in texts.items():
            stored = (folder / file).read_text().splitlines()
            wanted = text.splitlines()
            assert len(stored) == len(wanted), f"{name}/{file}"
            assert all(same_line(*pair) for pair in zip(stored, wanted)), f"{name}/{file}"
        print(f"sig: committed case {name}/ matches its generator")


# read the signature of the good case
def test_good_case(capsys):
    figures, notes, lines = printed(capsys, CASES / "good")
    assert list(figures) == WITH_50MV
    p1db_dbl = fine_1db(cases.doublet, cases.GM_DBL)
    p1db_ref = fine_1db(cases.reference, cases.GM_REF)
    assert figures["p1db_ratio"] == pytest.approx(p1db_dbl / p1db_ref, rel=0.01)
    assert figures["p1db_dbv"] == pytest.approx(20 * math.log10(p1db_dbl), abs=0.1)
    assert figures["p1db_ref_dbv"] == pytest.approx(20 * math.log10(p1db_ref), abs=0.1)
    assert figures["hd3_ref_10mv_dbc"] == pytest.approx(fine_hd3(cases.reference, 0.010), abs=0.1)
    assert figures["hd3_dbl_50mv_dbc"] == pytest.approx(fine_hd3(cases.doublet, 0.050), abs=0.1)
    assert figures["hd3_ref_50mv_dbc"] == pytest.approx(fine_hd3(cases.reference, 0.050), abs=0.1)

    # the doublet's HD3 at 10 mV lies far under the planted floor
    assert fine_hd3(cases.doublet, 0.010) < cases.FLOOR_DBC - 10
    assert figures["hd3_dbc"] == pytest.approx(cases.FLOOR_DBC, abs=1e-3)
    assert figures["floor_dbc"] == pytest.approx(cases.FLOOR_DBC, abs=1e-3)
    assert len(notes) == 1 and notes[0].startswith("sig: hd3_dbc ")
    assert sum(line.startswith("sig: sig_") for line in lines) == len(LADDER)
    print(
        f"sig: good case p1db_ratio {figures['p1db_ratio']:.5g}, fine model {p1db_dbl / p1db_ref:.5g}, "
        f"hd3_dbc printed as the floor {figures['hd3_dbc']:.4g}"
    )


def test_record_order(tmp_path, capsys):
    forward, _, _ = printed(capsys, CASES / "good")
    build(tmp_path, [cases.record(amplitude) for amplitude in reversed(LADDER)])
    backward, _, _ = printed(capsys, tmp_path)
    assert backward == pytest.approx(forward, abs=1e-9)
    print("sig: records written in falling amplitude give the same figures")


# read back a planted HD3
@pytest.mark.parametrize("sign", [1, -1])
def test_hd3_set_level(tmp_path, capsys, sign):
    records = [cases.record(amplitude) for amplitude in LADDER]
    g3 = cubic_for(-70.0, 0.010, sign)
    records[0] = cases.record(0.010, idbl=cubic(cases.GM_DBL, g3))
    build(tmp_path, records)
    figures, notes, _ = printed(capsys, tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert notes == []
    print(f"sig: g3 {g3:+.4g} A/V^3 read back as hd3_dbc {figures['hd3_dbc']:.4f}")


# check the coherence of the drive
def test_noncoherent_case(capsys):
    error = refused(capsys, CASES / "noncoherent", "not a coherent sine")
    print(f"sig: sine at 1.01 f refused ({error.strip()[:80]}...)")


@pytest.mark.parametrize("spur_dbc, fails", [(-79.9, True), (-80.1, False)])
def test_coherence_limit(tmp_path, capsys, spur_dbc, fails):
    records = [cases.record(amplitude) for amplitude in LADDER]
    records[3] = cases.record(LADDER[3], spur_dbc=spur_dbc)
    build(tmp_path, records)
    if fails:
        refused(capsys, tmp_path, "sig_4.txt: vid is not a coherent sine")
    else:
        printed(capsys, tmp_path)
    print(f"sig: spur at {spur_dbc} dBc in vid {'refused' if fails else 'accepted'}")


# bracket the 1 dB point
@pytest.mark.parametrize("cell", ["doublet", "reference"])
@pytest.mark.parametrize("compression, fails", [(0.98, True), (1.02, False)])
def test_compression_bracket(tmp_path, capsys, cell, compression, fails):
    gm = cases.GM_DBL if cell == "doublet" else cases.GM_REF
    records = []
    for index, amplitude in enumerate(LADDER):
        gain = gm * 10 ** (-compression / 20) if index == len(LADDER) - 1 else gm
        linear = lambda v, gain=gain: gain * v
        if cell == "doublet":
            records.append(cases.record(amplitude, idbl=linear))
        else:
            records.append(cases.record(amplitude, iref=linear))
    build(tmp_path, records)
    if fails:
        name = "doublet \\(idbl\\)" if cell == "doublet" else "reference pair \\(iref\\)"
        refused(capsys, tmp_path, f"the {name} does not bracket -1 dB compression, C runs from [+-]0.000 to -0.980 dB")
    else:
        figures, _, _ = printed(capsys, tmp_path)
        expected = 20 * math.log10(LADDER[-2]) + 20 * math.log10(LADDER[-1] / LADDER[-2]) / compression
        assert figures["p1db_dbv" if cell == "doublet" else "p1db_ref_dbv"] == pytest.approx(expected, abs=1e-4)
    print(f"sig: {cell} compressing {compression} dB at the top {'refused' if fails else 'accepted'}")


def test_first_bracket_taken(tmp_path, capsys):
    # let the doublet dip through -1 dB, recover and compress again
    levels = [0.0, -0.2, -0.5, -1.5, -0.5, -2.0, -3.0]
    records = [
        cases.record(amplitude, idbl=lambda v, gain=cases.GM_DBL * 10 ** (level / 20): gain * v)
        for amplitude, level in zip(LADDER, levels)
    ]
    build(tmp_path, records)
    figures, _, _ = printed(capsys, tmp_path)
    expected = 20 * math.log10(LADDER[2]) + 20 * math.log10(LADDER[3] / LADDER[2]) * 0.5
    assert figures["p1db_dbv"] == pytest.approx(expected, abs=1e-4)
    print(f"sig: first crossing of -1 dB taken, p1db_dbv {figures['p1db_dbv']:.4f}")


# hold the floor of the method
@pytest.mark.parametrize(
    "harmonic, floor_dbc, fails",
    [(2, -79.9, True), (5, -79.9, True), (5, -80.1, False), (6, -60.0, False)],
)
def test_floor_limit(tmp_path, capsys, harmonic, floor_dbc, fails):
    records = [cases.record(amplitude) for amplitude in LADDER]
    records[4] = cases.record(LADDER[4], floor_dbc=floor_dbc, floor_harmonic=harmonic)
    build(tmp_path, records)
    if fails:
        refused(capsys, tmp_path, f"sig_5.txt: floor of the method is {floor_dbc:.2f} dBc")
    else:
        figures, _, _ = printed(capsys, tmp_path)
        expected = floor_dbc if harmonic <= 5 else cases.FLOOR_DBC
        assert figures["floor_dbc"] == pytest.approx(expected, abs=1e-3)
    print(f"sig: floor of {floor_dbc} dBc at harmonic {harmonic} {'refused' if fails else 'accepted'}")


@pytest.mark.parametrize("position", ["first", "last"])
def test_worst_floor(tmp_path, capsys, position):
    floors = [-95.0] * len(LADDER)
    floors[0 if position == "first" else -1] = -85.0
    build(tmp_path, [cases.record(amplitude, floor_dbc=floor) for amplitude, floor in zip(LADDER, floors)])
    figures, _, _ = printed(capsys, tmp_path)
    assert figures["floor_dbc"] == pytest.approx(-85.0, abs=1e-3)
    print(f"sig: worse floor in the {position} record gives floor_dbc {figures['floor_dbc']:.4f}")


@pytest.mark.parametrize("position", ["first", "last"])
def test_worst_floor_refused(tmp_path, capsys, position):
    floors = [-95.0] * len(LADDER)
    floors[0], floors[-1] = (-70.0, -79.0) if position == "first" else (-79.0, -70.0)
    build(tmp_path, [cases.record(amplitude, floor_dbc=floor) for amplitude, floor in zip(LADDER, floors)])
    number = 1 if position == "first" else len(LADDER)
    refused(capsys, tmp_path, f"sig_{number}.txt: floor of the method is -70.00 dBc")
    print(f"sig: worse of two floors above the limit named when it is {position}")


# print a figure under the floor as the floor
@pytest.mark.parametrize("hd3_dbc, printed_dbc", [(-95.0, -90.0), (-85.0, -85.0)])
def test_under_floor(tmp_path, capsys, hd3_dbc, printed_dbc):
    records = [cases.record(amplitude, floor_dbc=-90.0) for amplitude in LADDER]
    g3 = cubic_for(hd3_dbc, 0.010, 1)
    records[0] = cases.record(0.010, idbl=cubic(cases.GM_DBL, g3), floor_dbc=-90.0)
    build(tmp_path, records)
    figures, notes, _ = printed(capsys, tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(printed_dbc, abs=0.01)
    if hd3_dbc < -90.0:
        assert len(notes) == 1
        assert notes[0].startswith("sig: hd3_dbc measured -95.0 dBc, under the -90.0 dBc floor of sig_1.txt")
    else:
        assert notes == []
    print(f"sig: HD3 of {hd3_dbc} dBc over a -90 dBc floor printed as {figures['hd3_dbc']:.4f}")


# check the sampling plan
@pytest.mark.parametrize(
    "periods, points, message",
    [
        (4, 128, "share the factor 4, so the record is not coherently sampled"),
        (5, 63, "63 points, at least 64"),
        (5, 64, None),
        (13, 128, "harmonic 5 sits in bin 65"),
        (11, 128, None),
        (0, 128, "periods must be at least 1"),
    ],
)
def test_sampling_plan(tmp_path, capsys, periods, points, message):
    records = [cases.record(amplitude, periods=periods, points=points) for amplitude in LADDER]
    build(tmp_path, records, periods=periods, points=points)
    if message:
        refused(capsys, tmp_path, message)
    else:
        printed(capsys, tmp_path)
    print(f"sig: {periods} periods in {points} points {'refused' if message else 'accepted'}")


@pytest.mark.parametrize("row, error, fails", [(60, 1.1e-3, True), (60, -1.1e-3, True), (60, 0.9e-3, False), (60, -0.9e-3, False)])
def test_time_step(tmp_path, capsys, row, error, fails):
    records = [cases.record(amplitude) for amplitude in LADDER]
    step = cases.PERIODS / (cases.FREQUENCY * cases.POINTS)
    records[1]["time"][row] += error * step
    build(tmp_path, records)
    if fails:
        refused(capsys, tmp_path, "sig_2.txt: time step is not uniform")
    else:
        printed(capsys, tmp_path)
    print(f"sig: sample moved by {error:+.3g} step {'refused' if fails else 'accepted'}")


@pytest.mark.parametrize("end, message", [(0, "starts at"), (-1, "ends at")])
@pytest.mark.parametrize("error, fails", [(1.1e-3, True), (-0.9e-3, False)])
def test_record_ends(tmp_path, capsys, end, message, error, fails):
    records = [cases.record(amplitude) for amplitude in LADDER]
    step = cases.PERIODS / (cases.FREQUENCY * cases.POINTS)
    if end == 0:
        records[1]["time"] += error * step
    else:
        records[1]["time"][-1] += error * step
    build(tmp_path, records)
    if fails:
        refused(capsys, tmp_path, f"sig_2.txt: record {message}")
    else:
        printed(capsys, tmp_path)
    print(f"sig: record {message} {error:+.3g} step off {'refused' if fails else 'accepted'}")


@pytest.mark.parametrize("change, rows", [(-1, 128), (1, 130)])
def test_row_count(tmp_path, capsys, change, rows):
    build(tmp_path)
    path = tmp_path / "sig_3.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1] if change < 0 else lines + lines[-1:]))
    refused(capsys, tmp_path, f"sig_3.txt: {rows} data rows, expected 129")
    print(f"sig: record with {rows} rows refused")


# check the record count
@pytest.mark.parametrize(
    "amplitudes, fails",
    [
        ([0.010, 0.120], True),
        ([0.010, 0.050, 0.120], False),
        ([0.010, 0.020, 0.030, 0.045, 0.050, 0.056, 0.090, 0.100, 0.112], False),
        ([0.010, 0.020, 0.030, 0.045, 0.050, 0.056, 0.090, 0.100, 0.112, 0.150], True),
    ],
)
def test_record_count(tmp_path, capsys, amplitudes, fails):
    build(tmp_path, [cases.record(amplitude) for amplitude in amplitudes])
    if fails:
        refused(capsys, tmp_path, f"count {len(amplitudes)} is outside 3 to 9")
    else:
        figures, _, _ = printed(capsys, tmp_path)
        assert "p1db_ratio" in figures
    print(f"sig: {len(amplitudes)} records {'refused' if fails else 'accepted'}")


# find the 10 mV and 50 mV points
@pytest.mark.parametrize("amplitude, fails", [(0.01011, True), (0.01009, False), (0.00989, True), (0.00991, False)])
def test_10mv_point(tmp_path, capsys, amplitude, fails):
    build(tmp_path, [cases.record(amplitude)] + [cases.record(level) for level in LADDER[1:]])
    if fails:
        refused(capsys, tmp_path, "exactly one record must lie within 1% of 10 mV, found 0")
    else:
        printed(capsys, tmp_path)
    print(f"sig: lowest record at {amplitude * 1e3:.2f} mV {'refused' if fails else 'accepted'}")


def test_10mv_point_twice(tmp_path, capsys):
    build(tmp_path, [cases.record(level) for level in [0.010, 0.01005] + LADDER[1:]])
    refused(capsys, tmp_path, "found 2 \\(sig_1.txt, sig_2.txt\\)")
    print("sig: two records near 10 mV refused")


def test_no_10mv_point(tmp_path, capsys):
    build(tmp_path, [cases.record(level) for level in [0.020] + LADDER[1:]])
    refused(capsys, tmp_path, "found 0 \\(none\\)")
    print("sig: signature without a 10 mV record refused")


@pytest.mark.parametrize("amplitude, present", [(0.0494, False), (0.0496, True), (0.0506, False), (0.0504, True)])
def test_50mv_point(tmp_path, capsys, amplitude, present):
    build(tmp_path, [cases.record(level if level != 0.050 else amplitude) for level in LADDER])
    figures, _, _ = printed(capsys, tmp_path)
    assert list(figures) == (WITH_50MV if present else NORMAL)
    print(f"sig: record at {amplitude * 1e3:.1f} mV {'gives' if present else 'gives no'} 50 mV figures")


@pytest.mark.parametrize("amplitude, present", [(0.99 * 0.0031623 * 0.999, False), (0.99 * 0.0031623 * 1.001, True),
                                                (1.01 * 0.0031623 * 1.001, False), (1.01 * 0.0031623 * 0.999, True)])
def test_test_level_point(tmp_path, capsys, amplitude, present):
    build(tmp_path, [cases.record(amplitude)] + [cases.record(level) for level in LADDER])
    figures, _, _ = printed(capsys, tmp_path)
    assert list(figures) == (WITH_50MV + ["hd3_dbl_m50dbv_dbc", "hd3_ref_m50dbv_dbc"] if present else WITH_50MV)
    if present:
        assert figures["hd3_ref_m50dbv_dbc"] == pytest.approx(fine_hd3(cases.reference, amplitude), abs=0.1)
        assert figures["hd3_dbl_m50dbv_dbc"] == pytest.approx(cases.FLOOR_DBC, abs=1e-3)
    print(f"sig: record at {amplitude * 1e3:.4f} mV {'gives' if present else 'gives no'} -50 dBV figures")


def test_duplicate_amplitude(tmp_path, capsys):
    build(tmp_path, [cases.record(level) for level in LADDER[:3] + [LADDER[2]] + LADDER[4:]])
    refused(capsys, tmp_path, "sig_3.txt and sig_4.txt share the amplitude 50 mV")
    print("sig: two records of one amplitude refused")


# run the mismatch mode
def test_mismatch_case(capsys):
    figures, notes, lines = printed(capsys, CASES / "mismatch")
    assert list(figures) == ["hd2_dbc", "floor_dbc"]
    assert figures["hd2_dbc"] == pytest.approx(cases.FLOOR_DBC, abs=1e-3)
    assert len(notes) == 1 and notes[0].startswith("sig: hd2_dbc ")
    print(f"sig: mismatch case prints {', '.join(lines[-2:])}")


@pytest.mark.parametrize("sign", [1, -1])
def test_mismatch_hd2(tmp_path, capsys, sign):
    # the second harmonic of g2 v^2 is g2 a^2 / 2 against g1 a
    g2 = sign * 2 * cases.GM_DBL * 10 ** (-65 / 20) / 0.010
    build(tmp_path, [cases.record(0.010, idbl=lambda v: cases.GM_DBL * v + g2 * v**2)], mismatch=1)
    figures, notes, _ = printed(capsys, tmp_path)
    assert list(figures) == ["hd2_dbc", "floor_dbc"]
    assert figures["hd2_dbc"] == pytest.approx(-65.0, abs=0.1)
    assert notes == []
    print(f"sig: mismatch run with g2 {g2:+.4g} A/V^2 reads back hd2_dbc {figures['hd2_dbc']:.4f}")


def test_mismatch_count(tmp_path, capsys):
    build(tmp_path, [cases.record(level) for level in [0.010, 0.050, 0.120]], mismatch=1)
    refused(capsys, tmp_path, "a mismatch run needs count 1, got 3")
    print("sig: mismatch run with three records refused")


def test_mismatch_without_10mv(tmp_path, capsys):
    build(tmp_path, [cases.record(0.020)], mismatch=1)
    refused(capsys, tmp_path, "1% of 10 mV, found 0")
    print("sig: mismatch run at 20 mV refused")


# refuse bad settings
@pytest.mark.parametrize("key", sig.SETTING_KEYS)
def test_missing_key(tmp_path, capsys, key):
    build(tmp_path)
    path = tmp_path / "sig.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith(key)))
    refused(capsys, tmp_path, f"sig.txt: missing key {key}")
    print(f"sig: sig.txt without {key} refused")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("count = 7\n", "count = 7\nstep = 1\n", "line 7 has the unknown key step"),
        ("count = 7\n", "count = 7\nperiods = 3\n", "line 7 repeats the key periods"),
        ("periods = 3", "periods = 3.5", "periods must be an integer"),
        ("mismatch = 0", "mismatch = 2", "mismatch must be 0 or 1"),
        ("points = 128", "points = 128x", "line 3 is not numeric"),
        ("settle = 5", "settle = nan", "line 4 holds a non-finite value"),
        ("settle = 5", "settle 5", "line 4 is not of the form key = value"),
        ("frequency = 100000", "frequency = 0", "frequency must be positive"),
    ],
)
def test_bad_settings(tmp_path, capsys, old, new, message):
    build(tmp_path)
    edit(tmp_path / "sig.txt", old, new)
    refused(capsys, tmp_path, f"sig.txt: {message}")
    print(f"sig: sig.txt with {new.strip().replace(chr(10), ' then ')!r} refused")


# refuse bad data files
@pytest.mark.parametrize("name", ["sig.txt", "sig_ac.txt", "sig_1.txt", "sig_7.txt"])
def test_missing_file(tmp_path, capsys, name):
    build(tmp_path)
    (tmp_path / name).unlink()
    refused(capsys, tmp_path, f"{name}: file not found")
    print(f"sig: folder without {name} refused")


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("sig_2.txt", " ilin", " ilim", "header names time vid idbl iref ilim, expected"),
        ("sig_2.txt", " idbl            iref", " iref            idbl", "header names time vid iref idbl ilin"),
        ("sig_ac.txt", "gref            gref", "gref", "header names frequency gdbl gdbl gref, expected"),
    ],
)
def test_garbled_header(tmp_path, capsys, name, old, new, message):
    build(tmp_path)
    edit(tmp_path / name, old, new)
    refused(capsys, tmp_path, f"{name}: {message}")
    print(f"sig: {name} with {new.strip()!r} for {old.strip()!r} refused")


@pytest.mark.parametrize(
    "name, field, message",
    [
        ("sig_2.txt", "1.5e-06x", "line 6 is not numeric"),
        ("sig_2.txt", None, "line 6 has 4 fields"),
        ("sig_2.txt", "1.5e-06 0.0", "line 6 has 6 fields"),
        ("sig_ac.txt", "1.5e-04x", "line 2 is not numeric"),
        ("sig_ac.txt", "nan", "line 2 holds a non-finite value"),
        ("sig_ac.txt", None, "line 2 has 4 fields"),
    ],
)
def test_garbled_row(tmp_path, capsys, name, field, message):
    build(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines(keepends=True)
    number = int(message.split()[1]) - 1
    fields = lines[number].split()
    fields[3:4] = [] if field is None else [field]
    lines[number] = " " + " ".join(fields) + " \n"
    path.write_text("".join(lines))
    refused(capsys, tmp_path, f"{name}: {message}")
    print(f"sig: {name} with its fourth field {'removed' if field is None else f'read as {field!r}'} refused")


def test_nan_case(capsys):
    refused(capsys, CASES / "nan", "nan/sig_1.txt: line 41 holds a non-finite value")
    print("sig: committed record holding nan refused")


def test_inf_value(tmp_path, capsys):
    build(tmp_path)
    path = tmp_path / "sig_5.txt"
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[9].split()
    fields[4] = "-inf"
    lines[9] = " " + " ".join(fields) + " \n"
    path.write_text("".join(lines))
    refused(capsys, tmp_path, "sig_5.txt: line 10 holds a non-finite value")
    print("sig: record holding -inf refused")


@pytest.mark.parametrize(
    "gm_dbl, gm_ref, extra_row, message",
    [
        (0.0, cases.GM_REF, False, "\\|gdbl\\| is 0 A/V, it must be positive"),
        (cases.GM_DBL, 0.0, False, "\\|gref\\| is 0 A/V, it must be positive"),
        (cases.GM_DBL, cases.GM_REF, True, "2 data rows, expected 1"),
    ],
)
def test_bad_ac(tmp_path, capsys, gm_dbl, gm_ref, extra_row, message):
    build(tmp_path, gm_dbl=gm_dbl, gm_ref=gm_ref)
    path = tmp_path / "sig_ac.txt"
    if extra_row:
        path.write_text(path.read_text() + path.read_text().splitlines(keepends=True)[1])
    refused(capsys, tmp_path, f"sig_ac.txt: {message}")
    print(f"sig: ac point refused ({message.replace(chr(92), '')})")


def test_ac_frequency(tmp_path, capsys):
    build(tmp_path)
    edit(tmp_path / "sig_ac.txt", " 1.00000000e+05", " 1.00100000e+05")
    refused(capsys, tmp_path, "sig_ac.txt: ac point at 100100 Hz, the record runs at 100000 Hz")
    print("sig: ac point at another frequency refused")


# run the command line
def test_main_signoff_dir(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "good"))
    assert sig.main([]) == 0
    output = capsys.readouterr()
    assert output.err == "" and "p1db_ratio = " in output.out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert sig.main([]) == 2
    output = capsys.readouterr()
    assert output.out == "" and "SIGNOFF_DIR is not set" in output.err
    print("sig: SIGNOFF_DIR taken as the default folder, and its absence refused")


def test_main_arguments(tmp_path, capsys):
    assert sig.main([str(tmp_path / "absent")]) == 2
    assert "folder not found" in capsys.readouterr().err
    assert sig.main([str(CASES / "good"), str(CASES / "mismatch")]) == 2
    assert "at most one folder" in capsys.readouterr().err
    print("sig: missing folder and two folders refused")


def test_module_entry_point():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "kritanh.analysis.sig"]

    run = subprocess.run(command + [str(CASES / "good")], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if not line.startswith("sig:"))
    assert list(figures) == WITH_50MV
    assert float(figures["p1db_ratio"]) == pytest.approx(2.04, rel=0.01)
    assert float(figures["hd3_dbc"]) == pytest.approx(cases.FLOOR_DBC, abs=1e-3)

    run = subprocess.run(command + [str(CASES / "noncoherent")], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert run.returncode == 2 and run.stdout == ""
    assert run.stderr.startswith("sig: error: ") and "not a coherent sine" in run.stderr
    print("sig: python -m kritanh.analysis.sig exits 0 on the good case and 2 on the non-coherent one")
