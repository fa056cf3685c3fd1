import pytest

from ulsca import template, template_readme
from conftest import root


def test_template_keeps_the_kit_rules():
    template.check()


@pytest.mark.parametrize("name, value, rule", [
    ("nmos_top", 1.445, "NW.d"),
    ("pmos_bottom", 2.055, "NW.c"),
    ("nwell_bottom", 1.745, "NW.d"),
    ("nwell_bottom", 1.755, "NW.c"),
    ("nmos_bottom", 0.475, "pSD.j"),
    ("pmos_top", 3.305, "pSD.i"),
    ("contacted_gate_pitch", 0.505, "Cnt.f"),
    ("series_gate_pitch", 0.305, "Gat.b"),
    ("diffusion_break", 0.505, "Act.b"),
    ("gate_pad", 0.295, "Cnt.d"),
    ("pad_pitch", 0.475, "Gat.b between pads"),
    ("crossing_pitch", 0.675, "M1.b"),
    ("gate_contact_y", 1.655, "Cnt.e"),
    ("gate_contact_y", 1.845, "Cnt.e"),
    ("mc_track", 3, "no free track"),
    ("mc_track", 5, "no free track"),
])
def test_number_just_past_a_limit_is_refused(name, value, rule):
    with pytest.raises(ValueError, match=rule):
        template.check(**{name: value})


@pytest.mark.parametrize("name, value", [
    ("nmos_top", 1.44), ("pmos_bottom", 2.06), ("contacted_gate_pitch", 0.51), ("series_gate_pitch", 0.31),
    ("diffusion_break", 0.51), ("pad_pitch", 0.48), ("crossing_pitch", 0.68), ("gate_contact_y", 1.66),
    ("gate_contact_y", 1.84), ("mc_track", 6),
])
def test_number_at_the_limit_passes(name, value):
    template.check(**{name: value})


def test_pitches_follow_from_the_rules():
    assert template.contacted_gate_pitch == pytest.approx(0.51)
    assert template.series_gate_pitch == pytest.approx(0.31)
    assert template.pad_pitch == pytest.approx(0.48)
    assert template.crossing_pitch == pytest.approx(0.68)
    assert template.pad_jog == pytest.approx(0.085)
    assert (template.gate_contact_low, template.gate_contact_high) == pytest.approx((1.66, 1.84))


def test_unknown_template_number_is_refused():
    with pytest.raises(ValueError, match="no template number"):
        template.check(nwell_top=4.0)


def test_cells_readme_is_generated_from_the_module():
    assert (root / "cells/README.md").read_text() == template_readme.text()


def test_spines_sit_on_the_metal2_grid_and_stop_short_of_the_side():
    for track in (template.clk_track, template.mc_track):
        assert template.track_y(track) == pytest.approx(track * 0.42)
        assert 0 < template.track_y(track) < template.height
    assert abs(template.clk_track - template.mc_track) >= 2
    assert template.spine_end_gap == pytest.approx(0.105)
