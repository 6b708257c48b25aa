# ----------------------------------------------------------------------------
# timing.py    CPU record of characterisation and library estimate
# ----------------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from char import benches, liberty, library, spice

# CI is measured pinned to four cores, and extraction, characterisation and
# the two-stage bench share 22 minutes of it.
CORES = 4
SHARE_MINUTES = 22.0

# Grid and search options for the sequential cells, in order of preference.
# Combinational arcs keep the 5 x 5 grid, which costs little. The first
# option that fits the share is taken for the library.
OPTIONS = [
    # arc grid  constraint grid  search       runs per search
    (5,         3,               "secant",    5),
    (5,         2,               "secant",    5),
    (5,         2,               "secant",    3),
    (4,         2,               "secant",    3),
    (3,         2,               "secant",    3),
    (5,         3,               "bisection", 10),
]

# ------------------------------------------------------------ cell plans ---

# Every cell of the first release with its device count (plain or LECTOR,
# from the circuits of the architecture), its timing arcs as pins times
# edges, and its constraint searches (setup, hold, recovery, removal per
# data edge, and pulse width). Device counts of undrawn cells are estimates.
PLANNED = [
    # name               devices  arcs  searches  states
    ("nelo_inv_1",            2,     2,       0,      2),
    ("nelo_inv_lc_1",         4,     2,       0,      2),
    ("nelo_inv_lci_1",        4,     2,       0,      2),
    ("nelo_nand2_1",          4,     4,       0,      4),
    ("nelo_nand2_lc_1",       6,     4,       0,      4),
    ("nelo_nand2_lci_1",      6,     4,       0,      4),
    ("nelo_dlhq_1",          20,     4,       5,      8),
    ("nelo_dlhq_lc_1",       32,     4,       5,      8),
    ("nelo_buf_2",            4,     2,       0,      2),
    ("nelo_tiehi",            4,     0,       0,      1),
    ("nelo_tielo",            4,     0,       0,      1),
    ("nelo_dllrq_1",         26,     5,       9,     16),
    ("nelo_dllrq_lc_1",      42,     5,       9,     16),
    ("nelo_lgcp_1",          24,     2,       5,      8),
    ("nelo_lgcp_lc_1",       38,     2,       5,      8),
    ("nelo_clkmux2_1",       18,     8,       0,      8),
    ("nelo_clkmux2_lc_1",    28,     8,       0,      8),
]


class TimingError(ValueError):
    pass


# --------------------------------------------------------------- records ---

def report_cells(summary, folder):
    """Cells of the run that the summary records, since other runs share the folder."""
    cells = summary.get("cells") if isinstance(summary, dict) else None
    if not isinstance(cells, list) or not cells or \
            not all(isinstance(name, str) and name for name in cells):
        raise TimingError(f"{folder / 'summary.json'} lists no cells of its run")
    return sorted(cells)


def measured(folder, corners, cells):
    """CPU seconds and runs of each characterised cell and corner."""
    rows = []
    for corner in corners:
        for cell in cells:
            path = pathlib.Path(folder) / corner / f"{cell}.json"
            try:
                record = json.loads(path.read_text())
                seconds, runs = record["seconds"], record["runs"]
                rows.append({"cell": cell, "corner": corner,
                             "arc_seconds": float(seconds["arcs"]),
                             "arc_runs": int(runs["arcs"]),
                             "leakage_seconds": float(seconds["leakage"]),
                             "leakage_runs": int(runs["leakage"]),
                             "constraint_seconds": float(seconds.get("constraints", 0.0)),
                             "constraint_runs": int(runs.get("constraints", 0)),
                             "searches": len([value for entry in record.get("constraints", [])
                                              for value in flat(entry["values"])])})
            except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
                raise TimingError(f"{path}: {error}") from error
            if rows[-1]["arc_runs"] <= 0 or rows[-1]["leakage_runs"] <= 0:
                raise TimingError(f"{path}: no runs recorded")
    return rows


def flat(values):
    return [value for row in values for value in (row if isinstance(row, list) else [row])]


def fit_line(points):
    """Least-squares offset and slope of (x, y) points."""
    if len({x for x, _ in points}) < 2:
        raise TimingError("a line needs points at two abscissae")
    x_mean = sum(x for x, _ in points) / len(points)
    y_mean = sum(y for _, y in points) / len(points)
    slope = (sum((x - x_mean) * (y - y_mean) for x, y in points)
             / sum((x - x_mean) ** 2 for x, _ in points))
    return y_mean - slope * x_mean, slope


# ------------------------------------------------------------ run model ---

# The inverters alone cannot tell device count from tail length, so the cost
# of each added device is measured on chains of the extracted LECTOR inverter
# at a fixed step of a thousandth of the run.
CHAIN_STAGES = (1, 2, 4, 8)
CHAIN_STOP = 10e-9
CHAIN_REPEATS = 3                    # the least of three runs, to shed load noise


def chain_deck(netlist, corner, stages):
    lines = [benches.header(f"nelo run-time chain of {stages} LECTOR inverters", netlist, corner),
             f"VIN n0 0 PWL(0 0 {benches.EDGE_START:g} 0 {benches.EDGE_START + 0.5e-9:g} "
             f"{corner.vdd:g})"]
    for stage in range(1, stages + 1):
        lines.append(f"X{stage} n{stage} n{stage - 1} VDD VSS nelo_inv_lc_1")
    step = CHAIN_STOP / benches.STEPS_PER_RUN
    lines += [f"CLOAD n{stages} 0 20f", f".tran {step:g} {CHAIN_STOP:g} 0 {step:g}",
              ".control", "run", ".endc", ".end", ""]
    return "\n".join(lines)


def chain_slope(netlist, corner, folder):
    """CPU seconds per added device, from chains of 4 to 32 devices."""
    points = []
    for stages in CHAIN_STAGES:
        deck = chain_deck(netlist, corner, stages)
        seconds = [spice.run(folder, deck)[2] for _ in range(CHAIN_REPEATS)]
        points.append((4 * stages, min(seconds)))
    return fit_line(points)[1], points


def per_run_model(rows, devices, slope):
    """Offset of the run cost, so that the line passes through the measured cells."""
    offsets = [row["arc_seconds"] / row["arc_runs"] - slope * devices[row["cell"]]
               for row in rows]
    return sum(offsets) / len(offsets), slope


def searched(rows):
    """Runs per constraint search and the offset of a constraint run's cost.

    Constraint runs are shorter than arc runs of the same cell, so where
    latches were characterised their own cost is taken, with the slope per
    device of the arc runs. Without them both are None.
    """
    latches = [row for row in rows if row.get("searches")]
    if not latches:
        return None, None
    runs = sum(row["constraint_runs"] for row in latches) / sum(row["searches"]
                                                                 for row in latches)
    return runs, latches


def library_estimate(rows, corner_count, slope, arc_grid=len(liberty.SLEWS), constraint_grid=3,
                     search_runs=5):
    devices = {name: count for name, count, *_ in PLANNED}
    unknown = [row["cell"] for row in rows if row["cell"] not in devices]
    if unknown:
        raise TimingError(f"cells without a plan: {sorted(set(unknown))}")
    offset, slope = per_run_model(rows, devices, slope)
    constraint_offset = offset
    _, latches = searched(rows)
    if latches:
        constraint_offset = sum(row["constraint_seconds"] / row["constraint_runs"]
                                - slope * devices[row["cell"]]
                                for row in latches) / len(latches)
    leakage_run = (sum(row["leakage_seconds"] for row in rows)
                   / sum(row["leakage_runs"] for row in rows))
    estimate = []
    for name, count, arcs, searches, states in PLANNED:
        grid = arc_grid if searches else len(liberty.SLEWS)
        arc_runs = arcs * grid ** 2
        constraint_runs = searches * constraint_grid ** 2 * search_runs
        runs = arc_runs + constraint_runs
        seconds = (arc_runs * (offset + slope * count)
                   + constraint_runs * (constraint_offset + slope * count)
                   + states * leakage_run)
        estimate.append({"cell": name, "devices": count, "runs": runs, "states": states,
                         "seconds": seconds * corner_count})
    total = sum(row["seconds"] for row in estimate)
    return {"offset": offset, "slope": slope, "leakage_run": leakage_run,
            "constraint_offset": constraint_offset,
            "cells": estimate, "cpu_seconds": total,
            "minutes_on_cores": total / CORES / 60.0}


# ---------------------------------------------------------------- report ---

def choose(rows, corner_count, slope, options=OPTIONS):
    """Estimate of every option; the first that fits the share, else the cheapest."""
    estimates = [(option, library_estimate(rows, corner_count, slope, option[0], option[1],
                                           option[3]))
                 for option in options]
    for option, estimate in estimates:
        if estimate["minutes_on_cores"] <= SHARE_MINUTES:
            return estimates, option, True
    cheapest = min(estimates, key=lambda pair: pair[1]["minutes_on_cores"])
    return estimates, cheapest[0], False


def report(rows, summary, estimate, corner_count, estimates, chosen, fits, chain, command="",
           stage="", present=None):
    lines = [
        "# Characterisation report",
        "",
        "Generated by char/timing.py from the records of char/characterise.py "
        f"({summary['jobs']} ngspice runs on {summary['workers']} workers, "
        f"{summary['wall_seconds']:.0f} s of wall time)"
        + (" and the report of views/twostage.py" if stage else "")
        + (f", made by `{command}`" if command else "") + ".",
        "",
        "## 1. Measured",
        "",
        "The CPU seconds of each cell and corner are listed below, for the transient "
        "runs of the arc grid, the constraint searches of the latches and the operating "
        "points of the leakage states. A latch state takes a held and a released "
        "operating point, which count as two runs.",
        "",
        "| Cell | Corner | Arc runs | Arc CPU (s) | s per run | Searches | Search runs | "
        "Search CPU (s) | Leakage runs | Leakage CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        searches = row.get("searches", 0)
        search_cells = (f"{searches} | {row['constraint_runs']} | "
                        f"{row['constraint_seconds']:.1f}" if searches else "0 | 0 | 0")
        lines.append(f"| {row['cell']} | {row['corner']} | {row['arc_runs']} | "
                     f"{row['arc_seconds']:.1f} | {row['arc_seconds'] / row['arc_runs']:.2f} | "
                     f"{search_cells} | "
                     f"{row['leakage_runs']} | {row['leakage_seconds']:.2f} |")
    lines += [
        "",
        "## 2. Library estimate",
        "",
        "The CPU time of one transient grows with the device count. Chains of the extracted "
        "LECTOR inverter, run at tt with a fixed step of a thousandth of the run, took at "
        "least "
        + ", ".join(f"{seconds:.2f} s for {count} devices" for count, seconds in chain)
        + f", which gives {estimate['slope']:.4f} s per device. A transient run is taken to "
        f"cost {estimate['offset']:.3f} s plus that much per device, so that the line passes "
        f"through the runs above on average, and an operating point "
        f"{estimate['leakage_run']:.3f} s. With the present "
        f"{len(liberty.SLEWS)} x {len(liberty.LOADS)} arc grid and searches of 5 secant runs "
        f"at each point of a 3 x 3 constraint grid, the estimate for every cell of the "
        f"first release at {corner_count} corners is listed below.",
        "",
        "| Cell | Devices | Runs per corner | States | CPU (s) |",
        "|---|---|---|---|---|",
    ]
    for row in estimate["cells"]:
        lines.append(f"| {row['cell']} | {row['devices']} | {row['runs']} | {row['states']} | "
                     f"{row['seconds']:.0f} |")
    verdict = "within" if estimate["minutes_on_cores"] <= SHARE_MINUTES else "over"
    lines += [
        "",
        f"The library comes to {estimate['cpu_seconds'] / 60:.1f} CPU minutes, or "
        f"{estimate['minutes_on_cores']:.1f} minutes on {CORES} cores, {verdict} the "
        f"{SHARE_MINUTES:.0f} minute share of extraction and characterisation.",
        "",
        "## 3. Grid and search",
        "",
        "The options below for the sequential cells were estimated in the same way, in order "
        "of preference, with every combinational arc on the 5 x 5 grid.",
        "",
        "| Sequential arc grid | Constraint grid | Search | Runs per search | Minutes on "
        f"{CORES} cores |",
        "|---|---|---|---|---|",
    ]
    for (arc_grid, constraint_grid, search, runs), option_estimate in estimates:
        lines.append(f"| {arc_grid} x {arc_grid} | {constraint_grid} x {constraint_grid} | "
                     f"{search} | {runs} | {option_estimate['minutes_on_cores']:.1f} |")
    lines.append("")
    arc_grid, constraint_grid, search, runs = chosen
    choice = (f"a {arc_grid} x {arc_grid} grid for their arcs and a {constraint_grid} x "
              f"{constraint_grid} grid for every constraint, searched by the {search} method "
              f"in about {runs} runs")
    if fits:
        lines.append(f"The first option within the share is {choice}.")
    else:
        minutes = dict((option, value["minutes_on_cores"]) for option, value in estimates)[chosen]
        lines.append(f"No option fits the share. The sequential cells take the cheapest, "
                     f"{choice}, which comes to {minutes:.1f} minutes on {CORES} cores. The "
                     "overrun stands in signoff/pending.")
    lines.append("")
    if present:
        runs, value = present
        verdict = "within" if value["minutes_on_cores"] <= SHARE_MINUTES else "over"
        lines += [
            f"The characteriser takes the latch arcs on a {len(liberty.LATCH_SLEWS)} x "
            f"{len(liberty.LATCH_LOADS)} grid and every constraint on a "
            f"{len(liberty.CONSTRAINT_SLEWS)} x {len(liberty.CONSTRAINT_SLEWS)} grid. Its "
            "searches above took "
            f"{runs:.1f} runs on average, because the capture margin saturates at the rails "
            "and the secant falls back to bisection, and a constraint run cost "
            f"{value['constraint_offset']:.3f} s plus the same share per device. With those "
            f"measured figures the library comes to {value['cpu_seconds'] / 60:.1f} CPU "
            f"minutes, or {value['minutes_on_cores']:.1f} minutes on {CORES} cores, {verdict} "
            f"the {SHARE_MINUTES:.0f} minute share.",
            "",
        ]
    return "\n".join(lines)


def stage_section(path):
    """Report section of the two-stage bench, appended as it is."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TimingError(f"{path}: {error}") from None
    if not text.startswith("## "):
        raise TimingError(f"{path} does not begin with a section title")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="record characterisation time")
    parser.add_argument("--char", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--extracted", default=str(library.ROOT / "build" / "extracted"))
    parser.add_argument("--command", default="", help="the command that made the records")
    parser.add_argument("--stage", default=None, help="section written by views/twostage.py")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.char)
    try:
        summary = json.loads((folder / "summary.json").read_text())
        corners = sorted(path.name for path in folder.iterdir()
                         if path.is_dir() and path.name in library.read_corners())
        cells = report_cells(summary, folder)
        if not corners:
            raise TimingError(f"{folder}: no records")
        rows = measured(folder, corners, cells)
        netlist = pathlib.Path(args.extracted) / "nelo_inv_lc_1.spice"
        if not netlist.is_file():
            raise TimingError(f"{netlist} is missing")
        slope, chain = chain_slope(netlist, library.read_corners()["tt"], folder / "run" / "chain")
        estimate = library_estimate(rows, len(corners), slope)
        estimates, chosen, fits = choose(rows, len(corners), slope)
        runs, _ = searched(rows)
        present = None
        if runs:
            present = (runs, library_estimate(rows, len(corners), slope,
                                              len(liberty.LATCH_SLEWS),
                                              len(liberty.CONSTRAINT_SLEWS), runs))
        stage = stage_section(args.stage) if args.stage else ""
    except (OSError, json.JSONDecodeError, KeyError, TimingError, spice.SpiceError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    text = report(rows, summary, estimate, len(corners), estimates, chosen, fits, chain,
                  args.command, stage, present)
    pathlib.Path(args.out).write_text(text + ("\n" + stage if stage else ""))
    print(f"timing: {args.out}, library {estimate['minutes_on_cores']:.1f} min on {CORES} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
