# ----------------------------------------------------------------------------
# datasheet.py    one-page Markdown datasheet of each nelo cell
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import pathlib
import re
import sys

import jinja2

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from char import levels as level_bench                              # noqa: E402
from char import library, temperature                               # noqa: E402
from char.liberty import LOADS, REFERENCE_LOAD, REFERENCE_SLEW, SLEWS  # noqa: E402
from tech import template                                           # noqa: E402
from views.liberty_file import (Library, ViewError, attribute, number,  # noqa: E402
                                read_latch, single, single_table, text)

ROOT = library.ROOT
TEMPLATES = pathlib.Path(__file__).with_name("templates")
KIT_FOLDER = pathlib.Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"

# Each nelo corner is set beside the kit corner of the same process.
KIT_CORNERS = {
    "tt": ("typical", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "ss": ("slow",    "sg13g2_stdcell_slow_1p08V_125C.lib"),
}

EDGES = (("rise", "cell_rise", "rise_transition"),
         ("fall", "cell_fall", "fall_transition"))
KINDS = tuple(kind for _, delay, slew in EDGES for kind in (delay, slew))

# Latch constraints are listed with both pins at the least and at the
# greatest slew of the grid.
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[-1])
CHECKS = (("setup", "Setup"), ("hold", "Hold"))


DatasheetError = ViewError

# --------------------------------------------------------------- figures ---

def figure(value, digits=3):
    """Value to three significant digits, never in exponent form."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def volts(value):
    label = f"{value:.2f}".rstrip("0")
    return label + "0" if label.endswith(".") else label


# ---------------------------------------------------------------- tables ---

def interpolate(table, slew, load):
    """Bilinear value between the four neighbouring entries, never extrapolated."""
    return table.lookup(slew, load)


# ---------------------------------------------------------- cell figures ---

def timing_tables(liberty, group, cell_name, pin, output, kinds):
    """Tables of one arc, one for each timing group that names the pin.

    A pin with conditional arcs has several timing groups, and the callers keep
    the slowest entry of them.
    """
    where = f"{liberty.name}, {cell_name} {pin} to {output}"
    output_group = single(group, "pin", output, f"{liberty.name}, {cell_name}")
    arcs = [timing for timing in output_group.get_groups("timing")
            if pin in text(attribute(timing, "related_pin", where)).split()]
    if not arcs:
        raise DatasheetError(f"{where}: no timing group")
    tables = {}
    for kind in kinds:
        found = [liberty.table(single_table(timing, kind, where), f"{where}, {kind}")
                 for timing in arcs]
        tables[kind] = found
    return tables


def leakage_states(liberty, group, cell):
    """Leakage of each static state, in the order of Cell.states."""
    where = f"{liberty.name}, {cell.name}"
    vectors = list(cell.states())
    found = [None] * len(vectors)
    for entry in group.get_groups("leakage_power"):
        condition = text(attribute(entry, "when", where))
        try:
            function = library.Function(condition)
            matches = [index for index, vector in enumerate(vectors)
                       if function.evaluate(vector)]
        except library.LibraryError as error:
            raise DatasheetError(f"{where}: leakage state {condition!r}: {error}") from None
        if len(matches) != 1:
            raise DatasheetError(f"{where}: leakage state {condition!r} covers "
                                 f"{len(matches)} states, expected one")
        if found[matches[0]] is not None:
            raise DatasheetError(f"{where}: leakage state {condition!r} is listed twice")
        found[matches[0]] = (condition, number(attribute(entry, "value", where), where))
    missing = [library.when(vector) for vector, entry in zip(vectors, found) if entry is None]
    if missing:
        raise DatasheetError(f"{where}: no leakage for the state {', '.join(missing)}")
    return vectors, found


def mean(values):
    return sum(values) / len(values)


def pin_value(group, pin, key, where):
    return number(attribute(single(group, "pin", pin, where), key, f"{where} pin {pin}"),
                  f"{where} pin {pin}")


def limit_value(group, pin, key, where):
    value = pin_value(group, pin, key, where)
    if value <= 0:
        raise DatasheetError(f"{where} pin {pin}: {key} {value:g} is not above zero")
    return value


def corner_figures(liberty, cell):
    group = liberty.cell(cell.name)
    where = f"{liberty.name}, {cell.name}"
    capacitance = {pin: pin_value(group, pin, "capacitance", where) * 1e3
                   for pin in cell.inputs}
    limits = {pin: limit_value(group, pin, "max_transition", where) for pin in cell.inputs}
    limits.update({pin: limit_value(group, pin, "max_capacitance", where)
                   for pin in cell.outputs})
    arcs = {}
    constraints = None
    if cell.sequential:
        latch = read_latch(liberty, cell)
        for (pin, output), tables in zip(arc_pairs(cell), (latch.data, latch.enable)):
            arcs[pin, output] = {kind: tables[kind].at_reference(f"{where} {pin} to {output}, "
                                                                 f"{kind}") * 1e3
                                 for kind in KINDS}
        constraints = {key: table.entry(slews, f"{where} {key[0]} {key[1]}") * 1e3
                       for key, table, slews in constraint_points(latch)}
    else:
        for pin, output in arc_pairs(cell):
            tables = timing_tables(liberty, group, cell.name, pin, output, KINDS)
            arcs[pin, output] = {kind: max(table.at_reference(f"{where} {pin} to {output}, "
                                                              f"{kind}")
                                           for table in found) * 1e3
                                 for kind, found in tables.items()}
    vectors, states = leakage_states(liberty, group, cell)
    return {"capacitance": capacitance, "limits": limits, "arcs": arcs, "vectors": vectors,
            "states": states, "leakage": mean([value for _, value in states]),
            "constraints": constraints}


def constraint_points(latch):
    """Each listed constraint as its key, table and slews, one slew per table axis.

    Keys are (check, data edge, slew), with the check width and the edge rise
    for the high pulse of the enable.
    """
    points = []
    for check, _ in CHECKS:
        for edge in ("rise", "fall"):
            table = getattr(latch, check)[edge]
            points += [((check, edge, slew), table, (slew,) * len(table.indices))
                       for slew in CONSTRAINT_SLEWS]
    points += [(("width", "rise", slew), latch.width, (slew,) * len(latch.width.indices))
               for slew in CONSTRAINT_SLEWS]
    return points


def kit_figures(liberty, cell, pairs):
    kit_cell = cell.kit_cell
    group = liberty.cell(kit_cell)
    where = f"{liberty.name}, {kit_cell}"
    slew, load = SLEWS[REFERENCE_SLEW], LOADS[REFERENCE_LOAD]
    if cell.sequential:
        latch = read_latch(liberty, cell, kit_cell)
        found = {pair: {kind: [tables[kind]] for kind in KINDS}
                 for pair, tables in zip(pairs, (latch.data, latch.enable))}
    else:
        found = {(pin, output): timing_tables(liberty, group, kit_cell, pin, output, KINDS)
                 for pin, output in pairs}
    arcs = {}
    for (pin, output), tables in found.items():
        arcs[pin, output] = {}
        for kind, choices in tables.items():
            try:
                arcs[pin, output][kind] = max(interpolate(table, slew, load)
                                              for table in choices) * 1e3
            except DatasheetError as error:
                raise DatasheetError(f"{where} {pin} to {output}, {kind}: {error}") from None
    constraints, taken = None, {}
    if cell.sequential:
        constraints = {}
        for key, table, slews in constraint_points(latch):
            constraints[key], held = kit_constraint(table, slews, f"{where} {key[0]} {key[1]}")
            if held != slews:
                taken.setdefault(slews[0], set()).update(held)
    return {"arcs": arcs, "constraints": constraints, "taken": taken,
            "leakage": number(attribute(group, "cell_leakage_power", where), where),
            "vdd": liberty.value("nom_voltage"), "temp": liberty.value("nom_temperature")}


def kit_constraint(table, slews, where):
    """Kit constraint at the given slews, ps, and the slews it is taken at.

    The kit's own index is interpolated within its range. A slew past either
    end of the index is held at that end, so the kit's end entry is taken
    rather than a value carried on beyond its measurements.
    """
    held = tuple(min(max(slew, index[0]), index[-1])
                 for slew, index in zip(slews, table.indices))
    return table.lookup(held, where) * 1e3, held


def arc_pairs(cell):
    if cell.sequential:
        output = cell.latch_output
        return [(cell.latch["data_in"], output), (cell.latch["enable"], output)]
    pairs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            if any(arc.pin == pin and arc.output == output for arc in cell.arcs()):
                pairs.append((pin, output))
    return pairs


# ------------------------------------------------------- ties and fillers ---

def tie_level(cell, output):
    function = cell.functions.get(output)
    if function is None or function.inputs:
        raise DatasheetError(f"{cell.name}: output {output} is no constant")
    return function.evaluate({})


def tie_pins(group, cell, where):
    """Output pins of a tie in a Liberty cell group, each checked against cells.toml."""
    for output in cell.outputs:
        pin = single(group, "pin", output, where)
        pin_where = f"{where} pin {output}"
        written = text(attribute(pin, "function", pin_where))
        try:
            function = library.Function(written)
        except library.LibraryError as error:
            raise DatasheetError(f"{pin_where}: {error}") from None
        level = tie_level(cell, output)
        if function.inputs or function.evaluate({}) != level:
            raise DatasheetError(f"{pin_where}: function {written!r}, {cell.name} ties "
                                 f"{output} to {level}")
        if pin.get_groups("timing"):
            raise DatasheetError(f"{pin_where}: a tie output has no timing group")


def tie_figures(liberty, cell):
    """Leakage of a tie, the cell_leakage_power of its one static state, pW."""
    group = liberty.cell(cell.name)
    where = f"{liberty.name}, {cell.name}"
    tie_pins(group, cell, where)
    if group.get_groups("leakage_power"):
        raise DatasheetError(f"{where}: a tie has one static state, so it takes no "
                             "leakage_power group")
    leakage = number(attribute(group, "cell_leakage_power", where), where)
    if leakage < 0:
        raise DatasheetError(f"{where}: cell_leakage_power {leakage:g} is below zero")
    return {"leakage": leakage}


def kit_tie(liberty, cell):
    group = liberty.cell(cell.kit_cell)
    where = f"{liberty.name}, {cell.kit_cell}"
    tie_pins(group, cell, where)
    return {"area": number(attribute(group, "area", where), where),
            "leakage": number(attribute(group, "cell_leakage_power", where), where),
            "vdd": liberty.value("nom_voltage"), "temp": liberty.value("nom_temperature")}


def kit_filler(liberty, cell):
    group = liberty.cell(cell.kit_cell)
    where = f"{liberty.name}, {cell.kit_cell}"
    if text(attribute(group, "is_filler_cell", where)).lower() != "true":
        raise DatasheetError(f"{where}: is_filler_cell is not true, so it is no filler")
    return number(attribute(group, "area", where), where)


def tie_sheet(cell, corners, sources, model):
    corners = list(corners.values())
    libraries = [sources.liberty(corner) for corner in corners]
    figures = [tie_figures(liberty, cell) for liberty in libraries]
    model["corners"] = [{"name": corner.name, "liberty": liberty.name,
                         "text": f"{corner.name} ({volts(corner.vdd)} V, {corner.temp:g} C)"}
                        for corner, liberty in zip(corners, libraries)]
    model["ties"] = [{"output": output, "level": tie_level(cell, output)}
                     for output in cell.outputs]
    model["pins"] = [{"name": output, "direction": "output"} for output in cell.outputs]
    model["supplies"] = [port for port in cell.ports if port not in cell.outputs]
    model["leakage"] = [corner["leakage"] for corner in figures]
    model["sources"] = (["cells/cells.toml", "tech/template.toml"]
                        + [liberty.name for liberty in libraries] + [model["lef"]])
    if not cell.kit_cell:
        return model

    # nearest kit cell at its own corners
    columns, rows, found = [], [{"name": "Area (um2)", "figures": []},
                                {"name": "Leakage (pW)", "figures": []}], []
    for corner, leakage in zip(corners, model["leakage"]):
        kit = kit_tie(sources.kit(corner), cell)
        label, file_name = KIT_CORNERS[corner.name]
        kit.update(liberty=file_name, vdd=volts(kit["vdd"]),
                   text=f"{label} ({volts(kit['vdd'])} V, {kit['temp']:g} C, {file_name})")
        found.append(kit)
        columns += [f"{cell.name} {corner.name}", f"{cell.kit_cell} {label}"]
        rows[0]["figures"] += [model["size"]["area"], kit["area"]]
        rows[1]["figures"] += [leakage, kit["leakage"]]
    model["kit"] = {"cell": cell.kit_cell, "corners": found, "columns": columns,
                    "rows": rows}
    model["sources"] += [kit["liberty"] for kit in found]
    return model


def filler_kit(cell, corners, sources, model):
    """Area of the kit's filler, read from the kit file of the first corner."""
    corner = next(iter(corners.values()))
    liberty = sources.kit(corner)
    area = kit_filler(liberty, cell)
    model["kit"] = {"cell": cell.kit_cell, "liberty": liberty.name,
                    "columns": [cell.name, cell.kit_cell],
                    "rows": [{"name": "Area (um2)",
                              "figures": [model["size"]["area"], area]}]}
    model["sources"].append(liberty.name)
    return model


# ------------------------------------------------------------------- LEF ---

def whole(ratio, what, where):
    count = round(ratio)
    if count < 1 or not math.isclose(ratio, count, abs_tol=1e-6):
        raise DatasheetError(f"{where}: {ratio:g} {what}, expected a whole number")
    return count


def read_size(path, name, site):
    path = pathlib.Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)"
                      rf"^\s*END\s+{re.escape(name)}\s*$", source, re.M | re.S)
    if not macro:
        raise DatasheetError(f"{path.name}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise DatasheetError(f"{path.name}: no SIZE in MACRO {name}")
    width, height = (number(value, path.name) for value in size.groups())
    return {"width": width, "height": height, "area": width * height,
            "sites": whole(width / site.width, "sites", path.name),
            "rows": whole(height / site.height, "rows", path.name),
            "site_width": site.width, "row_height": site.height}


# -------------------------------------------------------------- function ---

JOINS = {"and": "and", "or": "or", "xor": "exclusive-or"}


def flatten(node, kind):
    if node[0] != kind:
        return [node]
    return flatten(node[1], kind) + flatten(node[2], kind)


def phrase(node, top=False):
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "const":
        return f"constant {node[1]}"
    if kind == "not":
        inner = phrase(node[1])
        if node[1][0] in JOINS:
            inner = f"({inner})"
        return f"the inverse of {inner}" if top else f"not {inner}"
    parts = []
    for part in flatten(node, kind):
        words = phrase(part)
        parts.append(f"({words})" if part[0] in JOINS else words)
    return f" {JOINS[kind]} ".join(parts)


def state_name(vector):
    return ", ".join(f"{pin} = {value}" for pin, value in vector.items())


# ---------------------------------------------------------------- sheets ---

class Sources:
    """Liberty files are parsed once and shared by every sheet."""

    def __init__(self, lib_folder, lef_folder, kit_folder):
        self.lib_folder = pathlib.Path(lib_folder)
        self.lef_folder = pathlib.Path(lef_folder)
        self.kit_folder = pathlib.Path(kit_folder)
        self.parsed = {}

    def read(self, path):
        if path not in self.parsed:
            self.parsed[path] = Library(path)
        return self.parsed[path]

    def liberty(self, corner):
        return self.read(self.lib_folder / f"{corner.library_name}.lib")

    def kit(self, corner):
        if corner.name not in KIT_CORNERS:
            raise DatasheetError(f"no kit corner is paired with {corner.name}")
        return self.read(self.kit_folder / KIT_CORNERS[corner.name][1])

    def lef(self, name):
        return self.lef_folder / f"{name}.lef"


def timing_rows(pairs, figures):
    arcs = []
    for pin, output in pairs:
        edges = []
        for edge, delay, slew in EDGES:
            edges.append({"edge": edge,
                          "delay": [corner["arcs"][pin, output][delay] for corner in figures],
                          "slew": [corner["arcs"][pin, output][slew] for corner in figures]})
        arcs.append({"name": f"{pin} to {output}", "edges": edges})
    return arcs


def limit_rows(cell, figures):
    rows = [{"pin": pin, "name": "Max transition", "unit": "ns",
             "figures": [corner["limits"][pin] for corner in figures]} for pin in cell.inputs]
    rows += [{"pin": pin, "name": "Max capacitance", "unit": "pF",
              "figures": [corner["limits"][pin] for corner in figures]} for pin in cell.outputs]
    return rows


def leakage_rows(figures):
    rows = []
    for index, vector in enumerate(figures[0]["vectors"]):
        rows.append({"name": state_name(vector), "when": figures[0]["states"][index][0],
                     "figures": [corner["states"][index][1] for corner in figures]})
    return rows


def twin_rows(cell, cells, libraries, figures):
    if cell.twin not in cells:
        raise DatasheetError(f"{cell.name} names an unknown twin {cell.twin}")
    twin = cells[cell.twin]
    if cell.sequential != twin.sequential or arc_pairs(twin) != arc_pairs(cell):
        raise DatasheetError(f"{twin.name} does not have the arcs of {cell.name}")
    means = []
    for liberty in libraries:
        _, states = leakage_states(liberty, liberty.cell(twin.name), twin)
        means.append(mean([value for _, value in states]))
    if any(value <= 0 for value in means):
        raise DatasheetError(f"{twin.name}: mean leakage is not above zero")

    # delays over the twin's, given for the latches
    delays = []
    if cell.sequential:
        theirs = [corner_figures(liberty, twin) for liberty in libraries]
        for pin, output in arc_pairs(cell):
            for edge, delay, _ in EDGES:
                ratios = []
                for own, other in zip(figures, theirs):
                    base = other["arcs"][pin, output][delay]
                    if base <= 0:
                        raise DatasheetError(f"{twin.name} {pin} to {output}: {delay} "
                                             f"{base:g} ps is not above zero")
                    ratios.append(own["arcs"][pin, output][delay] / base)
                delays.append({"name": f"Delay ratio {pin} to {output}, output {edge}",
                               "figures": ratios})
    return {"name": twin.name, "mean": means, "delays": delays,
            "ratio": [corner["leakage"] / value for corner, value in zip(figures, means)]}


def kit_rows(cell, corners, sources, pairs, figures):
    found = [kit_figures(sources.kit(corner), cell, pairs) for corner in corners]
    columns, sides = [], []
    for corner, kit, own in zip(corners, found, figures):
        label, file_name = KIT_CORNERS[corner.name]
        columns += [f"{cell.name} {corner.name}", f"{cell.kit_cell} {label}"]
        sides.append((own, kit))
        kit.update(label=label, liberty=file_name, vdd=volts(kit["vdd"]),
                   text=f"{label} ({volts(kit['vdd'])} V, {kit['temp']:g} C, {file_name})")
    rows = []
    for pin, output in pairs:
        for edge, delay, slew in EDGES:
            for kind, label in ((delay, "Delay"), (slew, "Output slew")):
                values = [side["arcs"][pin, output][kind] for pair in sides for side in pair]
                rows.append({"name": f"{label} {pin} to {output}, output {edge} (ps)",
                             "figures": values})
    if cell.sequential:
        for row in constraint_rows(cell, [side for pair in sides for side in pair]):
            rows.append({"name": f"{row['name']}, {row['edge']}, slews {row['slew']} ns (ps)",
                         "figures": row["figures"]})
    rows.append({"name": "Mean leakage (pW)",
                 "figures": [side["leakage"] for pair in sides for side in pair]})

    # slews past the end of the kit's constraint index
    taken = {}
    for kit in found:
        for slew, held in kit["taken"].items():
            taken.setdefault(slew, set()).update(held)
    notes = [{"slew": f"{slew:g}", "taken": [f"{value:.3g}" for value in sorted(held)]}
             for slew, held in sorted(taken.items())]
    return {"cell": cell.kit_cell, "corners": found, "columns": columns, "rows": rows,
            "taken": notes}


def latch_table(cell):
    """Rows of the latch table, enable, data and outputs."""
    enable, data, state = (cell.latch[key] for key in ("enable", "data_in", "state"))
    rows = [[1, value] + [function.evaluate({state: value})
                          for function in cell.functions.values()] for value in (0, 1)]
    rows.append([0, "X"] + ["no change"] * len(cell.functions))
    return {"columns": [enable, data] + list(cell.functions), "rows": rows}


def constraint_rows(cell, figures):
    data, enable = cell.latch["data_in"], cell.latch["enable"]
    rows = []
    for check, label in CHECKS:
        for edge in ("rise", "fall"):
            rows += [{"name": label, "edge": f"{data} {edge}", "slew": f"{slew:g}",
                      "figures": [corner["constraints"][check, edge, slew]
                                  for corner in figures]}
                     for slew in CONSTRAINT_SLEWS]
    rows += [{"name": "Least pulse", "edge": f"{enable} high", "slew": f"{slew:g}",
              "figures": [corner["constraints"]["width", "rise", slew] for corner in figures]}
             for slew in CONSTRAINT_SLEWS]
    return rows


def read_stage(path):
    """Record of the two-stage bench, views/twostage.py."""
    path = pathlib.Path(path)
    try:
        record = json.loads(path.read_text())
        record["cases"], record["derate"], record["within_limits"]
    except (OSError, json.JSONDecodeError, TypeError, KeyError) as error:
        raise DatasheetError(f"{path}: cannot read the two-stage record ({error})") from None
    return record


def stage_rows(cell, corners, record):
    """Worst stage error after each output edge of a LECTOR cell, per corner."""
    rows = []
    for corner in corners:
        for edge in ("fall", "rise"):
            here = [row for row in record["cases"]
                    if row.get("driver") == cell.name and row.get("corner") == corner.name
                    and row.get("driver_edge") == edge
                    and row.get("load") in record["within_limits"]]
            if not here:
                raise DatasheetError(f"two-stage record holds no {edge} of {cell.name} "
                                     f"at {corner.name}")
            try:
                raw = max(here, key=lambda row: abs(row["error"]))["error"]
                derated = max(here, key=lambda row: abs(row["derated"]))["derated"]
            except (KeyError, TypeError) as error:
                raise DatasheetError(f"two-stage record of {cell.name}: {error}") from None
            rows.append({"corner": corner.name, "edge": edge, "error": raw * 100,
                         "derated": derated * 100})
    derate = record["derate"].get(cell.name)
    if not isinstance(derate, dict) or set(derate) != {"fall", "rise"}:
        raise DatasheetError(f"two-stage record does not give {cell.name} a derate for "
                             "both edges")
    return {"rows": rows, "derate": {edge: value * 100 for edge, value in derate.items()}}


def read_sweep(path):
    """Record of the leakage sweep over temperature, char/temperature.py."""
    path = pathlib.Path(path)
    try:
        record = json.loads(path.read_text())
        record["pairs"], record["corner"], record["vdd"]
    except (OSError, json.JSONDecodeError, TypeError, KeyError) as error:
        raise DatasheetError(f"{path}: cannot read the temperature record ({error})") from None
    return record


def sweep_rows(cell, record):
    """Mean leakage of a LECTOR cell and its twin over temperature, and the crossing."""
    where = f"temperature record of {cell.name}"
    try:
        found = [pair for pair in record["pairs"] if pair["cell"] == cell.name]
        if len(found) != 1:
            raise DatasheetError(f"temperature record holds {len(found)} pairs of "
                                 f"{cell.name}, expected one")
        pair = found[0]
        if pair["twin"] != cell.twin:
            raise DatasheetError(f"{where}: twin {pair['twin']}, expected {cell.twin}")
        temperatures = [row["temperature"] for row in pair["rows"]]
        if temperatures != list(temperature.TEMPERATURES):
            raise DatasheetError(f"{where}: temperatures {temperatures}, expected "
                                 f"{list(temperature.TEMPERATURES)}")
        ours = {row["temperature"]: row["cell"] for row in pair["rows"]}
        twin = {row["temperature"]: row["twin"] for row in pair["rows"]}
        ratios = temperature.ratios(ours, twin)
        for row in pair["rows"]:
            if not math.isclose(row["ratio"], ratios[row["temperature"]], rel_tol=1e-6):
                raise DatasheetError(f"{where}: ratio {row['ratio']!r} at "
                                     f"{row['temperature']:g} C, its means give "
                                     f"{ratios[row['temperature']]:.6g}")
        crossing = temperature.crossing(temperatures, [ratios[key] for key in temperatures])
        stated = pair["crossing"]
        if (crossing is None) != (stated is None) or \
                crossing is not None and not math.isclose(crossing, stated, abs_tol=1e-6):
            raise DatasheetError(f"{where}: crossing {stated!r}, its ratios give {crossing!r}")
        corner = f"{record['corner']} ({volts(float(record['vdd']))} V)"
    except DatasheetError:
        raise
    except temperature.TemperatureError as error:
        raise DatasheetError(f"{where}: {error}") from None
    except KeyError as error:
        raise DatasheetError(f"{where}: no {error.args[0]!r} entry") from None
    except (TypeError, ValueError) as error:
        raise DatasheetError(f"{where}: cannot read the record ({error})") from None
    side = None
    if crossing is None:
        side = "below" if ratios[temperatures[0]] < 1 else "above"
    return {"twin": cell.twin, "corner": corner,
            "rows": [{"temperature": key, "cell": ours[key] * 1e12, "twin": twin[key] * 1e12,
                      "ratio": ratios[key]} for key in temperatures],
            "crossing": None if crossing is None else f"{round(crossing):d}",
            "side": side, "low": f"{temperatures[0]:g}", "high": f"{temperatures[-1]:g}"}


# ---------------------------------------------------------------- levels ---

def read_levels(path):
    """Record of the static level runs, char/levels.py."""
    path = pathlib.Path(path)
    try:
        record = json.loads(path.read_text())
        record["runs"], record["corner"], record["vdd"], record["deck"], record["limit_mv"]
    except (OSError, json.JSONDecodeError, TypeError, KeyError) as error:
        raise DatasheetError(f"{path}: cannot read the level record ({error})") from None
    return record


def level_state(cell, tag):
    """Datasheet name of a bench state tag such as d1g0q1 (D, GATE, Q)."""
    pins = cell.inputs + ([cell.latch_output] if cell.sequential else [])
    letters = {pin[0].lower(): pin for pin in pins}
    if len(letters) != len(pins):
        raise DatasheetError(f"{cell.name}: two pins share a first letter, so a bench state "
                             "cannot name them")
    parts = re.findall(r"([a-z])([01])", tag)
    if "".join(letter + value for letter, value in parts) != tag or \
            sorted(letter for letter, _ in parts) != sorted(letters):
        raise DatasheetError(f"{cell.name}: cannot read the bench state {tag!r}")
    return state_name({letters[letter]: int(value) for letter, value in parts})


def level_rows(cell, record):
    """Greatest distance of an output from each rail at each temperature, uV."""
    where = f"level record of {cell.name}"
    try:
        rows = []
        for run in record["runs"]:
            degrees = float(run["temperature"])
            outputs = [level_bench.Output(**entry) for entry in run["outputs"]
                       if entry["cell"] == cell.name]
            row = {"temperature": f"{degrees:g}"}
            for rail in ("high", "low"):
                found = [output for output in outputs if output.rail == rail]
                if not found:
                    raise DatasheetError(f"{where}: no output read at the {rail} rail at "
                                         f"{degrees:g} C")
                chosen = level_bench.worst(found)
                row[rail] = {"value": 1000 * chosen.level,
                             "state": level_state(cell, chosen.state)}
            rows.append(row)
        if not rows:
            raise DatasheetError(f"{where}: no run")
        return {"deck": record["deck"], "limit": f"{float(record['limit_mv']):g}",
                "corner": f"{record['corner']} ({volts(float(record['vdd']))} V)",
                "rows": rows}
    except DatasheetError:
        raise
    except KeyError as error:
        raise DatasheetError(f"{where}: no {error.args[0]!r} entry") from None
    except (TypeError, ValueError) as error:
        raise DatasheetError(f"{where}: cannot read the record ({error})") from None


def sheet(cell, cells, corners, sources, stage=None, sweep=None, levels=None):
    lef = sources.lef(cell.name)
    model = {"name": cell.name, "title": cell.title, "physical": cell.physical,
             "tie": cell.tie, "twin": None, "kit": None, "lef": lef.name,
             "size": read_size(lef, cell.name, template.load().site)}
    if cell.physical:
        model["sources"] = ["cells/cells.toml", "tech/template.toml", lef.name]
        if cell.kit_cell and cell.physical != "fill":
            raise DatasheetError(f"{cell.name} is a {cell.physical} cell and only a filler "
                                 "is set beside a kit cell")
        if cell.kit_cell:
            return filler_kit(cell, corners, sources, model)
        return model
    if model["tie"]:
        return tie_sheet(cell, corners, sources, model)

    corners = list(corners.values())
    libraries = [sources.liberty(corner) for corner in corners]
    figures = [corner_figures(liberty, cell) for liberty in libraries]
    pairs = arc_pairs(cell)
    model["corners"] = [{"name": corner.name, "liberty": liberty.name,
                         "text": f"{corner.name} ({volts(corner.vdd)} V, {corner.temp:g} C)"}
                        for corner, liberty in zip(corners, libraries)]

    # function and truth table
    model["functions"] = [{"output": output, "text": function.text,
                           "words": phrase(function.tree, top=True)}
                          for output, function in cell.functions.items()]
    model["latch"] = None
    if cell.sequential:
        model["latch"] = {**cell.latch, "output": cell.latch_output,
                          "table": latch_table(cell),
                          "constraints": constraint_rows(cell, figures),
                          "least": f"{CONSTRAINT_SLEWS[0]:g}",
                          "greatest": f"{CONSTRAINT_SLEWS[-1]:g}"}
        model["truth"] = None
    else:
        model["truth"] = {"columns": cell.inputs + list(cell.functions), "rows": []}
        for vector in library.states(cell.inputs):
            outputs = [function.evaluate(vector) for function in cell.functions.values()]
            model["truth"]["rows"].append(list(vector.values()) + outputs)

    # pins
    model["pins"] = [{"name": pin, "direction": "input",
                      "capacitance": [corner["capacitance"][pin] for corner in figures]}
                     for pin in cell.inputs]
    model["pins"] += [{"name": pin, "direction": "output", "capacitance": None}
                      for pin in cell.outputs]
    model["supplies"] = [port for port in cell.ports
                         if port not in cell.inputs and port not in cell.outputs]
    model["limits"] = limit_rows(cell, figures)

    # timing and leakage
    model["reference"] = {"slew": f"{SLEWS[REFERENCE_SLEW]:g}",
                          "load": f"{LOADS[REFERENCE_LOAD]:g}"}
    model["arcs"] = timing_rows(pairs, figures)
    model["leakage"] = {"states": leakage_rows(figures),
                        "mean": [corner["leakage"] for corner in figures]}
    model["stage"] = None
    if cell.twin:
        model["twin"] = twin_rows(cell, cells, libraries, figures)
    if cell.twin and not cell.sequential:
        if stage is None:
            raise DatasheetError(f"{cell.name} is a LECTOR cell and no two-stage record "
                                 "is given")
        model["stage"] = stage_rows(cell, corners, stage)
    model["sweep"] = None
    if temperature.swept(cell.name):
        if sweep is None:
            raise DatasheetError(f"{cell.name} is a LECTOR cell and no temperature record "
                                 "is given")
        model["sweep"] = sweep_rows(cell, sweep)
    model["levels"] = None
    if temperature.swept(cell.name):
        if levels is None:
            raise DatasheetError(f"{cell.name} is a LECTOR cell and no level record "
                                 "is given")
        model["levels"] = level_rows(cell, levels)
    if cell.kit_cell:
        model["kit"] = kit_rows(cell, corners, sources, pairs, figures)

    model["sources"] = (["cells/cells.toml", "tech/template.toml"]
                        + [liberty.name for liberty in libraries] + [lef.name])
    if model["kit"]:
        model["sources"] += [corner["liberty"] for corner in model["kit"]["corners"]]
    if model["stage"]:
        model["sources"].append("the record of views/twostage.py")
    if model["sweep"]:
        model["sources"].append("the record of char/temperature.py")
    if model["levels"]:
        model["sources"].append("the record of char/levels.py")
    return model


# ----------------------------------------------------------------- write ---

def render(model):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     trim_blocks=True, lstrip_blocks=True,
                                     undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["figure"] = figure
    environment.filters["cell"] = lambda value: str(value).replace("|", "\\|")
    return environment.get_template("datasheet.md.j2").render(cell=model)


def build(names, lib_folder, lef_folder, kit_folder, cells=None, corners=None, stage=None,
          sweep=None, levels=None):
    cells = library.read_cells() if cells is None else cells
    corners = library.read_corners() if corners is None else corners
    sources = Sources(lib_folder, lef_folder, kit_folder)
    sheets = {}
    for name in names:
        if name not in cells:
            raise DatasheetError(f"unknown cell {name}")
        sheets[name] = render(sheet(cells[name], cells, corners, sources, stage, sweep,
                                    levels))
    return sheets


def kit_default():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_FOLDER


def main(argv=None):
    parser = argparse.ArgumentParser(description="write nelo cell datasheets")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--kit", default=None, help="folder of the sg13g2_stdcell Liberty")
    parser.add_argument("--stage", default=str(ROOT / "build" / "char" / "two_stage.json"),
                        help="record of views/twostage.py")
    parser.add_argument("--temperature",
                        default=str(ROOT / "build" / "char" / "temperature.json"),
                        help="record of char/temperature.py")
    parser.add_argument("--levels", default=str(ROOT / "build" / "char" / "levels.json"),
                        help="record of char/levels.py")
    parser.add_argument("--out", required=True, help="folder of the datasheets")
    args = parser.parse_args(argv)
    try:
        cells = library.read_cells()
        stage = None
        sweep = None
        levels = None
        if any(cells[name].twin and not cells[name].sequential
               for name in args.cells if name in cells):
            stage = read_stage(args.stage)
        if any(temperature.swept(name) for name in args.cells if name in cells):
            sweep = read_sweep(args.temperature)
            levels = read_levels(args.levels)
        sheets = build(args.cells, args.lib, args.lef, args.kit or kit_default(), cells=cells,
                       stage=stage, sweep=sweep, levels=levels)
    except (DatasheetError, library.LibraryError, template.TemplateError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, page in sheets.items():
        path = folder / f"{name}.md"
        path.write_text(page)
        print(f"datasheet: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
