# Bipolar primitives

from .devices import Bipolar
from .magic import LayoutError
from .nets import check_name
from .rows import Group, Row, bipolar

# The larger emitter keeps VEB low enough for the PTAT loop at ss and -40 C
PNP = Bipolar("pnp_05v5_W3p40L3p40")


class PnpArray:
    """A 3 x 3 common-centroid pnp array: one unit in the centre, eight around it.

    Every collector ring abuts its neighbours' and is a substrate tap, so the
    group has no guard ring of its own.
    """

    def __init__(self, device=PNP, emitter_one="e1", emitter_eight="e8", base="vss", collector="vss", prefix="Q"):
        if not isinstance(device, Bipolar):
            raise LayoutError("device must be a bipolar device")
        self.device = device
        self.emitter_one = check_name("PnpArray emitter_one", emitter_one)
        self.emitter_eight = check_name("PnpArray emitter_eight", emitter_eight)
        self.base = check_name("PnpArray base", base)
        self.collector = check_name("PnpArray collector", collector)
        if not isinstance(prefix, str) or not prefix:
            raise LayoutError(f"prefix must be a name, got {prefix!r}")
        self.prefix = prefix
        if self.emitter_one == self.emitter_eight:
            raise LayoutError(f"emitter_one and emitter_eight must be different nets, both are {emitter_one!r}")
        for name, net in (("base", self.base), ("collector", self.collector)):
            if net in (self.emitter_one, self.emitter_eight):
                raise LayoutError(f"{name} net {net!r} is also an emitter net")

    def rows(self):
        rows = []
        count = 0
        for line in range(3):
            fingers = []
            for column in range(3):
                if (line, column) == (1, 1):
                    name, emitter = f"{self.prefix}1", self.emitter_one
                else:
                    count += 1
                    name, emitter = f"{self.prefix}{count + 1}", self.emitter_eight
                fingers.append(bipolar(self.device, name, emitter=emitter,
                                       collector=self.collector, base=self.base))
            rows.append(Row(fingers, given=self.given()))
        return rows

    def given(self):
        names = {"emitter_one": self.emitter_one, "emitter_eight": self.emitter_eight,
                 "base": self.base, "collector": self.collector}
        return {net: f"PnpArray {parameter}" for parameter, net in reversed(names.items())}

    def group(self):
        return Group(rows=self.rows(), ring=False)
