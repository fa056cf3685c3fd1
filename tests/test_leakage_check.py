import pytest

from ulsca import cdl, characterise, leakage_check
from conftest import root

cases = root / "tests/cases"
etspc = cdl.subckt(root / "cells/ulsca_etspc_dff/ulsca_etspc_dff.cdl", "ulsca_etspc_dff")
tspc = cdl.subckt(root / "cells/ulsca_tspc_dff/ulsca_tspc_dff.cdl", "ulsca_tspc_dff")
rails = {"VDD": 1.2, "VSS": 0.0}
etspc_held = {"D": 1.2, "CLK": 1.2, "QN": 0.0, "S1": 0.0, "S2": 1.156} | rails
tspc_held = {"D": 0.0, "CLK": 1.2, "QN": 0.0, "p1": 1.2, "S1": -0.123, "S2": 1.132, "n2": 0.0, "n3": 0.0} | rails


def names(fed):
    return [(device.name, side) for device, side in fed]


def test_levels_of_a_when():
    assert leakage_check.levels_of("D & !CLK & QN") == {"D": 1, "CLK": 0, "QN": 1}
    with pytest.raises(leakage_check.CheckError, match="is not a pin"):
        leakage_check.levels_of("D | CLK")


def test_etspc_off_devices_fed_by_the_supply():
    assert names(leakage_check.fed_devices(etspc, etspc_held, 1.2)) == [("MP1", "source"), ("MP3", "source")]


def test_off_device_that_charges_a_floating_low_net_counts_and_one_that_drains_a_floating_high_net_does_not():
    # MP2 feeds S1, which floats low, from p1; MN2 drains S2, which floats high, and the supply gives nothing to that
    assert names(leakage_check.fed_devices(tspc, tspc_held, 1.2)) == [("MP2", "source"), ("MP4", "source")]


def test_net_without_a_level_is_refused():
    held = dict(etspc_held)
    del held["S2"]
    with pytest.raises(leakage_check.CheckError, match="no level for net S2"):
        leakage_check.fed_devices(etspc, held, 1.2)


def test_net_joined_to_both_rails_is_refused():
    # S2 low turns MP3 on against MN3, the ratioed state that draws static current by design
    with pytest.raises(leakage_check.CheckError, match="joins a net"):
        leakage_check.fed_devices(etspc, etspc_held | {"S2": 0.0}, 1.2)


def test_deck_feeds_a_pmos_well_from_the_supply_and_an_nmos_drain():
    nmos = cdl.Device("MN9", "out", "g", "VSS", "VSS", "sg13_lv_nmos", "0.74u", "0.13u")
    pmos = etspc.devices["MP3"]
    text = leakage_check.device_deck(characterise.corners(characterise.read_config(cases / "corners_good.toml"))[0], {},
                                     [(pmos, "source"), (nmos, "drain")], etspc_held | {"out": 1.2, "g": 0.0})
    assert "x0 d0 g0 s0 s0 sg13_lv_pmos w=1.24u l=0.13u m=1" in text
    assert "vs0 s0 0 1.2" in text and "vg0 g0 0 1.156" in text and "vd0 d0 0 0" in text
    assert "x1 d1 g1 s1 b1 sg13_lv_nmos" in text and "vb1 b1 0 0" in text and "vd1 d1 0 1.2" in text
    assert "print -i(vs0)" in text and "print -i(vd1)" in text


def test_currents_are_read_in_order():
    assert leakage_check.currents("-i(vs1) = 2.0e-12\n-i(vd0) = 5.0e-11\n", 2, "log") == [5e-11, 2e-12]


@pytest.mark.parametrize("text, says", [("-i(vs0) = 5.0e-11\n", "no current printed for device 1"),
                                        ("-i(vs0) = 5.0e-11\n-i(vs1) = 1.2.3\n", "garbled current")])
def test_missing_or_garbled_current_is_refused(text, says):
    with pytest.raises(leakage_check.CheckError, match=says):
        leakage_check.currents(text, 2, "log")


def library(path, unit="1pW", entries=(("D & CLK & !QN", 200.0),)):
    groups = "\n".join(f'    leakage_power () {{ when : "{when}"; value : {value}; related_pg_pin : VDD; }}' for when, value in entries)
    path.write_text(f'library (test) {{\n  leakage_power_unit : "{unit}";\n  cell (ulsca_etspc_dff) {{\n{groups}\n  }}\n}}\n')
    return path


@pytest.mark.parametrize("unit, scale", [("1pW", 1e-12), ("1nW", 1e-9), ("10pW", 1e-11)])
def test_stated_leakage_takes_the_unit(tmp_path, unit, scale):
    path = library(tmp_path / "a.lib", unit)
    assert leakage_check.stated_leakage(path, "ulsca_etspc_dff", "D & CLK & !QN") == pytest.approx(200 * scale)


@pytest.mark.parametrize("unit, entries, says", [
    ("1pW", (), "0 leakage_power groups"),
    ("1pW", (("D & CLK & !QN", 1.0), ("D & CLK & !QN", 2.0)), "2 leakage_power groups"),
    ("1 parsec", (("D & CLK & !QN", 1.0),), "leakage_power_unit"),
])
def test_missing_repeated_or_garbled_leakage_is_refused(tmp_path, unit, entries, says):
    with pytest.raises(leakage_check.CheckError, match=says):
        leakage_check.stated_leakage(library(tmp_path / "a.lib", unit, entries), "ulsca_etspc_dff", "D & CLK & !QN")


def test_missing_library_is_refused(tmp_path):
    with pytest.raises(leakage_check.CheckError, match="no Liberty file"):
        leakage_check.stated_leakage(tmp_path / "none.lib", "ulsca_etspc_dff", "D & CLK & !QN")


@pytest.mark.parametrize("ratio, agree", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_agreement_band(tmp_path, monkeypatch, ratio, agree):
    # the second method sums two devices of 40 and 60 pA at 1.2 V to 120 pW
    monkeypatch.setattr(leakage_check, "held_levels", lambda *args: {net.lower(): volts for net, volts in etspc_held.items()})
    monkeypatch.setattr(leakage_check, "simulate", lambda text, work, name: "-i(vs0) = 4.0e-11\n-i(vs1) = 6.0e-11\n")
    path = library(tmp_path / "a.lib", entries=(("D & CLK & !QN", 120.0 * ratio),))
    corner = characterise.corners(characterise.read_config(cases / "corners_good.toml"))[0]
    found, lines = leakage_check.check("ulsca_etspc_dff", "D & CLK & !QN", corner, {}, path, tmp_path)
    assert found is agree
    assert "VDD times their sum: 120 pW" in lines[-1]


def test_negative_device_current_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(leakage_check, "held_levels", lambda *args: {net.lower(): volts for net, volts in etspc_held.items()})
    monkeypatch.setattr(leakage_check, "simulate", lambda text, work, name: "-i(vs0) = 4.0e-11\n-i(vs1) = -6.0e-11\n")
    corner = characterise.corners(characterise.read_config(cases / "corners_good.toml"))[0]
    with pytest.raises(leakage_check.CheckError, match="where an off current is positive"):
        leakage_check.check("ulsca_etspc_dff", "D & CLK & !QN", corner, {}, library(tmp_path / "a.lib"), tmp_path)


def test_library_without_the_cell_is_refused(tmp_path):
    with pytest.raises(leakage_check.CheckError, match="no cell ulsca_tspc_dff"):
        leakage_check.stated_leakage(library(tmp_path / "a.lib"), "ulsca_tspc_dff", "D & CLK & !QN")


def test_deck_numbers_devices_from_its_first():
    pmos = etspc.devices["MP3"]
    text = leakage_check.device_deck(characterise.corners(characterise.read_config(cases / "corners_good.toml"))[0], {},
                                     [(pmos, "source")], etspc_held, first=3)
    assert "x3 d3 g3 s3 s3 sg13_lv_pmos" in text and "print -i(vs3)" in text and "x0 " not in text
    assert ".option klu abstol=1e-16 reltol=1e-6" in text
    assert leakage_check.currents("-i(vs3) = 5.0e-11\n", 4, "log", 3) == [5e-11]
    with pytest.raises(leakage_check.CheckError, match="no current printed for device 3"):
        leakage_check.currents("-i(vs0) = 5.0e-11\n", 4, "log", 3)


@pytest.mark.parametrize("agree, listed, passed, says", [
    (True, False, True, ""),
    (False, False, False, ""),
    (False, True, True, "a listed miss, which does not fail the check"),
    (True, True, False, "take it off the list"),
])
def test_listed_miss_is_reported_and_an_agreeing_one_fails(agree, listed, passed, says):
    misses = {("ulsca_tspc_dff", "!D & CLK & !QN"): "a reason"} if listed else {}
    found, verdict = leakage_check.judged("ulsca_tspc_dff", "!D & CLK & !QN", agree, misses)
    assert found == passed and says in verdict


def test_every_listed_miss_is_a_checked_state():
    assert set(leakage_check.misses) <= set(leakage_check.checked)


def test_stepping_failure_is_no_operating_point(tmp_path, monkeypatch):
    from ulsca import hand_power
    import subprocess

    class Done:
        returncode = 0

    def fake(*args, **kwargs):
        kwargs["stdout"].write("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n"
                               "-i(vs0) = -2.2e-09\n")
        return Done()

    monkeypatch.setattr(subprocess, "run", fake)
    with pytest.raises(leakage_check.CheckError, match="did not converge"):
        leakage_check.simulate("* deck\n", tmp_path)
