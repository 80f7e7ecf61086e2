# Common-centroid orders of unit fingers

from itertools import combinations

from .magic import LayoutError

DUMMY = None
TAP = "tap"

# Slots between substrate tap columns, so that no diffusion lies far from a tap
TAP_EVERY = 10


def check_units(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LayoutError(f"{name} must be a positive whole number of units, got {value!r}")


def slots(total):
    """Unit slot positions about the centre, and the tap columns among them.

    An even total puts a tap column on the centre slot and further columns every
    TAP_EVERY slots either side. An odd total puts a unit on the centre and the
    columns half a period out. No column stands within three units of a row end.
    """
    taps = [0] if total % 2 == 0 else []
    positions = [0] if total % 2 else []
    offset = TAP_EVERY // 2 if total % 2 else 0
    magnitude = 1
    while len(positions) < total:
        remaining = (total - len(positions)) // 2
        if (magnitude - offset) % TAP_EVERY == 0 and remaining >= 3:
            taps += [-magnitude, magnitude]
        else:
            positions += [-magnitude, magnitude]
        magnitude += 1
    return sorted(positions), sorted(taps)


def spread(candidates, count):
    """Pick count items of a sorted list, evenly spaced."""
    if count == 0:
        return []
    step = len(candidates) / count
    return [candidates[int(step * (i + 0.5))] for i in range(count)]


def sign_patterns(magnitudes):
    """Sign choices with a zero signed sum, fewest breaks in alternation first."""
    size = len(magnitudes)

    # skip the search where an odd total can never cancel
    if sum(magnitudes) % 2:
        return
    for breaks in range(size):
        for cut in combinations(range(1, size), breaks):
            signs = [1]
            for index in range(1, size):
                signs.append(signs[-1] if index in cut else -signs[-1])
            if sum(s * m for s, m in zip(signs, magnitudes)) == 0:
                yield signs


def mirrored_pair(total):
    """Two devices of total units each, one unit per magnitude, the second the mirror of the first."""
    positions, _ = slots(2 * total)
    magnitudes = [p for p in positions if p > 0]
    for signs in sign_patterns(magnitudes):
        first = [s * m for s, m in zip(signs, magnitudes)]
        return first, [-p for p in first]
    raise LayoutError(f"no mirrored centroid order exists for {total} units a side")


def ratioed_pair(m, n):
    """Order of a pair of m and n units with both centroids on the centre slot."""
    check_units("m", m)
    check_units("n", n)
    if m == n:
        first, second = mirrored_pair(m)
        positions, taps = slots(2 * m)
        return assemble(positions, taps, {"a": first, "b": second})
    positions, taps = slots(m + n)
    small = min(m, n)
    chosen = balance(spread(positions, small), positions)
    rest = [p for p in positions if p not in chosen]
    first, second = (rest, chosen) if n < m else (chosen, rest)
    return assemble(positions, taps, {"a": first, "b": second})


def balance(chosen, positions):
    """Move picks to free slots until their sum is zero."""
    chosen = list(chosen)
    for _ in range(4 * len(positions)):
        total = sum(chosen)
        if total == 0:
            return sorted(chosen)
        free = [p for p in positions if p not in chosen]
        best = min(((abs(total - c + f), c, f) for c in chosen for f in free), default=None)
        if best is None or best[0] >= abs(total):
            break
        chosen[chosen.index(best[1])] = best[2]
    raise LayoutError(f"no centred order of {len(chosen)} units in {len(positions)} slots")


def doublet(wide, narrow):
    """Two pairs, the second the mirror of the first, every device centred.

    Where the slot magnitudes of one side add up to an odd number no centred
    order exists, so one pair of slots is left to dummies, the outermost that
    gives an order.
    """
    check_units("wide", wide)
    check_units("narrow", narrow)
    side = wide + narrow
    positions, taps = slots(2 * side)
    found = doublet_order(positions, narrow, ())
    if found is None:
        positions, taps = slots(2 * side + 2)
        magnitudes = [p for p in positions if p > 0]
        for spare in sorted(magnitudes, reverse=True):
            found = doublet_order(positions, narrow, (spare,))
            if found is not None:
                break
    if found is None:
        raise LayoutError(f"no centred doublet order exists for {wide}:{narrow}")
    signed, narrow_set, spare = found
    a_wide = [p for p in signed if p not in narrow_set]
    a_narrow = list(narrow_set)
    return assemble(positions, taps, {
        "a_wide": a_wide, "a_narrow": a_narrow,
        "b_narrow": [-p for p in a_narrow], "b_wide": [-p for p in a_wide],
    }, dummies=list(spare) + [-m for m in spare])


def doublet_order(positions, narrow, spare):
    """Signed slots of pair A and its narrow device's share, or None."""
    magnitudes = [p for p in positions if p > 0 and p not in spare]
    side = len(magnitudes)
    best = None
    for signs in sign_patterns(magnitudes):
        signed = [s * m for s, m in zip(signs, magnitudes)]
        for narrow_set in combinations(signed, narrow):
            if sum(narrow_set) != 0:
                continue
            ordered = sorted(narrow_set)
            gap = min(b - a for a, b in zip(ordered, ordered[1:])) if narrow > 1 else side
            score = (gap, -max(abs(p) for p in narrow_set))
            if best is None or score > best[0]:
                best = (score, signed, narrow_set)
        if best is not None:
            return best[1], best[2], spare
    return None


def assemble(positions, taps, devices, dummies=()):
    order = {p: DUMMY for p in dummies}
    for name, places in devices.items():
        for p in places:
            if p in order:
                raise LayoutError(f"slot {p} given twice")
            order[p] = name
    for p in positions:
        if p not in order:
            raise LayoutError(f"slot {p} left empty")
    for p in taps:
        order[p] = TAP
    for name, places in devices.items():
        if sum(places) != 0:
            raise LayoutError(f"device {name} is off centre by {sum(places)} slots")
    return [order[p] for p in sorted(order)]


def symmetric(counts):
    """Order for mirror units: the first device in the middle, the others spread outward in turn."""
    for name, count in counts.items():
        check_units(f"ratio of {name}", count)
    order = []
    names = list(counts)
    remaining = dict(counts)
    centre = names[0]
    order.append(centre)
    remaining[centre] -= 1
    left, right = [], []
    turn = 0
    while any(remaining.values()):
        for name in names:
            if remaining[name] == 0:
                continue
            (right if turn % 2 == 0 else left).append(name)
            remaining[name] -= 1
            turn += 1
    return list(reversed(left)) + order + right
