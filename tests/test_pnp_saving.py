# VEB saved by the W3p40 pnp against the W0p68 one, at the PTAT loop's ss_cold current

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "pnp_saving" / "deck.sp"
MODELS = "libs.tech/combined/continuous/models_bjt.spice"
SMALL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
LARGE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMP = -40.0

# Q1's emitter current at ss_cold is the startup testbench's tail of 5.14 uA over 8
CURRENT = 0.64e-6

# The hand value leaves out base current, which moves each VEB by a few mV but the
# difference by about 0.1 mV. The saturation-current ratio alone gives about 30 mV,
# 19 mV under the simulated saving, far outside this band.
TOLERANCE = 1e-3


def kit():
    root = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
    assert (root / MODELS).is_file(), f"no {MODELS} under {root}"
    return root


def card(text, device):
    # cut out the device's subcircuit
    match = re.search(rf"^\.subckt\s+{device}\b(.*?)^\.ends\s+{device}\b", text, re.M | re.S)
    assert match, f"no subcircuit {device} in the kit's models"
    body = match.group(1)

    # collect name = value pairs of its .param and .model lines
    pairs = {}
    for line in body.splitlines():
        line = line.split("*")[0] if line.lstrip().startswith("*") else line
        for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line):
            pairs[name.lower()] = value.strip("'{}")
    return pairs


def evaluate(pairs, name):
    # evaluate one parameter with mismatch off and the nominal diffusion sheet
    names = {key: float(value) for key, value in pairs.items()
             if re.fullmatch(r"[-+0-9.eE]+", value) and key.startswith("dk")}
    names.update(mm_is=0.0, mm_bf=0.0, sw_func_rdp=1.0)
    assert name in pairs, f"the card has no {name}"
    expression = pairs[name]
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except (NameError, SyntaxError) as error:
        raise AssertionError(f"{name} = {expression} cannot be evaluated ({error})") from error


def hand_veb(pairs, current, temp):
    # Gummel-Poon saturation current and emission coefficient at temp, as ngspice scales them
    kelvin = temp + 273.15
    nominal = evaluate(pairs, "tref") + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    ratio = kelvin / nominal
    saturation = evaluate(pairs, "is") * math.exp(
        (ratio - 1) * evaluate(pairs, "eg") / thermal + evaluate(pairs, "xti") * math.log(ratio))
    delta = kelvin - nominal
    emission = evaluate(pairs, "nf") * (1 + evaluate(pairs, "tnf1") * delta + evaluate(pairs, "tnf2") * delta ** 2)
    return emission * thermal * math.log(current / saturation), saturation


def test_card_parser_refuses_an_unknown_name():
    print("pnp saving: a parameter that names an unknown symbol is refused")
    with pytest.raises(AssertionError, match="cannot be evaluated"):
        evaluate({"is": "1e-18*nokit_factor"}, "is")
    with pytest.raises(AssertionError, match="has no xti"):
        evaluate({"is": "1e-18"}, "xti")


def test_larger_pnp_saves_veb(tmp_path):
    root = kit()
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # run both kit devices at one emitter current
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace("{kit}", str(root)).replace("{current}", f"{CURRENT:g}"))
    print(f"pnp saving: running both pnp_05v5 sizes at {CURRENT * 1e6:g} uA, ss, {TEMP:g} C")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = dict(re.findall(r"^(veb_\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    assert set(values) == {"veb_small", "veb_large"}, result.stdout[-2000:]
    simulated = float(values["veb_small"]) - float(values["veb_large"])

    # work out the same difference from the cards
    text = (root / MODELS).read_text()
    small, small_is = hand_veb(card(text, SMALL), CURRENT, TEMP)
    large, large_is = hand_veb(card(text, LARGE), CURRENT, TEMP)
    hand = small - large
    thermal = BOLTZMANN * (TEMP + 273.15) / CHARGE
    saturation_only = thermal * math.log(large_is / small_is)
    print(f"pnp saving: simulated VEB {float(values['veb_small']):.4f} and {float(values['veb_large']):.4f} V, "
          f"saving {simulated * 1e3:.2f} mV; hand value {hand * 1e3:.2f} mV; "
          f"saturation-current ratio {large_is / small_is:.3f} alone gives {saturation_only * 1e3:.2f} mV")
    assert simulated == pytest.approx(hand, abs=TOLERANCE)
    assert abs(saturation_only - simulated) > 10 * TOLERANCE
