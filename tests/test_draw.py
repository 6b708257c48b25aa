# ----------------------------------------------------------------------------
# test_draw.py    cell generator on the real cells and faults
# ----------------------------------------------------------------------------

import copy
import dataclasses
import os
import subprocess
import sys

import klayout.db as db
import pytest

from layout import cdl, draw, place, plans, route
from study.sizing import variants
from tech import template
from views import lef

CELLS = ("nelo_inv_1", "nelo_inv_lc_1", "nelo_inv_lci_1", "nelo_nand2_1", "nelo_nand2_lc_1",
         "nelo_nand2_lci_1", "nelo_dlhq_1", "nelo_dlhq_lc_1", "nelo_tap", "nelo_buf_2",
         "nelo_tiehi", "nelo_tielo", "nelo_fill_1", "nelo_fill_2", "nelo_fill_4")
FILLERS = {"nelo_fill_1": 1, "nelo_fill_2": 2, "nelo_fill_4": 4}

# The plain cells and the tap keep the widths of their hand-planned drawings,
# and the LECTOR cells are two sites wider at the library's Y = 2. The LECTOR
# latch misses its target of 36 sites: its 22 gate columns need 45 sites
# before any break, and no order of them has fewer than four breaks. The
# buffer's output stage folds into two fingers beside its input column, and
# the two devices of a tie cell have different gates, so each takes a column.
SITES = {"nelo_inv_1": 3, "nelo_nand2_1": 5, "nelo_tap": 3, "nelo_inv_lc_1": 7,
         "nelo_nand2_lc_1": 9, "nelo_dlhq_lc_1": 49, "nelo_buf_2": 7, "nelo_tiehi": 5,
         "nelo_tielo": 5, **FILLERS}
LATCH_SITES = 24


@pytest.fixture(scope="module")
def tech():
    return template.load()


@pytest.fixture(scope="module")
def built(tech, tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    drawings = {cell: draw.build(cell, out, tech) for cell in CELLS}
    return out, drawings


def circuit(cell):
    return cdl.read(draw.ROOT / "cells" / f"{cell}.cdl", cell)


def drawing(tech, cell, subcircuit=None, plan=None):
    return draw.CellDrawing(tech, subcircuit or circuit(cell), plan or plans.plan_of(cell))


def layer_region(path, tech, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*tech.layer(name))
    region = db.Region()
    if index is None:
        return region

    # copy the shapes, because a region built on the iterator reads the
    # layout lazily and comes back empty once the layout is collected
    region.insert(top.begin_shapes_rec(index))
    return region


def layer_names(path, tech):
    """Template names of the layers that hold shapes in a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    names = {tech.layer(name): name for name in template.SCHEMA["layers"]}
    found = set()
    for index in layout.layer_indexes():
        if top.shapes(index).is_empty():
            continue
        info = layout.get_info(index)
        found.add(names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}"))
    return found


def gds_labels(path, tech):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*tech.layer("Metal1_text"))
    return sorted((shape.text_string, shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu)
                  for shape in top.shapes(index).each() if shape.is_text())


# ------------------------------------------------------------ real cells ---

@pytest.mark.parametrize("cell", CELLS)
def test_cell_lef_writes(tech, built, tmp_path, cell):
    out = tmp_path / f"{cell}.lef"
    folder, drawings = built
    lef.write_cell_lef(tech, folder / f"{cell}.gds", draw.ROOT / "cells" / f"{cell}.cdl",
                       cell, out)
    text = out.read_text()
    assert f"SIZE {drawings[cell].width:.3f} BY 5.040 ;" in text
    for port in circuit(cell).ports:
        assert f"  PIN {port}\n" in text


@pytest.mark.parametrize("cell", SITES)
def test_cell_widths(tech, built, cell):
    _, drawings = built
    assert round(drawings[cell].width / tech.site.width) == SITES[cell]


def test_latch_width_target(tech, built):
    _, drawings = built
    assert round(drawings["nelo_dlhq_1"].width / tech.site.width) <= LATCH_SITES


@pytest.mark.parametrize("cell", ["nelo_inv_1", "nelo_nand2_1"])
def test_metal1_closes_the_plain_gates(tech, built, cell):
    folder, _ = built
    assert layer_region(folder / f"{cell}.gds", tech, "Metal2").is_empty()


def pin_faults(path, tech):
    """Pin bars inside the row that miss a Metal2 track, the pin width or the tracks."""
    pins = tech.pins
    pitch = tech.site.track_pitch
    reach = tech.rules.via1_size / 2 + tech.rules.m1_endcap
    height = tech.site.height
    faults = []
    for shape in layer_region(path, tech, "Metal1_pin").each():
        box = shape.bbox()
        x1, y1, x2, y2 = (value * draw.DBU for value in (box.left, box.bottom, box.right,
                                                          box.top))
        if y1 < 0 or y2 > height:
            continue
        track = (x1 + x2) / 2 / pins.m2_pitch - pins.m2_offset / pins.m2_pitch
        if abs(track - round(track)) > 1e-6:
            faults.append(f"off track at x = {x1:.3f}")
        if abs(x2 - x1 - pins.width) > 1e-6:
            faults.append(f"width {x2 - x1:.3f}")
        if y1 < pins.lowest_track * pitch - reach - 1e-6:
            faults.append(f"below the lowest track at y = {y1:.3f}")
        if y2 > pins.highest_track * pitch + reach + 1e-6:
            faults.append(f"above the highest track at y = {y2:.3f}")
    return faults


@pytest.mark.parametrize("cell", CELLS)
def test_pins_land_on_metal2_tracks(tech, built, cell):
    folder, _ = built
    assert pin_faults(folder / f"{cell}.gds", tech) == []


# A bar of 0.22 um on the track at x = 0.72 um, from y = 0.695 um (track 2
# less the Via1 reach) to y = 4.345 um (track 10 plus it), then one grid
# step past each limit. A bar 5 nm narrower is off its track as well, so the
# width alone is shown by bars 10 nm narrower and wider about the track.
@pytest.mark.parametrize("bar, faults", [
    ((0.610, 0.695, 0.830, 4.345), []),
    ((0.615, 0.695, 0.835, 4.345), ["off track at x = 0.615"]),
    ((0.605, 0.695, 0.825, 4.345), ["off track at x = 0.605"]),
    ((0.610, 0.695, 0.825, 4.345), ["off track at x = 0.610", "width 0.215"]),
    ((0.615, 0.695, 0.825, 4.345), ["width 0.210"]),
    ((0.605, 0.695, 0.835, 4.345), ["width 0.230"]),
    ((0.610, 0.690, 0.830, 4.345), ["below the lowest track at y = 0.690"]),
    ((0.610, 0.695, 0.830, 4.350), ["above the highest track at y = 4.350"]),
])
def test_pin_check_just_past_each_limit(tech, tmp_path, bar, faults):
    layout = db.Layout()
    layout.dbu = draw.DBU
    cell = layout.create_cell("pin_case")
    index = layout.layer(*tech.layer("Metal1_pin"))
    cell.shapes(index).insert(db.DBox(0.0, -0.22, 1.44, 0.22))
    cell.shapes(index).insert(db.DBox(0.0, 4.82, 1.44, 5.26))
    cell.shapes(index).insert(db.DBox(*bar))
    layout.write(str(tmp_path / "pin_case.gds"))
    found = pin_faults(tmp_path / "pin_case.gds", tech)
    assert found == faults


@pytest.mark.parametrize("cell", CELLS)
def test_every_signal_port_has_one_pin_bar(tech, built, cell):
    """The track check above passes on a cell with no bar, so the bars are counted."""
    folder, _ = built
    path = folder / f"{cell}.gds"
    height = draw.nm(tech.site.height)
    bars = [db.Region(shape) for shape in layer_region(path, tech, "Metal1_pin").merged().each()
            if shape.bbox().bottom >= 0 and shape.bbox().top <= height]
    ports = [port for port in circuit(cell).ports if port not in draw.SUPPLIES]
    assert len(bars) == len(ports)

    # each signal label on exactly one bar
    labels = [label for label in gds_labels(path, tech) if label[0] not in draw.SUPPLIES]
    assert sorted(label[0] for label in labels) == sorted(ports)
    for _, x, y in labels:
        spot = db.Region(db.Box(draw.nm(x) - 1, draw.nm(y) - 1, draw.nm(x) + 1, draw.nm(y) + 1))
        assert len([bar for bar in bars if not (bar & spot).is_empty()]) == 1


@pytest.mark.parametrize("cell", ["nelo_nand2_lc_1", "nelo_dlhq_1"])
def test_two_runs_write_equal_gds(tmp_path, cell):
    """Separate processes with other hash seeds, so set order cannot leak in."""
    files = []
    for seed in ("0", "1"):
        out = tmp_path / seed
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        subprocess.run([sys.executable, str(draw.ROOT / "layout" / "draw.py"), cell,
                        "--out", str(out)], check=True, env=environment,
                       capture_output=True)
        files.append((out / f"{cell}.gds").read_bytes())
    assert files[0] == files[1]


# --------------------------------------------------------------- fillers ---

FRAME_LAYERS = {"prBoundary", "Metal1", "Metal1_pin", "Metal1_text", "NWell", "ThickGateOx",
                "pSD"}


@pytest.mark.parametrize("cell", FILLERS)
def test_filler_holds_the_frame_layers_alone(tech, built, cell):
    folder, _ = built
    path = folder / f"{cell}.gds"
    found = layer_names(path, tech)
    assert found == FRAME_LAYERS
    for name in ("Activ", "GatPoly", "Cont", "Via1", "Metal2"):
        assert layer_region(path, tech, name).is_empty()


@pytest.mark.parametrize("cell", FILLERS)
def test_filler_frame_spans_its_sites(tech, built, cell):
    folder, _ = built
    path = folder / f"{cell}.gds"
    width = draw.nm(FILLERS[cell] * tech.site.width)
    height = draw.nm(tech.site.height)
    half = draw.nm(tech.rails.width / 2)
    rails = db.Region()
    rails.insert(db.Box(0, -half, width, half))
    rails.insert(db.Box(0, height - half, width, height + half))

    # boundary and rails
    boundary = layer_region(path, tech, "prBoundary").merged()
    assert [shape.bbox() for shape in boundary.each()] == [db.Box(0, 0, width, height)]
    for name in ("Metal1", "Metal1_pin"):
        assert (layer_region(path, tech, name).merged() ^ rails).is_empty()
    middle = FILLERS[cell] * tech.site.width / 2
    assert gds_labels(path, tech) == [
        ("VDD", pytest.approx(middle), pytest.approx(tech.site.height)),
        ("VSS", pytest.approx(middle), pytest.approx(0.0))]

    # wells and implants reach past both side edges, so neighbours merge
    wells = tech.wells
    for name, bottom, over in (("NWell", wells.nwell_bottom, wells.nwell_overhang),
                               ("ThickGateOx", -wells.tgo_overhang, wells.tgo_overhang),
                               ("pSD", wells.psd_bottom, wells.psd_overhang_x)):
        shapes = list(layer_region(path, tech, name).merged().each())
        assert len(shapes) == 1
        assert shapes[0].bbox().left == -draw.nm(over)
        assert shapes[0].bbox().right == width + draw.nm(over)
        assert shapes[0].bbox().bottom == draw.nm(bottom)


def test_filler_with_a_device_fails(tech, tmp_path):
    source = draw.ROOT / "tests" / "cases" / "draw_fill_with_device.cdl"
    with pytest.raises(draw.LayoutError, match="nelo_fill_1 is a filler but holds devices"):
        draw.build("nelo_fill_1", tmp_path, tech, source=source)
    assert not (tmp_path / "nelo_fill_1.gds").exists()


def test_filler_with_a_signal_port_fails(tech, tmp_path):
    source = draw.ROOT / "tests" / "cases" / "draw_fill_with_port.cdl"
    with pytest.raises(draw.LayoutError, match=r"nelo_fill_2 is a filler but has signal ports \['A'\]"):
        draw.build("nelo_fill_2", tmp_path, tech, source=source)
    assert not (tmp_path / "nelo_fill_2.gds").exists()


def test_filler_plan_without_width_fails(tech):
    circuit = cdl.read(draw.ROOT / "cells" / "nelo_fill_1.cdl", "nelo_fill_1")
    with pytest.raises(draw.LayoutError, match="gives no width"):
        draw.CellDrawing(tech, circuit, plans.Plan(frame_only=True)).draw()


def test_cell_without_devices_or_plan_fails(tech, tmp_path):
    source = draw.ROOT / "tests" / "cases" / "draw_no_device.cdl"
    with pytest.raises(draw.LayoutError, match="nelo_spare holds no device to place"):
        draw.build("nelo_spare", tmp_path, tech, source=source)


def test_filler_plan_is_frame_only(tech):
    """A filler without its plan would reach the placer, which has no columns to place."""
    for cell, sites in FILLERS.items():
        assert plans.plan_of(cell) == plans.Plan(sites=sites, frame_only=True)
    assert not plans.plan_of("nelo_tiehi").frame_only


# --------------------------------------------------------------- routing ---

def blocked_drawing(tech, cell, walls):
    """A drawing placed and banded, with extra walls in the router's way."""
    cell_drawing = drawing(tech, cell)
    cell_drawing.placement = place.place(tech, cell_drawing.circuit)
    cell_drawing.width = cell_drawing.placement.width
    cell_drawing.draw_frame()
    fixed = cell_drawing.draw_band("top") + cell_drawing.draw_band("bottom")
    static, groups = [], {}
    for index, column in enumerate(cell_drawing.placement.columns):
        static += cell_drawing.static_poly(column)
        groups[index] = cell_drawing.candidates(index, column)
    return cell_drawing, fixed + walls, groups, static


def test_net_that_cannot_be_routed_fails(tech):
    """A foreign wall across the channel leaves no room for any gate contact."""
    wall = (200, 1500, 1240, 2500)
    cell_drawing, fixed, groups, static = blocked_drawing(tech, "nelo_inv_1", [("WALL", wall)])
    with pytest.raises(draw.LayoutError, match="nelo_inv_1 cannot be routed: no room for a "
                                               "gate contact of A in column 0"):
        cell_drawing.route(fixed, groups, static)
    assert cell_drawing.router is None


def test_port_without_device_fails(tech):
    subcircuit = copy.deepcopy(circuit("nelo_inv_1"))
    subcircuit.ports.insert(1, "B")
    with pytest.raises(draw.LayoutError, match="port B of nelo_inv_1 reaches no device"):
        drawing(tech, "nelo_inv_1", subcircuit).draw()


def test_gate_on_a_supply_fails(tech):
    subcircuit = copy.deepcopy(circuit("nelo_inv_lc_1"))
    subcircuit.devices["MPL"].gate = "VSS"
    with pytest.raises(draw.LayoutError, match="gate on VSS in nelo_inv_lc_1"):
        drawing(tech, "nelo_inv_lc_1", subcircuit).draw()


def test_fixed_order_too_wide_for_given_sites_fails(tech):
    plan = plans.Plan(order=["MPA", "MPB"], sites=3)
    with pytest.raises(draw.LayoutError, match="nelo_nand2_1 needs 5 sites"):
        drawing(tech, "nelo_nand2_1", plan=plan).draw()


# ------------------------------------------------------------ own checks ---

def small_drawing(tech):
    return drawing(tech, "nelo_inv_1").draw()


def test_metal1_joining_two_nets_fails(tech):
    cell_drawing = small_drawing(tech)
    cell_drawing.add("Metal1", draw.box(0.70, 1.25, 1.20, 1.70))
    with pytest.raises(draw.LayoutError, match=r"Metal1 joins \['A', 'Y'\] in nelo_inv_1"):
        cell_drawing.check_contacts()


# A stray piece of poly over the NMOS Activ of nelo_inv_1, overlapping its
# VSS contacts (x = 0.20 to 0.36 um) by 5 nm or missing them by 5 nm.
@pytest.mark.parametrize("left, fault", [(0.355, False), (0.365, True)])
def test_gate_poly_without_a_contact_fails(tech, left, fault):
    cell_drawing = small_drawing(tech)
    cell_drawing.add("GatPoly", draw.box(left, 0.70, 0.45, 1.30))
    if fault:
        with pytest.raises(draw.LayoutError, match="gate poly at x = 0.407 in nelo_inv_1 has "
                                                   "no contact"):
            cell_drawing.check_gates()
    else:
        cell_drawing.check_gates()


@pytest.mark.parametrize("shapes, fault", [
    ([(0.20, 2.0, 0.36, 2.6)], None),
    ([(0.20, 2.0, 0.355, 2.6)], "width"),
    ([(0.20, 2.0, 0.36, 2.6), (0.54, 2.0, 0.70, 2.6)], None),
    ([(0.20, 2.0, 0.36, 2.6), (0.535, 2.0, 0.695, 2.6)], "space"),
    ([(0.20, 2.0, 0.50, 2.3)], None),
    ([(0.20, 2.0, 0.495, 2.3)], "area"),
])
def test_rule_checks_just_past_each_limit(tech, shapes, fault):
    cell_drawing = draw.CellDrawing(tech, circuit("nelo_inv_1"), plans.Plan(sites=3))
    for shape in shapes:
        cell_drawing.add("Metal1", draw.box(*shape))
    if fault is None:
        cell_drawing.check_rules()
    else:
        with pytest.raises(draw.LayoutError, match=f"Metal1 of nelo_inv_1 breaks {fault}"):
            cell_drawing.check_rules()


# ------------------------------------------------------- shared diffusion ---

# The contacts of a node between two devices of unequal width must fit the
# narrower one, whichever side it is on.
@pytest.mark.parametrize("left, right", [(0.80, 0.50), (0.50, 0.80)])
def test_shared_node_fits_narrower_device(tech, left, right):
    subcircuit = copy.deepcopy(circuit("nelo_inv_lc_1"))
    subcircuit.devices["MN0"].width = left
    subcircuit.devices["MNL"].width = right
    subcircuit.devices["MPL"].width = 1.80
    cell = drawing(tech, "nelo_inv_lc_1", subcircuit).draw()
    node_x = tech.devices.first_gate_x + tech.devices.gate_pitch / 2
    lowest = tech.devices.nmos_top - min(left, right) + tech.rules.activ_cont
    contacts = [shape for net, shape in cell.contacts if net == "N2"
                and abs(shape.center().x * draw.DBU - node_x) < 1e-6
                and shape.top * draw.DBU < tech.devices.nmos_top]
    assert len(contacts) == 1
    assert contacts[0].bottom * draw.DBU >= lowest - 1e-6


def test_wide_inverter_draws_with_fingers(tech):
    subcircuit = cdl.read(draw.ROOT / "tests" / "cases" / "place_wide_inv.cdl")
    cell = draw.CellDrawing(tech, subcircuit).draw()
    assert round(cell.width / tech.site.width) == 5
    activ = cell.shapes["Activ"].merged()
    nmos = [p for p in activ.each() if p.bbox().top * draw.DBU <= tech.devices.nmos_top + 1e-6]
    assert len(nmos) == 1


# ------------------------------------------------------- rail clearance ---

def straps(cell, net):
    return [strap for strap in cell.straps if strap[0] == net]


def test_signal_strap_keeps_clear_of_the_rail(tech):
    """The 1.10 um NMOS reaches 0.08 um from the VSS rail, closer than M1.b."""
    cell = drawing(tech, "nelo_nand2_1").draw()
    rail_top = tech.rails.width / 2
    bottoms = [strap[2] for strap in straps(cell, "Y") if strap[4] < tech.devices.nmos_top + 0.1]
    assert len(bottoms) == 1
    assert bottoms[0] >= rail_top + tech.rules.m1_space - 1e-9
    assert bottoms[0] < rail_top + tech.rules.m1_space + tech.rules.cont_space


@pytest.mark.parametrize("width, fits", [(0.30, True), (0.29, False)])
def test_contact_room_just_past_the_limit(tech, width, fits):
    subcircuit = copy.deepcopy(circuit("nelo_nand2_1"))
    subcircuit.devices["MNA"].width = width
    cell = drawing(tech, "nelo_nand2_1", subcircuit)
    if fits:
        cell.draw()
    else:
        with pytest.raises(draw.LayoutError, match="no room for a contact on Y"):
            cell.draw()


def test_supply_diffusion_in_the_wrong_band_fails(tech):
    subcircuit = copy.deepcopy(circuit("nelo_inv_1"))
    subcircuit.devices["MN0"] = dataclasses.replace(subcircuit.devices["MN0"], source="VDD")
    with pytest.raises(draw.LayoutError, match="VDD diffusion in the bottom band"):
        drawing(tech, "nelo_inv_1", subcircuit).draw()


# ---------------------------------------------------------------- notches ---

def notch_drawing(tech, shapes):
    cell_drawing = draw.CellDrawing(tech, circuit("nelo_inv_1"), plans.Plan(sites=3))
    cell_drawing.router = route.Router(cell_drawing.router_rules(), 1440, 5040,
                                       [240, 720, 1200], [840, 1680, 2520])
    for net, rect in shapes:
        cell_drawing.router.add(route.M1, net, rect)
    return cell_drawing


def test_gap_within_one_net_is_filled(tech):
    cell_drawing = notch_drawing(tech, [("Y", (300, 1000, 460, 2000)),
                                        ("Y", (560, 1000, 720, 2000))])
    cell_drawing.fill_notches()
    metal = db.Region()
    for _, rect, _, _ in cell_drawing.router.shapes[route.M1]:
        metal.insert(db.Box(*rect))
    assert metal.merged().count() == 1
    assert metal.merged().space_check(180).is_empty()


def test_gap_with_another_net_beside_fails(tech):
    cell_drawing = notch_drawing(tech, [("Y", (300, 1000, 460, 2000)),
                                        ("Y", (560, 1000, 720, 2000)),
                                        ("A", (300, 2100, 720, 2260))])
    with pytest.raises(draw.LayoutError, match="Metal1 gap of Y in nelo_inv_1 cannot be filled"):
        cell_drawing.fill_notches()


def test_gap_beside_another_net_takes_the_facing_part(tech):
    """The box of the whole edge pair would come 115 nm from A, the notch 260 nm."""
    cell_drawing = notch_drawing(tech, [("Y", (200, 1020, 1280, 1180)),
                                        ("Y", (880, 680, 1040, 1180)),
                                        ("Y", (810, 610, 1110, 910)),
                                        ("A", (330, 200, 550, 825))])
    cell_drawing.fill_notches()
    metal = db.Region()
    for net, rect, _, _ in cell_drawing.router.shapes[route.M1]:
        if net == "Y":
            metal.insert(db.Box(*rect))
    assert metal.merged().count() == 1
    assert metal.merged().space_check(180).is_empty()
    assert metal.merged().separation_check(db.Region(db.Box(330, 200, 550, 825)), 180).is_empty()


# ------------------------------------------------------------------ areas ---

def metal_of(cell_drawing, layer, net):
    region = db.Region()
    for other, rect, _, _ in cell_drawing.router.shapes[layer]:
        if other == net:
            region.insert(db.Box(*rect))
    return region.merged()


# M1.d is 0.09 um2 and M2.d 0.144 um2.
@pytest.mark.parametrize("layer, rect, grown", [
    (route.M1, (600, 2000, 760, 2560), True),     # 0.0896 um2
    (route.M1, (600, 2000, 800, 2450), False),    # 0.0900
    (route.M1, (600, 2000, 760, 2565), False),    # 0.0904
    (route.M2, (600, 2000, 800, 2715), True),     # 0.1430
    (route.M2, (600, 2000, 800, 2720), False),    # 0.1440
    (route.M2, (600, 2000, 800, 2725), False),    # 0.1450
])
def test_area_fill_just_past_the_limit(tech, layer, rect, grown):
    cell_drawing = notch_drawing(tech, [])
    cell_drawing.router.add(layer, "Y", rect)
    cell_drawing.fill_areas()
    limit = tech.rules.m1_area if layer == route.M1 else tech.rules.m2_area
    metal = metal_of(cell_drawing, layer, "Y")
    pieces = [shape for shape in cell_drawing.router.shapes[layer] if shape[0] == "Y"]
    assert len(pieces) == (2 if grown else 1)
    assert metal.count() == 1
    assert metal.area() * draw.DBU ** 2 >= limit - 1e-9


@pytest.mark.parametrize("layer", [route.M1, route.M2])
def test_piece_that_cannot_grow_fails(tech, layer):
    """Another net 0.10 um away on every side leaves no room to grow."""
    x1, y1, x2, y2 = 600, 2000, 760, 2560
    ring = [(x1 - 300, y1 - 300, x2 + 300, y1 - 100), (x1 - 300, y2 + 100, x2 + 300, y2 + 300),
            (x1 - 300, y1 - 300, x1 - 100, y2 + 300), (x2 + 100, y1 - 300, x2 + 300, y2 + 300)]
    cell_drawing = notch_drawing(tech, [])
    cell_drawing.router.add(layer, "Y", (x1, y1, x2, y2))
    for rect in ring:
        cell_drawing.router.add(layer, "A", rect)
    name = route.LAYER_NAMES[layer]
    with pytest.raises(draw.LayoutError, match=f"{name} piece of Y in nelo_inv_1 is below the "
                                               "minimum area"):
        cell_drawing.fill_areas()


def test_cell_without_a_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        draw.build("nokit_inv_1", tmp_path)


# ------------------------------------------------------- split diffusion ---

def connected(cell, first, second):
    """True where two Metal1 boxes join through Metal1, Via1 and Metal2."""
    pieces = [db.Region(p) for p in cell.shapes["Metal1"].merged().each()]
    pieces += [db.Region(p) for p in cell.shapes.get("Metal2", db.Region()).merged().each()]
    metal1 = len(list(cell.shapes["Metal1"].merged().each()))
    vias = cell.shapes.get("Via1", db.Region())
    links = {index: set() for index in range(len(pieces))}
    for via in vias.each():
        ends = [index for index, piece in enumerate(pieces)
                if not (piece & db.Region(via)).is_empty()]
        for a in ends:
            links[a].update(ends)
    start = {i for i in range(metal1) if not (pieces[i] & db.Region(first)).is_empty()}
    seen, queue = set(start), list(start)
    while queue:
        for nxt in links[queue.pop()]:
            if nxt not in seen:
                seen.add(nxt)
                queue.append(nxt)
    return any(not (pieces[i] & db.Region(second)).is_empty() for i in seen if i < metal1)


def test_series_node_on_two_pieces_is_contacted_and_joined(tech):
    """With the inverter between them, the NAND2 stack's NS lies on two pieces."""
    subcircuit = cdl.read(draw.ROOT / "tests" / "cases" / "place_and2.cdl")
    plan = plans.Plan(order=["MPA", "MPX", "MPB"])
    cell = draw.CellDrawing(tech, subcircuit, plan).draw()
    straps = [draw.box(*strap[1:]) for strap in cell.straps if strap[0] == "NS"]
    assert len(straps) == 2
    assert connected(cell, straps[0], straps[1])


@pytest.mark.parametrize("found, pieces", [
    ([("lower", "A", [6, 7, 8, 9]), ("lower", "N1", [0, 1]), ("upper", "A", [8, 9])],
     [[0, 2], [1]]),
    ([("lower", "A", [0, 1, 2]), ("lower", "A", [4, 5]), ("upper", "A", [2, 3, 4])],
     [[0, 1, 2]]),
    ([("lower", "A", [0, 1]), ("upper", "A", [2, 3]), ("upper", "B", [0, 1])],
     [[0], [1], [2]]),
])
def test_bridges_sharing_a_column_form_one_piece(found, pieces):
    assert draw.CellDrawing.poly_pieces(found) == pieces


@pytest.mark.parametrize("row", ["lower", "upper"])
def test_bridge_reaches_nmos_only_gates_from_both_rows(tech, row):
    fingers = [cdl.Device(f"MN0.{k}", "Y", "A", "VSS", "VSS", tech.devices.nmos, 0.80, 0.45)
               for k in (1, 2)]
    cell_drawing = drawing(tech, "nelo_inv_1")
    columns = [place.Column(None, finger, x=x) for finger, x in zip(fingers, (0.72, 1.68))]
    cell_drawing.placement = place.Placement(columns, 2.40, 5)
    poly = db.Region()
    for _, rect in cell_drawing.bridge_poly(row, "A", [0, 1]):
        poly.insert(db.Box(*rect))
    for column in columns:
        for _, rect in cell_drawing.static_poly(column):
            poly.insert(db.Box(*rect))
    assert poly.merged().count() == 1


def test_unequal_lct_fingers_route(tech):
    """A 5.40 um PMOS LCT in three fingers over one 0.80 um NMOS LCT.

    The N2 bridges of both rows meet on the two PMOS-only columns, so the
    gate of N2 needs one contact.
    """
    subcircuit = copy.deepcopy(circuit("nelo_inv_lc_1"))
    subcircuit.devices["MN0"].width = 0.50
    subcircuit.devices["MNL"].width = 0.80
    subcircuit.devices["MPL"].width = 5.40
    cell = drawing(tech, "nelo_inv_lc_1", subcircuit).draw()
    assert round(cell.width / tech.site.width) == 9
    assert len([c for c in cell.router.contacts if c.net == "N2"]) == 1


# Variants of the sizing study that once could not be drawn (a gate contact
# with no room, Metal1 notches of N2 beside A, N2 and B ripping each other
# up until the pass with history costs), and one whose NMOS-only A columns
# are bridged in both rows.
@pytest.mark.parametrize("variant", [
    variants.Variant("nand2", 6.0, 6.0, 3.0),
    variants.Variant("nand2", 4.25, 2.35, 6.0),
    variants.Variant("nand2", 3.5, 2.35, 4.0),
    variants.Variant("nand2", 1.35, 1.25, 4.0),
    variants.Variant("nand2", 1.1, 3.05, 1.5),
], ids=lambda variant: variant.name)
def test_sizing_variant_draws(tech, tmp_path, variant):
    path = variants.write_cdl(variant, tmp_path)
    cell = draw.build(variant.name, tmp_path, tech, source=path)
    assert (tmp_path / f"{variant.name}.gds").is_file()
    cell.check_gates()
