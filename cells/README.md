# Slice template

Every Ulsca cell is a row slice on the kit's standard-cell site. The numbers below are read by the layout code from ulsca/template.py. This file is generated from that module by `python -m ulsca.template_readme` (`make views`) and is not edited.

| item | value |
|---|---|
| site | `CoreSite`, 0.48 um by 3.78 um |
| height | 3.78 um, one row |
| width | a multiple of 0.48 um; devices need not sit on the site grid |
| origin | lower left corner, VSS rail centred on y = 0 |
| VSS and VDD rails | Metal1, 0.44 um wide, centred on y = 0 and y = 3.78 um, full width |
| tap strips | Activ 0.3 um tall under each rail, full width, one Cont every 0.48 um; ptap in pSD under VSS, ntap under VDD |
| NWell | from y = 1.75 um to 0.39 um above the top, 0.24 um past each side |
| pSD | y = -0.18 to 0.18 um (ptap) and y = 1.76 to 3.6 um (PMOS band), 0.07 um past each side |
| NMOS diffusion | y = 0.48 to 1.44 um, drawn down from the top edge |
| PMOS diffusion | y = 2.06 to 3.3 um, drawn up from the bottom edge |
| contacted gate pitch | 0.51 um between two gates with a contact between them (Cnt.a, Cnt.f, Gat.a) |
| series gate pitch | 0.31 um between two gates of a stack with bare diffusion between them (Gat.a, Gat.b) |
| diffusion break | 0.51 um between the end contacts of two chains (Cnt.a, Cnt.c, Act.b), only where the nets differ |
| first contact | 0.26 um from the cell side (Act.b, pSD.c, Cnt.c) |
| gate contact row | one row in the channel, contact centres from 1.66 to 1.84 um (Cnt.e from both bands), drawn at y = 1.75 um |
| gate pad | GatPoly 0.3 um square (Cnt.a, Cnt.d), pad pitch at least 0.48 um (Gat.b) |
| Metal1 crossing | pads at least 0.68 um apart around a Metal1 crossing from the NMOS to the PMOS band (M1.a, M1.b) |
| jogged pads | pads of a stack at the series gate pitch are jogged 0.085 um off their gate |
| pads off the channel | an NMOS gate may take its pad under its band at y = 0.48 um, a short PMOS one over its band; a poly bridge under the NMOS band, over the PMOS band or in the channel joins gates of one net |
| Metal1 beside the VSS rail | a run longer than 1 um starts at y = 0.44 um (M1.e) |
| Metal2 grid | horizontal tracks on y = k * 0.42 um |
| CLK spine | Metal2, 0.2 um wide, on track 4 (y = 1.68 um) |
| MC spine | Metal2, 0.2 um wide, on track 2 (y = 0.84 um) |
| tracks beside CLK | tracks 3 and 5 carry no dynamic or output net |
| spine ends | 0.105 um short of each cell side, half the Metal2 space Mn.b |

Devices are drawn in chains that share diffusion, with a contact where a net leaves the chain and bare diffusion between the gates of a stack. The band edges keep the NWell clearances NW.c and NW.d of 0.31 um and the pSD gate clearances pSD.i and pSD.j of 0.3 um. `ulsca.template.check()` refuses numbers that break these rules.
