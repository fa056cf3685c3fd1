"""The slices as KLayout PCells, registered in the library ulsca."""

import klayout.db as db

from ulsca.pcells.div23_conv import Div23Conv
from ulsca.pcells.div23_merged import Div23Merged
from ulsca.pcells.etspc_dff import EtspcDff
from ulsca.pcells.tspc_dff import TspcDff

cells = {"ulsca_tspc_dff": TspcDff, "ulsca_etspc_dff": EtspcDff, "ulsca_div23_conv": Div23Conv,
         "ulsca_div23_merged": Div23Merged}


class Library(db.Library):
    def __init__(self):
        self.description = "Ulsca slices for IHP SG13G2"
        for name, declaration in cells.items():
            self.layout().register_pcell(name, declaration())
        self.register("ulsca")


library = None


def register():
    global library
    if library is None:
        library = Library()
    return library
