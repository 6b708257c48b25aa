# ----------------------------------------------------------------------------
# lef.py    LEF abstracts from cell GDS and the row template
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tech import template    # noqa: E402

SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(RuntimeError):
    pass


# ---------------------------------------------------------------- inputs ---

def pin_directions(cdl_path, cell):
    """Port order and direction from the .PININFO line of the CDL."""
    text = pathlib.Path(cdl_path).read_text()
    ports = None
    info = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
        elif inside and words[0].upper() == "*.PININFO":
            for item in words[1:]:
                name, _, kind = item.partition(":")
                if kind not in DIRECTIONS:
                    raise LefError(f"{cdl_path}: cannot read the pin entry {item!r}")
                info[name] = DIRECTIONS[kind]
    if ports is None:
        raise LefError(f"{cdl_path} holds no subcircuit {cell}")
    missing = [port for port in ports if port not in info]
    if missing:
        raise LefError(f"{cdl_path}: no direction for {missing}")
    return ports, info


def read_cell(gds_path, cell):
    layout = db.Layout()
    layout.read(str(gds_path))
    if not layout.has_cell(cell):
        raise LefError(f"{gds_path} holds no cell {cell}")
    return layout, layout.cell(cell)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    for shape in cell.begin_shapes_rec(index).each():
        if shape.shape().is_text():
            text = shape.shape().text.transformed(shape.trans())
            found.append((text.string, text.x, text.y))
    return found


# ---------------------------------------------------------------- output ---

def um(value, dbu):
    return f"{value * dbu:.3f}"


def shape_lines(polygon, dbu, indent):
    if polygon.is_box():
        b = polygon.bbox()
        return [f"{indent}RECT {um(b.left, dbu)} {um(b.bottom, dbu)} "
                f"{um(b.right, dbu)} {um(b.top, dbu)} ;"]
    points = " ".join(f"{um(p.x, dbu)} {um(p.y, dbu)}" for p in polygon.each_point_hull())
    return [f"{indent}POLYGON {points} ;"]


def write_macro(tech, gds_path, cdl_path, cell, tap=False):
    layout, top = read_cell(gds_path, cell)
    dbu = layout.dbu
    ports, directions = pin_directions(cdl_path, cell)
    metal1 = region(layout, top, tech.layer("Metal1"))
    metal2 = region(layout, top, tech.layer("Metal2"))
    pin_marks = region(layout, top, tech.layer("Metal1_pin"))
    found = labels(layout, top, tech.layer("Metal1_text"))

    # pins
    used = db.Region()
    pins = {}
    for name, x, y in found:
        if name not in ports:
            raise LefError(f"{gds_path}: label {name} is not a port of {cell}")
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if (pin_marks & spot).is_empty():
            raise LefError(f"{gds_path}: label {name} lies off the Metal1 pin layer")
        shapes = metal1.interacting(spot)
        if shapes.is_empty():
            raise LefError(f"{gds_path}: label {name} lies on no Metal1")
        for other, taken in pins.items():
            if other != name and not (taken & shapes).is_empty():
                raise LefError(f"{gds_path}: labels {other} and {name} lie on one Metal1 shape")
        pins[name] = pins.get(name, db.Region()) + shapes
        used += shapes
    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"{gds_path}: no Metal1 label for {missing}")

    # frame
    boundary = region(layout, top, tech.layer("prBoundary")).bbox()
    height = round(boundary.height() * dbu, 3)
    if boundary.left != 0 or boundary.bottom != 0 or abs(height - tech.site.height) > 1e-6:
        raise LefError(f"{gds_path}: boundary {boundary} does not fit the template's row")
    sites = boundary.width() * dbu / tech.site.width
    if abs(sites - round(sites)) > 1e-6:
        raise LefError(f"{gds_path}: width is not a whole number of sites")

    lines = [f"MACRO {cell}",
             f"  CLASS {macro_class(tap, directions)} ;",
             f"  ORIGIN 0 0 ;",
             f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {um(boundary.width(), dbu)} BY {um(boundary.height(), dbu)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {tech.site.name} ;"]
    for name in ports:
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {directions[name]} ;")
        if name in SUPPLY_USE:
            lines.append(f"    USE {SUPPLY_USE[name]} ;")
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        for polygon in pins[name].merged().each():
            lines += shape_lines(polygon, dbu, "        ")
        lines.append("    END")
        lines.append(f"  END {name}")
    rest = {"Metal1": metal1 - used, "Metal2": metal2}
    if any(not shapes.is_empty() for shapes in rest.values()):
        lines.append("  OBS")
        for layer_name, shapes in rest.items():
            if shapes.is_empty():
                continue
            lines.append(f"    LAYER {layer_name} ;")
            for polygon in shapes.merged().each():
                lines += shape_lines(polygon, dbu, "      ")
        lines.append("  END")
    lines.append(f"END {cell}")
    return lines


def macro_class(tap, directions):
    """WELLTAP for the tap, SPACER for a cell of supply pins alone."""
    if tap:
        return "CORE WELLTAP"
    if all(name in SUPPLY_USE for name in directions):
        return "CORE SPACER"
    return "CORE"


def header(source):
    return ["# Generated by views/lef.py from " + source + ". Do not edit.",
            "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def write_cell_lef(tech, gds_path, cdl_path, cell, out_path):
    tap = cell == tech.tap.cell
    lines = header(f"{pathlib.Path(gds_path).name} and tech/template.toml")
    lines += write_macro(tech, gds_path, cdl_path, cell, tap)
    lines += ["", "END LIBRARY", ""]
    pathlib.Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out_path).write_text("\n".join(lines))


def write_site_lef(tech, out_path):
    site = tech.site
    lines = header("tech/template.toml")
    lines += [f"SITE {site.name}",
              "  CLASS CORE ;",
              "  SYMMETRY Y ;",
              f"  SIZE {site.width:.3f} BY {site.height:.3f} ;",
              f"END {site.name}", "", "END LIBRARY", ""]
    pathlib.Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out_path).write_text("\n".join(lines))


# ----------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF abstracts of nelo cells.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--cdl", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lef"))
    args = parser.parse_args(argv)
    tech = template.load()
    out = pathlib.Path(args.out)
    write_site_lef(tech, out / f"{tech.site.name}.lef")
    for cell in args.cells:
        write_cell_lef(tech, pathlib.Path(args.gds) / f"{cell}.gds",
                       pathlib.Path(args.cdl) / f"{cell}.cdl", cell, out / f"{cell}.lef")
        print(f"lef: {cell}")


if __name__ == "__main__":
    main()
