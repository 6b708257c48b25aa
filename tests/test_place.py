# ----------------------------------------------------------------------------
# test_place.py    gate-column placer
# ----------------------------------------------------------------------------

import copy
import dataclasses
import pathlib

import pytest

from layout import cdl, place
from tech import template

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def tech():
    return template.load()


def read(name):
    return cdl.read(CASES / f"{name}.cdl", name)


def reversed_devices(circuit):
    flipped = copy.deepcopy(circuit)
    flipped.devices = dict(reversed(list(circuit.devices.items())))
    return flipped


def layout_of(placement):
    return [(c.top.name if c.top else None, c.bottom.name if c.bottom else None,
             c.top_sides, c.bottom_sides, c.x) for c in placement.columns]


def nmos(name, width, drain="Y", gate="A", source="VSS"):
    return cdl.Device(name, drain, gate, source, "VSS", "sg13_hv_nmos", width, 0.45)


def pmos(name, width, drain="Y", gate="A", source="VDD"):
    return cdl.Device(name, drain, gate, source, "VDD", "sg13_hv_pmos", width, 0.45)


# ---------------------------------------------------------- device order ---

def test_both_device_orders_give_the_same_columns(tech):
    circuit = read("place_and2")
    forward = place.place(tech, circuit)
    backward = place.place(tech, reversed_devices(circuit))
    assert layout_of(forward) == layout_of(backward)
    assert forward.sites == 7


def test_and2_shares_diffusion_in_both_bands(tech):
    placement = place.place(tech, read("place_and2"))
    for band in ("top", "bottom"):
        sides = [c.sides(band) for c in placement.columns]
        assert all(left[1] == right[0] for left, right in zip(sides, sides[1:]))


# -------------------------------------------------------------- fingers ---

@pytest.mark.parametrize("width, count, finger", [
    (1.10, 1, 1.10),
    (2.20, 2, 1.10),
    (2.205, 3, 0.735),
    (0.40, 1, 0.40),
])
def test_nmos_folds_into_the_fewest_fingers(width, count, finger):
    fingers = place.fold(nmos("MN0", width), 1.10)
    assert len(fingers) == count
    assert all(f.width == pytest.approx(finger) for f in fingers)
    assert sum(f.width for f in fingers) == pytest.approx(width, rel=0.01)


@pytest.mark.parametrize("width, count", [(2.09, 1), (2.10, 2), (4.18, 2), (4.185, 3)])
def test_pmos_folds_at_its_band(tech, width, count):
    band = tech.devices.pmos_top - tech.devices.pmos_bottom
    assert len(place.fold(pmos("MP0", width), band)) == count


def test_wide_nmos_fingers_share_their_output(tech):
    placement = place.place(tech, read("place_wide_inv"))
    bottoms = [c.bottom for c in placement.columns]
    assert sorted(d.name for d in bottoms) == ["MN0.1", "MN0.2"]
    assert [c.top.name if c.top else None for c in placement.columns].count("MP0") == 1
    sides = [c.bottom_sides for c in placement.columns]
    assert sides[0][1] == sides[1][0]
    assert placement.sites == 5


def test_buffer_output_fingers_share_their_output(tech):
    """The 3.60 um PMOS and 1.60 um NMOS of nelo_buf_2 fold into two columns."""
    circuit = cdl.read(ROOT / "cells" / "nelo_buf_2.cdl")
    forward = place.place(tech, circuit)
    assert layout_of(forward) == layout_of(place.place(tech, reversed_devices(circuit)))
    assert forward.sites == 7
    fingers = [c for c in forward.columns if c.top.gate == "XN"]
    assert sorted((c.top.name, c.bottom.name) for c in fingers) == [("MP1.1", "MN1.1"),
                                                                    ("MP1.2", "MN1.2")]
    assert all(c.top.width == pytest.approx(1.80) and c.bottom.width == pytest.approx(0.80)
               for c in fingers)
    first, second = sorted(fingers, key=lambda c: c.x)
    assert first.top_sides[1] == second.top_sides[0] == "X"
    assert first.bottom_sides[1] == second.bottom_sides[0] == "X"


# --------------------------------------------------------------- columns ---

def test_lector_transistors_share_a_split_column(tech):
    circuit = cdl.read(ROOT / "cells" / "nelo_inv_lc_1.cdl")
    placement = place.place(tech, circuit)
    pairs = {(c.top.name, c.bottom.name) for c in placement.columns}
    assert pairs == {("MP0", "MN0"), ("MPL.1", "MNL.1"), ("MPL.2", "MNL.2")}


def test_pairing_follows_the_stage_in_both_name_orders(tech):
    """Two gates of one net: each PMOS joins the NMOS of its own stage."""
    devices = [pmos("MP1", 1.8, drain="Y1", gate="G"), nmos("MN1", 0.8, drain="Y1", gate="G"),
               pmos("MP2", 1.8, drain="Y2", gate="G"), nmos("MN2", 0.8, drain="Y2", gate="G")]
    for names in (("MN1", "MN2"), ("MN2", "MN1")):
        renamed = list(devices)
        renamed[1] = dataclasses.replace(devices[1], name=names[0])
        renamed[3] = dataclasses.replace(devices[3], name=names[1])
        columns = place.make_columns(renamed, "sg13_hv_pmos")
        pairs = {(c.top.drain, c.bottom.drain) for c in columns}
        assert pairs == {("Y1", "Y1"), ("Y2", "Y2")}


# -------------------------------------------------------------- ordering ---

def chain_columns():
    """Three columns with no shared diffusion: a drives b drives c."""
    a = place.Column(pmos("MPA", 1.8, drain="P1", gate="N0"), None)
    b = place.Column(pmos("MPB", 1.8, drain="P2", gate="P1"), None)
    c = place.Column(pmos("MPC", 1.8, drain="P3", gate="P2"), None)
    return [a, b, c]


@pytest.mark.parametrize("given", [(0, 1, 2), (0, 2, 1), (2, 0, 1), (1, 2, 0)])
def test_order_puts_the_middle_stage_between(given):
    columns = chain_columns()
    ordered = place.order([columns[k] for k in given])
    assert ordered[1].top.name == "MPB"


@pytest.mark.parametrize("given", [(0, 1, 2), (2, 1, 0)])
def test_order_takes_the_narrowest_in_both_orders(tech, given):
    circuit = read("place_and2")
    columns = place.make_columns(list(circuit.devices.values()), "sg13_hv_pmos")
    ordered = place.order([columns[k] for k in given])
    steps = [place.step((a.top_sides, a.bottom_sides), (b.top_sides, b.bottom_sides))
             for a, b in zip(ordered, ordered[1:])]
    assert steps == [2, 2]


def test_fixed_order_is_kept(tech):
    """The inverter between the NAND2 gates costs one diffusion break."""
    circuit = read("place_and2")
    placement = place.place(tech, circuit, column_order=["MPA", "MPX", "MPB"])
    assert [c.top.name for c in placement.columns] == ["MPA", "MPX", "MPB"]
    assert placement.sites == 8


def lct_columns():
    """A stage of gate A and a split LCT column whose NMOS never shares."""
    stage = place.Column(pmos("MPA", 1.8, drain="N1"), nmos("MNA", 1.1, drain="N2"))
    lct = place.Column(pmos("MPL", 1.8, drain="Y", gate="N2", source="N1"),
                       nmos("MNL", 1.1, drain="Y", gate="N1", source="N3"))
    return [stage, lct]


# The NMOS band breaks between the two columns whichever way MNL turns, so
# the step is three sites either way, and MPL turns to share N1 with MPA.
@pytest.mark.parametrize("given", [(0, 1), (1, 0)])
def test_band_shares_where_the_other_band_breaks(given):
    columns = lct_columns()
    ordered = place.order([columns[k] for k in given])
    assert [c.top.name for c in ordered] == ["MPA", "MPL"]
    assert steps_of(ordered) == [3]
    assert ordered[0].top_sides == ("VDD", "N1")
    assert ordered[1].top_sides == ("N1", "Y")


@pytest.mark.parametrize("order_names, message", [
    (["MPX", "MPB", "MPQ"], "MPQ is not a device of place_and2"),
    (["MPX", "MNX", "MPA", "MPB"], "MNX names a column twice"),
    (["MPX", "MPA"], r"leaves out \['MNB', 'MPB'\]"),
])
def test_bad_column_order_fails(tech, order_names, message):
    with pytest.raises(place.LayoutError, match=message):
        place.place(tech, read("place_and2"), column_order=order_names)


def steps_of(ordered):
    return [place.step((a.top_sides, a.bottom_sides), (b.top_sides, b.bottom_sides))
            for a, b in zip(ordered, ordered[1:])]


@pytest.mark.parametrize("beam, width", [(1, None), (2, 4), (3, 4)])
def test_beam_search_against_the_full_programme(beam, width):
    """A beam of one is greedy and may miss; two already find the narrow AND2."""
    circuit = read("place_and2")
    columns = place.make_columns(list(circuit.devices.values()), "sg13_hv_pmos")
    exact = sum(steps_of(place.order(columns)))
    found = sum(steps_of(place.order(columns, beam=beam)))
    assert found >= exact
    if width is not None:
        assert found == exact == width


def test_many_columns_take_the_beam(tech):
    forward = place.place(tech, read("place_and2"), max_columns=2)
    assert forward.sites == 7


# ---------------------------------------------------------------- faults ---

def test_gate_length_off_template_fails(tech):
    circuit = read("place_wide_inv")
    circuit.devices["MP0"] = dataclasses.replace(circuit.devices["MP0"], length=0.50)
    with pytest.raises(place.LayoutError, match="MP0: L = 0.5 is not the template's"):
        place.place(tech, circuit)


def test_foreign_model_fails(tech):
    circuit = read("place_wide_inv")
    circuit.devices["MP0"] = dataclasses.replace(circuit.devices["MP0"], model="nokit_pmos")
    with pytest.raises(place.LayoutError, match="nokit_pmos is not a device of the template"):
        place.place(tech, circuit)
