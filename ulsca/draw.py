"""Drawing on raw kit layers: rails, taps, wells, device rows, contacts, vias, spines and pins."""

import math

import klayout.db as db

from ulsca import rules, template
from ulsca.cdl import CdlError, length_um
from ulsca.layers import layers

dbu = 0.001
grid = 0.005
band = {"n": (template.nmos_bottom, template.nmos_top), "p": (template.pmos_bottom, template.pmos_top)}
width_min = {"n": rules.nmos_width_min, "p": rules.pmos_width_min}
contacted_height = rules.contact + 2 * rules.activ_contact_enclosure
gate_pad = 0.30
gate_pad_metal = 0.145


def clk_via_bottom():
    return template.track_y(template.clk_track) - rules.via1 / 2 - rules.metal1_via1_enclosure


nmos_contact_top = round(clk_via_bottom() - rules.metal1_space - rules.metal1_endcap, 3)


def pad_span():
    """Metal1 over a gate contact, as tall as the channel allows, so that it meets the area rule alone."""
    low = clk_via_bottom()
    high = template.pmos_bottom + rules.activ_contact_enclosure - rules.metal1_endcap - rules.metal1_space
    return round(low, 3), round(high, 3)


class LayoutError(ValueError):
    pass


def size_um(text, parameter, kind=None, what="W"):
    """A device size given as a string, in um; refuses what the kit or the band cannot take."""
    if not isinstance(text, str):
        raise LayoutError(f"parameter {parameter}: {text!r} is not a string such as '0.74u'")
    try:
        value = length_um(text, f"parameter {parameter}")
    except CdlError as error:
        raise LayoutError(str(error)) from None
    if what == "L":
        if value < rules.gate_length_min - 1e-9:
            raise LayoutError(f"parameter {parameter}: L = {text} is below the kit minimum {rules.gate_length_min} um")
    else:
        if value < width_min[kind] - 1e-9:
            raise LayoutError(f"parameter {parameter}: W = {text} is below the kit minimum {width_min[kind]} um")
        low, high = band[kind]
        if value > high - low + 1e-9:
            raise LayoutError(f"parameter {parameter}: W = {text} does not fit the {kind}MOS band of {high - low:.2f} um")
    if abs(value / 0.005 - round(value / 0.005)) > 1e-6:
        raise LayoutError(f"parameter {parameter}: {text} is off the 5 nm grid")
    return value


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))


class Canvas:
    """One slice being drawn into a klayout cell; coordinates in um."""

    def __init__(self, layout, cell, sites):
        self.layout = layout
        self.cell = cell
        self.sites = sites
        self.width = template.width_of(sites)
        self.index = {name: layout.layer(*number) for name, number in layers.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(round(x / dbu), round(y / dbu))))

    def frame(self):
        width, height = self.width, template.height
        half = template.rail_width / 2
        self.rect("prBoundary", 0, 0, width, height)
        self.rect("NWell", -template.nwell_over_side, template.nwell_bottom,
                  width + template.nwell_over_side, height + template.nwell_over_top)
        for low, high in (template.psd_tap, template.psd_band):
            self.rect("pSD", -template.psd_over_side, low, width + template.psd_over_side, high)
        for y, net in ((0.0, "VSS"), (height, "VDD")):
            self.rect("Metal1", 0, y - half, width, y + half)
            self.rect("Activ", 0, y - template.tap_height / 2, width, y + template.tap_height / 2)
            for k in range(self.sites):
                x = template.tap_contact_pitch * (k + 0.5)
                self.contact(x, y)
            self.pin("Metal1", net, 0, y - half, width, y + half, width / 2, y)

    def contact(self, x, y):
        half = rules.contact / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)

    def pin(self, layer, net, x1, y1, x2, y2, x, y):
        self.rect(f"{layer}.pin", x1, y1, x2, y2)
        self.label(f"{layer}.text", net, x, y)

    def metal1(self, x, y1, y2, half=rules.via1 / 2 + rules.metal1_via1_enclosure):
        self.rect("Metal1", x - half, y1, x + half, y2)

    def via1(self, x, y, along="y"):
        """Via1 with its Metal1 endcaps along y (on a vertical strip) or along x (on a gate pad)."""
        half = rules.via1 / 2
        side, end = rules.metal1_via1_enclosure, rules.metal1_via1_endcap
        reach_x, reach_y = (side, end) if along == "y" else (end, side)
        self.rect("Via1", x - half, y - half, x + half, y + half)
        self.rect("Metal1", x - half - reach_x, y - half - reach_y, x + half + reach_x, y + half + reach_y)
        self.rect("Metal2", x - half - rules.metal2_via1_endcap, y - rules.metal2_width / 2,
                  x + half + rules.metal2_via1_endcap, y + rules.metal2_width / 2)

    def metal2(self, y, x1, x2):
        reach = rules.via1 / 2 + rules.metal2_via1_endcap
        self.rect("Metal2", x1 - reach, y - rules.metal2_width / 2, x2 + reach, y + rules.metal2_width / 2)

    def spine(self, track, net):
        y = template.track_y(track)
        x1, x2 = template.spine_end_gap, self.width - template.spine_end_gap
        self.rect("Metal2", x1, y - rules.metal2_width / 2, x2, y + rules.metal2_width / 2)
        self.pin("Metal2", net, x1, y - rules.metal2_width / 2, x2, y + rules.metal2_width / 2,
                 template.column_x(1), y)


class Row:
    """A device row: chains of contacts and gates on the gate pitch, one per track.

    An item is ("c", net) for a contacted source or drain, ("g", device) for a gate,
    or ("d", None) for plain diffusion between two gates.
    """

    def __init__(self, kind, chains):
        self.kind = kind
        self.chains = chains

    def items(self):
        for start, chain in self.chains:
            for offset, item in enumerate(chain):
                yield start + offset, chain, offset, item


class Slice:
    """A slice drawn from two device rows, with sizes per device given as strings."""

    def __init__(self, canvas, sizes, kinds):
        self.canvas = canvas
        self.w = {}
        self.l = {}
        for device, (w, l) in sizes.items():
            self.w[device] = size_um(w, f"w_{device}", kinds[device])
            self.l[device] = size_um(l, f"l_{device}", kinds[device], "L")
        self.gates = {}
        self.contacts = {}

    def diffusion(self, row):
        low, high = band[row.kind]
        canvas = self.canvas
        pitch = template.gate_pitch
        half_contact = contacted_height / 2

        def span(height):
            return (high - height, high) if row.kind == "n" else (low, low + height)

        for track, chain, offset, (sort, what) in row.items():
            x = template.column_x(track)
            if sort == "g":
                y1, y2 = span(self.w[what])
                canvas.rect("Activ", x - pitch / 2, y1, x + pitch / 2, y2)
                self.gates.setdefault(track, {})[row.kind] = (what, y1, y2)
                continue
            neighbours = [chain[i] for i in (offset - 1, offset + 1) if 0 <= i < len(chain)]
            heights = [self.w[name] for kind, name in neighbours if kind == "g"]
            if not heights:
                raise LayoutError(f"track {track}: {sort} item with no gate beside it")
            height = max(heights)
            left = x - pitch / 2 if offset > 0 else x - half_contact
            right = x + pitch / 2 if offset < len(chain) - 1 else x + half_contact
            if sort == "d":
                y1, y2 = span(height)
                canvas.rect("Activ", left, y1, right, y2)
                continue
            height = max(height, contacted_height)
            if row.kind == "n":
                height = max(height, high - nmos_contact_top + rules.contact + rules.activ_contact_enclosure)
            y1, y2 = span(height)
            canvas.rect("Activ", left, y1, right, y2)
            room_low = y1 + rules.activ_contact_enclosure
            room_high = y2 - rules.activ_contact_enclosure
            if row.kind == "n":
                room_high = min(room_high, nmos_contact_top)
            pitch_contact = rules.contact + rules.contact_space
            count = max(1, math.floor((room_high - room_low - rules.contact) / pitch_contact + 1e-9) + 1)
            stack = count * rules.contact + (count - 1) * rules.contact_space
            bottom = round(((room_low + room_high) / 2 - stack / 2) / grid) * grid
            bottom = round(min(max(bottom, room_low), room_high - stack), 3)
            for k in range(count):
                canvas.contact(x, bottom + k * (rules.contact + rules.contact_space) + rules.contact / 2)
            top = bottom + stack
            self.contacts[(row.kind, track)] = (what, bottom - rules.metal1_endcap, top + rules.metal1_endcap)
            canvas.metal1(x, bottom - rules.metal1_endcap, top + rules.metal1_endcap, rules.metal1_width / 2)

    def poly(self):
        canvas = self.canvas
        pad_y = template.gate_contact_y
        for track, rows in sorted(self.gates.items()):
            x = template.column_x(track)
            names = {name for name, _, _ in rows.values()}
            lengths = {self.l[name] for name in names}
            if len(lengths) > 1:
                raise LayoutError(f"track {track}: devices {sorted(names)} share a poly line but differ in L")
            length = lengths.pop()
            low = rows["n"][1] - rules.poly_endcap if "n" in rows else pad_y - gate_pad / 2
            high = rows["p"][2] + rules.poly_endcap if "p" in rows else pad_y + gate_pad / 2
            canvas.rect("GatPoly", x - length / 2, low, x + length / 2, high)
            pad = max(gate_pad, length)
            canvas.rect("GatPoly", x - pad / 2, pad_y - gate_pad / 2, x + pad / 2, pad_y + gate_pad / 2)
            canvas.contact(x, pad_y)
            low, high = pad_span()
            canvas.rect("Metal1", x - gate_pad_metal, low, x + gate_pad_metal, high)

    def strip(self, kind, track):
        return self.contacts[(kind, track)]

    def to_rail(self, kind, track):
        _, y1, y2 = self.strip(kind, track)
        x = template.column_x(track)
        if kind == "n":
            self.canvas.metal1(x, 0, y2)
        else:
            self.canvas.metal1(x, y1, template.height)
