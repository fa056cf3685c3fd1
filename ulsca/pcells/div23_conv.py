"""ulsca_div23_conv: the conventional TSPC 2/3 prescaler slice, constant widths."""

from ulsca import template
from ulsca.draw import Row, Slice, pad_span
from ulsca.pcells.base import SlicePCell
from ulsca.pcells.blocks import Tspc, clk_y, high_y, low_y, mc_y, mid_y, strip_half, top_y, x

flop_one = {role: role[:2] + "1" + role[2:] for role in Tspc.roles}
flop_two = {role: role[:2] + "2" + role[2:] for role in Tspc.roles}


class Div23Conv(SlicePCell):
    sites = 38
    devices = {
        **{name: (name[1].lower(), "1.0u" if name[1] == "P" else "0.6u", "0.13u") for name in (*flop_one.values(), *flop_two.values())},
        "MP31": ("p", "1.0u", "0.13u"), "MP32": ("p", "1.0u", "0.13u"), "MN31": ("n", "0.6u", "0.13u"), "MN32": ("n", "0.6u", "0.13u"),
        "MP41": ("p", "1.0u", "0.13u"), "MP42": ("p", "1.0u", "0.13u"), "MN41": ("n", "0.6u", "0.13u"), "MN42": ("n", "0.6u", "0.13u"),
        "MP51": ("p", "1.0u", "0.13u"), "MN51": ("n", "0.6u", "0.13u"),
    }

    def draw(self, canvas):
        body = Slice(canvas, self.sizes(), self.kinds())
        first = Tspc(0, flop_one)
        second = Tspc(26, flop_two)
        nmos, pmos = [], []
        for flop in (first, second):
            n, p = flop.chains()
            nmos += n
            pmos += p

        # NOR1 (Q1, MC) with the output inverter (Q2) on its right, NOR2 (OUT, N1)
        nmos += [
            (13, [("c", "VSS"), ("g", "MN32"), ("c", "N1"), ("g", "MN31"), ("c", "VSS"), ("g", "MN51"), ("c", "OUT")]),
            (21, [("c", "D2"), ("g", "MN41"), ("c", "VSS"), ("g", "MN42"), ("c", "D2")]),
        ]
        pmos += [
            (13, [("c", "N1"), ("g", "MP32"), ("d", None), ("g", "MP31"), ("c", "VDD"), ("g", "MP51"), ("c", "OUT")]),
            (21, [("c", "VDD"), ("g", "MP41"), ("d", None), ("g", "MP42"), ("c", "D2")]),
        ]
        body.diffusion(Row("n", nmos))
        body.diffusion(Row("p", pmos))
        body.poly()

        canvas.spine(template.clk_track, "CLK")
        canvas.spine(template.mc_track, "MC")
        via_top = top_y + 0.145
        first.wire(canvas, body, d_low=mid_y - 0.145)
        second.wire(canvas, body, d_low=mid_y - 0.145)
        pad_low, pad_high = pad_span()

        # supplies
        for track in (13, 17, 23):
            body.to_rail("n", track)
        for track in (17, 21):
            body.to_rail("p", track)

        # MC gate of NOR1
        canvas.metal1(x(14), pad_low, mc_y + 0.145)
        canvas.via1(x(14), mc_y)

        # N1: NOR1 drains to the N1 gate of NOR2
        canvas.via1(x(13), high_y)
        canvas.metal1(x(15), body.strip("n", 15)[1], high_y)
        canvas.via1(x(15), high_y)
        canvas.metal2(high_y, x(13), x(24))
        canvas.metal1(x(24), pad_low, high_y + 0.145)
        canvas.via1(x(24), high_y)

        # Q1 and Q2 are dynamic, so they run on the top track, away from the CLK spine
        # Q1: flip-flop 1 output to NOR1
        canvas.metal1(x(7), low_y, via_top)
        canvas.via1(x(7), top_y)
        canvas.metal2(top_y, x(7), x(16))
        canvas.metal1(x(16), pad_low, via_top)
        canvas.via1(x(16), top_y)

        # Q2: flip-flop 2 output to the inverter
        canvas.metal1(x(18), pad_low, via_top)
        canvas.via1(x(18), top_y)
        canvas.metal2(top_y, x(18), x(33))
        canvas.metal1(x(33), low_y, via_top)
        canvas.via1(x(33), top_y)

        # OUT: inverter drains to D of flip-flop 1 and the OUT gate of NOR2; the strip reaches down to a free metal2 track for pin access
        out_low, out_high = low_y - 0.145, body.strip("p", 19)[2]
        canvas.metal1(x(19), out_low, out_high)
        canvas.via1(x(19), mid_y)
        canvas.metal2(mid_y, x(2), x(22))
        canvas.via1(x(2), mid_y)
        canvas.metal1(x(22), mid_y - 0.145, pad_high)
        canvas.via1(x(22), mid_y)
        canvas.pin("Metal1", "OUT", x(19) - strip_half, out_low, x(19) + strip_half, out_high, x(19), template.gate_contact_y)

        # D2: NOR2 drains to D of flip-flop 2
        canvas.metal1(x(25), low_y, body.strip("p", 25)[2])
        canvas.via1(x(21), low_y)
        canvas.metal1(x(21), low_y, body.strip("n", 21)[2])
        canvas.metal2(low_y, x(21), x(25))
        canvas.via1(x(25), low_y)
        canvas.via1(x(25), mid_y)
        canvas.metal2(mid_y, x(25), x(28))
        canvas.via1(x(28), mid_y)
