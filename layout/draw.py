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

from layout import cdl, plans          # noqa: E402
from tech import template               # noqa: E402

DBU = 0.001
SUPPLIES = ("VDD", "VSS")


class LayoutError(RuntimeError):
    pass


def nm(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


# ------------------------------------------------------------- the cell ---

class CellDrawing:
    def __init__(self, tech, circuit, plan):
        self.tech = tech
        self.circuit = circuit
        self.plan = plan
        self.width = tech.cell_width(plan.sites)
        self.height = tech.site.height
        self.shapes = {}
        self.labels = []
        self.contacts = []       # (net, box) of every contact drawn
        self.straps = []         # (net, x1, y1, x2, y2) of every diffusion strap

    def add(self, layer, shape):
        self.shapes.setdefault(layer, db.Region()).insert(shape)

    def gate_x(self, column):
        devices = self.tech.devices
        return devices.first_gate_x + column * devices.gate_pitch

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
        first = (low + high - stack) / 2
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
            self.add("Metal1", box(x - half, 0, x + half, top))
        else:
            self.add("Metal1", box(x - half, bottom, x + half, self.height))

    # ---------------------------------------------------------- devices ---

    def band(self, name):
        devices = self.tech.devices
        names = self.plan.top if name == "top" else self.plan.bottom
        placed = []
        for column, device_name in enumerate(names):
            if device_name is None:
                continue
            if device_name not in self.circuit.devices:
                raise LayoutError(f"{device_name} is not in the CDL of {self.circuit.name}")
            device = self.circuit.devices[device_name]
            model = devices.pmos if name == "top" else devices.nmos
            if device.model != model:
                raise LayoutError(f"{device_name} is a {device.model}, the {name} band holds {model}")
            if not math.isclose(device.length, devices.gate_length):
                raise LayoutError(f"{device_name}: L = {device.length} is not the template's")
            placed.append((column, device))
        return placed

    def orient(self, placed):
        """Return the left and right diffusion net of every placed device."""
        runs = []
        for index, (column, device) in enumerate(placed):
            if index and placed[index - 1][0] == column - 1:
                runs[-1].append(device)
            else:
                runs.append([device])
        sides = []
        for run in runs:
            sides += self.orient_run(run)
        return sides

    @staticmethod
    def orient_run(run):
        """Orientation of a run of devices that share diffusion in turn.

        Both orientations of the first device are followed along the run. Of
        those that chain, the one with a supply at its left end is taken, then
        one with a supply at its right end, so the result never depends on
        set order.
        """
        first = run[0]
        found = []
        for start in ((first.drain, first.source), (first.source, first.drain)):
            sides = [start]
            for device in run[1:]:
                left = sides[-1][1]
                if left not in device.diffusion():
                    break
                right = device.source if left == device.drain else device.drain
                sides.append((left, right))
            else:
                found.append(sides)
        if not found:
            names = " ".join(device.name for device in run)
            raise LayoutError(f"devices {names} share no diffusion in turn")
        found.sort(key=lambda sides: (sides[0][0] not in SUPPLIES,
                                      sides[-1][1] not in SUPPLIES))
        return found[0]

    def net_needs_contact(self, net, device_names):
        if net in self.circuit.ports:
            return True
        for name, role in self.circuit.terminals(net):
            if name not in device_names or role == "gate":
                return True
        return False

    def draw_band(self, name):
        tech = self.tech
        devices, rules = tech.devices, tech.rules
        placed = self.band(name)
        sides = self.orient(placed)
        reach = rules.cont_size / 2 + rules.activ_cont
        pitch = devices.gate_pitch
        nodes = {}
        for index, ((column, device), (left, right)) in enumerate(zip(placed, sides)):
            x = self.gate_x(column)
            if name == "top":
                y1, y2 = devices.pmos_bottom, devices.pmos_bottom + device.width
            else:
                y1, y2 = devices.nmos_top - device.width, devices.nmos_top
            left_shared = index > 0 and placed[index - 1][0] == column - 1
            right_shared = index + 1 < len(placed) and placed[index + 1][0] == column + 1
            left_x = x - pitch / 2 if left_shared else x - devices.end_contact
            right_x = x + pitch / 2 if right_shared else x + devices.end_contact
            self.add("Activ", box(left_x - reach, y1, right_x + reach, y2))
            for node_x, net in ((left_x, left), (right_x, right)):
                low, high = nodes.get(node_x, (net, y1, y2))[1:]
                nodes[node_x] = (net, max(low, y1), min(high, y2))
        names = {device.name for _, device in placed}
        for node_x, (net, y1, y2) in sorted(nodes.items()):
            if not self.net_needs_contact(net, names):
                continue
            bottom, top = self.contact_column(net, node_x, y1, y2)
            if net in SUPPLIES:
                expected = "VDD" if name == "top" else "VSS"
                if net != expected:
                    raise LayoutError(f"{net} diffusion in the {name} band")
                self.strap_to_rail(node_x, bottom, top, net)
        return {column: device for column, device in placed}

    # ------------------------------------------------------------ gates ---

    def draw_gates(self, top, bottom):
        tech = self.tech
        devices, rules, rows = tech.devices, tech.rules, tech.gate_contacts
        half_length = devices.gate_length / 2
        pad = rules.cont_size / 2 + rules.poly_cont
        contacts = {}
        for contact in self.plan.gate_contacts:
            contacts.setdefault(contact.column, []).append(contact)
        for column in sorted(set(top) | set(bottom)):
            x = self.gate_x(column)
            upper = top.get(column)
            lower = bottom.get(column)
            column_contacts = contacts.get(column, [])
            shared = upper is not None and lower is not None and upper.gate == lower.gate
            top_end = devices.pmos_bottom + upper.width + rules.poly_endcap if upper else None
            bottom_end = devices.nmos_top - lower.width - rules.poly_endcap if lower else None
            if shared:
                self.add("GatPoly", box(x - half_length, bottom_end, x + half_length, top_end))
            for contact in column_contacts:
                if contact.row == "upper":
                    device, y = upper or lower, rows.upper_y
                else:
                    device, y = lower or upper, rows.lower_y
                net = device.gate
                cx = x + contact.dx
                self.place_contact(net, cx, y)
                self.add("GatPoly", box(cx - pad, y - pad, cx + pad, y + pad))
                if contact.dx:
                    self.add("GatPoly", box(cx, y - pad, x, y + pad))
                half = rules.cont_size / 2
                self.add("Metal1", box(cx - half, y - half - rules.m1_endcap,
                                       cx + half, y + half + rules.m1_endcap))
            if not shared:
                for device, band in ((upper, "upper"), (lower, "lower")):
                    if device is None:
                        continue
                    rows_here = [c for c in column_contacts if c.row == band]
                    if band == "upper":
                        low = devices.pmos_bottom - rules.poly_endcap
                        if rows_here:
                            low = min(low, rows.upper_y - pad)
                        self.add("GatPoly", box(x - half_length, low, x + half_length, top_end))
                    else:
                        high = devices.nmos_top + rules.poly_endcap
                        if rows_here:
                            high = max(high, rows.lower_y + pad)
                        self.add("GatPoly", box(x - half_length, bottom_end, x + half_length, high))

    # ------------------------------------------------------ wires, pins ---

    def draw_wires(self):
        for wire in self.plan.wires:
            if wire.net not in self.circuit.nets():
                raise LayoutError(f"wire on {wire.net}, which the CDL does not hold")
            path = db.Path([db.Point(nm(x), nm(y)) for x, y in wire.points], nm(wire.width))
            path.round = False
            path.bgn_ext = path.end_ext = 0
            self.add("Metal1", path.polygon())

    def track_y(self, track):
        return track * self.tech.site.track_pitch

    def draw_pins(self):
        tech = self.tech
        pins, rules = tech.pins, tech.rules
        reach = rules.via1_size / 2 + rules.m1_endcap
        for pin in self.plan.pins:
            if pin.net not in self.circuit.ports:
                raise LayoutError(f"pin {pin.net} is not a port of {self.circuit.name}")
            low, high = pin.tracks
            if low < pins.lowest_track or high > pins.highest_track:
                raise LayoutError(f"pin {pin.net} reaches a track next to a rail")
            offset = (pin.x - pins.m2_offset) / pins.m2_pitch
            if not math.isclose(offset, round(offset), abs_tol=1e-6):
                raise LayoutError(f"pin {pin.net} at x = {pin.x} is off the Metal2 tracks")
            x1, x2 = pin.x - pins.width / 2, pin.x + pins.width / 2
            y1, y2 = self.track_y(low) - reach, self.track_y(high) + reach

            # merge with overlapping straps of the pin's net, so the pin is one rectangle
            for net, sx1, sy1, sx2, sy2 in self.straps:
                if net == pin.net and sx1 < x2 and sx2 > x1:
                    x1, y1, x2, y2 = min(x1, sx1), min(y1, sy1), max(x2, sx2), max(y2, sy2)
            shape = box(x1, y1, x2, y2)
            self.add("Metal1", shape)
            self.add("Metal1_pin", shape)
            self.labels.append((pin.net, pin.x, self.track_y((low + high) // 2)))

    # -------------------------------------------------------------- tap ---

    def draw_tap(self):
        tech = self.tech
        devices, rules = tech.devices, tech.rules
        x = self.gate_x(self.plan.tie_column)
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

    # ------------------------------------------------------------ build ---

    def draw(self):
        if self.plan.tie_column is not None:
            self.draw_frame(logic=False)
            self.draw_tap()
        else:
            self.draw_frame()
            top = self.draw_band("top")
            bottom = self.draw_band("bottom")
            placed = {d.name for d in top.values()} | {d.name for d in bottom.values()}
            missing = set(self.circuit.devices) - placed
            if missing:
                raise LayoutError(f"devices not placed: {sorted(missing)}")
            self.draw_gates(top, bottom)
            self.draw_wires()
            self.draw_pins()
        self.check_contacts()
        return self

    def check_contacts(self):
        """Fail where Metal1 joins contacts of two nets."""
        metal = self.shapes["Metal1"].merged()
        for polygon in metal.each():
            piece = db.Region(polygon)
            nets = {net for net, shape in self.contacts if not (piece & db.Region(shape)).is_empty()}
            if len(nets) > 1:
                raise LayoutError(f"Metal1 joins {sorted(nets)} in {self.circuit.name}")

    def write(self, path):
        layout = db.Layout()
        layout.dbu = DBU
        cell = layout.create_cell(self.circuit.name)
        for name, region in self.shapes.items():
            index = layout.layer(*self.tech.layer(name))
            cell.shapes(index).insert(region.merged())
        text_layer = layout.layer(*self.tech.layer("Metal1_text"))
        for net, x, y in self.labels:
            cell.shapes(text_layer).insert(db.Text(net, db.Trans(nm(x), nm(y))))
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))


# ----------------------------------------------------------------- main ---

def build(cell, out_dir, tech=None):
    tech = tech or template.load()
    if cell not in plans.PLANS:
        raise LayoutError(f"no plan for {cell}")
    circuit = cdl.read(ROOT / "cells" / f"{cell}.cdl", cell)
    drawing = CellDrawing(tech, circuit, plans.PLANS[cell]).draw()
    drawing.write(pathlib.Path(out_dir) / f"{cell}.gds")
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw nelo cells with klayout.db.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)
    tech = template.load()
    for cell in args.cells:
        build(cell, args.out, tech)
        print(f"draw: {cell}")


if __name__ == "__main__":
    main()
