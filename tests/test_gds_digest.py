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
    "nelo_buf_2":        "b952ca5793b5ade90918647bfe250a1748d79cdbec30a160df7ab76d796a09f1",
    "nelo_dlhq_1":       "8a19e187d8abae6612e6065ab2f6e91b71c0c962eeb49bcd51f05d2bb3e19c59",
    "nelo_dlhq_lc_1":    "a9dca489af8bc71b3798309cff4b281109de98127d52683ec01dbf7a81d0662f",
    "nelo_fill_1":       "5337efb699ee27be26f431facc829c5854125d36539274d8c5c7e4c20b172ee7",
    "nelo_fill_2":       "264d4d5467e067e4b5410a4aa2be14e98c2415aa00fa64ef6e58f893618943e9",
    "nelo_fill_4":       "ebf9770110687e4e2ea7354dbf387c3f8f22e05423999e512620324ca074c41b",
    "nelo_inv_1":        "303ed01350c760caabfab3fcabef98da5f3dc21bcf21cdf5c3a3bb5ab5cd092b",
    "nelo_inv_lc_1":     "58f4919550e31df5c49db9676b96bcfe2ac097564f497d9c106a55ea5354608c",
    "nelo_inv_lci_1":    "b485792338ed53b16503ce7ae7b03623c676d24285e42b4638a8fb82208eb66a",
    "nelo_nand2_1":      "9a5f800db3650016f8fa84e1cbce5425658b4413680a00eaec3d47aa6fca95b3",
    "nelo_nand2_lc_1":   "29396e8a326bef8dc7822b3fe9e2d3c5fec5d9b9d68f7aec78da16df7e44e297",
    "nelo_nand2_lci_1":  "5aaf046cef7e41f96efea79a7686bc63a931fb3b9d36cd1c82a436c5dd7f4713",
    "nelo_tap":          "2211e8ab2acbdd69ca6b20ba3b2de53a244b2dee2c9e57690ea3cfcbffb3e882",
    "nelo_tiehi":        "da0ef4cd562a7216c32304aba108909eb48b6b679bc10e926b04f742dd839635",
    "nelo_tielo":        "50654363887c7c5d9629f422042ab653e01fad0d093bbdabaaa6d067ce0e60b6",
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
