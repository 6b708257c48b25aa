# ----------------------------------------------------------------------------
# test_char_spice.py    ngspice log checks and printed figures
# ----------------------------------------------------------------------------

import pytest

from char import spice

CLEAN = """\
Circuit: * nelo leakage nelo_inv_1 tt A=0
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
nelo_figures_begin
i_vdd = -9.555226e-14
v_y = 3.300000e+00
nelo_figures_end
Note: Simulation executed from .control section
"""

# ------------------------------------------------------------ log checks ---


def test_clean_log_passes():
    spice.check_log(CLEAN)
    assert spice.figures(CLEAN, ["i_vdd", "v_y"]) == {"i_vdd": -9.555226e-14, "v_y": 3.3}


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "doAnalyses: iteration limit reached",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
    "Warning: singular matrix:  check node y",
    "Error: RHS \"i(vvdd)\" invalid",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error: measure  tout  when(WHEN) : out of interval",
])
def test_failed_run_fails(line):
    text = CLEAN.replace("No. of Data Rows : 1", line + "\nNo. of Data Rows : 1")
    with pytest.raises(spice.SpiceError):
        spice.check_log(text)


# --------------------------------------------------------------- figures ---

def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="not printed"):
        spice.figures(CLEAN, ["i_vdd", "v_y", "i_a"])


def test_garbled_figure_line_fails():
    text = CLEAN.replace("v_y = 3.300000e+00", "v_y = 3.3.0e+00")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.figures(text, ["i_vdd", "v_y"])


def test_figure_printed_twice_fails():
    text = CLEAN.replace("v_y = 3.300000e+00", "v_y = 3.300000e+00\nv_y = 0")
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.figures(text, ["i_vdd", "v_y"])


def test_log_cut_before_the_figures_fails():
    text = CLEAN.split("nelo_figures_end")[0]
    with pytest.raises(spice.SpiceError):
        spice.figures(text, ["i_vdd", "v_y"])


# ------------------------------------------------------------------- run ---

def test_missing_simulator_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.run(tmp_path, "* empty\n.end\n", program="ngspice-nokit")


def test_garbled_deck_fails(tmp_path):
    deck = "* garbled\nVDD VDD 0\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, deck, ["i_vdd"])


# ------------------------------------------------------------------ pool ---

def double(job):
    return job, 2 * job, ("job 3 failed" if job == 3 else None)


def start_nothing():
    pass


@pytest.mark.parametrize("workers", [1, 2])
def test_pool_returns_each_result(workers):
    results = spice.run_pool(double, [1, 2, 4], workers, start_nothing, (), RuntimeError)
    assert results == {1: 2, 2: 4, 4: 8}


@pytest.mark.parametrize("workers", [1, 2])
def test_pool_raises_the_first_failure(workers):
    with pytest.raises(ValueError, match="job 3 failed"):
        spice.run_pool(double, [1, 3, 4], workers, start_nothing, (), ValueError)


def test_worker_folder_outside_a_pool(tmp_path):
    assert spice.worker_folder(tmp_path) == tmp_path / "worker0"
