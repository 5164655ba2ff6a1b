"""Charge equations of the compensated gain-of-2 stage, per phase, with an ideal OTA.

Voltages are deviations from the reset levels (tops and grounds at VICM, bottoms and outputs at
VCM), so every capacitor starts a cycle with zero charge. Cycle A: pair 1 (c1a on ground A, c1b on
ground B) samples VIN in phase 1 while pair 2 (c2a, c2b) closes the loop, ground A through OUTN and
ground B through OUTP; in phase 2 pair 1 is flipped (c1a onto ground B and OUTP, c1b onto ground A
and OUTN) and pair 2's bottoms go to VCM. The OTA's infinite differential gain makes the two grounds
equal; the common-mode feedback fixes the outputs' common mode only, so the grounds' common mode is
either held (fixed_grounds=True, the assumption behind the published e^2/2) or left to the charge
equations (fixed_grounds=False, the fully differential circuit as built).

An OTA input offset or noise voltage shows as a differential between the two grounds (ground A minus
ground B): d1 at the end of phase 1, d2 at the end of phase 2. As built (grounds' common mode free),
U = op2 - on2 = G VID - k1 d1 - k2 d2, where for matched pairs (c1 sampling, c2 storing) k1 = 2 and
k2 = 1 + c2/c1: with four equal capacitors U = 2 VID - 2 d1 - 2 d2, and a slow offset (d1 = d2)
reaches U four times (ground_factors; benches/noise.sp refers ota_g2's terms with these factors).
The published stage, grounds held, takes d1 with c1/c1' only (its eq. 11 gives (2 + c1/c1') vos).

Each ground also carries its parasitic capacitance to AC ground (cpa on ground A, cpb on ground B:
the OTA's input gate and the wiring). A parasitic stays with its node while the capacitors move,
starts each cycle uncharged (the reset holds the grounds at VICM), and sees only the grounds' common
mode with an ideal OTA, so with equal parasitics the A/B average keeps its high-order cancellation;
their difference turns the common-mode step (about e VIN) into a differential, a second-order error.
With cpa = cpb = 0 every function below is the four-capacitor stage.

flip_gain is the plain fully differential flip-around stage of the same reference's Section II
(Fig. 1(a), eq. 1), on the same OTA and grounds: c1a, c2a on ground A sample VINN and c1b, c2b on
ground B sample VINP in phase 1 with the grounds at VICM; in phase 2 the grounds float, c2a flips
onto OUTN and c2b onto OUTP (each ground's own feedback side), c1a's and c1b's bottoms go to VCM.
Its gain 1 + c1/c2 a side makes its error linear in mismatch.

Reference: K.-S. Lee, Y. Choi, F. Maloberti, "SC amplifier and SC integrator with an accurate gain
of 2", IEEE TCAS-II, 2005, Section II (eq. 1), Section III-A (eq. 3) and III-B (eq. 4a, 4b).
"""

import math

import numpy as np

# Each ground's parasitic to AC ground relative to one 6 pF capacitor: ota_g2's input gate
# (240u/0.5u a side, about 0.7 pF) and about 0.1 pF of wiring (gain2's extraction).
GROUND_CP = 0.13


def _grounds(sa, fa, sb, fb, qa, qb, a0):
    """One phase with floating grounds: ground A holds charge qa on total capacitance sa, of which
    fa goes to OUTN; ground B holds qb on sb, fb to OUTP. The OTA sets OUTP - OUTN = a0 (ground A
    - ground B) (a0 = inf: the grounds equal), the CMFB the outputs' common mode at zero. Returns
    (common mode of the grounds, their differential, op, on)."""
    if math.isinf(a0):
        # Unknowns (g, op, on), both grounds at g.
        a = np.array([[sa, 0.0, -fa], [sb, -fb, 0.0], [0.0, 1.0, 1.0]])
        g, op, on = np.linalg.solve(a, np.array([qa, qb, 0.0]))
        return g, 0.0, op, on
    # Unknowns (g, d, op, on); ground A at g + d/2, ground B at g - d/2.
    a = np.array([[sa, sa / 2, 0.0, -fa], [sb, -sb / 2, -fb, 0.0], [0.0, 0.0, 1.0, 1.0],
                  [0.0, a0, -1.0, 1.0]])
    return np.linalg.solve(a, np.array([qa, qb, 0.0, 0.0]))


def phase_gain(c1a, c1b, c2a, c2b, v=1.0, fixed_grounds=False, cpa=0.0, cpb=0.0, a0=math.inf):
    """Differential gain of one cycle with pair 1 sampling, and the grounds' common mode in
    phase 1 and phase 2: (gain, g1, g2). Inputs are +v and -v about VCM; cpa, cpb: the grounds'
    parasitics (no charge on them when the grounds are held); a0: the OTA's DC gain in both phases
    (floating grounds only), which leaves the grounds' differential at (OUTP - OUTN)/a0."""
    vip, vin = v, -v
    if not a0 > 0:
        raise ValueError(f"phase_gain: OTA gain {a0}")
    if fixed_grounds:
        if not math.isinf(a0):
            raise ValueError("phase_gain: a finite OTA gain is modelled with floating grounds only")
        g1, op1, on1 = 0.0, -(c1b / c2b) * vin, -(c1a / c2a) * vip
        ga1 = gb1 = g1
    else:
        # Ground A: c1a (to VINP), c2a (to OUTN), cpa; ground B: c1b (to VINN), c2b (to OUTP),
        # cpb; each starts the cycle uncharged.
        g1, d1, op1, on1 = _grounds(c1a + c2a + cpa, c2a, c1b + c2b + cpb, c2b,
                                    c1a * vip, c1b * vin, a0)
        ga1, gb1 = g1 + d1 / 2, g1 - d1 / 2
    # Charge carried into phase 2 by the plates that end on each ground (the parasitic stays).
    qa = c2a * (ga1 - on1) + c1b * (gb1 - vin) + cpa * ga1
    qb = c2b * (gb1 - op1) + c1a * (ga1 - vip) + cpb * gb1
    if fixed_grounds:
        g2, op2, on2 = 0.0, -qb / c1a, -qa / c1b
    else:
        # Ground A: c2a (bottom at VCM), c1b (to OUTN), cpa; ground B: c2b, c1a (to OUTP), cpb.
        g2, _, op2, on2 = _grounds(c2a + c1b + cpa, c1b, c2b + c1a + cpb, c1a, qa, qb, a0)
    return (op2 - on2) / (vip - vin), g1, g2


def cycle_output(c1a, c1b, c2a, c2b, vip, vin, d1=0.0, d2=0.0, qa0=0.0, qb0=0.0, cpa=0.0, cpb=0.0):
    """U = op2 - on2 of one cycle with pair 1 sampling (vip, vin about VCM), the grounds' common
    mode free and their differential (ground A minus ground B) held at d1 in phase 1 and d2 in
    phase 2 by the OTA's input offset or noise; qa0, qb0: charge left on ground A and B when the
    reset opens (its kT/C noise); cpa, cpb: the grounds' parasitics. U moves by (qa0 - qb0)/c1
    for matched pairs."""
    # Phase 1, unknowns (g, op1, on1): ground A at g + d1/2 with c1a (to VINP), c2a (to OUTN) and
    # cpa, ground B at g - d1/2 with c1b (to VINN), c2b (to OUTP) and cpb; outputs' CM zero.
    sa, sb = c1a + c2a + cpa, c1b + c2b + cpb
    a = np.array([[sa, 0.0, -c2a], [sb, -c2b, 0.0], [0.0, 1.0, 1.0]])
    b = np.array([c1a * vip - sa * d1 / 2 + qa0, c1b * vin + sb * d1 / 2 + qb0, 0.0])
    g, op1, on1 = np.linalg.solve(a, b)
    ga, gb = g + d1 / 2, g - d1 / 2
    # Charge carried into phase 2 by the plates that end on each ground: c2a and cpa stay on A,
    # c1b's top crosses from B to A; c2b and cpb stay on B, c1a's top crosses from A to B.
    qa = c2a * (ga - on1) + c1b * (gb - vin) + cpa * ga
    qb = c2b * (gb - op1) + c1a * (ga - vip) + cpb * gb
    # Phase 2, unknowns (h, op2, on2): ground A at h + d2/2 with c2a (bottom at VCM), c1b (to
    # OUTN) and cpa, ground B at h - d2/2 with c2b (VCM), c1a (to OUTP) and cpb.
    sa, sb = c2a + c1b + cpa, c2b + c1a + cpb
    a = np.array([[sa, 0.0, -c1b], [sb, -c1a, 0.0], [0.0, 1.0, 1.0]])
    b = np.array([qa - sa * d2 / 2, qb + sb * d2 / 2, 0.0])
    _, op2, on2 = np.linalg.solve(a, b)
    return op2 - on2


def ground_factors(c1a, c1b, c2a, c2b, cpa=0.0, cpb=0.0):
    """How the grounds' differential reaches U as built: (-dU/dd1, -dU/dd2). The equations are
    linear, so a unit differential with zero input gives each factor exactly."""
    c = (c1a, c1b, c2a, c2b, 0.0, 0.0)
    u0 = cycle_output(*c, cpa=cpa, cpb=cpb)
    k1 = u0 - cycle_output(*c, d1=1.0, cpa=cpa, cpb=cpb)
    k2 = u0 - cycle_output(*c, d2=1.0, cpa=cpa, cpb=cpb)
    return k1, k2


def ab_error(c1a, c1b, c2a, c2b, fixed_grounds=False, cpa=0.0, cpb=0.0):
    """Gain error of the A/B-averaged stage, (gain_A + gain_B)/2 - 2; cycle B swaps the pairs,
    and each parasitic stays on its ground."""
    p = dict(fixed_grounds=fixed_grounds, cpa=cpa, cpb=cpb)
    ga = phase_gain(c1a, c1b, c2a, c2b, **p)[0]
    gb = phase_gain(c2a, c2b, c1a, c1b, **p)[0]
    return (ga + gb) / 2 - 2


def flip_gain(c1a, c1b, c2a, c2b, cpa=0.0, cpb=0.0, fixed_grounds=False):
    """Differential gain of the plain flip-around stage (docstring above), inputs +-1 about VCM.
    Phase 1 holds the grounds at VICM, so ground A starts phase 2 with -(c1a + c2a) VINN and
    ground B with -(c1b + c2b) VINP; the parasitics start uncharged."""
    vip, vin = 1.0, -1.0
    qa, qb = -(c1a + c2a) * vin, -(c1b + c2b) * vip
    if fixed_grounds:
        on2, op2 = -qa / c2a, -qb / c2b
    else:
        # Unknowns (h, op2, on2): ground A at h with c1a (bottom at VCM), c2a (to OUTN) and cpa,
        # ground B at h with c1b (VCM), c2b (to OUTP) and cpb; outputs' common mode zero.
        a = np.array([[c1a + c2a + cpa, 0.0, -c2a], [c1b + c2b + cpb, -c2b, 0.0], [0.0, 1.0, 1.0]])
        _, op2, on2 = np.linalg.solve(a, np.array([qa, qb, 0.0]))
    return (op2 - on2) / (vip - vin)
