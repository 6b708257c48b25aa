# ----------------------------------------------------------------------------
# test_pack.py    grouping of the row packer, in tclsh
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SITE = 480


def grouped(widths):
    """Site widths in the order group_residues gives, for cells of the given widths."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    cells = " ".join(f"{{0 {index} {width * SITE} cell{index}}}"
                     for index, width in enumerate(widths))
    script = (f"source {ROOT / 'flow' / 'pack.tcl'}\n"
              f"foreach cell [group_residues [list {cells}] {SITE} 3] "
              "{ puts [expr {[lindex $cell 2] / " + str(SITE) + "}] }\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True,
                            check=True)
    return [int(line) for line in result.stdout.split()]


def test_whole_tap_cells_keep_their_order():
    assert grouped([3, 9, 21, 3]) == [3, 9, 21, 3]


@pytest.mark.parametrize("widths, expected", [
    ([5, 3, 9, 23, 3, 11, 9], [3, 9, 3, 5, 23, 11, 9]),
    ([11, 9, 3, 23, 3, 5, 9], [9, 3, 3, 11, 23, 5, 9]),
])
def test_three_cells_two_sites_past_a_tap_close_a_group(widths, expected):
    assert grouped(widths) == expected


def test_two_cells_one_and_two_sites_past_close_a_group():
    assert grouped([7, 3, 5]) == [3, 7, 5]


def test_an_open_group_stays_at_the_end():
    assert grouped([5, 3, 5]) == [3, 5, 5]
