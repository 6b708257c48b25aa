# ----------------------------------------------------------------------------
# route.py    grid router for Metal1 and Metal2 inside a cell
# ----------------------------------------------------------------------------

import bisect
import dataclasses
import heapq

import numpy

from layout.place import LayoutError

M1, M2 = 0, 1
GRID = 5                      # manufacturing grid, nm
LAYER_NAMES = ("Metal1", "Metal2")
HORIZONTAL, VERTICAL, NONE = 0, 1, 2

# ------------------------------------------------------------- costs, nm ---

VIA_COST = 4000
BEND_COST = 200
SOFT_COST = 20000             # crossing a routed net while looking for what to rip up
CONTACT_COST = 1000           # a second contact on a gate's poly
M2_FACTOR = 3
HISTORY_COST = 1000           # added to a node each time two nets fight over it


@dataclasses.dataclass
class Rules:
    """Widths and spaces in nm."""
    m1_width: int
    m1_space: int
    m1_wide_space: int
    m1_wide: int
    m2_width: int
    m2_space: int
    via_size: int
    via_pad: int                # Metal2 pad edge at a Via1
    via_pad_m1: int             # Metal1 pad edge, large enough for M1.d alone
    poly_space: int
    cont_space: int
    side_m1: int                # Metal1 keep-out at the left and right edges
    side_m2: int
    pin_width: int


@dataclasses.dataclass
class Candidate:
    """One place for a gate contact: its node, Metal1 pad and poly."""
    net: str
    column: int
    band: str
    x: int
    y: int
    pad: tuple                  # Metal1 rectangle
    poly: list                  # poly rectangles beside the gate's own
    contact: tuple


@dataclasses.dataclass
class Strap:
    net: str
    rect: tuple                 # Metal1 rectangle, already drawn


@dataclasses.dataclass
class PinBar:
    net: str
    x: int
    y1: int
    y2: int
    low_track: int
    high_track: int
    reach: int                  # bar end past its outer track centres


def apart(a, b, space):
    """True where rectangles a and b keep at least space in x or in y."""
    return (a[2] + space <= b[0] or b[2] + space <= a[0] or
            a[3] + space <= b[1] or b[3] + space <= a[1])


def fill(values, step):
    """Sorted values with points added so no gap is wider than step."""
    values = sorted(set(values))
    off = [value for value in values if value % GRID]
    if off:
        raise LayoutError(f"grid value {off[0]} nm is off the {GRID} nm grid")
    out = [values[0]]
    for value in values[1:]:
        start = out[-1]
        gap = value - start
        parts = -(-gap // step)
        for k in range(1, parts):
            point = start + k * gap // parts
            out.append(GRID * round(point / GRID))
        out.append(value)
    return out


class Router:
    def __init__(self, rules, width, height, xs, ys, metal2=False, history=False):
        self.rules = rules
        self.metal2 = metal2
        self.width = width
        self.height = height
        self.xs = sorted(set(xs))
        self.ys = sorted(set(ys))
        self.shapes = {M1: [], M2: []}       # (net, rect, space, routed)
        self.reserved = {M1: [], M2: []}     # kept clear for a pin, never drawn
        self.poly = []                       # (net, rect, routed)
        self.cuts = []                       # (net, rect, routed) of every Cont
        self.vias = []                       # (net, rect)
        self.contacts = []                   # committed gate candidates
        self.pins = []
        self.history = None                  # cost of each node, by layer
        if history:
            self.history = {layer: numpy.zeros((len(self.xs), len(self.ys)), dtype=numpy.int64)
                            for layer in (M1, M2)}

    # ------------------------------------------------------------ shapes ---

    def space_of(self, layer, rect):
        rules = self.rules
        if layer == M1:
            narrow = min(rect[2] - rect[0], rect[3] - rect[1])
            return rules.m1_wide_space if narrow > rules.m1_wide else rules.m1_space
        return rules.m2_space

    def add(self, layer, net, rect, routed=True):
        self.shapes[layer].append((net, rect, self.space_of(layer, rect), routed))

    def add_poly(self, net, rect, routed=False):
        self.poly.append((net, rect, routed))

    def add_cut(self, net, rect, routed=False):
        self.cuts.append((net, rect, routed))

    def cut_clear(self, rect, routed=True):
        """True where a contact keeps Cnt.b from every other contact, of any net."""
        return all(apart(rect, shape, self.rules.cont_space)
                   for _, shape, is_routed in self.cuts if routed or not is_routed)

    def remove(self, net):
        """Rip up every routed shape, contact and pin of a net."""
        for layer in (M1, M2):
            self.shapes[layer] = [s for s in self.shapes[layer] if not (s[3] and s[0] == net)]
            self.reserved[layer] = [s for s in self.reserved[layer] if s[0] != net]
        self.poly = [p for p in self.poly if not (p[2] and p[0] == net)]
        self.cuts = [c for c in self.cuts if not (c[2] and c[0] == net)]
        self.vias = [v for v in self.vias if v[0] != net]
        self.contacts = [c for c in self.contacts if c.net != net]
        self.pins = [p for p in self.pins if p[0].net != net]

    def conflicts(self, layer, net, rect, routed=True):
        """Nets whose shapes come closer to rect than their space."""
        own = self.space_of(layer, rect)
        found = set()
        for other, shape, space, is_routed in self.shapes[layer] + self.reserved[layer]:
            if other == net or (is_routed and not routed):
                continue
            if not apart(rect, shape, max(own, space)):
                found.add(other)
        return found

    def clear(self, layer, net, rect, routed=True):
        """True where rect keeps its space from every other net."""
        if self.conflicts(layer, net, rect, routed):
            return False
        side = self.rules.side_m1 if layer == M1 else self.rules.side_m2
        return rect[0] >= side and rect[2] <= self.width - side

    def poly_conflicts(self, net, rects, routed=True):
        found = set()
        for rect in rects:
            for other, shape, is_routed in self.poly:
                if other == net or (is_routed and not routed):
                    continue
                if not apart(rect, shape, self.rules.poly_space):
                    found.add(other)
        return found

    # -------------------------------------------------------- node masks ---

    def mask(self, layer, net, half_x, half_y, routed=True):
        """Nodes where a box of the given half sizes would break spacing."""
        xs, ys = self.xs, self.ys
        blocked = numpy.zeros((len(xs), len(ys)), dtype=bool)
        for other, rect, space, is_routed in self.shapes[layer] + self.reserved[layer]:
            if other == net or (is_routed and not routed):
                continue
            x1 = bisect.bisect_right(xs, rect[0] - space - half_x)
            x2 = bisect.bisect_left(xs, rect[2] + space + half_x)
            y1 = bisect.bisect_right(ys, rect[1] - space - half_y)
            y2 = bisect.bisect_left(ys, rect[3] + space + half_y)
            blocked[x1:x2, y1:y2] = True
        side = self.rules.side_m1 if layer == M1 else self.rules.side_m2
        blocked[:bisect.bisect_left(xs, side + half_x)] = True
        blocked[bisect.bisect_right(xs, self.width - side - half_x):] = True
        blocked[:, :bisect.bisect_left(ys, half_y)] = True
        blocked[:, bisect.bisect_right(ys, self.height - half_y):] = True
        return blocked

    def index(self, x, y):
        i = bisect.bisect_left(self.xs, x)
        j = bisect.bisect_left(self.ys, y)
        if i == len(self.xs) or self.xs[i] != x or j == len(self.ys) or self.ys[j] != y:
            raise LayoutError(f"node ({x / 1000:.3f}, {y / 1000:.3f}) is off the routing grid")
        return i, j

    def strap_nodes(self, strap):
        half = self.rules.m1_width // 2
        x1, y1, x2, y2 = strap.rect
        nodes = []
        for i, x in enumerate(self.xs):
            if x - half < x1 or x + half > x2:
                continue
            for j, y in enumerate(self.ys):
                if y1 <= y - half and y + half <= y2:
                    nodes.append((M1, i, j))
        return nodes

    # ------------------------------------------------------------- search ---

    def search(self, net, sources, targets, free):
        """Cheapest path from any source node to any target node."""
        xs, ys = self.xs, self.ys
        nx, ny = len(xs), len(ys)
        target_set = set(targets)
        tx1 = min(xs[i] for _, i, _ in targets)
        tx2 = max(xs[i] for _, i, _ in targets)
        ty1 = min(ys[j] for _, _, j in targets)
        ty2 = max(ys[j] for _, _, j in targets)

        guess_x = [max(tx1 - x, 0, x - tx2) for x in xs]
        guess_y = [max(ty1 - y, 0, y - ty2) for y in ys]

        def guess(i, j):
            return guess_x[i] + guess_y[j]

        # plain lists, because indexing a numpy array element by element is slow
        wire, via_ok, penalty = free
        wire = {layer: wire[layer].tolist() for layer in (M1, M2)}
        via_ok = via_ok.tolist()
        if penalty is not None:
            penalty = {layer: penalty[layer].tolist() for layer in (M1, M2)}
        history = None
        if self.history is not None:
            history = {layer: self.history[layer].tolist() for layer in (M1, M2)}
        heap, best, back = [], {}, {}
        count = 0
        if not isinstance(sources, dict):
            sources = {node: 0 for node in sources}
        for node in sorted(sources):
            state = node + (NONE,)
            best[state] = sources[node]
            back[state] = None
            heapq.heappush(heap, (sources[node] + guess(node[1], node[2]), sources[node],
                                  count, state))
            count += 1
        push, pop, far = heapq.heappush, heapq.heappop, 1 << 60
        while heap:
            _, cost, _, state = pop(heap)
            if cost > best.get(state, far):
                continue
            layer, i, j, direction = state
            if (layer, i, j) in target_set:
                path = []
                while state is not None:
                    path.append(state[:3])
                    state = back[state]
                return path[::-1]
            blocked = wire[layer]
            crossed = penalty[layer] if penalty is not None else None
            extra = history[layer] if history is not None else None
            factor = M2_FACTOR if layer == M2 else 1
            for di, dj, way in ((1, 0, HORIZONTAL), (-1, 0, HORIZONTAL),
                                (0, 1, VERTICAL), (0, -1, VERTICAL)):
                i2, j2 = i + di, j + dj
                if not (0 <= i2 < nx and 0 <= j2 < ny):
                    continue
                if blocked[i2][j2] and (layer, i2, j2) not in target_set:
                    continue
                step = (abs(xs[i2] - xs[i]) + abs(ys[j2] - ys[j])) * factor
                if crossed is not None and crossed[i2][j2]:
                    step += SOFT_COST
                if extra is not None:
                    step += extra[i2][j2]
                if direction != NONE and direction != way:
                    step += BEND_COST
                nxt = (layer, i2, j2, way)
                total = cost + step
                if total < best.get(nxt, far):
                    best[nxt] = total
                    back[nxt] = state
                    push(heap, (total + guess_x[i2] + guess_y[j2], total, count, nxt))
                    count += 1
            if via_ok[i][j]:
                step = VIA_COST
                if history is not None:
                    step += history[1 - layer][i][j]
                nxt = (1 - layer, i, j, NONE)
                total = cost + step
                if total < best.get(nxt, far):
                    best[nxt] = total
                    back[nxt] = state
                    push(heap, (total + guess_x[i] + guess_y[j], total, count, nxt))
                    count += 1
        return None

    # ---------------------------------------------------------- one net ---

    def free_masks(self, net, own, soft=False):
        """Blocked wire nodes, legal via nodes and, if soft, routed-net nodes."""
        rules = self.rules
        sizes = {M1: rules.m1_width // 2, M2: rules.m2_width // 2}
        pads = {M1: rules.via_pad_m1 // 2, M2: rules.via_pad // 2}
        wire, via, penalty = {}, None, None
        for layer in (M1, M2):
            wire[layer] = self.mask(layer, net, sizes[layer], sizes[layer], routed=not soft)
            pad = self.mask(layer, net, pads[layer], pads[layer], routed=not soft)
            via = pad if via is None else via | pad
        via = ~via
        if soft:
            penalty = {layer: self.mask(layer, net, sizes[layer], sizes[layer]) & ~wire[layer]
                       for layer in (M1, M2)}
        for node in own:
            wire[node[0]][node[1], node[2]] = False
        if not self.metal2:
            wire[M2][:] = True
            via[:] = False
        return (wire, via, penalty)

    def draw_path(self, net, path):
        rules = self.rules
        xs, ys = self.xs, self.ys
        runs, start = [], 0
        for k in range(1, len(path)):
            a, b = path[k - 1], path[k]
            if a[0] != b[0]:
                runs.append((path[start], a))
                runs.append((a, b))
                start = k
            elif k + 1 < len(path) and path[k + 1][0] == b[0]:
                c = path[k + 1]
                straight = (a[1] == b[1] == c[1]) or (a[2] == b[2] == c[2])
                if not straight:
                    runs.append((path[start], b))
                    start = k
        runs.append((path[start], path[-1]))
        for a, b in runs:
            if a[0] != b[0]:
                x, y = xs[a[1]], ys[a[2]]
                for layer, size in ((M1, rules.via_pad_m1), (M2, rules.via_pad)):
                    half = size // 2
                    self.add(layer, net, (x - half, y - half, x + half, y + half))
                size = rules.via_size // 2
                self.vias.append((net, (x - size, y - size, x + size, y + size)))
                continue
            if a == b:
                continue
            half = (rules.m1_width if a[0] == M1 else rules.m2_width) // 2
            rect = (min(xs[a[1]], xs[b[1]]) - half, min(ys[a[2]], ys[b[2]]) - half,
                    max(xs[a[1]], xs[b[1]]) + half, max(ys[a[2]], ys[b[2]]) + half)
            self.add(a[0], net, rect)

    def commit(self, candidate):
        self.add(M1, candidate.net, candidate.pad)
        self.add_cut(candidate.net, candidate.contact, routed=True)
        for rect in candidate.poly:
            self.add_poly(candidate.net, rect, routed=True)
        self.contacts.append(candidate)

    def fits(self, candidate, routed=True):
        """True where a gate contact's pad, cut and poly keep their spaces."""
        return (self.clear(M1, candidate.net, candidate.pad, routed)
                and self.cut_clear(candidate.contact, routed)
                and not self.poly_conflicts(candidate.net, candidate.poly, routed))

    def poly_joined(self, candidate):
        """True where the candidate's poly touches a contact of its net already placed.

        The path of one search can start on a new contact of a gate's poly
        and end on another gate's place beside it; where their pads overlap,
        one contact serves both.
        """
        for placed in self.contacts:
            if placed.net != candidate.net:
                continue
            for mine in candidate.poly:
                for theirs in placed.poly:
                    if not apart(mine, theirs, 1):
                        return True
        return False

    def victims(self, net):
        """Other routed nets that the routed shapes of net come too close to."""
        found = set()
        for layer in (M1, M2):
            for other, rect, _, routed in self.shapes[layer]:
                if other == net and routed:
                    found |= self.conflicts(layer, net, rect)
        for candidate in self.contacts:
            if candidate.net == net:
                found |= self.poly_conflicts(net, candidate.poly)
        return {victim for victim in found if self.is_routed(victim)}

    def mark_history(self, net):
        """Raise the cost of the nodes where net comes too close to a routed net."""
        xs, ys = self.xs, self.ys
        for layer in (M1, M2):
            others = [s for s in self.shapes[layer] if s[3] and s[0] != net]
            for own, rect, _, routed in self.shapes[layer]:
                if own != net or not routed:
                    continue
                for _, shape, space, _ in others:
                    keep = max(space, self.space_of(layer, rect))
                    if apart(rect, shape, keep):
                        continue
                    x1 = bisect.bisect_left(xs, max(rect[0], shape[0] - keep))
                    x2 = bisect.bisect_right(xs, min(rect[2], shape[2] + keep))
                    y1 = bisect.bisect_left(ys, max(rect[1], shape[1] - keep))
                    y2 = bisect.bisect_right(ys, min(rect[3], shape[3] + keep))
                    self.history[layer][x1:x2, y1:y2] += HISTORY_COST

    def is_routed(self, net):
        return any(s[3] and s[0] == net for layer in (M1, M2) for s in self.shapes[layer])

    def route_net(self, net, straps, gates, bars, soft=False):
        """Join the straps, one candidate of every gate group and one pin bar.

        With soft, routed nets may be crossed at a cost, the route is ripped
        up again and the nets it crossed are returned.
        """
        routed = not soft
        own = set()
        for strap in straps:
            nodes = self.strap_nodes(strap)
            if not nodes:
                centre = (strap.rect[0] + strap.rect[2]) / 2000
                raise LayoutError(f"strap of {net} at x = {centre:.3f} has no routing node")
            own.update(nodes)

        terminals = [("strap", self.strap_nodes(strap), None) for strap in straps]
        for group in gates:
            nodes = {}
            for candidate in group:
                if self.fits(candidate, routed):
                    nodes.setdefault((M1,) + self.index(candidate.x, candidate.y), candidate)
            if not nodes:
                raise LayoutError(f"no room for a gate contact of {net} "
                                  f"in column {group[0].column}")
            terminals.append(("gate", list(nodes), nodes))
        if len(terminals) + bool(bars) < 2:
            raise LayoutError(f"net {net} has one terminal")

        # Every place of a gate group lies on one piece of poly, so once the
        # group has a contact, its other places join the tree for the cost of
        # one more contact, and a net can cross a Metal1 wall on poly.
        tree, start, on_poly = set(), terminals.pop(0), {}
        if start[0] == "strap":
            tree.update(start[1])
            start = None
        while terminals or bars:
            if terminals:
                targets = {}
                for terminal in terminals:
                    for node in terminal[1]:
                        if terminal[0] == "gate" and not self.fits(terminal[2][node], routed):
                            continue
                        targets[node] = terminal
                if not targets:
                    raise LayoutError(f"no room left for a gate contact of {net}")
            else:
                targets = self.pin_targets(net, bars, routed)
            if tree:
                sources = {node: 0 for node in tree}
                for node, candidate in on_poly.items():
                    if node not in tree and self.fits(candidate, routed):
                        sources.setdefault(node, CONTACT_COST)
            else:
                sources = {node: 0 for node in start[1]}
            free = self.free_masks(net, own | set(sources) | set(targets), soft)
            path = self.search(net, sources, list(targets), free)
            if path is None:
                what = "the pin of " if not terminals else ""
                raise LayoutError(f"{what}net {net} cannot be routed")
            first = path[0]
            if not tree:
                self.commit(start[2][first])
                on_poly.update(start[2])
            elif first not in tree:
                self.commit(on_poly[first])
            end = path[-1]
            self.draw_path(net, path)
            tree.update(path)
            if not terminals:
                bar, rect = targets[end]
                self.add(M1, net, rect)
                self.pins.append((bar, rect))

                # a Metal2 track along the pin stays free for the block's Via1
                half = self.rules.m2_width // 2
                column = (bar.x - half, bar.y1, bar.x + half, bar.y2)
                self.reserved[M2].append((net, column, self.space_of(M2, column), True))
                break
            terminal = targets[end]
            terminals.remove(terminal)
            if terminal[0] == "gate":
                candidate = terminal[2][end]
                if self.fits(candidate, routed):
                    self.commit(candidate)
                elif not self.poly_joined(candidate):
                    raise LayoutError(f"gate contact of {net} at x = {candidate.x / 1000:.3f} "
                                      f"is too close to its own new contact")
                on_poly.update(terminal[2])
            else:
                tree.update(terminal[1])

        if soft:
            found = self.victims(net)
            if self.history is not None:
                self.mark_history(net)
            self.remove(net)
            return found
        return set()

    def pin_targets(self, net, bars, routed=True):
        rules = self.rules
        half = rules.pin_width // 2
        targets = {}
        for bar in bars:
            rect = (bar.x - half, bar.y1, bar.x + half, bar.y2)
            if not self.clear(M1, net, rect, routed):
                continue

            # room for a Via1 and a vertical Metal2 wire on one track at least
            half_x, half_y = rules.m2_width // 2, rules.via_pad // 2
            tracks = range(bar.low_track, bar.high_track + 1)
            pitch = (bar.y2 - bar.y1 - 2 * bar.reach) // (bar.high_track - bar.low_track)
            centres = [bar.y1 + bar.reach + k * pitch for k in range(len(tracks))]
            if not any(self.clear(M2, net, (bar.x - half_x, y - half_y, bar.x + half_x, y + half_y),
                                  routed) for y in centres):
                continue
            i = bisect.bisect_left(self.xs, bar.x)
            for j, y in enumerate(self.ys):
                if bar.y1 + rules.m1_width // 2 <= y <= bar.y2 - rules.m1_width // 2:
                    targets.setdefault((M1, i, j), (bar, rect))
        if not targets:
            raise LayoutError(f"no room for the pin of {net}")
        return targets
