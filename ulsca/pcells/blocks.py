"""Device groups that several slices share, placed from an x position: the TSPC flip-flop, NOR2 and inverter."""

from ulsca import rules, template
from ulsca.draw import Contact, Gate, strip_half, via_half, via_reach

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


class Tspc:
    """TSPC flip-flop: stage 1 MP1 MP2 MN1, stage 2 MP3 MN2 MN3, stage 3 MP4 MN4 MN5.

    MP2 takes CLK over a poly bridge above the PMOS band from MP3, MN4 over one below the NMOS band
    from MN3, so the one CLK pad sits on the MP3 and MN3 line. S1 reaches the gate of MN2 under the
    NMOS band, and S2 reaches the MP4 and MN5 line on Metal2, with its pad in the channel or, with
    s2_pad 'high', over a PMOS short enough to leave the channel free for QN."""

    roles = ("MP1", "MP2", "MN1", "MP3", "MN2", "MN3", "MP4", "MN4", "MN5")
    s2_track = 7

    def __init__(self, body, names=None, nets=None, s2_pad="channel"):
        self.body = body
        self.s2_pad = s2_pad
        self.names = names or {role: role for role in self.roles}
        self.nets = {"D": "D", "S1": "S1", "S2": "S2", "QN": "QN", **(nets or {})}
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
        n3 = body.chain("n", [net["QN"], name["MN4"], name["MN5"], "VSS"])
        drop = strip_to_via - template.contacted_gate_pitch / 2
        vdd = (strip_to_via if self.s2_pad == "channel" else strip_to_pad) - template.contacted_gate_pitch / 2
        p3 = body.chain("p", [net["QN"], Gate(name["MP4"], drop), Contact("VDD", vdd)],
                        after=n3[name["MN5"]] - strip_to_via)
        self.at = {"p1": p1, "n1": n1, "n2": n2, "p2": p2, "n3": n3, "p3": p3}
        for p, n in (("MP1", "MN1"), ("MP3", "MN3"), ("MP4", "MN5")):
            if abs(body.gates[name[p]] - body.gates[name[n]]) > 1e-6:
                raise ValueError(f"{name[p]} and {name[n]} are off one line")
        return self

    def pads(self):
        gates, name = self.body.gates, self.names
        return {
            name["MN1"]: (gates[name["MN1"]] - template.pad_jog, "channel"),
            name["MN3"]: (self.at["p2"][self.nets["S2"]] + strip_to_clk_pad, "channel"),
            **({name["MN5"]: (gates[name["MN4"]] + line_to_pad, "channel")} if self.s2_pad == "channel" else {name["MP4"]: (gates[name["MP4"]], "high")}),
            name["MN2"]: (gates[name["MN3"]] - line_to_pad, "low"),
        }

    def bridges(self):
        name = self.names
        return [("top", (name["MP2"], name["MP3"])), ("bottom", (name["MN3"], name["MN4"]))]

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

        # CLK pad onto the spine, with the Metal1 area that M1.d asks of an island
        clk_x = pads[name["MN3"]][0]
        canvas.via1(clk_x, clk_y, along="x")
        canvas.metal1(clk_x - clk_pad_half, clk_y - via_half, clk_x + clk_pad_half, pad_metal_high + 0.01)

        # D strip from its pad up the PMOS band
        d_x = pads[name["MN1"]][0]
        d_top = d_top if d_top is not None else template.track_y(6) + via_reach
        canvas.metal1(d_x - strip_half, pad_metal_low, d_x + strip_half, d_top)
        return {"D": (d_x, pad_metal_low, d_top), "QN": (n_qn[0], n_qn[1], jog_high)}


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
        return self

    def pads(self):
        x = self.at["n"][self.nets["Y"]] - strip_to_strip
        return {self.nmos: (min(self.body.gates[self.nmos], x), "channel")}

    def wire(self, canvas):
        n_y, p_y = cross(canvas, self.body, self.nets["Y"])
        return n_y[0], n_y[1], p_y[2]
