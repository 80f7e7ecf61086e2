# Guard rings

from .magic import LayoutError, snap

KINDS = {
    "p": {"diff": "psubdiff", "contact": "psubdiffcont", "well": None},
    "n": {"diff": "nsubdiff", "contact": "nsubdiffcont", "well": "nwell"},
}

TAP_WIDTH = 0.6
CONTACT_WIDTH = 0.34
WELL_OVERLAP = 0.18
SMALLEST_INNER = 1.0


class GuardRing:
    """A closed tap ring of diffusion, licon, li1, mcon and metal1 around an inner box."""

    def __init__(self, kind, inner, width=TAP_WIDTH):
        if kind not in KINDS:
            raise LayoutError(f"guard ring kind must be 'p' or 'n', got {kind!r}")
        if not isinstance(inner, (tuple, list)) or len(inner) != 4:
            raise LayoutError(f"guard ring inner box must be (x0, y0, x1, y1), got {inner!r}")
        x0, y0, x1, y1 = inner
        if x1 - x0 < SMALLEST_INNER or y1 - y0 < SMALLEST_INNER:
            raise LayoutError(f"guard ring inner box {tuple(inner)} is too small to close "
                              f"(at least {SMALLEST_INNER} um each way)")
        if width < CONTACT_WIDTH + 0.2:
            raise LayoutError(f"guard ring width {width} um leaves no room for its contacts")
        self.kind = kind
        self.inner = tuple(inner)
        self.width = width

    @property
    def outer(self):
        x0, y0, x1, y1 = self.inner
        w = self.width
        return (snap(x0 - w), snap(y0 - w), snap(x1 + w), snap(y1 + w))

    def sides(self, inset=0.0):
        x0, y0, x1, y1 = self.outer
        t = self.width
        i = inset
        return [
            (x0 + i, y0 + i, x1 - i, y0 + t - i), (x0 + i, y1 - t + i, x1 - i, y1 - i),
            (x0 + i, y0 + t - i, x0 + t - i, y1 - t + i), (x1 - t + i, y0 + t - i, x1 - i, y1 - t + i),
        ]

    def draw(self, script):
        layers = KINDS[self.kind]
        inset = (self.width - CONTACT_WIDTH) / 2
        if layers["well"]:
            x0, y0, x1, y1 = self.outer
            o = WELL_OVERLAP
            for side in self.sides():
                a, b, c, d = side
                script.paint(layers["well"], (snap(a - o), snap(b - o), snap(c + o), snap(d + o)))
        for side in self.sides():
            script.paint(layers["diff"], tuple(snap(v) for v in side))
        for side in self.sides(inset):
            script.paint(layers["contact"], tuple(snap(v) for v in side))
        for side in self.sides():
            script.paint("locali", tuple(snap(v) for v in side))
            script.paint("metal1", tuple(snap(v) for v in side))
        for side in self.sides(inset):
            script.paint("viali", tuple(snap(v) for v in side))
