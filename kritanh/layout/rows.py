# Rows of fingers with channel routing

from dataclasses import dataclass, field

from .devices import PAD_CUT, Bipolar, Footprint, Mos, Resistor, TapColumn, probe
from .magic import LayoutError, snap
from .nets import check_plan
from .ring import KINDS, WELL_OVERLAP, GuardRing

# Routing rules used here, in um (kept above the kit's minima)
DIFF_SPACE = 0.42
RES_SPACE = 1.0
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.8
CHANNEL_GAP = 0.6
VIA1_PAD = 0.38
VIA1_CUT = 0.26
VIA2_PAD = 0.4
VIA2_CUT = 0.28
SPINE_WIDTH = 0.4
SPINE_PITCH = 1.2
STUB_WIDTH = 0.3
RING_TAP = 0.6
RING_GAP = 0.8
GROUP_GAP = 2.0
NWELL_SPACE = 1.27
BIPOLAR_SPACE = 1.0


@dataclass
class Finger:
    """One device of a row: a MOS finger (gate, left, right), a resistor (top, bottom)
    or a bipolar (emitter as gate, collector as left, base as right)."""
    device: object
    name: str
    gate: str = None
    left: str = None
    right: str = None

    def up_net(self):
        return self.gate

    def down_nets(self):
        if isinstance(self.device, (Mos, Bipolar)):
            return [self.left, self.right]
        return [self.right]


def tap(name, net):
    return Finger(device=TapColumn(), name=name, gate=None, left=None, right=net)


def resistor(device, name, top, bottom):
    return Finger(device=device, name=name, gate=top, left=None, right=bottom)


def bipolar(device, name, emitter, collector, base):
    return Finger(device=device, name=name, gate=emitter, left=collector, right=base)


@dataclass
class Row:
    """Fingers left to right; given maps a net to the primitive parameter that named it."""
    fingers: list
    given: dict = field(default_factory=dict)


@dataclass
class Group:
    """Rows inside one guard ring: p+ on the substrate, or n+ with the well it ties.

    ring_net of None takes the plan's ring_net.
    """
    rows: list
    ring: bool = True
    ring_kind: str = "p"
    ring_net: str = None

    def __post_init__(self):
        if self.ring_kind not in KINDS:
            raise LayoutError(f"ring_kind must be 'p' or 'n', got {self.ring_kind!r}")
        if self.ring_kind == "n" and not self.ring:
            raise LayoutError("ring_kind 'n' needs ring = True, because the ring ties the group's well")
        if self.ring_net is not None and (not isinstance(self.ring_net, str) or not self.ring_net):
            raise LayoutError(f"ring_net must name a net, got {self.ring_net!r}")


def group_gap(lower, upper):
    # Widen the gap where an n ring's well faces the next group, so that two wells keep their spacing
    wells = sum(1 for group in (lower, upper) if group is not None and group.ring_kind == "n")
    if not wells:
        return GROUP_GAP
    return max(GROUP_GAP, snap(wells * WELL_OVERLAP + NWELL_SPACE))


@dataclass
class Track:
    net: str
    y: float
    x0: float
    x1: float


@dataclass
class Plan:
    """A stack of groups with the nets routed on tracks and spines."""
    groups: list
    ports: list
    ring_net: str = "vss"
    loose: list = field(default_factory=list)


def draw(plan, script, cache_path=None):
    """Emit the plan into a MagicScript; return the outline, the port boxes and each finger's x."""
    check_plan(plan)
    devices = []
    for group in plan.groups:
        for row in group.rows:
            for finger in row.fingers:
                if finger.device not in devices and not isinstance(finger.device, TapColumn):
                    devices.append(finger.device)
    prints = probe(devices, cache_path)
    for device in devices:
        script.define_device(device.key, device.generator, device.parameters(),
                             generated=not isinstance(device, Bipolar))

    tracks = []
    rings = []
    ring_owners = []
    vias1 = []
    placements = []
    y = 0.0
    for number, group in enumerate(plan.groups):
        group_bottom = y
        y += RING_TAP + RING_GAP if group.ring else 0.0
        if group.ring_kind == "n":
            check_well_group(group)
        xs_all = []
        for row in group.rows:
            # place the fingers left to right, on one pitch for every MOS and tap slot
            bodies = [prints[f.device.key].body for f in row.fingers if isinstance(f.device, Mos)]
            pitch = max([b[2] - b[0] for b in bodies] + [0.0]) + DIFF_SPACE
            x = 0.0
            placed = []
            previous = None
            for finger in row.fingers:
                if isinstance(finger.device, TapColumn):
                    fp = tap_print(finger.device, bodies)
                else:
                    fp = prints[finger.device.key]
                if isinstance(finger.device, Bipolar) and isinstance(previous, Bipolar):
                    # abut the collector rings on the kit's array pitch
                    x_centre = snap(placed[-1][2] + finger.device.pitch)
                    x = x_centre + fp.body[2] + DIFF_SPACE
                elif isinstance(finger.device, Bipolar) or isinstance(previous, Bipolar):
                    if previous is not None:
                        x += BIPOLAR_SPACE - DIFF_SPACE
                    x_centre = snap(x - fp.body[0])
                    x = x_centre + fp.body[2] + DIFF_SPACE
                elif isinstance(finger.device, Resistor) or isinstance(previous, Resistor) or not bodies:
                    if previous is not None:
                        x += RES_SPACE - DIFF_SPACE
                    x_centre = snap(x - fp.body[0])
                    x = x_centre + fp.body[2] + DIFF_SPACE
                else:
                    x_centre = snap(x + pitch / 2 - DIFF_SPACE / 2)
                    x = x + pitch
                placed.append((finger, fp, x_centre))
                placements.append((finger.name, x_centre))
                previous = finger.device
            xs_all.append((placed[0][2] + placed[0][1].bbox[0], placed[-1][2] + placed[-1][1].bbox[2]))

            # allocate the channel below the row
            down = []
            for finger, _, _ in placed:
                for net in finger.down_nets():
                    if net not in down:
                        down.append(net)
            channel_bottom = y
            y_tracks = {net: snap(channel_bottom + TRACK_PITCH / 2 + index * TRACK_PITCH)
                        for index, net in enumerate(reversed(down))}
            y = channel_bottom + len(down) * TRACK_PITCH + CHANNEL_GAP

            # place the row above its channel
            lowest = min(fp.bbox[1] for _, fp, _ in placed)
            y_row = snap(y - lowest)
            row_top = y_row + max(fp.bbox[3] for _, fp, _ in placed)
            for finger, fp, xc in placed:
                if isinstance(finger.device, TapColumn):
                    draw_tap(script, fp, xc, y_row)
                else:
                    script.place_device(finger.device.key, finger.name, xc, y_row)

            # drop the source and drain strips to their tracks
            spans = {}
            for finger, fp, xc in placed:
                sides = ["left", "right"] if isinstance(finger.device, Mos) else ["bottom"]
                if isinstance(finger.device, TapColumn):
                    sides = ["strip"]
                if isinstance(finger.device, Bipolar):
                    sides = ["collector", "base"]
                    for side in sides:
                        contact_pad(script, fp.terminals[side], xc, y_row)
                nets = finger.down_nets()
                for side, net in zip(sides, nets):
                    t = fp.terminals[side]
                    xm = snap(xc + (t[0] + t[2]) / 2)
                    half = (t[2] - t[0]) / 2
                    ty = y_tracks[net]
                    script.paint("metal1", (snap(xm - half), ty, snap(xm + half), y_row + t[1] + 0.01))
                    vias1.append((xm, ty))
                    spans.setdefault(net, []).append(xm)
            for net, xs in spans.items():
                tracks.append(Track(net, y_tracks[net], min(xs), max(xs)))

            # raise the gates to their tracks above the row
            placed = [p for p in placed if not isinstance(p[0].device, TapColumn)]
            up = []
            for finger, _, _ in placed:
                if finger.up_net() not in up:
                    up.append(finger.up_net())
            y = row_top + CHANNEL_GAP
            y_up = {net: snap(y + TRACK_PITCH / 2 + index * TRACK_PITCH) for index, net in enumerate(up)}
            spans = {}
            for finger, fp, xc in placed:
                key = "gate" if isinstance(finger.device, Mos) else "top"
                if isinstance(finger.device, Bipolar):
                    key = "emitter"
                t = fp.terminals[key]
                xm = snap(xc + (t[0] + t[2]) / 2)
                net = finger.up_net()
                script.paint("metal1", (snap(xm - STUB_WIDTH / 2), y_row + t[3] - 0.01,
                                        snap(xm + STUB_WIDTH / 2), y_up[net]))
                vias1.append((xm, y_up[net]))
                spans.setdefault(net, []).append(xm)
            for net, xs in spans.items():
                tracks.append(Track(net, y_up[net], min(xs), max(xs)))
            y = y + len(up) * TRACK_PITCH + CHANNEL_GAP
        if group.ring:
            x0 = min(a for a, _ in xs_all) - RING_GAP - RING_TAP
            x1 = max(b for _, b in xs_all) + RING_GAP + RING_TAP
            y_top = y + RING_GAP + RING_TAP - CHANNEL_GAP
            rings.append((snap(x0), snap(group_bottom), snap(x1), snap(y_top)))
            ring_owners.append((group.ring_kind, group.ring_net or plan.ring_net))
            y = y_top
        following = plan.groups[number + 1] if number + 1 < len(plan.groups) else None
        y += group_gap(group, following)

    # spines to the right of everything
    right = max([r[2] for r in rings] + [t.x1 for t in tracks]) + 1.5
    ring_nets = [net for _, net in ring_owners]
    nets = []
    for net in [t.net for t in tracks] + list(plan.ports) + ring_nets:
        if net not in nets and net not in plan.loose:
            nets.append(net)
    count = {}
    for track in tracks:
        count[track.net] = count.get(track.net, 0) + 1
    spines = {}
    column = 0
    for net in nets:
        if count.get(net, 0) > 1 or net in plan.ports or net == plan.ring_net or net in ring_nets:
            spines[net] = snap(right + column * SPINE_PITCH)
            column += 1
    for net in plan.loose:
        if net in spines:
            raise LayoutError(f"loose port {net} is wired inside the cell")
        spines[net] = snap(right + column * SPINE_PITCH)
        column += 1

    # ring taps joined to their net's spine along the ring's bottom edge
    for ring, (kind, ring_net) in zip(rings, ring_owners):
        t = RING_TAP
        if kind == "n":
            # Fill the ring with one well, so that every device well inside is tied by the ring
            o = WELL_OVERLAP
            script.paint("nwell", (snap(ring[0] - o), snap(ring[1] - o), snap(ring[2] + o), snap(ring[3] + o)))
        GuardRing(kind, (ring[0] + t, ring[1] + t, ring[2] - t, ring[3] - t), width=t).draw(script)
        if ring_net in plan.loose:
            raise LayoutError(f"loose port {ring_net} is wired inside the cell (a guard ring)")
        if ring_net not in spines:
            raise LayoutError(f"the guard ring's net has no spine ({ring_net})")
        tracks.append(Track(ring_net, ring[1] + RING_TAP / 2, ring[2] - RING_TAP / 2, ring[2] - RING_TAP / 2))
        vias1.append((ring[2] - RING_TAP / 2, ring[1] + RING_TAP / 2))

    # metal2 tracks, vias and spines
    for track in tracks:
        x1 = spines.get(track.net, track.x1)
        x1 = max(x1, track.x1)
        script.paint("metal2", (snap(track.x0 - TRACK_WIDTH / 2), snap(track.y - TRACK_WIDTH / 2),
                                snap(x1 + TRACK_WIDTH / 2), snap(track.y + TRACK_WIDTH / 2)))
    for xm, ty in vias1:
        pad(script, "metal1", xm, ty, VIA1_PAD)
        pad(script, "metal2", xm, ty, VIA1_PAD)
        pad(script, "via1", xm, ty, VIA1_CUT)
    top = max([r[3] for r in rings] + [t.y for t in tracks]) + 1.0
    bottom = min([r[1] for r in rings] + [t.y for t in tracks]) - 1.0
    ports = {}
    for net, xs in spines.items():
        ys = [t.y for t in tracks if t.net == net]
        if not ys and net not in plan.loose:
            raise LayoutError(f"net {net} has a spine and no track")
        y0 = min(ys) - VIA2_PAD / 2 if ys else top - 3.0
        y1 = max(ys) + VIA2_PAD / 2 if ys else top
        if net in plan.ports:
            y1 = max(y1, top)
        script.paint("metal3", (snap(xs - SPINE_WIDTH / 2), snap(y0), snap(xs + SPINE_WIDTH / 2), snap(y1)))
        for ty in ys:
            pad(script, "metal2", xs, ty, VIA2_PAD)
            pad(script, "metal3", xs, ty, VIA2_PAD)
            pad(script, "via2", xs, ty, VIA2_CUT)
        if net in plan.ports:
            ports[net] = (snap(xs - SPINE_WIDTH / 2), snap(top - 1.0), snap(xs + SPINE_WIDTH / 2), snap(top))
    missing = [net for net in plan.ports if net not in ports]
    if missing:
        raise LayoutError(f"ports with no net in the layout: {', '.join(missing)}")
    outline = (min([r[0] for r in rings] + [t.x0 for t in tracks]) - 1.0, bottom,
               max(spines.values()) + 1.0, top)
    return outline, ports, placements


def check_well_group(group):
    for row in group.rows:
        for finger in row.fingers:
            if isinstance(finger.device, TapColumn):
                raise LayoutError(f"tap column {finger.name} would put a substrate tap inside "
                                  "an n-ring group's well")
            if isinstance(finger.device, Mos) and finger.device.model.startswith("nfet"):
                raise LayoutError(f"nfet {finger.name} cannot stand in an n-ring group's well")


def tap_print(device, bodies):
    if not bodies:
        raise LayoutError("a tap column stands in a row without MOS fingers")
    y0 = min(b[1] for b in bodies)
    y1 = max(b[3] for b in bodies)
    h = device.width / 2
    return Footprint(bbox=(-h, y0, h, y1), body=(-h, y0, h, y1),
                     terminals={"strip": (-0.15, y0, 0.15, y1)})


def draw_tap(script, fp, x, y):
    x0, y0, x1, y1 = fp.body
    script.paint("psubdiff", (snap(x + x0), snap(y + y0), snap(x + x1), snap(y + y1)))
    script.paint("psubdiffcont", (snap(x - 0.085), snap(y + y0 + 0.1), snap(x + 0.085), snap(y + y1 - 0.1)))
    script.paint("locali", (snap(x - 0.25), snap(y + y0), snap(x + 0.25), snap(y + y1)))
    script.paint("viali", (snap(x - 0.085), snap(y + y0 + 0.2), snap(x + 0.085), snap(y + y1 - 0.2)))
    script.paint("metal1", (snap(x - 0.15), snap(y + y0), snap(x + 0.15), snap(y + y1)))


def contact_pad(script, box, x, y):
    # Tie a li-only ring to metal1 through one viali
    x0, y0, x1, y1 = box
    xm, ym = snap(x + (x0 + x1) / 2), snap(y + (y0 + y1) / 2)
    pad(script, "metal1", xm, ym, x1 - x0)
    pad(script, "viali", xm, ym, PAD_CUT)


def pad(script, layer, x, y, size):
    h = size / 2
    script.paint(layer, (snap(x - h), snap(y - h), snap(x + h), snap(y + h)))
