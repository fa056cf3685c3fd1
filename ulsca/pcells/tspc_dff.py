"""ulsca_tspc_dff: the TSPC flip-flop slice."""

from ulsca import template
from ulsca.draw import Slice, strip_half
from ulsca.pcells.base import SlicePCell
from ulsca.pcells.blocks import Tspc


class TspcDff(SlicePCell):
    sites = 9
    devices = {
        "MP1": ("p", "1.12u", "0.13u"), "MP2": ("p", "1.12u", "0.13u"), "MN1": ("n", "0.74u", "0.13u"),
        "MP3": ("p", "1.12u", "0.13u"), "MN2": ("n", "0.74u", "0.13u"), "MN3": ("n", "0.74u", "0.13u"),
        "MP4": ("p", "1.12u", "0.13u"), "MN4": ("n", "0.74u", "0.13u"), "MN5": ("n", "0.74u", "0.13u"),
    }

    def draw(self, canvas):
        body = Slice(canvas, self.sizes(), self.kinds())
        flop = Tspc(body).place(0.0)
        body.diffusion()
        body.poly(flop.pads(), flop.bridges())
        canvas.spine(template.clk_track, "CLK")
        ends = flop.wire(canvas)
        for pin, (x, low, high) in ends.items():
            canvas.pin("Metal1", pin, x - strip_half, low, x + strip_half, high, x, (low + high) / 2)
