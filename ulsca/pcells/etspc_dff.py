"""ulsca_etspc_dff: the E-TSPC flip-flop slice."""

import math

from ulsca import rules, template
from ulsca.draw import Contact, Gate, Slice, grid, strip_half, via_half
from ulsca.pcells.base import SlicePCell
from ulsca.pcells.blocks import clk_pad_half, clk_y, cross, jog_high, jog_low, pad_metal_high, strip_to_clk_pad, strip_to_via

pad_low = rules.contact / 2 + rules.metal1_endcap


class EtspcDff(SlicePCell):
    sites = 8
    devices = {
        "MP1": ("p", "0.3u", "0.3u"), "MN1": ("n", "0.15u", "0.13u"),
        "MP2": ("p", "1.24u", "0.13u"), "MN2": ("n", "0.15u", "0.3u"),
        "MP3": ("p", "1.24u", "0.13u"), "MN3": ("n", "0.15u", "0.3u"),
    }

    def draw(self, canvas):
        body = Slice(canvas, self.sizes(), self.kinds())

        # stage 1, S1 straight across the channel
        # MP1 sits 20 nm past its pitch so that the CLK via beside the S1 strip clears the corner of the VSS strip
        p1 = body.chain("p", ["VDD", Gate("MP1", 0.02), "S1"])
        n1 = body.chain("n", ["VSS", Gate("MN1", at=p1["S1"] - body.pitch("n", Gate("MN1"), Contact("S1"))), "S1"])

        # stages 2 and 3, S2 and QN straight across the channel, MN3 clear of the QN strip for its CLK pad
        n2 = body.chain("n", ["S2", "MN2", "VSS"])
        n3 = body.chain("n", ["QN", Gate("MN3", strip_to_clk_pad - body.pitch("n", Contact("QN"), Gate("MN3"))), "VSS"])
        p2 = body.chain("p", ["S2", "MP2", "VDD", "MP3", Contact("QN", at=n3["QN"])], after=n2["S2"])
        body.diffusion()

        # MP1 takes CLK from a pad over its short diffusion, MP2 over a poly bridge in the channel
        s1_run = template.low_pad_y - rules.contact / 2 + 2 * via_half + rules.metal1_space + strip_half
        mn2_right = body.gates["MN2"] + body.l["MN2"] / 2
        pads = {
            "MP1": (body.gates["MP1"], "high"),
            "MN1": (n1["VSS"] + strip_half + rules.metal1_space + pad_low, "low"),
            "MN2": (n2["VSS"] - strip_half - rules.metal1_space - pad_low, "low", s1_run),
            "MP3": (max(body.gates["MP3"] + template.pad_jog, mn2_right + rules.poly_space + template.gate_pad / 2), "channel"),
            "MN3": (body.gates["MN3"], "channel"),
        }
        body.poly(pads, [("channel", ("MP1", "MP2"))])
        canvas.spine(template.clk_track, "CLK")

        # S1: across the channel, and under the NMOS band to the gate of MN2
        n_s1, _ = cross(canvas, body, "S1", low=s1_run - strip_half)
        canvas.metal1(n_s1[0], s1_run - strip_half, body.pads["MN2"][0], s1_run + strip_half)

        # S2: across the channel and on to the gate of MP3
        cross(canvas, body, "S2")
        canvas.metal1(p2["S2"], jog_low, body.pads["MP3"][0], jog_high)

        # QN: across the channel
        x = n3["QN"]
        n_qn, p_qn = cross(canvas, body, "QN")
        canvas.pin("Metal1", "QN", x - strip_half, n_qn[1], x + strip_half, p_qn[2], x, template.gate_contact_y)

        # CLK: MP1's pad down to a via beside the S1 strip, MN3's pad onto the spine
        mp1 = body.pads["MP1"]
        via_x = p1["S1"] - strip_to_via
        canvas.metal1(mp1[0] - strip_half, clk_y, mp1[0] + strip_half, mp1[1])
        canvas.via1(via_x, clk_y)
        mn3 = body.pads["MN3"][0]
        canvas.via1(mn3, clk_y, along="x")
        canvas.metal1(mn3 - clk_pad_half, clk_y - via_half, mn3 + clk_pad_half, pad_metal_high + 0.01)

        # D: the pad under MN1, as tall as a via landing so that a router can reach it, and long enough for M1.d
        d = body.pads["MN1"]
        d_low, d_high = d[1] - rules.contact / 2, d[1] - rules.contact / 2 + 2 * via_half
        d_right = d[0] - pad_low + math.ceil(rules.metal1_area / (d_high - d_low) / grid) * grid
        canvas.metal1(d[0] - pad_low, d_low, d_right, d_high)
        canvas.pin("Metal1", "D", d[0] - pad_low, d_low, d_right, d_high, d[0], d[1])
