#!/usr/bin/env python3
"""Bench seq_sim: the sequencer's self-checking bench and reset test in Icarus, RTL and gate level.

Builds benches/seq_tb.sv with iverilog -g2012 against each view of `seq`:
  rtl   rtl/seq.sv
  gate  build/seq/seq_syn.v (make seq: Yosys to the kit's sg13g2 cells) on build/seq/cells_func.v
        (the kit's cell Verilog without specify blocks) and the kit's sg13g2_udp.v, as the Makefile
        compiles build/seq/seq.vvp
runs each with vvp, and prints the figures as "name = number": failures and unknown_outputs summed
over both views (the rows seq_failures and seq_unknown hold one figure each), then each view's
checks, failures and unknown_outputs. The simulators' output goes to seq_tb_<view>.log in
$SIGNOFF_DIR (build/seq_sim/ outside signoff). Exits non-zero when a build or a run fails or a
view prints no result line, so a check that can't run never reads as a pass.

usage: python3 scripts/seq_sim.py
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "seq_tb.sv")
SEQ_BUILD = os.path.join(ROOT, "build", "seq")
VIEWS = ("rtl", "gate")

RESULT = re.compile(r"^seq_tb: view=(\S+) checks=(\d+) failures=(\d+) unknown_outputs=(\d+)$")


class BenchError(Exception):
    """The bench could not be built or run, or its output could not be read."""


def parse(text, view):
    """Return (checks, failures, unknown_outputs) from the bench's output for one view.

    The output must hold exactly one result line, for that view, with at least one check."""
    found = [RESULT.match(line.strip()) for line in text.splitlines()]
    found = [m for m in found if m]
    if not found:
        raise BenchError(f"seq_sim: the {view} run printed no result line")
    if len(found) > 1:
        raise BenchError(f"seq_sim: the {view} run printed {len(found)} result lines")
    m = found[0]
    if m.group(1) != view:
        raise BenchError(f"seq_sim: the {view} run's result names view {m.group(1)}")
    checks, failures, unknown = (int(m.group(k)) for k in (2, 3, 4))
    if checks == 0:
        raise BenchError(f"seq_sim: the {view} run made no check")
    return checks, failures, unknown


def summarise(results):
    """Figures to print, in order: the sums over the views, then each view's own counts.

    results: {view: (checks, failures, unknown_outputs)} for every view in VIEWS."""
    missing = [v for v in VIEWS if v not in results]
    if missing:
        raise BenchError("seq_sim: no result for " + ", ".join(missing))
    figs = [("failures", sum(results[v][1] for v in VIEWS)),
            ("unknown_outputs", sum(results[v][2] for v in VIEWS))]
    for v in VIEWS:
        checks, failures, unknown = results[v]
        figs += [(f"{v}_checks", checks), (f"{v}_failures", failures),
                 (f"{v}_unknown_outputs", unknown)]
    return figs


def sources(view, root=ROOT):
    """The files that iverilog compiles after the bench for one view."""
    if view == "rtl":
        return [os.path.join(root, "rtl", "seq.sv")]
    if view == "gate":
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise BenchError("seq_sim: PDK_ROOT is not set (the kit's sg13g2_udp.v)")
        build = os.path.join(root, "build", "seq")
        return [os.path.join(build, "seq_syn.v"), os.path.join(build, "cells_func.v"),
                os.path.join(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog",
                             "sg13g2_udp.v")]
    raise BenchError(f"seq_sim: unknown view {view}")


def run_view(view, files, outdir, bench=BENCH):
    """Build the bench on files, run it, keep its log, and return parse()'s counts."""
    for f in [bench] + files:
        if not os.path.isfile(f):
            raise BenchError(f"seq_sim: missing {f}")
    vvp = os.path.join(outdir, f"seq_tb_{view}.vvp")
    log = os.path.join(outdir, f"seq_tb_{view}.log")
    # The bench comes first: its `timescale also covers the view's files that carry none.
    build = subprocess.run(["iverilog", "-g2012", "-s", "seq_tb", "-o", vvp, bench] + files,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"seq_sim: iverilog failed on the {view} view:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", vvp, f"+view={view}"], capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(build.stderr + run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"seq_sim: vvp exited {run.returncode} on the {view} view (see {log})")
    return parse(run.stdout, view)


def main():
    outdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq_sim")
    os.makedirs(outdir, exist_ok=True)
    try:
        if not all(os.path.isfile(os.path.join(SEQ_BUILD, f)) for f in ("seq_syn.v", "cells_func.v")):
            if subprocess.run(["make", "-C", ROOT, "seq"], stdout=sys.stderr).returncode != 0:
                raise BenchError("seq_sim: make seq failed")
        results = {v: run_view(v, sources(v), outdir) for v in VIEWS}
        figs = summarise(results)
    except BenchError as e:
        print(e, file=sys.stderr)
        return 1
    for view in VIEWS:
        if results[view][1] or results[view][2]:
            print(f"seq_sim: the {view} view failed checks; see seq_tb_{view}.log in {outdir}",
                  file=sys.stderr)
    for name, value in figs:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
