"""ulsca_tspc_dff: the TSPC flip-flop slice."""

from ulsca import template
from ulsca.draw import Row, Slice
from ulsca.pcells.base import SlicePCell
from ulsca.pcells.blocks import Tspc, strip_half, x


class TspcDff(SlicePCell):
    sites = 12
    devices = {
        "MP1": ("p", "1.12u", "0.13u"), "MP2": ("p", "1.12u", "0.13u"), "MN1": ("n", "0.74u", "0.13u"),
        "MP3": ("p", "1.12u", "0.13u"), "MN2": ("n", "0.74u", "0.13u"), "MN3": ("n", "0.74u", "0.13u"),
        "MP4": ("p", "1.12u", "0.13u"), "MN4": ("n", "0.74u", "0.13u"), "MN5": ("n", "0.74u", "0.13u"),
    }

    def draw(self, canvas):
        body = Slice(canvas, self.sizes(), self.kinds())
        flop = Tspc(0)
        nmos, pmos = flop.chains()
        body.diffusion(Row("n", nmos))
        body.diffusion(Row("p", pmos))
        body.poly()

        canvas.spine(template.clk_track, "CLK")
        ends = flop.wire(canvas, body)
        for pin, (track, low, high) in ends.items():
            canvas.pin("Metal1", pin, x(track) - strip_half, low, x(track) + strip_half, high, x(track), template.gate_contact_y)
