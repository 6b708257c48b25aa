# ----------------------------------------------------------------------------
# temperature.py    LECTOR leakage over temperature and its crossing
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from char import benches, characterise, library, sequential, spice   # noqa: E402

ROOT = library.ROOT

TEMPERATURES    = (-40, 0, 25, 55, 85, 105, 125)  # C, at tt
CORNER          = "tt"                            # process and supply of the sweep
HOT_TEMPERATURE = 125                             # C, of the hot state
LECTOR_MARKS    = ("_lc_", "_lci_")               # Y-LCT and Iso-LCT cells


class TemperatureError(ValueError):
    pass


# ---------------------------------------------------------------- ratios ---

def mean_of(leakage, temperature, name):
    if temperature not in leakage:
        raise TemperatureError(f"{name} has no leakage at {temperature:g} C")
    value = leakage[temperature]
    if value is None or not math.isfinite(value) or value <= 0.0:
        raise TemperatureError(f"{name} at {temperature:g} C: leakage {value!r} is no "
                               f"positive figure")
    return value


def ratios(ours, twin, temperatures=TEMPERATURES):
    """Mean-state leakage of a LECTOR cell over its twin's at each temperature.

    ours and twin map temperature to mean leakage. A missing temperature or
    a value that is not a positive number, such as a failed operating point
    left as None, is refused.
    """
    return {temperature: mean_of(ours, temperature, "the LECTOR cell")
            / mean_of(twin, temperature, "the twin")
            for temperature in temperatures}


def crossing(temperatures, values):
    """First temperature, from the cold end, at which a ratio crosses 1.

    The log of the ratio is interpolated linearly in temperature. Returns
    None where the ratio stays on one side of 1 over the whole range.
    """
    temperatures = list(temperatures)
    values = list(values)
    if len(temperatures) != len(values) or len(temperatures) < 2:
        raise TemperatureError("a sweep needs two or more temperatures, each with a ratio")
    if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
        raise TemperatureError(f"temperatures {temperatures} do not rise")
    for value in values:
        if value is None or not math.isfinite(value) or value <= 0.0:
            raise TemperatureError(f"ratio {value!r} is no positive figure")

    logs = [math.log(value) for value in values]
    if logs[0] == 0.0:
        return float(temperatures[0])
    for index in range(1, len(logs)):
        low, high = logs[index - 1], logs[index]
        if high == 0.0:
            return float(temperatures[index])
        if (low < 0.0) != (high < 0.0):
            share = low / (low - high)
            span = temperatures[index] - temperatures[index - 1]
            return temperatures[index - 1] + share * span
    return None


def hot_state(ours, twin):
    """Input state in which the LECTOR cell leaks most above its twin.

    ours and twin map each state's when condition to its leakage at one
    temperature. Equal excesses go to the first state in name order.
    """
    if not ours or set(ours) != set(twin):
        raise TemperatureError(f"states {sorted(ours)} and {sorted(twin)} differ")
    return min(ours, key=lambda state: (-(ours[state] - twin[state]), state))


# ----------------------------------------------------------------- pairs ---

def swept(name):
    """True for a LECTOR cell, whose datasheet lists its leakage over temperature."""
    return any(mark in name for mark in LECTOR_MARKS)


def pairs(cells):
    """Each LECTOR cell of the cell table with its plain twin, in table order."""
    found = []
    for name, cell in cells.items():
        if not swept(name):
            continue
        if not cell.twin or cell.twin not in cells:
            raise TemperatureError(f"{name} names no plain twin in the cell table")
        found.append((name, cell.twin))
    if not found:
        raise TemperatureError("the cell table holds no cell named "
                               + " or ".join(f"*{mark}*" for mark in LECTOR_MARKS))
    return found


# ------------------------------------------------------------------- run ---

def corner_at(corner, temperature):
    return dataclasses.replace(corner, temp=float(temperature))


def run_state(folder, cell, netlist, corner, vector, temperature):
    """Leakage of one input state at one temperature, W, and its CPU time.

    The run is the characteriser's own leakage run with only the temperature
    replaced, so its log, rail and stored-state checks hold here too.
    """
    if cell.sequential:
        return sequential.run_state(folder, cell, netlist, corner_at(corner, temperature),
                                    vector)
    return benches.run_leakage(folder, cell, netlist, corner_at(corner, temperature), vector)


def jobs_of(names, cells, temperatures=TEMPERATURES):
    return [(name, tuple(vector.items()), temperature)
            for name in names
            for vector in cells[name].states()
            for temperature in temperatures]


WORKER = {}


def start_worker(cells, corner, netlists, folder):
    WORKER.update(cells=cells, corner=corner, netlists=netlists,
                  folder=spice.worker_folder(folder))


def run_job(job):
    name, state, temperature = job
    try:
        power, seconds = run_state(WORKER["folder"], WORKER["cells"][name],
                                   WORKER["netlists"][name], WORKER["corner"], dict(state),
                                   temperature)
        return job, {"power": power, "seconds": seconds}, None
    except (benches.BenchError, spice.SpiceError, sequential.SequentialError) as failure:
        return job, None, f"{name} {library.when(dict(state))} at {temperature:g} C: {failure}"


def run_all(jobs, cells, corner, netlists, folder, workers):
    return spice.run_pool(run_job, jobs, workers, start_worker,
                          (cells, corner, netlists, folder), TemperatureError)


# ---------------------------------------------------------------- record ---

def state_powers(cell, temperature, results):
    """Leakage of each input state of one cell at one temperature, by when condition."""
    found = {}
    for vector in cell.states():
        job = (cell.name, tuple(vector.items()), temperature)
        if job not in results:
            raise TemperatureError(f"no run of {cell.name} {library.when(vector)} "
                                   f"at {temperature:g} C")
        found[library.when(vector)] = results[job]["power"]
    return found


def pair_record(ours, twin, results, temperatures=TEMPERATURES, hot=HOT_TEMPERATURE):
    if hot not in temperatures:
        raise TemperatureError(f"the hot state needs a run at {hot:g} C")
    states = {cell.name: {temperature: state_powers(cell, temperature, results)
                          for temperature in temperatures}
              for cell in (ours, twin)}
    means = {name: {temperature: sum(found.values()) / len(found)
                    for temperature, found in by_temperature.items()}
             for name, by_temperature in states.items()}
    ratio = ratios(means[ours.name], means[twin.name], temperatures)
    rows = [{"temperature": temperature,
             "cell": means[ours.name][temperature],
             "twin": means[twin.name][temperature],
             "ratio": ratio[temperature],
             "cell_states": states[ours.name][temperature],
             "twin_states": states[twin.name][temperature]}
            for temperature in temperatures]
    return {"cell": ours.name, "twin": twin.name, "rows": rows,
            "crossing": crossing(temperatures, [ratio[temperature]
                                                for temperature in temperatures]),
            "hot_state": hot_state(states[ours.name][hot], states[twin.name][hot])}


# ------------------------------------------------------------------ main ---

def command_line():
    parser = argparse.ArgumentParser(
        description="leakage of the LECTOR cells and their twins over temperature")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "char" / "temperature.json"))
    parser.add_argument("--run", default=str(ROOT / "build" / "temperature" / "run"),
                        help="folder of the worker run folders")
    parser.add_argument("--workers", type=int, default=spice.worker_count())
    return parser


def main(argv=None):
    args = command_line().parse_args(argv)
    try:
        cells = library.read_cells()
        corners = library.read_corners()
        if CORNER not in corners:
            raise TemperatureError(f"no corner {CORNER} in the limits")
        corner = corners[CORNER]
        chosen = pairs(cells)
        names = list(dict.fromkeys(name for pair in chosen for name in pair))
        netlists = {name: characterise.netlist(args.extracted, cells[name]) for name in names}
        jobs = jobs_of(names, cells)
        results = run_all(jobs, cells, corner, netlists, pathlib.Path(args.run), args.workers)
        record = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd,
                  "temperatures": list(TEMPERATURES), "hot_temperature": HOT_TEMPERATURE,
                  "power_unit": "W",
                  "netlists": {name: library.shown(path) for name, path in netlists.items()},
                  "runs": len(jobs),
                  "seconds": sum(result["seconds"] for result in results.values()),
                  "pairs": [pair_record(cells[ours], cells[twin], results)
                            for ours, twin in chosen]}
    except (TemperatureError, library.LibraryError, characterise.CharError) as failure:
        print(f"temperature: {failure}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"temperature: {out} ({record['runs']} runs, {record['seconds']:.1f} s of CPU)")
    for pair in record["pairs"]:
        ratio = ", ".join(f"{row['ratio']:.3g} at {row['temperature']:g} C"
                          for row in pair["rows"])
        cross = ("none" if pair["crossing"] is None else f"{pair['crossing']:.1f} C")
        print(f"temperature: {pair['cell']} over {pair['twin']}: {ratio}; crossing {cross}; "
              f"hot state {pair['hot_state']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
