# Net names and connections of a plan

import difflib
import re

from .devices import Bipolar, Mos, Resistor, TapColumn
from .magic import LayoutError

# Names that Magic labels and SPICE netlists both carry unchanged
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def check_name(parameter, net):
    """Refuse a net name that is empty, not a string or not a plain identifier."""
    if not isinstance(net, str) or not NAME.fullmatch(net):
        raise LayoutError(f"{parameter} must name a net (letters, digits and _), got {net!r}")
    return net


def check_names(owner, names):
    """Check each named net and refuse one net given to two parameters."""
    seen = {}
    for parameter, net in names.items():
        check_name(f"{owner} {parameter}", net)
        if net in seen:
            raise LayoutError(f"{owner} {parameter} repeats the net {net!r} of {seen[net]}")
        seen[net] = parameter


def terminals(finger):
    """Each (terminal, net) of a finger, in the names the layout uses."""
    device = finger.device
    if isinstance(device, TapColumn):
        return [("tap", finger.right)]
    if isinstance(device, Mos):
        return [("gate", finger.gate), ("source", finger.left), ("drain", finger.right)]
    if isinstance(device, Resistor):
        return [("top", finger.gate), ("bottom", finger.right)]
    if isinstance(device, Bipolar):
        return [("emitter", finger.gate), ("collector", finger.left), ("base", finger.right)]
    raise LayoutError(f"finger {finger.name} holds no device this library draws")


def shorted(finger):
    nets = {net for _, net in terminals(finger)}
    return len(nets) == 1


def guess(net, known):
    close = difflib.get_close_matches(net, sorted(known), n=2, cutoff=0.6)
    return f"; did you mean {' or '.join(repr(name) for name in close)}?" if close else ""


def check_plan(plan):
    """Refuse a plan whose ports, ring nets or inner nets cannot be connected as given.

    Every port must reach a device or a ring, and every ring must sit on a port,
    so that it is labelled. A net that is no port must join at least two kinds of
    terminal, and not only shorted dummies, or it floats.
    """
    if not isinstance(plan.ports, (list, tuple)) or not plan.ports:
        raise LayoutError("ports must list the cell's nets")
    for index, net in enumerate(plan.ports):
        check_name(f"ports[{index}]", net)
    repeated = sorted({net for net in plan.ports if list(plan.ports).count(net) > 1})
    if repeated:
        raise LayoutError(f"ports lists {repeated[0]!r} twice")
    check_name("ring_net", plan.ring_net)

    # gather each net's terminals and the parameter that named it
    reach = {}
    origin = {}
    rings = []
    for number, group in enumerate(plan.groups, start=1):
        for row in group.rows:
            if not row.fingers:
                raise LayoutError(f"group {number} has a row with no fingers")
            for net, parameter in row.given.items():
                origin.setdefault(net, parameter)
            for finger in row.fingers:
                for terminal, net in terminals(finger):
                    check_name(f"finger {finger.name} {terminal}", net)
                    # Count each resistor end apart, because a series chain joins like ends
                    key = getattr(finger.device, "key", "")
                    if isinstance(finger.device, Resistor):
                        key = f"{key} {finger.name}"
                    reach.setdefault(net, []).append((finger, terminal, key))
        if group.ring:
            net = group.ring_net or plan.ring_net
            where = f"group {number} ring_net" if group.ring_net else "ring_net"
            check_name(where, net)
            rings.append((where, net))
            reach.setdefault(net, []).append((None, "ring", "ring"))

    # every inner net joins two kinds of terminal that are not all dummies
    for net, ends in reach.items():
        if net in plan.ports:
            continue
        kinds = {(key, terminal) for _, terminal, key in ends}
        live = [finger for finger, _, _ in ends if finger is not None and not shorted(finger)]
        if len(kinds) > 1 and live:
            continue
        parameter = origin.get(net)
        finger, terminal, _ = ends[0]
        if finger is None:
            continue
        named = f"{parameter}: net {net!r}" if parameter else f"net {net!r} (finger {finger.name} {terminal})"
        what = "only shorted dummies" if not live else f"only the {terminal} of {len(ends)} like finger(s)"
        raise LayoutError(f"{named} is no port and reaches {what}, so it floats"
                          f"{guess(net, plan.ports)}")

    # every ring on a port, so that it is labelled
    for where, net in rings:
        if net in plan.loose:
            raise LayoutError(f"{where}: loose port {net} is wired inside the cell (a guard ring)")
        if net not in plan.ports:
            raise LayoutError(f"{where}: the guard ring's net {net!r} is not a port of the cell, "
                              f"so the ring would float unlabelled (ports: {' '.join(plan.ports)})"
                              f"{guess(net, plan.ports)}")

    # every port on a device or a ring
    for index, net in enumerate(plan.ports):
        if net not in reach and net not in plan.loose:
            unlabelled = [name for name in reach if name not in plan.ports]
            raise LayoutError(f"ports[{index}]: net {net!r} is on no device or ring of the cell"
                              f"{guess(net, unlabelled)}")
