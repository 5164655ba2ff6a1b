"""The modulator with the block runs' parameters (model/blocks.py), and its DC mean for the
whole-circuit agreement.

Scaling (architecture, Signal path): +FS is +0.3 V differential at VIN, U = 2 VIN, u = U/vref with
vref = 0.6 V, so u = 1 at +FS. Cycles alternate A, B from reset (cycle 0 is A).

Stage, per cycle n:
    u[n] = g_n (vin[n] + w[n]) / vref + (s_n vos_u + vdc_u) / vref
g_n is the stage's gain in cycle A or B: gain_ab's measured chord at nominal matching (finite ota_g2
gain, settling, charge injection and loading in it) plus what capacitor mismatch changes in that
cycle, from the charge equations as built (model/stage.py: floating grounds, ota_g2's DC gain from
stab_g2 in both phases, each ground's parasitic GROUND_CP):
    g_A = gain_a + G(c1a, c1b, c2a, c2b) - G(1, 1, 1, 1)
    g_B = gain_b + G(c2a, c2b, c1a, c1b) - G(1, 1, 1, 1)
(cycle B swaps the pairs). The four capacitances are one draw of their units' mismatch (cap_draw:
the kit's cap_cmim law on each unit of cells/gain2_caps.sp); with none drawn g_n is gain_ab's.
vos_u is the stage's own offset at U; stage chopping (pair 2 samples the input crossed in B and int1
samples U crossed) gives it s_n = +1 in A and -1 in B, a tone at fs/2; what chopping leaves, vdc_u,
adds in both cycles. gain_ab prints U's offset in cycle A and B as int1 takes it (o_A, o_B), so vos_u = (o_A - o_B)/2
and vdc_u = (o_A + o_B)/2. w[n] is the input-referred noise (below).

Integrators: modulate()'s (pole, gain) from each OTA's finite DC gain A (leak, below); the
comparator's offset moves its threshold on x2. The states are the integrators' differential outputs
over vref, X1 = vref x1 and X2 = vref x2: int1 adds (Cs1/Cf1)(U - D vref) to X1 and the model adds
CS1_CF1 (u - d) to x1 with u = U/vref; int2 adds (Cs2/Cf2)(X1 - D vref/8) to X2 (VR8 is vref/8
differential) and the model CS2_CF2 (x1 - d/8) to x2. The model's coefficients are the drawn
capacitor ratios, and leak's gain a keeps the state an output voltage (its charge equation is
written in vo), so no other factor enters. State clipping: the clip deck (benches/clip.sp) prints,
per integrator, the level v per side (Vod = 2 v, as the swing bench's levels) at which the
integrator's output, in its own phase-1 network at the corner, takes half of each charge step
(past it less, and within tens of mV none); the loop holds each state within +-L:
    L1 = 2 v1 / vref,  L2 = 2 v2 / vref                      (state_limit)

Noise: the noise deck's terms (20 Hz-10 kHz at the corner's temperature, an estimate from .noise
plus kT/C, 1/f included), each input-referred: the three stages' kT/C (kt_v, the root sum of
squares of kt_g2, kt_i1, kt_i2) and the OTAs' noise (the rest of vn: sqrt(vn^2 - kt^2)) enter as
two seeded white sequences at VIN, each with its in-band power: a white sequence of sigma s has
s^2/OSR of its power in the band 0..fs/(2 OSR), so s = v sqrt(OSR). The 1/f part is thereby spread
flat over the band; an in-band SNDR counts only its power.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from argent.decimator import triangular_mean
from model.loop import modulate, sndr_db, tone
from model.stage import GROUND_CP, phase_gain

VREF = 0.6              # V, U at +FS
FS_IN = 0.3             # V differential at VIN, +FS
OSR = 128
CS1_CF1 = 2.0 / 32.0    # int1: Cs1 2 pF, Cf1 32 pF (x1 += (u - d)/16)
CS2_CF2 = 1.0 / 0.5     # int2: Cs2 1 pF, Cf2 0.5 pF (x2 += 2 (x1 - d/8))
NOISE_SEED = 1          # the OTAs' noise; the kT/C sequence takes the next seed

# gain2's capacitors as drawn: four units a capacitor, each its own mismatch draw. The kit's
# cap_cmim law (capacitors_mod_mismatch.lib, cap_carea_mm): a relative sigma of 1 % over
# sqrt(area in um2).
CAPS_CELL = Path(__file__).resolve().parents[1] / "cells" / "gain2_caps.sp"
CAP_MISMATCH = 0.01
CAP_NAMES = ("C1A", "C1B", "C2A", "C2B")
CAP_UNIT = re.compile(r"(?im)^\s*X(C[12][AB])_\w+\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$")

N = 65536
TONE_BIN = 53           # 2.07 kHz at 2.56 MHz: odd, coprime with N, inside the 256-bin band
AMPLITUDE = 0.5         # -6 dBFS
N_BITS = 256            # the whole-circuit bench's window


@dataclass(frozen=True)
class AdcParams:
    """The modulator's non-idealities; the defaults are the ideal modulator."""
    gain_a: float = 2.0
    gain_b: float = 2.0
    a0_i1_db: float = math.inf     # ota_i1's DC gain
    a0_i2_db: float = math.inf     # ota_i2's DC gain
    comp_offset_v: float = 0.0     # comparator's input offset (X2 at which D turns)
    stage_offset_v: float = 0.0    # the stage's own offset at U (before chopping)
    stage_offset_dc_v: float = 0.0 # what chopping leaves of it, at U
    vn_v: float = 0.0              # input-referred noise, rms in band, all terms
    kt_v: float = 0.0              # its kT/C part (the rest is the OTAs')
    chop: bool = True              # stage chopping on (the circuit as built)
    a0_g2_db: float = math.inf     # ota_g2's DC gain, in the stage's charge equations
    ground_cp: float = 0.0         # each ground's parasitic over one capacitor, the same
    caps: tuple = (1.0, 1.0, 1.0, 1.0)   # c1a, c1b, c2a, c2b over their drawn value
    clip_i1_v: float = math.inf    # int1's output edge, per side (X1 = +-2 clip_i1_v at it)
    clip_i2_v: float = math.inf    # int2's


def leak(alpha, a0_db):
    """(pole, gain) of a parasitic-insensitive SC integrator, Cs/Cf = alpha, on an OTA of DC gain A.

    Charge on the virtual ground (at -vo/A) over the integrating phase: Cs comes in holding
    -Cs vin (sampled with its top at ground) and leaves at -vo'/A,
        Cf (-vo/A - vo) - Cs vin = Cf (-vo'/A - vo') + Cs (-vo'/A)
    so vo' = p vo + a vin with p = (A + 1)/(A + 1 + alpha), a = alpha A/(A + 1 + alpha). The loss
    1 - p = alpha/(A + 1 + alpha) is the leak; A = inf gives (1, alpha)."""
    if not alpha > 0 or math.isnan(a0_db):
        raise ValueError(f"leak: alpha {alpha}, A {a0_db} dB")
    if math.isinf(a0_db):
        if a0_db < 0:
            raise ValueError("leak: A of -inf dB")
        return 1.0, alpha
    a = 10.0 ** (a0_db / 20.0)
    return (a + 1.0) / (a + 1.0 + alpha), alpha * a / (a + 1.0 + alpha)


def state_limit(clip_v):
    """The state at which an integrator clips, from its output edge clip_v (volts per side): the
    differential output there is 2 clip_v, and the state is that over vref (module docstring)."""
    if not clip_v > 0:
        raise ValueError(f"state limit: output edge {clip_v} V")
    return 2.0 * clip_v / VREF


def cap_units(text):
    """{capacitor: [unit areas in um2]} of gain2_caps' netlist text; every capacitor must be there."""
    units = {}
    for name, w, l in CAP_UNIT.findall(text):
        units.setdefault(name.upper(), []).append(float(w) * float(l))
    if sorted(units) != sorted(CAP_NAMES):
        raise ValueError(f"gain2_caps: capacitors {sorted(units)}, expected {list(CAP_NAMES)}")
    return units


def cap_draw(seed, units=None):
    """One mismatch draw of gain2's capacitors: (c1a, c1b, c2a, c2b) over their drawn values, each
    unit deviating by a normal draw of sigma CAP_MISMATCH / sqrt(area)."""
    units = cap_units(CAPS_CELL.read_text()) if units is None else units
    rng = np.random.default_rng(seed)
    out = []
    for name in CAP_NAMES:
        area = np.array(units[name])
        dev = rng.standard_normal(area.size) * CAP_MISMATCH / np.sqrt(area)
        out.append(float((area * (1.0 + dev)).sum() / area.sum()))
    return tuple(out)


def stage_gains(p):
    """(g_A, g_B): the stage's gain in cycle A and B (module docstring)."""
    if tuple(p.caps) == (1.0, 1.0, 1.0, 1.0):
        return p.gain_a, p.gain_b
    a0 = 10.0 ** (p.a0_g2_db / 20.0)
    eq = lambda c: phase_gain(*c, cpa=p.ground_cp, cpb=p.ground_cp, a0=a0)[0]
    c1a, c1b, c2a, c2b = p.caps
    nominal = eq((1.0, 1.0, 1.0, 1.0))
    return (p.gain_a + eq((c1a, c1b, c2a, c2b)) - nominal,
            p.gain_b + eq((c2a, c2b, c1a, c1b)) - nominal)


def input_noise(n, vn_v, seed=NOISE_SEED):
    """White noise at VIN, volts, whose in-band (0..fs/(2 OSR)) rms is vn_v."""
    if not (vn_v >= 0 and math.isfinite(vn_v)):
        raise ValueError(f"input noise {vn_v} V")
    return np.random.default_rng(seed).standard_normal(n) * vn_v * math.sqrt(OSR)


def stage_output(vin, p, noise=True, seed=NOISE_SEED):
    """u[n] from vin[n] (volts differential at VIN), cycle 0 being A (module docstring)."""
    vin = np.asarray(vin, dtype=float)
    n = vin.size
    a_cycle = np.arange(n) % 2 == 0
    g = np.where(a_cycle, *stage_gains(p))
    sign = np.where(a_cycle, 1.0, -1.0) if p.chop else np.ones(n)
    w = 0.0
    if noise and p.vn_v > 0:
        if not 0.0 <= p.kt_v <= p.vn_v:
            raise ValueError(f"kT/C noise {p.kt_v} V outside 0 .. vn {p.vn_v} V")
        ota = math.sqrt(p.vn_v ** 2 - p.kt_v ** 2)
        w = input_noise(n, ota, seed) + input_noise(n, p.kt_v, seed + 1)
    return g * (vin + w) / VREF + (sign * p.stage_offset_v + p.stage_offset_dc_v) / VREF


def run(vin, p, noise=True, seed=NOISE_SEED):
    """The modulator from reset states over vin[n]; returns (d, x1, x2) as loop.modulate."""
    return modulate(stage_output(vin, p, noise, seed), int1=leak(CS1_CF1, p.a0_i1_db),
                    int2=leak(CS2_CF2, p.a0_i2_db), comp_offset=p.comp_offset_v / VREF,
                    limits=(state_limit(p.clip_i1_v), state_limit(p.clip_i2_v)))


def tone_record(p, n=N, k=TONE_BIN, amplitude=AMPLITUDE, seed=NOISE_SEED):
    """(d, x1, x2) of a coherent tone of `amplitude` (1 = FS) on bin k over an n-point record."""
    return run(FS_IN * tone(n, k, amplitude), p, noise=True, seed=seed)


def sndr(p, n=N, k=TONE_BIN, amplitude=AMPLITUDE, seed=NOISE_SEED):
    """SNDR (dB) of tone_record's bitstream."""
    d, _, _ = tone_record(p, n, k, amplitude, seed)
    return sndr_db(d, k, OSR)


def dc_mean(vin, p, first_cycle, n_bits=N_BITS):
    """The model's DC mean for a DC input of vin volts (differential at VIN), for the agreement with
    the whole circuit: the loop from reset states (cycle 0 is A), the bits of cycles first_cycle ..
    first_cycle + n_bits - 1 weighted by argent/decimator.py's triangular window. Noise is left
    out: the transistors are silent in ngspice's transient."""
    if not (isinstance(first_cycle, (int, np.integer)) and first_cycle >= 0 and n_bits >= 2):
        raise ValueError(f"dc_mean: first cycle {first_cycle}, {n_bits} bits")
    if not math.isfinite(vin):
        raise ValueError(f"dc_mean: vin {vin}")
    d, _, _ = run(np.full(first_cycle + n_bits, float(vin)), p, noise=False)
    return triangular_mean(d[first_cycle:].tolist())


def from_blocks(params, caps=(1.0, 1.0, 1.0, 1.0)):
    """AdcParams from model/blocks.py's parameters (mV, dB, uV as the decks print them), with
    gain2's capacitors at caps (cap_draw)."""
    kt = math.sqrt(sum(params[k] ** 2 for k in ("kt_g2_uv", "kt_i1_uv", "kt_i2_uv")))
    o_a, o_b = params["offset_a_mv"] * 1e-3, params["offset_b_mv"] * 1e-3
    return AdcParams(gain_a=params["gain_a"], gain_b=params["gain_b"], a0_i1_db=params["a0_i1_db"],
                     a0_i2_db=params["a0_i2_db"], comp_offset_v=params["comp_offset_mv"] * 1e-3,
                     vn_v=params["vn_uv"] * 1e-6, kt_v=kt * 1e-6, a0_g2_db=params["a0_g2_db"],
                     stage_offset_v=(o_a - o_b) / 2, stage_offset_dc_v=(o_a + o_b) / 2,
                     ground_cp=GROUND_CP, caps=tuple(caps), clip_i1_v=params["i1_clip_mv"] * 1e-3,
                     clip_i2_v=params["i2_clip_mv"] * 1e-3)

