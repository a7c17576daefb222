# parity9 in Icarus with the cells' Verilog models: every input vector against parity computed here

import shutil
import subprocess

from frill import rules

ROOT = rules.ROOT
BENCH = """`timescale 1ns/1ps
module bench;
  reg [8:0] d;
  wire parity, parity_b, parity_cpl, parity_cpl_b;
  integer v;
  parity9 dut (.d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]), .d4(d[4]), .d5(d[5]), .d6(d[6]), .d7(d[7]), .d8(d[8]),
               .parity(parity), .parity_b(parity_b), .parity_cpl(parity_cpl), .parity_cpl_b(parity_cpl_b));
  initial begin
    for (v = 0; v < 512; v = v + 1) begin
      d = v;
      #10 $display("%0d %b %b %b%b%b %b%b%b %b %b %b%b%b %b%b%b", v, parity, parity_b, dut.x0, dut.x1, dut.x2,
                   dut.xb0, dut.xb1, dut.xb2, parity_cpl, parity_cpl_b, dut.y0, dut.y1, dut.y2, dut.yb0, dut.yb1, dut.yb2);
    end
  end
endmodule
"""


def test_parity_over_every_input(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed, so the block cannot be simulated"
    (tmp_path / "bench.v").write_text(BENCH)
    models = sorted((ROOT / "verilog").glob("frill_*.v"))
    compiled = subprocess.run([iverilog, "-Wall", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"),
                               str(ROOT / "block" / "parity9" / "parity9.v"), *map(str, models)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    # a module without its own timescale inherits the bench's, and Icarus warns
    assert "warning" not in compiled.stderr, compiled.stderr
    lines = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout.split("\n")
    found = {int(line.split()[0]): line.split()[1:] for line in lines if line.strip()}
    assert sorted(found) == list(range(512))
    for vector, fields in found.items():
        bits = [vector >> bit & 1 for bit in range(9)]
        expected = [sum(bits[3 * tree:3 * tree + 3]) % 2 for tree in range(3)]
        # the DCVSPGB tree, then the CPL tree
        for parity, parity_b, trees, trees_b in (fields[:4], fields[4:]):
            assert trees == "".join(map(str, expected)), vector
            assert trees_b == "".join(str(1 - bit) for bit in expected), vector
            assert (parity, parity_b) == (str(sum(bits) % 2), str(1 - sum(bits) % 2)), vector
