#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# decompose.py    static supply current split by device and mechanism
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char import benches, library, spice  # noqa: E402

RUNS = ROOT / "build" / "sizing" / "decompose"

MODELS = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}     # PSP ctype of each kit device
TERMINALS = ("d", "g", "s", "b")
MECHANISMS = ("channel", "junction", "gidl", "gate", "gmin")
HEADINGS = {"channel": "Channel", "junction": "Junction", "gidl": "GIDL", "gate": "Gate",
            "gmin": "GMIN"}
OP_OUTPUTS = ("ctype", "sdint", "ids", "idedge", "ijd", "ijs", "igidl", "igisl", "iavl",
              "igs", "igd", "igb", "ide", "ige", "ise", "ibe",
              "ijdbot", "ijdsti", "ijdgat", "ijsbot", "ijssti", "ijsgat")
JUNCTIONS = ("bottom", "sti", "gate")           # PSP's junction components
JUNCTION_OUTPUTS = {"bottom": "bot", "sti": "sti", "gate": "gat"}
JUNCTION_HEADINGS = {"bottom": "Bottom", "sti": "STI edge", "gate": "Gate edge"}
RAILS = ("VDD", "VSS")

# PSP 103 adds a fixed 1e-15 S from drain to source (GMIN in
# PSP103_macrodefs.include) that none of its operating-point outputs hold, so
# it is rebuilt from the node voltages and shown as a part of its own.
PSP_GMIN = 1e-15

# At the default abstol the probes of the logic cells balance within 2e-17 A
# at both corners, so the checks allow 0.1 fA plus 1e-5 of the largest current.
RELATIVE = 1e-5
FLOOR = 1e-16


class DecomposeError(RuntimeError):
    pass


# ============================================================================
# Netlist
# ============================================================================

@dataclasses.dataclass
class Device:
    name: str
    model: str
    nodes: dict                  # terminal to node
    parameters: list


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    others: list                 # element lines kept as they are
    nodes: set


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DecomposeError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, name):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DecomposeError(f"{path}: {error}") from error

    body = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if body is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == name:
                ports = tokens[2:]
                body = []
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("."):
            raise DecomposeError(f"{path}: cannot split a cell holding {tokens[0]}")
        body.append(tokens)
    else:
        if body is None:
            raise DecomposeError(f"{path}: no subcircuit {name}")
        raise DecomposeError(f"{path}: subcircuit {name} has no .ends")

    for rail in RAILS:
        if rail.lower() not in (port.lower() for port in ports):
            raise DecomposeError(f"{path}: {name} has no port {rail}")

    devices, others, nodes = [], [], set(ports)
    for tokens in body:
        kind = tokens[0][0].lower()
        if kind == "m":
            raise DecomposeError(f"{path}: {tokens[0]} is a bare MOSFET, not a kit device")
        if kind != "x":
            others.append(" ".join(tokens))
            continue
        device = read_device(tokens, path)
        devices.append(device)
        nodes.update(device.nodes.values())
    if not devices:
        raise DecomposeError(f"{path}: {name} holds no sg13_hv_nmos or sg13_hv_pmos")
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise DecomposeError(f"{path}: {name} repeats a device name")
    return Subcircuit(name, ports, devices, others, nodes)


def read_device(tokens, path):
    first_parameter = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    model = tokens[first_parameter - 1]
    if model not in MODELS:
        raise DecomposeError(f"{path}: {tokens[0]} calls {model}, "
                             f"not {' or '.join(MODELS)}")
    nodes = tokens[1:first_parameter - 1]
    if len(nodes) != len(TERMINALS):
        raise DecomposeError(f"{path}: {tokens[0]} has {len(nodes)} terminals, "
                             f"expected {len(TERMINALS)}")
    parameters = tokens[first_parameter:]
    if any(token.startswith("=") or token.endswith("=") for token in parameters):
        raise DecomposeError(f"{path}: cannot read the parameters of {tokens[0]}")
    return Device(tokens[0], model, dict(zip(TERMINALS, nodes)), parameters)


# ---------------------------------------------------------- probed copy ---

def probe_node(index, terminal):
    return f"probe{index}{terminal}"


def probe_source(index, terminal):
    return f"Vprobe{index}{terminal}"


def probed_netlist(subcircuit):
    """The cell with each device terminal fed through its own 0 V source."""
    taken = {node.lower() for node in subcircuit.nodes}
    lines = [f"* {subcircuit.name} with a 0 V source on every device terminal",
             f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    for index, device in enumerate(subcircuit.devices):
        probes = [probe_node(index, terminal) for terminal in TERMINALS]
        clash = taken.intersection(probes)
        if clash:
            raise DecomposeError(f"{subcircuit.name}: node {clash.pop()} is taken")
        lines.append(" ".join([device.name, *probes, device.model, *device.parameters]))
        for terminal, probe in zip(TERMINALS, probes):
            lines.append(f"{probe_source(index, terminal)} {device.nodes[terminal]} {probe} 0")
    lines += subcircuit.others
    lines += [f".ends {subcircuit.name}", ""]
    return "\n".join(lines)


# ============================================================================
# Deck
# ============================================================================

def internal_nodes(subcircuit):
    return sorted(node for node in subcircuit.nodes if node not in subcircuit.ports
                  and node != "0")


def figure_names(subcircuit, state):
    names = [f"i_{rail.lower()}" for rail in RAILS]
    names += [f"i_in{index}" for index in range(len(state))]
    names += [f"v_port{index}" for index in range(len(subcircuit.ports))]
    names += [f"v_node{index}" for index in range(len(internal_nodes(subcircuit)))]
    for index in range(len(subcircuit.devices)):
        names += [f"i_{index}{terminal}" for terminal in TERMINALS]
        names += [f"op_{index}{output}" for output in OP_OUTPUTS]
    return names


def deck(subcircuit, copy, corner, state):
    title = (f"nelo decompose {subcircuit.name} {corner.name} "
             + " ".join(f"{pin}={value}" for pin, value in state.items()))
    lines = [benches.header(title, copy, corner)]
    for pin, value in state.items():
        lines.append(f"V{pin} {pin} 0 {corner.vdd * value:g}")
    lines.append(benches.instance(subcircuit))

    # Vectors in the flattened circuit carry the top instance X0.
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"let i_{rail.lower()} = i({rail.lower()})" for rail in RAILS]
    lines += [f"let i_in{index} = i(v{pin.lower()})" for index, pin in enumerate(state)]
    lines += [f"let v_port{index} = v({port.lower()})"
              for index, port in enumerate(subcircuit.ports)]
    lines += [f"let v_node{index} = v(x0.{node.lower()})"
              for index, node in enumerate(internal_nodes(subcircuit))]
    for index, device in enumerate(subcircuit.devices):
        for terminal in TERMINALS:
            lines.append(f"let i_{index}{terminal} = "
                         f"i(v.x0.{probe_source(index, terminal).lower()})")
        inner = f"n.x0.{device.name.lower()}.n{device.model}"
        for output in OP_OUTPUTS:
            lines.append(f"let op_{index}{output} = @{inner}[{output}]")
    lines += [spice.print_block(figure_names(subcircuit, state)), ".endc", ".end", ""]
    return "\n".join(lines)


# ============================================================================
# Split and balance
# ============================================================================

@dataclasses.dataclass
class DeviceCurrents:
    name: str
    model: str
    nodes: dict
    terminals: dict              # A into each terminal, measured
    split: dict                  # terminal to {mechanism: A into that terminal}
    parts: dict                  # mechanism to A
    junctions: dict              # terminal to {component: A into that terminal}
    junction_parts: dict         # component to A, positive for reverse leakage


@dataclasses.dataclass
class Result:
    cell: str
    corner: object
    state: dict
    devices: list
    supply: float                # A drawn from VDD
    sources: dict                # rail or input to the A its source delivers
    voltages: dict               # node to V
    rail_split: dict             # rail to {mechanism: A} entering from VDD, leaving to VSS
    rail_junctions: dict         # rail to {component: A} of the junction part


def tolerance(values):
    return RELATIVE * max(abs(value) for value in values) + FLOOR


def instance_frame(op):
    """PSP's outputs with drain and source as the netlist names them.

    In reverse mode (sdint -1) PSP labels its outputs by its own drain, which
    is the netlist's source, so every drain and source pair is swapped back.
    """
    frame = dict(op)
    if op["sdint"] < 0:
        for drain, source in (("ijd", "ijs"), ("igidl", "igisl"), ("igd", "igs"),
                              ("ide", "ise"), ("ijdbot", "ijsbot"), ("ijdsti", "ijssti"),
                              ("ijdgat", "ijsgat")):
            frame[drain], frame[source] = op[source], op[drain]
    forward = op["sdint"] > 0
    frame["gidl_d"] = frame["igidl"] + (op["iavl"] if forward else 0.0)
    frame["gidl_s"] = frame["igisl"] + (0.0 if forward else op["iavl"])
    return frame


def split_terminals(terminals, op, drain_source):
    """Each terminal current by mechanism, in A into the terminal.

    The channel part is what the drain and source probes carry beyond the
    other parts. PSP's ids is not used, because it comes from the Newton
    iterate before the last and in an on device misses the probes by pA.
    """
    frame = instance_frame(op)
    sign = op["ctype"]
    gmin = PSP_GMIN * drain_source
    split = {
        "d": {"junction": -sign * frame["ijd"], "gidl": sign * frame["gidl_d"],
              "gate": -sign * frame["igd"], "gmin": gmin},
        "g": {"junction": 0.0, "gidl": 0.0,
              "gate": sign * (frame["igs"] + frame["igd"] + frame["igb"]), "gmin": 0.0},
        "s": {"junction": -sign * frame["ijs"], "gidl": sign * frame["gidl_s"],
              "gate": -sign * frame["igs"], "gmin": -gmin},
        "b": {"junction": sign * (frame["ijd"] + frame["ijs"]),
              "gidl": -sign * (frame["gidl_d"] + frame["gidl_s"]),
              "gate": -sign * frame["igb"], "gmin": 0.0},
    }
    for terminal, parts in split.items():
        channel = terminals[terminal] - sum(parts.values()) if terminal in "ds" else 0.0
        split[terminal] = {"channel": channel, **parts}
    return split


def junction_terminals(op):
    """Junction current of each terminal split by component, in A into the terminal."""
    frame = instance_frame(op)
    sign = op["ctype"]
    split = {"g": {component: 0.0 for component in JUNCTIONS}}
    for terminal, prefix in (("d", "ijd"), ("s", "ijs")):
        split[terminal] = {component: -sign * frame[prefix + JUNCTION_OUTPUTS[component]]
                           for component in JUNCTIONS}
    split["b"] = {component: -(split["d"][component] + split["s"][component])
                  for component in JUNCTIONS}
    return split


def device_parts(split, op):
    # Channel and gmin are counted from the higher diffusion to the lower, and
    # junction is positive while both diodes leak in reverse, for either polarity.
    return {
        "channel": abs(split["d"]["channel"]),
        "junction": -(op["ijd"] + op["ijs"]),
        "gidl": op["igidl"] + op["igisl"] + op["iavl"],
        "gate": split["g"]["gate"],
        "gmin": abs(split["d"]["gmin"]),
    }


def check_device(name, model, terminals, op, drain_source, limit):
    def fail(text, value):
        raise DecomposeError(f"{name}: {text} {value:.6g} A, limit {limit:.3g} A")

    if op["ctype"] != MODELS[model]:
        raise DecomposeError(f"{name}: ctype {op['ctype']:g} does not fit {model}")

    total = sum(terminals.values())
    if abs(total) > limit:
        fail("terminal currents sum to", total)

    split = split_terminals(terminals, op, drain_source)
    channel = split["d"]["channel"] + split["s"]["channel"]
    if abs(channel) > limit:
        fail("channel parts of drain and source differ by", channel)

    frame = instance_frame(op)
    sign = op["ctype"]
    for terminal, output in (("g", "ige"), ("b", "ibe")):
        rebuilt = sum(split[terminal].values())
        for label, value in (("PSP", sign * frame[output]), ("probe", terminals[terminal])):
            if abs(rebuilt - value) > limit:
                fail(f"{terminal} parts miss the {label} current by", rebuilt - value)

    # components of each diode must add up to its total
    for prefix in ("ijd", "ijs"):
        parts = sum(op[prefix + JUNCTION_OUTPUTS[component]] for component in JUNCTIONS)
        if abs(parts - op[prefix]) > limit:
            fail(f"{prefix} components miss the total by", parts - op[prefix])

    # PSP's own drain and source totals, less the parts, must leave its own
    # channel current, which pins down the swap of reverse mode.
    for terminal, output in (("d", "ide"), ("s", "ise")):
        parts = sum(value for key, value in split[terminal].items()
                    if key not in ("channel", "gmin"))
        rest = sign * frame[output] - parts
        channel = sign * (op["ids"] + op["idedge"]) * op["sdint"]
        expected = channel if terminal == "d" else -channel
        if abs(rest - expected) > limit:
            fail(f"{terminal} parts miss the PSP current by", rest - expected)
    return split


def check_nodes(devices, sources, limit):
    """Every driven node's device currents against its own source."""
    for node, delivered in sources.items():
        drawn = sum(current for device in devices
                    for terminal, current in device.terminals.items()
                    if device.nodes[terminal].lower() == node.lower())
        if abs(drawn - delivered) > limit:
            raise DecomposeError(f"devices draw {drawn:.4g} A from {node}, "
                                 f"its source delivers {delivered:.4g} A, "
                                 f"limit {limit:.3g} A")


def check_outputs(cell, corner, state, voltages):
    for output, function in cell.functions.items():
        expected = function.evaluate(state) * corner.vdd
        found = voltages[output]
        if abs(found - expected) > benches.RAIL_SHARE * corner.vdd:
            raise DecomposeError(f"{cell.name} {state}: {output} at {found:.4g} V, "
                                 f"expected {expected:g} V")


def assemble(subcircuit, corner, state, values):
    sources = {rail: -values[f"i_{rail.lower()}"] for rail in RAILS}
    sources.update({pin: -values[f"i_in{index}"] for index, pin in enumerate(state)})
    voltages = {port: values[f"v_port{index}"] for index, port in enumerate(subcircuit.ports)}
    voltages.update({node: values[f"v_node{index}"]
                     for index, node in enumerate(internal_nodes(subcircuit))})

    by_node = {node.lower(): voltage for node, voltage in voltages.items()}
    by_node["0"] = 0.0

    measured = []
    for index, device in enumerate(subcircuit.devices):
        terminals = {terminal: values[f"i_{index}{terminal}"] for terminal in TERMINALS}
        op = {output: values[f"op_{index}{output}"] for output in OP_OUTPUTS}
        measured.append((device, terminals, op))
    limit = tolerance([current for _, terminals, _ in measured
                       for current in terminals.values()] + list(sources.values()))

    devices = []
    for device, terminals, op in measured:
        drain_source = by_node[device.nodes["d"].lower()] - by_node[device.nodes["s"].lower()]
        split = check_device(device.name, device.model, terminals, op, drain_source, limit)
        junctions = junction_terminals(op)
        junction_parts = {component: -(op["ijd" + JUNCTION_OUTPUTS[component]]
                                       + op["ijs" + JUNCTION_OUTPUTS[component]])
                          for component in JUNCTIONS}
        devices.append(DeviceCurrents(device.name, device.model, device.nodes, terminals,
                                      split, device_parts(split, op), junctions,
                                      junction_parts))
    check_nodes(devices, sources, limit)

    rail_split, rail_junctions = {}, {}
    for rail, direction in (("VDD", 1.0), ("VSS", -1.0)):
        rail_split[rail] = {mechanism: 0.0 for mechanism in MECHANISMS}
        rail_junctions[rail] = {component: 0.0 for component in JUNCTIONS}
        for device in devices:
            for terminal, node in device.nodes.items():
                if node.lower() == rail.lower():
                    for mechanism, current in device.split[terminal].items():
                        rail_split[rail][mechanism] += direction * current
                    for component, current in device.junctions[terminal].items():
                        rail_junctions[rail][component] += direction * current
    return Result(subcircuit.name, corner, dict(state), devices, sources["VDD"], sources,
                  voltages, rail_split, rail_junctions)


# ============================================================================
# Run
# ============================================================================

def read_state(subcircuit, state):
    inputs = {}
    for pin, value in state.items():
        if pin not in subcircuit.ports or pin in RAILS:
            raise DecomposeError(f"{subcircuit.name} has no input {pin}")
        if value not in (0, 1):
            raise DecomposeError(f"{pin}={value}: an input is 0 or 1")
        inputs[pin] = int(value)
    return inputs


def decompose(netlist, name, corner, state, folder, cell=None):
    """Supply current of one static state, split by device, terminal and mechanism.

    Ports that are neither rails nor in state are left open as outputs. With
    the library cell given, the state must cover exactly its inputs, and the
    outputs are checked against its function.
    """
    subcircuit = read_subcircuit(netlist, name)
    state = read_state(subcircuit, state)
    if cell is not None and set(state) != set(cell.inputs):
        raise DecomposeError(f"{name}: state {state} does not cover the inputs {cell.inputs}")

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{name}_probed.spice"
    copy.write_text(probed_netlist(subcircuit))
    try:
        values, _, _ = spice.run(folder, deck(subcircuit, copy, corner, state),
                                 figure_names(subcircuit, state))
    except spice.SpiceError as error:
        raise DecomposeError(str(error)) from None

    result = assemble(subcircuit, corner, state, values)
    if cell is not None:
        check_outputs(cell, corner, state, result.voltages)
    return result


# ============================================================================
# Report
# ============================================================================

def picoamps(value):
    if abs(value) < 1e-21:
        return "0"
    return f"{value * 1e12:.4g}"


def table(result):
    corner = result.corner
    state = " ".join(f"{pin}={value}" for pin, value in result.state.items())
    lines = [f"{result.cell} at {corner.name} ({corner.section}, {corner.vdd:g} V, "
             f"{corner.temp:g} C), {state}", ""]

    lines += ["Currents into each terminal and the parts of each device, in pA. "
              "Channel runs from the higher diffusion to the lower, and junction is "
              "positive for reverse leakage.", ""]
    headings = [HEADINGS[name] for name in MECHANISMS]
    lines.append("| " + " | ".join(["Device", "Model", "D", "G", "S", "B",
                                    "I(d)", "I(g)", "I(s)", "I(b)", *headings]) + " |")
    lines.append("|" + "---|" * (10 + len(headings)))
    for device in result.devices:
        nodes = [device.nodes[terminal] for terminal in TERMINALS]
        currents = [picoamps(device.terminals[terminal]) for terminal in TERMINALS]
        parts = [picoamps(device.parts[mechanism]) for mechanism in MECHANISMS]
        lines.append("| " + " | ".join([device.name, device.model, *nodes, *currents, *parts])
                     + " |")

    lines += ["", f"The supply current is {picoamps(result.supply)} pA. It enters from VDD "
              "and leaves to VSS by the mechanisms below, in pA.", ""]
    components = [f"Junction, {JUNCTION_HEADINGS[name].lower()}" for name in JUNCTIONS]
    lines.append("| " + " | ".join(["Rail", "Total", *headings, *components]) + " |")
    lines.append("|" + "---|" * (len(MECHANISMS) + len(JUNCTIONS) + 2))
    for rail, split in result.rail_split.items():
        lines.append("| " + " | ".join([rail, picoamps(sum(split.values())),
                                        *(picoamps(split[name]) for name in MECHANISMS),
                                        *(picoamps(result.rail_junctions[rail][name])
                                          for name in JUNCTIONS)])
                     + " |")

    lines += ["", "Node voltages, in V.", ""]
    lines += ["| Node | Voltage |", "|---|---|"]
    lines += [f"| {node} | {voltage:.4g} |" for node, voltage in result.voltages.items()]
    lines.append("")
    return "\n".join(lines)


def parse_state(items):
    state = {}
    for item in items:
        for pair in item.split(","):
            pin, _, value = pair.partition("=")
            if not pin or value not in ("0", "1"):
                raise DecomposeError(f"cannot read the state {pair!r}, expected PIN=0 or PIN=1")
            state[pin] = int(value)
    return state


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Split the static supply current of a cell by device and mechanism.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=pathlib.Path, required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--state", nargs="+", required=True, help="PIN=0 or PIN=1, one a pin")
    parser.add_argument("--folder", type=pathlib.Path,
                        help=f"run folder, {RUNS.relative_to(ROOT)}/CELL_CORNER_STATE by default")
    arguments = parser.parse_args(argv)

    try:
        corners = library.read_corners()
        if arguments.corner not in corners:
            raise DecomposeError(f"no corner {arguments.corner}, "
                                 f"only {', '.join(corners)}")
        corner = corners[arguments.corner]
        state = parse_state(arguments.state)
        cell = library.read_cells().get(arguments.cell)
        label = "_".join(f"{pin}{value}" for pin, value in state.items())
        folder = arguments.folder or RUNS / f"{arguments.cell}_{corner.name}_{label}"
        result = decompose(arguments.netlist, arguments.cell, corner, state, folder, cell)
    except (DecomposeError, library.LibraryError) as error:
        print(f"decompose: {error}", file=sys.stderr)
        return 1
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
