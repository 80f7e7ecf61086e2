# Common-centroid orders of unit fingers

from bisect import bisect_left
from functools import lru_cache
from itertools import combinations

from .magic import LayoutError

DUMMY = None
TAP = "tap"

# Slots between substrate tap columns, so that no diffusion lies far from a tap
TAP_EVERY = 10

# Dummy slots the search adds to a row before it gives up
MAX_DUMMIES = 6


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
    return None


def ratioed_pair(m, n):
    """Order of a pair of m and n units with both centroids on the centre slot."""
    check_units("m", m)
    check_units("n", n)
    refuse("pair", m, n)
    return first_pair(m, n) or searched_pair(m, n)


def first_pair(m, n):
    """The order with the smaller device spread and balanced, or mirrored at equal counts, or None."""
    if m == n:
        found = mirrored_pair(m)
        if found is None:
            return None
        positions, taps = slots(2 * m)
        return assemble(positions, taps, {"a": found[0], "b": found[1]})
    positions, taps = slots(m + n)
    small = min(m, n)
    chosen = balance(spread(positions, small), positions)
    if chosen is None:
        return None
    rest = [p for p in positions if p not in chosen]
    first, second = (rest, chosen) if n < m else (chosen, rest)
    return assemble(positions, taps, {"a": first, "b": second})


def balance(chosen, positions):
    """Move picks to free slots until their sum is zero, or None where no single move helps."""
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
    return None


def doublet(wide, narrow):
    """Two pairs, the second the mirror of the first where it can be, every device centred."""
    check_units("wide", wide)
    check_units("narrow", narrow)
    refuse("doublet", wide, narrow)

    # skip the first method where a two-unit device would have to be its own mirror image
    if 2 in (wide, narrow):
        return searched_doublet(wide, narrow)
    return first_doublet(wide, narrow) or searched_doublet(wide, narrow)


def first_doublet(wide, narrow):
    """The order with pair B the mirror image of pair A, or None.

    Where the slot magnitudes of one side add up to an odd number no centred
    mirror order exists, so one pair of slots is left to dummies, the outermost
    that gives an order.
    """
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
        return None
    signed, narrow_set, spare = found
    return assemble(positions, taps, mirrored_doublet(signed, narrow_set),
                    dummies=list(spare) + [-m for m in spare])


def mirrored_doublet(signed, narrow_set):
    a_wide = [p for p in signed if p not in narrow_set]
    a_narrow = list(narrow_set)
    return {"a_wide": a_wide, "a_narrow": a_narrow,
            "b_narrow": [-p for p in a_narrow], "b_wide": [-p for p in a_wide]}


def doublet_order(positions, narrow, spare):
    """Signed slots of pair A and its narrow device's share, or None."""
    magnitudes = [p for p in positions if p > 0 and p not in spare]
    for signs in sign_patterns(magnitudes):
        signed = [s * m for s, m in zip(signs, magnitudes)]
        narrow_set = widest_share(signed, narrow)
        if narrow_set is not None:
            return signed, narrow_set, spare
    return None


def widest_share(values, count):
    """Count of the values that add up to zero, or None.

    The share has the widest least spacing, then the least reach from the
    centre, then comes first in the order of combinations(values, count). A scan
    of every combination picks the same share but takes minutes for the larger
    doublets, so the share is built one value at a time instead.
    """
    if count > len(values) or not zero_share_exists(values, count, 1):
        return None

    # widest spacing, then least reach
    widest = 1
    if count > 1:
        span = (max(values) - min(values)) // (count - 1)
        widest = next(g for g in range(span, 0, -1) if zero_share_exists(values, count, g))
    reach = next(r for r in sorted({abs(v) for v in values})
                 if zero_share_exists([v for v in values if abs(v) <= r], count, widest))

    # take each next value that still leaves a completion, in list order
    chosen = []
    start = 0
    for left in range(count, 0, -1):
        for index in range(start, len(values)):
            value = values[index]
            if abs(value) > reach or any(abs(value - c) < widest for c in chosen):
                continue
            taken = chosen + [value]
            rest = [v for v in values[index + 1:]
                    if abs(v) <= reach and all(abs(v - c) >= widest for c in taken)]
            if zero_share_exists(rest, left - 1, widest, -sum(taken)):
                chosen, start = taken, index + 1
                break
        else:
            raise LayoutError(f"share search lost its completion after {chosen}")
    return tuple(chosen)


def zero_share_exists(values, count, gap, target=0):
    """Whether count of the values, each at least gap from the others, add up to target."""
    ordered = sorted(values)
    size = len(ordered)
    following = [bisect_left(ordered, v + gap) for v in ordered]
    prefix = [0]
    for value in ordered:
        prefix.append(prefix[-1] + value)

    @lru_cache(maxsize=None)
    def search(start, left, total):
        if left == 0:
            return total == 0
        if size - start < left:
            return False
        if not prefix[start + left] - prefix[start] <= total <= prefix[size] - prefix[size - left]:
            return False
        if search(following[start], left - 1, total - ordered[start]):
            return True
        return search(start + 1, left, total)

    return search(0, count, target)


# Ratios no order can serve

def refuse(kind, m, n):
    """Raise for a ratio that no order can build, naming the nearest ratios that can be built."""
    reason = impossible(kind, m, n)
    if reason is None:
        return
    names = ", ".join(f"{a}:{b}" for a, b in nearest(m, n, lambda a, b: impossible(kind, a, b) is None))
    raise LayoutError(f"{kind} {m}:{n} cannot be built: {reason}. Nearest buildable: {names}")


def impossible(kind, m, n):
    """Why no order of the ratio can exist, or None."""
    if kind == "pair" and m == n == 1:
        return "its two one-unit devices would both need the centre slot"
    if kind == "doublet" and 1 in (m, n):
        return "the one-unit devices of pair A and pair B would both need the centre slot"
    return None


def nearest(m, n, builds):
    """The buildable ratios at the least distance |m' - m| + |n' - n|, in order of m'."""
    for distance in range(1, m + n + 1):
        found = []
        for first in range(max(1, m - distance), m + distance + 1):
            step = distance - abs(first - m)
            for second in sorted({n - step, n + step}):
                if second >= 1 and builds(first, second):
                    found.append((first, second))
        if found:
            return found
    raise LayoutError(f"no buildable ratio lies within {m + n} of {m}:{n}")


# Search with dummy slots

def searched_pair(m, n):
    """Fewest dummies, then dummies paired and far out, then the least clumped order."""
    def shares(positions, spare):
        rest = [p for p in positions if p not in spare]
        for first in pair_shares(rest, m, n):
            yield {"a": first, "b": [p for p in rest if p not in first]}
    return searched(m + n, shares, False, f"pair {m}:{n}")


def pair_shares(rest, m, n):
    """Slots of device a that leave both shares adding up to zero, the mirrored share first."""
    magnitudes = [p for p in rest if p > 0]
    if m == n and 0 not in rest and sorted(rest) == sorted(-p for p in rest):
        signs = next(sign_patterns(magnitudes), None)
        if signs is not None:
            yield [s * p for s, p in zip(signs, magnitudes)]
    if sum(rest) == 0:
        first = least_clumped_share(rest, m, n)
        if first is not None:
            yield first


def least_clumped_share(rest, m, n):
    """Slots of a, m of them adding up to zero, that give the least clumped row, or None.

    Each pass allows runs up to a bound and keeps, for every state of the row
    so far, the least sum of squared run lengths. The first bound that gives a
    row wins.
    """
    ordered = sorted(rest)
    size = len(ordered)
    prefix = [0]
    for value in ordered:
        prefix.append(prefix[-1] + value)

    for longest in range(-(-max(m, n) // (min(m, n) + 1)), max(m, n) + 1):
        layers = [{(0, 0, None, 0): (0, None)}]
        for index, slot in enumerate(ordered):
            layer = {}
            for key, (cost, _) in layers[-1].items():
                count, total, last, run = key
                for name in ("a", "b"):
                    taken = count + (name == "a")
                    reached = total + (slot if name == "a" else 0)
                    length = run + 1 if name == last else 1
                    if taken > m or index + 1 - taken > n or length > longest:
                        continue

                    # drop states whose remaining picks cannot bring a back to zero
                    left = m - taken
                    low = prefix[index + 1 + left] - prefix[index + 1]
                    high = prefix[size] - prefix[size - left]
                    if not low <= -reached <= high:
                        continue

                    state = (taken, reached, name, length)
                    if state not in layer or cost + 2 * length - 1 < layer[state][0]:
                        layer[state] = (cost + 2 * length - 1, key)
            layers.append(layer)

        finals = [(cost, key) for key, (cost, _) in layers[-1].items() if key[:2] == (m, 0)]
        if not finals:
            continue
        _, key = min(finals, key=lambda final: final[0])
        first = []
        for index in range(size, 0, -1):
            if key[2] == "a":
                first.append(ordered[index - 1])
            key = layers[index][key][1]
        return sorted(first)
    return None


def searched_doublet(wide, narrow):
    """A two-unit device takes a mirrored pair of slots, a larger one mirrors its partner in the other pair."""
    def shares(positions, spare):
        rest = [p for p in positions if p not in spare]
        if 0 in rest:
            return
        magnitudes = [p for p in rest if p > 0]
        if wide > 2 and narrow > 2:
            found = doublet_order(rest, narrow, ())
            if found is not None:
                yield mirrored_doublet(found[0], found[1])
            return
        yield from paired_doublets(magnitudes, wide, narrow)
    return searched(2 * (wide + narrow), shares, True, f"doublet {wide}:{narrow}")


def paired_doublets(magnitudes, wide, narrow):
    """Doublets in which each two-unit device takes one magnitude on both sides."""
    twos = [name for name, count in (("wide", wide), ("narrow", narrow)) if count == 2]
    larger = "narrow" if twos == ["wide"] else "wide"
    for picked in combinations(magnitudes, 2 * len(twos)):
        devices = {}
        for index, name in enumerate(twos):
            devices[f"a_{name}"] = [-picked[2 * index], picked[2 * index]]
            devices[f"b_{name}"] = [-picked[2 * index + 1], picked[2 * index + 1]]
        left = [p for p in magnitudes if p not in picked]
        if left:
            signs = next(sign_patterns(left), None)
            if signs is None:
                continue
            devices[f"a_{larger}"] = [s * p for s, p in zip(signs, left)]
            devices[f"b_{larger}"] = [-s * p for s, p in zip(signs, left)]
        yield devices


def searched(units, shares, paired_only, label):
    for extra in range(MAX_DUMMIES + 1):
        positions, taps = slots(units + extra)
        for group in dummy_groups(positions, extra, paired_only):
            orders = [assemble(positions, taps, devices, dummies=spare)
                      for spare in group for devices in shares(positions, spare)]
            if orders:
                return min(orders, key=clumping)
    raise LayoutError(f"no centred order of {label} found with up to {MAX_DUMMIES} dummy slots")


def dummy_groups(positions, count, paired_only):
    """Dummy slot sets that add up to zero, best first, in groups of equal merit.

    Sets made of mirrored pairs (and the centre slot) come first, then sets
    with fewer unpaired slots, and within each the slots farthest out.
    """
    merits = {}
    for spare in combinations(positions, count):
        if sum(spare) != 0:
            continue
        unpaired = sum(1 for p in spare if -p not in spare)
        if paired_only and unpaired:
            continue
        merit = (unpaired, tuple(sorted(-abs(p) for p in spare)))
        merits.setdefault(merit, []).append(spare)
    return [merits[merit] for merit in sorted(merits)]


def clumping(order):
    """Longest run of one device and the sum of squared run lengths, dummies and taps skipped."""
    runs = []
    previous = None
    for name in order:
        if name in (DUMMY, TAP):
            continue
        if name == previous:
            runs[-1] += 1
        else:
            runs.append(1)
        previous = name
    return max(runs), sum(r * r for r in runs)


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
