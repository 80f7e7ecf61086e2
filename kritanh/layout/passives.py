# Passive arrays

from .devices import Resistor
from .magic import LayoutError
from .nets import check_names
from .rows import Group, Row, resistor

# Kit resistors that a chain may mix: res_xhigh_po for its value, res_high_po for its coefficient
CHAIN_KINDS = ("res_xhigh_po", "res_high_po")


def check_net(name, value):
    if not isinstance(value, str) or not value.strip():
        raise LayoutError(f"{name} must be a net name, got {value!r}")
    return value


def check_count(name, count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise LayoutError(f"{name} must be a positive whole number, got {count!r}")


def check_unit(name, unit):
    if not isinstance(unit, Resistor) or not unit.model.startswith(CHAIN_KINDS):
        raise LayoutError(f"{name} must be a res_xhigh_po or res_high_po Resistor, got {unit!r}")


def chain_units(segments, unit):
    """Each segment's unit in chain order, from a count and one unit or from (count, unit) parts."""
    if isinstance(segments, (list, tuple)):
        if unit is not None:
            raise LayoutError("unit must be left out when segments lists (count, unit) parts")
        if not segments:
            raise LayoutError("segments must hold at least one (count, unit) part")
        units = []
        for index, part in enumerate(segments):
            if not isinstance(part, (list, tuple)) or len(part) != 2:
                raise LayoutError(f"segments[{index}] must be a (count, unit) pair, got {part!r}")
            check_count(f"segments[{index}] count", part[0])
            check_unit(f"segments[{index}] unit", part[1])
            units += [part[1]] * part[0]
        return units
    check_count("segments", segments)
    check_unit("unit", unit)
    return [unit] * segments


class ResistorArray:
    """A chain of kit resistor segments in series, ringed by dummy segments.

    The chain holds equal units (a count and a unit) or parts of res_xhigh_po and
    res_high_po in chain order (a list of (count, unit)). The active row carries
    one dummy at each end, and a full row of dummies lies below and above it. Each
    column's dummies are of that column's unit, and each end dummy repeats its
    neighbour, so every segment sees its own kind above and below. Every dummy has
    both ends on the dummy net.
    """

    def __init__(self, segments, unit=None, ends=("ra", "rb"), dummy_net="vss", prefix="R"):
        self.units = chain_units(segments, unit)
        if not isinstance(ends, (tuple, list)) or len(ends) != 2:
            raise LayoutError(f"ends must be two net names, got {ends!r}")
        self.given = {"ends[0]": ends[0], "ends[1]": ends[1], "dummy_net": dummy_net}
        check_names("ResistorArray", self.given)
        check_net("prefix", prefix)
        self.segments = len(self.units)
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

    def columns(self):
        """The unit of each column, end dummies included."""
        return [self.units[0]] + self.units + [self.units[-1]]

    def rows(self):
        """The dummy row, the active row and the dummy row, bottom to top, as fresh Rows."""
        net = self.dummy_net
        columns = self.columns()

        def dummy_row(tag):
            return Row([resistor(device, f"{self.prefix}D{tag}{index}", top=net, bottom=net)
                        for index, device in enumerate(columns)])

        active = [resistor(columns[0], f"{self.prefix}DL0", top=net, bottom=net)]
        for index, ((top, bottom), device) in enumerate(zip(self.chain(), self.units)):
            active.append(resistor(device, f"{self.prefix}{index}", top=top, bottom=bottom))
        active.append(resistor(columns[-1], f"{self.prefix}DR0", top=net, bottom=net))
        given = {net: f"ResistorArray {parameter}" for parameter, net in self.given.items()}
        return dummy_row("B"), Row(active, given=given), dummy_row("T")

    def group(self):
        return Group(rows=list(self.rows()), ring=True)
