# Noise post-processing tests

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kritanh.analysis import noise
from kritanh.analysis.noise import NoisePostError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"

spec = importlib.util.spec_from_file_location("noise_cases", CASES / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)

LINE = re.compile(r"noise: (device|group) +([0-9.]+) % (.*?)(?: \((.*)\))?$")


def run_main(folder, capsys):
    code = noise.main([str(folder)])
    output = capsys.readouterr()
    return code, output.out, output.err


def listed(out, kind):
    # collect (share, title) of the device or group lines in print order
    rows = []
    for line in out.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == kind:
            rows.append((float(match.group(2)), match.group(3)))
    return rows


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def write_folder(folder, doublet, reference=None):
    folder.mkdir(exist_ok=True)
    (folder / "noise_dbl.txt").write_text(doublet)
    (folder / "noise_ref.txt").write_text(reference or generate.reference_text())
    return folder


def test_committed_cases_match_generator():
    for name, text in generate.cases().items():
        assert (CASES / name).read_text() == text, name
    print("noise: committed cases match their generator")


# check the figures and shares by hand
def test_good_case(capsys):
    code, out, err = run_main(CASES / "good", capsys)
    assert code == 0 and err == ""
    values = figures(out)
    assert list(values) == ["noise_excess_db", "noise_nv", "noise_ref_nv"]
    assert values["noise_excess_db"] == pytest.approx(20 * math.log10(18 / 14), abs=1e-5)
    assert values["noise_excess_db"] == pytest.approx(2.18, abs=0.005)
    assert values["noise_nv"] == pytest.approx(18, rel=1e-6)
    assert values["noise_ref_nv"] == pytest.approx(14, rel=1e-6)
    assert "=" not in "".join(line for line in out.splitlines() if line.startswith("noise:"))

    # the powers were set to 30, 22, 20, 20, 5, 2 and 1 % of the output noise
    devices = listed(out, "device")
    assert devices == [
        (30.0, "x1.xma1_0"),
        (22.0, "x1.xmb_2"),
        (20.0, "x1.xmb_0"),
        (20.0, "x1.xmb_1"),
        (5.0, "x1.xma1_14"),
        (2.0, "x1.xrb.x0.rend1"),
        (1.0, "x1.xrb.x0.rend2"),
    ]
    assert "noise: device  30.00 % x1.xma1_0 (1overf 24.00 %, id 6.00 %)" in out
    assert "noise: device   2.00 % x1.xrb.x0.rend1 (thermal 2.00 %)" in out
    print(f"noise: good case gives {values['noise_excess_db']:.4g} dB and shares {[share for share, _ in devices]}")


@pytest.mark.parametrize("swap, first, second", [(False, "x1.xmb_*", "x1.xma1_*"), (True, "x1.xma1_*", "x1.xmb_*")])
def test_grouping_both_orders(tmp_path, capsys, swap, first, second):
    folder = write_folder(tmp_path / "run", generate.doublet_text(swap=swap))
    code, out, _ = run_main(folder, capsys)
    assert code == 0
    groups = listed(out, "group")
    assert groups[:2] == [(62.0, first + ", 3 devices"), (35.0, second + ", 2 devices")]
    assert listed(out, "device")[0][1] == second.replace("_*", "_0")
    print(f"noise: groups {first} 62 % ahead of {second} 35 %, whose x_0 leads the devices")


def test_grouping_bracket_index(capsys):
    code, out, _ = run_main(CASES / "schematic", capsys)
    assert code == 0
    assert listed(out, "group")[:2] == [(62.0, "x1.x1.xmb[*], 3 devices"), (35.0, "x1.x1.xma1[*], 2 devices")]
    assert "hierarchical" in out
    print("noise: bracket indices grouped, hierarchical cells.spice leaves plain names")


# check the sum of the device totals
@pytest.mark.parametrize("ratio, fails", [(1.021, True), (1.019, False), (0.979, True), (0.981, False)])
def test_sum_check(tmp_path, capsys, ratio, fails):
    # scale onoise_spectrum so that the device totals make the given fraction of it
    doublet = generate.spectrum_text(18e-9, 100 / ratio, generate.grouping_contributions())
    folder = write_folder(tmp_path / "run", doublet)
    code, out, err = run_main(folder, capsys)
    if fails:
        assert code == 2 and out == ""
        assert err.startswith("noise: error: ") and "noise_dbl.txt: device totals add up to" in err
    else:
        assert code == 0 and err == ""
    print(f"noise: totals at {ratio * 100:.1f} % of onoise squared {'rejected' if fails else 'accepted'}")


def test_sum_check_on_reference(tmp_path, capsys):
    reference = generate.spectrum_text(14e-9, 100 / 1.021, generate.reference_contributions())
    folder = write_folder(tmp_path / "run", generate.doublet_text(), reference)
    code, _, err = run_main(folder, capsys)
    assert code == 2 and "noise_ref.txt: device totals add up to 102.100 %" in err
    print("noise: reference totals at 102.1 % rejected")


def test_no_contributions(tmp_path, capsys):
    folder = write_folder(tmp_path / "run", generate.spectrum_text(18e-9, 100, {}))
    code, _, err = run_main(folder, capsys)
    assert code == 2 and "no device contributions" in err
    print("noise: file without device contributions rejected")


# split totals from components
def test_component_names():
    names = {
        "onoise.m.x1.xm_1.msky130_fd_pr__nfet_01v8": 1.0,
        "onoise.m.x1.xm_1.msky130_fd_pr__nfet_01v8.1overf": 1.0,
        "onoise_r.x1.rb": 1.0,
        "onoise_r.x1.rb_thermal": 1.0,
        "onoise_r.x1.rb_2": 1.0,
    }
    parents = {name: noise.parent_of(name, names) for name in names}
    assert parents == {
        "onoise.m.x1.xm_1.msky130_fd_pr__nfet_01v8": None,
        "onoise.m.x1.xm_1.msky130_fd_pr__nfet_01v8.1overf": "onoise.m.x1.xm_1.msky130_fd_pr__nfet_01v8",
        "onoise_r.x1.rb": None,
        "onoise_r.x1.rb_thermal": "onoise_r.x1.rb",
        "onoise_r.x1.rb_2": None,
    }
    assert noise.device_path("onoise.m.x1.xm_1.msky130_fd_pr__nfet_01v8") == "x1.xm_1"
    assert noise.device_path("onoise_r.x1.xrb.x0.rend1") == "x1.xrb.x0.rend1"
    print("noise: components found by suffix, an index suffix kept as a device")


# reject bad inputs
BAD_FOLDERS = [
    ("missing_ref", "noise_ref.txt: file not found"),
    ("no_inoise", "noise_dbl.txt: header has no inoise_spectrum column"),
    ("nan", "noise_ref.txt: line 2: inoise_spectrum is not finite"),
    ("two_rows", "noise_dbl.txt: 2 data rows, exactly 1 is expected"),
    ("frequency_1p1mhz", "noise_dbl.txt: frequency is 1100000 Hz"),
    ("bad_cells", "cells.spice: line 11: line in doublet not understood"),
]


@pytest.mark.parametrize("name, message", BAD_FOLDERS)
def test_bad_folder(name, message, capsys):
    with pytest.raises(NoisePostError, match=re.escape(message)):
        noise.analyse(CASES / name)
    code, out, err = run_main(CASES / name, capsys)
    assert code == 2 and out == ""
    assert err.startswith("noise: error: ") and message in err
    print(f"noise: {name} rejected ({message})")


@pytest.mark.parametrize(
    "options, message",
    [
        ({"frequency": 1e6 * (1 + 1.1e-6)}, "frequency is"),
        ({"rows": 0}, "0 data rows"),
    ],
)
def test_bad_rows(tmp_path, capsys, options, message):
    folder = write_folder(tmp_path / "run", generate.doublet_text(**options))
    code, _, err = run_main(folder, capsys)
    assert code == 2 and message in err
    print(f"noise: {message} rejected")


def test_frequency_inside_tolerance(tmp_path, capsys):
    folder = write_folder(tmp_path / "run", generate.doublet_text(frequency=1e6 * (1 + 0.9e-6)))
    code, _, _ = run_main(folder, capsys)
    assert code == 0
    print("noise: frequency 0.9e-6 off 1 MHz accepted")


@pytest.mark.parametrize(
    "old, new, message",
    [
        (f" {18e-9:.8e} ", f" {0.0:.8e} ", "inoise_spectrum is 0, it must be positive"),
        (f" {18e-9:.8e} ", " 1.8e-08x ", "inoise_spectrum is not numeric"),
        (f" {18e-9:.8e} ", " inf ", "inoise_spectrum is not finite"),
        (" onoise_r.x1.xrb.x0.rend2 ", " vdd ", "header column vdd is not a noise vector"),
        (" frequency       frequency ", " frequency       freq      ", "header starts with frequency freq"),
    ],
)
def test_bad_fields(tmp_path, capsys, old, new, message):
    doublet = generate.doublet_text()
    assert old in doublet
    folder = write_folder(tmp_path / "run", doublet.replace(old, new, 1))
    code, _, err = run_main(folder, capsys)
    assert code == 2 and message in err
    print(f"noise: {message} rejected")


# label devices from an extracted netlist
def test_cells_labelling(capsys):
    code, out, err = run_main(CASES / "extracted", capsys)
    assert code == 0 and err == ""
    assert listed(out, "device")[:3] == [
        (45.0, "x1.x4 sky130_fd_pr__nfet_01v8 outn inn x1_sb"),
        (30.0, "x1.x1 sky130_fd_pr__nfet_01v8 outp inp x1_sa"),
        (20.0, "x1.x2 sky130_fd_pr__nfet_01v8 outp inp x1_sa"),
    ]
    assert listed(out, "group") == [
        (50.0, "sky130_fd_pr__nfet_01v8 outp inp x1_sa, 2 devices"),
        (45.0, "sky130_fd_pr__nfet_01v8 outn inn x1_sb, 1 device"),
        (3.0, "sky130_fd_pr__res_xhigh_po_0p35 itune x1_gate, 2 devices"),
        (2.0, "resistor itune itune, 2 devices"),
    ]
    print("noise: extracted devices labelled by model and nets, outp inp x1_sa group leads at 50 %")


def test_cells_without_device(tmp_path, capsys):
    folder = write_folder(tmp_path / "run", generate.doublet_text())
    (folder / "cells.spice").write_text(generate.EXTRACTED_CELLS)
    code, _, err = run_main(folder, capsys)
    assert code == 2 and "device x1.xma1_0 is not in the doublet of cells.spice" in err
    print("noise: device missing from cells.spice rejected")


@pytest.mark.parametrize(
    "text, message",
    [
        (generate.EXTRACTED_CELLS.replace(".ends doublet\n", "", 1), "line 14: unexpected .subckt"),
        (generate.EXTRACTED_CELLS.replace(".ends refpair\n", "", 1), "subcircuit refpair has no .ends"),
        (generate.EXTRACTED_CELLS.replace(".subckt doublet", ".subckt doublet2", 1), "no .subckt doublet"),
        (generate.EXTRACTED_CELLS.replace("X2 outp__label4xt4 inp__label2xt5 x1_sa", "X2 w=40", 1), "device line not understood"),
    ],
)
def test_cells_garbled(tmp_path, capsys, text, message):
    folder = write_folder(tmp_path / "run", generate.spectrum_text(18e-9, 100, generate.extracted_contributions()))
    (folder / "cells.spice").write_text(text)
    code, _, err = run_main(folder, capsys)
    assert code == 2 and message in err
    print(f"noise: cells.spice with {message} rejected")


# run the command line
def test_signoff_dir(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "good"))
    assert noise.main([]) == 0
    assert capsys.readouterr().out.startswith("noise_excess_db = ")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert noise.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    print("noise: SIGNOFF_DIR read, and its absence rejected")


def test_module_entry_point(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "kritanh.analysis.noise"]
    run = subprocess.run(command + [str(CASES / "good")], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 0 and run.stdout.startswith("noise_excess_db = 2.18") and run.stderr == ""
    run = subprocess.run(command + [str(CASES / "missing_ref")], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 2 and run.stdout == "" and run.stderr.startswith("noise: error: ")
    print("noise: python -m kritanh.analysis.noise exits 0 on good and 2 on missing_ref")


@pytest.mark.parametrize("share, listed_alone", [(1.1e-4, True), (0.9e-4, False)])
def test_small_devices_left_to_the_groups(tmp_path, capsys, share, listed_alone):
    # one device just above or just under the listing share, the rest in one large device
    total = 1.0e4
    contributions = {**generate.mos("x1.xma1_0", 0.0, total * (1 - share)), **generate.mos("x1.xmmb0", 0.0, total * share)}
    text = generate.spectrum_text(1.8e-8, total, contributions)
    code, out, _ = run_main(write_folder(tmp_path / "case", text), capsys)
    assert code == 0
    devices = [title for _, title in listed(out, "device")]
    assert ("x1.xmmb0" in devices) is listed_alone
    assert any(title.startswith("x1.xmmb0") for _, title in listed(out, "group"))
    print(f"noise: a device at {share * 100:.3f} % is {'listed' if listed_alone else 'left to its group'}")
