import pytest

from ulsca import template, template_readme
from conftest import root


def test_template_keeps_the_kit_clearances():
    template.check()


@pytest.mark.parametrize("name, value, rule", [
    ("nmos_top", 1.445, "NW.d"),
    ("pmos_bottom", 2.055, "NW.c"),
    ("nwell_bottom", 1.745, "NW.d"),
    ("nwell_bottom", 1.755, "NW.c"),
    ("nmos_bottom", 0.475, "pSD.j"),
    ("pmos_top", 3.305, "pSD.i"),
])
def test_band_edge_just_past_a_limit_is_refused(name, value, rule):
    with pytest.raises(ValueError, match=rule):
        template.check(**{name: value})


def test_band_edge_at_the_limit_passes():
    template.check(nmos_top=1.44, pmos_bottom=2.06)


def test_unknown_template_number_is_refused():
    with pytest.raises(ValueError, match="no template number"):
        template.check(nwell_top=4.0)


def test_cells_readme_is_generated_from_the_module():
    assert (root / "cells/README.md").read_text() == template_readme.text()


def test_spines_sit_on_the_metal2_grid_and_stop_short_of_the_side():
    for track in (template.clk_track, template.mc_track):
        assert template.track_y(track) == pytest.approx(track * 0.42)
        assert 0 < template.track_y(track) < template.height
    assert template.clk_track != template.mc_track
    assert template.spine_end_gap == pytest.approx(0.105)
