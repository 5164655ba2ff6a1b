"""Tests of scripts/icarus_cells.py, which makes the kit's cell Verilog compile in Icarus."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import icarus_cells  # noqa: E402

# A flip-flop written the way the kit writes its cells: the function reads delayed_* nets that only
# the specify block drives.
CELL = """`timescale 1ns/10ps
module toy_dff (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;
	reg q;
	always @(posedge delayed_CLK) q <= delayed_D;
	buf (Q, q);
	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
"""

BENCH = """`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 1;
  wire q;
  toy_dff u (.Q(q), .CLK(clk), .D(d));
  initial begin
    #5 clk = 1; #1 if (q !== 1'b1) $display("FAIL q=%b", q); else $display("PASS");
    d = 0; #4 clk = 0; #5 clk = 1; #1 if (q !== 1'b0) $display("FAIL q=%b", q); else $display("PASS");
    $finish;
  end
endmodule
"""


def test_specify_removed_and_delayed_nets_assigned():
    out = icarus_cells.convert(CELL)
    code = [ln.strip() for ln in out.splitlines() if not ln.strip().startswith("//")]
    assert not [ln for ln in code if ln.startswith(("specify", "endspecify", "$setuphold", "(posedge"))]
    assert "assign delayed_D = D;" in out and "assign delayed_CLK = CLK;" in out
    # the assignments stay inside the module
    assert out.index("assign delayed_CLK") < out.index("endmodule")


def test_converted_flip_flop_clocks_in_icarus(tmp_path):
    (tmp_path / "cell.v").write_text(icarus_cells.convert(CELL))
    (tmp_path / "tb.v").write_text(BENCH)
    subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(tmp_path / "tb.vvp"),
                    str(tmp_path / "tb.v"), str(tmp_path / "cell.v")], check=True)
    run = subprocess.run(["vvp", str(tmp_path / "tb.vvp")], capture_output=True, text=True, check=True)
    assert run.stdout.count("PASS") == 2 and "FAIL" not in run.stdout


def test_no_specify_block_fails():
    with pytest.raises(SystemExit):
        icarus_cells.convert("module m (A); input A; endmodule\n")


def test_unclosed_specify_block_fails():
    with pytest.raises(SystemExit):
        icarus_cells.convert(CELL.replace("\tendspecify\n", ""))
