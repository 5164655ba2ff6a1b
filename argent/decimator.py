"""Bitstream decimator for the whole-circuit DC bench (adc_dc).

Reads the waveform table that the bench writes (ngspice wrdata, one time column, a header of vector
names) and prints the bench's figures as "name = number":

  dc_mean     triangular-window mean of the bitstream, +1 for DOUT high, -1 for low
  dc_err_pct  100 * |dc_mean - dc_target|, in % of full scale (+FS = mean +1)
  t_valid_us  EN's rise to VALID's rise
  idd_ua      mean supply current over the same 256 cycles
  n_bits      bits in the window

The bit of each cycle is DOUT at CLK's rise: the comparator decides at phase 2's rise (after CLK's
fall) and its SR latch holds the decision through the next CLK-high half, so DOUT is settled at
CLK's rise. The window starts at the first CLK rise after VALID's rise (or after a later instant
given as --after, for a run that steps its input) and takes 256 cycles; the
triangular window w_k = min(k + 1, N - k) is the convolution of two 128-cycle boxcars (a sinc^2
decimator matched to a second-order modulator).

Run as a command: `python3 -m argent.decimator [TABLE] [--after SECONDS] [--target MEAN]`; TABLE
defaults to adc_dc.data in $SIGNOFF_DIR, the target to +0.25 (bench adc_dc's input), and the supply
comes from $SIGNOFF_VDD.

Every failure (missing file, unreadable line, a missing vector, VALID that never rises, fewer than
256 cycles after it) raises DecimatorError and exits non-zero: no figure is printed from a bad run.
"""

import argparse
import math
import os
import sys

N_BITS = 256
DC_TARGET = 0.25


class DecimatorError(Exception):
    """The waveform can't give the bench's figures."""


def read_table(path):
    """Columns of a wrdata table with a header line, as {lower-case name: list of floats}."""
    if not os.path.isfile(path):
        raise DecimatorError(f"no waveform table at {path}")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise DecimatorError(f"{path}: fewer than two rows of data")
    names = [n.lower() for n in lines[0].split()]
    if len(set(names)) != len(names) or not names or names[0] != "time":
        raise DecimatorError(f"{path}: header is not 'time' followed by distinct vector names")
    cols = {n: [] for n in names}
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise DecimatorError(f"{path}:{i}: {len(parts)} fields, header has {len(names)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise DecimatorError(f"{path}:{i}: not a number: {ln!r}") from None
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise DecimatorError(f"{path}:{i}: nan or inf")
        for n, v in zip(names, vals):
            cols[n].append(v)
    t = cols["time"]
    if any(b < a for a, b in zip(t, t[1:])):
        raise DecimatorError(f"{path}: time runs backwards")
    return cols


def column(cols, *names):
    """The first of the given vector names present, else an error naming them."""
    for n in names:
        if n.lower() in cols:
            return cols[n.lower()]
    raise DecimatorError(f"none of the vectors {', '.join(names)} is in the table")


def rising_crossings(t, v, level):
    """Times where v crosses level upward, linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            dt = t[i] - t[i - 1]
            frac = (level - v[i - 1]) / (v[i] - v[i - 1])
            out.append(t[i - 1] + frac * dt)
    return out


def value_at(t, v, when):
    """v at time when, linearly interpolated (when inside the record)."""
    lo, hi = 0, len(t) - 1
    if not t[lo] <= when <= t[hi]:
        raise DecimatorError(f"time {when} outside the record")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def mean_between(t, v, t0, t1):
    """Time average of v over [t0, t1] by the trapezoid rule on the simulator's own points."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise DecimatorError("averaging window outside the record")
    pts = [(t0, value_at(t, v, t0))]
    pts += [(ti, vi) for ti, vi in zip(t, v) if t0 < ti < t1]
    pts.append((t1, value_at(t, v, t1)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def triangular_mean(bits):
    """Weighted mean of +-1 bits with w_k = min(k + 1, N - k)."""
    n = len(bits)
    w = [min(k + 1, n - k) for k in range(n)]
    return sum(wk * b for wk, b in zip(w, bits)) / sum(w)


def decimate(cols, vdd, n_bits=N_BITS, target=DC_TARGET, after=0.0):
    """The bench's figures from the waveform columns; the window starts at the first CLK rise after
    both VALID's rise and `after` (seconds)."""
    t = cols["time"]
    en = column(cols, "v(en)", "en")
    clk = column(cols, "v(clk)", "clk")
    dout = column(cols, "v(dout)", "dout")
    valid = column(cols, "v(valid)", "valid")
    idd = column(cols, "i(vdds)", "vdds#branch")
    half = vdd / 2
    en_rise = rising_crossings(t, en, half)
    if not en_rise:
        raise DecimatorError("EN never rises")
    valid_rise = [x for x in rising_crossings(t, valid, half) if x > en_rise[0]]
    if not valid_rise:
        raise DecimatorError("VALID never rises after EN")
    t_valid = valid_rise[0]
    clk_rise = [x for x in rising_crossings(t, clk, half) if x > max(t_valid, after)]
    if len(clk_rise) < n_bits + 1:
        raise DecimatorError(f"only {len(clk_rise)} clock rises after the window's start, {n_bits + 1} needed")
    edges = clk_rise[: n_bits + 1]
    bits = [1 if value_at(t, dout, x) > half else -1 for x in edges[:n_bits]]
    mean = triangular_mean(bits)
    # Supply current: the source's branch current is negative when it delivers.
    idd_mean = -mean_between(t, idd, edges[0], edges[n_bits])
    return {
        "dc_mean": mean,
        "dc_err_pct": 100.0 * abs(mean - target),
        "t_valid_us": (t_valid - en_rise[0]) * 1e6,
        "idd_ua": idd_mean * 1e6,
        "n_bits": n_bits,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m argent.decimator")
    parser.add_argument("table", nargs="?", help="the run's waveform table (default: $SIGNOFF_DIR/adc_dc.data)")
    parser.add_argument("--after", type=float, default=0.0,
                        help="the window starts at the first CLK rise after VALID and after this instant (s)")
    parser.add_argument("--target", type=float, default=DC_TARGET, help="the ideal mean (default 0.25)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    path = args.table or os.path.join(run_dir, "adc_dc.data")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if vdd_text is None:
        raise DecimatorError("SIGNOFF_VDD is not set: the supply sets the logic threshold")
    figures = decimate(read_table(path), float(vdd_text), target=args.target, after=args.after)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DecimatorError as exc:
        print(f"decimator: {exc}", file=sys.stderr)
        sys.exit(1)
