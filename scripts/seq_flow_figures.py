"""Figures of bench seq_flow from scripts/seq_flow.sh's output folder.

drc_violations: the detailed router's final report (one "violation type:" entry per violation),
which must agree with the router's own last count in its log. The four slacks: the lines that
scripts/seq_sta.tcl prints, one session per corner. Prints `name = number`; any missing report,
disagreement or unparsed number exits 1.

    python3 scripts/seq_flow_figures.py build/seq_flow
"""

import math
import os
import re
import sys

STAGE = os.path.join("ihp-sg13g2", "seq", "base")
CORNERS = ("slow", "fast")

ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."


class FigureError(Exception):
    """A report is missing or does not read as expected."""


def _read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise FigureError(f"cannot read {path}: {e.strerror}") from e


def drc_violations(route_log, drc_report):
    """Violations left by the detailed router: the report's entries, checked against the log."""
    log = _read(route_log)
    if ROUTER_DONE not in log:
        raise FigureError(f"{route_log}: detailed routing did not complete")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FigureError(f"{route_log}: no 'Number of violations' line")
    from_log = int(counts[-1])
    report = _read(drc_report)
    from_report = len(re.findall(r"^violation type:", report, re.M))
    if from_report != from_log:
        raise FigureError(
            f"{drc_report}: {from_report} entries, but the router's log counts {from_log}")
    return from_report


def slacks(sta_log, corner):
    """Setup and hold slack (ns) printed by scripts/seq_sta.tcl for one corner."""
    text = _read(sta_log)
    out = {}
    for kind in ("setup", "hold"):
        name = f"{kind}_slack_{corner}_ns"
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FigureError(f"{sta_log}: {len(found)} lines '{name} = ...', expected one")
        try:
            value = float(found[0])
        except ValueError as e:
            raise FigureError(f"{sta_log}: {name} = {found[0]} is not a number") from e
        if not math.isfinite(value):
            # OpenSTA gives an infinite slack where nothing is timed
            raise FigureError(f"{sta_log}: {name} = {found[0]}: no path timed")
        out[name] = value
    return out


def figures(out_dir):
    """All five figures, in print order."""
    figs = {"drc_violations": drc_violations(
        os.path.join(out_dir, "logs", STAGE, "5_2_route.log"),
        os.path.join(out_dir, "reports", STAGE, "5_route_drc.rpt"))}
    for corner in CORNERS:
        figs.update(slacks(os.path.join(out_dir, f"sta_{corner}.log"), corner))
    return figs


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        figs = figures(argv[1])
    except FigureError as e:
        print(f"seq_flow: {e}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:g}" if name == "drc_violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
