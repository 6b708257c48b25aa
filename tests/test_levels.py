# ----------------------------------------------------------------------------
# test_levels.py    static level bench and its post script
# ----------------------------------------------------------------------------

import dataclasses
import pathlib
import re
import shutil
import tomllib

import pytest

from char import library, levels, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
BENCHES = ROOT / "signoff" / "benches"
VDD = 3.0


def output(cell="nelo_inv_lc_1", state="a0", rail="high", level=0.001, prior=None, pin="y"):
    return levels.Output(cell, state, pin, rail, level, level if prior is None else prior)


def pair(plain_high=0.0001, plain_low=0.0002):
    return [output("nelo_inv_lc_1", "a0", "high", 0.001),
            output("nelo_inv_lc_1", "a1", "low", 0.002),
            output("nelo_inv_1", "a0", "high", plain_high),
            output("nelo_inv_1", "a1", "low", plain_low)]


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make extract writes it")
    return path


def slow_corner(temperature):
    return dataclasses.replace(library.read_corners()["ss"], temp=float(temperature))


READS = """
.meas tran window_us param='1e6*tdrift'
.meas tran hi__nelo_inv_lc_1__a0__y        FIND par('1000*(vdd-v(a))') AT={tread}
.meas tran hi_prior__nelo_inv_lc_1__a0__y  FIND par('1000*(vdd-v(a))') AT={tread-tdrift}
.meas tran lo__nelo_tielo__tie__l_lo       FIND par('1000*v(b)') AT={tread}
.meas tran lo_prior__nelo_tielo__tie__l_lo FIND par('1000*v(b)') AT={tread-tdrift}
"""

LOG = """
window_us           =  1.000000e+00
hi__nelo_inv_lc_1__a0__y=  5.242984e-04
hi_prior__nelo_inv_lc_1__a0__y=  5.242985e-04
lo__nelo_tielo__tie__l_lo=  0.000000e+00
lo_prior__nelo_tielo__tie__l_lo=  0.000000e+00
"""


# ----------------------------------------------------------------- names ---

def test_read_name_splits_with_a_pin_of_two_words():
    assert levels.split("lo_prior__nelo_tielo__tie__l_lo") == (
        "lo", True, "nelo_tielo", "tie", "l_lo")
    assert levels.split("hi__nelo_inv_1__a0__y") == ("hi", False, "nelo_inv_1", "a0", "y")
    assert levels.split("window_us") is None


def test_deck_reads_are_declared_in_pairs():
    assert levels.declared(READS) == ["hi__nelo_inv_lc_1__a0__y", "lo__nelo_tielo__tie__l_lo"]


def test_read_without_its_prior_fails():
    text = "\n".join(line for line in READS.splitlines() if "lo_prior" not in line)
    with pytest.raises(levels.LevelsError, match="lo__nelo_tielo__tie__l_lo"):
        levels.declared(text)


def test_garbled_read_name_fails():
    with pytest.raises(levels.LevelsError, match="cannot read the measure name"):
        levels.declared(READS + ".meas tran hi__nelo_inv_1__a0 FIND v(a) AT=1u\n")


def test_deck_without_a_read_fails():
    with pytest.raises(levels.LevelsError, match="no level"):
        levels.declared(".meas tran window_us param='1'\n")


# ------------------------------------------------------------------- log ---

def test_log_reads_every_output():
    outputs, window = levels.read(READS, LOG)
    assert window == 1.0
    assert outputs == [output("nelo_inv_lc_1", "a0", "high", 5.242984e-04, 5.242985e-04),
                       output("nelo_tielo", "tie", "low", 0.0, 0.0, pin="l_lo")]


def test_missing_log_line_fails():
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith("lo_prior"))
    with pytest.raises(levels.LevelsError, match="not printed: lo_prior__nelo_tielo"):
        levels.read(READS, log)


@pytest.mark.parametrize("value", ["failed", "5.2e-0x", "nan"])
def test_garbled_log_line_fails(value):
    log = LOG.replace("5.242984e-04", value)
    with pytest.raises(levels.LevelsError, match="hi__nelo_inv_lc_1__a0__y"):
        levels.read(READS, log)


def test_log_line_printed_twice_fails():
    with pytest.raises(levels.LevelsError, match="twice"):
        levels.read(READS, LOG + "window_us = 1.0\n")


def test_window_that_is_no_time_fails():
    with pytest.raises(levels.LevelsError, match="window_us is 0"):
        levels.read(READS, LOG.replace("1.000000e+00", "0.000000e+00"))


# ----------------------------------------------------------------- judge ---

def test_output_moving_just_under_the_limit_passes():
    outputs = pair() + [output("nelo_nand2_lc_1", "a0b0", "high", 0.5, 0.5 + 0.999)]
    figures = levels.judge(outputs, 1.0, VDD)
    assert figures["drift_mv_per_us"][0] == pytest.approx(0.999)


def test_output_moving_just_past_the_limit_fails():
    outputs = pair() + [output("nelo_nand2_lc_1", "a0b0", "high", 0.5, 0.5 + 1.001)]
    with pytest.raises(levels.LevelsError, match="nelo_nand2_lc_1 state a0b0 pin y moves 1.001"):
        levels.judge(outputs, 1.0, VDD)


def test_drift_is_taken_over_the_window():
    outputs = pair() + [output("nelo_nand2_lc_1", "a0b0", "high", 0.5, 0.5 + 1.9)]
    assert levels.judge(outputs, 2.0, VDD)["drift_mv_per_us"][0] == pytest.approx(0.95)


def test_output_off_its_state_fails():
    limit = levels.STATE_SHARE * VDD * 1000
    outputs = pair() + [output("nelo_dlhq_lc_1", "d0g0q1", "high", limit + 0.01)]
    with pytest.raises(levels.LevelsError, match="nelo_dlhq_lc_1 state d0g0q1 pin y"):
        levels.judge(outputs, 1.0, VDD)
    outputs[-1] = output("nelo_dlhq_lc_1", "d0g0q1", "high", limit - 0.01)
    assert levels.judge(outputs, 1.0, VDD)["voh_drop_mv"][0] == pytest.approx(limit - 0.01)


@pytest.mark.parametrize("first, second", [(0.003, 0.001), (0.001, 0.003)])
def test_worst_high_level_in_both_orders(first, second):
    outputs = pair() + [output("nelo_nand2_lc_1", "a0b1", "high", first),
                        output("nelo_nand2_lci_1", "a1b0", "high", second)]
    value, chosen = levels.judge(outputs, 1.0, VDD)["voh_drop_mv"]
    assert value == 0.003
    assert chosen.cell == ("nelo_nand2_lc_1" if first > second else "nelo_nand2_lci_1")


@pytest.mark.parametrize("first, second", [(0.004, 0.002), (0.002, 0.004)])
def test_worst_low_level_in_both_orders(first, second):
    outputs = pair() + [output("nelo_dlhq_lc_1", "d0g0q0", "low", first, pin="q"),
                        output("nelo_dlhq_lc_1", "d1g0q0", "low", second, pin="q")]
    value, chosen = levels.judge(outputs, 1.0, VDD)["vol_mv"]
    assert value == 0.004
    assert chosen.state == ("d0g0q0" if first > second else "d1g0q0")


def test_plain_outputs_stay_out_of_the_rows():
    figures = levels.judge(pair(plain_high=0.04, plain_low=0.05), 1.0, VDD)
    assert figures["voh_drop_mv"][0] == 0.001 and figures["vol_mv"][0] == 0.002
    assert figures["voh_drop_plain_mv"][0] == 0.04 and figures["vol_plain_mv"][0] == 0.05


@pytest.mark.parametrize("first, second", [(0.5, 0.2), (0.2, 0.5)])
def test_fastest_output_in_both_orders(first, second):
    outputs = pair() + [output("nelo_nand2_lc_1", "a0b0", "high", 0.1, 0.1 + first),
                        output("nelo_nand2_lci_1", "a0b0", "high", 0.1, 0.1 + second)]
    value, chosen = levels.judge(outputs, 1.0, VDD)["drift_mv_per_us"]
    assert value == pytest.approx(0.5)
    assert chosen.cell == ("nelo_nand2_lc_1" if first > second else "nelo_nand2_lci_1")


def test_rail_without_a_lector_output_fails():
    outputs = [entry for entry in pair() if not (entry.lector and entry.rail == "low")]
    with pytest.raises(levels.LevelsError, match="no LECTOR output is read at the low rail"):
        levels.judge(outputs, 1.0, VDD)


def test_equal_levels_go_to_the_first_name():
    outputs = [output("nelo_nand2_lc_1", "a0b0", "high", 0.002),
               output("nelo_inv_lc_1", "a0", "high", 0.002)]
    assert levels.worst(outputs).cell == "nelo_inv_lc_1"


# ------------------------------------------------------------------ post ---

def test_post_prints_the_rows_and_their_outputs(tmp_path):
    (tmp_path / "run.sp").write_text(READS.replace("tielo", "tielo_lc_1"))
    (tmp_path / "run.log").write_text(LOG.replace("tielo", "tielo_lc_1"))
    lines = levels.post(tmp_path, VDD)
    assert "voh_drop_mv = 5.242984e-04" in lines
    assert "vol_mv = 0.000000e+00" in lines
    assert "levels: voh_drop_mv from nelo_inv_lc_1 state a0 pin y" in lines


def test_post_without_its_run_fails(tmp_path):
    with pytest.raises(levels.LevelsError, match="cannot read the run"):
        levels.post(tmp_path, VDD)


def test_post_command_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert levels.main(["post"]) == 1
    assert "no signoff run" in capsys.readouterr().err


# ---------------------------------------------------------- limits, decks ---

def test_rows_give_the_slow_corner_cold_and_hot():
    assert levels.row_points() == ("ss", (-40.0, 125.0), 50.0)


def test_limits_without_a_level_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "vol"\nfigure = "levels.vol_mv"\nmax = 50\n'
                    'corners = ["ss"]\nat = {temp = [-40, 125]}\n')
    with pytest.raises(levels.LevelsError, match="levels.voh_drop_mv"):
        levels.row_points(path)


def test_level_rows_that_disagree_fail(tmp_path):
    row = ('[[spec]]\nname = "{name}"\nfigure = "levels.{name}_mv"\nmax = 50\n'
           'corners = ["ss"]\nat = {{temp = [{temps}]}}\n')
    path = tmp_path / "limits.toml"
    path.write_text(row.format(name="voh_drop", temps="-40, 125")
                    + row.format(name="vol", temps="-40, 85"))
    with pytest.raises(levels.LevelsError, match="differ"):
        levels.row_points(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname =")
    with pytest.raises(levels.LevelsError):
        levels.row_points(path)


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include levels/nelo_none.inc\n")
    with pytest.raises(spice.SpiceError, match="nelo_none.inc"):
        spice.inline(deck)


def logic_cells(config):
    """Row cells with logic in a signoff configuration."""
    cells = library.read_cells()
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    return sorted(name for name in data["library"]["cells"] if not cells[name].physical)


@pytest.mark.parametrize("config, deck", [("central", "levels_central.sp"),
                                          ("nelo", "levels_nelo.sp")])
def test_stage_deck_holds_exactly_its_logic_cells(config, deck):
    assert levels.cells_of(BENCHES / deck) == logic_cells(config)


def test_every_state_of_every_cell_is_read():
    text = "\n".join(spice.inline(BENCHES / "levels_nelo.sp"))
    cells = library.read_cells()
    for name in levels.cells_of(BENCHES / "levels_nelo.sp"):
        reads = [levels.split(read) for read in levels.declared(text)
                 if levels.split(read)[2] == name]
        assert len(reads) == len(list(cells[name].states())) * len(cells[name].outputs), name


# ------------------------------------------------------------ simulation ---

def run_deck(tmp_path, includes, temperature, folder="run"):
    """The central deck cut down to the given include files, run at ss."""
    text = (BENCHES / "levels_central.sp").read_text()
    kept = [line for line in text.splitlines()
            if not line.startswith(".include") or any(name in line for name in includes)]
    path = tmp_path / "levels.sp"
    path.write_text("\n".join(kept) + "\n")
    shutil.copytree(BENCHES / "levels", tmp_path / "levels", dirs_exist_ok=True)
    cells = [name.removesuffix(".inc") for name in includes]
    return levels.run(tmp_path / folder, [netlist(cell) for cell in cells],
                      slow_corner(temperature), path)


def test_plain_inverter_high_level_against_a_hand_estimate(tmp_path):
    """VDD less VOH is the NMOS off current through the PMOS on-resistance.

    Both come from operating points of nelo_inv_1 with A low and Y clamped:
    at VDD the clamp takes the off current, and 1 mV lower the extra current
    gives the on-resistance. The estimate must agree within 10 %, which a
    factor of 2 or a swapped rail would break.
    """
    corner = slow_corner(125)
    step = 1e-3
    deck = (CASES / "levels_inverter_hand.sp").read_text()
    deck = (deck.replace("{section}", corner.section)
                .replace("{netlist}", str(netlist("nelo_inv_1")))
                .replace("{temp}", f"{corner.temp:g}")
                .replace("{vdd}", f"{corner.vdd:g}")
                .replace("{step}", f"{corner.vdd - step:g}"))
    found, _, _ = spice.run(tmp_path / "hand", deck, ["i_clamped", "i_step"])
    resistance = step / (found["i_step"] + found["i_clamped"])
    estimate_mv = 1000 * found["i_clamped"] * resistance
    assert found["i_clamped"] > 0 and 1e3 < resistance < 1e5

    outputs, _, _ = run_deck(tmp_path, ["nelo_inv_1.inc", "nelo_inv_lc_1.inc"], 125)
    high = {(entry.cell, entry.state): entry.level for entry in outputs
            if entry.rail == "high"}
    assert high["nelo_inv_1", "a0"] == pytest.approx(estimate_mv, rel=0.1)


@pytest.mark.parametrize("rate, passes", [(990.0, True), (1010.0, False)])
def test_deck_drift_on_either_side_of_the_limit(tmp_path, rate, passes):
    """A node falling at 0.99 or 1.01 mV per us, read as a LECTOR output."""
    text = (CASES / "levels_drift.sp").read_text().replace(".param rate = 0",
                                                           f".param rate = {rate:g}")
    _, log, _ = spice.run(tmp_path, text)
    outputs, window = levels.read(text, log)
    if passes:
        figures = levels.judge(outputs, window, VDD)
        assert figures["drift_mv_per_us"][0] == pytest.approx(0.99, rel=1e-3)
    else:
        with pytest.raises(levels.LevelsError, match="moves 1.01"):
            levels.judge(outputs, window, VDD)


def test_write_cut_short_fails_the_run(tmp_path):
    """GATE of one held state closes before its 1 is written, so Q keeps 0."""
    include = BENCHES / "levels" / "nelo_dlhq_lc_1.inc"
    text = include.read_text()
    cut = re.sub(r"(Xlv_dlhq_lc_1_d0g0q1\s+\S+\s+\S+\s+)lv_dlhq_lc_1_closed", r"\1cut_gate",
                 text)
    assert cut != text
    cut += "Vcut_gate  cut_gate  0  PWL(0 {vdd} {tflip+2n} {vdd} {tflip+2n+tedge} 0)\n"
    (tmp_path / "levels").mkdir()
    shutil.copytree(BENCHES / "levels", tmp_path / "levels", dirs_exist_ok=True)
    (tmp_path / "levels" / "nelo_dlhq_lc_1.inc").write_text(cut)
    kept = [line for line in (BENCHES / "levels_central.sp").read_text().splitlines()
            if not line.startswith(".include") or "nelo_dlhq_lc_1.inc" in line]
    (tmp_path / "levels.sp").write_text("\n".join(kept) + "\n")
    with pytest.raises(levels.LevelsError, match="off its state.*nelo_dlhq_lc_1 state d0g0q1"):
        levels.run(tmp_path / "run", [netlist("nelo_dlhq_lc_1")], slow_corner(125),
                   tmp_path / "levels.sp")
