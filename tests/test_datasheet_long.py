# Long-form signature tests of the sig post

import importlib.util
import math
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


def ladder(count):
    # 10 mV to 316 mV in equal steps of dB, 1 dB for the 31 records of the deck's long form
    step = 30 / (count - 1)
    return [0.010 * 10 ** (index * step / 20) for index in range(count)]


def build(folder, amplitudes, long=None, mismatch=0):
    texts = cases.files([cases.record(amplitude) for amplitude in amplitudes], mismatch=mismatch)
    if long is not None:
        texts["sig.txt"] += f"long = {long}\n"
    return cases.write(folder, texts)


@pytest.mark.parametrize(
    "count, long, fails",
    [
        (31, 1, False),
        (40, 1, False),
        (41, 1, True),
        (9, None, False),
        (10, None, True),
        (10, 0, True),
    ],
)
def test_long_count(tmp_path, count, long, fails):
    folder = build(tmp_path, ladder(count), long)
    if fails:
        most = sig.LONG_MAX_COUNT if long == 1 else sig.MAX_COUNT
        with pytest.raises(SigPostError, match=f"count {count} is outside 3 to {most}"):
            sig.run(folder)
    else:
        figures = sig.run(folder).figures
        assert "p1db_ratio" in figures
    print(f"sig: {count} records with long = {long} {'refused' if fails else 'accepted'}")


def fine_1db(cell, gm):
    # solve the compression of the same model on a fine grid
    theta = 2 * np.pi * np.arange(4096) / 4096

    def compression(amplitude):
        spectrum = np.abs(np.fft.rfft(cell(amplitude * np.sin(theta)))) * 2 / theta.size
        return 20 * math.log10(spectrum[1] / (gm * amplitude)) + 1

    return 20 * math.log10(brentq(compression, 0.02, 0.3, xtol=1e-10))


# Interpolating in dB across a 1 dB step leaves about 0.03 dB on the tanh model
def test_long_matches_fine_solution(tmp_path):
    folder = build(tmp_path, ladder(31), 1)
    figures = sig.run(folder).figures
    doublet = fine_1db(cases.doublet, cases.GM_DBL)
    reference = fine_1db(cases.reference, cases.GM_REF)
    assert figures["p1db_dbv"] == pytest.approx(doublet, abs=0.05)
    assert figures["p1db_ref_dbv"] == pytest.approx(reference, abs=0.05)
    print(
        f"sig: long ladder gives 1-dB points {figures['p1db_dbv']:.3f} and {figures['p1db_ref_dbv']:.3f} dBV, "
        f"fine solution {doublet:.3f} and {reference:.3f} dBV"
    )


@pytest.mark.parametrize(
    "long, mismatch, message",
    [
        (2, 0, "long must be 0 or 1, got 2"),
        (1, 1, "a mismatch run has no long form"),
    ],
)
def test_long_refused(tmp_path, long, mismatch, message):
    amplitudes = [0.010] if mismatch else ladder(5)
    folder = build(tmp_path, amplitudes, long, mismatch)
    with pytest.raises(SigPostError, match=message):
        sig.run(folder)
    print(f"sig: long = {long} with mismatch = {mismatch} refused")


def test_long_repeated(tmp_path):
    folder = build(tmp_path, ladder(5), 1)
    path = folder / "sig.txt"
    path.write_text(path.read_text() + "long = 1\n")
    with pytest.raises(SigPostError, match="repeats the key long"):
        sig.run(folder)
    print("sig: sig.txt that gives long twice refused")


def test_long_garbled(tmp_path):
    folder = build(tmp_path, ladder(5), "yes")
    with pytest.raises(SigPostError, match="is not numeric"):
        sig.run(folder)
    print("sig: sig.txt with long = yes refused")
