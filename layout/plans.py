# ----------------------------------------------------------------------------
# plans.py    device placement and wiring of the drawn cells
# ----------------------------------------------------------------------------
#
# A plan places the devices of a cell's CDL in gate columns, top band for
# PMOS and bottom band for NMOS, and names the gate contacts, the Metal1
# wires that the diffusion straps do not make, and the pins. Wire and pin
# coordinates are in um; pins sit on vertical Metal2 tracks.

import dataclasses


@dataclasses.dataclass
class GateContact:
    column: int
    row: str                  # "upper" or "lower"
    dx: float = 0.0           # offset from the gate centre


@dataclasses.dataclass
class Wire:
    net: str
    points: list
    width: float = 0.16


@dataclasses.dataclass
class Pin:
    net: str
    x: float                  # Metal2 track
    tracks: tuple             # lowest and highest Metal1 track covered


@dataclasses.dataclass
class Plan:
    sites: int
    top: list = dataclasses.field(default_factory=list)
    bottom: list = dataclasses.field(default_factory=list)
    gate_contacts: list = dataclasses.field(default_factory=list)
    wires: list = dataclasses.field(default_factory=list)
    pins: list = dataclasses.field(default_factory=list)
    tie_column: int = None    # tap cells only


# ------------------------------------------------------------------ cells ---

PLANS = {
    "nelo_inv_1": Plan(
        sites=3,
        top=["MP0"],
        bottom=["MN0"],
        gate_contacts=[GateContact(0, "upper")],
        pins=[Pin("A", 0.72, (4, 6)), Pin("Y", 1.20, (2, 10))],
    ),

    # The LCT gates cross over: N1 leaves the PMOS band for the lower
    # contact and N2 leaves the NMOS band for the upper one, which is moved
    # left onto its own poly tab so that both wires stay on Metal1.
    "nelo_inv_lc_1": Plan(
        sites=5,
        top=["MP0", "MPL"],
        bottom=["MN0", "MNL"],
        gate_contacts=[GateContact(0, "upper"),
                       GateContact(1, "lower"),
                       GateContact(1, "upper", dx=-0.40)],
        wires=[Wire("N1", [(1.20, 2.80), (1.20, 2.49), (1.68, 2.49), (1.68, 1.49)]),
               Wire("N2", [(1.24, 1.00), (1.24, 2.23)], width=0.24)],
        pins=[Pin("A", 0.72, (4, 6)), Pin("Y", 2.16, (2, 10))],
    ),

    # The NMOS output contact sits at the left end, below the PMOS supply
    # contact, so a track 2 wire takes it to the output pin.
    "nelo_nand2_1": Plan(
        sites=5,
        top=["MPA", "MPB"],
        bottom=["MNA", "MNB"],
        gate_contacts=[GateContact(0, "upper"), GateContact(1, "upper")],
        wires=[Wire("Y", [(0.28, 0.84), (1.20, 0.84)])],
        pins=[Pin("A", 0.72, (4, 6)), Pin("B", 1.68, (4, 6)), Pin("Y", 1.20, (2, 10))],
    ),

    # The LCT column is that of nelo_inv_lc_1 moved right by one gate pitch.
    # The PMOS chain ends in N1 at both sides of the VDD contact, and the left
    # N1 passes under that contact at y = 2.35, then steps up at x = 1.80 to
    # stay clear of the N2 wire.
    "nelo_nand2_lc_1": Plan(
        sites=7,
        top=["MPB", "MPA", "MPL"],
        bottom=["MNB", "MNA", "MNL"],
        gate_contacts=[GateContact(0, "lower"),
                       GateContact(1, "lower"),
                       GateContact(2, "lower"),
                       GateContact(2, "upper", dx=-0.40)],
        wires=[Wire("N1", [(2.16, 2.80), (2.16, 2.49), (2.64, 2.49), (2.64, 1.49)]),
               Wire("N1", [(0.28, 2.80), (0.28, 2.35), (1.80, 2.35), (1.80, 2.65),
                           (2.16, 2.65)]),
               Wire("N2", [(2.20, 1.00), (2.20, 2.23)], width=0.24)],
        pins=[Pin("A", 1.68, (2, 4)), Pin("B", 0.72, (2, 4)), Pin("Y", 3.12, (2, 10))],
    ),

    "nelo_tap": Plan(sites=3, tie_column=0),
}
