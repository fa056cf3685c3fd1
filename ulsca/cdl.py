"""Reader for the cells' CDL schematics."""

import re
from dataclasses import dataclass, field
from pathlib import Path

models = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
scale = {"": 1e6, "u": 1.0, "n": 1e-3}
number = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


class CdlError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: str
    l: str
    m: int = 1

    @property
    def kind(self):
        return models[self.model]


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    path: str = ""

    def device(self, name):
        if name not in self.devices:
            raise CdlError(f"{self.path}: subcircuit {self.name} has no device {name}")
        return self.devices[name]


def length_um(text, where):
    """A SPICE length such as 0.74u, 740n or 7.4e-7 in um."""
    match = number.match(text.strip())
    if not match:
        raise CdlError(f"{where}: {text!r} is not a length")
    value, unit = match.groups()
    unit = unit.lower()
    if unit == "um":
        unit = "u"
    if unit not in scale:
        raise CdlError(f"{where}: {text!r} has unit {unit!r}, not u or n")
    return float(value) * scale[unit]


def logical_lines(text):
    """Lines joined at '+' continuations, each with the number of its first line."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CdlError(f"line {number_}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number_, line.strip()))
    return joined


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such schematic")
    subckts = {}
    current = None
    for line_number, line in logical_lines(path.read_text()):
        where = f"{path}:{line_number}"
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if current or len(words) < 2:
                raise CdlError(f"{where}: garbled .SUBCKT line")
            current = Subckt(words[1], words[2:], path=str(path))
        elif head == ".ENDS":
            if not current:
                raise CdlError(f"{where}: .ENDS with no .SUBCKT")
            subckts[current.name] = current
            current = None
        elif head.startswith("M"):
            if not current:
                raise CdlError(f"{where}: device outside a subcircuit")
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 5 or set(params) - {"w", "l", "m", "ng", "nf"} or "w" not in params or "l" not in params:
                raise CdlError(f"{where}: garbled device line: {line}")
            model = nodes[4]
            if model not in models:
                raise CdlError(f"{where}: unknown model {model}; the slices use {', '.join(models)}")
            if words[0] in current.devices:
                raise CdlError(f"{where}: device {words[0]} defined twice")
            for key in ("w", "l"):
                length_um(params[key], where)
            if params.get("ng", "1") != "1" or params.get("nf", "1") != "1":
                raise CdlError(f"{where}: multi-finger devices are drawn as separate devices")
            current.devices[words[0]] = Device(words[0], *nodes[:4], model, params["w"], params["l"], int(params.get("m", "1")))
        else:
            raise CdlError(f"{where}: garbled line: {line}")
    if current:
        raise CdlError(f"{path}: subcircuit {current.name} has no .ENDS")
    if not subckts:
        raise CdlError(f"{path}: no subcircuit")
    return subckts


def subckt(path, name):
    found = read(path)
    if name not in found:
        raise CdlError(f"{path}: no subcircuit {name}")
    return found[name]
