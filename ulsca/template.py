"""Slice template numbers, in um. Every drawing and writer reads them from here."""

from ulsca import rules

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

# device pitch
contacted_gate_pitch = round(rules.contact + 2 * rules.contact_gate_space + rules.gate_length_min, 3)
series_gate_pitch = round(rules.gate_length_min + rules.poly_space, 3)
diffusion_break = round(rules.contact + 2 * rules.activ_contact_enclosure + rules.activ_space, 3)
edge_contact = round(max(rules.activ_space / 2, rules.psd_activ_enclosure - psd_over_side)
                     + rules.activ_contact_enclosure + rules.contact / 2, 3)

# gate contacts
gate_pad = round(rules.contact + 2 * rules.poly_contact_enclosure, 3)
pad_pitch = round(gate_pad + rules.poly_space, 3)
crossing_pitch = round(2 * (rules.metal1_width + rules.metal1_space), 3)
pad_jog = round((pad_pitch - series_gate_pitch) / 2, 3)
gate_contact_low = round(nmos_top + rules.poly_contact_activ_space + rules.contact / 2, 3)
gate_contact_high = round(pmos_bottom - rules.poly_contact_activ_space - rules.contact / 2, 3)
gate_contact_y = 1.75
low_pad_y = round(rail_width / 2 + rules.metal1_space + rules.contact / 2, 3)
low_run = round(rail_width / 2 + rules.metal1_space_wide, 3)

metal2_pitch = 0.42
clk_track = 4
mc_track = 2
metal2_end_of_line = 0.21
spine_end_gap = metal2_end_of_line / 2

nwell_clearance = 0.31
gate_psd_clearance = 0.30


def track_y(index):
    return round(index * metal2_pitch, 3)


def width_of(sites):
    return round(sites * site_width, 3)


names = ("nwell_bottom", "nmos_bottom", "nmos_top", "pmos_bottom", "pmos_top", "psd_tap", "psd_band", "site_width",
         "contacted_gate_pitch", "series_gate_pitch", "diffusion_break", "gate_pad", "pad_pitch", "crossing_pitch",
         "gate_contact_y", "clk_track", "mc_track")


def check(**changes):
    """Raise ValueError naming every number that breaks a rule of the kit or of the template; changes replace module values."""
    value = {name: changes.get(name, globals()[name]) for name in names}
    unknown = set(changes) - set(value)
    if unknown:
        raise ValueError(f"no template number {', '.join(sorted(unknown))}")
    problems = []

    def least(name, bound, rule):
        if round(value[name] - bound, 6) < 0:
            problems.append(f"{name} {value[name]} is below {bound:.3f} um ({rule})")

    # bands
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

    # device pitch
    least("contacted_gate_pitch", rules.contact + 2 * rules.contact_gate_space + rules.gate_length_min, "Cnt.a, Cnt.f, Gat.a")
    least("series_gate_pitch", rules.gate_length_min + rules.poly_space, "Gat.a, Gat.b")
    least("diffusion_break", rules.contact + 2 * rules.activ_contact_enclosure + rules.activ_space, "Cnt.a, Cnt.c, Act.b")

    # gate contacts
    least("gate_pad", rules.contact + 2 * rules.poly_contact_enclosure, "Cnt.a, Cnt.d")
    least("pad_pitch", value["gate_pad"] + rules.poly_space, "Gat.b between pads")
    least("crossing_pitch", 2 * (rules.metal1_width + rules.metal1_space), "M1.a, M1.b")
    low = value["nmos_top"] + rules.poly_contact_activ_space + rules.contact / 2
    high = value["pmos_bottom"] - rules.poly_contact_activ_space - rules.contact / 2
    if round(value["gate_contact_y"] - low, 6) < 0 or round(high - value["gate_contact_y"], 6) < 0:
        problems.append(f"gate_contact_y {value['gate_contact_y']} lies outside {low:.3f} to {high:.3f} um (Cnt.e from both bands)")

    # spines
    if abs(value["clk_track"] - value["mc_track"]) < 2:
        problems.append(f"the CLK track {value['clk_track']} and the MC track {value['mc_track']} have no free track between them")
    if problems:
        raise ValueError("; ".join(problems))
