# Layout command line and its products

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kritanh.layout import cells
from kritanh.layout.__main__ import main, primitive_parsers
from kritanh.layout.magic import magicrc

ROOT = Path(__file__).resolve().parents[1]

COMMANDS = ["kritanh.layout", "kritanh.checks.rings", "kritanh.analysis.dc", "kritanh.analysis.sig",
            "kritanh.analysis.noise", "kritanh.analysis.bias", "kritanh.analysis.mirror", "kritanh.analysis.pnp",
            "kritanh.analysis.startup", "kritanh.analysis.model_check", "kritanh.analysis.model",
            "kritanh.study.tail_sweep", "kritanh.study.headroom", "kritanh.study.ptat_loop"]


def run_module(module, arguments, cwd):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", module] + arguments, capture_output=True, text=True,
                          env=environment, cwd=cwd, timeout=600)


def open_alone(path, cwd):
    """Load a .mag in a fresh Magic from another folder and return its log."""
    script = cwd / "open.tcl"
    script.write_text(f"load {path.with_suffix('')}\nselect top cell\nexpand\n"
                      f"puts \"CHILDREN [cellname list children {path.stem}]\"\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name],
                            capture_output=True, text=True, cwd=cwd, timeout=300)
    return result.stdout + result.stderr


def gds_size(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.cell(cell).dbbox()
    return box.width(), box.height()


# help and names
@pytest.mark.parametrize("module", COMMANDS)
@pytest.mark.parametrize("flag", ["--help", "-h"])
def test_every_command_has_help(tmp_path, module, flag):
    result = run_module(module, [flag], tmp_path)
    assert result.returncode == 0 and result.stdout.startswith("usage: "), result.stdout + result.stderr
    print(f"cli: python -m {module} {flag} prints its usage")


@pytest.mark.parametrize("primitive", list(primitive_parsers()))
def test_every_primitive_has_help(capsys, primitive):
    with pytest.raises(SystemExit) as caught:
        main([primitive, "--help"])
    assert caught.value.code == 0
    assert capsys.readouterr().out.startswith(f"usage: python -m kritanh.layout {primitive}")
    print(f"cli: {primitive} --help prints its options")


def test_unknown_cell_lists_the_known_ones(capsys):
    assert main(["nokit", "--out", "unused"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("layout: error: unknown cell nokit; cells: pair_15x4 ")
    assert all(name in err for name in cells.CELLS) and "primitives: pair doublet-core" in err
    print(f"cli: unknown cell answered with {err.strip()}")


@pytest.mark.parametrize("arguments, word", [
    (["pair", "--ratio", "7"], "--ratio must be M:N"),
    (["pair", "--ratio", "7:x"], "--ratio must be M:N"),
    (["pair", "--unit", "40"], "--unit must be W/L"),
    (["pair", "--unit", "0.1/0.5"], "W = 0.1 um is under the kit's minimum"),
    (["pair", "--gates", "inp"], "--gates takes 2"),
    (["pair", "--drains", "outp,outnn,x"], "--drains takes 2"),
    (["pair", "--vss", "s"], "repeats the net 's'"),
    (["mirror", "--ratios", "1,a"], "--ratios must be"),
    (["mirror", "--ratios", "1,2", "--outputs", "a"], "--outputs takes 2"),
    (["cascode-mirror", "--outputs", "t_gate,b"], "inner net 't_gate'"),
    (["resistors", "--segments", "0"], "segments must be a positive"),
    (["resistors", "--parts", "2res_high_po_0p35:2"], "--parts takes COUNTxMODEL:LENGTH"),
    (["resistors", "--parts", "2xres_high_po_0p35"], "--parts takes COUNTxMODEL:LENGTH"),
    (["resistors", "--parts", "2xres_high_po_0p35:2,1xnokit_res:1"], "--parts names 'nokit_res'"),
    (["resistors", "--parts", "0xres_high_po_0p35:2"], "segments[0] count must be a positive"),
    (["pnp-array", "--emitters", "e1,e1"], "must be different nets"),
])
def test_bad_primitive_parameters_write_nothing(tmp_path, capsys, arguments, word):
    out = tmp_path / "out"
    assert main(arguments + ["--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("layout: error: ") and word in err, err
    assert not out.exists()
    print(f"cli: {' '.join(arguments)} refused: {err.strip()}")


def test_unknown_model_refused(capsys):
    with pytest.raises(SystemExit) as caught:
        main(["pair", "--model", "pfet_01v8"])
    assert caught.value.code == 2 and "invalid choice" in capsys.readouterr().err
    print("cli: a pfet pair refused, because its ring ties no well")


# a user's own primitive, drawn by Magic
@pytest.fixture(scope="module")
def user_pair(tmp_path_factory):
    out = tmp_path_factory.mktemp("user") / "pair"
    assert main(["pair", "--ratio", "7:2", "--unit", "40/0.5", "--out", str(out)]) == 0
    return out


def test_user_pair_products(user_pair):
    names = sorted(path.name for path in user_pair.iterdir())
    for product in ("pair_7x2.gds", "pair_7x2.mag", "pair_7x2.spice"):
        assert product in names
    devices = [name for name in names if name.startswith("sky130_fd_pr__nfet_01v8_")]
    assert len(devices) == 1, names
    print(f"cli: pair 7:2 wrote {', '.join(names)}")


def test_user_pair_opens_alone(user_pair, tmp_path):
    log = open_alone(user_pair / "pair_7x2.mag", tmp_path)
    assert "couldn't be read" not in log, log
    children = [line for line in log.splitlines() if line.startswith("CHILDREN ")]
    assert children and children[0].split()[1].startswith("sky130_fd_pr__nfet_01v8_"), log
    print(f"cli: pair_7x2.mag opens alone from another folder ({children[0]})")


def test_user_pair_size_is_the_gds_box(user_pair, capsys):
    width, height = gds_size(user_pair / "pair_7x2.gds", "pair_7x2")
    assert main(["pair", "--ratio", "7:2", "--out", str(user_pair)]) == 0
    out = capsys.readouterr().out
    assert f"pair_7x2 is {width:.3f} x {height:.3f} um" in out, out
    print(f"cli: printed size {width:.3f} x {height:.3f} um equals the GDS bounding box")


def test_user_pair_netlist_matches_its_layout(user_pair, tmp_path):
    # run the sign-off command's own match in a scratch project
    for suffix in (".gds", ".spice"):
        (tmp_path / f"pair_7x2{suffix}").write_bytes((user_pair / f"pair_7x2{suffix}").read_bytes())
    (tmp_path / "lvs.toml").write_text('kind = "analog"\nkit = "sky130"\n\n[library]\ncells = ["pair_7x2"]\n'
                                       'layout = "{cell}.gds"\nschematic = "{cell}.spice"\n')
    result = subprocess.run(["signoff", "extract", "lvs.toml"], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    # the same netlist with one unit too many must not match
    netlist = (tmp_path / "pair_7x2.spice").read_text().splitlines()
    extra = [line for line in netlist if line.startswith("XM_a_")][0].replace("XM_a_", "XEXTRA_", 1)
    netlist.insert(-1, extra)
    (tmp_path / "pair_7x2.spice").write_text("\n".join(netlist) + "\n")
    result = subprocess.run(["signoff", "extract", "lvs.toml"], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600)
    assert result.returncode != 0 and "does not match" in result.stdout + result.stderr
    print("cli: pair_7x2.spice matches its layout in signoff extract, and one unit more does not")


def test_old_layout_products_open_alone(tmp_path):
    # the twelve cells share one folder, so a top cell there must find its devices too
    out = tmp_path / "layout"
    width, height = cells.build("guard_p", out)
    log = open_alone(out / "guard_p.mag", tmp_path)
    assert "couldn't be read" not in log, log
    assert (width, height) == pytest.approx(gds_size(out / "guard_p.gds", "guard_p"), abs=0.005)
    print(f"cli: guard_p.mag opens alone and measures {width:.3f} x {height:.3f} um, as its GDS")
