"""Writes cells/README.md, the slice template table, from ulsca.template."""

from ulsca import rules, template

rows = [
    ("site", f"`{template.site}`, {template.site_width} um by {template.height} um"),
    ("height", f"{template.height} um, one row"),
    ("width", f"a multiple of {template.site_width} um"),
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
    ("gate pitch", f"{template.gate_pitch} um; poly lines and diffusion contacts on x = k * {template.gate_pitch} um"),
    ("gate contacts", f"in the channel between the bands, centred on y = {template.gate_contact_y} um"),
    ("Metal2 grid", f"horizontal tracks on y = k * {template.metal2_pitch} um"),
    ("CLK spine", f"Metal2, {rules.metal2_width} um wide, on track {template.clk_track} (y = {template.track_y(template.clk_track)} um)"),
    ("MC spine", f"Metal2, {rules.metal2_width} um wide, on track {template.mc_track} (y = {template.track_y(template.mc_track)} um)"),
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
        "The band edges keep the NWell clearances NW.c and NW.d of "
        f"{template.nwell_clearance} um and the pSD gate clearances pSD.i and pSD.j of {template.gate_psd_clearance} um. "
        "`ulsca.template.check()` refuses numbers that break them.",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    template.check()
    print(text(), end="")
