# ----------------------------------------------------------------------------
# test_lef.py    LEF writer on a small case and drawn cells
# ----------------------------------------------------------------------------

import copy
import pathlib
import tomllib

import klayout.db as db
import pytest

from layout import draw
from tech import template
from views import lef

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CASE = tomllib.loads((CASES / "lef_small_cell.toml").read_text())
CELL = CASE["cell"]


# --------------------------------------------------------------- helpers ---

@pytest.fixture(scope="module")
def tech():
    return template.load()


def draw_gds(tech, case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    for layer, rects in case["rects"].items():
        index = layout.layer(*tech.layer(layer))
        for x1, y1, x2, y2 in rects.values():
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    index = layout.layer(*tech.layer("Metal1_text"))
    for net, (x, y) in case["labels"].items():
        cell.shapes(index).insert(db.DText(net, x, y))
    layout.write(str(path))
    return path


def write_lef(tech, tmp_path, case=CASE, cdl_text=None):
    gds = draw_gds(tech, case, tmp_path / f"{CELL}.gds")
    cdl = CASES / f"{CELL}.cdl"
    if cdl_text is not None:
        cdl = tmp_path / f"{CELL}.cdl"
        cdl.write_text(cdl_text)
    out = tmp_path / f"{CELL}.lef"
    lef.write_cell_lef(tech, gds, cdl, CELL, out)
    return out.read_text()


def rect(box):
    return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"


def geometry(text):
    """Map each PIN name and OBS to its layers and their shape lines."""
    blocks = {}
    block = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            block = blocks.setdefault(words[1], {})
        elif words == ["OBS"]:
            block = blocks.setdefault("OBS", {})
        elif words[:1] == ["LAYER"] and block is not None:
            layer = block.setdefault(words[1], [])
        elif words[:1] in (["RECT"], ["POLYGON"]):
            layer.append(line.strip())
        elif words[:1] == ["END"] and len(words) == 2:
            block = None
    return blocks


# ------------------------------------------------------------- abstract ---

def test_lef_matches_expected(tech, tmp_path):
    assert write_lef(tech, tmp_path) == (CASES / f"{CELL}.lef").read_text()


def test_ports_and_obstructions(tech, tmp_path):
    blocks = geometry(write_lef(tech, tmp_path))
    metal1, metal2 = CASE["rects"]["Metal1"], CASE["rects"]["Metal2"]
    assert list(blocks) == ["Y", "A", "VDD", "VSS", "OBS"]
    assert blocks["A"] == {"Metal1": [rect(metal1["a_pin"])]}
    assert blocks["VDD"] == {"Metal1": [rect(metal1["vdd_rail"])]}

    # Y is two pieces, merged
    assert blocks["Y"] == {"Metal1": [rect(CASE["rects"]["Metal1_pin"]["y_pin"])]}

    # VSS port holds its strap as well as the rail
    [vss] = blocks["VSS"]["Metal1"]
    assert vss.startswith("POLYGON") and "0.200 1.300 0.360 1.300" in vss

    assert blocks["OBS"] == {"Metal1": [rect(metal1["n1_wire"])],
                             "Metal2": [rect(metal2["jumper"])]}


# ---------------------------------------------------------------- faults ---

def missing_label(case):
    del case["labels"]["A"]


def label_off_pin_layer(case):
    case["labels"]["A"] = [0.280, 3.500]


def label_off_metal1(case):
    del case["rects"]["Metal1"]["a_pin"]


def label_not_port(case):
    case["labels"]["N1"] = [0.280, 3.500]


def two_labels_one_shape(case):
    case["labels"]["A"] = [1.200, 1.000]


def boundary_off_sites(case):
    case["rects"]["prBoundary"]["frame"] = [0.000, 0.000, 1.500, 5.040]


def boundary_off_row(case):
    case["rects"]["prBoundary"]["frame"] = [0.000, 0.000, 1.440, 5.000]


@pytest.mark.parametrize("change, message", [
    (missing_label,       r"no Metal1 label for \['A'\]"),
    (label_off_pin_layer, "label A lies off the Metal1 pin layer"),
    (label_off_metal1,    "label A lies on no Metal1"),
    (label_not_port,      "label N1 is not a port"),
    (two_labels_one_shape, "labels (A and Y|Y and A) lie on one Metal1 shape"),
    (boundary_off_sites,  "width is not a whole number of sites"),
    (boundary_off_row,    "does not fit the template's row"),
])
def test_drawing_fault_fails(tech, tmp_path, change, message):
    case = copy.deepcopy(CASE)
    change(case)
    with pytest.raises(lef.LefError, match=message):
        write_lef(tech, tmp_path, case)


def test_port_without_pininfo_fails(tech, tmp_path):
    text = (CASES / f"{CELL}.cdl").read_text()
    edited = text.replace(" Y:O", "")
    assert edited != text
    with pytest.raises(lef.LefError, match=r"no direction for \['Y'\]"):
        write_lef(tech, tmp_path, cdl_text=edited)


# ---------------------------------------------------------------- classes ---

@pytest.fixture(scope="module")
def drawn(tech, tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    for cell in ("nelo_fill_1", "nelo_fill_4", "nelo_tiehi", "nelo_tielo", "nelo_buf_2",
                 "nelo_tap"):
        draw.build(cell, out, tech)
    return out


def macro_text(tech, folder, cell, out_dir):
    out = out_dir / f"{cell}.lef"
    lef.write_cell_lef(tech, folder / f"{cell}.gds", draw.ROOT / "cells" / f"{cell}.cdl",
                       cell, out)
    return out.read_text()


@pytest.mark.parametrize("cell, kind", [
    ("nelo_fill_1", "CORE SPACER"),
    ("nelo_fill_4", "CORE SPACER"),
    ("nelo_tiehi",  "CORE"),
    ("nelo_tielo",  "CORE"),
    ("nelo_buf_2",  "CORE"),
    ("nelo_tap",    "CORE WELLTAP"),
])
def test_macro_class_of_drawn_cells(tech, drawn, tmp_path, cell, kind):
    text = macro_text(tech, drawn, cell, tmp_path)
    classes = [line.strip() for line in text.splitlines() if line.strip().startswith("CLASS")]
    assert classes == [f"CLASS {kind} ;"]


def test_filler_abstract_holds_the_rails_alone(tech, drawn, tmp_path):
    blocks = geometry(macro_text(tech, drawn, "nelo_fill_1", tmp_path))
    assert blocks == {"VDD": {"Metal1": [rect((0.0, 4.82, 0.48, 5.26))]},
                      "VSS": {"Metal1": [rect((0.0, -0.22, 0.48, 0.22))]}}


# One signal pin among the supplies makes a cell CORE, wherever it stands,
# and the tap stays WELLTAP whatever pins it has.
@pytest.mark.parametrize("tap, names, kind", [
    (False, ["VDD", "VSS"],           "CORE SPACER"),
    (False, ["L_HI", "VDD", "VSS"],   "CORE"),
    (False, ["VDD", "VSS", "L_LO"],   "CORE"),
    (False, ["VDD", "L_HI", "VSS"],   "CORE"),
    (True,  ["VDD", "VSS"],           "CORE WELLTAP"),
    (True,  ["A", "VDD", "VSS"],      "CORE WELLTAP"),
])
def test_macro_class_rules(tap, names, kind):
    directions = {name: "INOUT" if name in lef.SUPPLY_USE else "OUTPUT" for name in names}
    assert lef.macro_class(tap, directions) == kind


def test_filler_netlist_with_a_signal_port_fails(tech, drawn, tmp_path):
    """A filler GDS carries no signal label, so a port added to its CDL cannot pass."""
    text = (draw.ROOT / "cells" / "nelo_fill_1.cdl").read_text()
    edited = text.replace(".SUBCKT nelo_fill_1 VDD VSS", ".SUBCKT nelo_fill_1 A VDD VSS")
    edited = edited.replace("*.PININFO VDD:B", "*.PININFO A:I VDD:B")
    assert "nelo_fill_1 A VDD VSS" in edited and "A:I" in edited
    cdl_path = tmp_path / "nelo_fill_1.cdl"
    cdl_path.write_text(edited)
    with pytest.raises(lef.LefError, match=r"no Metal1 label for \['A'\]"):
        lef.write_cell_lef(tech, drawn / "nelo_fill_1.gds", cdl_path, "nelo_fill_1",
                           tmp_path / "nelo_fill_1.lef")
