# ----------------------------------------------------------------------------
# gaps.py    filler gaps between fixed cells of a routed DEF
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import re
import sys


class GapError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Component:
    name: str
    master: str
    status: str
    x: int
    y: int


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    x: int
    y: int
    sites: int
    step: int


@dataclasses.dataclass(frozen=True)
class Gap:
    row: str
    x: int                       # DEF units
    sites: int
    fillers: tuple
    left: str
    right: str


def read_text(path, kind):
    try:
        with open(path) as stream:
            return stream.read()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise GapError(f"cannot read the {kind} file {path}: {reason}") from None


# ------------------------------------------------------------------- lef ---

def read_widths(paths):
    """Width in um of every macro of the LEF files."""
    widths = {}
    for path in paths:
        text = read_text(path, "LEF")
        for match in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text,
                                 re.DOTALL | re.MULTILINE):
            size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(2),
                             re.MULTILINE)
            if size is None:
                raise GapError(f"{path}: macro {match.group(1)} has no SIZE")
            widths[match.group(1)] = float(size.group(1))
    if not widths:
        raise GapError(f"no macro in {' '.join(str(path) for path in paths)}")
    return widths


# ------------------------------------------------------------------- def ---

def read_def(path):
    """Units per um, rows and placed components of a DEF file."""
    text = read_text(path, "DEF")
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    if units is None:
        raise GapError(f"{path} has no UNITS DISTANCE MICRONS")
    rows = []
    for match in re.finditer(r"^\s*ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+"
                             r"\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;", text, re.MULTILINE):
        name, x, y, sites, step = match.groups()
        rows.append(Row(name, int(x), int(y), int(sites), int(step)))
    if not rows:
        raise GapError(f"{path} holds no row of the form ROW ... DO n BY 1 STEP s 0")
    return int(units.group(1)), rows, read_components(text, path)


def read_components(text, path):
    """Placed components of the COMPONENTS section of a DEF text."""
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b",
                        text, re.DOTALL | re.MULTILINE)
    if section is None:
        raise GapError(f"{path} holds no COMPONENTS section")
    components = []
    for statement in section.group(2).split(";"):
        if not statement.strip():
            continue
        head = re.match(r"\s*-\s+(\S+)\s+(\S+)", statement)
        place = re.search(r"\+\s*(PLACED|FIXED|COVER)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                          statement)
        if head is None or place is None:
            raise GapError(f"{path}: cannot read the placed component "
                           f"{' '.join(statement.split())[:60]!r}")
        status, x, y = place.groups()
        components.append(Component(head.group(1), head.group(2), status, int(x), int(y)))
    if len(components) != int(section.group(1)):
        raise GapError(f"{path} declares {section.group(1)} components "
                       f"and holds {len(components)}")
    return components


# ------------------------------------------------------------------ gaps ---

def closing(sites, fillers, sizes):
    """Fillers that close a gap, widest first, as filler_placement puts them."""
    found = []
    for filler in sorted(fillers, key=lambda name: -sizes[name]):
        while sites >= sizes[filler]:
            found.append(filler)
            sites -= sizes[filler]
    if sites:
        raise GapError(f"the fillers {' '.join(fillers)} cannot close {sites} sites")
    return tuple(found)


def row_gaps(row, components, sizes, fillers, problems):
    """Filler runs of one row, with bare and overlapping sites as problems."""
    cells = sorted((item for item in components if item.y == row.y),
                   key=lambda item: item.x)
    gaps = []
    position = row.x
    run = []
    left = None
    end = row.x + row.sites * row.step
    for cell in cells:
        if cell.master not in sizes:
            problems.append(f"{cell.name}: master {cell.master} has no LEF size")
            continue
        if (cell.x - row.x) % row.step:
            problems.append(f"{cell.name} lies off the sites of {row.name}")
        if cell.x > position:
            problems.append(f"{row.name}: {(cell.x - position) // row.step} bare sites "
                            f"at x = {position}")
            run, left = [], None
        elif cell.x < position:
            problems.append(f"{cell.name} overlaps its left neighbour in {row.name}")
        if cell.master in fillers:
            run.append(cell)
        else:
            if run and left is not None:
                sites = sum(sizes[item.master] for item in run)
                gaps.append(Gap(row.name, run[0].x, sites,
                                tuple(item.master for item in run), left.name, cell.name))
            run = []
            left = cell
        position = cell.x + sizes[cell.master] * row.step
    if position < end:
        problems.append(f"{row.name}: {(end - position) // row.step} bare sites at x = {position}")
    elif position > end:
        problems.append(f"{row.name}: cells run {(position - end) // row.step} sites past its end")
    return gaps


def check(def_path, widths, fillers, tap, wanted):
    """Gaps of the wanted sizes in one row between fixed cells, or problems."""
    units, rows, components = read_def(def_path)
    missing = [name for name in fillers + [tap] if name not in widths]
    if missing:
        raise GapError(f"no LEF size for {' '.join(missing)}")
    step = rows[0].step
    sizes = {}
    for master, width in widths.items():
        sites = width * units / step
        if abs(sites - round(sites)) > 1e-6:
            raise GapError(f"{master} is {width} um wide, no whole number of sites")
        sizes[master] = round(sites)

    problems = []
    heights = {row.y for row in rows}
    for item in components:
        if item.y not in heights:
            problems.append(f"{item.name} lies in no row")
    fixed = {item.name for item in components if item.status == "FIXED" and item.master != tap}
    found = {}
    for row in rows:
        if row.step != step:
            problems.append(f"{row.name} has a site step of {row.step}, not {step}")
            continue
        for gap in row_gaps(row, components, sizes, fillers, problems):
            if gap.left in fixed and gap.right in fixed and gap.sites in wanted:
                found.setdefault(row.name, {}).setdefault(gap.sites, gap)

    complete = [name for name, gaps in found.items() if set(gaps) == set(wanted)]
    if not complete:
        rows_found = "; ".join(f"{name} {', '.join(map(str, sorted(gaps)))}"
                               for name, gaps in sorted(found.items())) or "none"
        problems.append(f"no row holds gaps of {', '.join(map(str, wanted))} sites between "
                        f"fixed cells (found: {rows_found})")
        return units, [], problems
    gaps = [found[complete[0]][sites] for sites in wanted]
    for gap in gaps:
        expected = closing(gap.sites, fillers, sizes)
        if sorted(gap.fillers) != sorted(expected):
            problems.append(f"gap of {gap.sites} sites at x = {gap.x / units:.2f} um is closed "
                            f"by {' '.join(gap.fillers)}, not {' '.join(expected)}")
    return units, gaps, problems


# ------------------------------------------------------------------ main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="find the filler gaps of a routed block")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="site and cell LEF files")
    parser.add_argument("--fillers", nargs="+", required=True)
    parser.add_argument("--tap", required=True)
    parser.add_argument("--sites", nargs="+", type=int, default=[1, 2, 3, 4],
                        help="gap widths that one row must hold")
    args = parser.parse_args(argv)

    widths = read_widths(args.lef)
    units, gaps, problems = check(args.def_path, widths, args.fillers, args.tap, args.sites)
    if problems:
        raise GapError("\n".join([f"{args.def_path}:"] + problems))
    for gap in gaps:
        count = f"{gap.sites} site" + ("s" if gap.sites != 1 else "")
        print(f"gaps: {gap.row}, {count} at x = {gap.x / units:.2f} um, "
              f"{gap.left} to {gap.right}, closed by {' '.join(gap.fillers)}")


if __name__ == "__main__":
    try:
        main()
    except GapError as error:
        sys.exit(f"gaps: {error}")
