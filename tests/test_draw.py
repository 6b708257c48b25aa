# ----------------------------------------------------------------------------
# test_draw.py    cell generator on the real plans and faults
# ----------------------------------------------------------------------------

import copy
import dataclasses

import pytest

from layout import cdl, draw, plans
from layout.plans import Pin, Wire
from tech import template
from views import lef

CELLS = ("nelo_inv_1", "nelo_inv_lc_1", "nelo_nand2_1", "nelo_nand2_lc_1", "nelo_tap")


@pytest.fixture(scope="module")
def tech():
    return template.load()


@pytest.fixture(scope="module")
def built(tech, tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    for cell in CELLS:
        draw.build(cell, out, tech)
    return out


def circuit(cell):
    return cdl.read(draw.ROOT / "cells" / f"{cell}.cdl", cell)


def plan(cell, **changes):
    return dataclasses.replace(copy.deepcopy(plans.PLANS[cell]), **changes)


def drawing(tech, cell, plan, subcircuit=None):
    return draw.CellDrawing(tech, subcircuit or circuit(cell), plan)


# ------------------------------------------------------------ real cells ---

@pytest.mark.parametrize("cell", CELLS)
def test_cell_builds(built, cell):
    assert (built / f"{cell}.gds").stat().st_size > 0


@pytest.mark.parametrize("cell", CELLS)
def test_cell_lef_writes(tech, built, tmp_path, cell):
    out = tmp_path / f"{cell}.lef"
    lef.write_cell_lef(tech, built / f"{cell}.gds", draw.ROOT / "cells" / f"{cell}.cdl",
                       cell, out)
    text = out.read_text()
    width = tech.cell_width(plans.PLANS[cell].sites)
    assert f"SIZE {width:.3f} BY 5.040 ;" in text
    for port in circuit(cell).ports:
        assert f"  PIN {port}\n" in text


# ---------------------------------------------------------- device faults ---

def test_device_missing_from_cdl_fails(tech):
    edited = plan("nelo_inv_1", top=["MPX"])
    with pytest.raises(draw.LayoutError, match="MPX is not in the CDL of nelo_inv_1"):
        drawing(tech, "nelo_inv_1", edited).draw()


def test_device_in_wrong_band_fails(tech):
    edited = plan("nelo_inv_1", top=["MN0"], bottom=["MP0"])
    with pytest.raises(draw.LayoutError, match="MN0 is a sg13_hv_nmos, the top band"):
        drawing(tech, "nelo_inv_1", edited).draw()


def test_gate_length_off_template_fails(tech):
    subcircuit = circuit("nelo_inv_1")
    subcircuit.devices["MN0"] = dataclasses.replace(subcircuit.devices["MN0"], length=0.50)
    with pytest.raises(draw.LayoutError, match="MN0: L = 0.5 is not the template's"):
        drawing(tech, "nelo_inv_1", plans.PLANS["nelo_inv_1"], subcircuit).draw()


def test_device_left_unplaced_fails(tech):
    edited = plan("nelo_inv_lc_1", bottom=["MN0"])
    with pytest.raises(draw.LayoutError, match=r"devices not placed: \['MNL'\]"):
        drawing(tech, "nelo_inv_lc_1", edited).draw()


# ------------------------------------------------------------- pin faults ---

@pytest.mark.parametrize("pin, message", [
    (Pin("N1", 1.68, (4, 6)),  "pin N1 is not a port of nelo_inv_lc_1"),
    (Pin("Y", 2.16, (1, 10)),  "pin Y reaches a track next to a rail"),
    (Pin("Y", 2.16, (2, 11)),  "pin Y reaches a track next to a rail"),
    (Pin("Y", 2.15, (2, 10)),  "pin Y at x = 2.15 is off the Metal2 tracks"),
    (Pin("Y", 2.17, (2, 10)),  "pin Y at x = 2.17 is off the Metal2 tracks"),
])
def test_pin_fault_fails(tech, pin, message):
    edited = plan("nelo_inv_lc_1", pins=[Pin("A", 0.72, (4, 6)), pin])
    with pytest.raises(draw.LayoutError, match=message):
        drawing(tech, "nelo_inv_lc_1", edited).draw()


# ---------------------------------------------------------- Metal1 shorts ---

def test_wire_joining_two_nets_fails(tech):
    edited = plan("nelo_inv_1")
    edited.wires.append(Wire("Y", [(1.20, 2.10), (0.72, 2.10)]))
    with pytest.raises(draw.LayoutError, match=r"Metal1 joins \['A', 'Y'\] in nelo_inv_1"):
        drawing(tech, "nelo_inv_1", edited).draw()


def test_lector_wire_onto_output_fails(tech):
    edited = plan("nelo_inv_lc_1")
    edited.wires[0].points[-1] = (1.68, 1.20)
    edited.wires[0].points.append((2.16, 1.20))
    with pytest.raises(draw.LayoutError, match=r"Metal1 joins \['N1', 'Y'\]"):
        drawing(tech, "nelo_inv_lc_1", edited).draw()


# ------------------------------------------------------- shared diffusion ---

# The contacts of a node between two devices of unequal width must fit the
# narrower one, whichever side it is on.
@pytest.mark.parametrize("left, right", [(0.80, 0.50), (0.50, 0.80)])
def test_shared_node_fits_narrower_device(tech, left, right):
    subcircuit = copy.deepcopy(circuit("nelo_inv_lc_1"))
    subcircuit.devices["MN0"].width = left
    subcircuit.devices["MNL"].width = right
    cell = drawing(tech, "nelo_inv_lc_1", plan("nelo_inv_lc_1"), subcircuit).draw()
    node_x = tech.devices.first_gate_x + tech.devices.gate_pitch / 2
    lowest = tech.devices.nmos_top - min(left, right) + tech.rules.activ_cont
    contacts = [shape for net, shape in cell.contacts if net == "N2"
                and abs(shape.center().x * draw.DBU - node_x) < 1e-6
                and shape.top * draw.DBU < tech.devices.nmos_top]
    assert len(contacts) == 1
    assert contacts[0].bottom * draw.DBU >= lowest - 1e-6


# ------------------------------------------------------ diffusion chains ---

def names(sides):
    return [net for pair in sides for net in pair]


# The PMOS of the plain NAND2 chain either way round, so the supply-left
# order must win whichever way each device is written.
@pytest.mark.parametrize("flip", [(), ("MPA",), ("MPB",), ("MPA", "MPB")])
def test_chain_takes_the_supply_at_its_left_end(flip):
    subcircuit = copy.deepcopy(circuit("nelo_nand2_1"))
    for name in flip:
        device = subcircuit.devices[name]
        device.drain, device.source = device.source, device.drain
    run = [subcircuit.devices["MPA"], subcircuit.devices["MPB"]]
    assert names(draw.CellDrawing.orient_run(run)) == ["VDD", "Y", "Y", "VDD"]


def test_chain_with_a_supply_only_at_its_right_end():
    subcircuit = circuit("nelo_nand2_1")
    run = [subcircuit.devices["MNA"], subcircuit.devices["MNB"]]
    assert names(draw.CellDrawing.orient_run(run)) == ["Y", "NS", "NS", "VSS"]


def test_lector_chain_has_one_order():
    subcircuit = circuit("nelo_nand2_lc_1")
    run = [subcircuit.devices[name] for name in ("MPB", "MPA", "MPL")]
    assert names(draw.CellDrawing.orient_run(run)) == ["N1", "VDD", "VDD", "N1", "N1", "Y"]


def test_chain_without_shared_diffusion_fails(tech):
    edited = plan("nelo_nand2_lc_1", top=["MPB", "MPL", "MPA"])
    with pytest.raises(draw.LayoutError, match="share no diffusion in turn"):
        drawing(tech, "nelo_nand2_lc_1", edited).draw()


# ------------------------------------------------------- rail clearance ---

def straps(cell, net):
    return [strap for strap in cell.straps if strap[0] == net]


def test_signal_strap_keeps_clear_of_the_rail(tech):
    """The 1.10 um NMOS reaches 0.08 um from the VSS rail, closer than M1.b."""
    cell = drawing(tech, "nelo_nand2_1", plan("nelo_nand2_1")).draw()
    rail_top = tech.rails.width / 2
    bottoms = [strap[2] for strap in straps(cell, "Y") if strap[4] < tech.devices.nmos_top + 0.1]
    assert len(bottoms) == 1
    assert bottoms[0] >= rail_top + tech.rules.m1_space - 1e-9
    assert bottoms[0] < rail_top + tech.rules.m1_space + tech.rules.cont_space


@pytest.mark.parametrize("width, fits", [(0.30, True), (0.29, False)])
def test_contact_room_just_past_the_limit(tech, width, fits):
    subcircuit = copy.deepcopy(circuit("nelo_nand2_1"))
    subcircuit.devices["MNA"].width = width
    cell = drawing(tech, "nelo_nand2_1", plan("nelo_nand2_1"), subcircuit)
    if fits:
        cell.draw()
    else:
        with pytest.raises(draw.LayoutError, match="no room for a contact on Y"):
            cell.draw()
