"""Argent-Delta's behavioural model (numpy): the stage's charge equations (stage), the ideal loop
and a coherent record's SNDR (loop), and bench model_ideal (ideal)."""


def print_figures(figures, bench, out=None, err=None):
    """Print a bench's figures as `name = number` lines; a figure that is not finite prints nothing
    more, says so on stderr and gives exit code 1 (a check that can't run fails)."""
    import math
    import sys
    out, err = out or sys.stdout, err or sys.stderr
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=err)
            return 1
        print(f"{name} = {value:.6g}", file=out)
    return 0
