"""Bench model_ideal: the ideal loop's SQNR over OSR and the ideal stages' mismatch orders.

Run as `python3 -m model.ideal`; prints `name = number` lines and exits non-zero on any failure.

Loop: 65536-point coherent records of a -6 dBFS sine (u amplitude 0.5), Hann window (model/loop.py).
One record's in-band noise at OSR 256 (128 bins) scatters by about 0.3 dB an octave in the slope
from one tone bin to the next, as much as the row's margin, so the slope is taken from the noise
power averaged over one record on every odd bin that fits the narrowest band with its window bins
clear of DC (3 to 127); the single records' extremes are printed too.

Stages: floating grounds, ideal OTA, one fixed-seed draw of the six capacitances' relative
deviations (c1a, c1b, c2a, c2b, cpa, cpb), scaled by s and 2s, and by -s and -2s.
"""

import sys

import numpy as np

from model import print_figures
from model.loop import modulate, sndr_db, tone
from model.stage import GROUND_CP, ab_error, flip_gain

N = 65536
AMPLITUDE = 0.5                          # -6 dBFS
OSRS = (32, 64, 128, 256)
TONE_BINS = range(3, N // (2 * max(OSRS)), 2)
STATE_BIN = 53                           # the tone for the state peaks (2.07 kHz at 2.56 MHz)

SEED = 1
# s = 1 %, the mismatch of the reference's Section IV-A: the compensated error is then about 1e-6,
# ten orders above double rounding (about 4e-16 at a gain of 2), and the stage's sixth-order
# residue (about 2e-14) stays far below it.
S = 0.01
CP = GROUND_CP                           # each ground's parasitic, over one capacitor


def loop_figures():
    noise = {osr: [] for osr in OSRS}
    slopes = []
    x2 = np.log2(OSRS)
    for k in TONE_BINS:
        d, _, _ = modulate(tone(N, k, AMPLITUDE))
        sq = [sndr_db(d, k, osr) for osr in OSRS]
        slopes.append(np.polyfit(x2, sq, 1)[0])
        for osr, v in zip(OSRS, sq):
            noise[osr].append(10.0 ** (-v / 10.0))   # noise over the same signal power
    sqnr = [-10.0 * np.log10(np.mean(noise[osr])) for osr in OSRS]
    out = {"sqnr_slope_db": np.polyfit(x2, sqnr, 1)[0]}
    for osr, v in zip(OSRS, sqnr):
        out[f"sqnr_db_osr{osr}"] = v
    out["sqnr_db"] = sqnr[OSRS.index(128)]
    out["sqnr_slope_one_min_db"] = min(slopes)
    out["sqnr_slope_one_max_db"] = max(slopes)
    out["tone_records"] = len(slopes)
    # State peaks for a sine, against the architecture's |x1| <= 0.26 up to 0.95 FS and
    # |x2| <= 0.9 up to 0.8 FS.
    out["x1_peak_095fs"] = np.abs(modulate(tone(N, STATE_BIN, 0.95))[1]).max()
    out["x2_peak_080fs"] = np.abs(modulate(tone(N, STATE_BIN, 0.8))[2]).max()
    return out


def error(stage, scale, dev, equal_cp=False):
    """stage's gain error with the drawn deviations dev scaled by scale; equal_cp puts both
    grounds' parasitics at CP."""
    c1a, c1b, c2a, c2b = 1.0 + scale * dev[:4]
    cpa, cpb = (CP, CP) if equal_cp else CP * (1.0 + scale * dev[4:])
    return stage(c1a, c1b, c2a, c2b, cpa=cpa, cpb=cpb)


def flip_error(*c, **p):
    return flip_gain(*c, **p) - 2.0


def stage_figures():
    dev = np.random.default_rng(SEED).standard_normal(6)
    out = {"stage_s": S, "stage_cp": CP}
    for sign, tag in ((1, "pos"), (-1, "neg")):
        e1, e2 = error(ab_error, sign * S, dev), error(ab_error, 2 * sign * S, dev)
        out.update({f"quad_err_s_{tag}": e1, f"quad_err_2s_{tag}": e2, f"quad_ratio_{tag}": e2 / e1})
    f1, f2 = error(flip_error, S, dev), error(flip_error, 2 * S, dev)
    out.update(flip_err_s=f1, flip_err_2s=f2, flip_ratio=f2 / f1)
    # The same draw with equal parasitics: only the stage's high-order residue is left.
    out["quad_err_eqcp_s"] = error(ab_error, S, dev, equal_cp=True)
    out["quad_err_eqcp_2s"] = error(ab_error, 2 * S, dev, equal_cp=True)
    out["float_floor"] = np.spacing(2.0)
    return out


def main():
    return print_figures({**loop_figures(), **stage_figures()}, "model_ideal")


if __name__ == "__main__":
    sys.exit(main())
