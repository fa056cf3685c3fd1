"""ulsca_tspc_dff: the TSPC flip-flop slice."""

from ulsca import template
from ulsca.draw import Row, Slice, pad_span
from ulsca.pcells.base import SlicePCell

low_track = 2
clk_track = template.clk_track
high_track = 6


class TspcDff(SlicePCell):
    sites = 12
    devices = {
        "MP1": ("p", "1.12u", "0.13u"), "MP2": ("p", "1.12u", "0.13u"), "MN1": ("n", "0.74u", "0.13u"),
        "MP3": ("p", "1.12u", "0.13u"), "MN2": ("n", "0.74u", "0.13u"), "MN3": ("n", "0.74u", "0.13u"),
        "MP4": ("p", "1.12u", "0.13u"), "MN4": ("n", "0.74u", "0.13u"), "MN5": ("n", "0.74u", "0.13u"),
    }

    def draw(self, canvas):
        body = Slice(canvas, self.sizes(), self.kinds())
        nmos = Row("n", [
            (1, [("c", "S1"), ("g", "MN1"), ("c", "VSS"), ("g", "MN3"), ("g", "MN2"), ("c", "S2")]),
            (8, [("c", "VSS"), ("g", "MN5"), ("g", "MN4"), ("c", "QN")]),
        ])
        pmos = Row("p", [
            (1, [("c", "VDD"), ("g", "MP1"), ("d", None), ("g", "MP2"), ("c", "S1")]),
            (7, [("c", "QN"), ("g", "MP4"), ("c", "VDD"), ("g", "MP3"), ("c", "S2")]),
        ])
        body.diffusion(nmos)
        body.diffusion(pmos)
        body.poly()

        x = template.column_x
        low = template.track_y(low_track)
        high = template.track_y(high_track)
        pad_low, pad_high = pad_span()

        # supplies
        body.to_rail("n", 3)
        body.to_rail("n", 8)
        body.to_rail("p", 1)
        body.to_rail("p", 9)

        # S1: nmos drain at 1, pmos drain at 5, gate of MN2 at 5
        canvas.via1(x(1), low)
        canvas.metal1(x(1), low, body.strip("n", 1)[2])
        canvas.metal2(low, x(1), x(5))
        canvas.via1(x(5), low)
        canvas.metal1(x(5), low, body.strip("p", 5)[2])

        # S2: nmos drain at 6, pmos drain at 11, gates of MP4 at 8 and MN5 at 9
        canvas.metal1(x(6), body.strip("n", 6)[1], high)
        canvas.via1(x(6), high)
        canvas.metal2(high, x(6), x(11))
        canvas.via1(x(11), high)
        canvas.rect("Metal1", x(8), pad_low, x(9), pad_high)
        canvas.metal1(x(8), pad_low, high)
        canvas.via1(x(8), high)

        # QN: pmos drain at 7, nmos drain at 11
        canvas.metal1(x(7), low, body.strip("p", 7)[2])
        canvas.via1(x(7), low)
        canvas.metal2(low, x(7), x(11))
        canvas.via1(x(11), low)
        canvas.metal1(x(11), low, body.strip("n", 11)[2])

        # CLK spine over the gates of MP2, MN3 at 4 and MP3, MN4 at 10
        canvas.spine(clk_track, "CLK")
        canvas.via1(x(4), template.track_y(clk_track), along="x")
        canvas.via1(x(10), template.track_y(clk_track), along="x")

        # D reaches up the pmos row so a via can land clear of the metal2 wiring
        d_top = template.pmos_bottom + 0.9
        canvas.metal1(x(2), pad_low, d_top)
        canvas.pin("Metal1", "D", x(2) - 0.08, pad_low, x(2) + 0.08, d_top, x(2), template.gate_contact_y)
        qn_top = body.strip("p", 7)[2]
        canvas.pin("Metal1", "QN", x(7) - 0.08, low, x(7) + 0.08, qn_top, x(7), template.gate_contact_y)
