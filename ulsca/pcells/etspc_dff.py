"""ulsca_etspc_dff: the E-TSPC flip-flop slice."""

from ulsca import rules, template
from ulsca.draw import Row, Slice
from ulsca.pcells.base import SlicePCell

s1_track = 2
s2_track = 6


class EtspcDff(SlicePCell):
    sites = 12
    devices = {
        "MP1": ("p", "0.15u", "0.30u"), "MN1": ("n", "0.74u", "0.13u"),
        "MP2": ("p", "1.12u", "0.13u"), "MN2": ("n", "0.30u", "0.20u"),
        "MP3": ("p", "1.12u", "0.13u"), "MN3": ("n", "0.30u", "0.20u"),
    }

    def draw(self, canvas):
        body = Slice(canvas, self.sizes(), self.kinds())
        pmos = Row("p", [
            (1, [("c", "S2"), ("g", "MP2"), ("c", "VDD"), ("g", "MP1"), ("c", "S1")]),
            (7, [("c", "VDD"), ("g", "MP3"), ("c", "QN")]),
        ])
        nmos = Row("n", [
            (2, [("c", "S2"), ("g", "MN2"), ("c", "VSS"), ("g", "MN1"), ("c", "S1")]),
            (9, [("c", "QN"), ("g", "MN3"), ("c", "VSS")]),
        ])
        body.diffusion(nmos)
        body.diffusion(pmos)
        body.poly()

        x = template.column_x
        s1_y = template.track_y(s1_track)
        s2_y = template.track_y(s2_track)
        clk_y = template.track_y(template.clk_track)
        half = rules.metal1_width / 2

        # supplies
        body.to_rail("p", 3)
        body.to_rail("p", 7)
        body.to_rail("n", 4)
        body.to_rail("n", 11)

        # S2: pmos drain at 1 drops to the nmos drain at 2, gate of MP3 at 8
        p1 = body.strip("p", 1)
        n2 = body.strip("n", 2)
        jog = (n2[1] + n2[2]) / 2
        canvas.metal1(x(1), jog - half, p1[2])
        canvas.rect("Metal1", x(1) - half, jog - half, x(2) + half, jog + half)
        canvas.via1(x(1), s2_y)
        canvas.metal2(s2_y, x(1), x(8))
        canvas.metal1(x(8), template.gate_contact_y, s2_y)
        canvas.via1(x(8), s2_y)

        # S1: nmos drain at 6 rises to the pmos drain at 5, gate of MN2 at 3; kept off the track next to CLK
        s1_low = s1_y - rules.via1 / 2 - rules.metal1_via1_endcap
        p5 = body.strip("p", 5)
        n6 = body.strip("n", 6)
        canvas.metal1(x(6), s1_low, p5[1] + 2 * half)
        canvas.rect("Metal1", x(5) - half, p5[1], x(6) + half, p5[1] + 2 * half)
        canvas.via1(x(6), s1_y)
        canvas.metal2(s1_y, x(3), x(6))
        canvas.metal1(x(3), s1_low, template.gate_contact_y)
        canvas.via1(x(3), s1_y)

        # QN: one strip through the channel
        qn_low, qn_high = body.strip("n", 9)[1], body.strip("p", 9)[2]
        canvas.metal1(x(9), qn_low, qn_high)
        canvas.pin("Metal1", "QN", x(9) - half, qn_low, x(9) + half, qn_high, x(9), template.gate_contact_y)

        # CLK spine over the gates of MP2, MP1 and MN3
        canvas.spine(template.clk_track, "CLK")
        for track in (2, 4, 10):
            canvas.via1(x(track), clk_y, along="x")

        # D reaches down the nmos row to a via site on the track below CLK, clear of the S1 wiring
        d_low = template.track_y(3) - rules.via1 / 2 - rules.metal1_via1_endcap
        canvas.metal1(x(5), d_low, template.gate_contact_y)
        canvas.pin("Metal1", "D", x(5) - half, d_low, x(5) + half, template.gate_contact_y + 0.08, x(5), template.gate_contact_y)
