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
    with pytest.raises(verilog.VerilogError, match="cell ulsca_div23_conv has no hold table for a rise of MC from CLK"):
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


def written_merged():
    from test_characterise import merged_liberty_text
    return verilog.model("ulsca_div23_merged", liberty.parse(merged_liberty_text()), "ulsca_typ_1p20V_25C.lib")


def run_merged(tmp_path, stimulus):
    """OUT just before each rising CLK, as a string: the clock rises at k + 0.5 ns and falls at k ns, OUT is read at
    k + 0.95 ns for k = 0, 1, ..., and stimulus is Verilog statements that drive MC."""
    (tmp_path / "model.v").write_text(written_merged())
    (tmp_path / "bench.v").write_text(f"""`timescale 1ns / 1ps
module bench;
  reg CLK = 1'b0;
  reg MC = 1'b1;
  wire OUT;
  ulsca_div23_merged dut (CLK, MC, OUT);
  always #0.5 CLK = ~CLK;
  always @(posedge CLK) #0.45 $display("%b", OUT);
  initial begin
{stimulus}
    #40 $finish;
  end
endmodule
""")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"), str(tmp_path / "model.v")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return "".join(line.strip() for line in done.stdout.splitlines() if line.strip() in ("0", "1", "x"))


def test_merged_model_keeps_its_mc_window():
    text = written_merged()
    assert "$setup(MC, negedge CLK, 0.060);" in text and "$hold(posedge CLK, MC, -0.030);" in text
    assert "$setuphold" not in text
    assert "localparam real SETUP = 0.060;" in text and "localparam real HOLD = -0.030;" in text
    assert "IQ2 <= moved ? 1'bx : ~IQ2 | ~IQ1 & ~MC;" in text


def test_merged_model_divides_and_leaves_a_move_inside_its_window_unknown(tmp_path):
    steady = run_merged(tmp_path, "    #20.2 MC = 1'b0;")
    assert "x" not in steady
    assert steady[2:18] in ("10" * 8, "01" * 8)
    assert steady[24:36] in ("110" * 4, "101" * 4, "011" * 4)

    # OUT rises at the clock rise k + 0.5 ns, and MC decides from the fall at k + 1 ns to the rise at k + 1.5 ns
    k = next(k for k in range(20, 30) if steady[k - 1] == "0" and steady[k] == "1")
    for lead, unknown in ((0.2, False), (0.07, False), (0.05, True), (-0.2, True), (-0.45, True)):
        outputs = run_merged(tmp_path, f"    #{k + 1 - lead:.3f} MC = 1'b0;")
        assert ("x" in outputs) == unknown, (lead, outputs)
        if not unknown:
            assert outputs[k + 1:k + 13] in ("110" * 4, "101" * 4, "011" * 4)


def test_merged_model_leaves_an_mc_rise_within_its_hold_unknown(tmp_path):
    divide_by_three = "    #20.2 MC = 1'b0;"
    steady = run_merged(tmp_path, divide_by_three)
    k = next(k for k in range(24, 34) if steady[k - 1] == "0" and steady[k] == "1")
    rise = k + 1.5
    for after, unknown in ((-0.2, True), (-0.02, True), (0.02, False), (0.3, False)):
        outputs = run_merged(tmp_path, f"{divide_by_three}\n    #{rise + after - 20.2:.3f} MC = 1'b1;")
        assert ("x" in outputs) == unknown, (after, outputs)


def test_merged_model_ignores_mc_outside_the_deciding_state(tmp_path):
    steady = run_merged(tmp_path, "")
    k = next(k for k in range(4, 20) if steady[k - 1] == "1" and steady[k] == "0")
    moved = run_merged(tmp_path, f"    #{k + 1.2} MC = 1'b0;\n    #0.1 MC = 1'b1;")
    assert "x" not in moved and moved[:36] == steady[:36]
