# ----------------------------------------------------------------------------
# verilog.py    Verilog models from cells.toml and a Liberty file
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from char import library
from views.liberty_file import (Library, ViewError, attribute, read_latch, single_table,
                                text)

SUPPLIES = ("VDD", "VSS")
DELAY_TYPES = ("cell_rise", "cell_fall")
OPERATORS = {"and": "&", "or": "|", "xor": "^"}

VerilogError = ViewError


# ---------------------------------------------------------------- tables ---

def reference_delay(liberty, timing, kind, where):
    where = f"{where} {kind}"
    return at_reference(liberty.table(single_table(timing, kind, where), where), where)


def at_reference(table, where):
    value = table.at_reference(where)

    # A negative delay is refused rather than clipped to zero, so that a
    # characterisation fault does not disappear into the model.
    if value < 0:
        raise VerilogError(f"{where}: negative delay {value:g} ns at the reference point")
    return value


# ------------------------------------------------------------ cell model ---

def check_function(cell, output, pin, where):
    try:
        function = library.Function(text(attribute(pin, "function", where)))
    except library.LibraryError as error:
        raise VerilogError(f"{where}: {error}") from error
    names = cell.inputs + ([cell.latch["state"]] if cell.sequential else [])
    unknown = set(function.inputs) - set(names)
    if unknown:
        raise VerilogError(f"{where}: function {function.text!r} reads unknown pins "
                           f"{sorted(unknown)}")
    expected = cell.functions[output]
    for vector in library.states(names):
        if function.evaluate(vector) != expected.evaluate(vector):
            state = f" at {library.when(vector)}" if vector else ""
            raise VerilogError(f"{where}: function {function.text!r} disagrees with "
                               f"{expected.text!r} of cells.toml{state}")


def output_pin(cell, output, cell_group, where):
    pins = [pin for pin in cell_group.get_groups("pin")
            if pin.args and text(pin.args[0]) == output]
    if len(pins) != 1:
        raise VerilogError(f"{where}: {len(pins)} pin groups, expected 1")
    check_function(cell, output, pins[0], where)
    return pins[0]


def output_paths(cell, output, liberty, cell_group, where):
    where = f"{where} pin {output}"
    pin = output_pin(cell, output, cell_group, where)

    # one path per related pin
    delays = {}
    for timing in pin.get_groups("timing"):
        types = timing.get_attributes("timing_type")
        timing_type = text(types[0]) if len(types) == 1 else "combinational"
        if len(types) > 1:
            raise VerilogError(f"{where}: {len(types)} timing_type attributes")
        if timing_type != "combinational":
            raise VerilogError(f"{where}: timing_type {timing_type} is not modelled")
        pins_named = timing.get_attributes("related_pin")
        if len(pins_named) > 1:
            raise VerilogError(f"{where}: {len(pins_named)} related_pin attributes")
        related = text(pins_named[0]).split() if pins_named else []
        if not related:
            raise VerilogError(f"{where}: timing group without related_pin")
        for name in related:
            if name not in cell.inputs:
                raise VerilogError(f"{where}: related_pin {name} is not an input")
            if name in delays:
                raise VerilogError(f"{where}: two timing groups from {name}")
            arc = f"{where} from {name}"
            delays[name] = tuple(reference_delay(liberty, timing, kind, arc)
                                 for kind in DELAY_TYPES)

    missing = [name for name in cell.functions[output].inputs if name not in delays]
    if missing:
        raise VerilogError(f"{where}: no timing group from {', '.join(missing)}")
    return [(name, output, *delays[name]) for name in cell.inputs if name in delays]


def latch_timing(cell, liberty):
    """Path delays at the reference point and the timing checks of a latch, ns."""
    where = f"{liberty.name}: {cell.name}"
    for output in cell.outputs:
        if output not in cell.functions:
            raise VerilogError(f"{where}.{output} has no function in cells.toml")
        output_pin(cell, output, liberty.cell(cell.name), f"{where} pin {output}")
    latch = read_latch(liberty, cell)
    output = cell.latch_output
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    paths = {}
    for label, tables, related in (("data", latch.data, data), ("enable", latch.enable, enable)):
        paths[label] = tuple(at_reference(tables[kind], f"{where} pin {output} from {related} "
                                                        f"{kind}")
                             for kind in DELAY_TYPES)

    # signoff requires each specify value to lie within its Liberty tables, so
    # the greatest entry of the rise and fall tables is taken, the safe end.
    setup = max(table.greatest() for table in latch.setup.values())
    hold = max(table.greatest() for table in latch.hold.values())
    width = latch.width.greatest()
    if width <= 0:
        raise VerilogError(f"{where}: min_pulse_width of {enable} is {width:g} ns, "
                           "expected above zero")

    # A hold below zero is allowed, but setup and hold must sum to more than
    # zero, as Verilog's negative timing checks require.
    if setup + hold <= 0:
        raise VerilogError(f"{where}: setup {setup:g} ns and hold {hold:g} ns of {data} "
                           "leave no window")
    return {"data": paths["data"], "enable": paths["enable"], "setup": setup, "hold": hold,
            "width": width}


def cell_paths(cell, liberty):
    where = liberty.name
    cell_group = liberty.cell(cell.name)

    # The model of a tap or filler has no ports, so a pin in its Liberty is
    # refused rather than left out of the model.
    if cell.physical:
        pins = [text(pin.args[0]) for pin in cell_group.get_groups("pin") if pin.args]
        if pins:
            raise VerilogError(f"{where}: {cell.name} is a {cell.physical} cell and has "
                               f"the pins {', '.join(pins)}")
        return []
    if cell.sequential:
        return latch_timing(cell, liberty)
    paths = []
    for output in cell.outputs:
        if output not in cell.functions:
            raise VerilogError(f"{where}: {cell.name}.{output} has no function in cells.toml")
        paths += output_paths(cell, output, liberty, cell_group, f"{where}: {cell.name}")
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
    elif cell.sequential:
        lines += latch_model(cell, ports, paths)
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


def latch_model(cell, ports, timing):
    enable, data, state = (cell.latch[key] for key in ("enable", "data_in", "state"))
    output = cell.latch_output
    lines = [f"module {cell.name} ({', '.join(ports)});"]
    lines += [f"  {cell.directions[port]} {port};" for port in ports]
    lines += ["", f"  reg {state};", "",
              f"  always @({enable} or {data})",
              f"    if ({enable})",
              f"      {state} <= {data};", ""]
    lines += [f"  assign {name} = {expression(cell.functions[name].tree)};"
              for name in cell.outputs]
    lines += ["", "  specify",
              f"    ({data} => {output}) = ({delay(timing['data'][0])}, "
              f"{delay(timing['data'][1])});",
              f"    (posedge {enable} => ({output} +: {data})) = ({delay(timing['enable'][0])}, "
              f"{delay(timing['enable'][1])});", "",
              "    // greatest entries of the setup, hold and min_pulse_width tables",
              f"    $setuphold(negedge {enable}, {data}, {delay(timing['setup'])}, "
              f"{delay(timing['hold'])});",
              f"    $width(posedge {enable}, {delay(timing['width'])});",
              "  endspecify", "endmodule"]
    return lines


def build(cell_names, liberty_path, cells=None):
    cells = library.read_cells() if cells is None else cells
    liberty = Library(liberty_path)
    models = {}
    for name in cell_names:
        if name not in cells:
            raise VerilogError(f"unknown cell {name}")
        paths = cell_paths(cells[name], liberty)
        models[name] = render(cells[name], paths, liberty.name)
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
    for name, model in models.items():
        path = folder / f"{name}.v"
        path.write_text(model)
        print(f"verilog: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
