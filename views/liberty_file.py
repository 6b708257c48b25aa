# ----------------------------------------------------------------------------
# liberty_file.py    Liberty reader shared by the view writers
# ----------------------------------------------------------------------------

import bisect
import dataclasses
import math
import pathlib

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from char.liberty import LOADS, REFERENCE_LOAD, REFERENCE_SLEW, SLEWS

UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW"}
AXES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")

# A pulse width table has one axis, the slew of the pin that is its own
# related pin. nelo names it related_pin_transition and the kit names it
# constrained_pin_transition, so either is read as that slew.
WIDTH_AXES = (("related_pin_transition",), ("constrained_pin_transition",))


class ViewError(ValueError):
    pass


# ---------------------------------------------------------------- tables ---

@dataclasses.dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple

    def at_reference(self, where):
        """Entry at the reference point, which must be a point of the table's grid.

        The 5 x 5 grid of the combinational cells and the 3 x 3 grid of the
        latches both hold it.
        """
        try:
            self.check_shape()
        except ViewError as error:
            raise ViewError(f"{where}: {error}") from None
        slew, load = SLEWS[REFERENCE_SLEW], LOADS[REFERENCE_LOAD]
        row, column = grid_point(self.slews, slew), grid_point(self.loads, load)
        if row is None or column is None:
            raise ViewError(f"{where}: table holds no grid point at the reference slew "
                            f"{slew:g} ns and load {load:g} pF")
        return self.values[row][column]

    def lookup(self, slew, load, extrapolate=False):
        """Bilinear value at one point, in the table's own units.

        Outside the grid the value is refused, or with extrapolate set it is
        carried on linearly from the edge cell, as OpenSTA does.
        """
        self.check_shape()
        i, s = self.segment(self.slews, slew, "slew", extrapolate)
        j, t = self.segment(self.loads, load, "load", extrapolate)
        v = self.values
        return ((1 - s) * (1 - t) * v[i][j] + (1 - s) * t * v[i][j + 1]
                + s * (1 - t) * v[i + 1][j] + s * t * v[i + 1][j + 1])

    def check_shape(self):
        if len(self.slews) < 2 or len(self.loads) < 2:
            raise ViewError("table has fewer than two points on an axis")
        for index in (self.slews, self.loads):
            if any(b <= a for a, b in zip(index, index[1:])):
                raise ViewError("table index does not rise")
        if len(self.values) != len(self.slews) or \
                any(len(row) != len(self.loads) for row in self.values):
            raise ViewError("table values do not match its index")
        if not all(math.isfinite(value) for row in self.values for value in row):
            raise ViewError("table holds a value that is not finite")

    @staticmethod
    def segment(index, value, axis, extrapolate):
        """Lower entry of the index cell holding value, and the share across it."""
        if not math.isfinite(value):
            raise ViewError(f"{axis} {value} is not a finite number")
        if not extrapolate and not index[0] <= value <= index[-1]:
            raise ViewError(f"{axis} {value:g} lies outside the table "
                            f"({index[0]:g} to {index[-1]:g})")
        lower = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
        return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def grid_point(index, value):
    """Position of value in an index, or None where it is no point of it."""
    for position, point in enumerate(index):
        if math.isclose(point, value):
            return position
    return None


@dataclasses.dataclass(frozen=True)
class Constraint:
    """Setup, hold or pulse width table over one or two slew axes, in ns."""

    axes: tuple
    indices: tuple               # one index per axis
    values: tuple                # rows along the first axis, one row for one axis

    def greatest(self):
        return max(value for row in self.values for value in row)

    def entry(self, slews, where):
        """Entry at one point of the grid, one slew per axis."""
        self.check_slews(slews, where)
        position = []
        for axis, index, slew in zip(self.axes, self.indices, slews):
            found = grid_point(index, slew)
            if found is None:
                raise ViewError(f"{where}: {axis} index holds no point at {slew:g} ns")
            position.append(found)
        if len(position) == 1:
            return self.values[0][position[0]]
        return self.values[position[0]][position[1]]

    def lookup(self, slews, where):
        """Linear or bilinear value within the index, never extrapolated."""
        self.check_slews(slews, where)
        try:
            if len(self.indices) == 2:
                return Table(*self.indices, self.values).lookup(*slews)
            index, row = self.indices[0], self.values[0]
            lower, share = Table.segment(index, slews[0], "slew", False)
            return (1 - share) * row[lower] + share * row[lower + 1]
        except ViewError as error:
            raise ViewError(f"{where}: {error}") from None

    def check_slews(self, slews, where):
        if len(slews) != len(self.indices):
            raise ViewError(f"{where}: {len(slews)} slews given for a table of "
                            f"{len(self.indices)} axes")


# ---------------------------------------------------------------- values ---

def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def number(value, where):
    try:
        result = float(text(value))
    except ValueError:
        raise ViewError(f"{where}: cannot read the number {text(value)!r}") from None
    if not math.isfinite(result):
        raise ViewError(f"{where}: {text(value)} is not a finite number")
    return result


def numbers(value, where):
    items = value if isinstance(value, list) else [value]
    parts = ",".join(text(item).replace("\\", " ") for item in items).split(",")
    return tuple(number(part.strip(), where) for part in parts)


def attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise ViewError(f"{where}: {len(values)} {key} attributes, expected one")
    return values[0]


def single(group, kind, name, where):
    found = [child for child in group.get_groups(kind)
             if child.args and text(child.args[0]) == name]
    if len(found) != 1:
        raise ViewError(f"{where}: {len(found)} {kind} groups named {name}, expected one")
    return found[0]


def single_table(timing, kind, where):
    found = timing.get_groups(kind)
    if len(found) != 1:
        raise ViewError(f"{where}: {len(found)} {kind} tables, expected one")
    return found[0]


# --------------------------------------------------------------- library ---

class Library:
    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.name = self.path.name
        try:
            source = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            reason = getattr(error, "strerror", None) or error
            raise ViewError(f"cannot read the Liberty file {self.path}: {reason}") from None
        try:
            self.group = parse_liberty(source)
        except LibertyParserError as error:
            raise ViewError(f"{self.name}: cannot read the Liberty ({error})") from None
        if self.group.group_name != "library":
            raise ViewError(f"{self.name}: top group is {self.group.group_name}, "
                            "expected library")
        self.check_units()
        self.templates = {text(group.args[0]): group
                          for group in self.group.get_groups("lu_table_template")
                          if group.args}

    def check_units(self):
        for key, unit in UNITS.items():
            found = text(attribute(self.group, key, self.name))
            if found != unit:
                raise ViewError(f"{self.name}: {key} is {found}, expected {unit}")
        load_unit = attribute(self.group, "capacitive_load_unit", self.name)
        if [text(item).lower() for item in load_unit] not in (["1", "pf"], ["1.0", "pf"]):
            raise ViewError(f"{self.name}: capacitive_load_unit is {load_unit}, "
                            "expected 1 pF")

    def cell(self, name):
        found = [group for group in self.group.get_groups("cell")
                 if group.args and text(group.args[0]) == name]
        if not found:
            raise ViewError(f"{self.name} holds no cell {name}")
        if len(found) > 1:
            raise ViewError(f"{self.name} holds the cell {name} {len(found)} times")
        return found[0]

    def value(self, key):
        return number(attribute(self.group, key, self.name), self.name)

    def grid(self, group, where, allowed):
        """Axes, indices and rows of a table, each index from the table or its template."""
        name = text(group.args[0]) if group.args else ""
        if name not in self.templates:
            raise ViewError(f"{where}: no lu_table_template {name!r}")
        shape = self.templates[name]
        axes = tuple(text(attribute(shape, f"variable_{n}", where)) for n in (1, 2, 3)
                     if f"variable_{n}" in shape)
        if axes not in allowed:
            expected = " or ".join(str(choice) for choice in allowed)
            raise ViewError(f"{where}: table axes are {axes}, expected {expected}")
        indices = tuple(numbers(attribute(group if f"index_{n}" in group else shape,
                                          f"index_{n}", where), where)
                        for n in range(1, len(axes) + 1))
        values = attribute(group, "values", where)
        rows = tuple(numbers(row, where) for row in (values if isinstance(values, list)
                                                     else [values]))
        if any(len(index) < 2 for index in indices):
            raise ViewError(f"{where}: table has fewer than two points on an axis")
        if any(b <= a for index in indices for a, b in zip(index, index[1:])):
            raise ViewError(f"{where}: table index does not rise")

        # a table of one axis holds one row
        lengths = [len(index) for index in indices]
        count, length = lengths if len(lengths) == 2 else (1, lengths[0])
        if len(rows) != count or any(len(row) != length for row in rows):
            raise ViewError(f"{where}: table values do not match its index")
        return axes, indices, rows

    def table(self, group, where):
        """Delay or slew table over input slew and load."""
        _, indices, rows = self.grid(group, where, (AXES,))
        return Table(*indices, rows)

    def constraint(self, group, where, allowed=(CONSTRAINT_AXES,)):
        axes, indices, rows = self.grid(group, where, allowed)
        return Constraint(axes, indices, rows)

    def width(self, group, where):
        return self.constraint(group, where, WIDTH_AXES)


# ----------------------------------------------------------------- latch ---

DELAY_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGE_KINDS  = ("rise_constraint", "fall_constraint")


@dataclasses.dataclass(frozen=True)
class Latch:
    data: dict                   # delay and slew tables from the data input, by kind
    enable: dict                 # the same from the rising enable
    setup: dict                  # constraint tables by data edge, rise and fall
    hold: dict
    width: Constraint            # least high pulse of the enable


def timing_groups(pin, where):
    """Timing groups of a pin by related pin and timing_type, each at most once."""
    found = {}
    for timing in pin.get_groups("timing"):
        types = timing.get_attributes("timing_type")
        if len(types) > 1:
            raise ViewError(f"{where}: {len(types)} timing_type attributes")
        kind = text(types[0]) if types else "combinational"
        related = text(attribute(timing, "related_pin", where)).split()
        if not related:
            raise ViewError(f"{where}: timing group without related_pin")
        for name in related:
            if (name, kind) in found:
                raise ViewError(f"{where}: two {kind} timing groups from {name}")
            found[name, kind] = timing
    return found


def required(found, wanted, where):
    """The wanted groups of timing_groups, refusing any missing or extra one."""
    for name, kind in wanted:
        if (name, kind) not in found:
            raise ViewError(f"{where}: no {kind} timing group from {name}")
    extra = sorted(set(found) - set(wanted))
    if extra:
        name, kind = extra[0]
        raise ViewError(f"{where}: {kind} timing group from {name} is not modelled")
    return [found[key] for key in wanted]


def read_latch(liberty, cell, name=None):
    """Groups of a latch transparent while its enable is high.

    name is the cell's name in the file, which for the kit's nearest cell is
    the kit's own. Every group is required, and the latch group must agree
    with cells.toml.
    """
    name = name or cell.name
    group = liberty.cell(name)
    where = f"{liberty.name}, {name}"
    enable, data, state = (cell.latch[key] for key in ("enable", "data_in", "state"))
    output = cell.latch_output

    # latch group
    found = group.get_groups("latch")
    if len(found) != 1:
        raise ViewError(f"{where}: {len(found)} latch groups, expected one")
    variables = [text(item) for item in found[0].args]
    if not variables or variables[0] != state:
        raise ViewError(f"{where}: latch group holds {', '.join(variables) or 'no variable'}, "
                        f"cells.toml gives the state {state}")
    for key, expected in (("enable", enable), ("data_in", data)):
        value = text(attribute(found[0], key, f"{where} latch"))
        if value.replace(" ", "") != expected:
            raise ViewError(f"{where}: latch {key} is {value!r}, cells.toml gives {expected!r}")

    # output arcs
    pin_where = f"{where} pin {output}"
    data_arc, enable_arc = required(
        timing_groups(single(group, "pin", output, where), pin_where),
        [(data, "combinational"), (enable, "rising_edge")], pin_where)
    tables = {}
    for label, timing, related in (("data", data_arc, data), ("enable", enable_arc, enable)):
        arc = f"{pin_where} from {related}"
        tables[label] = {kind: liberty.table(single_table(timing, kind, arc), f"{arc} {kind}")
                         for kind in DELAY_KINDS}

    # constraints
    pin_where = f"{where} pin {data}"
    setup, hold = required(timing_groups(single(group, "pin", data, where), pin_where),
                           [(enable, "setup_falling"), (enable, "hold_falling")], pin_where)
    checks = {}
    for label, timing in (("setup", setup), ("hold", hold)):
        arc = f"{pin_where} {label} to {enable}"
        checks[label] = {kind.split("_")[0]: liberty.constraint(single_table(timing, kind, arc),
                                                                f"{arc} {kind}")
                         for kind in EDGE_KINDS}

    # The model checks the high pulse only, so a low pulse table is refused
    # rather than left out of it.
    pin_where = f"{where} pin {enable}"
    pulse, = required(timing_groups(single(group, "pin", enable, where), pin_where),
                      [(enable, "min_pulse_width")], pin_where)
    arc = f"{pin_where} min_pulse_width"
    if pulse.get_groups("fall_constraint"):
        raise ViewError(f"{arc}: fall_constraint (a low pulse) is not modelled")
    width = liberty.width(single_table(pulse, "rise_constraint", arc), f"{arc} rise_constraint")
    return Latch(tables["data"], tables["enable"], checks["setup"], checks["hold"], width)
