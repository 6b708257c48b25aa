# ----------------------------------------------------------------------------
# liberty.py    Liberty writer for the characterised cells
# ----------------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import re
import sys

import jinja2

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from char import library

ROOT = library.ROOT
TEMPLATES = pathlib.Path(__file__).with_name("templates")

# ------------------------------------------------------------------ grid ---

# Input slews, ns (20 % to 80 %). The fastest edge of the library is a plain
# output into a single input, about 0.03 ns at tt. A LECTOR rising output
# into four inverter inputs takes 1.6 ns at tt and 2.1 ns at ss, so the grid
# ends at 3 ns.
SLEWS = (0.03, 0.1, 0.3, 1.0, 3.0)

# Loads, pF. One nelo_inv_1 input is 5.2 fF, so the grid runs from under
# one input (a short wire) to 24 inputs, with four inputs (0.02 pF) in the
# middle, where the Verilog delays and pin capacitances are taken. A LECTOR
# output passes 3 ns of slew between 0.02 and 0.05 pF, so each output's
# max_capacitance is the load at which its slowest transition reaches the top
# of the slew grid, interpolated along the load axis.
LOADS = (0.002, 0.006, 0.02, 0.05, 0.12)

REFERENCE_SLEW = 2          # index of 0.3 ns
REFERENCE_LOAD = 2          # index of 0.02 pF

# Latches take their arcs on three of those slews and loads, which hold the
# reference point, and their setup, hold and pulse width at the two ends of
# the slew grid, because each constraint point is a search of about a dozen
# runs.
LATCH_SLEWS = (0.03, 0.3, 3.0)
LATCH_LOADS = (0.002, 0.02, 0.12)
CONSTRAINT_SLEWS = (0.03, 3.0)
LATCH_REFERENCE = (LATCH_SLEWS.index(SLEWS[REFERENCE_SLEW]),
                   LATCH_LOADS.index(LOADS[REFERENCE_LOAD]))


# Supply pins of every cell, with their pg_type. VSS sits at 0 V in every
# corner and VDD at the corner's supply.
SUPPLIES = {"VDD": "primary_power", "VSS": "primary_ground"}

PHYSICAL_KINDS = ("tap", "fill")


class LibertyError(ValueError):
    pass


# ----------------------------------------------------------- reductions ---

def greatest(tables):
    """Entry by entry greatest of equal-shaped tables."""
    if not tables:
        raise LibertyError("no table to reduce")
    shape = (len(tables[0]), len(tables[0][0]))
    for table in tables:
        if (len(table), len(table[0])) != shape or any(len(row) != shape[1] for row in table):
            raise LibertyError("tables of unequal shape")
        for row in table:
            for value in row:
                if value is None or value != value:
                    raise LibertyError("table holds a missing value")
    return [[max(table[i][j] for table in tables) for j in range(shape[1])]
            for i in range(shape[0])]


def max_load(transitions, loads=LOADS):
    """Load at which the slowest output transition reaches the top slew, pF.

    The crossing is interpolated linearly between grid loads and rounded down
    to 0.1 fF. An output that stays within the slew grid gets the top load.
    """
    table = greatest(transitions)
    top = SLEWS[-1] * 1e-9
    limit = loads[-1]
    for row in table:
        if len(row) != len(loads):
            raise LibertyError("transition table does not match the load grid")
        if row[0] > top:
            raise LibertyError("output transition runs past the slew grid at the least load")
        for j in range(1, len(loads)):
            if row[j] > top:
                share = (top - row[j - 1]) / (row[j] - row[j - 1])
                limit = min(limit, loads[j - 1] + share * (loads[j] - loads[j - 1]))
                break
    return math.floor(limit * 1e4 + 1e-9) / 1e4


def mean(values):
    values = list(values)
    if not values:
        raise LibertyError("no value to average")
    return sum(values) / len(values)


def number(value):
    return f"{value:.6g}"


def rows(table, scale):
    return [", ".join(number(value * scale) for value in row) for row in table]


# --------------------------------------------------------------- records ---

def read_record(folder, corner, cell):
    path = pathlib.Path(folder) / corner / f"{cell}.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from error
    for key in ("cell", "corner", "arcs", "leakage", "slews_ns", "loads_pf"):
        if key not in record:
            raise LibertyError(f"{path}: no {key}")
    if record["cell"] != cell or record["corner"] != corner:
        raise LibertyError(f"{path}: holds {record['cell']} at {record['corner']}")
    grid = (SLEWS, LOADS)
    if "constraints" in record:
        grid = (LATCH_SLEWS, LATCH_LOADS)
        if tuple(record.get("constraint_slews_ns", ())) != CONSTRAINT_SLEWS:
            raise LibertyError(f"{path}: constraints made on another grid")
    if tuple(record["slews_ns"]) != grid[0] or tuple(record["loads_pf"]) != grid[1]:
        raise LibertyError(f"{path}: made on another grid")
    return record


def lef_area(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error}") from error
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not match:
        raise LibertyError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# ------------------------------------------------------------ cell model ---

def pin_capacitance(record, pin, edge):
    """Greatest input capacitance of the pin's arcs at the reference point, pF."""
    values = [arc["tables"]["capacitance"][REFERENCE_SLEW][REFERENCE_LOAD]
              for arc in record["arcs"] if arc["pin"] == pin and arc["input_edge"] == edge]
    if not values:
        raise LibertyError(f"{record['cell']}: no {edge} arc from {pin}")
    return max(values) * 1e12


def timing_groups(cell, record, output):
    groups, powers = [], []
    arcs = [arc for arc in record["arcs"] if arc["output"] == output]
    if not arcs:
        raise LibertyError(f"{cell.name}: record holds no arc to {output}")
    for pin in cell.inputs:
        own = [arc for arc in arcs if arc["pin"] == pin]
        if not own:
            continue
        sense = library.timing_sense([library.Arc(arc["output"], arc["pin"], arc["sense"], ())
                                      for arc in own], pin)
        tables, energy = [], []
        for edge, delay, slew in (("rise", "cell_rise", "rise_transition"),
                                  ("fall", "cell_fall", "fall_transition")):
            edge_arcs = [arc for arc in own if arc["output_edge"] == edge]
            if not edge_arcs:
                raise LibertyError(f"{cell.name}: no {edge} arc from {pin} to {output}")
            tables.append({"kind": delay, "rows": rows(
                greatest([arc["tables"]["delay"] for arc in edge_arcs]), 1e9)})
            tables.append({"kind": slew, "rows": rows(
                greatest([arc["tables"]["transition"] for arc in edge_arcs]), 1e9)})
            energy.append({"kind": f"{edge}_power", "rows": rows(
                greatest([arc["tables"]["energy"] for arc in edge_arcs]), 1e12)})
        tables.sort(key=lambda table: ["cell_rise", "rise_transition", "cell_fall",
                                       "fall_transition"].index(table["kind"]))
        groups.append({"pin": pin, "sense": sense, "tables": tables})
        powers.append({"pin": pin, "tables": energy})
    limit = max_load([arc["tables"]["transition"] for arc in arcs])
    return groups, powers, limit


def liberty_function(function):
    return function.text


def leakage_groups(cell, record):
    """One leakage_power group per static state, in pW, with its when condition.

    A latch's states name its output as well, which carries the stored value.
    """
    names = sorted(cell.inputs + ([cell.latch_output] if cell.sequential else []))
    states = []
    for entry in record["leakage"]:
        vector = {pin: int(value) for pin, value in entry["state"].items()}
        if sorted(vector) != names:
            raise LibertyError(f"{cell.name}: leakage state {vector} does not name "
                               f"exactly {', '.join(names)}")
        states.append({"when": library.when(vector), "value": number(entry["power"] * 1e12)})
    wanted = {library.when(state) for state in cell.states()}
    found = [state["when"] for state in states]
    if len(found) != len(wanted) or set(found) != wanted:
        raise LibertyError(f"{cell.name}: leakage states {sorted(found)}, "
                           f"expected {sorted(wanted)}")
    return states


# ----------------------------------------------------------------- latch ---

CONSTRAINT_TYPES = {"setup": "setup_falling", "hold": "hold_falling"}


def latch_arcs(record, pin):
    found = [arc for arc in record["arcs"] if arc["pin"] == pin]
    edges = sorted(arc["output_edge"] for arc in found)
    if edges != ["fall", "rise"]:
        raise LibertyError(f"{record['cell']}: arcs from {pin} have output edges {edges}")
    return {arc["output_edge"]: arc for arc in found}


def latch_timing(record, pin, timing_type, sense):
    arcs = latch_arcs(record, pin)
    tables = []
    for edge, delay, slew in (("rise", "cell_rise", "rise_transition"),
                              ("fall", "cell_fall", "fall_transition")):
        tables.append({"kind": delay, "rows": rows(arcs[edge]["tables"]["delay"], 1e9)})
        tables.append({"kind": slew, "rows": rows(arcs[edge]["tables"]["transition"], 1e9)})
    power = {"pin": pin, "tables": [
        {"kind": f"{edge}_power", "rows": rows(arcs[edge]["tables"]["energy"], 1e12)}
        for edge in ("rise", "fall")]}
    return {"pin": pin, "sense": sense, "type": timing_type, "tables": tables}, power


def latch_capacitance(record, pin, edge):
    """Input capacitance of a latch pin at the reference point, pF."""
    if "capacitance" in record and pin in record["capacitance"] \
            and edge in record["capacitance"][pin]:
        return record["capacitance"][pin][edge] * 1e12
    slew, load = LATCH_REFERENCE
    values = [arc["tables"]["capacitance"][slew][load] for arc in record["arcs"]
              if arc["pin"] == pin and arc["input_edge"] == edge]
    if not values:
        raise LibertyError(f"{record['cell']}: no {edge} capacitance of {pin}")
    return max(values) * 1e12


def constraint_entry(record, kind, edge):
    found = [entry for entry in record["constraints"]
             if entry["kind"] == kind and entry["edge"] == edge]
    if len(found) != 1:
        raise LibertyError(f"{record['cell']}: {len(found)} {kind} tables for a {edge} edge")
    values = found[0]["values"]
    size = len(CONSTRAINT_SLEWS)
    flat = values if kind == "width" else [value for row in values for value in row]
    shape_ok = (len(values) == size and (kind == "width" or all(len(row) == size
                                                                 for row in values)))
    if not shape_ok or any(value is None or value != value for value in flat):
        raise LibertyError(f"{record['cell']}: {kind} table for a {edge} edge is incomplete")
    return values


def latch_model(cell, record, model):
    data, gate = cell.latch["data_in"], cell.latch["enable"]
    output = cell.latch_output
    model["latch"] = {"state": cell.latch["state"], "enable": gate, "data_in": data}
    model["leakage"] = leakage_groups(cell, record)
    model["leakage_mean"] = number(mean(entry["power"] for entry in record["leakage"]) * 1e12)

    checks = []
    for kind in ("setup", "hold"):
        checks.append({"pin": gate, "type": CONSTRAINT_TYPES[kind], "tables": [
            {"kind": f"{edge}_constraint",
             "rows": rows(constraint_entry(record, kind, edge), 1e9)}
            for edge in ("rise", "fall")]})
    widths = [max(pair) for pair in zip(constraint_entry(record, "width", "rise"),
                                        constraint_entry(record, "width", "fall"))]

    model["inputs"] = []
    for pin in cell.inputs:
        rise = latch_capacitance(record, pin, "rise")
        fall = latch_capacitance(record, pin, "fall")
        entry = {"name": pin, "capacitance": number((rise + fall) / 2),
                 "rise_capacitance": number(rise), "fall_capacitance": number(fall),
                 "clock": pin == gate, "constraints": [], "width": None}
        if pin == data:
            entry["constraints"] = checks
        if pin == gate:
            entry["width"] = ", ".join(number(value * 1e9) for value in widths)
        model["inputs"].append(entry)

    data_timing, data_power = latch_timing(record, data, "combinational", "positive_unate")
    gate_timing, gate_power = latch_timing(record, gate, "rising_edge", "non_unate")
    limit = max_load([arc["tables"]["transition"] for arc in record["arcs"]], LATCH_LOADS)
    model["outputs"] = [{"name": output, "function": cell.latch["state"],
                         "max_capacitance": number(limit),
                         "timing": [data_timing, gate_timing],
                         "power": [data_power, gate_power]}]
    if liberty_function(cell.functions[output]) != cell.latch["state"]:
        raise LibertyError(f"{cell.name}: {output} must carry the state {cell.latch['state']}")
    return model


# ------------------------------------------------------------------- tie ---

def constant_outputs(cell):
    return [output for output, function in cell.functions.items() if not function.inputs]


def tie_model(cell, record, model):
    """A cell without inputs whose every output is a constant.

    Such a cell has no arcs and one static state, so it gets neither timing,
    internal power nor a when condition, only its cell_leakage_power.
    """
    for output in cell.outputs:
        if output not in cell.functions:
            raise LibertyError(f"{cell.name}: output {output} has no function")
    if record["arcs"]:
        raise LibertyError(f"{cell.name}: a tie cell has no arcs, the record holds "
                           f"{len(record['arcs'])}")
    states = record["leakage"]
    if len(states) != 1 or states[0].get("state") != {}:
        found = [entry.get("state") for entry in states]
        raise LibertyError(f"{cell.name}: a tie cell has one leakage state with an empty "
                           f"vector, the record holds {found}")
    power = states[0].get("power")
    if isinstance(power, bool) or not isinstance(power, (int, float)) \
            or not math.isfinite(power):
        raise LibertyError(f"{cell.name}: leakage {power!r} is not a number")
    model["leakage"] = []
    model["leakage_mean"] = number(power * 1e12)
    model["inputs"] = []
    model["outputs"] = [{"name": output,
                         "function": str(cell.functions[output].evaluate({})),
                         "max_capacitance": None, "timing": [], "power": []}
                        for output in cell.outputs]
    return model


# ------------------------------------------------------------ cell model ---

def supply_pins(cell):
    found = sorted(port for port in cell.ports if cell.directions.get(port) == "inout")
    if found != sorted(SUPPLIES):
        raise LibertyError(f"{cell.name}: inout ports {', '.join(found) or 'none'}, "
                           f"expected exactly {', '.join(sorted(SUPPLIES))}")
    return [{"name": name, "type": kind} for name, kind in SUPPLIES.items()]


def cell_model(cell, record, area):
    model = {"name": cell.name, "area": number(area), "physical": cell.physical,
             "filler": cell.physical == "fill", "latch": None,
             "supplies": supply_pins(cell)}
    if cell.physical:
        if cell.physical not in PHYSICAL_KINDS:
            raise LibertyError(f"{cell.name}: physical kind {cell.physical!r} is not "
                               f"one of {', '.join(PHYSICAL_KINDS)}")
        signals = [port for port in cell.ports if port not in SUPPLIES]
        if signals:
            raise LibertyError(f"{cell.name}: a {cell.physical} cell has no signal pins, "
                               f"it has {', '.join(signals)}")
        return model
    if cell.sequential:
        return latch_model(cell, record, model)
    constant = constant_outputs(cell)
    if constant and cell.inputs:
        raise LibertyError(f"{cell.name}: constant output {', '.join(constant)} beside the "
                           f"inputs {', '.join(cell.inputs)} is not modelled")
    if cell.tie:
        return tie_model(cell, record, model)
    model["leakage"] = leakage_groups(cell, record)
    model["leakage_mean"] = number(mean(entry["power"] for entry in record["leakage"]) * 1e12)
    model["inputs"] = []
    for pin in cell.inputs:
        rise = pin_capacitance(record, pin, "rise")
        fall = pin_capacitance(record, pin, "fall")
        model["inputs"].append({"name": pin, "capacitance": number((rise + fall) / 2),
                                "rise_capacitance": number(rise),
                                "fall_capacitance": number(fall),
                                "clock": False, "constraints": [], "width": None})
    model["outputs"] = []
    for output in cell.outputs:
        timing, power, limit = timing_groups(cell, record, output)
        model["outputs"].append({"name": output,
                                 "function": liberty_function(cell.functions[output]),
                                 "max_capacitance": number(limit),
                                 "timing": timing, "power": power})
    return model


# ----------------------------------------------------------------- write ---

def render(corner, models):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     trim_blocks=True, lstrip_blocks=True,
                                     undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    template = environment.get_template("library.lib.j2")
    return template.render(name=corner.library_name, corner=corner, cells=models,
                           size=f"{len(SLEWS)}x{len(LOADS)}",
                           slews=", ".join(number(value) for value in SLEWS),
                           loads=", ".join(number(value) for value in LOADS),
                           max_slew=number(SLEWS[-1]),
                           latches=any(model["latch"] for model in models),
                           latch_size=f"{len(LATCH_SLEWS)}x{len(LATCH_LOADS)}",
                           latch_slews=", ".join(number(value) for value in LATCH_SLEWS),
                           latch_loads=", ".join(number(value) for value in LATCH_LOADS),
                           constraint_size=f"{len(CONSTRAINT_SLEWS)}x{len(CONSTRAINT_SLEWS)}",
                           width_size=f"{len(CONSTRAINT_SLEWS)}",
                           constraint_slews=", ".join(number(value)
                                                      for value in CONSTRAINT_SLEWS))


def build(corner_name, cell_names, char_folder, lef_folder):
    corners = library.read_corners()
    if corner_name not in corners:
        raise LibertyError(f"unknown corner {corner_name}")
    corner = corners[corner_name]
    cells = library.read_cells()
    models = []
    for name in cell_names:
        if name not in cells:
            raise LibertyError(f"unknown cell {name}")
        cell = cells[name]
        record = None if cell.physical else read_record(char_folder, corner_name, name)
        area = lef_area(pathlib.Path(lef_folder) / f"{name}.lef")
        models.append(cell_model(cell, record, area))
    return corner, render(corner, models)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a nelo Liberty file")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--char", default=str(ROOT / "build" / "char"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--out", required=True, help="folder of the Liberty file")
    args = parser.parse_args(argv)
    try:
        corner, text = build(args.corner, args.cells, args.char, args.lef)
    except (LibertyError, library.LibraryError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    path = pathlib.Path(args.out) / f"{corner.library_name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"liberty: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
