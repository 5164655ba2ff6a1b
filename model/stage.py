"""Charge equations of the compensated gain-of-2 stage, per phase, with an ideal OTA.

Voltages are deviations from the reset levels (tops and grounds at VICM, bottoms and outputs at
VCM), so every capacitor starts a cycle with zero charge. Cycle A: pair 1 (c1a on ground A, c1b on
ground B) samples VIN in phase 1 while pair 2 (c2a, c2b) closes the loop, ground A through OUTN and
ground B through OUTP; in phase 2 pair 1 is flipped (c1a onto ground B and OUTP, c1b onto ground A
and OUTN) and pair 2's bottoms go to VCM. The OTA's infinite differential gain makes the two grounds
equal; the common-mode feedback fixes the outputs' common mode only, so the grounds' common mode is
either held (fixed_grounds=True, the assumption behind the published e^2/2) or left to the charge
equations (fixed_grounds=False, the fully differential circuit as built).

Reference: K.-S. Lee, Y. Choi, F. Maloberti, "SC amplifier and SC integrator with an accurate gain
of 2", IEEE TCAS-II, 2005, Section III-A (eq. 3) and III-B (eq. 4a, 4b).
"""

import numpy as np


def phase_gain(c1a, c1b, c2a, c2b, v=1.0, fixed_grounds=False):
    """Differential gain of one cycle with pair 1 sampling, and the grounds' common mode in
    phase 1 and phase 2: (gain, g1, g2). Inputs are +v and -v about VCM."""
    vip, vin = v, -v
    if fixed_grounds:
        g1, op1, on1 = 0.0, -(c1b / c2b) * vin, -(c1a / c2a) * vip
    else:
        # Ground A: c1a (to VINP) and c2a (to OUTN); ground B: c1b (to VINN) and c2b (to OUTP);
        # outputs' common mode zero.
        a = np.array([[c1a + c2a, 0.0, -c2a], [c1b + c2b, -c2b, 0.0], [0.0, 1.0, 1.0]])
        g1, op1, on1 = np.linalg.solve(a, np.array([c1a * vip, c1b * vin, 0.0]))
    # Charge carried into phase 2 by the plates that end on each ground.
    qa = c2a * (g1 - on1) + c1b * (g1 - vin)
    qb = c2b * (g1 - op1) + c1a * (g1 - vip)
    if fixed_grounds:
        g2, op2, on2 = 0.0, -qb / c1a, -qa / c1b
    else:
        a = np.array([[c2a + c1b, 0.0, -c1b], [c2b + c1a, -c1a, 0.0], [0.0, 1.0, 1.0]])
        g2, op2, on2 = np.linalg.solve(a, np.array([qa, qb, 0.0]))
    return (op2 - on2) / (vip - vin), g1, g2


def ab_error(c1a, c1b, c2a, c2b, fixed_grounds=False):
    """Gain error of the A/B-averaged stage, (gain_A + gain_B)/2 - 2; cycle B swaps the pairs."""
    ga = phase_gain(c1a, c1b, c2a, c2b, fixed_grounds=fixed_grounds)[0]
    gb = phase_gain(c2a, c2b, c1a, c1b, fixed_grounds=fixed_grounds)[0]
    return (ga + gb) / 2 - 2
