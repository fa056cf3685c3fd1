import itertools

import pytest

from ulsca import cdl
from conftest import root

mobility = {"n": 1.0, "p": 0.4}
decided = 2.0


class RatioedSwitches:
    """Transistors as switches of strength W/L times mobility. A node driven from both rails takes the stronger path,
    which must win by the factor `decided`; a node with no path keeps its charge."""

    def __init__(self, name):
        circuit = cdl.subckt(root / "cells" / name / f"{name}.cdl", name)
        self.devices = list(circuit.devices.values())
        self.inputs = {"D", "CLK"}
        self.nodes = sorted({node for device in self.devices for node in (device.drain, device.source, device.gate)}
                            - {"VDD", "VSS"} - self.inputs)

    def strength(self, device):
        w, l = (cdl.length_um(value, device.name) for value in (device.w, device.l))
        return mobility[device.kind] * w / l

    def drive(self, rail, values):
        """Strongest bottleneck of a conducting path from the rail to each node."""
        best = {rail: float("inf")}
        waiting = [rail]
        while waiting:
            node = waiting.pop()
            for device in self.devices:
                if values[device.gate] != (device.kind == "n") or node not in (device.drain, device.source):
                    continue
                other = device.source if node == device.drain else device.drain
                if other in ("VDD", "VSS") or other in self.inputs:
                    continue
                found = min(best[node], self.strength(device))
                if found > best.get(other, 0.0):
                    best[other] = found
                    waiting.append(other)
        return best

    def settle(self, values):
        for _ in range(4 * len(self.nodes)):
            high, low = self.drive("VDD", values), self.drive("VSS", values)
            changed = {}
            for node in self.nodes:
                up, down = high.get(node, 0.0), low.get(node, 0.0)
                if up and down:
                    assert max(up, down) >= decided * min(up, down), f"{node} is driven both ways with no clear winner"
                if up > down:
                    changed[node] = 1
                elif down > up:
                    changed[node] = 0
            if all(values[node] == value for node, value in changed.items()):
                return values
            values = values | changed
        raise AssertionError("the nodes never settle")

    def start(self, fill):
        return {"VDD": 1, "VSS": 0, "D": 0, "CLK": 0} | dict(zip(self.nodes, fill))

    def starts(self):
        return [self.start(fill) for fill in itertools.product((0, 1), repeat=len(self.nodes))]


cells = ["ulsca_tspc_dff", "ulsca_etspc_dff"]


@pytest.fixture(params=cells)
def model(request):
    return RatioedSwitches(request.param)


def clocked(model, values, data):
    low = model.settle(values | {"CLK": 0, "D": data})
    return model.settle(low | {"CLK": 1})


@pytest.mark.parametrize("data", [0, 1])
def test_rising_edge_stores_the_complement(model, data):
    for start in model.starts():
        after = clocked(model, model.settle(start), data)
        assert after["QN"] == 1 - data


@pytest.mark.parametrize("data", [0, 1])
def test_qn_holds_while_the_clock_is_low(model, data):
    for start in model.starts():
        stored = clocked(model, model.settle(start), data)
        values = model.settle(stored | {"CLK": 0})
        for moved in (1 - data, data, 1 - data):
            values = model.settle(values | {"D": moved})
            assert values["QN"] == 1 - data


@pytest.mark.parametrize("data", [0, 1])
def test_qn_holds_while_d_moves_with_the_clock_high(model, data):
    for start in model.starts():
        values = clocked(model, model.settle(start), data)
        for moved in (1 - data, data, 1 - data):
            values = model.settle(values | {"D": moved})
            assert values["QN"] == 1 - data


def test_etspc_stages_are_ratioed_the_stated_way():
    model = RatioedSwitches("ulsca_etspc_dff")
    by_name = {device.name: model.strength(device) for device in model.devices}
    assert by_name["MN1"] >= decided * by_name["MP1"]
    assert by_name["MP2"] >= decided * by_name["MN2"]
    assert by_name["MP3"] >= decided * by_name["MN3"]


def test_a_fight_with_no_clear_winner_is_refused():
    model = RatioedSwitches("ulsca_etspc_dff")
    for device in model.devices:
        if device.name == "MN2":
            device.w, device.l = "0.5u", "0.13u"
    values = model.start((0,) * len(model.nodes)) | {"S1": 1}
    with pytest.raises(AssertionError, match="no clear winner"):
        model.settle(values)
