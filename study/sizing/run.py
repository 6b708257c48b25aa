# ----------------------------------------------------------------------------
# run.py    Y sweep and Iso-LCT search on extracted variants
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char import library, temperature                   # noqa: E402
from layout.place import LayoutError                    # noqa: E402
from study.sizing import choose, decompose, measure, variants     # noqa: E402

CORNERS = ("tt", "ss")
HOT_POINTS = (("ss", 125.0), ("tt", 125.0))             # supply current split by mechanism


class Evaluator:
    """Records of variants at tt, each drawn, extracted and run once."""

    def __init__(self, base, twin_record, folder, workers):
        self.base = base
        self.twin_record = twin_record
        self.folder = pathlib.Path(folder)
        self.workers = workers
        self.records = {}

    def __call__(self, pull_up, pull_down, lct):
        variant = variants.Variant(self.base, pull_up, pull_down, lct)
        if variant not in self.records:
            sites = measure.prepare([variant], self.folder, self.workers)
            found = measure.measure([variant], sites, self.folder / "run", ("tt",),
                                    self.workers)
            self.records[variant] = found[variant.name]
        return self.records[variant]


def state_of(when):
    """Input values of a Liberty when string such as A&!B."""
    state = {}
    for term in when.split("&"):
        state[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return state


def state_tag(when):
    """A when string as a folder name, such as A&!B to A_nB."""
    return when.replace("&", "_").replace("!", "n")


def point_states(record, point):
    name, value = point
    found = record["temperature"][name][f"{value:g}"]["leakage"]
    return {row["state"]: row["power"] for row in found}


def split_record(result):
    return {"supply": result.supply, "rails": result.rail_split,
            "junctions": result.rail_junctions,
            "devices": [{"name": device.name, "model": device.model, "nodes": device.nodes,
                         "parts": device.parts, "junction_parts": device.junction_parts}
                        for device in result.devices]}


def hot_splits(base, records, names, folder):
    """Supply current of each variant and its twin split by mechanism.

    At each of HOT_POINTS every variant is taken in the state where it leaks
    most above its twin, and the twin is split in that state too.
    """
    twin = variants.BASES[base].twin
    cells = library.read_cells()
    lector = cells[variants.BASES[base].lector]
    corners = measure.sweep_corners()
    found = {}
    for point in HOT_POINTS:
        corner = corners[point]
        label = measure.point_key(*point)
        tag = label.replace(" ", "_")
        theirs = point_states(records[twin], point)
        twin_splits, rows = {}, {}
        for name in names:
            state = temperature.hot_state(point_states(records[name], point), theirs)
            cell = dataclasses.replace(lector, name=name)
            ours = decompose.decompose(measure.EXTRACTED / f"{name}.spice", name, corner,
                                       state_of(state), folder / f"{name}_{tag}", cell)
            if state not in twin_splits:
                result = decompose.decompose(measure.EXTRACTED / f"{twin}.spice", twin,
                                             corner, state_of(state),
                                             folder / f"{twin}_{tag}_{state_tag(state)}", cells[twin])
                twin_splits[state] = split_record(result)
            rows[name] = {"state": state, "cell": split_record(ours),
                          "twin": twin_splits[state]}
        found[label] = rows
    return found


def redo_hot(path):
    """Recompute the device currents of a finished run from its netlists."""
    path = pathlib.Path(path)
    results = json.loads(path.read_text())
    for base, entry in results["bases"].items():
        records = dict(entry["sweep"])
        records[entry["twin"]] = entry["twin_record"]
        records[entry["iso"]["name"]] = entry["iso"]
        entry["hot"] = hot_splits(base, records, list(entry["sweep"]) + [entry["iso"]["name"]],
                                  path.parent / "decompose")
    path.write_text(json.dumps(results, indent=1, default=str))


def commit_name():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def run(folder, workers, bases, lct_factors):
    folder = pathlib.Path(folder)
    started = time.time()
    results = {"command": " ".join(sys.argv), "commit": commit_name(), "bases": {}}

    # Y sweep at both corners, leakage over temperature
    sweep = [variant for variant in variants.sweep() if variant.base in bases]
    sites = measure.prepare(sweep, folder / "sweep", workers)
    records = measure.measure(sweep, sites, folder / "sweep" / "run", CORNERS, workers,
                              temperature=True)

    for base in bases:
        twin = variants.BASES[base].twin
        candidates = {variant.lct: records[variant.name] for variant in sweep
                      if variant.base == base}
        chosen, rows = choose.choose_y(candidates, records[twin])

        # Iso-LCT search at tt, then the chosen variant at both corners
        evaluate = Evaluator(base, records[twin], folder / "iso" / base, workers)
        try:
            best, tried = choose.iso_search(evaluate, records[twin], lct_factors,
                                            errors=(LayoutError, measure.MeasureError))
        except choose.ChooseError as error:
            (folder / f"iso_{base}_tried.json").write_text(json.dumps(error.tried, indent=1))
            raise
        iso = variants.Variant(base, best["pull_up"], best["pull_down"], best["lct"])
        iso_sites = measure.prepare([iso], folder / "iso" / base, workers)
        iso_record = measure.measure([iso], iso_sites, folder / "iso" / base / "run",
                                     CORNERS, workers, temperature=True)[iso.name]
        records[iso.name] = iso_record

        names = [variant.name for variant in sweep if variant.base == base] + [iso.name]
        hot = hot_splits(base, records, names, folder / "decompose")
        kit = measure.kit_leakage(base, folder / "kit" / base, workers)

        results["bases"][base] = {
            "hot": hot,
            "kit": kit,
            "twin": twin,
            "twin_record": records[twin],
            "sweep": {variant.name: {"y": variant.lct, **records[variant.name]}
                      for variant in sweep if variant.base == base},
            "y_rows": rows,
            "chosen_y": chosen,
            "iso": {"name": iso.name, "pull_up": iso.pull_up, "pull_down": iso.pull_down,
                    "lct": iso.lct, **iso_record},
            "iso_tried": tried,
            "iso_evaluations": len(evaluate.records),
        }
        results["seconds"] = time.time() - started
        save(results, folder)
    return results


def save(results, folder):
    """Results so far, written after each base cell."""
    path = pathlib.Path(folder) / "results.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1, default=str))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing study of the LECTOR cells.")
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--bases", nargs="+", default=list(variants.BASES),
                        choices=list(variants.BASES))
    parser.add_argument("--lct", nargs="+", type=float, default=list(choose.LCT_FACTORS))
    parser.add_argument("--redo-hot", metavar="RESULTS",
                        help="recompute the ss device currents of a finished run and stop")
    args = parser.parse_args(argv)
    if args.redo_hot:
        redo_hot(args.redo_hot)
        print(f"sizing: device currents of {args.redo_hot} recomputed")
        return
    results = run(args.out, args.workers, args.bases, args.lct)
    path = save(results, args.out)
    print(f"sizing: {path} in {results['seconds']:.0f} s")
    for base, entry in results["bases"].items():
        iso = entry["iso"]
        own = "none" if entry["chosen_y"] is None else f"{entry['chosen_y']:g}"
        print(f"sizing: {base} own Y = {own}, Iso-LCT pull-up x"
              f"{iso['pull_up']:g}, pull-down x{iso['pull_down']:g}, LCTs x{iso['lct']:g}")


if __name__ == "__main__":
    main()
