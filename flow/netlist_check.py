# ----------------------------------------------------------------------------
# netlist_check.py    cells of synthesised and routed block netlists
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

from liberty.parser import LibertyParserError, parse_liberty

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from flow import gaps    # noqa: E402

# LECTOR cells in both sizings, which only a designer may place
LECTOR = re.compile(r"_lci?_")

DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1",
                "assign", "parameter", "localparam"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<name>\\\S+|[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9][0-9_]*)
  | (?P<string>"[^"\n]*")
  | (?P<symbol>[()\[\]{},.;:=\#+\-~!&|^?])
""", re.VERBOSE)


class CheckError(ValueError):
    pass


def is_lector(master):
    return LECTOR.search(master) is not None


def read_text(path, kind):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise CheckError(f"cannot read the {kind} file {path}: {reason}") from None


def plain_name(name):
    """Instance name without Verilog or DEF escapes."""
    if name.startswith("\\"):
        return name[1:]
    return re.sub(r"\\(.)", r"\1", name)


# --------------------------------------------------------------- verilog ---

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"),
                  text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", lambda match: "\n" * match.group().count("\n"),
                  text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def tokens(text, path):
    """(kind, value, line) of each token of a structural netlist."""
    found = []
    line = 1
    position = 0
    text = strip_comments(text)
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise CheckError(f"{path}, line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind != "space":
            found.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


def skip_group(items, index, path):
    """Index past the bracketed group that opens at items[index]."""
    depth = 0
    while index < len(items):
        value = items[index][1]
        if value == "(":
            depth += 1
        elif value == ")":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise CheckError(f"{path}: unbalanced parentheses at the end of the file")


def skip_statement(items, index, path):
    start = items[index][2]
    while index < len(items) and items[index][1] != ";":
        index += 1
    if index == len(items):
        raise CheckError(f"{path}, line {start}: statement has no closing ';'")
    return index + 1


def read_netlist(path, top):
    """Instances of the top module of a structural netlist, name to master."""
    items = tokens(read_text(path, "netlist"), path)
    modules = {}
    index = 0
    while index < len(items):
        kind, value, line = items[index]
        if value != "module":
            raise CheckError(f"{path}, line {line}: expected a module, found {value!r}")
        if index + 1 == len(items) or items[index + 1][0] != "name":
            raise CheckError(f"{path}, line {line}: module has no name")
        module = plain_name(items[index + 1][1])
        index = skip_statement(items, index, path)
        instances = {}
        while True:
            if index == len(items):
                raise CheckError(f"{path}: module {module} has no endmodule")
            kind, value, line = items[index]
            if value == "endmodule":
                index += 1
                break
            if value in DECLARATIONS:
                index = skip_statement(items, index, path)
                continue
            index, name, master = read_instance(items, index, path)
            if name in instances:
                raise CheckError(f"{path}, line {line}: instance {name} appears twice")
            instances[name] = master
        modules[module] = instances
    if top not in modules:
        raise CheckError(f"{path} holds no module {top}")
    if not modules[top]:
        raise CheckError(f"{path}: module {top} holds no cell instance")
    return modules[top]


def read_instance(items, index, path):
    """One instance statement: master, optional parameters, name, connections."""
    kind, master, line = items[index]
    if kind != "name":
        raise CheckError(f"{path}, line {line}: cannot read the statement at {master!r}")
    index += 1
    if index < len(items) and items[index][1] == "#":
        index = skip_group(items, index + 1, path)
    if index >= len(items) or items[index][0] != "name":
        raise CheckError(f"{path}, line {line}: instance of {master} has no name")
    name = plain_name(items[index][1])
    index += 1
    if index >= len(items) or items[index][1] != "(":
        raise CheckError(f"{path}, line {line}: instance {name} has no connection list")
    index = skip_group(items, index, path)
    if index >= len(items) or items[index][1] != ";":
        raise CheckError(f"{path}, line {line}: instance {name} does not end with ';'")
    return index + 1, name, plain_name(master)


def hand_instances(rtl, top, cells):
    """Library cells that the RTL of the top module instantiates itself."""
    text = strip_comments(read_text(rtl, "RTL"))
    body = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, re.DOTALL)
    if body is None:
        raise CheckError(f"{rtl} holds no complete module {top}")
    found = {}
    pattern = re.compile(r"(?<![\w$.\\])([A-Za-z_]\w*)\s+(?:#\s*\([^;]*?\)\s*)?"
                         r"(\\\S+|[A-Za-z_]\w*)\s*\(")
    for match in pattern.finditer(body.group(1)):
        master, name = match.group(1), plain_name(match.group(2))
        if master in cells:
            if name in found:
                raise CheckError(f"{rtl}: instance {name} appears twice")
            found[name] = master
    return found


# --------------------------------------------------------------- liberty ---

def liberty_cells(path):
    """Cell name to its dont_use flag."""
    try:
        library = parse_liberty(read_text(path, "Liberty"))
    except LibertyParserError as error:
        raise CheckError(f"{path}: cannot read the Liberty ({error})") from None
    if library.group_name != "library":
        raise CheckError(f"{path} holds no library group")
    cells = {}
    for group in library.get_groups("cell"):
        name = str(group.args[0]).strip('"')
        flags = [str(value).lower() for value in group.get_attributes("dont_use")]
        cells[name] = "true" in flags
    if not cells:
        raise CheckError(f"{path} holds no cell")
    return cells


# ------------------------------------------------------------------- def ---

def read_def(path):
    """COMPONENTS of a DEF file, instance name to master."""
    try:
        placed = gaps.read_components(gaps.read_text(path, "DEF"), path)
    except gaps.GapError as error:
        raise CheckError(str(error)) from None
    components = {}
    for item in placed:
        name = plain_name(item.name)
        if name in components:
            raise CheckError(f"{path}: component {name} appears twice")
        components[name] = item.master
    return components


# ----------------------------------------------------------------- rules ---

def check_synthesised(netlist, hand, cells, liberty):
    """Problems of a synthesised netlist, each naming its instance and cell."""
    problems = []
    for name, master in sorted(netlist.items()):
        if name in hand:
            if master != hand[name]:
                problems.append(f"{name} is placed by hand as {hand[name]} but is {master}")
            continue
        if master not in cells:
            problems.append(f"{name} is {master}, which is no library cell")
        elif master not in liberty:
            problems.append(f"{name} is {master}, which has no Liberty entry")
        elif is_lector(master):
            problems.append(f"{name} is {master}, a LECTOR cell that synthesis may not use")
        elif liberty[master]:
            problems.append(f"{name} is {master}, which the Liberty marks dont_use")
    for name, master in sorted(hand.items()):
        if name not in netlist:
            problems.append(f"{name} ({master}), placed by hand, is missing")
    return problems


def check_routed(given, routed):
    """Problems of a routed netlist against the LECTOR instances it was given."""
    lector = {name: master for name, master in given.items() if is_lector(master)}
    if not lector:
        return ["the given netlist holds no lc or lci instance to hold the routed one to"]
    problems = []
    for name, master in sorted(lector.items()):
        if name not in routed:
            problems.append(f"{name} ({master}) is missing")
        elif routed[name] != master:
            problems.append(f"{name} was {master} and is {routed[name]}")
    for name, master in sorted(routed.items()):
        if is_lector(master) and name not in lector:
            problems.append(f"{name} is {master}, which the given netlist does not hold")
    return problems


# ------------------------------------------------------------------ main ---

def run_synthesised(args):
    netlist = read_netlist(args.netlist, args.top)
    hand = hand_instances(args.rtl, args.top, set(args.cells))
    liberty = liberty_cells(args.liberty)
    problems = check_synthesised(netlist, hand, set(args.cells), liberty)
    if problems:
        raise CheckError("\n".join([f"{args.netlist}:"] + problems))
    if args.keep:
        lines = [f"# Written by flow/netlist_check.py from {pathlib.Path(args.rtl).name}."]
        lines += [f"{name} {master}" for name, master in sorted(hand.items())]
        pathlib.Path(args.keep).write_text("\n".join(lines) + "\n")
    print(f"netlist_check: {args.netlist} holds {len(netlist)} cells, "
          f"{len(hand)} of them placed by hand, and no barred cell")


def run_routed(args):
    given = read_netlist(args.netlist, args.top)
    routed = read_def(args.def_path)
    problems = check_routed(given, routed)
    if problems:
        raise CheckError("\n".join([f"{args.def_path}:"] + problems))
    count = sum(1 for master in given.values() if is_lector(master))
    print(f"netlist_check: {args.def_path} keeps all {count} lc and lci instances")


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the cells of a block netlist")
    steps = parser.add_subparsers(dest="step", required=True)

    synthesised = steps.add_parser("synth", help="gate netlist after synthesis")
    synthesised.add_argument("--netlist", required=True)
    synthesised.add_argument("--rtl", required=True)
    synthesised.add_argument("--top", required=True)
    synthesised.add_argument("--liberty", required=True)
    synthesised.add_argument("--cells", nargs="+", required=True)
    synthesised.add_argument("--keep", help="list of the instances placed by hand, written")
    synthesised.set_defaults(run=run_synthesised)

    routed = steps.add_parser("routed", help="routed DEF against the gate netlist")
    routed.add_argument("--netlist", required=True)
    routed.add_argument("--top", required=True)
    routed.add_argument("--def", dest="def_path", required=True)
    routed.set_defaults(run=run_routed)

    args = parser.parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    try:
        main()
    except CheckError as error:
        sys.exit(f"netlist_check: {error}")
