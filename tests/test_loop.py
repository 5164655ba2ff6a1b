"""The ideal loop and the SNDR estimate against known answers."""

import numpy as np
import pytest

from model.loop import hann, modulate, sndr_db, tone

N = 65536


def test_first_steps_by_hand():
    # u = 0.5 from zero states, sgn(0) = +1:
    # n=0: x1 0, x2 0, d +1;  n=1: x1 -1/32, x2 -1/4, d -1;  n=2: x1 1/16, x2 -1/16, d -1;
    # n=3: x1 5/32, x2 5/16, d +1.
    d, x1, x2 = modulate(np.full(4, 0.5))
    assert d.tolist() == [1.0, -1.0, -1.0, 1.0]
    assert x1.tolist() == [0.0, -1 / 32, 1 / 16, 5 / 32]
    assert x2.tolist() == [0.0, -1 / 4, -1 / 16, 5 / 16]


@pytest.mark.parametrize("u", [tone(4096, 37, 0.5), np.linspace(-0.9, 0.9, 4096)])
def test_stf_is_two_delays_and_ntf_second_order(u):
    # With e = d - 8 x2 (the comparator's effective gain 8): D = z^-2 U + (1 - z^-1)^2 E exactly.
    d, _, x2 = modulate(u)
    e = d - 8.0 * x2
    pad = np.concatenate(([0.0, 0.0], e))
    expected = np.concatenate(([0.0, 0.0], u[:-2])) + pad[2:] - 2.0 * pad[1:-1] + pad[:-2]
    assert np.max(np.abs(d - expected)) < 1e-12


@pytest.mark.parametrize("u", [0.25, -0.6, 0.9])
def test_bitstream_mean_follows_a_dc_input(u):
    # sum(u - d) = 16 x1[end]: the mean is u to within 16 |x1| / n.
    n = 16384
    d, x1, _ = modulate(np.full(n, u))
    assert abs(d.mean() - u) <= 16 * 0.3 / n
    assert set(np.unique(d)) <= {-1.0, 1.0}


def test_loop_passes_a_tone_at_unit_gain():
    # STF = z^-2 has unit magnitude: a 0.5 tone comes out at 0.5 (Hann: the three tone bins hold
    # (a/2)^2 n sum(w^2) each side).
    k = 53
    d, _, _ = modulate(tone(N, k, 0.5))
    w = hann(N)
    p = np.abs(np.fft.rfft(d * w)) ** 2
    amplitude = 2.0 * np.sqrt(p[k - 1:k + 2].sum() / (N * np.sum(w * w)))
    assert amplitude == pytest.approx(0.5, rel=1e-3)


def test_ideal_loop_sqnr_at_osr_128():
    # Second-order noise shaping: about 85 dB at -6 dBFS and OSR 128, about 30 dB more than at
    # OSR 32 (two octaves at 15 dB).
    k = 53
    d, _, _ = modulate(tone(N, k, 0.5))
    s128, s32 = sndr_db(d, k, 128), sndr_db(d, k, 32)
    assert 82.0 < s128 < 88.0
    assert 26.0 < s128 - s32 < 34.0


def test_sndr_of_a_sine_in_known_white_noise():
    # a = 0.5, sigma = 1e-3: (a^2/2) / (sigma^2 / osr) at osr 4 is 10 log10(0.125 / 2.5e-7) = 57.0 dB.
    n, k, osr, sigma = N, 1001, 4, 1e-3
    y = tone(n, k, 0.5) + np.random.default_rng(7).normal(0.0, sigma, n)
    assert sndr_db(y, k, osr) == pytest.approx(10 * np.log10(0.125 / (sigma**2 / osr)), abs=0.1)


def test_sndr_counts_an_in_band_harmonic():
    # No noise, a third harmonic 1e-4 of the tone: SNDR = 80 dB exactly where 3k is in band, and
    # only rounding (far above 200 dB) where it is not.
    k = 101
    t = np.arange(N) / N
    y = 0.5 * np.sin(2 * np.pi * k * t) + 0.5e-4 * np.sin(2 * np.pi * 3 * k * t)
    assert sndr_db(y, k, 64) == pytest.approx(80.0, abs=1e-3)     # band to bin 512
    assert sndr_db(y, k, 128) > 200.0                             # band to bin 256, 3k = 303


@pytest.mark.parametrize("spur, expected", [(511, 80.0), (514, None)])
def test_band_edge_is_fs_over_2_osr_inclusive(spur, expected):
    # OSR 64: the band ends on bin 512. A spur on bin 511 (Hann: bins 510-512) counts whole, one
    # on bin 514 (513-515) not at all.
    k = 101
    t = np.arange(N) / N
    y = 0.5 * np.sin(2 * np.pi * k * t) + 0.5e-4 * np.sin(2 * np.pi * spur * t)
    if expected is None:
        assert sndr_db(y, k, 64) > 200.0
    else:
        assert sndr_db(y, k, 64) == pytest.approx(expected, abs=1e-3)


def test_sndr_refuses_a_record_without_tone_or_noise():
    with pytest.raises(ValueError):
        sndr_db(np.zeros(N), 101, 64)


@pytest.mark.parametrize("u", [[], [[0.1, 0.2], [0.3, 0.4]], [0.1, np.nan, 0.2], [np.inf], None, "0.5"])
def test_loop_refuses_a_missing_or_garbled_input(u):
    with pytest.raises((ValueError, TypeError)):
        modulate(u)


@pytest.mark.parametrize("n, k", [(N, 54), (N, 0), (N, N // 2), (96, 3), (4, 1)])
def test_tone_needs_an_odd_coprime_bin(n, k):
    with pytest.raises(ValueError):
        tone(n, k, 0.5)


def test_sndr_refuses_a_tone_outside_the_band_or_a_bad_record():
    d, _, _ = modulate(tone(8192, 41, 0.5))
    with pytest.raises(ValueError):
        sndr_db(d, 41, 256)         # band edge bin 16
    with pytest.raises(ValueError):
        sndr_db(d[:-1], 41, 32)     # 8191 points: no whole band
    with pytest.raises(ValueError):
        sndr_db(np.r_[d[:-1], np.nan], 41, 32)
    with pytest.raises(ValueError):
        sndr_db(d, 1, 32)           # the tone's window bins would reach DC's
