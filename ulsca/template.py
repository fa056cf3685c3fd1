"""Slice template numbers, in um. Every drawing and writer reads them from here."""

site = "CoreSite"
site_width = 0.48
height = 3.78

rail_width = 0.44
tap_height = 0.30
tap_contact_pitch = 0.48

nwell_bottom = 1.75
nwell_over_top = 0.39
nwell_over_side = 0.24

psd_tap = (-0.18, 0.18)
psd_band = (1.76, 3.60)
psd_over_side = 0.07

nmos_bottom = 0.48
nmos_top = 1.44
pmos_bottom = 2.06
pmos_top = 3.30

gate_pitch = 0.48
gate_contact_y = 1.75

metal2_pitch = 0.42
clk_track = 4
mc_track = 5
metal2_end_of_line = 0.21
spine_end_gap = metal2_end_of_line / 2

nwell_clearance = 0.31
gate_psd_clearance = 0.30


def track_y(index):
    return round(index * metal2_pitch, 3)


def column_x(index):
    return round(index * gate_pitch, 3)


def width_of(sites):
    return round(sites * site_width, 3)


def check(**changes):
    """Raise ValueError naming every band edge that breaks a clearance of the kit; changes replace module values."""
    value = {name: changes.get(name, globals()[name]) for name in (
        "nwell_bottom", "nmos_bottom", "nmos_top", "pmos_bottom", "pmos_top", "psd_tap", "psd_band", "gate_pitch", "site_width")}
    unknown = set(changes) - set(value)
    if unknown:
        raise ValueError(f"no template number {', '.join(sorted(unknown))}")
    problems = []
    if round(value["nwell_bottom"] - value["nmos_top"], 6) < nwell_clearance:
        problems.append(f"nmos_top {value['nmos_top']} is closer than NW.d {nwell_clearance} um to the NWell edge")
    if round(value["pmos_bottom"] - value["nwell_bottom"], 6) < nwell_clearance:
        problems.append(f"pmos_bottom {value['pmos_bottom']} is closer than NW.c {nwell_clearance} um to the NWell edge")
    if round(value["nmos_bottom"] - value["psd_tap"][1], 6) < gate_psd_clearance:
        problems.append(f"nmos_bottom {value['nmos_bottom']} is closer than pSD.j {gate_psd_clearance} um to the ptap pSD")
    if round(value["psd_band"][0] - value["nmos_top"], 6) < gate_psd_clearance:
        problems.append(f"nmos_top {value['nmos_top']} is closer than pSD.j {gate_psd_clearance} um to the band pSD")
    if round(value["psd_band"][1] - value["pmos_top"], 6) < gate_psd_clearance:
        problems.append(f"pmos_top {value['pmos_top']} is closer than pSD.i {gate_psd_clearance} um to the band pSD edge")
    if abs(value["gate_pitch"] / value["site_width"] - round(value["gate_pitch"] / value["site_width"])) > 1e-9:
        problems.append(f"gate_pitch {value['gate_pitch']} is not a multiple of the site width {value['site_width']}")
    if problems:
        raise ValueError("; ".join(problems))
