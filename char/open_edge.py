# ----------------------------------------------------------------------------
# open_edge.py    latch open-edge bench at fs and -40 C
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from char import benches, library, spice   # noqa: E402

ROOT = library.ROOT
DECK = ROOT / "signoff" / "benches" / "open_edge.sp"
CELLS = ("nelo_dlhq_1", "nelo_dlhq_lc_1")

# signoff runs the deck at tt and ss only, because a corner of its own would
# bind every check of the configuration, so this run covers fs at -40 C.
CORNER = library.Corner("fs_cold", "fs", 3.3, -40.0)
LIMIT_MV = 50.0                  # the specification's static-level limit
FIGURE = "q_pulse_mv"
CASES = [f"q_{latch}_{state}_{edge}_mv" for latch in ("plain", "lc")
         for state in ("d1", "d0") for edge in ("fast", "slow")]

MEASURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.M)


class OpenEdgeError(RuntimeError):
    pass


def deck(netlists, corner=CORNER, path=DECK):
    """The signoff deck with the models, cells, temperature and supply put in."""
    return spice.bench_deck(path, [netlists[cell] for cell in CELLS], corner)


def figures(log):
    """Every excursion the deck measures, mV, from the ngspice log."""
    found = {}
    for name, value in MEASURE.findall(log):
        if name in CASES or name == FIGURE:
            if name in found:
                raise OpenEdgeError(f"{name} measured twice")
            found[name] = float(value)
    missing = [name for name in CASES + [FIGURE] if name not in found]
    if missing:
        raise OpenEdgeError(f"not measured: {', '.join(missing)}")
    return found


def judge(found, limit=LIMIT_MV):
    """Refuse an excursion past the limit, and a worst figure that is not the worst."""
    worst = max(found[name] for name in CASES)
    if abs(found[FIGURE] - worst) > 1e-6 * max(1.0, worst):
        raise OpenEdgeError(f"{FIGURE} {found[FIGURE]:g} mV is not the worst case, "
                            f"{worst:g} mV")
    failed = [f"{name} {found[name]:.3g} mV" for name in CASES if found[name] > limit]
    if failed:
        raise OpenEdgeError(f"past {limit:g} mV: {', '.join(failed)}")
    return worst


def run(folder, netlists, corner=CORNER):
    _, log, _ = spice.run(folder, deck(netlists, corner))
    return judge(figures(log))


def main(argv=None):
    parser = argparse.ArgumentParser(description="open-edge bench of the latches at fs, -40 C")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--run", default=str(ROOT / "build" / "open_edge"))
    args = parser.parse_args(argv)
    netlists = {cell: pathlib.Path(args.extracted) / f"{cell}.spice" for cell in CELLS}
    try:
        missing = [str(path) for path in netlists.values() if not path.is_file()]
        if missing:
            raise OpenEdgeError(f"no extracted netlist {', '.join(missing)}")
        worst = run(args.run, netlists)
    except (OpenEdgeError, spice.SpiceError, benches.BenchError) as error:
        print(f"open_edge: {error}", file=sys.stderr)
        return 1
    print(f"open_edge: {FIGURE} = {worst:.3f} mV at {CORNER.process}, {CORNER.vdd:g} V, "
          f"{CORNER.temp:g} C (at most {LIMIT_MV:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
