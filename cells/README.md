# Slice template

Every Ulsca cell is a row slice on the kit's standard-cell site. The numbers below are read by the layout code from ulsca/template.py. This file is generated from that module by `python -m ulsca.template_readme` (`make views`) and is not edited.

| item | value |
|---|---|
| site | `CoreSite`, 0.48 um by 3.78 um |
| height | 3.78 um, one row |
| width | a multiple of 0.48 um |
| origin | lower left corner, VSS rail centred on y = 0 |
| VSS and VDD rails | Metal1, 0.44 um wide, centred on y = 0 and y = 3.78 um, full width |
| tap strips | Activ 0.3 um tall under each rail, full width, one Cont every 0.48 um; ptap in pSD under VSS, ntap under VDD |
| NWell | from y = 1.75 um to 0.39 um above the top, 0.24 um past each side |
| pSD | y = -0.18 to 0.18 um (ptap) and y = 1.76 to 3.6 um (PMOS band), 0.07 um past each side |
| NMOS diffusion | y = 0.48 to 1.44 um, drawn down from the top edge |
| PMOS diffusion | y = 2.06 to 3.3 um, drawn up from the bottom edge |
| gate pitch | 0.48 um; poly lines and diffusion contacts on x = k * 0.48 um |
| gate contacts | in the channel between the bands, centred on y = 1.75 um |
| Metal2 grid | horizontal tracks on y = k * 0.42 um |
| CLK spine | Metal2, 0.2 um wide, on track 4 (y = 1.68 um) |
| MC spine | Metal2, 0.2 um wide, on track 5 (y = 2.1 um) |
| spine ends | 0.105 um short of each cell side, half the Metal2 space Mn.b |

The band edges keep the NWell clearances NW.c and NW.d of 0.31 um and the pSD gate clearances pSD.i and pSD.j of 0.3 um. `ulsca.template.check()` refuses numbers that break them.
