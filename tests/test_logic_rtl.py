import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fellowphase import registers  # noqa: E402

RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)

CONSTANTS = """module show;
  import fp_pkg::*;
  initial begin
    $display("icp = %h", ICP_RESET);
    $display("ctrl = %h", CTRL_RESET);
    $display("trim = %h", TRIM_RESET);
  end
endmodule
"""

BUS_READS = """`timescale 1ns / 1ps
module show;
  logic clk = 0, rst_n = 0, fb = 0, pwin = 0, dcmp_i = 0, dcmp_q = 0, bus_en = 0, bus_we = 0;
  logic [3:0] bus_addr = 0;
  logic [15:0] bus_wdata = 0;
  logic [15:0] bus_rdata;
  logic bus_err, en, bias_fast, pre, pump_en, cmp_clk, chop, locked, lost, cal_fail, duty_fail, ready;
  logic [2:0] band;
  logic [3:0] icp, state;
  logic [1:0] div_sel, pre_sel;
  logic [5:0] trim_i, trim_q;
  fp_ctrl dut (.*);
  always #2 clk = ~clk;
  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1;
    repeat (4) @(negedge clk);
    $display("icp = %h", icp);
    for (int address = 0; address < 6; address++) begin
      bus_en = 1;
      bus_addr = 4'(address);
      @(negedge clk);
      bus_en = 0;
      $display("register%0d = %h", address, bus_rdata);
    end
    $finish;
  end
endmodule
"""


def icarus(folder, package_text, sources, program):
    package = folder / "fp_pkg.sv"
    package.write_text(logic_bench.icarus_package(package_text))
    (folder / "show.sv").write_text(program)
    image = folder / "show.vvp"
    files = [str(package)] + [str(path) for path in sources] + [str(folder / "show.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "show"] + files, check=True, cwd=folder)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, cwd=folder)
    return {name: int(value, 16) for name, value in re.findall(r"^(\w+) = ([0-9a-fA-F]+)$", result.stdout, re.M)}


def nibbles(value, count):
    return [(value >> (4 * index)) & 0xF for index in range(count)]


def test_package_reset_values_follow_the_pump_table(tmp_path):
    shown = icarus(tmp_path, (RTL / "fp_pkg.sv").read_text(), [], CONSTANTS)
    assert nibbles(shown["icp"], 8) == list(registers.pump_table())
    assert shown["ctrl"] == 0x0106
    assert shown["trim"] == 0x0820


def test_registers_read_the_pump_table_after_reset(tmp_path):
    sources = [RTL / name for name in logic_bench.SOURCES[1:]]
    shown = icarus(tmp_path, (RTL / "fp_pkg.sv").read_text(), sources, BUS_READS)
    table = list(registers.pump_table())
    assert nibbles(shown["register2"], 4) == table[:4]
    assert nibbles(shown["register3"], 4) == table[4:]
    assert shown["icp"] == table[4]
    assert shown["register0"] == 0x0106
    assert shown["register4"] == 0x0820
    assert shown["register5"] == 0


def test_icarus_copy_keeps_the_band_order(tmp_path):
    text = ("package fp_pkg;\n  localparam logic [3:0] ICP_CODE [8] = '{4'd1, 4'd2, 4'd3, 4'd4, 4'hA, 4'hB, 4'hC, 15};\n"
            "  localparam logic [31:0] ICP_RESET = {ICP_CODE[7], ICP_CODE[6], ICP_CODE[5], ICP_CODE[4],"
            " ICP_CODE[3], ICP_CODE[2], ICP_CODE[1], ICP_CODE[0]};\n"
            "  localparam logic [15:0] CTRL_RESET = 16'h0106;\n  localparam logic [15:0] TRIM_RESET = 16'h0820;\n"
            "endpackage\n")
    shown = icarus(tmp_path, text, [], CONSTANTS)
    assert nibbles(shown["icp"], 8) == [1, 2, 3, 4, 10, 11, 12, 15]


def test_icarus_copy_takes_the_declared_table_past_comments(tmp_path):
    text = (CASES / "fp_pkg_known.sv").read_text().replace(
        "endpackage",
        "  // localparam logic [3:0] ICP_CODE [8] = '{4'd7, 4'd7, 4'd7, 4'd7, 4'd7, 4'd7, 4'd7, 4'd7};\n"
        "  localparam logic [31:0] ICP_RESET = {ICP_CODE[7], ICP_CODE[6], ICP_CODE[5], ICP_CODE[4],"
        " ICP_CODE[3], ICP_CODE[2], ICP_CODE[1], ICP_CODE[0]};\n"
        "  localparam logic [15:0] CTRL_RESET = 16'h0106;\n  localparam logic [15:0] TRIM_RESET = 16'h0820;\n"
        "endpackage")
    shown = icarus(tmp_path, text, [], CONSTANTS)
    assert nibbles(shown["icp"], 8) == [0, 1, 2, 3, 9, 10, 14, 15]


def test_icarus_copy_refuses_a_garbled_table():
    with pytest.raises(logic_bench.BenchError, match="4-bit literal"):
        logic_bench.icarus_package((CASES / "fp_pkg_garbled.sv").read_text())


@pytest.mark.parametrize("declaration", [
    "localparam logic [3:0] ICP_CODE [8] = '{0, 1, 2, 3, 4, 5, 6};",
    "localparam logic [4:0] ICP_CODE [8] = '{0, 1, 2, 3, 4, 5, 6, 7};",
    "localparam int BANDS = 8;",
])
def test_icarus_copy_refuses_another_table(declaration):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.icarus_package(f"package fp_pkg;\n  {declaration}\nendpackage\n")
