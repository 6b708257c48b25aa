# ----------------------------------------------------------------------------
# benches.py    arc, capacitance and leakage decks and their figures
# ----------------------------------------------------------------------------

import dataclasses
import math
import pathlib

import numpy

from char import spice

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLE_LEVEL = 0.9
RAIL_SHARE = 0.1             # a static output must sit within 10 % of its rail

EDGE_START = 0.1e-9          # input edge starts after a settled operating point
STOP_SPAN = 3.0              # stop time at least 3 times the 90 % point
ATTEMPTS = 5                 # runs of one grid point before it fails
STEPS_PER_RAMP = 5
STEPS_PER_RUN = 1000
STEPS_PER_EDGE = 20          # across the output's 20 % to 80 % time


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- header ---

def header(title, netlist, corner):
    return "\n".join([
        f"* {title}",
        f".lib {corner.models} {corner.section}",
        f".include {pathlib.Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f"VDD VDD 0 {corner.vdd:g}",
        "VSS VSS 0 0",
    ])


def instance(cell):
    return f"X0 {' '.join(cell.ports)} {cell.name}"


# ------------------------------------------------------------- waveforms ---

def crossing(time, signal, level, direction):
    """Time of the last crossing of level in the given direction, or None."""
    above = signal >= level
    if direction == "rise":
        hits = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if len(hits) == 0:
        return None
    i = hits[-1]
    span = signal[i + 1] - signal[i]
    return float(time[i] + (level - signal[i]) / span * (time[i + 1] - time[i]))


def integral(time, values):
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(time)))


def read_wave(path, columns):
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    if not lines:
        raise BenchError(f"{path}: empty waveform file")
    names = lines[0].split()
    if names != ["time"] + columns:
        raise BenchError(f"{path}: columns {names}, expected {['time'] + columns}")
    try:
        data = numpy.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: cannot read a waveform line ({error})") from error
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(names):
        raise BenchError(f"{path}: waveform has {data.shape} values")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------- arc ---

@dataclasses.dataclass
class ArcPoint:
    slew: float                  # input 20 % to 80 %, s
    load: float                  # F
    input_edge: str
    output_edge: str


def ramp_time(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def arc_deck(cell, netlist, corner, arc, point, stop, step, extra=()):
    vdd = corner.vdd
    start, end = (0.0, vdd) if point.input_edge == "rise" else (vdd, 0.0)
    ramp = ramp_time(point.slew)
    lines = [header(f"nelo arc {cell.name} {arc.pin} to {arc.output}, input {point.input_edge}, "
                    f"slew {point.slew:.4g} s, load {point.load:.4g} F, {corner.name}",
                    netlist, corner)]
    lines.append(f"VIN {arc.pin} 0 PWL(0 {start:g} {EDGE_START:.6g} {start:g} "
                 f"{EDGE_START + ramp:.6g} {end:g})")
    for pin, value in arc.side:
        lines.append(f"V{pin} {pin} 0 {vdd * value:g}")
    lines.append(instance(cell))
    lines += list(extra)
    lines.append(f"CLOAD {arc.output} 0 {point.load:.6g}")
    lines += transient(step, stop, arc_columns(arc))
    return "\n".join(lines)


def transient(step, stop, columns):
    """Closing lines of a transient deck that writes the columns to wave.txt."""
    return [
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata wave.txt " + " ".join(columns),
        ".endc",
        ".end",
        "",
    ]


def arc_columns(arc):
    return [f"v({arc.pin.lower()})", f"v({arc.output.lower()})", "i(vdd)", "i(vin)"]


def arc_figures(wave, corner, arc, point):
    """Delay, slew, settling, energy and input charge of one arc run."""
    vdd = corner.vdd
    time = wave["time"]
    vin = wave[f"v({arc.pin.lower()})"]
    vout = wave[f"v({arc.output.lower()})"]
    supply = -wave["i(vdd)"] * vdd
    edge = point.output_edge

    def level(share):
        return share * vdd if edge == "rise" else (1 - share) * vdd

    t_in = crossing(time, vin, DELAY_LEVEL * vdd, point.input_edge)
    t_out = crossing(time, vout, DELAY_LEVEL * vdd, edge)
    t_low = crossing(time, vout, level(SLEW_LOW), edge)
    t_high = crossing(time, vout, level(SLEW_HIGH), edge)
    t_settle = crossing(time, vout, level(SETTLE_LEVEL), edge)
    if t_in is None:
        raise BenchError("input never crossed 50 %")
    if None in (t_out, t_low, t_high, t_settle):
        return None
    final = vout[-1]
    if abs(final - (vdd if edge == "rise" else 0.0)) > RAIL_SHARE * vdd:
        return None

    duration = time[-1] - time[0]
    energy = integral(time, supply) - supply[0] * duration
    if edge == "rise":
        energy -= point.load * vdd * vdd
    charge = integral(time, -wave["i(vin)"])
    if point.input_edge == "fall":
        charge = -charge
    return {
        "delay": t_out - t_in,
        "transition": t_high - t_low,
        "settle": t_settle - EDGE_START,
        "energy": energy,
        "capacitance": charge / vdd,
    }


def run_arc(folder, cell, netlist, corner, arc, point, extra=()):
    """One grid point, rerun until it settles and its step suits the output edge.

    The stop time must reach three times the 90 % point and the step must be
    at most a twentieth of the output's 20 % to 80 % time. A latch drives Q
    from its inner stages, so Q can switch in tens of picoseconds on an input
    ramp of nanoseconds. extra holds deck lines after the instance, such as
    the initial state of a latch.
    """
    stop = EDGE_START + STOP_SPAN * (ramp_time(point.slew) + 1e-9 + point.load * 2e5)
    ceiling = math.inf
    seconds = 0.0
    for attempt in range(1, ATTEMPTS + 1):
        step = min(ramp_time(point.slew) / STEPS_PER_RAMP, stop / STEPS_PER_RUN, ceiling)
        deck = arc_deck(cell, netlist, corner, arc, point, stop, step, extra)
        (pathlib.Path(folder) / "wave.txt").unlink(missing_ok=True)
        _, _, used = spice.run(folder, deck)
        seconds += used
        wave = read_wave(pathlib.Path(folder) / "wave.txt", arc_columns(arc))
        result = arc_figures(wave, corner, arc, point)
        if result is None:
            stop *= 4
            continue
        following = rerun(result, stop, step, ceiling)
        if following is None:
            result.update(stop=stop, step=step, seconds=seconds, attempts=attempt)
            return result
        stop, ceiling = following
    raise BenchError(f"{cell.name} {arc.pin} {point}: output did not settle, or its step "
                     f"did not suit its edge, in {ATTEMPTS} runs")


def rerun(result, stop, step, ceiling):
    """Stop time and step ceiling of the next run, or None where this run stands."""
    needed = EDGE_START + STOP_SPAN * result["settle"]
    fitting = result["transition"] / STEPS_PER_EDGE
    if stop >= needed and step <= fitting:
        return None

    # A coarse step can stretch the edge it measures, so the rerun takes
    # half the ceiling to pass on its own shorter edge.
    if step > fitting:
        ceiling = min(ceiling, fitting / 2)
    return (stop if stop >= needed else needed * 1.1), ceiling


# --------------------------------------------------------------- leakage ---

def leakage_deck(cell, netlist, corner, vector):
    lines = [header(f"nelo leakage {cell.name} {corner.name} "
                    + " ".join(f"{pin}={value}" for pin, value in vector.items()),
                    netlist, corner)]
    for pin, value in vector.items():
        lines.append(f"V{pin} {pin} 0 {corner.vdd * value:g}")
    lines.append(instance(cell))
    names = leakage_names(cell, vector)
    lines += [".control", "op"]
    lines.append("let i_vdd = i(vdd)")
    for pin in vector:
        lines.append(f"let i_{pin.lower()} = i(v{pin.lower()})")
    for output in cell.outputs:
        lines.append(f"let v_{output.lower()} = v({output})")
    lines += [spice.print_block(names), ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_names(cell, vector):
    return (["i_vdd"] + [f"i_{pin.lower()}" for pin in vector]
            + [f"v_{output.lower()}" for output in cell.outputs])


def leakage_power(cell, corner, vector, values):
    """Power drawn from every source in one static state, with the outputs checked."""
    for output, function in cell.functions.items():
        expected = function.evaluate(vector) * corner.vdd
        found = values[f"v_{output.lower()}"]
        if abs(found - expected) > RAIL_SHARE * corner.vdd:
            raise BenchError(f"{cell.name} {vector}: {output} at {found:.4g} V, "
                             f"expected {expected:g} V")
    power = -values["i_vdd"] * corner.vdd
    for pin, value in vector.items():
        power -= values[f"i_{pin.lower()}"] * corner.vdd * value
    return power


def run_leakage(folder, cell, netlist, corner, vector):
    deck = leakage_deck(cell, netlist, corner, vector)
    values, _, seconds = spice.run(folder, deck, leakage_names(cell, vector))
    return leakage_power(cell, corner, vector, values), seconds
