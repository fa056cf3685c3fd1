import pytest

from ulsca import cdl, pcells
from ulsca.build_gds import sizes_from_cdl
from conftest import root

cases = root / "tests/cases"
schematic = root / "cells/ulsca_tspc_dff/ulsca_tspc_dff.cdl"


def test_reads_the_flip_flop():
    cell = cdl.subckt(schematic, "ulsca_tspc_dff")
    assert cell.ports == ["D", "CLK", "QN", "VDD", "VSS"]
    assert len(cell.devices) == 9
    assert cell.device("MN1").w == "0.74u"
    assert cell.device("MP1").kind == "p"


def test_garbled_line_names_file_and_line():
    with pytest.raises(cdl.CdlError, match=r"garbled\.cdl:3: garbled device line"):
        cdl.read(cases / "garbled.cdl")


def test_unknown_model_names_file_and_line():
    with pytest.raises(cdl.CdlError, match=r"unknown_model\.cdl:3: unknown model nokit_nmos"):
        cdl.read(cases / "unknown_model.cdl")


def test_missing_device_names_file_and_device():
    with pytest.raises(cdl.CdlError, match=r"missing_device\.cdl: subcircuit ulsca_tspc_dff lacks device\(s\) MN5"):
        sizes_from_cdl("ulsca_tspc_dff", pcells.cells["ulsca_tspc_dff"], cases / "missing_device.cdl")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(cdl.CdlError, match="no such schematic"):
        cdl.read(tmp_path / "none.cdl")


@pytest.mark.parametrize("text, um", [("0.74u", 0.74), ("740n", 0.74), ("740.00n", 0.74), ("0.74um", 0.74), ("7.4e-7", 0.74)])
def test_lengths(text, um):
    assert cdl.length_um(text, "here") == pytest.approx(um)


@pytest.mark.parametrize("text", ["0.74m", "0.74v", "abc", ""])
def test_bad_lengths(text):
    with pytest.raises(cdl.CdlError, match="here"):
        cdl.length_um(text, "here")
