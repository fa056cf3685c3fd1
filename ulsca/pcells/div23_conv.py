"""ulsca_div23_conv: the conventional TSPC 2/3 prescaler slice, constant widths."""

from ulsca import template
from ulsca.draw import Slice
from ulsca.pcells.base import SlicePCell
from ulsca.pcells.blocks import Inverter, Nor2, Tspc, jog_high, jog_low, prescaler_output

flop_one = {role: role[:2] + "1" + role[2:] for role in Tspc.roles}
flop_two = {role: role[:2] + "2" + role[2:] for role in Tspc.roles}
out_track = 6
link_track = 7


class Div23Conv(SlicePCell):
    sites = 25
    devices = {
        **{name: (name[1].lower(), "1.0u" if name[1] == "P" else "0.6u", "0.13u") for name in (*flop_one.values(), *flop_two.values())},
        "MP31": ("p", "1.0u", "0.13u"), "MP32": ("p", "1.0u", "0.13u"), "MN31": ("n", "0.6u", "0.13u"), "MN32": ("n", "0.6u", "0.13u"),
        "MP41": ("p", "1.0u", "0.13u"), "MP42": ("p", "1.0u", "0.13u"), "MN41": ("n", "0.6u", "0.13u"), "MN42": ("n", "0.6u", "0.13u"),
        "MP51": ("p", "1.0u", "0.13u"), "MN51": ("n", "0.6u", "0.13u"),
    }

    def draw(self, canvas):
        body = Slice(canvas, self.sizes(), self.kinds())

        # flip-flop 1, NOR1 (Q1, MC), NOR2 (OUT, N1), flip-flop 2 and the output inverter, left to right
        first = Tspc(body, flop_one, {"D": "OUT", "S1": "S1A", "S2": "S2A", "QN": "Q1"}, s2_pad="high").place(0.0)
        nor1 = Nor2(body, ("MN31", "MN32"), ("MP31", "MP32"), {"Y": "N1"}, "low", template.mc_track).place()
        nor2 = Nor2(body, ("MN41", "MN42"), ("MP41", "MP42"), {"Y": "D2"}, "high", link_track, a_track=out_track).place()
        second = Tspc(body, flop_two, {"D": "D2", "S1": "S1B", "S2": "S2B", "QN": "Q2"}, s2_pad="high").place(0.0)
        inverter = Inverter(body, "MN51", "MP51", {"Y": "OUT"}).place()
        body.diffusion()

        pads = {}
        for part in (first, nor1, nor2, second, inverter):
            pads.update(part.pads())
        body.poly(pads, first.bridges() + second.bridges())
        canvas.spine(template.clk_track, "CLK")
        canvas.spine(template.mc_track, "MC")
        first.wire(canvas)
        second.wire(canvas, d_top=jog_high)
        nor1.wire(canvas)
        nor2.wire(canvas)
        out = inverter.wire(canvas)
        pad = body.pads

        # Q1: flip-flop 1's output jog on through the channel to the gate of MN31
        canvas.metal1(body.strip("p", "Q1")[0], jog_low, pad["MN31"][0], jog_high)

        # N1: NOR1's output on Metal2 to the pad over MP42
        link_y = template.track_y(link_track)
        n1 = body.strip("p", "N1")
        canvas.via1(n1[0], link_y)
        canvas.metal2(link_y, n1[0], pad["MP42"][0])

        # D2: NOR2's output jog on through the channel to the D pad of flip-flop 2
        canvas.metal1(body.strip("p", "D2")[0], jog_low, pad["MN21"][0], jog_high)

        # Q2: flip-flop 2's output jog on through the channel to the inverter
        canvas.metal1(body.strip("p", "Q2")[0], jog_low, pad["MN51"][0], jog_high)

        # OUT: the inverter's output on Metal2 back to NOR2's A pad and flip-flop 1's D strip
        prescaler_output(canvas, out, pad["MN11"][0], out_track)
