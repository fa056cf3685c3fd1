"""ulsca_div23_merged: the merged-NOR TSPC 2/3 prescaler slice, constant widths."""

from ulsca import template
from ulsca.draw import Slice
from ulsca.pcells.base import SlicePCell
from ulsca.pcells.blocks import Inverter, NorTspc, Tspc, jog_high, jog_low, prescaler_output

flop_one = {role: role[:2] + "1" + role[2:] for role in Tspc.roles}
flop_two = {role: role[:2] + "2" + role[2:] for role in NorTspc.roles}
out_track = 6
link_track = 7


class Div23Merged(SlicePCell):
    sites = 18
    devices = {
        **{name: (name[1].lower(), "1.0u" if name[1] == "P" else "0.6u", "0.13u") for name in (*flop_one.values(), *flop_two.values())},
        "MN16": ("n", "0.6u", "0.13u"),
        "MP51": ("p", "1.0u", "0.13u"), "MN51": ("n", "0.6u", "0.13u"),
    }

    def draw(self, canvas):
        body = Slice(canvas, self.sizes(), self.kinds())

        # flip-flop 1 with the MC NMOS on S3, flip-flop 2 with its NOR input stage, and the output inverter
        first = Tspc(body, flop_one, {"D": "OUT", "S1": "S1A", "S2": "S2A", "QN": "S3"}, s2_pad="high", mc="MN16").place(0.0)
        second = NorTspc(body, flop_two, {"A": "S3", "S1": "S1B", "S2": "S2B", "Q": "Q2"}, clock_line="MN14", q_track=link_track).place()
        ends = max(row[-1][-1].x for row in body.rows.values())
        inverter = Inverter(body, "MN51", "MP51", {"Y": "OUT"}).place(after=ends + template.diffusion_break)
        body.diffusion()

        pads = {}
        for part in (first, second, inverter):
            pads.update(part.pads())
        body.poly(pads, first.bridges() + second.bridges())
        canvas.spine(template.clk_track, "CLK")
        canvas.spine(template.mc_track, "MC")
        first.wire(canvas)
        q2 = second.wire(canvas)
        out = inverter.wire(canvas)
        pad = body.pads

        # S3: flip-flop 1's output jog on through the channel to the gate of MN21
        canvas.metal1(body.strip("p", "S3")[0], jog_low, pad["MN21"][0], jog_high)

        # Q2: flip-flop 2's output jog on through the channel to the inverter
        canvas.metal1(q2[0], jog_low, pad["MN51"][0], jog_high)

        # OUT: the inverter's output on Metal2 back to flip-flop 1's D strip
        prescaler_output(canvas, out, pad["MN11"][0], out_track)
