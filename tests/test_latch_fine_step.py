# ----------------------------------------------------------------------------
# test_latch_fine_step.py    latch Liberty against a 1 ps step
# ----------------------------------------------------------------------------

import pathlib

import pytest

from char import library, spice
from views import liberty_file

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = {"tt": "nelo_tt_3p30V_25C.lib", "ss": "nelo_ss_3p00V_125C.lib"}
COMMITTED = [ROOT / "lib", ROOT / "lib" / "central"]

SLEW = 3.0                       # ns, 20 % to 80 %
LOAD = 0.002                     # pF
RAMP = 5e-9                      # s, rail to rail
START = 1e-9
SHARE = 0.05                     # of the simulated figure
FLOOR = 2e-3                     # ns


def allowed(simulated):
    return max(SHARE * abs(simulated), FLOOR)


def within(entry, simulated):
    return abs(entry - simulated) <= allowed(simulated)


# ------------------------------------------------------------------ limit ---

@pytest.mark.parametrize("entry, simulated, inside", [
    (0.0419, 0.0400, True),      # 1.9 ps off, under the 2 ps floor
    (0.0421, 0.0400, False),
    (0.0381, 0.0400, True),
    (0.0379, 0.0400, False),
    (0.1049, 0.1000, True),      # 4.9 % off, over the floor
    (0.1051, 0.1000, False),
    (0.0951, 0.1000, True),
    (0.0949, 0.1000, False),
])
def test_limit_is_five_percent_or_two_ps(entry, simulated, inside):
    assert within(entry, simulated) is inside


# ------------------------------------------------------------------- arcs ---

def fine_deck(corner, pin, edge):
    """D to Q with GATE high, or GATE rising on a new D with the old value held."""
    vdd = corner.vdd
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    ramp = f"PWL(0 {{}} {START:g} {{}} {START + RAMP:g} {{}})"
    if pin == "D":
        data, gate, initial = ramp.format(old, old, new), f"{vdd:g}", ""
        input_edge = edge
    else:
        data, gate = f"{new:g}", ramp.format(0, 0, vdd)
        initial = f".ic v(x0.q_int)={old:g} v(x0.qn_int)={vdd - old:g}"
        input_edge = "rise"
    first, second = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    netlist = EXTRACTED / "nelo_dlhq_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make extract writes it")
    return (CASES / "latch_fine_step.sp").read_text().format(
        section=corner.section, netlist=netlist, temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
        data=data, gate=gate, initial=initial, pin=pin.lower(), half=f"{vdd / 2:g}",
        input_edge=input_edge.upper(), output_edge=edge.upper(),
        first=f"{first * vdd:g}", second=f"{second * vdd:g}")


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("pin", ["D", "GATE"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_arc_holds_at_a_fine_step(tmp_path, corner_name, pin, edge):
    """The greatest slew and least load of the latch grid, where Q is far faster than its input."""
    corner = library.read_corners()[corner_name]
    cell = library.read_cells()["nelo_dlhq_1"]
    found, _, _ = spice.run(tmp_path, fine_deck(corner, pin, edge), ["delay", "transition"])
    simulated = {"delay": found["delay"] * 1e9, "transition": found["transition"] * 1e9}

    misses = []
    for folder in COMMITTED:
        liberty = liberty_file.Library(folder / LIBERTY[corner_name])
        latch = liberty_file.read_latch(liberty, cell)
        tables = latch.data if pin == "D" else latch.enable
        for figure, kind in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            table = tables[kind]
            row = liberty_file.grid_point(table.slews, SLEW)
            column = liberty_file.grid_point(table.loads, LOAD)
            assert row is not None and column is not None
            entry = table.values[row][column]
            if not within(entry, simulated[figure]):
                misses.append(f"{liberty.name} in {folder.name}: {kind} {entry * 1e3:.2f} ps, "
                              f"ngspice {simulated[figure] * 1e3:.2f} ps")
    assert not misses, "; ".join(misses)
