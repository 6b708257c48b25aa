# ----------------------------------------------------------------------------
# test_cdl.py    CDL reader on the cell netlists and faults
# ----------------------------------------------------------------------------

import pathlib

import pytest

from layout import cdl

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"

INVERTER = """\
.SUBCKT inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
.ENDS
"""


def shape(device):
    return (device.drain, device.gate, device.source, device.bulk, device.model,
            device.width, device.length)


# ---------------------------------------------------------- real cells ---

def test_inverter():
    circuit = cdl.read(CELLS / "nelo_inv_1.cdl")
    assert circuit.name == "nelo_inv_1"
    assert circuit.ports == ["Y", "A", "VDD", "VSS"]
    assert {name: shape(device) for name, device in circuit.devices.items()} == {
        "MP0": ("Y", "A", "VDD", "VDD", "sg13_hv_pmos", 1.80, 0.45),
        "MN0": ("Y", "A", "VSS", "VSS", "sg13_hv_nmos", 0.80, 0.45),
    }
    assert circuit.nets() == {"Y", "A", "VDD", "VSS"}


def test_lector_inverter():
    circuit = cdl.read(CELLS / "nelo_inv_lc_1.cdl")
    assert circuit.ports == ["Y", "A", "VDD", "VSS"]
    assert {name: shape(device) for name, device in circuit.devices.items()} == {
        "MP0": ("N1", "A", "VDD", "VDD", "sg13_hv_pmos", 1.80, 0.45),
        "MN0": ("N2", "A", "VSS", "VSS", "sg13_hv_nmos", 0.80, 0.45),
        "MPL": ("Y", "N2", "N1", "VDD", "sg13_hv_pmos", 3.60, 0.45),
        "MNL": ("Y", "N1", "N2", "VSS", "sg13_hv_nmos", 1.60, 0.45),
    }
    assert circuit.nets() == {"Y", "A", "VDD", "VSS", "N1", "N2"}
    assert sorted(circuit.terminals("N1")) == [("MNL", "gate"), ("MP0", "drain"),
                                               ("MPL", "source")]


def test_tap():
    circuit = cdl.read(CELLS / "nelo_tap.cdl")
    assert circuit.ports == ["VDD", "VSS"]
    assert circuit.devices == {}
    assert circuit.nets() == {"VDD", "VSS"}


def test_wrong_cell_name_fails(tmp_path):
    path = tmp_path / "other.cdl"
    path.write_text(INVERTER)
    with pytest.raises(cdl.CdlError, match="holds no subcircuit other"):
        cdl.read(path)


# -------------------------------------------------------- syntax and units ---

def test_continuation_and_units():
    text = INVERTER.replace("l=0.45u ng=1\nMN0", "\n+ l=450n ng=1\nMN0")
    device = cdl.parse(text)["inv"].devices["MP0"]
    assert (device.width, device.length) == (1.80, 0.45)


# ---------------------------------------------------------------- faults ---

@pytest.mark.parametrize("old, new, message", [
    ("MN0 Y A", "XN0 Y A", "cannot read the line"),
    ("MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1", "MN0 Y A VSS",
     "device line too short"),
    ("w=0.80u", "w=0.80q", "cannot read the value"),
    ("w=0.80u", "w 0.80u", "cannot read 'w'"),
    ("w=0.80u ", "", "MN0: no w"),
    ("l=0.45u ng=1\n.ENDS", "ng=1\n.ENDS", "MN0: no l"),
    ("m=1 w=0.80u", "m=2 w=0.80u", "MN0: m and ng other than 1"),
    ("l=0.45u ng=1\n.ENDS", "l=0.45u ng=2\n.ENDS", "MN0: m and ng other than 1"),
    (".ENDS\n", "", "inv has no .ENDS"),
    ("MN0 Y A", "MP0 Y A", "MP0 appears twice"),
    (".SUBCKT inv", ".ENDS\n.SUBCKT inv", ".ENDS without .SUBCKT"),
    ("MP0 Y A", ".SUBCKT buf Z B\nMP0 Y A", "buf starts inside inv"),
    (".SUBCKT inv", "+ x=1\n.SUBCKT inv", "continuation line with nothing before it"),
])
def test_fault_fails(old, new, message):
    text = INVERTER.replace(old, new, 1)
    assert text != INVERTER
    with pytest.raises(cdl.CdlError, match=message):
        cdl.parse(text)
