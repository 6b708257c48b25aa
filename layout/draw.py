# ----------------------------------------------------------------------------
# draw.py    klayout.db placer and router for nelo cells
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import cdl, place, plans, route     # noqa: E402
from layout.place import SUPPLIES, LayoutError  # noqa: E402,F401
from tech import template                       # noqa: E402

DBU = 0.001
GRID = 0.005                  # manufacturing grid, um

# ------------------------------------------------------------- grid, nm ---

X_STEP = 120
Y_STEP = 100
TAB = 400                     # gate contact on a poly tab beside its gate
PIN_TRACKS = 3                # Metal1 tracks under every pin
PIN_ORDER = (5, 4, 6, 3, 7, 2, 8)
RIP_UPS = 8                   # rip-ups in one pass, per net to route
HISTORY_RIP_UPS = 20          # the same in the pass with history costs
NOTCH_PASSES = 10


def nm(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def nm_box(rect):
    return db.Box(*rect)


def on_grid(shape):
    """A box grown out onto the manufacturing grid, as a tuple in nm."""
    grid = route.GRID
    return (shape.left // grid * grid, shape.bottom // grid * grid,
            -(-shape.right // grid) * grid, -(-shape.top // grid) * grid)


def gap_fills(pair):
    """Boxes that close the gap of one space-check edge pair, largest first.

    The box around the whole pair also covers the part of a long edge that
    is too close to the end of the other on a diagonal. Where that reaches
    another net, the part where two parallel edges face each other is enough.
    """
    first, second = pair.first, pair.second
    fills = [pair.bbox()]
    if first.dy() == 0 and second.dy() == 0:
        low = max(min(first.x1, first.x2), min(second.x1, second.x2))
        high = min(max(first.x1, first.x2), max(second.x1, second.x2))
        if low < high:
            fills.append(db.Box(low, first.y1, high, second.y1))
    elif first.dx() == 0 and second.dx() == 0:
        low = max(min(first.y1, first.y2), min(second.y1, second.y2))
        high = min(max(first.y1, first.y2), max(second.y1, second.y2))
        if low < high:
            fills.append(db.Box(first.x1, low, second.x1, high))
    return fills


# ------------------------------------------------------------- the cell ---

class CellDrawing:
    def __init__(self, tech, circuit, plan=None):
        self.tech = tech
        self.circuit = circuit
        self.plan = plan or plans.Plan()
        self.width = tech.cell_width(self.plan.sites) if self.plan.sites else None
        self.height = tech.site.height
        self.placement = None
        self.router = None
        self.shapes = {}
        self.labels = []
        self.contacts = []       # (net, box) of every contact drawn
        self.straps = []         # (net, x1, y1, x2, y2) of every diffusion strap
        self.routings = 0        # net routings, rip-ups included

    def add(self, layer, shape):
        self.shapes.setdefault(layer, db.Region()).insert(shape)

    # ------------------------------------------------------ frame layers ---

    def draw_frame(self, logic=True):
        tech, width, height = self.tech, self.width, self.height
        wells = tech.wells
        half = tech.rails.width / 2
        self.add("prBoundary", box(0, 0, width, height))
        for net, y in (("VSS", 0.0), ("VDD", height)):
            rail = box(0, y - half, width, y + half)
            self.add("Metal1", rail)
            self.add("Metal1_pin", rail)
            self.labels.append((net, width / 2, y))
        over = wells.nwell_overhang
        self.add("NWell", box(-over, wells.nwell_bottom, width + over, height + over))
        over = wells.tgo_overhang
        self.add("ThickGateOx", box(-over, -over, width + over, height + over))
        if logic:
            self.add("pSD", box(-wells.psd_overhang_x, wells.psd_bottom,
                                width + wells.psd_overhang_x, height + wells.psd_overhang_y))

    # --------------------------------------------------------- contacts ---

    def contact_column(self, net, x, y_low, y_high):
        rules = self.tech.rules
        size, space = rules.cont_size, rules.cont_space
        low, high = y_low + rules.activ_cont, y_high - rules.activ_cont

        # keep the strap of a signal clear of the rails
        clear = self.tech.rails.width / 2 + rules.m1_space + rules.m1_endcap
        if net != "VSS":
            low = max(low, clear)
        if net != "VDD":
            high = min(high, self.height - clear)
        room = high - low
        count = math.floor((room + space) / (size + space) + 1e-9)
        if count < 1:
            raise LayoutError(f"no room for a contact on {net} at x = {x}")
        stack = count * size + (count - 1) * space

        # centred, then down onto the manufacturing grid
        first = math.floor(round((low + high - stack) / 2 / GRID, 6)) * GRID
        first = max(first, math.ceil(round(low / GRID, 6)) * GRID)
        for k in range(count):
            y = first + k * (size + space)
            self.place_contact(net, x, y + size / 2)
        bottom = first - rules.m1_endcap
        top = first + stack + rules.m1_endcap
        self.add("Metal1", box(x - size / 2, bottom, x + size / 2, top))
        self.straps.append((net, x - size / 2, bottom, x + size / 2, top))
        return bottom, top

    def place_contact(self, net, x, y):
        half = self.tech.rules.cont_size / 2
        shape = box(x - half, y - half, x + half, y + half)
        self.add("Cont", shape)
        self.contacts.append((net, shape))

    def strap_to_rail(self, x, bottom, top, net):
        half = self.tech.rules.cont_size / 2
        if net == "VSS":
            shape = box(x - half, 0, x + half, top)
        else:
            shape = box(x - half, bottom, x + half, self.height)
        self.add("Metal1", shape)
        return shape

    # ---------------------------------------------------------- devices ---

    def net_needs_contact(self, net, device_names):
        if net in self.circuit.ports:
            return True
        for name, role in self.circuit.terminals(net):
            if name not in device_names or role == "gate":
                return True
        return False

    def draw_band(self, band):
        """Activ and diffusion contacts of one band; returns the fixed Metal1."""
        tech = self.tech
        devices, rules = tech.devices, tech.rules
        columns = [c for c in self.placement.columns if c.device(band) is not None]
        reach = rules.cont_size / 2 + rules.activ_cont
        nodes = {}
        for index, column in enumerate(columns):
            device = column.device(band)
            left, right = column.sides(band)
            x = column.x
            if band == "top":
                y1, y2 = devices.pmos_bottom, devices.pmos_bottom + device.width
            else:
                y1, y2 = devices.nmos_top - device.width, devices.nmos_top
            before = columns[index - 1] if index else None
            after = columns[index + 1] if index + 1 < len(columns) else None
            left_shared = before is not None and before.sides(band)[1] == left \
                and self.adjacent(before, column)
            right_shared = after is not None and after.sides(band)[0] == right \
                and self.adjacent(column, after)
            left_x = (before.x + x) / 2 if left_shared else x - devices.end_contact
            right_x = (x + after.x) / 2 if right_shared else x + devices.end_contact
            self.add("Activ", box(left_x - reach, y1, right_x + reach, y2))
            for node_x, net in ((round(left_x, 4), left), (round(right_x, 4), right)):
                low, high = nodes.get(node_x, (net, y1, y2))[1:]
                nodes[node_x] = (net, max(low, y1), min(high, y2))
        names = {column.device(band).name for column in columns}
        pieces = {}
        for net, _, _ in nodes.values():
            pieces[net] = pieces.get(net, 0) + 1
        fixed = []
        for node_x, (net, y1, y2) in sorted(nodes.items()):

            # a net on two diffusion pieces is joined by metal, so both are contacted
            if pieces[net] == 1 and not self.net_needs_contact(net, names):
                continue
            bottom, top = self.contact_column(net, node_x, y1, y2)
            half = rules.cont_size / 2
            rect = (nm(node_x - half), nm(bottom), nm(node_x + half), nm(top))
            if net in SUPPLIES:
                expected = "VDD" if band == "top" else "VSS"
                if net != expected:
                    raise LayoutError(f"{net} diffusion in the {band} band")
                shape = self.strap_to_rail(node_x, bottom, top, net)
                rect = (shape.left, shape.bottom, shape.right, shape.top)
            fixed.append((net, rect))
        return fixed

    def adjacent(self, left, right):
        columns = self.placement.columns
        return columns.index(right) == columns.index(left) + 1

    # ------------------------------------------------------------ gates ---

    def static_poly(self, column):
        """Gate poly of a column before its contacts are placed, in nm."""
        devices, rules = self.tech.devices, self.tech.rules
        half = nm(devices.gate_length / 2)
        x = nm(column.x)
        top, bottom = column.top, column.bottom
        shapes = []
        top_end = nm(devices.pmos_bottom + top.width + rules.poly_endcap) if top else None
        bottom_end = nm(devices.nmos_top - bottom.width - rules.poly_endcap) if bottom else None
        if top and bottom and top.gate == bottom.gate:
            shapes.append((top.gate, (x - half, bottom_end, x + half, top_end)))
            return shapes
        if top:
            shapes.append((top.gate, (x - half, nm(devices.pmos_bottom - rules.poly_endcap),
                                      x + half, top_end)))
        if bottom:
            shapes.append((bottom.gate, (x - half, bottom_end,
                                         x + half, nm(devices.nmos_top + rules.poly_endcap))))
        return shapes

    def candidates(self, index, column):
        """Gate contact groups of one column, one group per gate."""
        tech = self.tech
        devices, rules, rows = tech.devices, tech.rules, tech.gate_contacts
        x = nm(column.x)
        half_gate = nm(devices.gate_length / 2)
        pad = nm(rules.cont_size / 2 + rules.poly_cont)
        half = nm(rules.cont_size / 2)
        m1_y = half + nm(rules.m1_endcap)
        lower, upper = nm(rows.lower_y), nm(rows.upper_y)
        top, bottom = column.top, column.bottom
        poly_low = nm(devices.pmos_bottom - rules.poly_endcap)
        poly_high = nm(devices.nmos_top + rules.poly_endcap)

        def make(device, band, y, dx):
            cx = x + dx
            poly = [(cx - pad, y - pad, cx + pad, y + pad)]
            if dx:
                poly.append((min(cx, x), y - pad, max(cx, x), y + pad))
            if band == "top" and y - pad < poly_low:
                poly.append((x - half_gate, y - pad, x + half_gate, poly_low))
            if band == "bottom" and y + pad > poly_high:
                poly.append((x - half_gate, poly_high, x + half_gate, y + pad))
            return route.Candidate(device.gate, index, band, cx, y,
                                   (cx - half, y - m1_y, cx + half, y + m1_y), poly,
                                   (cx - half, y - half, cx + half, y + half))

        shifts = (0, -TAB, TAB)
        if top and bottom and top.gate == bottom.gate:
            return [[make(top, "shared", y, dx) for y in (upper, lower) for dx in shifts]]
        groups = []
        if top:
            rows_here = (upper,) if bottom else (upper, lower)
            groups.append([make(top, "top", y, dx) for y in rows_here for dx in shifts])
        if bottom:
            rows_here = (lower,) if top else (lower, upper)
            groups.append([make(bottom, "bottom", y, dx) for y in rows_here for dx in shifts])
        return groups

    # ----------------------------------------------------------- bridges ---

    @staticmethod
    def row_gates(column):
        """Gate nets a column can reach in the lower and the upper contact row."""
        top, bottom = column.top, column.bottom
        if top is None or bottom is None:
            gate = (top or bottom).gate
            return {"lower": gate, "upper": gate}
        upper = top.gate if top.gate != bottom.gate else None
        return {"lower": bottom.gate, "upper": upper}

    def bridges(self):
        """Runs of neighbouring columns with one gate net in one contact row.

        Fingers of a folded device sit side by side, and a poly bridge along
        the contact row joins their gates, so the run needs one contact.
        """
        columns = self.placement.columns
        found = []
        for row in ("lower", "upper"):
            run, run_net = [], None
            for index in range(len(columns) + 1):
                net = self.row_gates(columns[index])[row] if index < len(columns) else None
                if net in SUPPLIES:
                    net = None
                if run and net != run_net:
                    if len(run) > 1:
                        found.append((row, run_net, run))
                    run = []
                if net is not None:
                    run_net = net
                    run.append(index)
        return found

    def bridge_poly(self, row, net, members):
        """Bridge along the row and the gate poly that reaches down or up to it."""
        tech = self.tech
        devices, rules = tech.devices, tech.rules
        half_gate = nm(devices.gate_length / 2)
        pad = nm(rules.cont_size / 2 + rules.poly_cont)
        y = nm(tech.gate_contacts.lower_y if row == "lower" else tech.gate_contacts.upper_y)
        poly_low = nm(devices.pmos_bottom - rules.poly_endcap)
        poly_high = nm(devices.nmos_top + rules.poly_endcap)
        xs = [nm(self.placement.columns[index].x) for index in members]
        shapes = [(net, (xs[0], y - pad, xs[-1], y + pad))]
        for index, x in zip(members, xs):
            column = self.placement.columns[index]
            if column.top and column.bottom and column.top.gate == column.bottom.gate:
                continue
            # an NMOS-only column is reached from the upper row as well
            if column.bottom and (row == "lower" or column.top is None):
                shapes.append((net, (x - half_gate, poly_high, x + half_gate, y + pad)))
            else:
                shapes.append((net, (x - half_gate, y - pad, x + half_gate, poly_low)))
        return shapes

    def bridge_group(self, row, net, members, groups, bridge_index):
        """One contact group for a bridged run, with places on the bridge too."""
        tech = self.tech
        rules = tech.rules
        pad = nm(rules.cont_size / 2 + rules.poly_cont)
        half = nm(rules.cont_size / 2)
        m1_y = half + nm(rules.m1_endcap)
        y = nm(tech.gate_contacts.lower_y if row == "lower" else tech.gate_contacts.upper_y)
        merged = []
        for index in members:
            keep = []
            for group in groups[index]:
                if group[0].net == net and any(c.y == y for c in group):
                    merged += group
                else:
                    keep.append(group)
            groups[index] = keep
        xs = [nm(self.placement.columns[index].x) for index in members]
        for left, right in zip(xs, xs[1:]):
            x = (left + right) // 2 // route.GRID * route.GRID
            merged.append(route.Candidate(net, members[0], f"bridge{bridge_index}", x, y,
                                          (x - half, y - m1_y, x + half, y + m1_y),
                                          [(x - pad, y - pad, x + pad, y + pad)],
                                          (x - half, y - half, x + half, y + half)))
        return merged

    # ------------------------------------------------------------ router ---

    def router_rules(self):
        rules = self.tech.rules
        return route.Rules(
            m1_width=nm(rules.m1_width), m1_space=nm(rules.m1_space),
            m1_wide_space=nm(rules.m1_wide_space), m1_wide=nm(rules.m1_wide_width),
            m2_width=nm(rules.m2_width), m2_space=nm(rules.m2_space),
            via_size=nm(rules.via1_size),
            via_pad=nm(rules.via1_size + 2 * rules.via1_endcap),
            via_pad_m1=max(nm(rules.via1_size + 2 * rules.via1_endcap),
                           10 * math.ceil(math.sqrt(rules.m1_area) / DBU / 10)),
            poly_space=nm(rules.poly_space), cont_space=nm(rules.cont_space),
            side_m1=nm(rules.m1_space / 2), side_m2=nm(rules.m2_space / 2),
            pin_width=nm(self.tech.pins.width))

    def grid(self, fixed, groups):
        tech = self.tech
        width, height = nm(self.width), nm(self.height)
        pins = tech.pins
        xs = [nm(pins.m2_offset) + k * nm(pins.m2_pitch)
              for k in range(int(self.width / pins.m2_pitch) + 1)]
        xs = [x for x in xs if 0 < x < width]
        xs += list(range(nm(pins.m2_pitch / 2), width, nm(pins.m2_pitch / 2)))
        half = nm(tech.rules.m1_width / 2)
        ys = [k * nm(tech.site.track_pitch) for k in range(1, tech.site.tracks)]
        for _, rect in fixed:
            xs.append((rect[0] + rect[2]) // 2)
            ys += [rect[1] + half, rect[3] - half]

        # channel tracks packed above a lower-row gate contact
        rules, rows = tech.rules, tech.gate_contacts
        pitch = nm(rules.m1_width + rules.m1_space)
        first = nm(rows.lower_y + rules.cont_size / 2 + rules.m1_endcap + rules.m1_space) + half
        ys += [first, first + pitch]
        for group in groups.values():
            for candidates in group:
                for candidate in candidates:
                    xs.append(candidate.x)
                    ys.append(candidate.y)
        xs = [x for x in xs if 0 < x < width]
        ys = [y for y in ys if 0 < y < height]
        return route.fill(xs, X_STEP), route.fill(ys, Y_STEP)

    def pin_bars(self, net):
        pins = self.tech.pins
        pitch = nm(self.tech.site.track_pitch)
        reach = nm(self.tech.rules.via1_size / 2 + self.tech.rules.m1_endcap)
        bars = []
        order = [t for t in PIN_ORDER
                 if pins.lowest_track <= t and t + PIN_TRACKS - 1 <= pins.highest_track]
        tracks = int(self.width / pins.m2_pitch)
        for k in range(tracks):
            x = nm(pins.m2_offset) + k * nm(pins.m2_pitch)
            for low in order:
                high = low + PIN_TRACKS - 1
                bars.append(route.PinBar(net, x, low * pitch - reach, high * pitch + reach,
                                         low, high, reach))
        return bars

    def nets_to_route(self, fixed, groups):
        nets = {}
        for net, rect in fixed:
            if net not in SUPPLIES:
                nets.setdefault(net, {"straps": [], "gates": []})["straps"].append(
                    route.Strap(net, rect))
        for column_groups in groups.values():
            for candidates in column_groups:
                net = candidates[0].net
                if net in SUPPLIES:
                    raise LayoutError(f"gate on {net} in {self.circuit.name} is not drawn yet")
                nets.setdefault(net, {"straps": [], "gates": []})["gates"].append(candidates)
        for port in self.circuit.ports:
            if port not in SUPPLIES and port not in nets:
                raise LayoutError(f"port {port} of {self.circuit.name} reaches no device")
        spans = {}
        for net, parts in nets.items():
            xs = [(s.rect[0] + s.rect[2]) // 2 for s in parts["straps"]]
            xs += [group[0].x for group in parts["gates"]]
            spans[net] = max(xs) - min(xs)
        order = sorted(nets, key=lambda net: (-spans[net], net))
        return nets, order

    def route(self, fixed, groups, static):
        """Route with Metal1 alone, then with Metal2, then with history costs.

        Each pass is run only when the one before fails, so a cell that
        routes early never sees the later ones.
        """
        failures = []
        for metal2, history in ((False, False), (True, False), (True, True)):
            router = self.route_pass(fixed, groups, static, metal2, failures, history)
            if router is not None:
                return router
        raise LayoutError(f"{self.circuit.name} cannot be routed: {failures[-1]}")

    def route_pass(self, fixed, groups, static, metal2, failures, history=False):
        """Route net by net; a net that finds no room rips up the nets in its way."""
        nets, order = self.nets_to_route(fixed, groups)
        rules = self.router_rules()
        xs, ys = self.grid(fixed, groups)
        width, height = nm(self.width), nm(self.height)
        half = nm(self.tech.rails.width / 2)
        router = route.Router(rules, width, height, xs, ys, metal2, history)
        router.add(route.M1, "VSS", (0, -half, width, half), routed=False)
        router.add(route.M1, "VDD", (0, height - half, width, height + half), routed=False)

        # Metal2 keeps clear of the rails, where the block's power vias land
        router.add(route.M2, "VSS", (0, -half, width, half), routed=False)
        router.add(route.M2, "VDD", (0, height - half, width, height + half), routed=False)
        for net, rect in fixed:
            router.add(route.M1, net, rect, routed=False)
        for net, rect in static:
            router.add_poly(net, rect)
        for net, shape in self.contacts:
            router.add_cut(net, (shape.left, shape.bottom, shape.right, shape.top))

        queue = list(order)
        budget = (HISTORY_RIP_UPS if history else RIP_UPS) * len(order)
        while queue:
            net = queue.pop(0)
            parts = nets[net]
            bars = self.pin_bars(net) if net in self.circuit.ports else []
            self.routings += 1
            try:
                router.route_net(net, parts["straps"], parts["gates"], bars)
                continue
            except LayoutError as error:
                failures.append(str(error))
                router.remove(net)
            try:
                victims = router.route_net(net, parts["straps"], parts["gates"], bars, soft=True)
            except LayoutError as error:
                failures.append(str(error))
                return None
            budget -= len(victims)
            if not victims or budget < 0:
                return None
            for victim in sorted(victims):
                router.remove(victim)
                if victim in queue:
                    queue.remove(victim)
                queue.append(victim)
            queue.insert(0, net)
        return router

    # ------------------------------------------------------------ build ---

    def gates(self):
        """Static gate poly and the contact groups of every gate terminal."""
        static, groups = [], {}
        for index, column in enumerate(self.placement.columns):
            static += self.static_poly(column)
            groups[index] = self.candidates(index, column)
        found = self.bridges()
        for number, (row, net, members) in enumerate(found):
            static += self.bridge_poly(row, net, members)
        for numbers in self.poly_pieces(found):
            merged = []
            for number in numbers:
                row, net, members = found[number]
                merged += self.bridge_group(row, net, members, groups, number)
            groups[("bridge", numbers[0])] = [merged]
        return static, groups

    @staticmethod
    def poly_pieces(found):
        """Bridges joined into one piece of poly, as lists of bridge numbers.

        Bridges of one net in the two rows that share a column are joined by
        that column's gate, so the piece needs one contact. A second group
        would ask for a contact that only takes room from other nets.
        """
        pieces = []
        for number, (_, net, members) in enumerate(found):
            joined = [piece for piece in pieces
                      if piece[0] == net and piece[1] & set(members)]
            columns = set(members).union(*(piece[1] for piece in joined))
            numbers = sorted(sum((piece[2] for piece in joined), [number]))
            pieces = [piece for piece in pieces if piece not in joined] + [(net, columns, numbers)]
        return sorted(piece[2] for piece in pieces)

    def draw(self):
        if self.plan.frame_only:
            if self.circuit.devices:
                raise LayoutError(f"{self.circuit.name} is a filler but holds devices")
            signals = sorted(set(self.circuit.ports) - {"VDD", "VSS"})
            if signals:
                raise LayoutError(f"{self.circuit.name} is a filler but has signal ports {signals}")
            if self.width is None:
                raise LayoutError(f"the filler plan of {self.circuit.name} gives no width")
            self.draw_frame()
            return self

        if self.plan.tie_column is not None:
            self.draw_frame(logic=False)
            self.draw_tap()
            self.check_contacts()
            return self

        self.placement = place.place(self.tech, self.circuit, self.plan.order)
        if self.width is None:
            self.width = self.placement.width
        elif self.width < self.placement.width - 1e-9:
            raise LayoutError(f"{self.circuit.name} needs {self.placement.sites} sites")
        self.draw_frame()
        fixed = self.draw_band("top") + self.draw_band("bottom")
        static, groups = self.gates()
        self.router = self.route(fixed, groups, static)
        self.fill_notches()
        self.fill_areas()
        self.fill_notches()
        self.draw_routed(static)
        self.check_contacts()
        self.check_gates()
        self.check_rules()
        return self

    def fill_notches(self):
        """Fill gaps narrower than the space rule between shapes of one net.

        A fill can leave a narrower gap beside it, so each net is filled
        again until no gap is left, at most NOTCH_PASSES times.
        """
        router = self.router
        spaces = {route.M1: router.rules.m1_space, route.M2: router.rules.m2_space}
        for layer in (route.M1, route.M2):
            nets = sorted({shape[0] for shape in router.shapes[layer]})
            for net in nets:
                for _ in range(NOTCH_PASSES):
                    region = db.Region()
                    for other, rect, _, _ in router.shapes[layer]:
                        if other == net:
                            region.insert(nm_box(rect))
                    gaps = list(region.merged().space_check(spaces[layer]).each())
                    if not gaps:
                        break
                    for gap in gaps:
                        rects = [on_grid(fill) for fill in gap_fills(gap)]
                        rects = [r for r in rects if r[0] < r[2] and r[1] < r[3]]
                        if not rects:
                            continue
                        clear = [r for r in rects if not router.conflicts(layer, net, r)]
                        if not clear:
                            raise LayoutError(f"{route.LAYER_NAMES[layer]} gap of {net} "
                                              f"in {self.circuit.name} cannot be filled")
                        router.add(layer, net, clear[0])

    def fill_areas(self):
        """Grow every Metal1 and Metal2 piece below the minimum area."""
        router = self.router
        rules = self.tech.rules
        limits = {route.M1: rules.m1_area, route.M2: rules.m2_area}
        widths = {route.M1: nm(rules.m1_width), route.M2: nm(rules.m2_width)}
        grid = route.GRID
        for layer in (route.M1, route.M2):
            nets = sorted({shape[0] for shape in router.shapes[layer]})
            for net in nets:
                region = db.Region()
                for other, rect, _, _ in router.shapes[layer]:
                    if other == net:
                        region.insert(nm_box(rect))
                for polygon in region.merged().each():
                    area = polygon.area() * DBU * DBU
                    if area >= limits[layer] - 1e-9:
                        continue
                    box = polygon.bbox()
                    grown = None
                    for side in ("top", "bottom", "right", "left"):
                        across = box.width() if side in ("top", "bottom") else box.height()
                        need = (limits[layer] - area) / DBU / DBU / across
                        reach = max(int(-(-need // grid) * grid), widths[layer])
                        rect = {"top": (box.left, box.top, box.right, box.top + reach),
                                "bottom": (box.left, box.bottom - reach, box.right, box.bottom),
                                "right": (box.right, box.bottom, box.right + reach, box.top),
                                "left": (box.left - reach, box.bottom, box.left, box.top)}[side]
                        if router.clear(layer, net, rect):
                            grown = rect
                            break
                    if grown is None:
                        raise LayoutError(f"{route.LAYER_NAMES[layer]} piece of {net} in "
                                          f"{self.circuit.name} is below the minimum area")
                    router.add(layer, net, grown)

    def draw_routed(self, static):
        router = self.router
        for _, rect in static:
            self.add("GatPoly", nm_box(rect))
        for candidate in router.contacts:
            for rect in candidate.poly:
                self.add("GatPoly", nm_box(rect))
            shape = nm_box(candidate.contact)
            self.add("Cont", shape)
            self.contacts.append((candidate.net, shape))
        for layer, name in ((route.M1, "Metal1"), (route.M2, "Metal2")):
            for net, rect, _, routed in router.shapes[layer]:
                if not routed and (layer == route.M2 or net in SUPPLIES):
                    continue
                self.add(name, nm_box(rect))
        for _, rect in router.vias:
            self.add("Via1", nm_box(rect))
        for bar, rect in router.pins:
            self.add("Metal1_pin", nm_box(rect))
            self.labels.append((bar.net, bar.x * DBU, (bar.y1 + bar.y2) / 2 * DBU))

    # -------------------------------------------------------------- tap ---

    def draw_tap(self):
        tech = self.tech
        devices, rules = tech.devices, tech.rules
        x = tech.devices.first_gate_x + self.plan.tie_column * devices.gate_pitch
        reach = rules.cont_size / 2 + rules.activ_cont
        ties = (("VDD", devices.pmos_bottom, devices.pmos_bottom + devices.pmos_width),
                ("VSS", devices.nmos_top - devices.nmos_width, devices.nmos_top))
        for net, y1, y2 in ties:
            self.add("Activ", box(x - reach, y1, x + reach, y2))
            bottom, top = self.contact_column(net, x, y1, y2)
            self.strap_to_rail(x, bottom, top, net)
        margin = 0.10
        low, high = ties[1][1:]
        self.add("pSD", box(x - reach - margin, low - margin, x + reach + margin, high + margin))

    # ----------------------------------------------------------- checks ---

    def check_contacts(self):
        """Fail where Metal1 joins contacts of two nets."""
        metal = self.shapes["Metal1"].merged()
        for polygon in metal.each():
            piece = db.Region(polygon)
            nets = {net for net, shape in self.contacts if not (piece & db.Region(shape)).is_empty()}
            if len(nets) > 1:
                raise LayoutError(f"Metal1 joins {sorted(nets)} in {self.circuit.name}")

    def check_gates(self):
        """Fail where a piece of gate poly over Activ has no contact."""
        activ = self.shapes.get("Activ", db.Region())
        contacts = self.shapes.get("Cont", db.Region())
        for polygon in self.shapes.get("GatPoly", db.Region()).merged().each():
            piece = db.Region(polygon)
            if (piece & activ).is_empty() or not (piece & contacts).is_empty():
                continue
            x = polygon.bbox().center().x * DBU
            raise LayoutError(f"gate poly at x = {x:.3f} in {self.circuit.name} has no contact")

    def check_rules(self):
        """Width, space and area of the routed layers."""
        rules = self.tech.rules
        checks = (("Metal1", rules.m1_width, rules.m1_space, rules.m1_area),
                  ("Metal2", rules.m2_width, rules.m2_space, rules.m2_area),
                  ("GatPoly", rules.poly_width, rules.poly_space, None))
        for layer, width, space, area in checks:
            region = self.shapes.get(layer, db.Region()).merged()
            found = []
            if not region.width_check(nm(width)).is_empty():
                found.append("width")
            if not region.space_check(nm(space)).is_empty():
                found.append("space")
            if area is not None:
                for polygon in region.each():
                    if polygon.area() * DBU * DBU < area - 1e-9:
                        found.append("area")
                        break
            if found:
                raise LayoutError(f"{layer} of {self.circuit.name} breaks {', '.join(found)}")

    def write(self, path):
        layout = db.Layout()
        layout.dbu = DBU
        cell = layout.create_cell(self.circuit.name)
        for name, region in sorted(self.shapes.items()):
            index = layout.layer(*self.tech.layer(name))
            cell.shapes(index).insert(region.merged())
        text_layer = layout.layer(*self.tech.layer("Metal1_text"))
        for net, x, y in self.labels:
            cell.shapes(text_layer).insert(db.Text(net, db.Trans(nm(x), nm(y))))
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)

        # no time stamps, so two runs write equal files
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(path), options)


# ----------------------------------------------------------------- main ---

def build(cell, out_dir, tech=None, source=None):
    tech = tech or template.load()
    circuit = cdl.read(source or ROOT / "cells" / f"{cell}.cdl", cell)
    drawing = CellDrawing(tech, circuit, plans.plan_of(cell)).draw()
    drawing.write(pathlib.Path(out_dir) / f"{cell}.gds")
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw nelo cells with klayout.db.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--cdl", help="folder of the CDL files, cells/ by default")
    args = parser.parse_args(argv)
    tech = template.load()
    for cell in args.cells:
        source = pathlib.Path(args.cdl) / f"{cell}.cdl" if args.cdl else None
        drawing = build(cell, args.out, tech, source)
        sites = round(drawing.width / tech.site.width)
        metal2 = "Metal2" in drawing.shapes
        print(f"draw: {cell}, {sites} sites, {drawing.routings} net routings, "
              f"Metal2 {'used' if metal2 else 'unused'}")


if __name__ == "__main__":
    main()
