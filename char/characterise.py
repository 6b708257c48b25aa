# ----------------------------------------------------------------------------
# characterise.py    ngspice characterisation of extracted cells
# ----------------------------------------------------------------------------

import argparse
import json
import pathlib
import subprocess
import sys
import time

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from char import benches, library, sequential, spice
from char import liberty as grid

ROOT = library.ROOT


class CharError(RuntimeError):
    pass


# -------------------------------------------------------------- netlists ---

def extract(config, cells, folder):
    """Extracted netlists of the cells, written by signoff extract."""
    names = [cell.name for cell in cells]
    result = subprocess.run(["signoff", "extract", str(config)] + names, cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CharError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    return {cell.name: netlist(folder, cell) for cell in cells}


def netlist(folder, cell):
    """Extracted netlist of a cell, its ports in the order of the CDL.

    Every deck places the cell by the CDL's port order, so a netlist that
    orders them otherwise would wire the bench wrongly.
    """
    path = pathlib.Path(folder) / f"{cell.name}.spice"
    if not path.is_file():
        raise CharError(f"no extracted netlist {path}")
    heads = [line.split() for line in path.read_text().splitlines()]
    ports = [head[2:] for head in heads
             if len(head) >= 2 and head[0].lower() == ".subckt" and head[1] == cell.name]
    if not ports:
        raise CharError(f"{path} holds no subcircuit {cell.name}")
    if ports != [cell.ports]:
        raise CharError(f"{path}: subcircuit {cell.name} ports {ports}, "
                        f"expected {cell.ports}")
    return path


# ------------------------------------------------------------------ jobs ---

def jobs_of(cell, corner):
    """Every simulation of one cell at one corner, as plain tuples."""
    if cell.sequential:
        return latch_jobs(cell, corner)
    jobs = []
    for index, arc in enumerate(cell.arcs()):
        for edge in ("rise", "fall"):
            for slew_index, slew in enumerate(grid.SLEWS):
                for load_index, load in enumerate(grid.LOADS):
                    jobs.append(("arc", corner.name, cell.name,
                                 (index, edge, slew_index, load_index)))
    for vector in library.states(cell.inputs):
        jobs.append(("leakage", corner.name, cell.name, tuple(vector.items())))
    return jobs


def latch_jobs(cell, corner):
    """D and GATE arcs, setup, hold and pulse width, and every stored state."""
    jobs = []
    for pin in (cell.latch["data_in"], cell.latch["enable"]):
        for edge in ("rise", "fall"):
            for slew_index in range(len(grid.LATCH_SLEWS)):
                for load_index in range(len(grid.LATCH_LOADS)):
                    jobs.append(("latch_arc", corner.name, cell.name,
                                 (pin, edge, slew_index, load_index)))
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for data_index in range(len(grid.CONSTRAINT_SLEWS)):
                for gate_index in range(len(grid.CONSTRAINT_SLEWS)):
                    jobs.append(("check", corner.name, cell.name,
                                 (kind, edge, data_index, gate_index)))
    for edge in ("rise", "fall"):
        for gate_index in range(len(grid.CONSTRAINT_SLEWS)):
            jobs.append(("check", corner.name, cell.name, ("width", edge, gate_index, gate_index)))
    jobs.append(("closing", corner.name, cell.name, (grid.REFERENCE_SLEW,)))
    for state in cell.states():
        jobs.append(("state", corner.name, cell.name, tuple(state.items())))
    return jobs


def check_of(detail):
    kind, edge, data_index, gate_index = detail
    return sequential.Check(kind, edge, grid.CONSTRAINT_SLEWS[data_index] * 1e-9,
                            grid.CONSTRAINT_SLEWS[gate_index] * 1e-9)


WORKER = {}


def start_worker(cells, corners, netlists, folder):
    WORKER.update(cells=cells, corners=corners, netlists=netlists,
                  folder=spice.worker_folder(folder))


def run_job(job):
    kind, corner_name, cell_name, detail = job
    cell = WORKER["cells"][cell_name]
    corner = WORKER["corners"][corner_name]
    netlist_path = WORKER["netlists"][cell_name]
    folder = WORKER["folder"]
    try:
        if kind == "arc":
            index, edge, slew_index, load_index = detail
            arc = cell.arcs()[index]
            point = benches.ArcPoint(grid.SLEWS[slew_index] * 1e-9,
                                     grid.LOADS[load_index] * 1e-12,
                                     edge, arc.output_edge(edge))
            return job, benches.run_arc(folder, cell, netlist_path, corner, arc, point), None
        if kind == "latch_arc":
            pin, edge, slew_index, load_index = detail
            return job, sequential.run_latch_arc(
                folder, cell, netlist_path, corner, pin, edge,
                grid.LATCH_SLEWS[slew_index] * 1e-9, grid.LATCH_LOADS[load_index] * 1e-12), None
        if kind == "check":
            return job, sequential.run_check(folder, cell, netlist_path, corner,
                                             check_of(detail)), None
        if kind == "closing":
            return job, sequential.run_closing_charge(
                folder, cell, netlist_path, corner, grid.SLEWS[detail[0]] * 1e-9), None
        if kind == "state":
            power, seconds = sequential.run_state(folder, cell, netlist_path, corner,
                                                  dict(detail))
            return job, {"power": power, "seconds": seconds}, None
        power, seconds = benches.run_leakage(folder, cell, netlist_path, corner, dict(detail))
        return job, {"power": power, "seconds": seconds}, None
    except (benches.BenchError, spice.SpiceError, sequential.SequentialError) as error:
        return job, None, f"{cell_name} {corner_name} {kind} {detail}: {error}"


def run_jobs(jobs, cells, corners, netlists, folder, workers):
    return spice.run_pool(run_job, jobs, workers, start_worker,
                          (cells, corners, netlists, folder), CharError)


# --------------------------------------------------------------- results ---

ARC_TABLES = ("delay", "transition", "settle", "energy", "capacitance", "stop", "step",
              "attempts")


def collect(cell, corner, netlist_path, results):
    """Tables of one cell at one corner from the finished jobs."""
    if cell.sequential:
        return collect_latch(cell, corner, netlist_path, results)
    record = {"cell": cell.name, "corner": corner.name, "process": corner.process,
              "vdd": corner.vdd, "temp": corner.temp,
              "netlist": str(pathlib.Path(netlist_path).relative_to(ROOT)),
              "slews_ns": list(grid.SLEWS), "loads_pf": list(grid.LOADS),
              "arcs": [], "leakage": [], "seconds": {"arcs": 0.0, "leakage": 0.0},
              "runs": {"arcs": 0, "leakage": 0}}
    names = ARC_TABLES
    for index, arc in enumerate(cell.arcs()):
        for edge in ("rise", "fall"):
            tables = {name: [[None] * len(grid.LOADS) for _ in grid.SLEWS] for name in names}
            for slew_index in range(len(grid.SLEWS)):
                for load_index in range(len(grid.LOADS)):
                    job = ("arc", corner.name, cell.name, (index, edge, slew_index, load_index))
                    result = results[job]
                    for name in names:
                        tables[name][slew_index][load_index] = result[name]
                    record["seconds"]["arcs"] += result["seconds"]
                    record["runs"]["arcs"] += 1
            record["arcs"].append({"output": arc.output, "pin": arc.pin, "sense": arc.sense,
                                   "side": dict(arc.side), "input_edge": edge,
                                   "output_edge": arc.output_edge(edge), "tables": tables})
    for vector in library.states(cell.inputs):
        job = ("leakage", corner.name, cell.name, tuple(vector.items()))
        result = results[job]
        record["leakage"].append({"state": vector, "power": result["power"]})
        record["seconds"]["leakage"] += result["seconds"]
        record["runs"]["leakage"] += 1
    return record


def collect_latch(cell, corner, netlist_path, results):
    """Arc tables, constraint tables and state leakage of one latch at one corner."""
    record = {"cell": cell.name, "corner": corner.name, "process": corner.process,
              "vdd": corner.vdd, "temp": corner.temp,
              "netlist": str(pathlib.Path(netlist_path).relative_to(ROOT)),
              "slews_ns": list(grid.LATCH_SLEWS), "loads_pf": list(grid.LATCH_LOADS),
              "constraint_slews_ns": list(grid.CONSTRAINT_SLEWS),
              "constraint_load_pf": sequential.CONSTRAINT_LOAD * 1e12,
              "arcs": [], "constraints": [], "leakage": [],
              "seconds": {"arcs": 0.0, "constraints": 0.0, "leakage": 0.0},
              "runs": {"arcs": 0, "constraints": 0, "leakage": 0}}
    size = range(len(grid.LATCH_SLEWS)), range(len(grid.LATCH_LOADS))
    for pin in (cell.latch["data_in"], cell.latch["enable"]):
        for edge in ("rise", "fall"):
            tables = {name: [[None] * len(size[1]) for _ in size[0]] for name in ARC_TABLES}
            for slew_index in size[0]:
                for load_index in size[1]:
                    result = results[("latch_arc", corner.name, cell.name,
                                      (pin, edge, slew_index, load_index))]
                    for name in ARC_TABLES:
                        tables[name][slew_index][load_index] = result[name]
                    record["seconds"]["arcs"] += result["seconds"]
                    record["runs"]["arcs"] += 1
            gate = pin == cell.latch["enable"]
            record["arcs"].append({"output": cell.latch_output, "pin": pin,
                                   "timing_type": "rising_edge" if gate else "combinational",
                                   "input_edge": "rise" if gate else edge,
                                   "output_edge": edge, "tables": tables})
    constraint = range(len(grid.CONSTRAINT_SLEWS))
    for kind in ("setup", "hold", "width"):
        for edge in ("rise", "fall"):
            values = [[None] * len(constraint) for _ in constraint]
            runs = [[None] * len(constraint) for _ in constraint]
            for data_index in constraint:
                for gate_index in constraint:
                    if kind == "width" and data_index != gate_index:
                        continue
                    result = results[("check", corner.name, cell.name,
                                      (kind, edge, data_index, gate_index))]
                    values[data_index][gate_index] = result["value"]
                    runs[data_index][gate_index] = result["runs"]
                    record["seconds"]["constraints"] += result["seconds"]
                    record["runs"]["constraints"] += result["runs"]
            if kind == "width":
                values = [values[index][index] for index in constraint]
                runs = [runs[index][index] for index in constraint]
            record["constraints"].append({"kind": kind, "edge": edge, "values": values,
                                          "runs": runs})
    closing = results[("closing", corner.name, cell.name, (grid.REFERENCE_SLEW,))]
    record["capacitance"] = {cell.latch["enable"]: {"fall": closing["capacitance"]}}
    record["seconds"]["arcs"] += closing["seconds"]
    record["runs"]["arcs"] += 1
    for state in cell.states():
        result = results[("state", corner.name, cell.name, tuple(state.items()))]
        record["leakage"].append({"state": state, "power": result["power"]})
        record["seconds"]["leakage"] += result["seconds"]
        record["runs"]["leakage"] += 2
    return record


def write_record(record, out):
    path = pathlib.Path(out) / record["corner"] / f"{record['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


# ------------------------------------------------------------------ main ---

def command_line():
    parser = argparse.ArgumentParser(description="characterise extracted nelo cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--config", default="signoff/central.toml")
    parser.add_argument("--corners", nargs="+", default=None)
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "char"))
    parser.add_argument("--summary", default=None,
                        help="run record, summary.json in --out by default")
    parser.add_argument("--workers", type=int, default=spice.worker_count())
    parser.add_argument("--no-extract", action="store_true",
                        help="use the netlists already in --extracted")
    return parser


def main(argv=None):
    parser = command_line()
    args = parser.parse_args(argv)

    cells = library.read_cells()
    corners = library.read_corners()
    unknown = [name for name in args.cells if name not in cells]
    if unknown:
        parser.error(f"unknown cells {unknown}")
    chosen = [cells[name] for name in args.cells if cells[name].logic]
    corner_names = args.corners or list(corners)
    for name in corner_names:
        if name not in corners:
            parser.error(f"unknown corner {name}")

    try:
        if args.no_extract:
            netlists = {cell.name: netlist(args.extracted, cell) for cell in chosen}
        else:
            netlists = extract(args.config, chosen, args.extracted)
        jobs = [job for name in corner_names for cell in chosen
                for job in jobs_of(cell, corners[name])]
        began = time.monotonic()
        results = run_jobs(jobs, cells, corners, netlists, pathlib.Path(args.out) / "run",
                           args.workers)
        wall = time.monotonic() - began
        for name in corner_names:
            for cell in chosen:
                record = collect(cell, corners[name], netlists[cell.name], results)
                print(f"char: {write_record(record, args.out)}")
        summary = {"workers": args.workers, "wall_seconds": wall, "jobs": len(jobs),
                   "cells": [cell.name for cell in chosen]}
        summary_path = pathlib.Path(args.summary or pathlib.Path(args.out) / "summary.json")
        summary_path.write_text(json.dumps(summary) + "\n")
    except (CharError, library.LibraryError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
