# ----------------------------------------------------------------------------
# place.py    gate-column placement of a cell's devices
# ----------------------------------------------------------------------------

import dataclasses
import itertools
import math

SUPPLIES = ("VDD", "VSS")
GRID = 0.005
WIDTH_WEIGHT = 1000           # one site outweighs any wire length
BEAM = 2000                   # partial orders kept per size above max_columns


class LayoutError(RuntimeError):
    pass


@dataclasses.dataclass
class Column:
    top: object               # cdl.Device or None
    bottom: object
    top_sides: tuple = None   # (left net, right net) of the diffusion
    bottom_sides: tuple = None
    x: float = 0.0

    def device(self, band):
        return self.top if band == "top" else self.bottom

    def sides(self, band):
        return self.top_sides if band == "top" else self.bottom_sides


@dataclasses.dataclass
class Placement:
    columns: list
    width: float
    sites: int


# ---------------------------------------------------------------- fingers ---

def fold(device, limit):
    """Split a device wider than its band into equal parallel fingers."""
    count = math.ceil(device.width / limit - 1e-9)
    if count <= 1:
        return [device]
    width = round(device.width / count / GRID) * GRID
    if width > limit + 1e-9:
        width -= GRID
    return [dataclasses.replace(device, name=f"{device.name}.{index + 1}", width=round(width, 4))
            for index in range(count)]


# ---------------------------------------------------------------- columns ---

def stage_nets(device, devices):
    """Diffusion nets of a device and of the devices that share them."""
    nets = {net for net in device.diffusion() if net not in SUPPLIES}
    reach = set(nets)
    for other in devices:
        if nets & set(other.diffusion()):
            reach.update(net for net in other.diffusion() if net not in SUPPLIES)
    return reach


def pair(pmos, nmos, devices):
    """Pair PMOS and NMOS fingers of one gate net, best stage match first."""
    scored = []
    for p, n in itertools.product(pmos, nmos):
        score = len(stage_nets(p, devices) & stage_nets(n, devices))
        scored.append((-score, p.name, n.name, p, n))
    scored.sort(key=lambda item: item[:3])
    pairs, used = [], set()
    for _, p_name, n_name, p, n in scored:
        if p_name in used or n_name in used:
            continue
        pairs.append((p, n))
        used.update((p_name, n_name))
    rest_p = [p for p in pmos if p.name not in used]
    rest_n = [n for n in nmos if n.name not in used]
    return pairs, rest_p, rest_n


def make_columns(fingers, pmos_model):
    """Columns of one PMOS over one NMOS, sharing the gate where they can.

    PMOS and NMOS left over after the gate match are put in split columns
    when they share a diffusion net (the two LCTs of a LECTOR stage), else
    in columns of their own.
    """
    fingers = sorted(fingers, key=lambda device: device.name)
    gates = sorted({device.gate for device in fingers})
    columns, spare_p, spare_n = [], [], []
    for gate in gates:
        pmos = [d for d in fingers if d.gate == gate and d.model == pmos_model]
        nmos = [d for d in fingers if d.gate == gate and d.model != pmos_model]
        pairs, rest_p, rest_n = pair(pmos, nmos, fingers)
        columns += [Column(p, n) for p, n in pairs]
        spare_p += rest_p
        spare_n += rest_n
    spare_p.sort(key=lambda device: device.name)
    spare_n.sort(key=lambda device: device.name)
    for p in list(spare_p):
        shared = [n for n in spare_n
                  if set(p.diffusion()) & set(n.diffusion()) - set(SUPPLIES)]
        if shared:
            columns.append(Column(p, shared[0]))
            spare_p.remove(p)
            spare_n.remove(shared[0])
    columns += [Column(p, None) for p in spare_p]
    columns += [Column(None, n) for n in spare_n]
    columns.sort(key=lambda column: min(d.name for d in (column.top, column.bottom) if d))
    return columns


# ---------------------------------------------------------------- ordering ---

def orientations(device):
    if device is None:
        return [None]
    if device.drain == device.source:
        return [(device.drain, device.source)]
    return [(device.drain, device.source), (device.source, device.drain)]


def column_nets(column):
    nets = set()
    for device in (column.top, column.bottom):
        if device is not None:
            nets.update((device.gate,) + device.diffusion())
    return nets - set(SUPPLIES)


def breaks(left_sides, right_sides):
    """Bands whose diffusion breaks between two neighbouring columns."""
    count = 0
    for band in (0, 1):
        if left_sides[band] is None or right_sides[band] is None:
            continue
        if left_sides[band][1] != right_sides[band][0]:
            count += 1
    return count


def step(left_sides, right_sides):
    """Column step in sites, three where either band breaks its diffusion."""
    return 3 if breaks(left_sides, right_sides) else 2


def order(columns, fixed=False, beam=None):
    """Order and orient the columns for the least width, then wire length.

    Each column step costs its width in sites, weighted by the signal nets
    that cross it, which depend only on the set of columns placed so far.
    Of equal costs the fewest band breaks win, so a band shares diffusion
    where only the other band breaks. Remaining ties go to the first in the
    sorted column list, so the result never depends on the order of the
    CDL. With fixed, the given order is kept and only the diffusion
    orientations are chosen. A beam keeps the search to that many partial
    orders of each size, so it may miss the least width.
    """
    count = len(columns)
    full = (1 << count) - 1
    options = [list(itertools.product(orientations(c.top), orientations(c.bottom)))
               for c in columns]
    spans = {}
    for index, column in enumerate(columns):
        for net in column_nets(column):
            spans[net] = spans.get(net, 0) | (1 << index)
    net_masks = [mask for mask in spans.values() if bin(mask).count("1") > 1]

    def crossing(mask):
        return sum(1 for net in net_masks if net & mask and net & ~mask & full)

    # a supply at the left end first, then at the right end
    def end_bonus(sides, end):
        weight = 2 if end == 0 else 1
        return -weight * sum(1 for band in sides if band is not None and band[end] in SUPPLIES)

    # dynamic programme over (placed set, last column, its orientation),
    # cut to the best beam entries of each size where a beam is given
    layer = {}
    starts = [0] if fixed else range(count)
    for index in starts:
        for o, sides in enumerate(options[index]):
            layer[(1 << index, index, o)] = (end_bonus(sides, 0), 0, (index,), (o,))
    for size in range(1, count):
        following = {}
        for (mask, last, o), (value, broken, path, path_o) in sorted(layer.items()):
            sides_last = options[last][o]
            weight = WIDTH_WEIGHT + crossing(mask)
            nexts = [size] if fixed else [i for i in range(count) if not mask & (1 << i)]
            for index in nexts:
                for o2, sides in enumerate(options[index]):
                    count_here = breaks(sides_last, sides)
                    total = value + (3 if count_here else 2) * weight
                    key = (mask | (1 << index), index, o2)
                    entry = (total, broken + count_here, path + (index,), path_o + (o2,))
                    if key not in following or entry < following[key]:
                        following[key] = entry
        if beam and len(following) > beam:
            following = dict(sorted(following.items(), key=lambda item: item[1])[:beam])
        layer = following
    finals = []
    for (mask, last, o), (value, broken, path, path_o) in layer.items():
        if mask == full:
            finals.append((value + end_bonus(options[last][o], 1), broken, path, path_o))
    value, broken, path, path_o = min(finals)
    result = []
    for index, o in zip(path, path_o):
        top_sides, bottom_sides = options[index][o]
        column = columns[index]
        result.append(Column(column.top, column.bottom, top_sides, bottom_sides))
    return result


# ---------------------------------------------------------------- place ---

def check_device(tech, device):
    devices = tech.devices
    if device.model not in (devices.pmos, devices.nmos):
        raise LayoutError(f"{device.name}: {device.model} is not a device of the template")
    if not math.isclose(device.length, devices.gate_length):
        raise LayoutError(f"{device.name}: L = {device.length} is not the template's")


def place(tech, circuit, column_order=None, max_columns=12):
    """Gate columns of a cell, with x positions and width in sites."""
    if not circuit.devices:
        raise LayoutError(f"{circuit.name} holds no device to place; a cell without "
                          "devices needs a tap or filler plan")
    devices = tech.devices
    limits = {devices.pmos: devices.pmos_top - devices.pmos_bottom,
              devices.nmos: devices.nmos_top - devices.nmos_bottom}
    fingers = []
    for device in circuit.devices.values():
        check_device(tech, device)
        fingers += fold(device, limits[device.model])
    columns = make_columns(fingers, devices.pmos)

    if column_order is not None:
        named = {}
        for column in columns:
            for device in (column.top, column.bottom):
                if device is not None:
                    named[device.name] = column
        ordered = []
        for name in column_order:
            if name not in named:
                raise LayoutError(f"{name} is not a device of {circuit.name}")
            if named[name] in ordered:
                raise LayoutError(f"{name} names a column twice in the order of {circuit.name}")
            ordered.append(named[name])
        missing = [c for c in columns if c not in ordered]
        if missing:
            names = sorted(d.name for c in missing for d in (c.top, c.bottom) if d)
            raise LayoutError(f"the column order of {circuit.name} leaves out {names}")
        placed = order(ordered, fixed=True)
    else:
        placed = order(columns, beam=BEAM if len(columns) > max_columns else None)

    site = tech.site.width
    x = devices.first_gate_x
    for index, column in enumerate(placed):
        if index:
            sides = (placed[index - 1].top_sides, placed[index - 1].bottom_sides)
            here = (column.top_sides, column.bottom_sides)
            x += step(sides, here) * site
        column.x = round(x, 4)
    width = round(x + devices.first_gate_x, 4)
    return Placement(placed, width, int(round(width / site)))
