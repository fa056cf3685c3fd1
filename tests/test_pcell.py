import klayout.db as db
import pytest

from ulsca import pcells, template
from ulsca.build_gds import build, sizes_from_cdl
from ulsca.draw import LayoutError
from ulsca.layers import layers
from conftest import root

TspcDff = pcells.cells["ulsca_tspc_dff"]


def test_defaults_are_valid():
    sizes = TspcDff.validate({})
    assert sizes["MN1"] == pytest.approx((0.74, 0.13))


@pytest.mark.parametrize("value, message", [
    ("wide", "w_MN1: 'wide' is not a length"),
    ("0.1u", "w_MN1: W = 0.1u is below the kit minimum"),
    ("0.149u", "below the kit minimum"),
    ("0.74m", "w_MN1: '0.74m' has unit 'm'"),
    ("0.97u", "does not fit the nMOS band"),
    ("0.742u", "off the 5 nm grid"),
    (0.74, "is not a string"),
])
def test_bad_width_is_refused(value, message):
    with pytest.raises(LayoutError, match=message):
        TspcDff.validate({"w_MN1": value})


def test_width_at_the_limits_passes():
    TspcDff.validate({"w_MN1": "0.15u", "w_MN2": "0.96u", "w_MP1": "1.24u"})


def test_short_gate_is_refused():
    with pytest.raises(LayoutError, match="l_MP2: L = 0.12u is below"):
        TspcDff.validate({"l_MP2": "0.12u"})


def test_unknown_parameter_is_refused():
    with pytest.raises(LayoutError, match="no parameter w_MN9"):
        TspcDff.validate({"w_MN9": "0.5u"})


def test_built_slice_follows_the_template(tmp_path):
    path = build("ulsca_tspc_dff", tmp_path / "ulsca_tspc_dff.gds")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("ulsca_tspc_dff")
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers["prBoundary"]))).bbox()
    assert boundary.height() * layout.dbu == pytest.approx(template.height)
    assert (boundary.width() * layout.dbu / template.site_width) % 1 == pytest.approx(0)
    labels = {shape.text.string for shape in cell.shapes(layout.layer(*layers["Metal1.text"])).each()}
    labels |= {shape.text.string for shape in cell.shapes(layout.layer(*layers["Metal2.text"])).each()}
    assert labels == {"D", "CLK", "QN", "VDD", "VSS"}


def test_bad_size_leaves_no_gds(tmp_path):
    schematic = tmp_path / "ulsca_tspc_dff.cdl"
    text = (root / "cells/ulsca_tspc_dff/ulsca_tspc_dff.cdl").read_text()
    schematic.write_text(text.replace("MN1 S1 D VSS VSS sg13_lv_nmos m=1 w=0.74u", "MN1 S1 D VSS VSS sg13_lv_nmos m=1 w=0.05u"))
    out = tmp_path / "out.gds"
    with pytest.raises(LayoutError, match="w_MN1"):
        build("ulsca_tspc_dff", out, schematic)
    assert not out.exists()


def test_slice_that_does_not_fit_leaves_no_gds(tmp_path, monkeypatch):
    monkeypatch.setattr(TspcDff, "sites", 7)
    out = tmp_path / "out.gds"
    with pytest.raises(LayoutError, match="does not fit 7 sites"):
        build("ulsca_tspc_dff", out)
    assert not out.exists()


Div23Merged = pcells.cells["ulsca_div23_merged"]


def test_merged_defaults_are_the_schematic_sizes():
    parameters = sizes_from_cdl("ulsca_div23_merged", Div23Merged, root / "cells/ulsca_div23_merged/ulsca_div23_merged.cdl")
    assert Div23Merged.validate(parameters) == Div23Merged.validate({})
    assert len(Div23Merged.devices) == 23


def test_built_merged_slice_follows_the_template(tmp_path):
    path = build("ulsca_div23_merged", tmp_path / "ulsca_div23_merged.gds")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("ulsca_div23_merged")
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers["prBoundary"]))).bbox()
    assert boundary.height() * layout.dbu == pytest.approx(template.height)
    assert boundary.width() * layout.dbu == pytest.approx(18 * template.site_width)
    labels = {shape.text.string for shape in cell.shapes(layout.layer(*layers["Metal1.text"])).each()}
    labels |= {shape.text.string for shape in cell.shapes(layout.layer(*layers["Metal2.text"])).each()}
    assert labels == {"CLK", "MC", "OUT", "VDD", "VSS"}


def test_merged_slice_leaves_the_tracks_beside_clk_free(tmp_path):
    path = build("ulsca_div23_merged", tmp_path / "ulsca_div23_merged.gds")
    layout = db.Layout()
    layout.read(str(path))
    metal2 = db.Region(layout.cell("ulsca_div23_merged").begin_shapes_rec(layout.layer(*layers["Metal2"])))
    width = round(18 * template.site_width / layout.dbu)
    for track in (template.clk_track - 1, template.clk_track + 1):
        y = round(template.track_y(track) / layout.dbu)
        assert (metal2 & db.Region(db.Box(0, y - 100, width, y + 100))).is_empty()


def test_merged_slice_does_not_fit_one_site_less(tmp_path, monkeypatch):
    monkeypatch.setattr(Div23Merged, "sites", 17)
    out = tmp_path / "out.gds"
    with pytest.raises(LayoutError, match="does not fit 17 sites"):
        build("ulsca_div23_merged", out)
    assert not out.exists()
