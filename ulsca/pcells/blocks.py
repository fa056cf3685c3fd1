"""Device groups that several slices share: the TSPC flip-flop, NOR2 and inverter, placed from a track offset."""

from ulsca import rules, template
from ulsca.draw import pad_span

low_y = template.track_y(2)
mid_y = template.track_y(3)
high_y = template.track_y(6)
top_y = template.track_y(7)
clk_y = template.track_y(template.clk_track)
mc_y = template.track_y(template.mc_track)
strip_half = rules.metal1_width / 2


def x(track):
    return template.column_x(track)


class Tspc:
    """TSPC flip-flop on tracks origin+1 to origin+11; roles MP1..MN5 map to the slice's device names."""

    roles = ("MP1", "MP2", "MN1", "MP3", "MN2", "MN3", "MP4", "MN4", "MN5")
    tracks = 11

    def __init__(self, origin, names=None):
        self.origin = origin
        self.names = names or {role: role for role in self.roles}

    def t(self, k):
        return self.origin + k

    def chains(self):
        name = self.names
        o = self.origin
        nmos = [
            (o + 1, [("c", "S1"), ("g", name["MN1"]), ("c", "VSS"), ("g", name["MN3"]), ("g", name["MN2"]), ("c", "S2")]),
            (o + 8, [("c", "VSS"), ("g", name["MN5"]), ("g", name["MN4"]), ("c", "QN")]),
        ]
        pmos = [
            (o + 1, [("c", "VDD"), ("g", name["MP1"]), ("d", None), ("g", name["MP2"]), ("c", "S1")]),
            (o + 7, [("c", "QN"), ("g", name["MP4"]), ("c", "VDD"), ("g", name["MP3"]), ("c", "S2")]),
        ]
        return nmos, pmos

    def wire(self, canvas, body, d_low=None):
        t = self.t
        pad_low, pad_high = pad_span()

        # supplies
        body.to_rail("n", t(3))
        body.to_rail("n", t(8))
        body.to_rail("p", t(1))
        body.to_rail("p", t(9))

        # S1: nmos drain, pmos drain and the gate of MN2
        canvas.via1(x(t(1)), low_y)
        canvas.metal1(x(t(1)), low_y, body.strip("n", t(1))[2])
        canvas.metal2(low_y, x(t(1)), x(t(5)))
        canvas.via1(x(t(5)), low_y)
        canvas.metal1(x(t(5)), low_y, body.strip("p", t(5))[2])

        # S2: nmos drain, pmos drain and the gates of MP4 and MN5
        canvas.metal1(x(t(6)), body.strip("n", t(6))[1], high_y)
        canvas.via1(x(t(6)), high_y)
        canvas.metal2(high_y, x(t(6)), x(t(11)))
        canvas.via1(x(t(11)), high_y)
        canvas.rect("Metal1", x(t(8)), pad_low, x(t(9)), pad_high)
        canvas.metal1(x(t(8)), pad_low, high_y)
        canvas.via1(x(t(8)), high_y)

        # QN: pmos drain and nmos drain
        canvas.metal1(x(t(7)), low_y, body.strip("p", t(7))[2])
        canvas.via1(x(t(7)), low_y)
        canvas.metal2(low_y, x(t(7)), x(t(11)))
        canvas.via1(x(t(11)), low_y)
        canvas.metal1(x(t(11)), low_y, body.strip("n", t(11))[2])

        # CLK gates under the spine
        canvas.via1(x(t(4)), clk_y, along="x")
        canvas.via1(x(t(10)), clk_y, along="x")

        # D runs up the pmos row, clear of the flip-flop's own metal2, or down to a via on the track below CLK
        top = template.pmos_bottom + 0.9
        low = pad_low if d_low is None else d_low
        canvas.metal1(x(t(2)), low, top)
        return {"D": (t(2), pad_low, top), "QN": (t(7), low_y, body.strip("p", t(7))[2])}


class Nor2:
    """NOR2 on tracks origin+1 to origin+5: nmos Y|A|VSS|B|Y or VSS|A|Y|B|VSS, pmos with a plain node between the gates."""

    tracks = 5

    def __init__(self, origin, nmos_a, nmos_b, pmos_a, pmos_b, nets, outer_vss=False, pmos_vdd_left=True):
        self.origin = origin
        self.devices = (nmos_a, nmos_b, pmos_a, pmos_b)
        self.nets = nets
        self.outer_vss = outer_vss
        self.pmos_vdd_left = pmos_vdd_left

    def chains(self):
        nmos_a, nmos_b, pmos_a, pmos_b = self.devices
        y = self.nets["Y"]
        o = self.origin
        if self.outer_vss:
            nmos = [(o + 1, [("c", "VSS"), ("g", nmos_a), ("c", y), ("g", nmos_b), ("c", "VSS")])]
        else:
            nmos = [(o + 1, [("c", y), ("g", nmos_a), ("c", "VSS"), ("g", nmos_b), ("c", y)])]
        ends = ("VDD", y) if self.pmos_vdd_left else (y, "VDD")
        pmos = [(o + 1, [("c", ends[0]), ("g", pmos_a), ("d", None), ("g", pmos_b), ("c", ends[1])])]
        return nmos, pmos
