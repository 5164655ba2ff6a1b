"""Tests of bench seq_sim: scripts/seq_sim.py's reading of the bench's output, and benches/seq_tb.sv
against the RTL and against copies of it with known slips (each must be seen, and where)."""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import seq_sim  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "seq.sv")

OUT = """seq_tb: FAIL at 12988281 ps [wake] edge 9, EN 1, RST 0, VALID 0 (model RST 1, VALID 0): output differs
seq_tb: view=rtl checks=1234 failures=3 unknown_outputs=7
benches/seq_tb.sv:235: $finish called at 241796875 (1ps)
"""


def test_parse_known_output():
    assert seq_sim.parse(OUT, "rtl") == (1234, 3, 7)


@pytest.mark.parametrize("text", [
    "",                                                          # nothing printed
    OUT.splitlines()[0] + "\n",                                  # stopped before the result
    OUT.replace("failures=3", "failures=x"),                     # garbled count
    OUT.replace("unknown_outputs=7", "unknown_outputs="),        # truncated
    OUT.replace("checks=1234", "checks=0"),                      # no check made
    OUT + OUT.splitlines()[1] + "\n",                            # two result lines
])
def test_parse_refuses_missing_or_garbled_output(text):
    with pytest.raises(seq_sim.BenchError):
        seq_sim.parse(text, "rtl")


def test_parse_refuses_another_views_result():
    with pytest.raises(seq_sim.BenchError):
        seq_sim.parse(OUT, "gate")


def test_summary_sums_both_views_in_either_order():
    a, b = (100, 3, 0), (90, 0, 2)
    for rtl, gate in ((a, b), (b, a)):
        figs = dict(seq_sim.summarise({"rtl": rtl, "gate": gate}))
        assert figs["failures"] == 3 and figs["unknown_outputs"] == 2
        assert (figs["rtl_checks"], figs["rtl_failures"], figs["rtl_unknown_outputs"]) == rtl
        assert (figs["gate_checks"], figs["gate_failures"], figs["gate_unknown_outputs"]) == gate
    assert [n for n, _ in seq_sim.summarise({"rtl": a, "gate": b})][:2] == ["failures", "unknown_outputs"]


def test_summary_refuses_a_missing_view():
    with pytest.raises(seq_sim.BenchError):
        seq_sim.summarise({"rtl": (100, 0, 0)})


def slipped(tmp_path, old, new):
    """A copy of rtl/seq.sv with one slip; the original text must be there."""
    text = open(RTL).read()
    assert old in text
    path = tmp_path / "seq.sv"
    path.write_text(text.replace(old, new))
    return str(path)


def fails(tmp_path):
    return [ln for ln in open(tmp_path / "seq_tb_rtl.log") if "FAIL" in ln]


def test_rtl_passes(tmp_path):
    checks, failures, unknown = seq_sim.run_view("rtl", [RTL], str(tmp_path))
    assert checks > 1000 and failures == 0 and unknown == 0


def test_count_one_cycle_early_is_caught_at_edge_9(tmp_path):
    # count enabled from the synchroniser's first flip-flop: RST falls on edge 9, not 10
    rtl = slipped(tmp_path, "if (sync2 && !valid_q)", "if (sync1 && !valid_q)")
    checks, failures, unknown = seq_sim.run_view("rtl", [rtl], str(tmp_path))
    assert failures > 0 and unknown == 0
    assert re.search(r"edge 9, EN 1, RST 0, VALID 0 \(model RST 1, VALID 0\)", fails(tmp_path)[0])


def test_count_not_stopping_is_caught(tmp_path):
    # the outputs alone do not show it (both flags hold); the counter probe does
    rtl = slipped(tmp_path, "if (sync2 && !valid_q)", "if (sync2)")
    _, failures, _ = seq_sim.run_view("rtl", [rtl], str(tmp_path))
    assert failures > 0 and all("counter moved past VALID" in ln for ln in fails(tmp_path))


def test_synchronous_reset_is_caught(tmp_path):
    # EN sampled by the clock: with the clock held, EN's fall must still reset at once
    rtl = slipped(tmp_path, "@(posedge CLK or negedge EN)", "@(posedge CLK)")
    _, failures, _ = seq_sim.run_view("rtl", [rtl], str(tmp_path))
    assert failures > 0
    assert any("[EN falls with the clock held high]" in ln for ln in fails(tmp_path))


def test_unreset_flag_is_an_unknown_output(tmp_path):
    # past8 left out of the reset: RST is X from the first reset until the count first sets it
    # (later, a held 1 where the model resets it is a failure as well)
    rtl = slipped(tmp_path, "            past8   <= 1'b0;\n", "")
    checks, failures, unknown = seq_sim.run_view("rtl", [rtl], str(tmp_path))
    assert unknown > 0
    assert "RST x" in fails(tmp_path)[0] and "unknown output" in fails(tmp_path)[0]


def test_undriven_output_is_an_unknown_output(tmp_path):
    rtl = slipped(tmp_path, "assign VALID = valid_q;", "assign VALID = 1'bz;")
    checks, failures, unknown = seq_sim.run_view("rtl", [rtl], str(tmp_path))
    assert unknown == checks and failures == 0


def test_a_view_that_does_not_compile_fails(tmp_path):
    rtl = slipped(tmp_path, "endmodule", "")
    with pytest.raises(seq_sim.BenchError):
        seq_sim.run_view("rtl", [rtl], str(tmp_path))


def test_a_missing_view_file_fails(tmp_path):
    with pytest.raises(seq_sim.BenchError):
        seq_sim.run_view("rtl", [str(tmp_path / "none.sv")], str(tmp_path))


def test_a_bench_that_prints_no_result_fails(tmp_path):
    stub = tmp_path / "stub_tb.sv"
    stub.write_text("module seq_tb; seq dut (.CLK(1'b0), .EN(1'b0), .RST(), .VALID());\n"
                    "  initial $display(\"seq_tb: started\");\nendmodule\n")
    with pytest.raises(seq_sim.BenchError):
        seq_sim.run_view("rtl", [RTL], str(tmp_path), bench=str(stub))


def test_script_prints_figures_from_the_projects_root(tmp_path):
    # the whole bench as signoff runs it (both views; make seq only if the netlist is missing)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "seq_sim.py")],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figs = dict(ln.split(" = ") for ln in run.stdout.splitlines())
    assert figs["failures"] == "0" and figs["unknown_outputs"] == "0"
    assert int(figs["rtl_checks"]) == int(figs["gate_checks"]) > 1000
