# ----------------------------------------------------------------------------
# verilog.py    Verilog models from cells.toml and a Liberty file
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, WithUnit

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from char import library
from char.liberty import LOADS, REFERENCE_LOAD, REFERENCE_SLEW, SLEWS

SUPPLIES = ("VDD", "VSS")
DELAY_TYPES = ("cell_rise", "cell_fall")
TIME_UNIT = "1ns"
LOAD_UNIT = (1.0, "pf")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
OPERATORS = {"and": "&", "or": "|", "xor": "^"}


class VerilogError(ValueError):
    pass


# --------------------------------------------------------------- liberty ---

def word(value):
    if isinstance(value, EscapedString):
        return str(value.value).strip()
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value).strip()


def attribute(group, key, where, default=None):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where}: {len(values)} {key} attributes")
    return values[0] if values else default


def numbers(text, where):
    try:
        return [float(item) for item in text.replace("\\", " ").split(",")]
    except ValueError as error:
        raise VerilogError(f"{where}: cannot read the numbers {text.strip()!r}") from error


def read_liberty(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise VerilogError(f"cannot read the Liberty file {path}: {reason}") from error
    try:
        group = parse_liberty(text)
    except LibertyParserError as error:
        raise VerilogError(f"{path.name}: not a readable Liberty file ({error})") from error
    if group.group_name != "library":
        raise VerilogError(f"{path.name}: holds a {group.group_name} group, not a library")
    check_units(group, path.name)
    return group


def check_units(group, where):
    time_unit = group.get_attributes("time_unit")
    if [word(value) for value in time_unit] != [TIME_UNIT]:
        raise VerilogError(f"{where}: time_unit must be {TIME_UNIT}")
    load_unit = group.get_attributes("capacitive_load_unit")
    if len(load_unit) != 1 or len(load_unit[0]) != 2:
        raise VerilogError(f"{where}: capacitive_load_unit must be (1, pf)")
    scale, unit = load_unit[0]
    if not isinstance(scale, (int, float)) or (float(scale), word(unit).lower()) != LOAD_UNIT:
        raise VerilogError(f"{where}: capacitive_load_unit must be (1, pf)")


def templates(group):
    return {word(template.args[0]): template
            for template in group.get_groups("lu_table_template") if template.args}


def find_cell(group, name, where):
    found = [cell for cell in group.get_groups("cell")
             if cell.args and word(cell.args[0]) == name]
    if not found:
        raise VerilogError(f"{where}: no cell {name}")
    if len(found) > 1:
        raise VerilogError(f"{where}: {len(found)} cells named {name}")
    return found[0]


# ---------------------------------------------------------------- tables ---

def index(table, template, key, where):
    """Own index of the table, else the one of its template."""
    values = table.get_attributes(key) or template.get_attributes(key)
    if len(values) != 1 or len(values[0]) != 1:
        raise VerilogError(f"{where}: no single {key}")
    return tuple(numbers(word(values[0][0]), where))


def reference_delay(timing, kind, known_templates, where):
    where = f"{where} {kind}"
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise VerilogError(f"{where}: {len(tables)} tables, expected 1")
    table = tables[0]
    name = word(table.args[0]) if table.args else ""
    if name not in known_templates:
        raise VerilogError(f"{where}: unknown table template {name or '(none)'}")
    template = known_templates[name]

    # template and grid
    variables = tuple(word(attribute(template, key, where, ""))
                      for key in ("variable_1", "variable_2"))
    if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise VerilogError(f"{where}: template {name} is indexed by {variables}, "
                           f"expected ({SLEW_VARIABLE}, {LOAD_VARIABLE})")
    if index(table, template, "index_1", where) != SLEWS:
        raise VerilogError(f"{where}: index_1 differs from the slew grid {SLEWS}")
    if index(table, template, "index_2", where) != LOADS:
        raise VerilogError(f"{where}: index_2 differs from the load grid {LOADS}")

    # values
    rows = table.get_attributes("values")
    if len(rows) != 1:
        raise VerilogError(f"{where}: no values")
    rows = [numbers(word(row), where) for row in rows[0]]
    if len(rows) != len(SLEWS) or any(len(row) != len(LOADS) for row in rows):
        raise VerilogError(f"{where}: values are not {len(SLEWS)}x{len(LOADS)}")

    # A negative delay is refused rather than clipped to zero, so that a
    # characterisation fault does not disappear into the model.
    value = rows[REFERENCE_SLEW][REFERENCE_LOAD]
    if value < 0:
        raise VerilogError(f"{where}: negative delay {value:g} ns at the reference point")
    return value


# ------------------------------------------------------------ cell model ---

def check_function(cell, output, pin, where):
    text = attribute(pin, "function", where)
    if text is None:
        raise VerilogError(f"{where}: no function")
    try:
        function = library.Function(word(text))
    except library.LibraryError as error:
        raise VerilogError(f"{where}: {error}") from error
    unknown = set(function.inputs) - set(cell.inputs)
    if unknown:
        raise VerilogError(f"{where}: function {function.text!r} reads unknown pins "
                           f"{sorted(unknown)}")
    expected = cell.functions[output]
    for vector in library.states(cell.inputs):
        if function.evaluate(vector) != expected.evaluate(vector):
            raise VerilogError(f"{where}: function {function.text!r} disagrees with "
                               f"{expected.text!r} of cells.toml at {library.when(vector)}")


def output_paths(cell, output, cell_group, known_templates, where):
    where = f"{where} pin {output}"
    pins = [pin for pin in cell_group.get_groups("pin")
            if pin.args and word(pin.args[0]) == output]
    if len(pins) != 1:
        raise VerilogError(f"{where}: {len(pins)} pin groups, expected 1")
    check_function(cell, output, pins[0], where)

    # one path per related pin
    delays = {}
    for timing in pins[0].get_groups("timing"):
        timing_type = word(attribute(timing, "timing_type", where, "combinational"))
        if timing_type != "combinational":
            raise VerilogError(f"{where}: timing_type {timing_type} is not modelled")
        related = word(attribute(timing, "related_pin", where, "")).split()
        if not related:
            raise VerilogError(f"{where}: timing group without related_pin")
        for name in related:
            if name not in cell.inputs:
                raise VerilogError(f"{where}: related_pin {name} is not an input")
            if name in delays:
                raise VerilogError(f"{where}: two timing groups from {name}")
            arc = f"{where} from {name}"
            delays[name] = tuple(reference_delay(timing, kind, known_templates, arc)
                                 for kind in DELAY_TYPES)

    missing = [name for name in cell.functions[output].inputs if name not in delays]
    if missing:
        raise VerilogError(f"{where}: no timing group from {', '.join(missing)}")
    return [(name, output, *delays[name]) for name in cell.inputs if name in delays]


def cell_paths(cell, group, where):
    cell_group = find_cell(group, cell.name, where)
    if cell.physical:
        return []
    known_templates = templates(group)
    paths = []
    for output in cell.outputs:
        if output not in cell.functions:
            raise VerilogError(f"{where}: {cell.name}.{output} has no function in cells.toml")
        paths += output_paths(cell, output, cell_group, known_templates,
                              f"{where}: {cell.name}")
    return paths


# --------------------------------------------------------------- verilog ---

def expression(node):
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        operand = expression(node[1])
        return f"~{operand}" if node[1][0] in ("name", "const", "not") else f"~({operand})"
    parts = []
    for child in node[1:]:
        text = expression(child)
        if child[0] in OPERATORS and child[0] != kind:
            text = f"({text})"
        parts.append(text)
    return f" {OPERATORS[kind]} ".join(parts)


def delay(value):
    return f"{value:.6g}"


def render(cell, paths, liberty_name):
    ports = [port for port in cell.ports if port not in SUPPLIES]
    rule = "// " + "-" * 76
    lines = [rule, f"// {cell.name}.v    {cell.title}".rstrip(), rule,
             f"// Generated by views/verilog.py from {liberty_name}.", "",
             "`timescale 1ns / 1ps", "", "`celldefine"]
    if cell.physical:
        lines += [f"module {cell.name} ();", "  specify", "  endspecify", "endmodule"]
    else:
        lines.append(f"module {cell.name} ({', '.join(ports)});")
        lines += [f"  {cell.directions[port]} {port};" for port in ports]
        lines.append("")
        lines += [f"  assign {output} = {expression(cell.functions[output].tree)};"
                  for output in cell.outputs]
        lines += ["", "  specify"]
        lines += [f"    ({pin} => {output}) = ({delay(rise)}, {delay(fall)});"
                  for pin, output, rise, fall in paths]
        lines += ["  endspecify", "endmodule"]
    lines.append("`endcelldefine")
    return "\n".join(lines) + "\n"


def build(cell_names, liberty_path, cells=None):
    cells = library.read_cells() if cells is None else cells
    liberty_name = pathlib.Path(liberty_path).name
    group = read_liberty(liberty_path)
    models = {}
    for name in cell_names:
        if name not in cells:
            raise VerilogError(f"unknown cell {name}")
        paths = cell_paths(cells[name], group, liberty_name)
        models[name] = render(cells[name], paths, liberty_name)
    return models


# ------------------------------------------------------------------ main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="write nelo Verilog models")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", required=True, help="Liberty file of the delays")
    parser.add_argument("--out", required=True, help="folder of the models")
    args = parser.parse_args(argv)
    try:
        models = build(args.cells, args.lib)
    except (VerilogError, library.LibraryError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in models.items():
        path = folder / f"{name}.v"
        path.write_text(text)
        print(f"verilog: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
