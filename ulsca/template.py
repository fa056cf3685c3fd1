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


def check():
    """Raise ValueError naming the first band edge that breaks a clearance of the kit."""
    problems = []
    if round(nwell_bottom - nmos_top, 3) < nwell_clearance:
        problems.append(f"nmos_top {nmos_top} is {nwell_bottom - nmos_top:.3f} um from the NWell edge, under NW.d {nwell_clearance}")
    if round(pmos_bottom - nwell_bottom, 3) < nwell_clearance:
        problems.append(f"pmos_bottom {pmos_bottom} is {pmos_bottom - nwell_bottom:.3f} um from the NWell edge, under NW.c {nwell_clearance}")
    if round(nmos_bottom - psd_tap[1], 3) < gate_psd_clearance:
        problems.append(f"nmos_bottom {nmos_bottom} is under pSD.j {gate_psd_clearance} from the ptap pSD")
    if round(psd_band[0] - nmos_top, 3) < gate_psd_clearance:
        problems.append(f"nmos_top {nmos_top} is under pSD.j {gate_psd_clearance} from the band pSD")
    if round(psd_band[1] - pmos_top, 3) < gate_psd_clearance:
        problems.append(f"pmos_top {pmos_top} is under pSD.i {gate_psd_clearance} inside the band pSD")
    if round(site_width / gate_pitch) * gate_pitch != site_width and round(gate_pitch / site_width) * site_width != gate_pitch:
        problems.append(f"gate_pitch {gate_pitch} and site_width {site_width} are not multiples")
    if problems:
        raise ValueError("; ".join(problems))
