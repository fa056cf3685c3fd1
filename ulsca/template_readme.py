"""Writes cells/README.md, the slice template table, from ulsca.template."""

from ulsca import rules, template

rows = [
    ("site", f"`{template.site}`, {template.site_width} um by {template.height} um"),
    ("height", f"{template.height} um, one row"),
    ("width", f"a multiple of {template.site_width} um; devices need not sit on the site grid"),
    ("origin", "lower left corner, VSS rail centred on y = 0"),
    ("VSS and VDD rails", f"Metal1, {template.rail_width} um wide, centred on y = 0 and y = {template.height} um, full width"),
    ("tap strips", f"Activ {template.tap_height} um tall under each rail, full width, one Cont every {template.tap_contact_pitch} um; "
                   "ptap in pSD under VSS, ntap under VDD"),
    ("NWell", f"from y = {template.nwell_bottom} um to {template.nwell_over_top} um above the top, "
              f"{template.nwell_over_side} um past each side"),
    ("pSD", f"y = {template.psd_tap[0]} to {template.psd_tap[1]} um (ptap) and y = {template.psd_band[0]} to "
            f"{template.psd_band[1]} um (PMOS band), {template.psd_over_side} um past each side"),
    ("NMOS diffusion", f"y = {template.nmos_bottom} to {template.nmos_top} um, drawn down from the top edge"),
    ("PMOS diffusion", f"y = {template.pmos_bottom} to {template.pmos_top} um, drawn up from the bottom edge"),
    ("contacted gate pitch", f"{template.contacted_gate_pitch} um between two gates with a contact between them (Cnt.a, Cnt.f, Gat.a)"),
    ("series gate pitch", f"{template.series_gate_pitch} um between two gates of a stack with bare diffusion between them (Gat.a, Gat.b)"),
    ("diffusion break", f"{template.diffusion_break} um between the end contacts of two chains (Cnt.a, Cnt.c, Act.b), only where the nets differ"),
    ("first contact", f"{template.edge_contact} um from the cell side (Act.b, pSD.c, Cnt.c)"),
    ("gate contact row", f"one row in the channel, contact centres from {template.gate_contact_low} to {template.gate_contact_high} um "
                         f"(Cnt.e from both bands), drawn at y = {template.gate_contact_y} um"),
    ("gate pad", f"GatPoly {template.gate_pad} um square (Cnt.a, Cnt.d), pad pitch at least {template.pad_pitch} um (Gat.b)"),
    ("Metal1 crossing", f"pads at least {template.crossing_pitch} um apart around a Metal1 crossing from the NMOS to the PMOS band (M1.a, M1.b)"),
    ("jogged pads", f"pads of a stack at the series gate pitch are jogged {template.pad_jog} um off their gate"),
    ("pads off the channel", f"an NMOS gate may take its pad under its band at y = {template.low_pad_y} um, a short PMOS one over its band; "
                             "a poly bridge under the NMOS band, over the PMOS band or in the channel joins gates of one net"),
    ("Metal1 beside the VSS rail", f"a run longer than 1 um starts at y = {template.low_run} um (M1.e)"),
    ("Metal2 grid", f"horizontal tracks on y = k * {template.metal2_pitch} um"),
    ("CLK spine", f"Metal2, {rules.metal2_width} um wide, on track {template.clk_track} (y = {template.track_y(template.clk_track)} um)"),
    ("MC spine", f"Metal2, {rules.metal2_width} um wide, on track {template.mc_track} (y = {template.track_y(template.mc_track)} um)"),
    ("tracks beside CLK", f"tracks {template.clk_track - 1} and {template.clk_track + 1} carry no dynamic or output net"),
    ("spine ends", f"{template.spine_end_gap} um short of each cell side, half the Metal2 space Mn.b"),
]


def text():
    lines = [
        "# Slice template",
        "",
        "Every Ulsca cell is a row slice on the kit's standard-cell site. The numbers below are read by the layout code "
        "from ulsca/template.py. This file is generated from that module by `python -m ulsca.template_readme` "
        "(`make views`) and is not edited.",
        "",
        "| item | value |",
        "|---|---|",
    ]
    lines += [f"| {item} | {value} |" for item, value in rows]
    lines += [
        "",
        "Devices are drawn in chains that share diffusion, with a contact where a net leaves the chain and bare diffusion "
        "between the gates of a stack. The band edges keep the NWell clearances NW.c and NW.d of "
        f"{template.nwell_clearance} um and the pSD gate clearances pSD.i and pSD.j of {template.gate_psd_clearance} um. "
        "`ulsca.template.check()` refuses numbers that break these rules.",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    template.check()
    print(text(), end="")
