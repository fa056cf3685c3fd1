import klayout.db as db
import pytest

from ulsca import template
from ulsca.draw import Canvas, Contact, Gate, LayoutError, Slice
from ulsca.layers import layers


def body(sites=12, sizes=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("chain_test")
    sizes = sizes or {"MN1": ("n", "0.6u", "0.13u"), "MN2": ("n", "0.6u", "0.13u"), "MN3": ("n", "0.6u", "0.13u"),
                      "MP1": ("p", "1.0u", "0.13u"), "MN4": ("n", "0.15u", "0.3u")}
    canvas = Canvas(layout, cell, sites)
    return Slice(canvas, {name: (w, l) for name, (_, w, l) in sizes.items()}, {name: kind for name, (kind, _, _) in sizes.items()}), layout, cell


def test_chain_takes_the_contacted_and_series_pitch():
    slice_, _, _ = body()
    at = slice_.chain("n", ["A", "MN1", "VSS", "MN2", "MN3", "B"])
    assert at["A"] == pytest.approx(template.edge_contact)
    assert at["MN1"] - at["A"] == pytest.approx(template.contacted_gate_pitch / 2)
    assert at["MN2"] - at["MN1"] == pytest.approx(template.contacted_gate_pitch)
    assert at["MN3"] - at["MN2"] == pytest.approx(template.series_gate_pitch)


def test_chains_of_other_nets_break_and_chains_of_one_net_share_the_contact():
    slice_, _, _ = body()
    first = slice_.chain("n", ["A", "MN1", "VSS"])
    joined = slice_.chain("n", ["VSS", "MN2", "B"])
    assert joined["VSS"] == first["VSS"]
    assert len(slice_.rows["n"]) == 1
    broken = slice_.chain("n", ["C", "MN3", "D"])
    assert broken["C"] - joined["B"] == pytest.approx(template.diffusion_break)
    assert len(slice_.rows["n"]) == 2


def test_a_later_start_stretches_the_shared_diffusion():
    slice_, _, _ = body()
    slice_.chain("n", ["A", "MN1", "VSS"])
    joined = slice_.chain("n", ["VSS", "MN2", "B"], after=2.0)
    assert joined["MN2"] == pytest.approx(2.0 + template.contacted_gate_pitch / 2)


def test_a_narrow_gate_beside_a_tall_contact_keeps_the_poly_clear():
    slice_, _, _ = body()
    at = slice_.chain("n", ["A", "MN4", "B"])
    assert at["MN4"] - at["A"] == pytest.approx(0.08 + 0.14 + 0.15)


@pytest.mark.parametrize("items, message", [
    (["A", "B", "MN1", "C"], "meet with no gate"),
    (["MN1", "A"], "must start and end with a contact"),
    (["A", "MN1"], "must start and end with a contact"),
    (["A", "MP1", "B"], "not an nMOS device"),
])
def test_malformed_chain_is_refused(items, message):
    slice_, _, _ = body()
    with pytest.raises(LayoutError, match=message):
        slice_.chain("n", items)


def test_chain_past_the_cell_side_is_refused():
    slice_, _, _ = body(sites=2)
    with pytest.raises(LayoutError, match="does not fit 2 sites"):
        slice_.chain("n", ["A", "MN1", "B", "MN2", "C"])


def test_pad_under_a_wide_nmos_is_refused():
    slice_, _, _ = body(sizes={"MN1": ("n", "0.96u", "0.13u")})
    slice_.chain("n", ["A", "MN1", "B"])
    slice_.diffusion()
    with pytest.raises(LayoutError, match="no room for a gate pad"):
        slice_.poly({"MN1": (slice_.gates["MN1"], "low")})


def test_pad_over_an_nmos_is_refused():
    slice_, _, _ = body()
    slice_.chain("n", ["A", "MN1", "B"])
    slice_.diffusion()
    with pytest.raises(LayoutError, match="high for a PMOS"):
        slice_.poly({"MN1": (slice_.gates["MN1"], "high")})


def test_shared_line_needs_one_length():
    slice_, _, _ = body(sizes={"MN1": ("n", "0.6u", "0.13u"), "MP1": ("p", "1.0u", "0.2u")})
    line = slice_.chain("p", ["A", "MP1", "B"])["MP1"]
    slice_.chain("n", ["A", Gate("MN1", at=line), "B"])
    slice_.diffusion()
    with pytest.raises(LayoutError, match="differ in L"):
        slice_.poly()


def test_supply_contacts_reach_their_rail():
    slice_, layout, cell = body()
    slice_.chain("n", ["VSS", "MN1", "A"])
    slice_.diffusion()
    x, low, high = slice_.strip("n", "VSS")
    assert low == 0.0
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layers["Metal1"])))
    assert metal.interacting(db.Region(db.Box(round(x * 1000) - 1, 10, round(x * 1000) + 1, 12))).count() == 1


def test_deep_bridge_passes_under_the_lines_between():
    slice_, layout, cell = body()
    slice_.chain("n", ["A", "MN1", "B", "MN2", "C", "MN3", "D"])
    slice_.diffusion()
    slice_.poly(bridges=[("deep", ("MN1", "MN3"))])
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*layers["GatPoly"]))).merged()
    assert poly.count() == 2
    assert poly.space_check(180).is_empty()
    assert not poly.space_check(181).is_empty()


@pytest.mark.parametrize("pads, bridge, message", [
    ({}, ("MN1", "MP1"), "NMOS lines only"),
    ({"MN2": (1.0, "low")}, ("MN1", "MN3"), "meets the pad of MN2"),
])
def test_deep_bridge_is_refused(pads, bridge, message):
    slice_, _, _ = body()
    slice_.chain("n", ["A", "MN1", "B", "MN2", "C", "MN3", "D"])
    slice_.chain("p", ["A", "MP1", "B"])
    slice_.diffusion()
    with pytest.raises(LayoutError, match=message):
        slice_.poly({name: (slice_.gates[name], where) for name, (_, where) in pads.items()}, [("deep", bridge)])
