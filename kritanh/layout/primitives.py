# Layout primitives

from . import centroid
from .devices import Mos, Resistor
from .magic import LayoutError
from .nets import check_names
from .rows import Finger, Group, Row, resistor, tap


def dummy(unit, name, net):
    return Finger(unit, name, gate=net, left=net, right=net)


def two_nets(owner, parameter, value):
    if not isinstance(value, (tuple, list)) or len(value) != 2:
        raise LayoutError(f"{owner} {parameter} must be two net names, got {value!r}")
    return {f"{parameter}[0]": value[0], f"{parameter}[1]": value[1]}


def end_dummies(count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise LayoutError(f"dummies must be a whole number of at least 1 at each row end, got {count!r}")
    return count


class RatioedPair:
    """A source-coupled pair of m and n unit fingers about one centroid."""

    def __init__(self, m, n, unit, gates=("inp", "inn"), drains=("outp", "outn"),
                 source="s", dummies=1, dummy_net="vss", prefix="M"):
        self.order = centroid.ratioed_pair(m, n)
        if not isinstance(unit, Mos):
            raise LayoutError("unit must be a MOS device")
        self.given = {**two_nets("RatioedPair", "gates", gates), **two_nets("RatioedPair", "drains", drains),
                      "source": source, "dummy_net": dummy_net}
        check_names("RatioedPair", self.given)
        self.m, self.n, self.unit = m, n, unit
        self.gates, self.drains, self.source = gates, drains, source
        self.dummies = end_dummies(dummies)
        self.dummy_net = dummy_net
        self.prefix = prefix

    def row(self):
        nets = {"a": (self.gates[0], self.drains[0]), "b": (self.gates[1], self.drains[1])}
        return Row(fingers=unit_row(self.order, nets, self.unit, self.source, self.dummies,
                                    self.dummy_net, self.prefix), given=tagged("RatioedPair", self.given))


class Doublet:
    """Two ratioed pairs on one row, the second the mirror image of the first."""

    def __init__(self, wide, narrow, unit, gates=("inp", "inn"), drains=("outp", "outn"),
                 sources=("sa", "sb"), dummies=1, dummy_net="vss", prefix="M"):
        if not isinstance(unit, Mos):
            raise LayoutError("unit must be a MOS device")
        self.order = centroid.doublet(wide, narrow)
        self.given = {**two_nets("Doublet", "gates", gates), **two_nets("Doublet", "drains", drains),
                      **two_nets("Doublet", "sources", sources), "dummy_net": dummy_net}
        check_names("Doublet", self.given)
        self.unit = unit
        self.gates, self.drains, self.sources = gates, drains, sources
        self.dummies = end_dummies(dummies)
        self.dummy_net = dummy_net
        self.prefix = prefix

    def row(self):
        inp, inn = self.gates
        outp, outn = self.drains
        sa, sb = self.sources
        nets = {
            "a_wide": (inp, outp, sa), "a_narrow": (inn, outn, sa),
            "b_narrow": (inp, outp, sb), "b_wide": (inn, outn, sb),
        }
        return Row(fingers=unit_row(self.order, nets, self.unit, None, self.dummies,
                                    self.dummy_net, self.prefix), given=tagged("Doublet", self.given))


def tagged(owner, given):
    return {net: f"{owner} {parameter}" for parameter, net in given.items()}


def unit_row(order, nets, unit, source, dummies, dummy_net, prefix):
    fingers = []
    count = {}
    for index in range(dummies):
        fingers.append(dummy(unit, f"{prefix}DL{index}", dummy_net))
    for slot, name in enumerate(order):
        if name is None:
            fingers.append(dummy(unit, f"{prefix}DC{slot}", dummy_net))
            continue
        if name == centroid.TAP:
            fingers.append(tap(f"{prefix}TAP{slot}", dummy_net))
            continue
        gate, drain, *own_source = nets[name]
        count[name] = count.get(name, 0) + 1
        fingers.append(Finger(unit, f"{prefix}_{name}_{count[name]}", gate=gate,
                              left=own_source[0] if own_source else source, right=drain))
    for index in range(dummies):
        fingers.append(dummy(unit, f"{prefix}DR{index}", dummy_net))
    return fingers


def mirror_nets(owner, input_net, outputs, rails, inner=()):
    """Check a mirror's net names, its own inner nets included, and tag them."""
    given = {"input_net": input_net}
    given.update({f"outputs[{index}]": net for index, net in enumerate(outputs)})
    given.update(rails)
    check_names(owner, given)
    for net in inner:
        if net in given.values():
            raise LayoutError(f"{owner} prefix gives the inner net {net!r}, which is already a net of the mirror")
    return tagged(owner, given)


def mirror_outputs(ratios, outputs):
    """Check a mirror's ratios and name one output net for each."""
    if not isinstance(ratios, (list, tuple)) or not ratios:
        raise LayoutError("ratios must be a list of positive whole numbers")
    for index, ratio in enumerate(ratios):
        centroid.check_units(f"ratios[{index}]", ratio)
    outputs = list(outputs or [f"out{i + 1}" for i in range(len(ratios))])
    if len(outputs) != len(ratios):
        raise LayoutError("outputs must name one net for each ratio")
    return outputs


class CascodeMirror:
    """An nfet mirror with wide-swing cascodes, biased by a resistor in the input branch.

    The reference current enters at the cascode gate node and drops across the
    resistor to the mirror gate node, so the cascodes sit one IR above the mirror
    gates and the outputs work down to about one saturation voltage above the
    mirror devices' drains.
    """

    def __init__(self, unit, cascode, bias, ratios, input_net="iin", outputs=None,
                 vss="vss", dummies=1, prefix="T"):
        for name, device in (("unit", unit), ("cascode", cascode)):
            if not isinstance(device, Mos) or not device.model.startswith("nfet"):
                raise LayoutError(f"{name} must be an nfet device")
        if not isinstance(bias, Resistor):
            raise LayoutError("bias must be a resistor")
        outputs = mirror_outputs(ratios, outputs)
        self.unit, self.cascode, self.bias = unit, cascode, bias
        self.ratios, self.outputs = list(ratios), outputs
        self.input_net, self.vss = input_net, vss
        self.dummies = end_dummies(dummies)
        self.prefix = prefix
        self.given = mirror_nets("CascodeMirror", input_net, outputs, {"vss": vss}, inner_nets(self))

    def nets(self):
        p = self.prefix.lower()
        return {"gate": f"{p}_gate", "input_source": f"{p}_y",
                "drains": [f"{p}_z{i + 1}" for i in range(len(self.ratios))]}

    def group(self):
        bottom, top = cascode_rows(self, self.vss)
        top.append(resistor(self.bias, f"{self.prefix}R", top=self.input_net, bottom=self.nets()["gate"]))
        return Group(rows=[Row(bottom, given=self.given), Row(top, given=self.given)], ring=True,
                     ring_net=self.vss)


def inner_nets(mirror):
    if not isinstance(mirror.prefix, str) or not mirror.prefix:
        raise LayoutError(f"prefix must be a name, got {mirror.prefix!r}")
    nets = mirror.nets()
    return [nets["gate"], nets["input_source"]] + nets["drains"]


def cascode_rows(mirror, rail):
    """Mirror fingers (bottom) and cascode fingers (top) of a cascoded mirror, dummies on the rail."""
    nets = mirror.nets()
    counts = {"in": 1}
    counts.update({f"o{i}": r for i, r in enumerate(mirror.ratios)})
    order = centroid.symmetric(counts)
    prefix = mirror.prefix
    bottom, top = [], []
    for index in range(mirror.dummies):
        bottom.append(dummy(mirror.unit, f"{prefix}DBL{index}", rail))
        top.append(dummy(mirror.cascode, f"{prefix}DTL{index}", rail))
    seen = {}
    for name in order:
        seen[name] = seen.get(name, 0) + 1
        tag = f"{name}_{seen[name]}"
        if name == "in":
            bottom.append(Finger(mirror.unit, f"{prefix}M_{tag}", gate=nets["gate"],
                                 left=rail, right=nets["input_source"]))
            top.append(Finger(mirror.cascode, f"{prefix}C_{tag}", gate=mirror.input_net,
                              left=nets["input_source"], right=nets["gate"]))
        else:
            k = int(name[1:])
            bottom.append(Finger(mirror.unit, f"{prefix}M_{tag}", gate=nets["gate"],
                                 left=rail, right=nets["drains"][k]))
            top.append(Finger(mirror.cascode, f"{prefix}C_{tag}", gate=mirror.input_net,
                              left=nets["drains"][k], right=mirror.outputs[k]))
    for index in range(mirror.dummies):
        bottom.append(dummy(mirror.unit, f"{prefix}DBR{index}", rail))
        top.append(dummy(mirror.cascode, f"{prefix}DTR{index}", rail))
    return bottom, top


class SimpleMirror:
    """An nfet mirror of long unit devices without cascodes, diode on the centre slot.

    The tails of the transconductors use it because a cascode's own saturation
    voltage does not fit under the pair sources at twice the hot tail current.
    """

    def __init__(self, unit, ratios, input_net="iin", outputs=None, vss="vss", dummies=1, prefix="T"):
        if not isinstance(unit, Mos) or not unit.model.startswith("nfet"):
            raise LayoutError("unit must be an nfet device")
        outputs = mirror_outputs(ratios, outputs)
        self.given = mirror_nets("SimpleMirror", input_net, outputs, {"vss": vss})
        self.unit, self.ratios, self.outputs = unit, list(ratios), outputs
        self.input_net, self.vss = input_net, vss
        self.dummies = end_dummies(dummies)
        self.prefix = prefix

    def group(self):
        counts = {"in": 1}
        counts.update({f"o{i}": r for i, r in enumerate(self.ratios)})
        order = centroid.symmetric(counts)
        fingers = [dummy(self.unit, f"{self.prefix}DL{i}", self.vss) for i in range(self.dummies)]
        seen = {}
        for name in order:
            seen[name] = seen.get(name, 0) + 1
            drain = self.input_net if name == "in" else self.outputs[int(name[1:])]
            fingers.append(Finger(self.unit, f"{self.prefix}M_{name}_{seen[name]}", gate=self.input_net,
                                  left=self.vss, right=drain))
        fingers += [dummy(self.unit, f"{self.prefix}DR{i}", self.vss) for i in range(self.dummies)]
        return Group(rows=[Row(fingers, given=self.given)], ring=True, ring_net=self.vss)


class CascodeMirrorP:
    """A pfet mirror with wide-swing cascodes, biased like CascodeMirror with every voltage turned over.

    The reference current leaves at the cascode gate node, one IR below the mirror
    gate node, so the outputs work up to about one saturation voltage below the
    mirror devices' drains. The pfets share one n-ring well on vdd. The bias
    resistor stands outside the well in a p-ring group of its own on vss, which
    keeps its body on the substrate and gives the cell its substrate tie.
    """

    nets = CascodeMirror.nets

    def __init__(self, unit, cascode, bias, ratios, input_net="iin", outputs=None,
                 vdd="vdd", vss="vss", dummies=1, prefix="T"):
        for name, device in (("unit", unit), ("cascode", cascode)):
            if not isinstance(device, Mos) or not device.model.startswith("pfet"):
                raise LayoutError(f"{name} must be a pfet device")
        if not isinstance(bias, Resistor):
            raise LayoutError("bias must be a resistor")
        outputs = mirror_outputs(ratios, outputs)
        self.unit, self.cascode, self.bias = unit, cascode, bias
        self.ratios, self.outputs = list(ratios), outputs
        self.input_net, self.vdd, self.vss = input_net, vdd, vss
        self.dummies = end_dummies(dummies)
        self.prefix = prefix
        self.given = mirror_nets("CascodeMirrorP", input_net, outputs, {"vdd": vdd, "vss": vss},
                                 inner_nets(self))

    def groups(self):
        bottom, top = cascode_rows(self, self.vdd)
        well = Group(rows=[Row(bottom, given=self.given), Row(top, given=self.given)], ring=True,
                     ring_kind="n", ring_net=self.vdd)
        bias = resistor(self.bias, f"{self.prefix}R", top=self.input_net, bottom=self.nets()["gate"])
        substrate = Group(rows=[Row([bias], given=self.given)], ring=True, ring_kind="p", ring_net=self.vss)
        return [well, substrate]
