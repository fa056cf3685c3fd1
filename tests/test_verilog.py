import re
import subprocess

import pytest

from ulsca import liberty, verilog
from ulsca import characterise
from test_characterise import cases, corner, liberty_text, prescaler_liberty_text, synthetic_entry, synthetic_prescaler_entry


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


def test_icarus_compiles_the_model(tmp_path):
    source = tmp_path / "ulsca_tspc_dff.v"
    source.write_text(written())
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), str(source)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def written_prescaler(entry=None):
    library = liberty.parse(prescaler_liberty_text() if entry is None else prescaler_text(entry))
    return verilog.model("ulsca_div23_conv", library, "ulsca_typ_1p20V_25C.lib")


def prescaler_text(entry):
    return liberty.write(characterise.library_group(corner(), {"ulsca_div23_conv": entry})) + "\n"


def test_prescaler_is_the_state_machine_from_its_start_state():
    text = written_prescaler()
    assert re.search(r"module ulsca_div23_conv \(CLK, MC, OUT\);", text)
    assert "  reg IQ1 = 1'b0;\n  reg IQ2 = 1'b0;\n" in text
    assert "    IQ1 <= IQ2;\n    IQ2 <= ~IQ2 & (~IQ1 | MC);\n" in text and "assign OUT = IQ2;" in text
    assert "VDD" not in text and "VSS" not in text


def test_prescaler_specify_comes_from_the_tables():
    entry = synthetic_prescaler_entry()
    entry["setup"] = {"rise": [[(100 + 10 * i + j) * 1e-12 for j in range(3)] for i in range(3)], "fall": [[190e-12] * 3] * 3}
    for setups in ((entry["setup"]["rise"], entry["setup"]["fall"]), (entry["setup"]["fall"], entry["setup"]["rise"])):
        entry["setup"] = dict(zip(("rise", "fall"), setups))
        text = written_prescaler(entry)
        assert "$setuphold(posedge CLK, MC, 0.190, -0.110);" in text
    rise, fall = (float(value) for value in re.search(r"\(posedge CLK => \(OUT : MC\)\) = \(([\d.]+), ([\d.]+)\);", text).groups())
    assert rise == pytest.approx(entry["arcs"]["rise"]["delay"][2][2] * 1e9, abs=1e-3)
    assert fall == pytest.approx(entry["arcs"]["fall"]["delay"][2][2] * 1e9, abs=1e-3)
    assert "$width(posedge CLK, 0.127);" in text and "$width(negedge CLK, 0.055);" in text


def test_prescaler_without_a_hold_is_refused():
    text = prescaler_liberty_text()
    cell = liberty.parse(text)
    pin = cell.first("cell", "ulsca_div23_conv").first("pin", "MC")
    pin.entries = [entry for entry in pin.entries if not (isinstance(entry, liberty.Group) and entry.get("timing_type") == "hold_rising")]
    with pytest.raises(verilog.VerilogError, match="cell ulsca_div23_conv has no hold_rising timing of MC from CLK"):
        verilog.model("ulsca_div23_conv", cell, "x.lib")


def test_icarus_divides_by_two_and_three(tmp_path):
    (tmp_path / "ulsca_div23_conv.v").write_text(written_prescaler())
    (tmp_path / "bench.v").write_text("""`timescale 1ns / 1ps
module bench;
  reg CLK = 1'b0;
  reg MC = 1'b1;
  wire OUT;
  integer edge_count;
  ulsca_div23_conv dut (.CLK(CLK), .MC(MC), .OUT(OUT));
  initial begin
    #1 $display("START %b", OUT);
    for (edge_count = 0; edge_count < 16; edge_count = edge_count + 1) begin
      if (edge_count == 8) MC = 1'b0;
      #5 CLK = 1'b1;
      #5 CLK = 1'b0;
      $display("OUT %b", OUT);
    end
    $finish;
  end
endmodule
""")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"), str(tmp_path / "ulsca_div23_conv.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    shown = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True).stdout
    assert "START 0" in shown
    levels = "".join(re.findall(r"^OUT ([01])$", shown, re.M))
    assert levels == "10101010" + "01001001"
