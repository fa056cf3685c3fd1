import klayout.db as db
import pytest

from ulsca import lef
from ulsca.build_gds import build
from ulsca.layers import layers
from conftest import root

schematic = root / "cells/ulsca_tspc_dff/ulsca_tspc_dff.cdl"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build("ulsca_tspc_dff", tmp_path_factory.mktemp("gds") / "ulsca_tspc_dff.gds")


def test_lef_has_every_port_and_the_site(gds, tmp_path):
    text = lef.write("ulsca_tspc_dff", gds, tmp_path / "a.lef", schematic).read_text()
    for port in ("D", "CLK", "QN", "VDD", "VSS"):
        assert f"  PIN {port}\n" in text
    assert "SITE CoreSite ;" in text and "CLASS CORE ;" in text and "SIZE 4.32 BY 3.78 ;" in text
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    clk = text.split("PIN CLK")[1].split("END CLK")[0]
    assert "LAYER Metal2 ;" in clk and "LAYER Metal1 ;" not in clk


def test_label_with_no_metal_is_refused(gds, tmp_path):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("ulsca_tspc_dff")
    cell.shapes(layout.layer(*layers["Metal1.text"])).insert(db.Text("D", db.Trans(5700, 2800)))
    broken = tmp_path / "ulsca_tspc_dff.gds"
    layout.write(str(broken))
    with pytest.raises(lef.LefError, match=r"pin label D at \(5\.700, 2\.800\) has no Metal1 under it"):
        lef.write("ulsca_tspc_dff", broken, tmp_path / "b.lef", schematic)
    assert not (tmp_path / "b.lef").exists()


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.write("ulsca_tspc_dff", tmp_path / "none.gds", tmp_path / "c.lef", schematic)


def test_committed_lef_matches_the_layout(gds, tmp_path):
    built = lef.write("ulsca_tspc_dff", gds, tmp_path / "ulsca_tspc_dff.lef", schematic)
    assert built.read_text() == (root / "cells/ulsca_tspc_dff/ulsca_tspc_dff.lef").read_text()


def test_via1_cuts_sit_in_their_pin_or_in_the_obstructions(gds, tmp_path):
    text = lef.write("ulsca_tspc_dff", gds, tmp_path / "d.lef", schematic).read_text()
    layout = db.Layout()
    layout.read(str(gds))
    cuts = db.Region(layout.cell("ulsca_tspc_dff").begin_shapes_rec(layout.layer(*layers["Via1"])))
    clk = text.split("PIN CLK")[1].split("END CLK")[0]
    obstructions = text.split("  OBS")[1]
    listed = clk.split("LAYER Via1 ;")[1].count("RECT") + obstructions.split("LAYER Via1 ;")[1].split("LAYER")[0].count("RECT")
    assert "LAYER Via1 ;" in clk and listed == cuts.count()
    for port in ("D", "QN", "VDD", "VSS"):
        assert "LAYER Via1 ;" not in text.split(f"PIN {port}\n")[1].split(f"END {port}")[0]
