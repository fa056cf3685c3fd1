"""Drawing on raw kit layers: rails, taps, wells, device chains, gate pads, contacts, vias, spines and pins."""

import dataclasses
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
supplies = {"n": "VSS", "p": "VDD"}
strip_half = rules.metal1_width / 2
via_half = rules.via1 / 2 + rules.metal1_via1_enclosure
via_reach = rules.via1 / 2 + rules.metal1_via1_endcap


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


def snap(value):
    return round(round(value / grid) * grid, 3)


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

    def metal1(self, x1, y1, x2, y2):
        """A Metal1 wire; a zero-width side is drawn at the minimum width around its line."""
        if abs(x2 - x1) < 1e-9:
            x1, x2 = x1 - strip_half, x1 + strip_half
        if abs(y2 - y1) < 1e-9:
            y1, y2 = y1 - strip_half, y1 + strip_half
        self.rect("Metal1", x1, y1, x2, y2)

    def via1(self, x, y, along="y"):
        """Via1 with its Metal1 endcaps along y (on a vertical strip) or along x (on a horizontal piece)."""
        half = rules.via1 / 2
        side, end = rules.metal1_via1_enclosure, rules.metal1_via1_endcap
        reach_x, reach_y = (side, end) if along == "y" else (end, side)
        self.rect("Via1", x - half, y - half, x + half, y + half)
        self.rect("Metal1", x - half - reach_x, y - half - reach_y, x + half + reach_x, y + half + reach_y)
        self.rect("Metal2", x - half - rules.metal2_via1_endcap, y - rules.metal2_width / 2,
                  x + half + rules.metal2_via1_endcap, y + rules.metal2_width / 2)

    def metal2(self, y, x1, x2):
        self.rect("Metal2", min(x1, x2) - via_reach, y - rules.metal2_width / 2, max(x1, x2) + via_reach, y + rules.metal2_width / 2)

    def spine(self, track, net):
        y = template.track_y(track)
        x1, x2 = template.spine_end_gap, self.width - template.spine_end_gap
        self.rect("Metal2", x1, y - rules.metal2_width / 2, x2, y + rules.metal2_width / 2)
        self.pin("Metal2", net, x1, y - rules.metal2_width / 2, x2, y + rules.metal2_width / 2, x1 + 0.2, y)


@dataclasses.dataclass(frozen=True)
class Contact:
    """A source or drain contact of a chain, at least gap past its least pitch and at x >= at;
    its contacts stay within low and high (um) when given."""
    net: str
    gap: float = 0.0
    at: float = None
    low: float = None
    high: float = None


@dataclasses.dataclass(frozen=True)
class Gate:
    device: str
    gap: float = 0.0
    at: float = None


@dataclasses.dataclass
class Placed:
    item: object
    x: float


class Slice:
    """A slice's device chains, placed at the least pitch the rules allow, with their poly, pads and bridges."""

    def __init__(self, canvas, sizes, kinds):
        self.canvas = canvas
        self.w = {}
        self.l = {}
        self.kinds = kinds
        for device, (w, l) in sizes.items():
            self.w[device] = size_um(w, f"w_{device}", kinds[device])
            self.l[device] = size_um(l, f"l_{device}", kinds[device], "L")
        self.gates = {}
        self.strips = {}
        self.rows = {"n": [], "p": []}
        self.pads = {}

    def item(self, raw):
        if isinstance(raw, (Contact, Gate)):
            return raw
        if raw in self.w:
            return Gate(raw)
        return Contact(raw)

    def pitch(self, kind, left, right):
        """Least distance between two neighbouring items of a chain."""
        if isinstance(left, Contact) and isinstance(right, Contact):
            raise LayoutError(f"contacts {left.net} and {right.net} meet with no gate between them")
        if isinstance(left, Gate) and isinstance(right, Gate):
            return self.l[left.device] / 2 + rules.poly_space + self.l[right.device] / 2
        gate = left if isinstance(left, Gate) else right
        contact_height = max(contacted_height, self.w[gate.device])
        space = rules.contact_gate_space
        if self.w[gate.device] < contact_height - 1e-9:
            # the contact's taller diffusion must keep Gat.d from the narrow gate's endcap
            space = max(space, rules.activ_contact_enclosure + rules.poly_activ_space)
        return rules.contact / 2 + space + self.l[gate.device] / 2

    def chain(self, kind, items, after=None):
        """Places a chain right of the previous chain of its band, or of x = after, and returns its positions by name.
        A chain that starts with the net on which the previous one ends goes on through that contact."""
        items = [self.item(raw) for raw in items]
        if not isinstance(items[0], Contact) or not isinstance(items[-1], Contact):
            raise LayoutError(f"a {kind} chain must start and end with a contact: {items[0]} ... {items[-1]}")
        for item in items:
            if isinstance(item, Gate) and self.kinds[item.device] != kind:
                raise LayoutError(f"{item.device} is not an {kind}MOS device")
        row = self.rows[kind]
        x = template.edge_contact
        joined = bool(row) and isinstance(row[-1][-1].item, Contact) and row[-1][-1].item.net == items[0].net
        if joined:
            # the chain goes on from the previous one through their common contact; a later start stretches that diffusion
            x = row[-1][-1].x
            if after is not None and after > x:
                items[1] = dataclasses.replace(items[1], at=max(items[1].at or -math.inf, after + self.pitch(kind, items[0], items[1])))
        elif row:
            x = max(x, row[-1][-1].x + template.diffusion_break)
        if after is not None and not joined:
            x = max(x, after)
        placed = []
        for index, item in enumerate(items):
            if index:
                x = x + self.pitch(kind, items[index - 1], item)
            x = snap(max(x + item.gap, item.at if item.at is not None else -math.inf))
            placed.append(Placed(item, x))
        if joined:
            row[-1].extend(placed[1:])
            placed = [row[-1][-len(placed)]] + placed[1:]
        else:
            row.append(placed)
        for entry in placed:
            if isinstance(entry.item, Gate):
                if entry.item.device in self.gates:
                    raise LayoutError(f"{entry.item.device} is drawn twice")
                self.gates[entry.item.device] = entry.x
        if placed[-1].x + template.edge_contact > self.canvas.width + 1e-9:
            raise LayoutError(f"the {kind} chain ending at x = {placed[-1].x:.3f} um does not fit {self.canvas.sites} sites")
        return {entry.item.device if isinstance(entry.item, Gate) else entry.item.net: entry.x for entry in placed}

    def gate_span(self, kind, device):
        low, high = band[kind]
        return (high - self.w[device], high) if kind == "n" else (low, low + self.w[device])

    def diffusion(self):
        canvas = self.canvas
        for kind, row in self.rows.items():
            low, high = band[kind]

            def span(height):
                return (high - height, high) if kind == "n" else (low, low + height)

            for placed in row:
                for index, entry in enumerate(placed):
                    item = entry.item
                    neighbours = [placed[i] for i in (index - 1, index + 1) if 0 <= i < len(placed)]
                    if isinstance(item, Gate):
                        half = self.l[item.device] / 2
                        y1, y2 = span(self.w[item.device])
                        canvas.rect("Activ", entry.x - half, y1, entry.x + half, y2)
                        for other in neighbours:
                            if isinstance(other.item, Gate):
                                middle = (entry.x + other.x) / 2
                                height = min(self.w[item.device], self.w[other.item.device])
                                y1, y2 = span(height)
                                canvas.rect("Activ", entry.x, y1, middle, y2)
                        continue
                    gates = [other for other in neighbours if isinstance(other.item, Gate)]
                    height = max([contacted_height] + [self.w[other.item.device] for other in gates])
                    reach = rules.contact / 2 + rules.activ_contact_enclosure
                    y1, y2 = span(height)
                    canvas.rect("Activ", entry.x - reach, y1, entry.x + reach, y2)
                    for other in gates:
                        edge = other.x - math.copysign(self.l[other.item.device] / 2, other.x - entry.x)
                        gy1, gy2 = span(self.w[other.item.device])
                        canvas.rect("Activ", entry.x, gy1, edge, gy2)
                    self.contact_stack(kind, entry, y1, y2)

    def contact_stack(self, kind, entry, y1, y2):
        canvas = self.canvas
        item = entry.item
        room_low = y1 + rules.activ_contact_enclosure
        room_high = y2 - rules.activ_contact_enclosure
        if item.low is not None:
            room_low = max(room_low, item.low)
        if item.high is not None:
            room_high = min(room_high, item.high)
        pitch = rules.contact + rules.contact_space
        count = math.floor((room_high - room_low - rules.contact) / pitch + 1e-9) + 1
        if count < 1:
            raise LayoutError(f"contact {item.net} at x = {entry.x:.3f} um has no room between {room_low:.3f} and {room_high:.3f} um")
        stack = count * rules.contact + (count - 1) * rules.contact_space
        bottom = snap((room_low + room_high) / 2 - stack / 2)
        bottom = round(min(max(bottom, room_low), room_high - stack), 3)
        for k in range(count):
            canvas.contact(entry.x, bottom + k * pitch + rules.contact / 2)
        low, high = round(bottom - rules.metal1_endcap, 3), round(bottom + stack + rules.metal1_endcap, 3)
        if item.net == supplies[kind]:
            low, high = (0.0, high) if kind == "n" else (low, template.height)
        canvas.metal1(entry.x - strip_half, low, entry.x + strip_half, high)
        self.strips.setdefault((kind, item.net), []).append((entry.x, low, high))

    def strip(self, kind, net, index=0):
        """(x, bottom, top) of a contact strip of a net in a band, the leftmost first."""
        found = sorted(self.strips.get((kind, net), []))
        if len(found) <= index:
            raise LayoutError(f"no {kind} contact {index} of {net}")
        return found[index]

    def poly(self, pads=None, bridges=()):
        """Gate lines, gate pads and poly bridges. pads maps a device to (x, where) or (x, where, y), where is
        'channel', 'low' (under the NMOS band) or 'high' (over the PMOS band); a bridge is ('top', 'bottom', 'deep' or
        'channel', devices) and joins their lines above the PMOS band, under the NMOS band or in the channel. A deep
        bridge runs one poly space below a bottom one, so that it passes under the NMOS lines between."""
        canvas = self.canvas
        pads = pads or {}
        columns = {}
        for device, x in self.gates.items():
            columns.setdefault(round(x, 3), []).append(device)
        extent = {}
        for x, devices in columns.items():
            kinds = {self.kinds[device] for device in devices}
            if len(devices) > len(kinds):
                raise LayoutError(f"devices {sorted(devices)} sit on one line in one band")
            lengths = {self.l[device] for device in devices}
            if len(lengths) > 1:
                raise LayoutError(f"devices {sorted(devices)} share a poly line but differ in L")
            length = lengths.pop()
            low, high = math.inf, -math.inf
            for device in devices:
                y1, y2 = self.gate_span(self.kinds[device], device)
                low, high = min(low, y1 - rules.poly_endcap), max(high, y2 + rules.poly_endcap)
            for device in devices:
                extent[device] = (x, length, devices)
            canvas.rect("GatPoly", x - length / 2, low, x + length / 2, high)

        for device, spec in pads.items():
            if device not in self.gates:
                raise LayoutError(f"pad for {device}, which no chain draws")
            pad_x, where = spec[:2]
            x, length, _ = extent[device]
            half = template.gate_pad / 2
            edge = self.gate_span(self.kinds[device], device)
            room = rules.contact / 2 + rules.poly_contact_activ_space
            if where == "channel":
                y = template.gate_contact_y
                reach = edge[1] if self.kinds[device] == "n" else edge[0]
            elif where == "low" and self.kinds[device] == "n":
                y = spec[2] if len(spec) > 2 else template.low_pad_y
                reach = edge[0]
                if y < template.low_pad_y - 1e-9 or y + room > edge[0] + 1e-9:
                    raise LayoutError(f"{device} has no room for a gate pad at y = {y} um below its band")
            elif where == "high" and self.kinds[device] == "p":
                y = spec[2] if len(spec) > 2 else round(edge[1] + room, 3)
                reach = edge[1]
                if y - room < edge[1] - 1e-9 or y + half + rules.poly_activ_space > template.height - template.tap_height / 2 + 1e-9:
                    raise LayoutError(f"{device} has no room for a gate pad at y = {y} um above its band")
            else:
                raise LayoutError(f"pad of {device} at {where!r}: channel, low for an NMOS or high for a PMOS")
            canvas.rect("GatPoly", x - length / 2, min(y, reach), x + length / 2, max(y, reach))
            canvas.rect("GatPoly", min(pad_x - half, x - length / 2), y - half, max(pad_x + half, x + length / 2), y + half)
            canvas.contact(pad_x, y)
            # Metal1 endcaps along y where the rails leave room, else along x
            reach = rules.contact / 2 + rules.metal1_endcap
            rail_gap = template.rail_width / 2 + rules.metal1_space
            if rail_gap <= y - reach + 1e-9 and y + reach <= template.height - rail_gap + 1e-9:
                canvas.metal1(pad_x - strip_half, y - reach, pad_x + strip_half, y + reach)
            else:
                canvas.metal1(pad_x - reach, y - rules.contact / 2, pad_x + reach, y + rules.contact / 2)
            self.pads[device] = (pad_x, y)

        for side, devices in bridges:
            xs = [self.gates[device] for device in devices]
            x1, x2 = min(xs), max(xs)
            length = max(self.l[device] for device in devices)
            inside = [device for device, x in self.gates.items() if x1 - 1e-9 <= x <= x2 + 1e-9]
            if side == "top":
                top = max(self.gate_span("p", device)[1] for device in inside if self.kinds[device] == "p")
                y1 = top + rules.poly_endcap
                y2 = y1 + rules.gate_length_min
                if y2 + rules.poly_activ_space > template.height - template.tap_height / 2 + 1e-9:
                    raise LayoutError(f"no room for a poly bridge above the PMOS band over {devices}")
            elif side == "channel":
                y2 = template.pmos_bottom - rules.poly_activ_space
                y1 = y2 - rules.gate_length_min
            elif side == "bottom":
                bottom = min(self.gate_span("n", device)[0] for device in inside if self.kinds[device] == "n")
                y2 = bottom - rules.poly_endcap
                y1 = y2 - rules.gate_length_min
                if y1 - rules.poly_activ_space < template.tap_height / 2 - 1e-9:
                    raise LayoutError(f"no room for a poly bridge below the NMOS band under {devices}")
            elif side == "deep":
                if any(self.kinds[device] != "n" for device in devices):
                    raise LayoutError(f"a deep poly bridge joins NMOS lines only, not {devices}")
                bottom = min(self.gate_span("n", device)[0] for device in inside if self.kinds[device] == "n")
                y2 = bottom - rules.poly_endcap - rules.poly_space
                y1 = y2 - rules.gate_length_min
                if y1 - rules.poly_activ_space < template.tap_height / 2 - 1e-9:
                    raise LayoutError(f"no room for a deep poly bridge below the NMOS band under {devices}")
                clearance = template.gate_pad / 2 + rules.poly_space + max(self.l[device] for device in devices) / 2
                for device, (pad_x, pad_y) in self.pads.items():
                    if pad_y < template.nmos_top and x1 - clearance + 1e-9 < pad_x < x2 + clearance - 1e-9:
                        raise LayoutError(f"the deep poly bridge under {devices} meets the pad of {device}")
            else:
                raise LayoutError(f"bridge side {side!r}, not top, bottom, deep or channel")
            for device in devices:
                x = self.gates[device]
                if side == "top":
                    canvas.rect("GatPoly", x - self.l[device] / 2, y1 - rules.poly_endcap, x + self.l[device] / 2, y2)
                elif side == "channel":
                    reach = template.nmos_top if self.kinds[device] == "n" else template.pmos_bottom
                    canvas.rect("GatPoly", x - self.l[device] / 2, min(y1, reach), x + self.l[device] / 2, max(y2, reach))
                elif side == "deep":
                    canvas.rect("GatPoly", x - self.l[device] / 2, y1, x + self.l[device] / 2, self.gate_span("n", device)[0])
                else:
                    canvas.rect("GatPoly", x - self.l[device] / 2, y1, x + self.l[device] / 2, y2 + rules.poly_endcap)
            canvas.rect("GatPoly", x1 - length / 2, y1, x2 + length / 2, y2)
