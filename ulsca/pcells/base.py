"""Common part of the slice PCells: one string parameter for W and for L of every device."""

import klayout.db as db

from ulsca.draw import Canvas, LayoutError, size_um


failures = []


class SlicePCell(db.PCellDeclarationHelper):
    sites = 0
    devices = {}

    def __init__(self):
        super().__init__()
        for device, (kind, w, l) in self.devices.items():
            self.param(f"w_{device}", self.TypeString, f"W of {device}", default=w)
            self.param(f"l_{device}", self.TypeString, f"L of {device}", default=l)

    def sizes(self):
        return {device: (getattr(self, f"w_{device}"), getattr(self, f"l_{device}")) for device in self.devices}

    def kinds(self):
        return {device: kind for device, (kind, _, _) in self.devices.items()}

    @classmethod
    def validate(cls, parameters):
        """Sizes in um from string parameters; raises LayoutError naming the first bad one."""
        unknown = set(parameters) - {f"{side}_{device}" for device in cls.devices for side in "wl"}
        if unknown:
            raise LayoutError(f"{cls.__name__} has no parameter {', '.join(sorted(unknown))}")
        sizes = {}
        for device, (kind, w, l) in cls.devices.items():
            sizes[device] = (size_um(parameters.get(f"w_{device}", w), f"w_{device}", kind),
                             size_um(parameters.get(f"l_{device}", l), f"l_{device}", kind, "L"))
        return sizes

    def display_text_impl(self):
        return self.__class__.__name__

    def produce_impl(self):
        # KLayout reports an error raised here and keeps the half-drawn cell, so the error is also kept for the build
        try:
            canvas = Canvas(self.layout, self.cell, self.sites)
            canvas.frame()
            self.draw(canvas)
        except Exception as error:
            failures.append(f"{self.__class__.__name__}: {error}")
            raise
