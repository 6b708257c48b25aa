# ----------------------------------------------------------------------------
# test_gds_digest.py    library cell drawings held by digest
# ----------------------------------------------------------------------------

import hashlib
import pathlib

import pytest

from layout import draw

ROOT = pathlib.Path(__file__).resolve().parents[1]

# SHA-256 of each library cell's GDS as layout/draw.py writes it. A change
# here moves a signed-off cell, so its views, its characterisation and any
# sizing figure drawn from it must be measured again in the same commit.
DIGESTS = {
    "nelo_dlhq_1":       "8a19e187d8abae6612e6065ab2f6e91b71c0c962eeb49bcd51f05d2bb3e19c59",
    "nelo_inv_1":        "303ed01350c760caabfab3fcabef98da5f3dc21bcf21cdf5c3a3bb5ab5cd092b",
    "nelo_inv_lc_1":     "502a22f902cd824fc6e648df8a12bcfe671a8c8f2db1b6b86200f568fb49261b",
    "nelo_inv_lci_1":    "f3a2cb3d8b3d3347ce6c21ca7005e8ff9b70df5d6ffe7ac053878c3524e5040b",
    "nelo_nand2_1":      "9a5f800db3650016f8fa84e1cbce5425658b4413680a00eaec3d47aa6fca95b3",
    "nelo_nand2_lc_1":   "8234e04833f2378b8f5749c5cee81bfa75d02b86bf3a39a75477817bd287ccba",
    "nelo_nand2_lci_1":  "001e15ccde7fb5e337768cd92ac11ff6afa07c3a8c5692baf3cae29aa079a0e8",
    "nelo_tap":          "2211e8ab2acbdd69ca6b20ba3b2de53a244b2dee2c9e57690ea3cfcbffb3e882",
}


def digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def test_every_drawn_cell_is_held():
    drawn = sorted(path.stem for path in (ROOT / "cells").glob("*.cdl"))
    assert sorted(DIGESTS) == drawn


@pytest.mark.parametrize("cell", sorted(DIGESTS))
def test_cell_drawing_is_unchanged(cell, tmp_path):
    draw.build(cell, tmp_path)
    found = digest(tmp_path / f"{cell}.gds")
    assert found == DIGESTS[cell], f"{cell} is drawn differently, digest {found}"


def test_a_changed_drawing_shows(tmp_path):
    draw.build("nelo_inv_1", tmp_path)
    path = tmp_path / "nelo_inv_1.gds"
    data = bytearray(path.read_bytes())
    data[-40] ^= 0x01
    path.write_bytes(bytes(data))
    assert digest(path) != DIGESTS["nelo_inv_1"]
