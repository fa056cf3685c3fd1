import os
import re
from pathlib import Path

import pytest

from ulsca import characterise, devices, hand_power

models = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"
nmos, pmos = devices.kinds["sg13_lv_nmos"], devices.kinds["sg13_lv_pmos"]

# process specification TGOX, CMILLER and VT, and model card TOXO and JUNCAP2 bottom, isolation and gate edge
pinned = {
    "sg13_lv_nmos": {
        "electrical_oxide": 2.45e-9, "model_oxide": 2.2404e-9, "overlap": 0.36e-9, "threshold": 0.50,
        "bottom": (9.7636e-4, 0.70829, 0.31309), "isolation": (2.5279e-11, 0.79368, 0.27362), "gate_edge": (3e-11, 2.0, 0.5424),
    },
    "sg13_lv_pmos": {
        "electrical_oxide": 2.65e-9, "model_oxide": 1.9704e-9, "overlap": 0.35e-9, "threshold": 0.47,
        "bottom": (8.6306e-4, 0.7686, 0.3618), "isolation": (3.1915e-11, 1.7036, 0.2548), "gate_edge": (2.7474e-11, 1.399, 0.6475),
    },
}

card_names = {"bottom": ("cjorbot", "vbirbot", "pbot"), "isolation": ("cjorsti", "vbirsti", "psti"),
              "gate_edge": ("cjorgat", "vbirgat", "pgat")}


def model_card(model):
    """{parameter: value} of the kit's .model of one lv device, with the corner multipliers left out."""
    text = (models / "sg13g2_moslv_parm.lib").read_text()
    match = re.search(rf"(?ms)^\.model {model} psp103va\b(.*?)(?=^\.model|\Z)", text)
    assert match, f"no .model {model}"
    found = re.findall(r"(\w+)\s*=\s*'?\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", match[1], re.I)
    return {name.lower(): float(value) for name, value in found}


def corner_multipliers():
    text = (models / "cornerMOSlv.lib").read_text()
    match = re.search(r"(?ms)^\.LIB mos_tt\n(.*?)^\.ENDL mos_tt", text)
    assert match, "no section mos_tt"
    return dict(re.findall(r"\.param (sg13g2_lv_[np]mos_\w+?)\s*=\s*(\S+)", match[1]))


def unit_cdl(tmp_path):
    path = tmp_path / "unit.cdl"
    path.write_text(".SUBCKT unit A Y VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos m=1 w=2u l=0.5u\n"
                    "MP1 Y A VDD VDD sg13_lv_pmos m=1 w=3u l=0.4u\n.ENDS\n")
    return path


def hand_check_figures(text, model):
    match = re.search(rf"{model} W (\S+) um L (\S+) um m 1: gate area \S+ um2, Cox W L (\S+) fF, overlap (\S+) fF", text)
    assert match, f"no line for {model}"
    width, length, channel, overlap = map(float, match.groups())
    return channel / (width * length), overlap / width


@pytest.mark.parametrize("model", sorted(pinned))
def test_each_constant_is_pinned(model):
    kind, expected = devices.kinds[model], pinned[model]
    assert (kind.electrical_oxide, kind.model_oxide, kind.overlap, kind.threshold) == (
        expected["electrical_oxide"], expected["model_oxide"], expected["overlap"], expected["threshold"])
    for part in ("bottom", "isolation", "gate_edge"):
        junction = getattr(kind, part)
        assert (junction.per_unit, junction.built_in, junction.grading) == expected[part]


def test_only_the_lv_devices_have_constants():
    assert sorted(devices.kinds) == ["sg13_lv_nmos", "sg13_lv_pmos"]


@pytest.mark.parametrize("model, card", [("sg13_lv_nmos", "sg13g2_lv_nmos_psp"), ("sg13_lv_pmos", "sg13g2_lv_pmos_psp")])
def test_model_card_values_are_the_kits(model, card):
    found, kind = model_card(card), devices.kinds[model]
    assert found["toxo"] == kind.model_oxide
    for part in ("bottom", "isolation", "gate_edge"):
        junction = getattr(kind, part)
        assert tuple(found[name] for name in card_names[part]) == (junction.per_unit, junction.built_in, junction.grading)
    assert found["swjunexp"] == 0.0


def test_typical_corner_leaves_the_model_card_unscaled():
    multipliers = corner_multipliers()
    for kind in ("nmos", "pmos"):
        for name in ("toxo", "cjorbot", "cjorsti", "cjorgat"):
            assert float(multipliers[f"sg13g2_lv_{kind}_{name}"]) == 1.0


def test_oxide_capacitance_per_area():
    # 3.9 x 8.854e-12 F/m over 2.45 nm and 2.65 nm, in fF/um2
    assert nmos.oxide_capacitance * 1e3 == pytest.approx(14.09412, rel=1e-5)
    assert pmos.oxide_capacitance * 1e3 == pytest.approx(13.03042, rel=1e-5)


@pytest.mark.parametrize("kind, swing, expected", [
    # (1 + V/Vbi)^(1-m) - 1 times Vbi / ((1-m) V), from the model card values
    ("sg13_lv_nmos", 1.2, (0.838187, 0.867162, 0.873956)),
    ("sg13_lv_pmos", 1.2, (0.825505, 0.929434, 0.806970)),
    ("sg13_lv_nmos", 0.7, (0.888763, 0.909976, 0.919107)),
])
def test_charge_factor_of_each_junction(kind, swing, expected):
    found = devices.kinds[kind]
    assert (found.bottom.charge_factor(swing), found.isolation.charge_factor(swing), found.gate_edge.charge_factor(swing)) \
        == pytest.approx(expected, rel=1e-5)


def test_hand_checks_share_the_gate_capacitance(tmp_path):
    text, _ = characterise.hand_check("unit", unit_cdl(tmp_path), {"tt": (1.2, {"A": 30e-15})})
    for model, area, side in (("sg13_lv_nmos", 14.094, 0.36), ("sg13_lv_pmos", 13.030, 0.35)):
        input_area, input_overlap = hand_check_figures(text, model)
        short, long = (hand_power.Device("X", "y", "a", "vss", model, {"w": 2e-6, "l": length})
                       for length in (0.2e-6, 0.5e-6))
        per_area = (hand_power.gate_capacitance(long) - hand_power.gate_capacitance(short)) / (2e-6 * 0.3e-6)
        power_area, power_overlap = per_area * 1e3, (hand_power.gate_capacitance(short) - per_area * 2e-6 * 0.2e-6) / 2e-6 * 1e9
        assert input_area == pytest.approx(area, rel=2e-3) and power_area == pytest.approx(area, rel=1e-4)
        assert input_area == pytest.approx(power_area, rel=2e-3)
        assert input_overlap == pytest.approx(2 * side, rel=2e-3) and power_overlap == pytest.approx(2 * side, rel=1e-4)


def test_hand_checks_share_the_thresholds(tmp_path):
    text, _ = characterise.hand_check("unit", unit_cdl(tmp_path), {"tt": (1.2, {"A": 30e-15})})
    # 14.094 fF x 0.7 / 1.2 + 1.44 fF for the NMOS, 15.636 fF x 0.73 / 1.2 + 2.1 fF for the PMOS
    hand = float(text.split("A at tt, VDD 1.2 V: hand ")[1].split()[0])
    assert hand == pytest.approx(21.2738, rel=1e-4)
    assert hand_power.flops["ulsca_tspc_dff"].drops == {"p1": 0.47, "n2": 0.50, "n3": 0.50}
