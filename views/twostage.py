# ----------------------------------------------------------------------------
# twostage.py    Liberty stage delay after a driver against ngspice
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from char import benches, characterise, library, spice               # noqa: E402
from char.liberty import LOADS, REFERENCE_LOAD, REFERENCE_SLEW, SLEWS  # noqa: E402
from views.liberty_file import (Library, ViewError, attribute, number,  # noqa: E402
                                single, single_table, text)

ROOT = library.ROOT

# ------------------------------------------------------------- constants ---

LECTOR_DRIVERS  = ("nelo_inv_lc_1", "nelo_nand2_lc_1",  # each run beside its plain twin
                   "nelo_inv_lci_1", "nelo_nand2_lci_1")
NEXT_STAGE      = "nelo_inv_1"
STAGE_PIN       = "A"
STAGE_OUTPUT    = "Y"
FANOUT          = 4                                # nelo_inv_1 inputs on a loaded node
LOAD_CASES      = ("fo4", "limit", "max")
WITHIN_LIMITS   = ("fo4", "limit")                 # loads up to the driver's max_capacitance
MAX_LOAD        = LOADS[-1] * 1e-12                # F, beside the next stage in max
FAN_LOAD        = LOADS[REFERENCE_LOAD] * 1e-12    # F, on each fanout inverter output
INPUT_SLEW      = SLEWS[REFERENCE_SLEW] * 1e-9     # s, 20 % to 80 %
CORNERS         = ("tt", "ss")
TOLERANCE       = 0.05                             # stage delay error allowed

# Derate of the stage after each LECTOR output edge, set near the middle of
# the raw errors within the limits. The Iso-LCT cells drive like plain cells.
# The rising output of nelo_nand2_lc_1 spreads over 11 % at ss (-2.6 % at
# fo4 from B, +8.4 % at the limit from A), so no derate holds both within
# 5 %, and -2.8 % leaves the two ends just over, as listed misses.
DERATE = {
    "nelo_inv_lc_1":    {"fall": 0.04, "rise": -0.034},
    "nelo_nand2_lc_1":  {"fall": 0.02, "rise": -0.028},
    "nelo_inv_lci_1":   {"fall": 0.0, "rise": 0.0},
    "nelo_nand2_lci_1": {"fall": 0.01, "rise": 0.01},
}

# (corner, driver, pin, load, driver edge) of cases over the tolerance after
# the derate, each a row of signoff/pending
LISTED_MISSES = {
    ("ss", "nelo_nand2_lc_1", "A", "limit", "rise"),
    ("ss", "nelo_nand2_lc_1", "B", "fo4", "rise"),
}
ATTEMPTS        = 5                                # runs of one case before it fails
FIRST_SPAN      = 2e-9                             # s, first stop time less the load term
SPAN_PER_FARAD  = 2e5                              # s/F, first stop time per farad of CMAX
STEPS_PER_RAMP  = 5
STEPS_PER_RUN   = 2000
COLUMNS         = ["v(drive_in)", "v(drive_out)", "v(stage_out)"]


class TwoStageError(RuntimeError):
    pass


# ----------------------------------------------------------------- cases ---

@dataclasses.dataclass(frozen=True)
class Case:
    corner: str
    driver: str
    kind: str                    # LECTOR or plain
    pin: str
    side: tuple                  # ((pin, level), ...) held during the edge
    load: str                    # fo4, limit or max
    input_edge: str
    driver_edge: str
    stage_edge: str
    capacitor: float = 0.0       # F beside the next stage, limit and max only

    @property
    def label(self):
        return (f"{self.corner} {self.driver} {self.pin} {self.load} "
                f"driver {self.driver_edge}")


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def drivers(cells):
    """The LECTOR drivers, each followed by its plain twin."""
    chosen = []
    for name in LECTOR_DRIVERS:
        if name not in cells or not cells[name].twin:
            raise TwoStageError(f"no cell {name} with a plain twin in the cell table")
        chosen += [(name, "LECTOR"), (cells[name].twin, "plain")]
    for name in [name for name, _ in chosen] + [NEXT_STAGE]:
        combinational(cells, name)
    return chosen


def combinational(cells, name):
    """Refuse a driver or fanout cell that is not combinational logic.

    The bench drives each stage through its combinational arcs, which a
    latch or a physical cell does not have.
    """
    if name not in cells:
        raise TwoStageError(f"no cell {name} in the cell table")
    cell = cells[name]
    if cell.sequential or not cell.logic:
        kind = "a latch" if cell.sequential else "a physical cell"
        raise TwoStageError(f"{name} is {kind}, and the bench takes combinational "
                            "drivers and fanouts only")


def limit_capacitor(liberty, cells, name):
    """Capacitor that takes the next stage up to the driver's max_capacitance, F.

    None where max_capacitance is the top of the load grid, which the max case
    already covers.
    """
    driver = cells[name]
    where = f"{liberty.name}, {name}"
    output = single(liberty.cell(name), "pin", driver.outputs[0], where)
    limit = number(attribute(output, "max_capacitance", f"{where} pin {driver.outputs[0]}"),
                   where)
    if limit >= LOADS[-1]:
        return None
    stage = single(liberty.cell(NEXT_STAGE), "pin", STAGE_PIN, f"{liberty.name}, {NEXT_STAGE}")
    pin_load = number(attribute(stage, "capacitance", where), where)
    if limit <= pin_load:
        raise TwoStageError(f"{where}: max_capacitance {limit:g} pF is below one "
                            f"{NEXT_STAGE} input")
    return (limit - pin_load) * 1e-12


def cases_of(cells, libraries):
    found = []
    for corner, liberty in libraries.items():
        for name, kind in drivers(cells):
            capacitors = {"fo4": 0.0, "limit": limit_capacitor(liberty, cells, name),
                          "max": MAX_LOAD}
            for arc in cells[name].arcs():
                for load in LOAD_CASES:
                    if capacitors[load] is None:
                        continue
                    for input_edge in ("rise", "fall"):
                        driver_edge = arc.output_edge(input_edge)
                        found.append(Case(corner, name, kind, arc.pin, arc.side, load,
                                          input_edge, driver_edge, opposite(driver_edge),
                                          capacitors[load]))
    return found


# ------------------------------------------------------------------ deck ---

def place(label, cell, nodes):
    """Instance line with each port on the named node, supplies on their rails."""
    names = []
    for port in cell.ports:
        if port in nodes:
            names.append(nodes[port])
        elif port in ("VDD", "VSS"):
            names.append(port)
        else:
            raise TwoStageError(f"{cell.name}: no node for the port {port}")
    return f"{label} {' '.join(names)} {cell.name}"


def deck(case, cells, netlists, corner, stop, fan_load=FAN_LOAD):
    driver = cells[case.driver]
    stage = cells[NEXT_STAGE]
    if len(driver.outputs) != 1:
        raise TwoStageError(f"{driver.name} has {len(driver.outputs)} outputs, expected one")
    vdd = corner.vdd
    start, end = (0.0, vdd) if case.input_edge == "rise" else (vdd, 0.0)
    ramp = benches.ramp_time(INPUT_SLEW)

    lines = [benches.header(f"nelo two-stage {case.driver} {case.pin}, input {case.input_edge}, "
                            f"{case.load} load, {corner.name}", netlists[driver.name], corner)]
    if stage.name != driver.name:
        lines.append(f".include {pathlib.Path(netlists[stage.name]).resolve()}")

    # sources
    lines.append(f"VIN drive_in 0 PWL(0 {start:g} {benches.EDGE_START:.6g} {start:g} "
                 f"{benches.EDGE_START + ramp:.6g} {end:g})")
    nodes = {case.pin: "drive_in", driver.outputs[0]: "drive_out"}
    for pin, level in case.side:
        lines.append(f"V{pin} side_{pin.lower()} 0 {vdd * level:g}")
        nodes[pin] = f"side_{pin.lower()}"

    # driver, next stage and loads
    lines.append(place("XDRIVER", driver, nodes))
    lines.append(place("XSTAGE", stage, {STAGE_PIN: "drive_out", STAGE_OUTPUT: "stage_out"}))
    fans = [("stage", index) for index in range(1, FANOUT + 1)]
    if case.load == "fo4":
        fans += [("drive", index) for index in range(1, FANOUT)]
    else:
        lines.append(f"CLOAD drive_out 0 {case.capacitor:.6g}")

    # Each fanout inverter drives the load at which the Liberty pin
    # capacitance was measured, because an open output swings early and
    # draws its Miller charge before the driver's 50 % point.
    for net, index in fans:
        lines.append(place(f"X{net.upper()}_FAN{index}", stage,
                           {STAGE_PIN: f"{net}_out", STAGE_OUTPUT: f"{net}_fan{index}"}))
        if fan_load:
            lines.append(f"C{net.upper()}_FAN{index} {net}_fan{index} 0 {fan_load:.6g}")

    step = min(ramp / STEPS_PER_RAMP, stop / STEPS_PER_RUN)
    lines += benches.transient(step, stop, COLUMNS)
    return "\n".join(lines)


# --------------------------------------------------------------- figures ---

def edge_times(time, signal, vdd, edge):
    """Times of 20, 50, 80 and 90 % of one output edge, None where not reached."""
    def level(share):
        return share * vdd if edge == "rise" else (1 - share) * vdd
    return [benches.crossing(time, signal, level(share), edge)
            for share in (benches.SLEW_LOW, benches.DELAY_LEVEL, benches.SLEW_HIGH,
                          benches.SETTLE_LEVEL)]


def figures(wave, corner, case):
    """Driver delay and slew and stage delay of one run, or None if unsettled."""
    vdd = corner.vdd
    time = wave["time"]
    t_in = benches.crossing(time, wave["v(drive_in)"], benches.DELAY_LEVEL * vdd,
                            case.input_edge)
    if t_in is None:
        raise benches.BenchError(f"{case.label}: input never crossed 50 %")

    driver = edge_times(time, wave["v(drive_out)"], vdd, case.driver_edge)
    stage = edge_times(time, wave["v(stage_out)"], vdd, case.stage_edge)
    if None in driver or None in stage:
        return None
    for signal, edge in ((wave["v(drive_out)"], case.driver_edge),
                         (wave["v(stage_out)"], case.stage_edge)):
        rail = vdd if edge == "rise" else 0.0
        if abs(signal[-1] - rail) > benches.RAIL_SHARE * vdd:
            return None

    return {
        "driver_delay": driver[1] - t_in,
        "driver_slew":  driver[2] - driver[0],
        "stage_delay":  stage[1] - driver[1],
        "settle":       max(driver[3], stage[3]) - benches.EDGE_START,
    }


def run_case(folder, case, cells, netlists, corner, fan_load=FAN_LOAD):
    """One case, rerun until the stop time is three times the later 90 % point."""
    stop = benches.EDGE_START + benches.STOP_SPAN * (
        benches.ramp_time(INPUT_SLEW) + FIRST_SPAN + case.capacitor * SPAN_PER_FARAD)
    seconds = 0.0
    for attempt in range(1, ATTEMPTS + 1):
        wave_path = pathlib.Path(folder) / "wave.txt"
        wave_path.unlink(missing_ok=True)
        _, _, used = spice.run(folder, deck(case, cells, netlists, corner, stop, fan_load))
        seconds += used
        result = figures(benches.read_wave(wave_path, COLUMNS), corner, case)
        if result is None:
            stop *= 4
            continue
        needed = benches.EDGE_START + benches.STOP_SPAN * result["settle"]
        if stop >= needed:
            return {**result, "stop": stop, "attempts": attempt, "seconds": seconds}
        stop = needed * 1.1
    raise TwoStageError(f"{case.label}: outputs did not settle in {ATTEMPTS} runs")


# --------------------------------------------------------------- liberty ---

def arc_table(liberty, cell, pin, output, kind):
    where = f"{liberty.name}, {cell} {pin} to {output}"
    group = single(liberty.cell(cell), "pin", output, f"{liberty.name}, {cell}")
    timings = [timing for timing in group.get_groups("timing")
               if pin in text(attribute(timing, "related_pin", where)).split()]
    if len(timings) != 1:
        raise ViewError(f"{where}: {len(timings)} timing groups, expected one")
    return liberty.table(single_table(timings[0], kind, where), f"{where}, {kind}")


def outside(table, slew, load):
    axes = []
    if not table.slews[0] <= slew <= table.slews[-1]:
        axes.append("slew")
    if not table.loads[0] <= load <= table.loads[-1]:
        axes.append("load")
    return axes


def liberty_figures(liberty, cells, case):
    """Driver slew and delay and stage delay from the tables, in s."""
    driver = cells[case.driver]
    output = driver.outputs[0]
    stage = liberty.cell(NEXT_STAGE)
    where = f"{liberty.name}, {NEXT_STAGE} {STAGE_PIN}"
    pin_load = number(attribute(single(stage, "pin", STAGE_PIN, where), "capacitance", where),
                      where)

    slew_in = SLEWS[REFERENCE_SLEW]
    if case.load == "fo4":
        driver_load = FANOUT * pin_load
    else:
        driver_load = pin_load + case.capacitor * 1e12
    stage_load = FANOUT * pin_load

    transition = arc_table(liberty, driver.name, case.pin, output,
                           f"{case.driver_edge}_transition")
    delay = arc_table(liberty, driver.name, case.pin, output, f"cell_{case.driver_edge}")
    driver_slew = transition.lookup(slew_in, driver_load, extrapolate=True)
    driver_delay = delay.lookup(slew_in, driver_load, extrapolate=True)

    stage_table = arc_table(liberty, NEXT_STAGE, STAGE_PIN, STAGE_OUTPUT,
                            f"cell_{case.stage_edge}")
    stage_delay = stage_table.lookup(driver_slew, stage_load, extrapolate=True)

    extrapolated = ([f"driver {axis}" for axis in outside(transition, slew_in, driver_load)]
                    + [f"stage {axis}" for axis in outside(stage_table, driver_slew,
                                                           stage_load)])
    return {
        "driver_load":  driver_load * 1e-12,
        "stage_load":   stage_load * 1e-12,
        "driver_slew":  driver_slew * 1e-9,
        "driver_delay": driver_delay * 1e-9,
        "stage_delay":  stage_delay * 1e-9,
        "extrapolated": extrapolated,
    }


def open_library(folder, corner):
    liberty = Library(pathlib.Path(folder) / f"{corner.library_name}.lib")
    name = text(liberty.group.args[0]) if liberty.group.args else ""
    if name != corner.library_name:
        raise ViewError(f"{liberty.name} holds the library {name!r}, "
                        f"expected {corner.library_name}")
    return liberty


# --------------------------------------------------------------- results ---

def error(liberty_value, spice_value):
    if not spice_value > 0:
        raise TwoStageError(f"ngspice stage delay {spice_value:g} s is not positive")
    return (liberty_value - spice_value) / spice_value


def worst(rows, key="error"):
    """Row of the largest error magnitude, the first of equals."""
    if not rows:
        raise TwoStageError("no case to choose the worst from")
    return max(rows, key=lambda row: abs(row[key]))


def derate(case):
    return DERATE[case.driver][case.driver_edge] if case.kind == "LECTOR" else 0.0


def summary(rows, corners):
    """Worst error per corner and driver kind, within the limits and beyond them."""
    keys = ("driver", "pin", "load", "driver_edge", "error", "derated")
    found = {}
    for corner in corners:
        found[corner] = {}
        for kind in ("LECTOR", "plain"):
            here = [row for row in rows if row["corner"] == corner and row["kind"] == kind]
            within = [row for row in here if row["load"] in WITHIN_LIMITS]
            beyond = [row for row in here if row["load"] not in WITHIN_LIMITS]
            found[corner][kind] = {
                "within": {key: worst(within)[key] for key in keys},
                "derated": {key: worst(within, "derated")[key] for key in keys},
                "beyond": {key: worst(beyond)[key] for key in keys} if beyond else None,
            }
    return found


def row_of(case, spice_figures, liberty):
    row = dataclasses.asdict(case)
    row["side"] = dict(case.side)
    row["ngspice"] = spice_figures
    row["liberty"] = liberty
    row["error"] = error(liberty["stage_delay"], spice_figures["stage_delay"])
    row["derate"] = derate(case)
    row["derated"] = error(liberty["stage_delay"] * (1 + row["derate"]),
                           spice_figures["stage_delay"])
    return row


def over(record):
    """LECTOR cases within the limits whose derated error passes the tolerance."""
    return [row for row in record["cases"] if row["kind"] == "LECTOR"
            and row["load"] in WITHIN_LIMITS and abs(row["derated"]) > TOLERANCE]


def key(row):
    return (row["corner"], row["driver"], row["pin"], row["load"], row["driver_edge"])


def listed(row):
    return key(row) in LISTED_MISSES


def listing_errors(record, misses=None):
    """Cases over the tolerance but not listed, and listed cases that pass.

    Only listed cases at the corners the record holds are looked for, so a
    run of one corner does not call the other corner's misses passed.
    """
    misses = LISTED_MISSES if misses is None else misses
    try:
        failing = {key(row) for row in over(record)}
        corners = set(record["corners"])
    except (KeyError, TypeError) as failure:
        raise TwoStageError(f"cannot read the two-stage record ({failure!r})") from None
    expected = {miss for miss in misses if miss[0] in corners}
    return sorted(failing - expected), sorted(expected - failing)


# ---------------------------------------------------------------- report ---

def ps(value):
    return f"{value * 1e12:.0f}"


def percent(value):
    return f"{value * 100:+.1f}"


def report(record, corners):
    fan_load = (f"drives {record['fan_load'] * 1e12:g} pF" if record["fan_load"]
                else "has an open output")
    words = {"fall": "falling", "rise": "rising"}
    derates = "; ".join(
        f"{cell}, " + " and ".join(f"{value * 100:+g} % after a {words[edge]} output"
                                   for edge, value in edges.items())
        for cell, edges in record["derate"].items())
    lines = [
        "## 4. Stage delay after LECTOR outputs",
        "",
        "A LECTOR output edge ends in a long weak-inversion tail, so the next stage does not "
        "see the straight ramp that its Liberty tables were made with. Each driver below was "
        "simulated in ngspice on extracted netlists with an input edge of "
        f"{record['input_slew'] * 1e9:g} ns and its other input at the sensitising level. It "
        f"drives a nelo_inv_1 next stage, which itself drives {record['fanout']} nelo_inv_1 "
        f"inputs. The driver's load is {record['fanout']} nelo_inv_1 inputs (fo4), the next "
        "stage and a capacitor up to the driver's max_capacitance (limit, LECTOR cells only), "
        f"or the next stage and {record['max_load'] * 1e12:g} pF (max). Every other fanout "
        f"inverter {fan_load}. The Liberty stage delay is the next stage's cell delay at the "
        "driver's Liberty transition, with loads summed from the Liberty pin capacitance, "
        "read bilinearly and extrapolated linearly beyond the grid as OpenSTA does. The error "
        "is Liberty less ngspice over ngspice, and the edge is that of the driver output.",
        "",
        "Within the limits, Liberty gives the stage after a rising Y-LCT output too long. "
        "The datasheet of each LECTOR cell therefore states a derate on the stage it drives: "
        f"{derates}. The derated error is listed beside the raw one. The max load lies beyond "
        "the LECTOR cells' max_capacitance, and their transition there passes every input's "
        "max_transition, so static timing flags such a net and its error is listed only. "
        "Plain drivers get no derate.",
        "",
    ]
    for section, corner in enumerate(corners, 1):
        rows = [row for row in record["cases"] if row["corner"] == corner]
        picks = record["worst"][corner]
        lector, plain = picks["LECTOR"], picks["plain"]
        lines += [
            f"### 4.{section} Corner {corner}",
            "",
            f"Within the limits at {corner}, the worst error after a LECTOR output is "
            f"{percent(lector['within']['error'])} % and {percent(lector['derated']['derated'])} % "
            f"derated, and after a plain output {percent(plain['within']['error'])} %. At the "
            f"max load it is {percent(lector['beyond']['error'])} % after a LECTOR output. "
            "The cases are listed below, loads in pF, slews and delays in ps.",
            "",
            "| Driver | Pin | Load | Driver load | Edge | Slew ngspice | Slew Liberty "
            "| Stage ngspice | Stage Liberty | Error (%) | Derated (%) | Extrapolated |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for row in rows:
            spice_figures, liberty = row["ngspice"], row["liberty"]
            lines.append(
                f"| {row['driver']} | {row['pin']} | {row['load']} "
                f"| {liberty['driver_load'] * 1e12:.4f} | {row['driver_edge']} "
                f"| {ps(spice_figures['driver_slew'])} | {ps(liberty['driver_slew'])} "
                f"| {ps(spice_figures['stage_delay'])} | {ps(liberty['stage_delay'])} "
                f"| {percent(row['error'])} | {percent(row['derated'])} "
                f"| {', '.join(liberty['extrapolated']) or 'no'} |")
        lines.append("")

    section = len(corners) + 1
    lines += [
        f"### 4.{section} Fanouts with open outputs",
        "",
        "The stage delay error depends on how fast the fanout gates switch, because each "
        "draws its Miller charge from the driver as it switches. The fo4 cases were run again "
        "with every fanout output open, which is the lightest load a fanout gate can have, "
        "and the worst errors of those runs are listed below in percent. The derate is not "
        "enough there, so it holds only for fanout gates that themselves drive about four "
        "inputs.",
        "",
        "| Corner | LECTOR | LECTOR derated | Plain |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        picks = record["open"]["worst"][corner]
        lines.append(f"| {corner} | {percent(picks['LECTOR']['within']['error'])} "
                     f"| {percent(picks['LECTOR']['derated']['derated'])} "
                     f"| {percent(picks['plain']['within']['error'])} |")
    lines.append("")
    return "\n".join(lines)


# ------------------------------------------------------------------ pool ---

WORKER = {}


def start_worker(cells, corners, netlists, folder, fan_load):
    WORKER.update(cells=cells, corners=corners, netlists=netlists, fan_load=fan_load,
                  folder=spice.worker_folder(folder))


def run_job(case):
    try:
        result = run_case(WORKER["folder"], case, WORKER["cells"], WORKER["netlists"],
                          WORKER["corners"][case.corner], WORKER["fan_load"])
        return case, result, None
    except (benches.BenchError, spice.SpiceError, TwoStageError) as failure:
        return case, None, str(failure)


def run_all(cases, cells, corners, netlists, folder, workers, fan_load=FAN_LOAD):
    return spice.run_pool(run_job, cases, workers, start_worker,
                          (cells, corners, netlists, folder, fan_load), TwoStageError)


# ------------------------------------------------------------------ main ---

def command_line():
    parser = argparse.ArgumentParser(description="two-stage check of Liberty stage delays")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "char" / "two_stage.json"))
    parser.add_argument("--report", default=None, help="Markdown section to write")
    parser.add_argument("--run", default=str(ROOT / "build" / "twostage" / "run"),
                        help="folder of the worker run folders")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--workers", type=int, default=spice.worker_count())
    parser.add_argument("--fan-load", type=float, default=FAN_LOAD * 1e12,
                        help="load on each fanout inverter's output, pF (0 leaves it open)")
    return parser


def main(argv=None):
    parser = command_line()
    args = parser.parse_args(argv)

    try:
        cells = library.read_cells()
        corners = library.read_corners()
        unknown = [name for name in args.corners if name not in corners]
        if unknown:
            parser.error(f"unknown corners {unknown}")
        libraries = {name: open_library(args.lib, corners[name]) for name in args.corners}
        cases = cases_of(cells, libraries)
        names = sorted({case.driver for case in cases} | {NEXT_STAGE})
        netlists = {name: characterise.netlist(args.extracted, cells[name]) for name in names}
        tables = {case: liberty_figures(libraries[case.corner], cells, case) for case in cases}

        fan_load = args.fan_load * 1e-12
        run = pathlib.Path(args.run)
        results = run_all(cases, cells, corners, netlists, run, args.workers, fan_load)
        rows = [row_of(case, results[case], tables[case]) for case in cases]

        # fo4 again with every fanout output open, the lightest load a fanout can have
        light = [case for case in cases if case.load == "fo4"]
        results = run_all(light, cells, corners, netlists, run / "open", args.workers, 0.0)
        open_rows = [row_of(case, results[case], tables[case]) for case in light]

        record = {"input_slew": INPUT_SLEW, "fanout": FANOUT, "max_load": MAX_LOAD,
                  "fan_load": fan_load, "next_stage": NEXT_STAGE, "tolerance": TOLERANCE,
                  "derate": DERATE, "within_limits": list(WITHIN_LIMITS),
                  "corners": args.corners, "cases": rows,
                  "worst": summary(rows, args.corners),
                  "open": {"cases": open_rows, "worst": summary(open_rows, args.corners)}}
    except (TwoStageError, ViewError, library.LibraryError, characterise.CharError) as failure:
        print(f"twostage: {failure}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"twostage: {out}")
    if args.report:
        path = pathlib.Path(args.report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report(record, args.corners))
        print(f"twostage: {path}")
    for corner, picks in record["worst"].items():
        for kind, pick in picks.items():
            print(f"twostage: {corner} {kind:6} worst within the limits "
                  f"{percent(pick['within']['error'])} %, derated "
                  f"{percent(pick['derated']['derated'])} %, beyond them "
                  f"{percent(pick['beyond']['error'])} %, with open fanouts "
                  f"{percent(record['open']['worst'][corner][kind]['within']['error'])} %")
    for row in over(record):
        what = "listed miss" if listed(row) else "fails"
        print(f"twostage: {row['corner']} {row['driver']} {row['pin']} {row['load']} driver "
              f"{row['driver_edge']}: derated error {percent(row['derated'])} % passes "
              f"{TOLERANCE * 100:g} %, {what}", file=sys.stderr)

    # A listed miss that now passes fails too, so the list follows the bench.
    unlisted, passed = listing_errors(record)
    for case in passed:
        print(f"twostage: {' '.join(case)} is a listed miss but within "
              f"{TOLERANCE * 100:g} %, fails", file=sys.stderr)
    return 1 if unlisted or passed else 0


if __name__ == "__main__":
    sys.exit(main())
