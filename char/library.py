# ----------------------------------------------------------------------------
# library.py    cells, corners and logic functions for characterisation
# ----------------------------------------------------------------------------

import dataclasses
import itertools
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS_TABLE = ROOT / "cells" / "cells.toml"
LIMITS = ROOT / "signoff" / "nelo.limits.toml"

PROCESS_SECTION = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff",
                   "sf": "mos_sf", "fs": "mos_fs"}


class LibraryError(ValueError):
    pass


def shown(path):
    """A path relative to the project, where it lies inside it."""
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# --------------------------------------------------------------- corners ---

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    models: str = "cornerMOShv.lib"           # sg13g2_stdcell cells take cornerMOSlv.lib

    @property
    def section(self):
        return PROCESS_SECTION[self.process]

    @property
    def library_name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"nelo_{self.name}_{volts}V_{temp}C"


def read_corners(path=LIMITS):
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"{path}: {error}") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]))
        except KeyError as error:
            raise LibraryError(f"{path}: corner without {error}") from error
        if corner.process not in PROCESS_SECTION:
            raise LibraryError(f"{path}: unknown process {corner.process!r}")
        corners.append(corner)
    if not corners:
        raise LibraryError(f"{path}: no corner")
    return {corner.name: corner for corner in corners}


# -------------------------------------------------------------- functions ---

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|(.))")


class Function:
    """Liberty boolean expression with !, ', &, *, |, +, ^ and brackets."""

    def __init__(self, text):
        self.text = text
        self.tokens = self.tokenize(text)
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise LibraryError(f"cannot read the function {text!r}")
        self.inputs = sorted(self.names(self.tree))

    @staticmethod
    def tokenize(text):
        tokens = []
        for match in TOKEN.finditer(text):
            name, constant, symbol = match.groups()
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("const", int(constant)))
            elif symbol and not symbol.isspace():
                if symbol not in "!'&*|+^()":
                    raise LibraryError(f"cannot read {symbol!r} in the function {text!r}")
                tokens.append(("op", symbol))
        if not tokens:
            raise LibraryError("empty function")
        return tokens

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LibraryError(f"function {self.text!r} ends too early")
        self.position += 1
        return token

    def parse_or(self):
        node = self.parse_xor()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
            elif token is None or token[0] == "op" and token[1] not in "!(":
                return node
            node = ("and", node, self.parse_not())

    def parse_not(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_not())
        node = self.parse_atom()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def parse_atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            node = self.parse_or()
            if self.take() != ("op", ")"):
                raise LibraryError(f"unbalanced brackets in {self.text!r}")
            return node
        raise LibraryError(f"cannot read the function {self.text!r}")

    def names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    def evaluate(self, values, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise LibraryError(f"no value for {node[1]} in {self.text!r}")
            return int(bool(values[node[1]]))
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self.evaluate(values, node[1])
        left = self.evaluate(values, node[1])
        right = self.evaluate(values, node[2])
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


def states(inputs):
    """Every input vector, A varying slowest, in the order of the inputs."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def when(vector):
    return "&".join(name if value else f"!{name}" for name, value in vector.items())


# ------------------------------------------------------------------ arcs ---

@dataclasses.dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    sense: str                   # positive_unate or negative_unate
    side: tuple                  # ((pin, value), ...) held during the arc

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def arcs(output, function):
    """Combinational arcs of one output, one per pin and side state."""
    found = []
    for pin in function.inputs:
        others = [name for name in function.inputs if name != pin]
        for side in states(others):
            low = function.evaluate({**side, pin: 0})
            high = function.evaluate({**side, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high > low else "negative_unate"
            found.append(Arc(output, pin, sense, tuple(side.items())))
    return found


def timing_sense(arc_list, pin):
    senses = {arc.sense for arc in arc_list if arc.pin == pin}
    if len(senses) != 1:
        return "non_unate"
    return senses.pop()


# ----------------------------------------------------------------- cells ---

@dataclasses.dataclass
class Cell:
    name: str
    title: str
    ports: list
    directions: dict
    functions: dict
    twin: str = ""
    kit_cell: str = ""
    physical: str = ""
    latch: dict = None           # enable, data_in and state of a latch

    @property
    def sequential(self):
        return bool(self.latch)

    @property
    def inputs(self):
        return [port for port in self.ports if self.directions.get(port) == "input"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.directions.get(port) == "output"]

    @property
    def logic(self):
        return not self.physical

    @property
    def tie(self):
        """A logic cell without inputs, whose outputs are constants."""
        return self.logic and not self.sequential and not self.inputs

    def arcs(self):
        if self.sequential:
            raise LibraryError(f"{self.name} is a latch; its arcs are sequential")
        return [arc for output, function in self.functions.items()
                for arc in arcs(output, function)]

    def states(self):
        """Static states: every input vector, and for a latch the stored value too.

        A transparent latch holds the value of its data input, so only the
        closed latch adds the stored value as a free state.
        """
        if not self.sequential:
            yield from states(self.inputs)
            return
        output = self.latch_output
        for vector in states(self.inputs):
            if vector[self.latch["enable"]]:
                yield {**vector, output: vector[self.latch["data_in"]]}
            else:
                for stored in (0, 1):
                    yield {**vector, output: stored}

    @property
    def latch_output(self):
        """Output pin that carries the stored state."""
        found = [output for output, function in self.functions.items()
                 if function.inputs == [self.latch["state"]]]
        if len(found) != 1:
            raise LibraryError(f"{self.name}: {len(found)} outputs carry {self.latch['state']}")
        return found[0]


PIN_DIRECTION = {"I": "input", "O": "output", "B": "inout"}


def read_ports(path, name):
    """Ports and directions from the .SUBCKT and *.PININFO lines of a CDL file."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LibraryError(f"{path}: {error}") from error
    ports, directions = None, {}
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            ports = tokens[2:]
        elif tokens and tokens[0].upper() == "*.PININFO" and ports is not None:
            for item in tokens[1:]:
                pin, _, code = item.partition(":")
                if code not in PIN_DIRECTION:
                    raise LibraryError(f"{path}: cannot read the pin entry {item!r}")
                directions[pin] = PIN_DIRECTION[code]
            break
    if ports is None:
        raise LibraryError(f"{path}: no subcircuit {name}")
    missing = set(ports) - set(directions)
    if missing:
        raise LibraryError(f"{path}: no *.PININFO direction for {sorted(missing)}")
    return ports, directions


def read_cells(table=CELLS_TABLE, cdl_folder=None):
    table = pathlib.Path(table)
    cdl_folder = pathlib.Path(cdl_folder) if cdl_folder else table.parent
    try:
        data = tomllib.loads(table.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"{table}: {error}") from error
    cells = {}
    for name, entry in data.items():
        known = {"title", "function", "twin", "kit_cell", "physical", "latch"}
        unknown = set(entry) - known
        if unknown:
            raise LibraryError(f"{table}: {name} has unknown keys {sorted(unknown)}")
        ports, directions = read_ports(cdl_folder / f"{name}.cdl", name)
        functions = {output: Function(text)
                     for output, text in entry.get("function", {}).items()}
        cell = Cell(name, entry.get("title", ""), ports, directions, functions,
                    entry.get("twin", ""), entry.get("kit_cell", ""),
                    entry.get("physical", ""), read_latch(entry.get("latch"), name, table))
        if cell.logic:
            check_logic(cell, table)
        cells[name] = cell
    for cell in cells.values():
        if cell.twin and cell.twin not in cells:
            raise LibraryError(f"{table}: {cell.name} names an unknown twin {cell.twin}")
    return cells


LATCH_KEYS = ("enable", "data_in", "state", "nodes")


def read_latch(entry, name, table):
    if entry is None:
        return None
    if not isinstance(entry, dict) or sorted(entry) != sorted(LATCH_KEYS):
        raise LibraryError(f"{table}: {name} latch needs exactly {', '.join(LATCH_KEYS)}")
    nodes = entry["nodes"]
    if not isinstance(nodes, dict) or not nodes or \
            any(value not in ("true", "inverted") for value in nodes.values()):
        raise LibraryError(f"{table}: {name} latch nodes must map each storage net "
                           "to true or inverted")
    return dict(entry)


def check_logic(cell, table):
    if not cell.functions:
        raise LibraryError(f"{table}: {cell.name} has no function and is not physical")
    known = set(cell.inputs)
    if cell.sequential:
        for key in ("enable", "data_in"):
            if cell.latch[key] not in cell.inputs:
                raise LibraryError(f"{table}: {cell.name} latch {key} "
                                   f"{cell.latch[key]} is not an input")
        if cell.latch["state"] in cell.ports:
            raise LibraryError(f"{table}: {cell.name} latch state {cell.latch['state']} "
                               "is a port name")
        known.add(cell.latch["state"])
        cell.latch_output
    for output, function in cell.functions.items():
        if output not in cell.outputs:
            raise LibraryError(f"{table}: {cell.name} has no output pin {output}")
        extra = set(function.inputs) - known
        if extra:
            raise LibraryError(f"{table}: {cell.name}.{output} reads unknown pins {sorted(extra)}")
