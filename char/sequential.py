# ----------------------------------------------------------------------------
# sequential.py    latch arcs, constraints and stored-state leakage
# ----------------------------------------------------------------------------

import dataclasses
import pathlib

from char import benches, library, search, spice

# -------------------------------------------------------------- settings ---

# Q is judged at its 50 % level this long after the last input edge. A
# LECTOR Q passes 50 % within a nanosecond and only its tail runs to several
# nanoseconds, so a captured value has crossed by then.
OBSERVE = 10e-9
CONSTRAINT_LOAD = 0.02e-12       # four nelo_inv_1 inputs, the reference load

# A boundary is found to 5 ps within 20 runs. signoff disturbs each
# constraint 30 % short of its value, so a coarser step could leave a small
# setup that still captures there.
TOLERANCE = 5e-12
SEARCH_RUNS = 20

TIME_RESOLUTION = 1e-15          # edges closer than this meet
STATE_SHARE = 0.1                # a storage net within 10 % of its rail


class SequentialError(RuntimeError):
    pass


# ------------------------------------------------------------ the latch ---

def storage(cell, stored, vdd):
    """Voltage of each storage net for a stored value."""
    values = {}
    for net, sense in cell.latch["nodes"].items():
        level = stored if sense == "true" else 1 - stored
        values[net] = level * vdd
    return values


def initial_lines(cell, stored, vdd):
    """.ic lines that start a closed latch with the stored value."""
    pairs = " ".join(f"v(x0.{net.lower()})={value:g}"
                     for net, value in storage(cell, stored, vdd).items())
    return [f".ic {pairs}"]


def enable(cell):
    return cell.latch["enable"]


def data(cell):
    return cell.latch["data_in"]


def levels(edge):
    """Old and new value of a signal on an edge."""
    return (0, 1) if edge == "rise" else (1, 0)


# ------------------------------------------------------------------ arcs ---

def data_arc(cell):
    """D to Q through the open latch."""
    return library.Arc(cell.latch_output, data(cell), "positive_unate",
                       ((enable(cell), 1),))


def gate_arc(cell, output_edge):
    """GATE rising opens the latch on a D that differs from the stored value."""
    new = 1 if output_edge == "rise" else 0
    sense = "positive_unate" if new else "negative_unate"
    return library.Arc(cell.latch_output, enable(cell), sense, ((data(cell), new),))


def run_latch_arc(folder, cell, netlist, corner, pin, output_edge, slew, load):
    """One grid point of D to Q or GATE to Q."""
    if pin == data(cell):
        arc = data_arc(cell)
        point = benches.ArcPoint(slew, load, output_edge, output_edge)
        extra = ()
    elif pin == enable(cell):
        arc = gate_arc(cell, output_edge)
        point = benches.ArcPoint(slew, load, "rise", output_edge)
        old = 0 if output_edge == "rise" else 1
        extra = initial_lines(cell, old, corner.vdd)
    else:
        raise SequentialError(f"{cell.name} has no arc from {pin}")
    return benches.run_arc(folder, cell, netlist, corner, arc, point, extra)


def run_closing_charge(folder, cell, netlist, corner, slew):
    """Input capacitance of GATE on its falling edge, which moves no output, F.

    The latch is open on D low, and the charge that the GATE source takes
    back over the edge and the settling after it is divided by the swing.
    """
    vdd = corner.vdd
    length = ramp(slew)
    stop = benches.EDGE_START + length + 2e-9
    lines = [benches.header(f"nelo closing charge {cell.name} {enable(cell)} fall, slew "
                            f"{slew:.4g} s, {corner.name}", netlist, corner),
             f"V{data(cell)} {data(cell)} 0 0",
             f"V{enable(cell)} {enable(cell)} 0 "
             f"{pwl(1, [(benches.EDGE_START + length / 2, 0, length)], vdd)}",
             benches.instance(cell),
             f"CLOAD {cell.latch_output} 0 {CONSTRAINT_LOAD:.6g}"]
    step = min(length / benches.STEPS_PER_RAMP, stop / benches.STEPS_PER_RUN)
    columns = [f"v({enable(cell).lower()})", f"i(v{enable(cell).lower()})"]
    lines += benches.transient(step, stop, columns)
    wave_path = pathlib.Path(folder) / "wave.txt"
    wave_path.unlink(missing_ok=True)
    _, _, seconds = spice.run(folder, "\n".join(lines))
    wave = benches.read_wave(wave_path, columns)
    charge = benches.integral(wave["time"], wave[columns[1]])
    return {"capacitance": charge / vdd, "seconds": seconds}


# ----------------------------------------------------------- constraints ---

@dataclasses.dataclass(frozen=True)
class Check:
    kind: str                    # setup, hold or width
    edge: str                    # edge of D, or for width of Q
    data_slew: float             # s, 20 % to 80 %
    gate_slew: float


def ramp(slew):
    return benches.ramp_time(slew)


def edges(check, offset):
    """Times of the D edge and of each GATE edge, 50 % points, before shifting.

    setup: D moves offset before GATE falls. hold: D moves offset after GATE
    falls. width: GATE is high for offset between its 50 % points, and D
    sits at the new value throughout.
    """
    if check.kind == "setup":
        return {"data": -offset, "gate": [("fall", 0.0)]}
    if check.kind == "hold":
        return {"data": offset, "gate": [("fall", 0.0)]}
    if check.kind == "width":
        return {"data": None, "gate": [("rise", 0.0), ("fall", offset)]}
    raise SequentialError(f"unknown constraint {check.kind}")


def pwl(start, moves, vdd):
    """PWL text of a signal from its start value through (time, value, ramp) moves.

    Two moves whose ramps overlap meet where their lines cross, so a pulse
    narrower than its edges becomes a triangle that stops short of the rail.
    """
    points = [(0.0, start)]
    for time, value, length in moves:
        begin, end = time - length / 2, time + length / 2
        if abs(begin - points[-1][0]) < TIME_RESOLUTION:
            begin = points[-1][0]
        if begin < points[-1][0]:
            last_time, last_value = points.pop()
            before_time, before_value = points[-1]
            rate_old = (last_value - before_value) / (last_time - before_time)
            rate_new = (value - last_value) / length
            crossing = (last_value - rate_old * last_time - (last_value - rate_new * begin)) \
                / (rate_new - rate_old)
            points.append((crossing, last_value + rate_old * (crossing - last_time)))
        elif begin > points[-1][0]:
            points.append((begin, points[-1][1]))
        points.append((end, value))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise SequentialError(f"edges of a signal out of order: {points}")
    return "PWL(" + " ".join(f"{time:.6g} {value * vdd:g}" for time, value in points) + ")"


def capture_deck(cell, netlist, corner, check, offset):
    """Deck of one constraint run, and the time at which Q is judged."""
    vdd = corner.vdd
    times = edges(check, offset)
    data_ramp, gate_ramp = ramp(check.data_slew), ramp(check.gate_slew)
    moments = [time - gate_ramp / 2 for _, time in times["gate"]]
    if times["data"] is not None:
        moments.append(times["data"] - data_ramp / 2)
    shift = benches.EDGE_START - min(moments)

    old, new = levels(check.edge)
    gate_moves = [(time + shift, 1 if edge == "rise" else 0, gate_ramp)
                  for edge, time in times["gate"]]
    if check.kind == "width":
        gate_start, data_text, extra = 0, f"{new * vdd:g}", initial_lines(cell, old, vdd)
    else:
        gate_start, extra = 1, []
        data_text = pwl(old, [(times["data"] + shift, new, data_ramp)], vdd)
    ends = [time + length / 2 for time, _, length in gate_moves]
    if times["data"] is not None:
        ends.append(times["data"] + shift + data_ramp / 2)
    stop = max(ends) + OBSERVE

    lines = [benches.header(f"nelo {check.kind} {cell.name} D {check.edge}, offset "
                            f"{offset:.4g} s, D slew {check.data_slew:.4g} s, GATE slew "
                            f"{check.gate_slew:.4g} s, {corner.name}", netlist, corner),
             f"V{data(cell)} {data(cell)} 0 {data_text}",
             f"V{enable(cell)} {enable(cell)} 0 {pwl(gate_start, gate_moves, vdd)}",
             benches.instance(cell)]
    lines += extra
    lines.append(f"CLOAD {cell.latch_output} 0 {CONSTRAINT_LOAD:.6g}")
    step = min(data_ramp, gate_ramp) / benches.STEPS_PER_RAMP
    step = min(step, stop / benches.STEPS_PER_RUN)
    lines += benches.transient(step, stop, capture_columns(cell))
    return "\n".join(lines), stop


def capture_columns(cell):
    return [f"v({data(cell).lower()})", f"v({enable(cell).lower()})",
            f"v({cell.latch_output.lower()})"]


def expected(check):
    """Value that Q must hold at the end of a passing run, and at its start."""
    old, new = levels(check.edge)
    if check.kind == "hold":
        return old, old
    return new, old


def capture_margin(wave, cell, corner, check):
    """Share of the supply by which Q stays on the passing side of 50 %.

    Setup and pulse runs pass where Q ends at the new value. A hold run
    passes only where Q never crosses 50 %, because a pulse that recovers
    before the end is a failed hold too.
    """
    q = wave[f"v({cell.latch_output.lower()})"]
    final, start = expected(check)
    if abs(q[0] - start * corner.vdd) > benches.RAIL_SHARE * corner.vdd:
        raise SequentialError(f"{cell.name} {check}: Q starts at {q[0]:.4g} V, "
                              f"expected {start * corner.vdd:g} V")
    judged = q[-1]
    if check.kind == "hold":
        judged = min(q) if final else max(q)
    sign = 1 if final else -1
    return sign * (judged - 0.5 * corner.vdd) / corner.vdd


def run_capture(folder, cell, netlist, corner, check, offset):
    deck, _ = capture_deck(cell, netlist, corner, check, offset)
    wave_path = pathlib.Path(folder) / "wave.txt"
    wave_path.unlink(missing_ok=True)
    _, _, seconds = spice.run(folder, deck)
    wave = benches.read_wave(wave_path, capture_columns(cell))
    return capture_margin(wave, cell, corner, check), seconds


def bracket(check):
    """Failing and passing offsets that hold the boundary, s."""
    data_ramp, gate_ramp = ramp(check.data_slew), ramp(check.gate_slew)
    if check.kind == "setup":
        return -gate_ramp / 2 - 1e-9, data_ramp / 2 + gate_ramp + 2e-9
    if check.kind == "hold":
        return -data_ramp / 2 - gate_ramp - 2e-9, gate_ramp / 2 + 1e-9
    return gate_ramp, gate_ramp + 3e-9


def run_check(folder, cell, netlist, corner, check):
    """Least passing offset of one constraint, with its runs and CPU time."""
    seconds = [0.0]
    known = {}

    def margin(offset):
        if offset not in known:
            known[offset], used = run_capture(folder, cell, netlist, corner, check, offset)
            seconds[0] += used
        return known[offset]

    failing, passing = bracket(check)
    try:
        if check.kind == "width":
            # A GATE pulse must reach the rail, so no width is shorter than
            # one full ramp. A slow narrow triangle can still open the latch,
            # and its 50 % width would then come out negative.
            if margin(failing) > 0:
                return {"value": failing, "failing": None, "runs": 1,
                        "points": [(failing, known[failing])], "seconds": seconds[0],
                        "floor": True}
        found = search.boundary(margin, failing, passing, TOLERANCE, SEARCH_RUNS)
    except search.SearchError as error:
        raise SequentialError(f"{cell.name} {check} at {corner.name}: {error}") from None
    return {"value": found.value, "failing": found.failing, "runs": len(known),
            "points": found.points, "seconds": seconds[0], "floor": False}


# --------------------------------------------------------------- leakage ---

def internal_nets(netlist, cell):
    """Nets of the extracted subcircuit that are not its ports."""
    nets, inside, found = set(), False, False
    for line in pathlib.Path(netlist).read_text().splitlines():
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == cell.name:
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xmcr":
            count = 4 if head[0] in "xm" else 2
            nets.update(tokens[1:1 + count])
    inner = sorted(nets - set(cell.ports) - {"0"})
    if not found:
        raise SequentialError(f"{netlist} holds no subcircuit {cell.name}")
    missing = [net for net in cell.latch["nodes"] if net.lower() not in inner]
    if missing:
        raise SequentialError(f"{netlist}: {cell.name} has no storage net "
                              f"{', '.join(missing)}")
    return inner


def held_deck(cell, netlist, corner, state, nets):
    """Operating point with each storage net held at its state by a source."""
    vdd = corner.vdd
    lines = [benches.header(f"nelo state {cell.name} {corner.name} {library.when(state)}, "
                            "held", netlist, corner)]
    for pin in cell.inputs:
        lines.append(f"V{pin} {pin} 0 {state[pin] * vdd:g}")
    lines.append(benches.instance(cell))
    stored = storage(cell, state[cell.latch_output], vdd)
    lines += [f"VHOLD{index} x0.{net.lower()} 0 {value:g}"
              for index, (net, value) in enumerate(stored.items())]
    columns = [f"v(x0.{net})" for net in nets]
    lines += [".control", "op", f"echo {spice.BEGIN}"]
    lines += [f"let n_{index} = {column}" for index, column in enumerate(columns)]
    lines += [f"print n_{index}" for index in range(len(columns))]
    lines += [f"echo {spice.END}", ".endc", ".end", ""]
    names = [f"n_{index}" for index in range(len(columns))]
    return "\n".join(lines), names


def state_deck(cell, netlist, corner, state, nodesets):
    """Operating point of one stored state, every inner net set from the transient."""
    vdd = corner.vdd
    lines = [benches.header(f"nelo state {cell.name} {corner.name} {library.when(state)}",
                            netlist, corner)]
    for pin in cell.inputs:
        lines.append(f"V{pin} {pin} 0 {state[pin] * vdd:g}")
    lines.append(benches.instance(cell))
    if nodesets:
        lines.append(".nodeset " + " ".join(f"v(x0.{net})={value:.6g}"
                                            for net, value in nodesets.items()))
    names = state_names(cell)
    lines += [".control", "op", "let i_vdd = i(vdd)"]
    lines += [f"let i_{pin.lower()} = i(v{pin.lower()})" for pin in cell.inputs]
    lines += [f"let v_{output.lower()} = v({output})" for output in cell.outputs]
    lines += [f"let s_{net.lower()} = v(x0.{net.lower()})" for net in cell.latch["nodes"]]
    lines += [spice.print_block(names), ".endc", ".end", ""]
    return "\n".join(lines)


def state_names(cell):
    return (["i_vdd"] + [f"i_{pin.lower()}" for pin in cell.inputs]
            + [f"v_{output.lower()}" for output in cell.outputs]
            + [f"s_{net.lower()}" for net in cell.latch["nodes"]])


def check_state(cell, corner, state, values):
    """Refuse an operating point whose storage nets or output miss the state.

    gmin stepping can settle a held latch in the other state with exit
    status 0 and outputs on the rails, so the rail check of the output alone
    cannot see it.
    """
    vdd = corner.vdd
    stored = state[cell.latch_output]
    wanted = {f"s_{net.lower()}": value for net, value in storage(cell, stored, vdd).items()}
    wanted[f"v_{cell.latch_output.lower()}"] = stored * vdd
    for name, value in wanted.items():
        if name not in values:
            raise SequentialError(f"{cell.name} {library.when(state)}: {name} not printed")
        if abs(values[name] - value) > STATE_SHARE * vdd:
            raise SequentialError(f"{cell.name} {library.when(state)}: {name[2:]} at "
                                  f"{values[name]:.4g} V, expected {value:g} V")


def run_state(folder, cell, netlist, corner, state):
    """Leakage power of one input and stored state, W.

    The state is first solved with the storage nets held by sources, which
    leaves every other net at its own level, and then released, with every
    inner net set by .nodeset from the held solution. Nodesets taken from
    the end of a writing transient, clamped to the rails or not, sent
    nelo_dlhq_lc_1 into the other state at -40 C and at 85 C, with a clean
    log, so the storage nets are compared with the state afterwards all the
    same.
    """
    nets = internal_nets(netlist, cell)
    deck, names = held_deck(cell, netlist, corner, state, nets)
    values, _, first = spice.run(folder, deck, names)
    nodesets = {net: values[f"n_{index}"] for index, net in enumerate(nets)}
    values, _, second = spice.run(folder, state_deck(cell, netlist, corner, state, nodesets),
                                  state_names(cell))
    check_state(cell, corner, state, values)
    power = -values["i_vdd"] * corner.vdd
    for pin in cell.inputs:
        power -= values[f"i_{pin.lower()}"] * corner.vdd * state[pin]
    return power, first + second
