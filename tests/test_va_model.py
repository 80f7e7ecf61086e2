# Verilog-A model of the doublet against the hand formula

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kritanh.analysis import model

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "views" / "doublet.va"

# Boltzmann constant and elementary charge (CODATA 2018)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

TAIL = 10e-6
RATIO = 3.75
SLOPE = 1.45
CIN = 0.7e-12
CPAIR = 0.3e-12
VTUNE = 0.86
RTUNE = 16e3
OFFSET = 5e-3
TUNE = 1e-6

# N1 carries every parameter, and N2 only an offset, with no capacitance and
# outputs of its own, so that the input current is N1's alone. The tight reltol
# makes each dc point converge onto the transfer, not onto the linear step from
# the point before, which is 0.1% off at reltol 1e-3.
DECK = """* Verilog-A doublet alone at {temp} C
Vdd vdd 0 1.8
Vcm cm 0 dc 1.2
Vid vid 0 dc 0 ac 1
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
Itune 0 itune dc 0
N1 vdd 0 inp inn outp outn itune dva
Vp outp 0 1.2
Vn outn 0 1.2
N2 vdd 0 inp inn offp offn itune2 dvos
Vop offp 0 1.2
Von offn 0 1.2
.model dva doublet_va tail={tail} ratio={ratio} slope={slope} vos=0 cin={cin} cpair={cpair} vtune={vtune} rtune={rtune}
.model dvos doublet_va tail={tail} ratio={ratio} slope={slope} vos={offset} cin=0 cpair=0
.temp {temp}
.option reltol=1e-7
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames

* Gm(0) and the input current at 1 kHz
ac lin 1 1k 1k
let gm = i(Vn) - i(Vp)
let input = -i(Einp)
wrdata ac.txt gm input
destroy all

* transfers of both instances
dc Vid -0.15 0.15 0.005
let transfer = i(Vn) - i(Vp)
let tails = -(i(Vp) + i(Vn))
let shifted = i(Von) - i(Vop)
wrdata dc.txt transfer tails shifted
destroy all

* tails with current into itune
alter Itune dc = {tune}
op
let tuned = -(i(Vp) + i(Vn))
let node = v(itune)
echo tuned_tails = $&tuned
echo tuned_vtune = $&node
.endc
.end
"""


def read(path, names):
    lines = path.read_text().splitlines()
    assert lines and lines[0].split() == names, f"{path}: header {lines[:1]}"
    return np.loadtxt(lines[1:], ndmin=2)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("va")
    result = subprocess.run(["openvaf", str(VIEW), "-o", str(folder / "doublet.osdi")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "doublet.osdi"


def simulate(folder, osdi, temp):
    deck = DECK.format(temp=temp, osdi=osdi, tail=TAIL, ratio=RATIO, slope=SLOPE, cin=CIN, cpair=CPAIR,
                       vtune=VTUNE, rtune=RTUNE, offset=OFFSET, tune=TUNE)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("tuned_"))
    return read(folder / "ac.txt", ["frequency", "gm", "gm", "input", "input"]), \
        read(folder / "dc.txt", ["v-sweep", "transfer", "tails", "shifted"]), printed


@pytest.mark.parametrize("temp", [27.0, 85.0])
def test_gm_against_the_hand_formula(tmp_path, compiled, temp):
    # Each pair splits its tail I as I/2 (1 + tanh(v / 2 n UT +- ln(A) / 2)), so its slope at zero
    # input is I / (2 n UT) sech^2(ln(A) / 2) = I / (2 n UT) 4A / (1 + A)^2. The outputs take the
    # difference of both sides of both pairs, which doubles it, and so
    # Gm(0) = 2 I / (2 n UT) 4A / (1 + A)^2 with I per pair.
    hand = 2 * TAIL / (2 * SLOPE * thermal_voltage(temp)) * 4 * RATIO / (1 + RATIO) ** 2
    ac, dc, printed = simulate(tmp_path, compiled, temp)
    gm = math.hypot(ac[0, 1], ac[0, 2])
    print(f"va model: Gm(0) at {temp:g} C {gm * 1e6:.4f} uS, by hand {hand * 1e6:.4f} uS ({gm / hand - 1:+.1e})")
    assert ac[0, 1] > 0, "Gm(0) has the wrong sense"
    assert gm == pytest.approx(hand, rel=0.01)


def test_transfer_tails_offset_and_capacitance(tmp_path, compiled):
    ac, dc, printed = simulate(tmp_path, compiled, 27.0)
    v, transfer, tails, shifted = dc.T

    # transfer against the sum-of-tanh model, and the tails at every input
    print("va model: transfer from -150 to 150 mV against the sum-of-tanh model")
    wanted = model.doublet(v, SLOPE, 27.0, RATIO, TAIL)
    assert np.max(np.abs(transfer - wanted)) <= 1e-5 * 2 * TAIL
    assert np.allclose(tails, 2 * TAIL, rtol=1e-9)

    # the offset moves the zero crossing to plus vos
    print("va model: vos of 5 mV puts the zero crossing at +5 mV")
    index = int(np.flatnonzero(np.diff(np.sign(shifted)))[0])
    crossing = v[index] - shifted[index] * (v[index + 1] - v[index]) / (shifted[index + 1] - shifted[index])
    assert crossing == pytest.approx(OFFSET, abs=1e-5)

    # 1 uA into itune adds to each tail, and itune moves by rtune times it
    print("va model: 1 uA into itune adds 1 uA to each tail")
    assert float(printed["tuned_tails"]) == pytest.approx(2 * (TAIL + TUNE), rel=1e-6)
    assert float(printed["tuned_vtune"]) == pytest.approx(VTUNE + RTUNE * TUNE, rel=1e-6)

    # a differential drive of 0.5 V on each input sees cin + 2 cpair
    print("va model: each input shows cin + 2 cpair under a differential drive")
    capacitance = ac[0, 4] / (2 * math.pi * 1e3 * 0.5)
    assert capacitance == pytest.approx(CIN + 2 * CPAIR, rel=1e-6)


def test_view_defaults_against_the_hand_formula(tmp_path, compiled):
    # the committed view's own values, read from its parameter lines
    values = dict(re.findall(r"parameter real (\w+) = ([-+0-9.eE]+)", VIEW.read_text()))
    tail, ratio, slope = (float(values[name]) for name in ("tail", "ratio", "slope"))
    hand = 2 * tail / (2 * slope * thermal_voltage(27.0)) * 4 * ratio / (1 + ratio) ** 2

    deck = f"""* Verilog-A doublet alone with the view's values
Vcm cm 0 dc 1.2
Vid vid 0 dc 0 ac 1
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
N1 0 0 inp inn outp outn itune dview
Vp outp 0 1.2
Vn outn 0 1.2
.model dview doublet_va
.temp 27
.control
pre_osdi {compiled}
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let gm = i(Vn) - i(Vp)
wrdata ac.txt gm
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    ac = read(tmp_path / "ac.txt", ["frequency", "gm", "gm"])
    gm = math.hypot(ac[0, 1], ac[0, 2])
    print(f"va model: the view's own values give Gm(0) {gm * 1e6:.4f} uS, by hand {hand * 1e6:.4f} uS")
    assert ac[0, 1] > 0
    assert gm == pytest.approx(hand, rel=0.01)


def test_hd3_at_50mv_against_the_tanh_model(tmp_path, compiled):
    # a coherent record of the model alone, three periods in 512 points after two settled ones
    deck = f"""* Verilog-A doublet alone under a 50 mV sine
Vcm cm 0 dc 1.2
Vid vid 0 dc 0 sin(0 0.05 100k)
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
N1 0 0 inp inn outp outn itune dva
Vp outp 0 1.2
Vn outn 0 1.2
.model dva doublet_va tail={TAIL} ratio={RATIO} slope={SLOPE} vos=0 cin={CIN} cpair={CPAIR}
.temp 27
.option reltol=1e-7
.control
pre_osdi {compiled}
set wr_singlescale
set wr_vecnames
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let iout = i(Vn) - i(Vp)
linearize iout
wrdata tran.txt iout
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    record = read(tmp_path / "tran.txt", ["time", "iout"])[:512, 1]
    spectrum = np.abs(np.fft.rfft(record))
    hd3 = 20 * math.log10(spectrum[9] / spectrum[3])
    wanted = float(model.distortion_doublet(0.05, SLOPE, 27.0, RATIO)[1])
    print(f"va model: HD3 at 50 mV {hd3:.3f} dBc, sum-of-tanh model {wanted:.3f} dBc")
    assert hd3 == pytest.approx(wanted, abs=0.1)
