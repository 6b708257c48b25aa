# ----------------------------------------------------------------------------
# lclayout_run.py    nelo cells drawn by lclayout, framed by draw.py
# ----------------------------------------------------------------------------
#
# Runs with the interpreter of .venv-lclayout, which holds lclayout 0.0.18
# and klayout 0.29:
#
#   .venv-lclayout/bin/python layout/lclayout_run.py nelo_inv_1 --out build/lclayout

import argparse
import ctypes
import logging
import math
import os
import pathlib
import sys
import tempfile
import time

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import cdl, place, plans           # noqa: E402
from layout.draw import CellDrawing, DBU       # noqa: E402
from tech import template                      # noqa: E402

try:
    from lclayout import tech_util
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import DijkstraRouter
    from lclayout.lvs import lvs
    from lclayout.place.meta_placer import MetaTransistorPlacer
    from lclayout.standalone import LcLayout
except ImportError as error:
    sys.exit(f"lclayout_run: {error}; run with .venv-lclayout/bin/python")

# lclayout 0.0.18 fills notches with Region += shape, which klayout 0.30
# refuses for PolygonWithProperties, so pip's newest klayout must be
# replaced with a 0.29 release in the venv.
if tuple(int(part) for part in db.__version__.split(".")[:2]) >= (0, 30):
    sys.exit(f"lclayout_run: klayout {db.__version__} breaks lclayout 0.0.18; "
             "pip install klayout==0.29.12 into .venv-lclayout")

TECH_FILE = pathlib.Path(__file__).with_name("lclayout_tech.py")
SUPPLIES = ("VDD", "VSS")
HASH_SEED = "0"
PINNED = "NELO_LCLAYOUT_PINNED"
ADDR_NO_RANDOMIZE = 0x0040000


class LclayoutError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist ---

def spice_text(tech, circuit):
    """SPICE deck for lclayout, with the models renamed NMOS and PMOS.

    lclayout takes the channel type from the first letter of the model
    name, which makes every sg13_hv_* device a PMOS.
    """
    models = {tech.devices.nmos: "NMOS", tech.devices.pmos: "PMOS"}
    lines = [f"* {circuit.name} for lclayout", f".SUBCKT {circuit.name} {' '.join(circuit.ports)}"]
    for device in circuit.devices.values():
        if device.model not in models:
            raise LclayoutError(f"{device.name}: model {device.model} is not a template device")
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{models[device.model]} W={device.width}u L={device.length}u")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def folded(tech, circuit):
    """The circuit with every device wider than its band split as place.py does.

    lclayout draws each device in one piece, so a PMOS wider than its band
    runs into the NMOS band and its router stops on a shared diffusion node.
    """
    devices = tech.devices
    limits = {devices.pmos: devices.pmos_top - devices.pmos_bottom,
              devices.nmos: devices.nmos_top - devices.nmos_bottom}
    fingers = {}
    for device in circuit.devices.values():
        if device.model not in limits:
            raise LclayoutError(f"{device.name}: model {device.model} is not a template device")
        for finger in place.fold(device, limits[device.model]):
            fingers[finger.name] = finger
    return cdl.Subcircuit(circuit.name, list(circuit.ports), fingers)


# -------------------------------------------------------------- generator ---

class RowCellLayout(LcLayout):
    """lclayout without its well taps, which the row's nelo_tap cells provide."""

    def _08_2_insert_well_taps(self, vdd_net, gnd_net):
        pass

    def _08_03_connect_well_taps(self, gnd_net, vdd_net):
        pass


def run_lclayout(cell, netlist, work_dir, tech_file=TECH_FILE, placement=None):
    lc_tech = tech_util.load_tech_file(str(tech_file))
    layout = db.Layout()
    router = HVGraphRouter(PathFinderGraphRouter(DijkstraRouter(), max_iterations=1000),
                           orientation_change_penalty=lc_tech.orientation_change_penalty)
    layouter = RowCellLayout(tech=lc_tech, layout=layout, placer=MetaTransistorPlacer(),
                             router=router)
    top, pins, _ = layouter.create_cell_layout(cell, str(netlist), placement)

    # lclayout's own LVS; the SPICE reader upper-cases the circuit name
    reference = lvs.read_netlist_mos4_to_mos3(str(netlist))
    for circuit in list(reference.each_circuit()):
        if circuit.name.lower() != cell.lower():
            reference.remove(circuit)
    extracted = lvs.extract_netlist(layout, top)
    matched = lvs.compare_netlist(extracted, reference)

    for writer in lc_tech.output_writers:
        writer.write_layout(layout=layout, pin_geometries=pins, top_cell=top,
                            output_dir=str(work_dir))
    return pathlib.Path(work_dir) / f"{cell}.gds", matched


# ------------------------------------------------------------------ frame ---

def read_generated(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise LclayoutError(f"{path} holds no cell {cell}")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[(info.layer, info.datatype)] = index
    return layout, top, found


def frame(tech, circuit, generated, out_path):
    layout, top, found = read_generated(generated, circuit.name)
    scale = layout.dbu / DBU

    def region(name):
        key = tech.layer(name)
        if key not in found:
            return db.Region()
        return db.Region(top.begin_shapes_rec(found[key])).transformed(db.ICplxTrans(scale))

    boundary = region("prBoundary").bbox()
    width = boundary.width() * DBU
    sites = width / tech.site.width
    if boundary.left != 0 or boundary.bottom != 0 or not math.isclose(sites, round(sites)):
        raise LclayoutError(f"{circuit.name}: boundary {boundary} is not a whole number of sites")
    if not math.isclose(boundary.height() * DBU, tech.site.height):
        raise LclayoutError(f"{circuit.name}: height {boundary.height() * DBU} is not the row's")

    drawing = CellDrawing(tech, circuit, plans.Plan(sites=round(sites)))
    drawing.draw_frame()

    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
        shapes = region(name)
        if not shapes.is_empty():
            drawing.add(name, shapes)

    # signal pins on the Metal1 piece under each of lclayout's labels
    metal = drawing.shapes["Metal1"].merged()
    texts = tech.layer("Metal1_text")
    labels = {}
    if texts in found:
        for shape in top.shapes(found[texts]).each():
            if shape.is_text():
                point = shape.text_pos * scale
                labels.setdefault(shape.text_string, db.Point(round(point.x), round(point.y)))
    for port in circuit.ports:
        if port in SUPPLIES:
            continue
        if port not in labels:
            raise LclayoutError(f"{circuit.name}: lclayout left no label for {port}")
        point = labels[port]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        piece = metal.interacting(probe)
        if piece.is_empty():
            raise LclayoutError(f"{circuit.name}: no Metal1 under the {port} label")
        drawing.add("Metal1_pin", piece)
        drawing.labels.append((port, point.x * DBU, point.y * DBU))

    drawing.write(out_path)
    return round(sites)


# ------------------------------------------------------------------- main ---

def pin_hashing():
    """Restart once with a fixed hash seed and no address randomisation.

    lclayout's placer and router iterate over sets that hold strings and
    None, whose hash follows its address on Python 3.11. Either one
    changes the placement, the routing time and, rarely, leaves a net open.
    """
    if os.environ.get(PINNED):
        return
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        persona = libc.personality(0xFFFFFFFF)
        if persona != -1:
            libc.personality(persona | ADDR_NO_RANDOMIZE)
    except (OSError, AttributeError):
        pass
    os.execve(sys.executable, [sys.executable, *sys.argv],
              {**os.environ, "PYTHONHASHSEED": HASH_SEED, PINNED: "1"})


def build(cell, out_dir, tech=None, keep=None, tech_file=TECH_FILE, fold=False):
    tech = tech or template.load()
    circuit = cdl.read(ROOT / "cells" / f"{cell}.cdl", cell)
    if fold:
        circuit = folded(tech, circuit)
    with tempfile.TemporaryDirectory(prefix=f"lclayout-{cell}-") as scratch:
        work = pathlib.Path(keep) if keep else pathlib.Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        netlist = work / f"{cell}.sp"
        netlist.write_text(spice_text(tech, circuit))
        start = time.perf_counter()
        generated, matched = run_lclayout(cell, netlist, work, tech_file)
        seconds = time.perf_counter() - start
        if not matched:
            raise LclayoutError(f"lclayout's own LVS fails after {seconds:.1f} s")
        sites = frame(tech, circuit, generated, pathlib.Path(out_dir) / f"{cell}.gds")
    return {"cell": cell, "seconds": seconds, "lclayout_lvs": matched, "sites": sites}


def main(argv=None):
    if argv is None:
        pin_hashing()
    parser = argparse.ArgumentParser(description="Draw nelo cells with lclayout.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "lclayout"))
    parser.add_argument("--keep", help="folder for lclayout's netlist and raw GDS")
    parser.add_argument("--tech", default=str(TECH_FILE), help="lclayout technology file")
    parser.add_argument("--fold", action="store_true",
                        help="split devices wider than their band before lclayout")
    parser.add_argument("-v", "--verbose", action="store_true")
    args = parser.parse_args(argv)
    logging.basicConfig(format="%(module)16s %(levelname)8s: %(message)s",
                        level=logging.DEBUG if args.verbose else logging.WARNING)
    tech = template.load()
    failed = 0
    for cell in args.cells:
        keep = pathlib.Path(args.keep) / cell if args.keep else None
        start = time.perf_counter()
        try:
            result = build(cell, args.out, tech, keep, pathlib.Path(args.tech).resolve(),
                           args.fold)
        except Exception as error:    # lclayout raises bare exceptions and asserts
            failed += 1
            print(f"lclayout: {cell} failed after {time.perf_counter() - start:.1f} s: "
                  f"{type(error).__name__}: {error}")
            continue
        print(f"lclayout: {cell} in {result['seconds']:.1f} s, {result['sites']} sites, "
              "own LVS match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
