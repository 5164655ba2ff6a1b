"""The non-ideal modulator (model/adc.py, model/loop.py's arguments): known answers."""

import math

import numpy as np
import pytest

from argent.decimator import triangular_mean
from model import adc
from model.adc import AdcParams, leak
from model.loop import modulate, tone

IDEAL = AdcParams()


def ideal_reference(u):
    """The ideal loop as the architecture writes it, kept here as the reference."""
    d, x1, x2, s1, s2 = [], [], [], 0.0, 0.0
    for ui in u:
        di = 1.0 if s2 >= 0.0 else -1.0
        d.append(di), x1.append(s1), x2.append(s2)
        s1, s2 = s1 + (ui - di) / 16.0, s2 + 2.0 * (s1 - di / 8.0)
    return np.array(d), np.array(x1), np.array(x2)


def test_leak_hand_cases():
    # A = 100 (40 dB), alpha = 2: p = 101/103, a = 200/103
    p, a = leak(2.0, 40.0)
    assert p == pytest.approx(101 / 103, rel=1e-12)
    assert a == pytest.approx(200 / 103, rel=1e-12)
    # A = 1000 (60 dB), alpha = 1/16: the loss 1 - p = (1/16)/1001.0625
    p, a = leak(1 / 16, 60.0)
    assert 1 - p == pytest.approx(0.0625 / 1001.0625, rel=1e-9)
    assert a == pytest.approx(62.5 / 1001.0625, rel=1e-12)
    assert leak(1 / 16, math.inf) == (1.0, 1 / 16)


def test_leak_solves_the_charge_equation():
    # Cf = 1, Cs = alpha, the virtual ground at -vo/A: charge in = charge out.
    alpha, a_db, vo, vin = 0.5, 30.0, 0.3, -0.2
    A = 10 ** (a_db / 20)
    p, a = leak(alpha, a_db)
    vo2 = p * vo + a * vin
    before = 1.0 * (-vo / A - vo) - alpha * vin
    after = 1.0 * (-vo2 / A - vo2) + alpha * (-vo2 / A)
    assert after == pytest.approx(before, abs=1e-15)


@pytest.mark.parametrize("bad", [(0.0, 60.0), (1 / 16, math.nan), (1 / 16, -math.inf)])
def test_leak_refuses(bad):
    with pytest.raises(ValueError):
        leak(*bad)


def test_ideal_params_are_the_ideal_loop_bit_for_bit():
    vin = adc.FS_IN * tone(4096, 17, 0.5)
    u = adc.stage_output(vin, IDEAL)
    for got, ref in zip(adc.run(vin, IDEAL), ideal_reference(u.tolist())):
        assert np.array_equal(got, ref)
    for got, ref in zip(modulate(u), ideal_reference(u.tolist())):
        assert np.array_equal(got, ref)


def test_full_scale_is_u_one():
    u = adc.stage_output(np.array([0.3, -0.3, 0.3]), IDEAL)
    assert np.allclose(u, [1.0, -1.0, 1.0], rtol=0, atol=1e-15)


def test_gain_a_in_even_cycles_gain_b_in_odd():
    u = adc.stage_output(np.full(4, 0.3), AdcParams(gain_a=2.2, gain_b=1.9))
    assert np.allclose(u, [1.1, 0.95, 1.1, 0.95])


@pytest.mark.parametrize("ga, gb", [(2.02, 2.02), (2.04, 2.0), (2.0, 2.04), (1.98, 1.98)])
def test_dc_mean_scales_with_the_averaged_gain(ga, gb):
    mean = adc.dc_mean(0.075, AdcParams(gain_a=ga, gain_b=gb), 0, n_bits=4096)
    assert mean == pytest.approx(0.25 * (ga + gb) / 4, abs=2e-5)


def test_dc_mean_is_the_triangular_window_from_first_cycle():
    p = AdcParams(gain_a=2.013, gain_b=1.995)
    d, _, _ = adc.run(np.full(300, 0.075), p, noise=False)
    assert adc.dc_mean(0.075, p, 9) == triangular_mean(d[9:265].tolist())
    assert adc.dc_mean(0.075, p, 9) != triangular_mean(d[8:264].tolist())
    assert adc.dc_mean(0.075, IDEAL, 8) == 0.25


@pytest.mark.parametrize("bad", [dict(first_cycle=-1), dict(first_cycle=1.5), dict(vin=math.nan)])
def test_dc_mean_refuses(bad):
    args = dict(vin=0.075, p=IDEAL, first_cycle=8) | bad
    with pytest.raises(ValueError):
        adc.dc_mean(**args)


def test_chopped_offset_cancels_in_the_mean_and_unchopped_does_not():
    # 6 mV at U is 0.01 of vref
    chopped = adc.dc_mean(0.075, AdcParams(stage_offset_v=6e-3), 0, n_bits=4096)
    plain = adc.dc_mean(0.075, AdcParams(stage_offset_v=6e-3, chop=False), 0, n_bits=4096)
    assert chopped == pytest.approx(0.25, abs=2e-5)
    assert plain == pytest.approx(0.26, abs=2e-5)
    neg = adc.dc_mean(0.075, AdcParams(stage_offset_v=-6e-3, chop=False), 0, n_bits=4096)
    assert neg == pytest.approx(0.24, abs=2e-5)


def test_comparator_offset_raises_x2_and_leaves_the_mean():
    vin = np.full(4096, 0.075)
    d0, _, x20 = adc.run(vin, IDEAL)
    d, _, x2 = adc.run(vin, AdcParams(comp_offset_v=0.06))   # 0.1 of vref
    assert d.mean() == pytest.approx(d0.mean(), abs=1e-3)
    assert 0.05 < x2.mean() - x20.mean() < 0.15


def test_finite_gain_leaks_both_integrators():
    # With leaky integrators a DC input leaves a small error in the mean, of the leak's order:
    # at A = 40 dB int1 loses 6e-4 of x1 a cycle.
    vin = np.full(8192, 0.075)
    d_ideal, _, _ = adc.run(vin, IDEAL)
    d, _, _ = adc.run(vin, AdcParams(a0_i1_db=40.0, a0_i2_db=40.0))
    assert not np.array_equal(d, d_ideal)
    assert abs(d.mean() - 0.25) < 0.01


def test_noise_in_band_rms_is_vn():
    n, vn = 65536, 13e-6
    w = adc.input_noise(n, vn)
    spec = np.abs(np.fft.rfft(w)) ** 2
    inband = math.sqrt(2.0 * spec[1:n // (2 * adc.OSR) + 1].sum()) / n
    assert inband == pytest.approx(vn, rel=0.1)
    # all of it: sigma = vn sqrt(OSR)
    assert w.std() == pytest.approx(vn * math.sqrt(adc.OSR), rel=0.02)
    assert np.array_equal(w, adc.input_noise(n, vn))             # seeded


def test_noise_enters_at_vin_through_the_stage_gain():
    p = AdcParams(gain_a=2.0, gain_b=2.0, vn_v=1e-4)
    u = adc.stage_output(np.zeros(1024), p)
    w = adc.input_noise(1024, 1e-4)
    assert np.allclose(u, 2.0 * w / adc.VREF, rtol=1e-12, atol=0)


def test_sndr_falls_with_input_noise_as_predicted():
    # 40 uV in band against a 0.15 V-peak tone: SNR 68.5 dB, far under the loop's 84 dB
    s = adc.sndr(AdcParams(vn_v=40e-6))
    snr = 20 * math.log10(0.15 / math.sqrt(2) / 40e-6)
    assert s == pytest.approx(snr, abs=1.0)
    assert adc.sndr(IDEAL) > 83.0


def test_from_blocks_units():
    p = adc.from_blocks(dict(gain_a=2.001, gain_b=1.999, a0_i1_db=73.0, a0_i2_db=65.0,
                             comp_offset_mv=2.0, vn_uv=12.0, kt_g2_uv=4.0, kt_i1_uv=2.0,
                             kt_i2_uv=4.0, a0_g2_db=78.0, offset_a_mv=2.5, offset_b_mv=-1.5,
                             noise_temp_c=27.0, i1_clip_mv=540.0, i2_clip_mv=450.0))
    assert (p.comp_offset_v, p.vn_v, p.kt_v) == pytest.approx((2e-3, 12e-6, 6e-6))
    assert (p.gain_a, p.gain_b, p.a0_i1_db, p.a0_i2_db, p.a0_g2_db) == (2.001, 1.999, 73.0, 65.0, 78.0)
    assert p.caps == (1.0, 1.0, 1.0, 1.0) and p.ground_cp == adc.GROUND_CP
    # U's offsets 2.5 mV in A and -1.5 mV in B (as int1 takes them): 2 mV chopped, 0.5 mV left
    assert (p.stage_offset_v, p.stage_offset_dc_v) == pytest.approx((2e-3, 0.5e-3))
    assert (p.clip_i1_v, p.clip_i2_v) == pytest.approx((0.54, 0.45))
    with pytest.raises(KeyError):
        adc.from_blocks(dict(gain_a=2.0))


# ---- gain2's capacitors: mismatch draws and the stage's gain per cycle ----

UNITS = {n: [1000.0] * 4 for n in adc.CAP_NAMES}


def test_cap_draw_is_seeded_and_scales_as_the_kits_law():
    assert adc.cap_draw(3, UNITS) == adc.cap_draw(3, UNITS) != adc.cap_draw(4, UNITS)
    draws = np.array([adc.cap_draw(s, UNITS) for s in range(1, 801)])
    # four 1000 um2 units: sigma 1 % / sqrt(1000) / sqrt(4) = 0.0158 % a capacitor
    assert draws.std(axis=0) == pytest.approx([0.01 / math.sqrt(4000.0)] * 4, rel=0.1)
    assert abs(draws.mean() - 1.0) < 2e-5
    # a unit four times larger draws half the sigma
    big = {n: [4000.0] * 4 for n in adc.CAP_NAMES}
    sig = np.array([adc.cap_draw(s, big) for s in range(1, 801)]).std()
    assert sig == pytest.approx(0.01 / math.sqrt(16000.0), rel=0.1)


def test_cap_units_of_the_drawn_cell():
    units = adc.cap_units(adc.CAPS_CELL.read_text())
    assert sorted(units) == sorted(adc.CAP_NAMES) and all(len(v) == 4 for v in units.values())
    assert units["C1A"][0] == pytest.approx(31.6 * 31.6)


@pytest.mark.parametrize("text", ["", "XC1A_1 T1A B1A cap_cmim w=31.6u l=31.6u\n",
                                  "XC1A_1 T1A B1A cap_cmim w=31.6u l=31.6u\nXC1B_1 a b cap_cmim w=1u l=1u\n"
                                  "XC2A_1 a b cap_cmim w=1u l=1u\nXC2X_1 a b cap_cmim w=1u l=1u\n"])
def test_cap_units_refuse_a_cell_without_the_four_capacitors(text):
    with pytest.raises(ValueError):
        adc.cap_units(text)


def test_nominal_capacitors_give_gain_abs_chords():
    p = AdcParams(gain_a=1.9991, gain_b=1.9989, a0_g2_db=76.0, ground_cp=0.13)
    assert adc.stage_gains(p) == (1.9991, 1.9989)


def _mismatched(scale, a0_db):
    c = (1 + 1e-3 * scale, 1 - 2e-3 * scale, 1 + 0.5e-3 * scale, 1 - 1e-3 * scale)
    return adc.stage_gains(AdcParams(gain_a=2.0, gain_b=2.0, a0_g2_db=a0_db, ground_cp=0.13, caps=c))


def test_mismatch_with_an_ideal_ota_alternates_and_cancels_over_a_pair():
    # Floating grounds with equal parasitics (architecture, Floating grounds): each cycle's change
    # is small and of opposite sign in A and B, and the pair's average is at rounding.
    ga, gb = _mismatched(1.0, math.inf)
    assert ga - 2.0 == pytest.approx(-(gb - 2.0), rel=1e-6) and 1e-11 < abs(ga - 2.0) < 1e-8
    assert abs((ga + gb) / 2 - 2.0) < 1e-15


def test_mismatch_with_finite_gain_leaves_a_cross_term_linear_in_mismatch_over_a():
    avg = {(k, a): sum(_mismatched(k, a)) / 2 - 2.0 for k in (1.0, 2.0) for a in (60.0, 76.0)}
    assert avg[2.0, 76.0] / avg[1.0, 76.0] == pytest.approx(2.0, rel=0.02)
    assert avg[1.0, 60.0] / avg[1.0, 76.0] == pytest.approx(10 ** (16 / 20), rel=0.02)


def test_noise_splits_into_ota_and_ktc_sequences():
    n = 4096
    p = AdcParams(vn_v=5e-5, kt_v=3e-5)
    u = adc.stage_output(np.zeros(n), p)
    w = adc.input_noise(n, 4e-5) + adc.input_noise(n, 3e-5, adc.NOISE_SEED + 1)
    assert np.allclose(u, 2.0 * w / adc.VREF, rtol=1e-12, atol=0)
    with pytest.raises(ValueError):
        adc.stage_output(np.zeros(n), AdcParams(vn_v=3e-5, kt_v=4e-5))


def test_what_chopping_leaves_of_the_stage_offset_moves_the_mean():
    # 6 mV at U left after chopping is 0.01 of vref: the mean moves by 0.01; chopped it does not
    moved = adc.dc_mean(0.075, AdcParams(stage_offset_dc_v=6e-3), 0, n_bits=4096)
    both = adc.dc_mean(0.075, AdcParams(stage_offset_v=6e-3, stage_offset_dc_v=-6e-3), 0, n_bits=4096)
    assert moved == pytest.approx(0.26, abs=2e-5) and both == pytest.approx(0.24, abs=2e-5)


# ---- State clipping ----

def test_state_limit_is_the_differential_edge_over_vref():
    # 0.45 V per side is 0.9 V differential, 1.5 vref; the scaling is the loop's X = vref x
    assert adc.state_limit(0.45) == pytest.approx(1.5, rel=1e-12)
    assert adc.state_limit(math.inf) == math.inf
    for bad in (0.0, -0.1, math.nan):
        with pytest.raises(ValueError):
            adc.state_limit(bad)


def test_states_are_the_integrators_outputs_over_vref():
    # Charge equations as built, A = inf, from reset: int1 adds (Cs1/Cf1)(U - D vref) to X1 and int2
    # (Cs2/Cf2)(X1 - D vref/8) to X2; the model's x1 and x2 are those over vref.
    vin = adc.FS_IN * tone(64, 5, 0.7)
    d, x1, x2 = adc.run(vin, IDEAL, noise=False)
    u_volts = 2.0 * vin
    X1 = X2 = 0.0
    for n in range(vin.size):
        assert (x1[n], x2[n]) == pytest.approx((X1 / adc.VREF, X2 / adc.VREF), abs=1e-12)
        X1, X2 = (X1 + (2.0 / 32.0) * (u_volts[n] - d[n] * adc.VREF),
                  X2 + (1.0 / 0.5) * (X1 - d[n] * adc.VREF / 8.0))


def test_a_state_driven_past_its_limit_is_held_at_it():
    # u = 0.9 held with d forced low by a comparator threshold no x2 reaches: x1 grows by
    # (0.9 + 1)/16 each cycle and x2 by 2 (x1 + 1/8); each stops at its limit and stays there.
    u = np.full(200, 0.9)
    d, x1, x2 = modulate(u, comp_offset=1e9, limits=(0.5, 1.2))
    assert np.all(d == -1.0)
    assert x1.max() == 0.5 and x2.max() == 1.2
    assert np.all(x1[40:] == 0.5) and np.all(x2[40:] == 1.2)
    assert x1[1] == pytest.approx(1.9 / 16) and x2[2] == pytest.approx(2 * (1.9 / 16 + 1 / 8) + 2 / 8)
    # and from the other side
    d, x1, x2 = modulate(-u, comp_offset=-1e9, limits=(0.5, 1.2))
    assert np.all(d == 1.0) and x1.min() == -0.5 and x2.min() == -1.2


def test_normal_inputs_are_untouched_by_the_limits():
    # -6 dBFS and +0.25 FS with the block runs' kind of limits (x1 1.9, x2 1.9; the states stay
    # within 0.26 and 0.9): bit for bit the unclipped loop
    u = tone(8192, 17, 0.5)
    free = modulate(u, int1=leak(1 / 16, 71.0), int2=leak(2.0, 62.0))
    held = modulate(u, int1=leak(1 / 16, 71.0), int2=leak(2.0, 62.0), limits=(1.9, 1.9))
    for a, b in zip(free, held):
        assert np.array_equal(a, b)
    p = AdcParams(a0_i1_db=71.0, a0_i2_db=62.0, clip_i1_v=0.567, clip_i2_v=0.566)
    assert adc.dc_mean(0.075, p, 8) == adc.dc_mean(0.075, AdcParams(a0_i1_db=71.0, a0_i2_db=62.0), 8)


def test_limits_that_bind_change_the_record():
    # the same record with x2 held within 0.3 (it reaches 0.48 free): the limit binds and the
    # bitstream changes
    u = tone(8192, 17, 0.5)
    free = modulate(u)
    held = modulate(u, limits=(math.inf, 0.3))
    assert np.abs(free[2]).max() > 0.3 and np.abs(held[2]).max() == 0.3
    assert not np.array_equal(free[0], held[0])


@pytest.mark.parametrize("limits", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0)])
def test_the_loop_refuses_a_limit_at_or_below_zero(limits):
    with pytest.raises(ValueError):
        modulate(np.zeros(8), limits=limits)
