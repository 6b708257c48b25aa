# ----------------------------------------------------------------------------
# levels.py    static output levels from the levels bench
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import os
import pathlib
import re
import sys
import tomllib

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from char import library, spice, temperature   # noqa: E402

ROOT = library.ROOT
BENCHES = ROOT / "signoff" / "benches"
DECK = BENCHES / "levels_central.sp"

DRIFT_LIMIT = 1.0                # mV per us, where a level counts as static
STATE_SHARE = 0.1                # an output within 10 % of VDD of its rail
ROWS = {"high": "voh_drop_mv", "low": "vol_mv"}
PLAIN = {"high": "voh_drop_plain_mv", "low": "vol_plain_mv"}
WINDOW = "window_us"

# A read is named KIND__CELL__STATE__PIN, KIND being hi or lo for the rail
# that the output should hold, and hi_prior or lo_prior for the same read one
# drift window earlier.
KINDS = {"hi": "high", "lo": "low"}
PRIOR = "_prior"
MEASURE = re.compile(r"^\s*\.meas\w*\s+tran\s+(\w+)", re.I | re.M)
LOG_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class LevelsError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Output:
    cell: str
    state: str
    pin: str
    rail: str                    # high or low
    level: float                 # mV from the rail, at the read
    prior: float                 # mV from the rail, one window earlier

    @property
    def lector(self):
        return temperature.swept(self.cell)

    def drift(self, window):
        return abs(self.level - self.prior) / window

    def where(self):
        return f"{self.cell} state {self.state} pin {self.pin}"


# ------------------------------------------------------------ read names ---

def split(name):
    """(kind, prior, cell, state, pin) of a read's measure name, or None."""
    parts = name.lower().split("__")
    if len(parts) != 4 or not all(parts):
        return None
    kind, cell, state, pin = parts
    prior = kind.endswith(PRIOR)
    if prior:
        kind = kind[:-len(PRIOR)]
    if kind not in KINDS or not cell.startswith("nelo_"):
        return None
    return kind, prior, cell, state, pin


def declared(deck_text):
    """Names of the level reads that the deck measures, each with its prior read."""
    reads, priors = [], set()
    for name in MEASURE.findall(deck_text):
        name = name.lower()
        if name == WINDOW:
            continue
        parts = split(name)
        if parts is None:
            if name.startswith(("hi", "lo")):
                raise LevelsError(f"cannot read the measure name {name!r}")
            continue
        kind, prior, cell, state, pin = parts
        key = f"{kind}__{cell}__{state}__{pin}"
        if prior:
            priors.add(key)
        else:
            reads.append(key)
    if len(set(reads)) != len(reads):
        raise LevelsError("a level read is measured twice")
    unpaired = sorted(set(reads) ^ priors)
    if unpaired:
        raise LevelsError(f"a read without its prior read, or the reverse: "
                          f"{', '.join(unpaired)}")
    if not reads:
        raise LevelsError("the deck measures no level")
    return reads


def printed(log, names):
    """Value of each named measure in the log, which must print it exactly once."""
    wanted = set(names)
    found = {}
    for line in log.splitlines():
        match = LOG_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if name in found:
            raise LevelsError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise LevelsError(f"cannot read the log line {line.strip()!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise LevelsError(f"{name} is {text}, not a number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LevelsError(f"not printed: {', '.join(missing)}")
    return found


def read(deck_text, log):
    """Every output read of a levels run, and the drift window in us."""
    reads = declared(deck_text)
    priors = [name.replace("__", PRIOR + "__", 1) for name in reads]
    values = printed(log, reads + priors + [WINDOW])
    window = values[WINDOW]
    if not window > 0:
        raise LevelsError(f"{WINDOW} is {window:g}, not a time")
    outputs = []
    for name, prior in zip(reads, priors):
        kind, _, cell, state, pin = split(name)
        outputs.append(Output(cell, state, pin, KINDS[kind], values[name], values[prior]))
    return outputs, window


# ----------------------------------------------------------------- judge ---

def worst(outputs):
    """The output farthest from its rail; equal levels go to the first by name."""
    return min(outputs, key=lambda output: (-output.level, output.cell, output.state,
                                            output.pin))


def judge(outputs, window, vdd, drift_limit=DRIFT_LIMIT):
    """Figures of one run, after refusing a moving output or one off its state.

    Returns {figure: (value, output)}, with the rows' figures taken over the
    LECTOR outputs and the plain figures over the others.
    """
    if not outputs:
        raise LevelsError("no output was read")
    moving = [f"{output.where()} moves {output.drift(window):.4g} mV/us"
              for output in outputs if output.drift(window) > drift_limit]
    if moving:
        raise LevelsError(f"not static, past {drift_limit:g} mV/us: " + "; ".join(moving))
    limit = STATE_SHARE * vdd * 1000.0
    lost = [f"{output.where()} {output.level:.4g} mV from its {output.rail} rail"
            for output in outputs if abs(output.level) > limit]
    if lost:
        raise LevelsError(f"off its state, past {limit:g} mV: " + "; ".join(lost))

    figures = {}
    for rail in ROWS:
        lector = [output for output in outputs if output.lector and output.rail == rail]
        plain = [output for output in outputs if not output.lector and output.rail == rail]
        if not lector:
            raise LevelsError(f"no LECTOR output is read at the {rail} rail")
        chosen = worst(lector)
        figures[ROWS[rail]] = (chosen.level, chosen)
        if plain:
            chosen = worst(plain)
            figures[PLAIN[rail]] = (chosen.level, chosen)
    fastest = max(outputs, key=lambda output: output.drift(window))
    figures["drift_mv_per_us"] = (fastest.drift(window), fastest)
    return figures


def report(figures):
    """Lines of 'name = value', then the output that gave each figure."""
    lines = [f"{name} = {value:.6e}" for name, (value, _) in figures.items()]
    lines += [f"levels: {name} from {output.where()}" for name, (_, output) in figures.items()]
    return lines


# ------------------------------------------------------------------ post ---

def post(folder, vdd):
    """Figures of the run that signoff made in folder, as report lines."""
    folder = pathlib.Path(folder)
    try:
        deck_text = (folder / "run.sp").read_text()
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise LevelsError(f"cannot read the run: {error}") from None
    outputs, window = read(deck_text, log)
    return report(judge(outputs, window, vdd))


# ------------------------------------------------------------- local run ---

def row_points(path=library.LIMITS, rows=tuple(ROWS.values())):
    """Corner, temperatures and limit in mV of the level rows, which must agree."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LevelsError(f"{path}: {error}") from None
    found = {}
    for entry in data.get("spec", []):
        figure = entry.get("figure", "")
        if figure.startswith("levels.") and figure.split(".", 1)[1] in rows:
            corners = entry.get("corners", [])
            temperatures = entry.get("at", {}).get("temp", [])
            if len(corners) != 1 or not temperatures or "max" not in entry:
                raise LevelsError(f"{path}: row {entry.get('name')} needs one corner, its "
                                  "temperatures and a max")
            found[figure] = (corners[0], tuple(float(value) for value in temperatures),
                             float(entry["max"]))
    missing = [row for row in rows if f"levels.{row}" not in found]
    if missing:
        raise LevelsError(f"{path}: no row of levels.{', levels.'.join(missing)}")
    if len(set(found.values())) != 1:
        raise LevelsError(f"{path}: the level rows differ in corner, temperature or limit")
    return next(iter(found.values()))


def run(folder, netlists, corner, path=DECK):
    """Outputs and figures of one run of the deck at one corner."""
    text = spice.bench_deck(path, netlists, corner)
    _, log, seconds = spice.run(folder, text)
    outputs, window = read(text, log)
    return outputs, judge(outputs, window, corner.vdd), seconds


def cells_of(path=DECK):
    """Cells that the deck instantiates, from the names of its reads."""
    return sorted({split(name)[2] for name in declared("\n".join(spice.inline(path)))})


def record_of(deck_path, corner, limit, runs):
    """JSON record of the runs at each temperature."""
    entries = []
    for temperature, (outputs, figures, seconds) in runs.items():
        entries.append({
            "temperature": temperature, "seconds": seconds,
            "figures": {name: {"value": value, "cell": output.cell, "state": output.state,
                               "pin": output.pin}
                        for name, (value, output) in figures.items()},
            "outputs": [dataclasses.asdict(output) for output in outputs]})
    return {"deck": library.shown(deck_path), "corner": corner.name,
            "process": corner.process, "vdd": corner.vdd, "limit_mv": limit, "unit": "mV",
            "runs": entries}


# ------------------------------------------------------------------ main ---

def command_line():
    parser = argparse.ArgumentParser(description="static output levels of the levels bench")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("post", help="figures of a signoff run, from $SIGNOFF_DIR")
    local = commands.add_parser("run", help="run the deck at the rows' corner and "
                                            "temperatures")
    local.add_argument("--deck", default=str(DECK))
    local.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    local.add_argument("--run", default=str(ROOT / "build" / "levels"))
    local.add_argument("--out", default=str(ROOT / "build" / "char" / "levels.json"))
    return parser


def main_post():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"levels: no signoff run to read ({error})", file=sys.stderr)
        return 1
    try:
        lines = post(folder, vdd)
    except LevelsError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main_run(args):
    try:
        name, temperatures, limit = row_points()
        corners = library.read_corners()
        if name not in corners:
            raise LevelsError(f"no corner {name} in the limits")
        netlists = [pathlib.Path(args.extracted) / f"{cell}.spice"
                    for cell in cells_of(args.deck)]
        missing = [str(path) for path in netlists if not path.is_file()]
        if missing:
            raise LevelsError(f"no extracted netlist {', '.join(missing)}")
        runs = {}
        for temperature in temperatures:
            corner = dataclasses.replace(corners[name], temp=temperature)
            runs[temperature] = run(pathlib.Path(args.run) / f"{temperature:g}", netlists,
                                    corner, args.deck)
        record = record_of(args.deck, corners[name], limit, runs)
    except (LevelsError, spice.SpiceError, library.LibraryError) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    for entry in record["runs"]:
        text = ", ".join(f"{key} {value['value']:.4g}" for key, value in entry["figures"].items())
        print(f"levels: {record['corner']} {entry['temperature']:g} C: {text}")
    return 0


def main(argv=None):
    args = command_line().parse_args(argv)
    if args.command == "post":
        return main_post()
    return main_run(args)


if __name__ == "__main__":
    sys.exit(main())
