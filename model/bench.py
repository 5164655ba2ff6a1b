"""Bench model: the block decks at signoff's corner, then the modulator with their parameters.

Run by signoff as `python3 -m model.bench` (a command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR and the corner's SIGNOFF_* set). Prints `name = number` lines:
  sndr_db          SNDR of a -6 dBFS tone, 65536-point coherent record, OSR 128 (row sndr)
  sqnr_ideal_db    the same record through the ideal modulator (what the parameters cost)
  gain_a, gain_b   the stage's gain in cycle A and B (gain_ab)
  gain_err_pct     100 |(gain_a + gain_b)/4 - 1|, the A/B average against 2
  a0_i1_db, a0_i2_db    ota_i1's and ota_i2's DC gain (stab_i1, stab_i2); leak_i1, leak_i2 = 1 - pole
  comp_offset_mv   comparator offset (comp_offset); stage_offset_mv the stage's own offset at U,
                   chopped to fs/2, and stage_offset_dc_mv what chopping leaves (gain_ab's U
                   offsets in cycle A and B)
  vn_uv, noise_temp_c   input-referred noise 20 Hz-10 kHz at the corner's temperature (noise);
                   kt_uv its kT/C part, ota_noise_uv the OTAs' part (two seeded sequences)
  a0_g2_db         ota_g2's DC gain (stab_g2); stage_eq_gain the charge equations' gain with it
                   and GROUND_CP at drawn capacitors, stage_residue_a/_b gain_ab's chords less
                   that (settling, charge injection: what the equations leave out)
  mm_gain_err_max_pct, mm_alt_max_pct, mm_sndr_min_db   over MM_SAMPLES fixed-seed draws of
                   gain2's capacitors (model/adc.py, cap_draw): the largest A/B-averaged gain error,
                   the largest half-difference of the two cycles' gains over 2 (the first-order
                   term that the A/B swap moves to fs/2), and the lowest SNDR
  dc_mean_model    the model's triangular-window DC mean at +0.25 FS, noise left out, bits from
                   cycle FIRST_CYCLE (the ideal mean is 0.25), capacitors at their drawn values
  i1_clip_mv, i2_clip_mv   int1's and int2's output edge per side (clip); x1_limit, x2_limit the
                   states at which the model clips them (model/adc.py, state_limit), and
                   x1_peak, x2_peak the largest |x1|, |x2| of sndr_db's record
The block runs' progress goes to stderr. Any failed run or figure exits non-zero.
"""

import math
import sys

from model import adc, print_figures
from model.blocks import BlockError, block_parameters
from model.stage import phase_gain

# Cycles from reset to the first bit of the whole circuit's window: RST holds the integrators for
# 8 cycles and VALID rises at 16 (architecture, seq), so the loop has run 8 cycles at VALID.
FIRST_CYCLE = 8
DC_FS = 0.25
MM_SAMPLES = 8          # capacitor mismatch draws, seeds 1 .. MM_SAMPLES


def gain_err_pct(ga, gb):
    return 100.0 * abs((ga + gb) / 4.0 - 1.0)


def figures(params):
    p = adc.from_blocks(params)
    out = {
        "sndr_db": adc.sndr(p),
        "sqnr_ideal_db": adc.sndr(adc.AdcParams()),
        "gain_a": p.gain_a,
        "gain_b": p.gain_b,
        "gain_err_pct": gain_err_pct(p.gain_a, p.gain_b),
        "a0_i1_db": p.a0_i1_db,
        "a0_i2_db": p.a0_i2_db,
        "leak_i1": 1.0 - adc.leak(adc.CS1_CF1, p.a0_i1_db)[0],
        "leak_i2": 1.0 - adc.leak(adc.CS2_CF2, p.a0_i2_db)[0],
        "comp_offset_mv": p.comp_offset_v * 1e3,
        "stage_offset_mv": p.stage_offset_v * 1e3,
        "stage_offset_dc_mv": p.stage_offset_dc_v * 1e3,
        "vn_uv": p.vn_v * 1e6,
        "kt_uv": p.kt_v * 1e6,
        "ota_noise_uv": math.sqrt(p.vn_v ** 2 - p.kt_v ** 2) * 1e6,
        "noise_temp_c": params["noise_temp_c"],
        "dc_mean_model": adc.dc_mean(DC_FS * adc.FS_IN, p, FIRST_CYCLE),
    }
    _, x1, x2 = adc.tone_record(p)
    out.update(i1_clip_mv=p.clip_i1_v * 1e3, i2_clip_mv=p.clip_i2_v * 1e3,
               x1_limit=adc.state_limit(p.clip_i1_v), x2_limit=adc.state_limit(p.clip_i2_v),
               x1_peak=float(abs(x1).max()), x2_peak=float(abs(x2).max()))
    eq = phase_gain(1.0, 1.0, 1.0, 1.0, cpa=p.ground_cp, cpb=p.ground_cp,
                    a0=10.0 ** (p.a0_g2_db / 20.0))[0]
    out.update(a0_g2_db=p.a0_g2_db, stage_eq_gain=eq, stage_residue_a=p.gain_a - eq,
               stage_residue_b=p.gain_b - eq)
    errs, alts, sndrs = [], [], []
    for seed in range(1, MM_SAMPLES + 1):
        q = adc.from_blocks(params, adc.cap_draw(seed))
        ga, gb = adc.stage_gains(q)
        errs.append(gain_err_pct(ga, gb))
        alts.append(100.0 * abs(ga - gb) / 4.0)
        sndrs.append(adc.sndr(q))
    out.update(mm_gain_err_max_pct=max(errs), mm_alt_max_pct=max(alts), mm_sndr_min_db=min(sndrs))
    return out


def main():
    try:
        params, source = block_parameters()
    except BlockError as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    for name, where in source.items():
        print(f"model: {name} from benches/{where.replace('.', '.sp, figure ', 1)}", file=sys.stderr)
    return print_figures(figures(params), "model")


if __name__ == "__main__":
    sys.exit(main())
