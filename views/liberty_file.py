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


class ViewError(ValueError):
    pass


# ---------------------------------------------------------------- tables ---

@dataclasses.dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple

    def at_reference(self, where):
        """Entry at the reference point of a table on the nelo grid."""
        same = (len(self.slews) == len(SLEWS) and len(self.loads) == len(LOADS)
                and all(math.isclose(a, b) for a, b in zip(self.slews, SLEWS))
                and all(math.isclose(a, b) for a, b in zip(self.loads, LOADS)))
        if not same:
            raise ViewError(f"{where}: table is not on the nelo slew and load grid")
        return self.values[REFERENCE_SLEW][REFERENCE_LOAD]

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

    def table(self, group, where):
        name = text(group.args[0]) if group.args else ""
        if name not in self.templates:
            raise ViewError(f"{where}: no lu_table_template {name!r}")
        shape = self.templates[name]
        axes = tuple(text(attribute(shape, f"variable_{n}", where)) for n in (1, 2))
        if axes != AXES:
            raise ViewError(f"{where}: table axes are {axes}, expected {AXES}")
        slews = numbers(attribute(group if "index_1" in group else shape, "index_1", where),
                        where)
        loads = numbers(attribute(group if "index_2" in group else shape, "index_2", where),
                        where)
        values = attribute(group, "values", where)
        rows = tuple(numbers(row, where) for row in (values if isinstance(values, list)
                                                     else [values]))
        if len(slews) < 2 or len(loads) < 2:
            raise ViewError(f"{where}: table has fewer than two points on an axis")
        if any(b <= a for a, b in zip(slews, slews[1:])) or \
                any(b <= a for a, b in zip(loads, loads[1:])):
            raise ViewError(f"{where}: table index does not rise")
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise ViewError(f"{where}: table values do not match its index")
        return Table(slews, loads, rows)
