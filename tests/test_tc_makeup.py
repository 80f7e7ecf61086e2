# Make-up current's resistor values against the layout's composite

import re
from pathlib import Path

import pytest

from kritanh.layout import cells

BENCH = Path(__file__).resolve().parent.parent / "benches" / "tc_makeup.sch"
PARAMETER = re.compile(r"^\.param (\w+) = ([0-9.eE+-]+)$", re.M)
TOLERANCE = 0.005


def card_high_po(length, width):
    """Head and body of one res_high_po segment at tt from the card's equations, the body at 30 C."""
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return 345.8312 / (weff + 0.1558), 325 * (length + 0.247) / weff


def card_xhigh_po(length, width):
    """One res_xhigh_po segment at tt and 25 C from the card's equations, at zero bias."""
    weff = width - 0.056 - 0.0672 * max(0.69 - width, 0)
    return 2000 * (length - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)


def parts():
    # sum the composite's kinds from the layout
    xhigh = head = body = 0.0
    for count, unit in cells.PTAT_PARTS:
        if unit.model.startswith("res_xhigh_po"):
            xhigh += count * card_xhigh_po(unit.l, unit.w)
        elif unit.model.startswith("res_high_po"):
            one_head, one_body = card_high_po(unit.l, unit.w)
            head += count * one_head
            body += count * one_body
        else:
            raise AssertionError(f"{unit.model} is no part of the composite")
    return {"rx_ohm": xhigh, "rh_head_ohm": head, "rh_body_ohm": body}


def bench_values(text):
    values = {name: float(value) for name, value in PARAMETER.findall(text)}
    missing = [name for name in ("rx_ohm", "rh_head_ohm", "rh_body_ohm") if name not in values]
    if missing:
        raise ValueError(f"tc_makeup gives no {', '.join(missing)}")
    return values


def mismatches(bench, layout, tolerance=TOLERANCE):
    return [name for name, value in layout.items() if abs(bench[name] / value - 1) > tolerance]


def test_bench_holds_the_layout_composite():
    layout = parts()
    bench = bench_values(BENCH.read_text())
    for name, value in layout.items():
        print(f"tc_makeup: {name} = {bench[name]:.1f} ohm in the bench, {value:.1f} ohm from the layout's parts")
    assert mismatches(bench, layout) == []


@pytest.mark.parametrize("name", ["rx_ohm", "rh_head_ohm", "rh_body_ohm"])
@pytest.mark.parametrize("factor", [1 - 1.2 * TOLERANCE, 1 + 1.2 * TOLERANCE])
def test_a_stale_value_just_past_the_tolerance_is_found(name, factor):
    layout = parts()
    bench = dict(layout)
    bench[name] *= factor
    print(f"tc_makeup: {name} off by {(factor - 1) * 100:+.2f}% is found")
    assert mismatches(bench, layout) == [name]


def test_a_value_just_inside_the_tolerance_passes():
    layout = parts()
    bench = {name: value * (1 + 0.8 * TOLERANCE) for name, value in layout.items()}
    print("tc_makeup: every value 0.4% off passes")
    assert mismatches(bench, layout) == []


@pytest.mark.parametrize("text", ["", ".param rx_ohm = 1635.8\n.param rh_head_ohm = 4305.4\n",
                                  ".param rx_ohm = 1635.8\n.param rh_head_ohm = 4305.4\n.param rh_body_ohm = lots\n"])
def test_a_missing_or_garbled_value_fails(text):
    print(f"tc_makeup: {len(text.splitlines())} parameter lines refused")
    with pytest.raises(ValueError, match="tc_makeup gives no"):
        bench_values(text)


def test_card_equations_match_the_kit_probe():
    # the kit's own values at tt, read by ngspice with a 0.1 V probe (res_high_po at 30 C, res_xhigh_po at 25 C)
    head, body = card_high_po(2.35, 0.35)
    print(f"tc_makeup: res_high_po_0p35 of 2.35 um is {head + body:.1f} ohm by the card's equations, 3305.4 in ngspice")
    assert abs(head + body - 3305.39) < 0.5
    xhigh = card_xhigh_po(0.52, 0.69)
    print(f"tc_makeup: res_xhigh_po_0p69 of 0.52 um is {xhigh:.1f} ohm at zero bias, 1635.8 in ngspice at 0.1 V")
    assert abs(xhigh / 1635.8 - 1) < 0.002
