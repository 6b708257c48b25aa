# ----------------------------------------------------------------------------
# test_sizing_decompose.py    supply current split against second decks
# ----------------------------------------------------------------------------

import pathlib

import pytest

from char import benches, library, spice
from study.sizing import decompose

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make extract writes it")
    return path


def corner(name):
    return library.read_corners()[name]


def vdd_current(result):
    return sum(current for device in result.devices
               for terminal, current in device.terminals.items()
               if device.nodes[terminal] == "VDD")


# --------------------------------------------------------------- balance ---

def test_device_currents_sum_to_the_supply(tmp_path):
    cell = library.read_cells()["nelo_inv_lc_1"]
    result = decompose.decompose(netlist(cell.name), cell.name, corner("tt"), {"A": 1},
                                 tmp_path / "split", cell)
    limit = decompose.FLOOR + decompose.RELATIVE * result.supply
    assert len(result.devices) == 6           # each LCT in two fingers
    for device in result.devices:
        assert abs(sum(device.terminals.values())) < limit
    assert vdd_current(result) == pytest.approx(result.supply, abs=limit)
    for rail in ("VDD", "VSS"):
        assert sum(result.rail_split[rail].values()) == pytest.approx(result.supply,
                                                                      abs=4 * limit)

    # The probes must leave the operating point of the leakage bench alone.
    power, _ = benches.run_leakage(tmp_path / "leakage", cell, netlist(cell.name),
                                   corner("tt"), {"A": 1})
    assert result.supply == pytest.approx(power / corner("tt").vdd, rel=1e-4)


def test_supply_that_no_device_carries_fails(tmp_path):
    with pytest.raises(decompose.DecomposeError, match="draw .* from VDD"):
        decompose.decompose(CASES / "sizing_inv_shunt.sp", "sizing_inv_shunt", corner("tt"),
                            {"A": 1}, tmp_path)


def test_device_whose_terminals_do_not_balance_fails():
    op = dict.fromkeys(decompose.OP_OUTPUTS, 0.0)
    op.update(ctype=1.0, sdint=1.0, ids=1e-11, ide=1e-11, ise=-1e-11)
    terminals = {"d": 1e-11, "g": 0.0, "s": -0.9e-11, "b": 0.0}
    with pytest.raises(decompose.DecomposeError, match="sum to"):
        decompose.check_device("X0", "sg13_hv_nmos", terminals, op, 3.0, 1e-16)


# ---------------------------------------------------------- bad netlists ---

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(decompose.DecomposeError, match="No such file"):
        decompose.decompose(tmp_path / "nelo_inv_9.spice", "nelo_inv_9", corner("tt"),
                            {"A": 1}, tmp_path)


@pytest.mark.parametrize("name, message", [
    ("sizing_missing_terminal", "X0 has 3 terminals"),
    ("sizing_no_ends", "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, name, message):
    with pytest.raises(decompose.DecomposeError, match=message):
        decompose.decompose(CASES / f"{name}.sp", name, corner("tt"), {"A": 1}, tmp_path)
    assert not (tmp_path / "deck.sp").exists()


def test_state_outside_the_inputs_fails(tmp_path):
    cell = library.read_cells()["nelo_nand2_1"]
    with pytest.raises(decompose.DecomposeError, match="inputs"):
        decompose.decompose(netlist(cell.name), cell.name, corner("tt"), {"A": 1},
                            tmp_path, cell)


# ------------------------------------------------------------ hand decks ---

def test_inverter_against_a_hand_deck(tmp_path):
    """Source and n-well of the PMOS on their own supplies split channel from junction."""
    ss = corner("ss")
    text = (CASES / "sizing_inverter_hand.sp").read_text()
    deck = text.format(section=ss.section, temp=f"{ss.temp:g}", vdd=f"{ss.vdd:g}")
    hand, _, _ = spice.run(tmp_path / "hand", deck, ["source", "well"])

    cell = library.read_cells()["nelo_inv_1"]
    result = decompose.decompose(netlist(cell.name), cell.name, ss, {"A": 1},
                                 tmp_path / "split", cell)
    split = result.rail_split["VDD"]
    assert vdd_current(result) == pytest.approx(hand["source"] + hand["well"], rel=0.02)
    assert split["channel"] + split["gmin"] == pytest.approx(hand["source"], rel=0.02)
    assert split["junction"] + split["gidl"] + split["gate"] == pytest.approx(hand["well"],
                                                                              rel=0.02)

    # Junction leakage is a third of the supply here, so a lost part shows.
    assert split["junction"] > 0.2 * result.supply


def test_reversed_device_keeps_its_junctions_apart(tmp_path):
    """X1 of nelo_nand2_1 has its drain on VDD, so PSP runs it in reverse mode."""
    cell = library.read_cells()["nelo_nand2_1"]
    result = decompose.decompose(netlist(cell.name), cell.name, corner("ss"),
                                 {"A": 1, "B": 1}, tmp_path, cell)
    devices = {device.name: device for device in result.devices}
    reversed_device, forward_device = devices["X1"], devices["X3"]
    assert reversed_device.nodes["d"] == "VDD" and forward_device.nodes["s"] == "VDD"
    assert abs(reversed_device.split["d"]["junction"]) < 1e-3 * result.supply
    assert reversed_device.split["s"]["junction"] == pytest.approx(
        forward_device.split["d"]["junction"], rel=1e-3)


def lone_device_deck(device, voltages, corner, parameters):
    """One kit device with each terminal held at its operating-point voltage."""
    lines = ["* nelo lone device", f".lib {corner.models} {corner.section}",
             f".temp {corner.temp:g}"]
    for terminal in decompose.TERMINALS:
        node = device.nodes[terminal]
        voltage = corner.vdd if node == "VDD" else 0.0 if node == "VSS" else voltages[node]
        lines.append(f"V{terminal} n{terminal} 0 {voltage:.12g}")
    lines.append(f"XM nd ng ns nb {device.model} {' '.join(parameters)}")
    lines += [".control", "op", "let bulk = -i(vb)", spice.print_block(["bulk"]), ".endc",
              ".end", ""]
    return "\n".join(lines)


def test_junction_split_against_a_lone_device(tmp_path):
    """A PMOS LCT finger of the LECTOR inverter with A high at ss, alone.

    Its bulk current is its junction current, because GIDL and gate current
    are a millionth of it. With the diffusion areas and perimeters cut to
    almost nothing, only the gate-edge component is left.
    """
    ss = corner("ss")
    cell = library.read_cells()["nelo_inv_lc_1"]
    path = netlist(cell.name)
    result = decompose.decompose(path, cell.name, ss, {"A": 1}, tmp_path / "split", cell)
    device = [device for device in decompose.read_subcircuit(path, cell.name).devices
              if device.model == "sg13_hv_pmos" and device.nodes["g"] == "n2"][0]
    assert "n1" in (device.nodes["d"], device.nodes["s"])
    found = {item.name: item for item in result.devices}[device.name]

    whole, _, _ = spice.run(tmp_path / "whole", lone_device_deck(
        device, result.voltages, ss, device.parameters), ["bulk"])
    assert found.parts["junction"] == pytest.approx(whole["bulk"], rel=0.01)

    tiny = {"as": "1e-9p", "ad": "1e-9p", "ps": "1e-9u", "pd": "1e-9u"}
    edge_only = [f"{parameter[:2]}={tiny[parameter[:2]]}" if parameter[:3] in
                 ("as=", "ad=", "ps=", "pd=") else parameter for parameter in device.parameters]
    edge, _, _ = spice.run(tmp_path / "edge", lone_device_deck(
        device, result.voltages, ss, edge_only), ["bulk"])
    assert found.junction_parts["gate"] == pytest.approx(edge["bulk"], rel=0.01)
    assert sum(found.junction_parts.values()) == pytest.approx(found.parts["junction"],
                                                               rel=1e-6)
    assert found.junction_parts["gate"] > 0.5 * found.parts["junction"]


# ---------------------------------------------------------- command line ---

def test_command_line_prints_the_tables(tmp_path, capsys):
    status = decompose.main(["nelo_inv_lc_1", "--netlist", str(netlist("nelo_inv_lc_1")),
                             "--corner", "tt", "--state", "A=1", "--folder", str(tmp_path)])
    assert status == 0
    text = capsys.readouterr().out
    assert "| sg13_hv_pmos | n1 | A | VDD | VDD |" in text
    assert "| VDD |" in text and "| VSS |" in text


def test_command_line_reports_an_unknown_corner(tmp_path, capsys):
    status = decompose.main(["nelo_inv_1", "--netlist", str(netlist("nelo_inv_1")),
                             "--corner", "ff", "--state", "A=1", "--folder", str(tmp_path)])
    assert status == 1
    assert "no corner ff" in capsys.readouterr().err
