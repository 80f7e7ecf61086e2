# Verilog-A testbench post-processing tests

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kritanh.analysis import va
from kritanh.analysis.va import VaPostError

CASES = Path(__file__).resolve().parent / "cases" / "va"

spec = importlib.util.spec_from_file_location("va_cases", CASES / "generate.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)
sig_cases = cases.sig_cases


def printed(capsys, folder):
    code = va.main([str(folder)])
    output = capsys.readouterr()
    assert code == 0, output.err
    figures = {}
    for line in output.out.splitlines():
        if not line.startswith("va:"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, output.out.splitlines()


def fine(cell, amplitude):
    theta = 2 * np.pi * np.arange(4096) / 4096
    return np.abs(np.fft.rfft(cell(amplitude * np.sin(theta)))) * 2 / theta.size


def fine_1db(cell, gm):
    return brentq(lambda amplitude: 20 * math.log10(fine(cell, amplitude)[1] / (gm * amplitude)) + 1,
                  0.02, 0.3, xtol=1e-10)


def fine_hd3(cell, amplitude):
    spectrum = fine(cell, amplitude)
    return 20 * math.log10(spectrum[3] / spectrum[1])


def same_text(stored, wanted):
    # compare numbers loosely, because the last printed digit may differ between libm builds
    stored, wanted = stored.split(), wanted.split()
    if len(stored) != len(wanted):
        return False
    for one, other in zip(stored, wanted):
        try:
            if not math.isclose(float(one), float(other), rel_tol=1e-7, abs_tol=1e-15):
                return False
        except ValueError:
            if one != other:
                return False
    return True


def test_committed_cases_match_generator():
    texts = cases.all_cases()
    for name, text in texts.items():
        assert same_text((CASES / name).read_text(), text), name
    for kind in ("post", "check"):
        stored = {str(path.relative_to(CASES)) for path in (CASES / kind).rglob("*") if path.is_file()}
        assert stored == {name for name in texts if name.startswith(kind + "/")}, kind
    print(f"va: {len(texts)} committed case files match their generator")


def test_good_case(capsys):
    figures, lines = printed(capsys, CASES / "post" / "good")
    assert list(figures) == va.FIGURES

    # the model is the doublet of the larger slope factor, so it has the lower Gm and the later 1-dB point
    assert figures["gm0_dbl_us"] == pytest.approx(sig_cases.GM_DBL * 1e6, rel=1e-5)
    assert figures["gm0_va_us"] == pytest.approx(cases.MODEL_GM * 1e6, rel=1e-5)
    p1db_dbl = fine_1db(sig_cases.doublet, sig_cases.GM_DBL)
    p1db_va = fine_1db(cases.model, cases.MODEL_GM)
    assert figures["p1db_dbl_mv"] == pytest.approx(p1db_dbl * 1e3, rel=0.01)
    assert figures["p1db_va_mv"] == pytest.approx(p1db_va * 1e3, rel=0.01)
    assert p1db_va > p1db_dbl and figures["p1db_va_mv"] > figures["p1db_dbl_mv"]
    assert figures["hd3_50mv_dbl_dbc"] == pytest.approx(fine_hd3(sig_cases.doublet, 0.050), abs=0.1)
    assert figures["hd3_50mv_va_dbc"] == pytest.approx(fine_hd3(cases.model, 0.050), abs=0.1)

    # capacitances as planted, from the imaginary part only
    for cell in ("dbl", "va"):
        assert figures[f"cin_{cell}_ff"] == pytest.approx(cases.CAPACITANCE["differential"][cell] * 1e15, rel=1e-5)
        assert figures[f"cincm_{cell}_ff"] == pytest.approx(cases.CAPACITANCE["common"][cell] * 1e15, rel=1e-5)

    # both 10 mV figures sit under the planted floor and say so
    assert figures["hd3_10mv_dbl_dbc"] == figures["hd3_10mv_va_dbc"] == pytest.approx(sig_cases.FLOOR_DBC, abs=1e-3)
    notes = [line for line in lines if "upper bound" in line]
    assert [note.split()[1] for note in notes] == ["hd3_10mv_dbl_dbc", "hd3_10mv_va_dbc"]
    assert "C va" in lines[0] and "ref" not in lines[0]
    print(f"va: good case p1db {figures['p1db_dbl_mv']:.4g} and {figures['p1db_va_mv']:.4g} mV, "
          f"fine {p1db_dbl * 1e3:.4g} and {p1db_va * 1e3:.4g} mV")


def test_capacitance_of_a_coupled_pair_by_hand(tmp_path):
    # Y = j w [[C11, -C12], [-C12, C11]]: a differential drive shows C11 + C12 per input, a common one C11 - C12
    print("va: 1.0 pF per input and 0.3 pF across give 1.3 and 0.7 pF")
    c11, c12, omega = 1.0e-12, 0.3e-12, 2 * math.pi * sig_cases.FREQUENCY
    for mode, (vp, vn), wanted in (("differential", (0.5, -0.5), c11 + c12), ("common", (1.0, 1.0), c11 - c12)):
        into_p, into_n = 1j * omega * (c11 * vp - c12 * vn), 1j * omega * (c11 * vn - c12 * vp)
        header = " frequency vp vp vn vn pdbl pdbl ndbl ndbl\n"
        row = f" {sig_cases.FREQUENCY:.10e}" + cases.phasor_row([vp, vn, into_p, into_n])
        (tmp_path / "c.txt").write_text(header + row)
        assert va.read_capacitance(tmp_path / "c.txt", ["dbl"], mode)["dbl"] == pytest.approx(wanted, rel=1e-9)


@pytest.mark.parametrize("stray, passes", [(0.99e-6, True), (1.01e-6, False)])
def test_drive_just_off_balance(tmp_path, stray, passes):
    print(f"va: a differential drive with inn off by {stray:g} of the drive")
    text = cases.capacitance_text("differential")
    header, row = text.splitlines()
    fields = row.split()
    fields[3] = f"{-0.5 * (1 - 2 * stray):.10e}"
    (tmp_path / "va_dm.txt").write_text(header + "\n " + " ".join(fields) + "\n")
    if passes:
        va.read_capacitance(tmp_path / "va_dm.txt", va.CELLS, "differential")
    else:
        with pytest.raises(VaPostError, match="not a differential drive"):
            va.read_capacitance(tmp_path / "va_dm.txt", va.CELLS, "differential")


@pytest.mark.parametrize("case, message", [
    ("no_50mv", "no record lies within 1% of 50 mV"),
    ("in_phase", "not a differential drive"),
    ("negative", "input capacitance of va is .* must be positive"),
    ("garbled", "line 2 is not numeric"),
    ("missing", "va_cm.txt: file not found"),
    ("mismatch", "runs without mismatch"),
])
def test_bad_case_is_refused(capsys, case, message):
    print(f"va: case {case} is refused")
    with pytest.raises(VaPostError, match=message):
        va.analyse(CASES / "post" / case)
    capsys.readouterr()
    assert va.main([str(CASES / "post" / case)]) == 2
    output = capsys.readouterr()
    assert output.out == "" and output.err.startswith("va: error: ")


def test_sig_errors_name_the_model(tmp_path):
    print("va: a record with no model current names the model, not the reference pair")
    texts = cases.post_files()
    lines = texts["sig_5.txt"].splitlines(keepends=True)
    texts["sig_5.txt"] = lines[0] + "".join(
        " ".join(fields[:3] + ["0.0"] + fields[4:]) + "\n" for fields in (line.split() for line in lines[1:]))
    sig_cases.write(tmp_path, texts)
    with pytest.raises(VaPostError, match="the model \\(iref\\) has no component"):
        va.analyse(tmp_path)


def test_missing_folder_is_refused(capsys, tmp_path):
    print("va: a missing run folder is refused")
    capsys.readouterr()
    assert va.main([str(tmp_path / "none")]) == 2
    assert "folder not found" in capsys.readouterr().err
