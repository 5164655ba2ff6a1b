"""The second-order one-bit loop, normalised to vref, and the SNDR of its bitstream.

Loop as the architecture writes it (Signal path), u = U/vref in [-1, 1], d = +-1:
    x1[n+1] = x1[n] + (u[n] - d[n])/16
    x2[n+1] = x2[n] + 2 (x1[n] - d[n]/8)
    d[n]    = sgn x2[n],  sgn(0) = +1 (the comparator's tie goes to D high)
With d = 8 x2 + e (the comparator's effective gain 8) this is D = z^-2 U + (1 - z^-1)^2 E exactly.

Non-ideal loop (model/adc.py gives the values from the block runs), with the same defaults:
    x1[n+1] = clip(p1 x1[n] + a1 (u[n] - d[n]), L1)     (p1, a1) = (1, 1/16) ideal
    x2[n+1] = clip(p2 x2[n] + a2 (x1[n] - d[n]/8), L2)  (p2, a2) = (1, 2) ideal
    d[n]    = +1 if x2[n] >= c else -1                  c = comparator offset / vref, 0 ideal
    clip(x, L) = min(max(x, -L), L)                     L1 = L2 = inf ideal
p and a are an integrator's pole and gain on an OTA of finite DC gain (model/adc.py, leak); L is
the state at which the integrator's output stops following its charge (model/adc.py, state_limit):
a state driven past it is held at it. With the defaults every operation is the ideal loop's to the
last bit (p = 1 and a power-of-2 a scale exactly, and clipping at inf returns its argument).
"""

import math

import numpy as np


def _finite_1d(x, what):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError(f"{what}: a non-empty 1-D sequence is needed, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{what}: non-finite values")
    return x


def clip(x, limit):
    """x held within -limit .. limit."""
    return min(max(x, -limit), limit)


def modulate(u, int1=(1.0, 1.0 / 16.0), int2=(1.0, 2.0), comp_offset=0.0, limits=(math.inf, math.inf)):
    """Run the loop from zero states over u[n]; int1, int2: each integrator's (pole, gain);
    comp_offset: the comparator's threshold on x2 (offset over vref); limits: (L1, L2), the states
    at which x1 and x2 clip. The defaults are the ideal loop. Returns (d, x1, x2): the bitstream and
    the integrator states at each sample, before that sample's update."""
    u = _finite_1d(u, "loop input")
    (p1, a1), (p2, a2) = map(float, int1), map(float, int2)
    c = float(comp_offset)
    l1, l2 = map(float, limits)
    if not all(map(math.isfinite, (p1, a1, p2, a2, c))) or not (0.0 < p1 <= 1.0 and 0.0 < p2 <= 1.0):
        raise ValueError(f"loop: integrators {int1}, {int2} or comparator offset {comp_offset} out of range")
    if not (l1 > 0.0 and l2 > 0.0):
        raise ValueError(f"loop: state limits {limits} must be above zero")
    n = u.size
    d = np.empty(n)
    x1 = np.empty(n)
    x2 = np.empty(n)
    s1 = s2 = 0.0
    # A plain loop over Python floats: the recursion is serial, and 65536 steps take well under
    # a second this way.
    for i, ui in enumerate(u.tolist()):
        di = 1.0 if s2 >= c else -1.0
        d[i], x1[i], x2[i] = di, s1, s2
        s1, s2 = clip(p1 * s1 + a1 * (ui - di), l1), clip(p2 * s2 + a2 * (s1 - di / 8.0), l2)
    return d, x1, x2


def tone(n, k, amplitude):
    """A coherent sine of `amplitude` (1 = full scale) on FFT bin k of an n-point record. k must
    be odd and coprime with n, so that every sample falls on a different phase of the tone."""
    if n < 8 or not (0 < k < n // 2) or k % 2 == 0 or math.gcd(k, n) != 1:
        raise ValueError(f"tone bin {k} of {n}: needs 0 < k < n/2, odd and coprime with n")
    return amplitude * np.sin(2.0 * np.pi * k * np.arange(n) / n)


def hann(n):
    """Periodic Hann window. A coherent tone lands on exactly three bins (k - 1, k, k + 1), and its
    side lobes fall 18 dB an octave, fast enough that the shaped noise far out of band does not
    leak into the band; Blackman-Harris' lower but slowly falling side lobes would."""
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(n) / n)


def sndr_db(y, k, osr):
    """Signal over in-band noise and distortion of a coherent record y with its tone on bin k, in
    dB: Hann-windowed FFT, signal in bins k - 1 .. k + 1, noise and distortion in every other bin
    from 2 up to the band edge n/(2 osr) (bins 0 and 1 hold the window's view of DC)."""
    y = _finite_1d(y, "record")
    n = y.size
    edge = n // (2 * osr)
    if osr < 1 or n % (2 * osr) != 0:
        raise ValueError(f"OSR {osr} does not divide a {n}-point record's half")
    if not (k - 1 >= 2 and k + 1 <= edge):
        raise ValueError(f"tone bin {k} is not inside the band (bins 2..{edge}) with its window bins")
    p = np.abs(np.fft.rfft(y * hann(n))) ** 2
    sig = p[k - 1:k + 2].sum()
    noise = p[2:k - 1].sum() + p[k + 2:edge + 1].sum()
    if not (sig > 0.0 and noise > 0.0):
        raise ValueError("no tone or no noise in band: not a sampled tone with noise")
    return 10.0 * np.log10(sig / noise)
