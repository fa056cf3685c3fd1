"""Device groups that several slices share, placed from an x position: the TSPC flip-flops, NOR2 and inverter."""

import math

from ulsca import rules, template
from ulsca.draw import Contact, Gate, grid, snap, strip_half, via_half, via_reach

pad_y = template.gate_contact_y
jog_low, jog_high = pad_y - strip_half, pad_y + strip_half
pad_metal_low = pad_y - rules.contact / 2 - rules.metal1_endcap
pad_metal_high = pad_y + rules.contact / 2 + rules.metal1_endcap
low_run = (template.low_run, template.low_run + rules.metal1_width)
clk_y = template.track_y(template.clk_track)
clk_pad_half = rules.via1 / 2 + rules.metal1_via1_endcap

# least centre distances in the channel and the bands, from Metal1 and poly spacing
strip_to_strip = rules.metal1_width + rules.metal1_space
strip_to_clk_pad = strip_half + rules.metal1_space + clk_pad_half
strip_to_via = strip_half + rules.metal1_space + via_half
line_to_pad = rules.gate_length_min / 2 + rules.poly_space + template.gate_pad / 2
pad_half_low = rules.contact / 2 + rules.metal1_endcap
strip_to_pad = strip_half + rules.metal1_space + pad_half_low

# two lines joined by a channel bridge but on other columns keep Gat.b across the corners of the bridge
bridge_corner = math.ceil(math.sqrt(rules.poly_space ** 2 - rules.gate_length_min ** 2) / grid - 1e-9) * grid


def join(canvas, via_x, via_y, pad_x, pad_y, along="y"):
    """Metal1 from a via's landing to a gate pad under or over a band, across their whole common width,
    so that no notch is left between them."""
    via = via_half if along == "y" else clk_pad_half
    x1, x2 = max(via_x - via, pad_x - pad_half_low), min(via_x + via, pad_x + pad_half_low)
    canvas.metal1(x1, min(via_y, pad_y), x2, max(via_y, pad_y))


def cross(canvas, body, net, low=None, high=None):
    """Metal1 from a net's NMOS contact strip through the channel to its PMOS strip, jogging along the pad row
    where the two differ in x; low and high carry the NMOS strip down and the PMOS strip up. Returns both strips."""
    n, p = body.strip("n", net), body.strip("p", net)
    canvas.metal1(n[0] - strip_half, n[1] if low is None else low, n[0] + strip_half, jog_high)
    canvas.metal1(p[0] - strip_half, jog_low, p[0] + strip_half, p[2] if high is None else high)
    canvas.metal1(min(n[0], p[0]) - strip_half, jog_low, max(n[0], p[0]) + strip_half, jog_high)
    return n, p


def prescaler_output(canvas, out, d_x, track):
    """OUT of a prescaler: the inverter's output strip out = (x, bottom, top) on Metal2 back to flip-flop 1's D strip
    at d_x, with both the strip and the Metal2 as pins, so that a router reaches OUT from above, clear of the spines."""
    out_y = template.track_y(track)
    canvas.via1(out[0], out_y)
    canvas.metal2(out_y, d_x, out[0])
    canvas.via1(d_x, out_y)
    canvas.pin("Metal1", "OUT", out[0] - strip_half, out[1], out[0] + strip_half, out[2], out[0], template.gate_contact_y)
    half = rules.metal2_width / 2
    canvas.pin("Metal2", "OUT", d_x - via_reach, out_y - half, out[0] + via_reach, out_y + half, (d_x + out[0]) / 2, out_y)


class Tspc:
    """TSPC flip-flop: stage 1 MP1 MP2 MN1, stage 2 MP3 MN2 MN3, stage 3 MP4 MN4 MN5.

    MP2 takes CLK over a poly bridge above the PMOS band from MP3, MN4 over one below the NMOS band
    from MN3, so the one CLK pad sits on the MP3 and MN3 line. S1 reaches the gate of MN2 under the
    NMOS band, and S2 reaches the MP4 and MN5 line on Metal2, with its pad in the channel or, with
    s2_pad 'high', over a PMOS short enough to leave the channel free for QN.

    With mc, the name of an NMOS from QN to VSS, stage 3's NMOS chain reads VSS | mc | QN | MN4 | MN5 | VSS
    and goes on from stage 2's VSS contact. The mc pad lies under the NMOS band, reached from the Metal2
    track mc_track, and MN4 then takes CLK over a poly bridge in the channel."""

    roles = ("MP1", "MP2", "MN1", "MP3", "MN2", "MN3", "MP4", "MN4", "MN5")
    s2_track = 7

    def __init__(self, body, names=None, nets=None, s2_pad="channel", mc=None, mc_track=template.mc_track):
        self.body = body
        self.s2_pad = s2_pad
        self.names = names or {role: role for role in self.roles}
        self.nets = {"D": "D", "S1": "S1", "S2": "S2", "QN": "QN", **(nets or {})}
        self.mc = mc
        self.mc_y = template.track_y(mc_track)
        self.mc_pad = self.mc_via = None
        self.at = {}

    def place(self, left):
        body, name, net = self.body, self.names, self.nets
        edge = left + template.edge_contact
        d_space = strip_to_via + template.pad_jog

        # stage 1, with room over MP1 for the D strip
        p1 = body.chain("p", ["VDD", Gate(name["MP1"], d_space - template.contacted_gate_pitch / 2), name["MP2"], net["S1"]], after=edge)
        n1 = body.chain("n", ["VSS", name["MN1"], net["S1"]], after=p1[name["MP1"]] - template.contacted_gate_pitch / 2)

        # stage 2 right of the S1 jog, MP3 on the MN3 line
        n2 = body.chain("n", [Contact(net["S2"], low=low_run[1] + rules.metal1_space + rules.metal1_endcap), name["MN2"], name["MN3"], "VSS"],
                        after=p1[net["S1"]] + strip_to_strip)
        p2 = body.chain("p", [net["S2"], name["MP3"], "VDD"], after=n2[name["MN3"]] - template.contacted_gate_pitch / 2)

        # stage 3, with room over MP4 for the S2 drop
        if self.mc is None:
            n3 = body.chain("n", [net["QN"], name["MN4"], name["MN5"], "VSS"])
        else:
            n3 = self.place_mc(n2["VSS"], p2[net["S2"]] + strip_to_clk_pad)
        drop = strip_to_via - template.contacted_gate_pitch / 2
        vdd = (strip_to_via if self.s2_pad == "channel" else strip_to_pad) - template.contacted_gate_pitch / 2
        p3 = body.chain("p", [net["QN"], Gate(name["MP4"], drop), Contact("VDD", vdd)],
                        after=n3[name["MN5"]] - strip_to_via)
        self.at = {"p1": p1, "n1": n1, "n2": n2, "p2": p2, "n3": n3, "p3": p3}
        for p, n in (("MP1", "MN1"), ("MP3", "MN3"), ("MP4", "MN5")):
            if abs(body.gates[name[p]] - body.gates[name[n]]) > 1e-6:
                raise ValueError(f"{name[p]} and {name[n]} are off one line")
        return self

    def place_mc(self, vss, clk_pad):
        body, name, net = self.body, self.names, self.nets

        # the mc line keeps Gat.b from the CLK pad, its pad keeps M1.b from the VSS strip and MN4 Gat.b from that pad
        line = clk_pad + template.gate_pad / 2 + rules.poly_space + body.l[self.mc] / 2
        self.mc_pad = snap(vss + strip_to_pad)
        self.mc_via = snap(max(self.mc_pad, vss + strip_half + rules.metal1_space + clk_pad_half))
        mn4 = self.mc_pad + template.gate_pad / 2 + rules.poly_space + body.l[name["MN4"]] / 2
        qn_low = self.mc_y + via_half + rules.metal1_space + rules.metal1_endcap
        return body.chain("n", ["VSS", Gate(self.mc, at=line), Contact(net["QN"], low=qn_low), Gate(name["MN4"], at=mn4), name["MN5"], "VSS"])

    def pads(self):
        gates, name = self.body.gates, self.names
        return {
            name["MN1"]: (gates[name["MN1"]] - template.pad_jog, "channel"),
            name["MN3"]: (self.at["p2"][self.nets["S2"]] + strip_to_clk_pad, "channel"),
            **({name["MN5"]: (gates[name["MN4"]] + line_to_pad, "channel")} if self.s2_pad == "channel" else {name["MP4"]: (gates[name["MP4"]], "high")}),
            name["MN2"]: (gates[name["MN3"]] - line_to_pad, "low"),
            **({self.mc: (self.mc_pad, "low")} if self.mc is not None else {}),
        }

    def bridges(self):
        name = self.names
        clock = "bottom" if self.mc is None else "channel"
        return [("top", (name["MP2"], name["MP3"])), (clock, (name["MN3"], name["MN4"]))]

    def wire(self, canvas, d_top=None):
        body, name, net = self.body, self.names, self.nets
        pads = body.pads

        # S1: the jog through the channel, and under the NMOS band to the gate of MN2
        n_s1, _ = cross(canvas, body, net["S1"], low=low_run[0])
        canvas.metal1(n_s1[0], low_run[0], pads[name["MN2"]][0], low_run[1])

        # S2: the jog through the channel, and on Metal2 to the MP4 and MN5 line
        s2_y = template.track_y(self.s2_track)
        drop = body.gates[name["MP4"]]
        _, p_s2 = cross(canvas, body, net["S2"], high=s2_y)
        canvas.via1(p_s2[0], s2_y)
        canvas.metal2(s2_y, p_s2[0], drop)
        canvas.via1(drop, s2_y)
        if self.s2_pad == "channel":
            canvas.metal1(drop - strip_half, pad_metal_low, drop + strip_half, s2_y)
            canvas.metal1(drop, pad_metal_low, pads[name["MN5"]][0], pad_metal_high)
        else:
            join(canvas, drop, s2_y, *pads[name["MP4"]])

        # QN: the jog through the channel
        n_qn, _ = cross(canvas, body, net["QN"])

        # MC from its Metal2 track down to the pad under the band, the via clear of the VSS strip on its left
        if self.mc is not None:
            canvas.via1(self.mc_via, self.mc_y, along="x")
            join(canvas, self.mc_via, self.mc_y, *pads[self.mc], "x")

        # CLK pad onto the spine, with the Metal1 area that M1.d asks of an island
        clk_x = pads[name["MN3"]][0]
        canvas.via1(clk_x, clk_y, along="x")
        canvas.metal1(clk_x - clk_pad_half, clk_y - via_half, clk_x + clk_pad_half, pad_metal_high + 0.01)

        # D strip from its pad up the PMOS band
        d_x = pads[name["MN1"]][0]
        d_top = d_top if d_top is not None else template.track_y(6) + via_reach
        canvas.metal1(d_x - strip_half, pad_metal_low, d_x + strip_half, d_top)
        return {"D": (d_x, pad_metal_low, d_top), "QN": (n_qn[0], n_qn[1], jog_high)}


class NorTspc:
    """TSPC flip-flop whose stage 1 is a NOR2 of A and of the flip-flop's own output Q: stage 1 MP1 (A), MP2 (Q),
    MP3 (CLK) in series and MN1 (A), MN2 (Q) in parallel, stage 2 MP4 MN3 MN4, stage 3 MP5 MN5 MN6.

    Stage 2's NMOS stack stands mirrored (VSS | MN4 | MN3 | S2) and so does stage 3's (VSS | MN6 | MN5 | Q), so that
    S1 runs through the channel to a pad of MN3 and S2 from its straight crossing to a pad of the MP5 and MN6 line.
    The flip-flop has no CLK pad of its own: MP3 reaches MP4 over a poly bridge above the PMOS band and MN4 over
    one in the channel, and MN4 and MN5 hang on a deep bridge under the NMOS band from clock_line, a CLK line
    further left. A takes a pad in the channel at the left; Q reaches the pad over MP2 on Metal2 track q_track."""

    roles = ("MP1", "MP2", "MP3", "MN1", "MN2", "MP4", "MN3", "MN4", "MP5", "MN5", "MN6")

    def __init__(self, body, names, nets, clock_line, q_track=7):
        self.body = body
        self.names = names
        self.nets = {"A": "A", "S1": "S1", "S2": "S2", "Q": "Q", **nets}
        self.clock_line = clock_line
        self.q_y = template.track_y(q_track)
        self.at = {}

    def place(self):
        body, name, net = self.body, self.names, self.nets
        series = template.contacted_gate_pitch - template.series_gate_pitch

        # stage 1 goes on from the VDD and VSS contacts before it, MP2 on the MN2 line
        p1 = body.chain("p", ["VDD", name["MP1"], Gate(name["MP2"], series), name["MP3"], net["S1"]])
        n1 = body.chain("n", ["VSS", Gate(name["MN1"], at=body.gates[name["MP1"]]), net["S1"], name["MN2"], "VSS"])

        # MN4 clear of MP3 round the channel bridge, and S2 clear of the S1 pad beside MN3
        mn4 = snap(max(n1["VSS"] + body.pitch("n", Contact("VSS"), Gate(name["MN4"])),
                       body.gates[name["MP3"]] + body.l[name["MP3"]] / 2 + bridge_corner + body.l[name["MN4"]] / 2))
        self.s1_pad = snap(mn4 + body.l[name["MN4"]] / 2 + rules.poly_space + template.gate_pad / 2)
        n2 = body.chain("n", ["VSS", Gate(name["MN4"], at=mn4), name["MN3"], Contact(net["S2"], at=self.s1_pad + strip_to_strip)])

        # stages 2 and 3, S2 straight across the channel, MP5 on the MN6 line
        n3 = body.chain("n", ["VSS", name["MN6"], name["MN5"], net["Q"]])
        p2 = body.chain("p", [Contact(net["S2"], at=n2[net["S2"]]), name["MP4"], "VDD", Gate(name["MP5"], at=body.gates[name["MN6"]]), net["Q"]])
        self.at = {"p1": p1, "n1": n1, "n2": n2, "n3": n3, "p2": p2}
        for p, n in (("MP1", "MN1"), ("MP2", "MN2"), ("MP5", "MN6")):
            if abs(body.gates[name[p]] - body.gates[name[n]]) > 1e-6:
                raise ValueError(f"{name[p]} and {name[n]} are off one line")
        if abs(p2[net["S2"]] - n2[net["S2"]]) > 1e-6:
            raise ValueError(f"{net['S2']} does not cross the channel straight")
        return self

    def pads(self):
        gates, name, net, at = self.body.gates, self.names, self.nets, self.at
        pads = {
            name["MN1"]: (min(gates[name["MN1"]], at["n1"][net["S1"]] - strip_to_strip), "channel"),
            name["MP2"]: (min(gates[name["MP2"]], gates[name["MP3"]] - line_to_pad), "high"),
            name["MN3"]: (self.s1_pad, "channel"),
            name["MN6"]: (min(gates[name["MN6"]], at["p2"][net["Q"]] - strip_to_strip), "channel"),
        }
        if pads[name["MP2"]][0] < gates[name["MP1"]] + line_to_pad - 1e-6:
            raise ValueError(f"the pad of {name['MP2']} has no room between {name['MP1']} and {name['MP3']}")
        if pads[name["MN6"]][0] > gates[name["MN5"]] - line_to_pad + 1e-6:
            raise ValueError(f"the pad of {name['MN6']} has no room beside {name['MN5']}")
        return pads

    def bridges(self):
        name = self.names
        return [("top", (name["MP3"], name["MP4"])), ("channel", (name["MP3"], name["MN4"])),
                ("deep", (self.clock_line, name["MN4"], name["MN5"]))]

    def wire(self, canvas):
        body, name, net = self.body, self.names, self.nets
        pads = body.pads

        # S1: the jog through the channel, on to the pad of MN3
        _, p_s1 = cross(canvas, body, net["S1"])
        canvas.metal1(p_s1[0], jog_low, pads[name["MN3"]][0], jog_high)

        # S2: straight across the channel, and along it to the MP5 and MN6 line
        n_s2, _ = cross(canvas, body, net["S2"])
        canvas.metal1(n_s2[0], jog_low, pads[name["MN6"]][0], jog_high)

        # Q: the jog through the channel, and on Metal2 back to the pad over MP2
        n_q, p_q = cross(canvas, body, net["Q"])
        drop = pads[name["MP2"]][0]
        canvas.via1(p_q[0], self.q_y)
        canvas.metal2(self.q_y, drop, p_q[0])
        canvas.via1(drop, self.q_y)
        join(canvas, drop, self.q_y, *pads[name["MP2"]])
        return n_q


class Nor2:
    """NOR2 Y = not (A or B): NMOS VSS | A | Y | B | VSS, PMOS VDD | A | B | Y with A on the VDD side.

    A takes a pad in the channel at the left, reached through the channel or, with a_track, down from that
    Metal2 track over its PMOS. B takes a pad under the NMOS band (b_pad 'low') or over the PMOS band ('high'),
    reached from the Metal2 track b_track. Y jogs through the channel from its NMOS contact to its PMOS contact."""

    def __init__(self, body, nmos, pmos, nets, b_pad, b_track, a_track=None):
        self.body = body
        self.nmos = nmos
        self.pmos = pmos
        self.nets = nets
        self.b_pad = b_pad
        self.b_y = template.track_y(b_track)
        self.a_y = template.track_y(a_track) if a_track is not None else None
        self.at = {}

    def place(self, after=None):
        body, (na, nb), (pa, pb), net = self.body, self.nmos, self.pmos, self.nets
        # room over the A PMOS for a drop from Metal2 between the VDD strip and the jogged pad
        a_gap = strip_to_via + template.pad_jog - template.contacted_gate_pitch / 2 if self.a_y is not None else 0.0
        series = template.contacted_gate_pitch - template.series_gate_pitch
        # the B pad beside the outer contact keeps Gat.b from the A line's endcap
        b_gap = line_to_pad + strip_to_pad - 3 * template.contacted_gate_pitch / 2
        p_gap, n_gap = (b_gap, 0.0) if self.b_pad == "high" else (0.0, b_gap)
        p = body.chain("p", ["VDD", Gate(pa, a_gap), Gate(pb, series), Contact(net["Y"], p_gap)], after=after)
        y_low = self.b_y + via_half + rules.metal1_space + rules.metal1_endcap if self.b_pad == "low" else None
        n = body.chain("n", ["VSS", Gate(na, at=body.gates[pa]), Contact(net["Y"], low=y_low), nb, Contact("VSS", n_gap)])
        self.at = {"p": p, "n": n}
        if abs(body.gates[nb] - body.gates[pb]) > 1e-6:
            raise ValueError(f"{nb} and {pb} are off one line")
        return self

    def pads(self):
        body, (na, nb), net = self.body, self.nmos, self.nets
        y_n, y_p = self.at["n"][net["Y"]], self.at["p"][net["Y"]]
        a = min(body.gates[na], y_n - strip_to_strip)
        if self.b_pad == "low":
            vss = self.at["n"]["VSS"]
            return {na: (a, "channel"), nb: (vss - strip_half - rules.metal1_space - pad_half_low, "low")}
        return {na: (a, "channel"), self.pmos[1]: (y_p - strip_half - rules.metal1_space - pad_half_low, "high")}

    def wire(self, canvas):
        body, (na, nb) = self.body, self.nmos
        cross(canvas, body, self.nets["Y"])

        # B from its Metal2 track; under the band the via sits 20 nm left to clear the VSS strip
        b_x, b_pad_y = body.pads[nb if self.b_pad == "low" else self.pmos[1]]
        if self.b_pad == "low":
            via_x = b_x - 0.02
            canvas.via1(via_x, self.b_y, along="x")
        else:
            via_x = b_x
            canvas.via1(via_x, self.b_y)
        join(canvas, via_x, self.b_y, b_x, b_pad_y, "x" if self.b_pad == "low" else "y")

        # A down from its Metal2 track
        if self.a_y is not None:
            a_x = body.pads[na][0]
            canvas.via1(a_x, self.a_y)
            canvas.metal1(a_x - strip_half, jog_low, a_x + strip_half, self.a_y)
        return body.pads[na][0], b_x


class Inverter:
    """Inverter with its input pad in the channel and its output straight across the channel."""

    def __init__(self, body, nmos, pmos, nets):
        self.body = body
        self.nmos = nmos
        self.pmos = pmos
        self.nets = nets
        self.at = {}

    def place(self, after=None):
        body, net = self.body, self.nets
        p = body.chain("p", ["VDD", self.pmos, net["Y"]], after=after)
        n = body.chain("n", ["VSS", Gate(self.nmos, at=body.gates[self.pmos]), Contact(net["Y"], at=p[net["Y"]])])
        self.at = {"p": p, "n": n}
        if abs(body.gates[self.nmos] - body.gates[self.pmos]) > 1e-6:
            raise ValueError(f"{self.nmos} and {self.pmos} are off one line")
        return self

    def pads(self):
        x = self.at["n"][self.nets["Y"]] - strip_to_strip
        return {self.nmos: (min(self.body.gates[self.nmos], x), "channel")}

    def wire(self, canvas):
        n_y, p_y = cross(canvas, self.body, self.nets["Y"])
        return n_y[0], n_y[1], p_y[2]
