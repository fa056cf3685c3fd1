import re
import shutil
import subprocess

import pytest

from ulsca import liberty, verilog
from test_characterise import cases, liberty_text, synthetic_entry


def written(entry=None):
    return verilog.model("ulsca_tspc_dff", liberty.parse(liberty_text(entry)), "ulsca_typ_1p20V_25C.lib")


def test_behaviour_and_ports():
    text = written()
    assert re.search(r"module ulsca_tspc_dff \(D, CLK, QN\);", text)
    assert "always @(posedge CLK) QN <= ~D;" in text
    assert "VDD" not in text and "VSS" not in text


def test_specify_values_come_from_the_tables():
    entry = synthetic_entry()
    text = written(entry)
    rise, fall = (float(value) for value in re.search(r"\(posedge CLK => \(QN : D\)\) = \(([\d.]+), ([\d.]+)\);", text).groups())
    assert rise == pytest.approx(entry["arcs"]["rise"]["delay"][2][2] * 1e9, abs=1e-3)
    assert fall == pytest.approx(entry["arcs"]["fall"]["delay"][2][2] * 1e9, abs=1e-3)
    setup = float(re.search(r"\$setuphold\(posedge CLK, D, ([-\d.]+), ([-\d.]+)\);", text)[1])
    every = [value for edge in ("rise", "fall") for row in entry["setup"][edge] for value in row]
    assert min(every) * 1e9 <= setup <= max(every) * 1e9
    assert setup == pytest.approx(max(entry["setup"][edge][1][1] for edge in ("rise", "fall")) * 1e9, abs=1e-3)
    assert re.search(r"\$width\(posedge CLK, 0\.060\);", text) and re.search(r"\$width\(negedge CLK, 0\.055\);", text)


def test_negative_hold_stands_in_setuphold():
    entry = synthetic_entry()
    entry["hold"] = {edge: [[-30e-12] * 3 for _ in range(3)] for edge in ("rise", "fall")}
    assert re.search(r"\$setuphold\(posedge CLK, D, [\d.]+, -0\.030\);", written(entry))


def test_unknown_cell_and_missing_library_are_refused(tmp_path, capsys):
    with pytest.raises(verilog.VerilogError, match="nokit_dff: no behaviour is known"):
        verilog.model("nokit_dff", liberty.parse(liberty_text()), "x.lib")
    assert verilog.main(["--lib", str(tmp_path / "none.lib"), "ulsca_tspc_dff"]) == 1
    assert "none.lib: no such Liberty" in capsys.readouterr().err
    with pytest.raises(verilog.VerilogError, match=r"corners_nokit_kit\.toml: kit is 'nokit'"):
        verilog.typical_library(cases / "corners_nokit_kit.toml")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_icarus_compiles_the_model(tmp_path):
    source = tmp_path / "ulsca_tspc_dff.v"
    source.write_text(written())
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), str(source)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
