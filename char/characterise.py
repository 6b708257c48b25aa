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

from char import benches, library, spice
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
        power, seconds = benches.run_leakage(folder, cell, netlist_path, corner, dict(detail))
        return job, {"power": power, "seconds": seconds}, None
    except (benches.BenchError, spice.SpiceError) as error:
        return job, None, str(error)


def run_jobs(jobs, cells, corners, netlists, folder, workers):
    return spice.run_pool(run_job, jobs, workers, start_worker,
                          (cells, corners, netlists, folder), CharError)


# --------------------------------------------------------------- results ---

def collect(cell, corner, netlist_path, results):
    """Tables of one cell at one corner from the finished jobs."""
    record = {"cell": cell.name, "corner": corner.name, "process": corner.process,
              "vdd": corner.vdd, "temp": corner.temp,
              "netlist": str(pathlib.Path(netlist_path).relative_to(ROOT)),
              "slews_ns": list(grid.SLEWS), "loads_pf": list(grid.LOADS),
              "arcs": [], "leakage": [], "seconds": {"arcs": 0.0, "leakage": 0.0},
              "runs": {"arcs": 0, "leakage": 0}}
    names = ("delay", "transition", "settle", "energy", "capacitance", "stop", "attempts")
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
        summary = {"workers": args.workers, "wall_seconds": wall, "jobs": len(jobs)}
        (pathlib.Path(args.out) / "summary.json").write_text(json.dumps(summary) + "\n")
    except (CharError, library.LibraryError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
