# Passive arrays

from .devices import Resistor
from .magic import LayoutError
from .nets import check_names
from .rows import Group, Row, resistor


def check_net(name, value):
    if not isinstance(value, str) or not value.strip():
        raise LayoutError(f"{name} must be a net name, got {value!r}")
    return value


class ResistorArray:
    """A chain of equal res_xhigh_po segments in series, ringed by dummy segments.

    The active row carries one dummy at each end, and a full row of dummies
    lies below and above it. Every dummy has both ends on the dummy net.
    """

    def __init__(self, segments, unit, ends=("ra", "rb"), dummy_net="vss", prefix="R"):
        if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
            raise LayoutError(f"segments must be a positive whole number, got {segments!r}")
        if not isinstance(unit, Resistor) or not unit.model.startswith("res_xhigh_po"):
            raise LayoutError(f"unit must be a res_xhigh_po Resistor, got {unit!r}")
        if not isinstance(ends, (tuple, list)) or len(ends) != 2:
            raise LayoutError(f"ends must be two net names, got {ends!r}")
        self.given = {"ends[0]": ends[0], "ends[1]": ends[1], "dummy_net": dummy_net}
        check_names("ResistorArray", self.given)
        check_net("prefix", prefix)
        self.segments, self.unit = segments, unit
        self.ends, self.dummy_net, self.prefix = tuple(ends), dummy_net, prefix

        # refuse an inner net that lands on a port
        for net in self.inner_nets():
            if net in self.ends or net == dummy_net:
                raise LayoutError(f"prefix {prefix!r} gives the inner net {net!r}, which is already an outer net")

    def inner_nets(self):
        p = self.prefix.lower()
        return [f"{p}_{index}" for index in range(1, self.segments)]

    def chain(self):
        """Each segment's (top, bottom) nets, joined alternately at the bottom and the top."""
        nodes = [self.ends[0]] + self.inner_nets() + [self.ends[1]]
        links = []
        for index in range(self.segments):
            first, second = nodes[index], nodes[index + 1]
            links.append((first, second) if index % 2 == 0 else (second, first))
        return links

    def rows(self):
        """The dummy row, the active row and the dummy row, bottom to top, as fresh Rows."""
        width = self.segments + 2
        net = self.dummy_net

        def dummy_row(tag):
            return Row([resistor(self.unit, f"{self.prefix}D{tag}{index}", top=net, bottom=net)
                        for index in range(width)])

        active = [resistor(self.unit, f"{self.prefix}DL0", top=net, bottom=net)]
        for index, (top, bottom) in enumerate(self.chain()):
            active.append(resistor(self.unit, f"{self.prefix}{index}", top=top, bottom=bottom))
        active.append(resistor(self.unit, f"{self.prefix}DR0", top=net, bottom=net))
        given = {net: f"ResistorArray {parameter}" for parameter, net in self.given.items()}
        return dummy_row("B"), Row(active, given=given), dummy_row("T")

    def group(self):
        return Group(rows=list(self.rows()), ring=True)
