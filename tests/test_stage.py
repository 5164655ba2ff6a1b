"""The stage's charge equations against known answers."""

import pytest

from model.stage import ab_error, cycle_output, flip_gain, ground_factors, phase_gain


def test_matched_capacitors_give_two():
    assert phase_gain(1, 1, 1, 1)[0] == pytest.approx(2.0, abs=1e-12)
    assert phase_gain(1, 1, 1, 1, fixed_grounds=True)[0] == pytest.approx(2.0, abs=1e-12)


@pytest.mark.parametrize("e", [0.02, -0.02, 0.1])
def test_fixed_grounds_follow_the_published_square_law(e):
    # C1a = C1b (1 + e): gain = (2 + r + 1/r)/2 ... = 2 + e^2 / (2 (1 + e)).
    g = phase_gain(1 + e, 1, 1, 1, fixed_grounds=True)[0]
    assert g - 2 == pytest.approx(e * e / (2 * (1 + e)), rel=1e-9)


def test_floating_grounds_case_of_the_second_review():
    # C1a = 1.1, C1b = 0.9, C2 = 1, inputs +-1: grounds at +0.05 then +0.1, outputs exactly +-2.
    g, g1, g2 = phase_gain(1.1, 0.9, 1, 1)
    assert g == pytest.approx(2.0, abs=1e-12)
    assert g1 == pytest.approx(0.05, abs=1e-12)
    assert g2 == pytest.approx(0.10, abs=1e-12)
    assert phase_gain(1.1, 0.9, 1, 1, fixed_grounds=True)[0] == pytest.approx(2.0202, abs=1e-4)


def test_fixed_grounds_quadruple_when_mismatch_doubles():
    d = (0.7, -1.3, 0.4, 0.9)
    for s in (1, -1):
        e1 = ab_error(*(1 + 0.01 * s * x for x in d), fixed_grounds=True)
        e2 = ab_error(*(1 + 0.02 * s * x for x in d), fixed_grounds=True)
        assert 3.6 < e2 / e1 < 4.4


def test_grounds_differential_reaches_u_twice_in_each_phase():
    # Four equal capacitors: U = 2 VID - 2 d1 - 2 d2 (the stage as built, grounds' common mode free).
    k1, k2 = ground_factors(1, 1, 1, 1)
    assert k1 == pytest.approx(2.0, abs=1e-12)
    assert k2 == pytest.approx(2.0, abs=1e-12)
    # A slow offset (the same in both phases) reaches U four times, the input twice.
    assert cycle_output(1, 1, 1, 1, 0.0, 0.0, d1=0.01, d2=0.01) == pytest.approx(-0.04, abs=1e-12)
    assert cycle_output(1, 1, 1, 1, 0.05, -0.05, d1=0.01) == pytest.approx(0.2 - 0.02, abs=1e-12)


def test_ground_factors_with_unequal_pairs():
    # Storing pair twice the sampling pair: k1 stays 2, k2 = 1 + c2/c1 = 3; and the other way, 1.5.
    k1, k2 = ground_factors(1, 1, 2, 2)
    assert (k1, k2) == (pytest.approx(2.0, abs=1e-12), pytest.approx(3.0, abs=1e-12))
    k1, k2 = ground_factors(2, 2, 1, 1)
    assert (k1, k2) == (pytest.approx(2.0, abs=1e-12), pytest.approx(1.5, abs=1e-12))


def test_cycle_output_without_offset_is_phase_gain():
    for c in [(1.1, 0.9, 1, 1), (1, 1.02, 0.97, 1.01)]:
        assert cycle_output(*c, 0.5, -0.5) == pytest.approx(phase_gain(*c, v=0.5)[0], rel=1e-12)


def test_charge_left_on_the_grounds_reaches_u_over_c1():
    # A charge dQ between the grounds at the reset's end moves U by dQ/c1, whatever c2; a common
    # charge moves nothing.
    assert cycle_output(1, 1, 1, 1, 0.0, 0.0, qa0=0.01) == pytest.approx(0.01, abs=1e-12)
    assert cycle_output(1, 1, 1, 1, 0.0, 0.0, qb0=0.01) == pytest.approx(-0.01, abs=1e-12)
    assert cycle_output(1, 1, 1, 1, 0.0, 0.0, qa0=0.01, qb0=0.01) == pytest.approx(0.0, abs=1e-12)
    assert cycle_output(1, 1, 2, 2, 0.0, 0.0, qa0=0.01) == pytest.approx(0.01, abs=1e-12)
    assert cycle_output(2, 2, 1, 1, 0.0, 0.0, qa0=0.01) == pytest.approx(0.005, abs=1e-12)


# ---- Ground parasitics (cpa on ground A, cpb on ground B) and the plain flip-around stage ----

def test_matched_capacitors_give_two_whatever_the_parasitics():
    # Matched pairs keep both grounds at VICM, so no charge reaches either parasitic.
    assert phase_gain(1, 1, 1, 1, cpa=0.3, cpb=0.05) == (pytest.approx(2.0, abs=1e-15), 0.0, 0.0)


def test_equal_parasitics_share_the_grounds_common_mode_step():
    # Review case with cpa = cpb = 0.5: phase 1 gives (2.1 + cp) g - on = 1.1 and
    # (1.9 + cp) g + on = -0.9, so g1 = 0.1 / (2 + cp) = 0.04; the output stays exactly 2.
    g, g1, g2 = phase_gain(1.1, 0.9, 1, 1, cpa=0.5, cpb=0.5)
    assert g1 == pytest.approx(0.04, abs=1e-15)
    assert g2 == pytest.approx(0.08, abs=1e-15)
    assert g == pytest.approx(2.0, abs=1e-15)


def test_equal_parasitics_leave_the_averaged_error_at_rounding():
    c = (1.001, 0.9985, 1.0007, 0.9991)
    assert abs(ab_error(*c, cpa=0.2, cpb=0.2)) < 1e-15
    # Unequal parasitics turn the common-mode step differential: an error of 4.8e-5 at 0.1 % spread
    # and a parasitic difference of 0.1, whose sign follows the difference's.
    e = ab_error(*c, cpa=0.2, cpb=0.1)
    assert e == pytest.approx(-4.769e-5, rel=1e-3)
    assert ab_error(*c, cpa=0.1, cpb=0.2) == pytest.approx(-e, rel=1e-3)


def test_parasitic_mismatch_error_is_second_order():
    d = (0.7, -1.3, 0.4, 0.9, 0.5, -0.6)
    for s in (1e-3, -1e-3):
        e = [ab_error(*(1 + k * s * x for x in d[:4]), cpa=0.13 * (1 + k * s * d[4]),
                      cpb=0.13 * (1 + k * s * d[5])) for k in (1, 2)]
        assert e[1] / e[0] == pytest.approx(4.0, abs=0.05)


def test_existing_functions_unchanged_with_zero_parasitics():
    c = (1.02, 0.97, 1.01, 0.99)
    assert phase_gain(*c, cpa=0.0, cpb=0.0) == phase_gain(*c)
    assert ab_error(*c, cpa=0.0, cpb=0.0) == ab_error(*c)
    assert ground_factors(*c, cpa=0.0, cpb=0.0) == ground_factors(*c)


def test_cycle_output_with_parasitics_is_phase_gain():
    c = (1.1, 0.9, 1.0, 1.0)
    assert cycle_output(*c, 0.5, -0.5, cpa=0.2, cpb=0.1) == pytest.approx(
        phase_gain(*c, v=0.5, cpa=0.2, cpb=0.1)[0], rel=1e-12)


def test_parasitic_adds_to_phase_2_noise_gain():
    # Phase 2's feedback factor is c1 / (c1 + c2 + cp): a ground differential reaches U
    # 1 + (c2 + cp)/c1 times, 2.2 with cp = 0.2; phase 1's factor stays 2.
    k1, k2 = ground_factors(1, 1, 1, 1, cpa=0.2, cpb=0.2)
    assert k1 == pytest.approx(2.0, abs=1e-12)
    assert k2 == pytest.approx(2.2, abs=1e-12)


def test_flip_stage_by_hand():
    # c1a = 1.1, rest 1, inputs +-1: ground A starts phase 2 with 2.1, ground B with -2.
    # 2.1 h - on = 2.1, 2 h - op = -2, op + on = 0: h = 1/41, op = 84/41, gain 84/41.
    assert flip_gain(1.1, 1, 1, 1) == pytest.approx(84 / 41, abs=1e-14)
    # Grounds held: (1 + c1a/c2a + 1 + c1b/c2b)/2 = 2.05, the reference's eq. 1.
    assert flip_gain(1.1, 1, 1, 1, fixed_grounds=True) == pytest.approx(2.05, abs=1e-14)
    # cpa = cpb = 0.1: 2.2 h - on = 2.1, 2.1 h - op = -2: h = 1/43, gain 88.1/43.
    assert flip_gain(1.1, 1, 1, 1, cpa=0.1, cpb=0.1) == pytest.approx(88.1 / 43, abs=1e-14)
    assert flip_gain(1, 1, 1, 1, cpa=0.3, cpb=0.1) == pytest.approx(2.0, abs=1e-15)


def test_flip_stage_error_is_linear_and_keeps_its_sign():
    e = [flip_gain(1 + s, 1, 1, 1) - 2 for s in (1e-3, 2e-3, -1e-3)]
    assert e[0] == pytest.approx(5e-4, rel=1e-3)       # about e/2
    assert e[1] / e[0] == pytest.approx(2.0, abs=0.01)
    assert e[2] == pytest.approx(-e[0], rel=1e-2)


# ---- Finite OTA gain (a0), floating grounds ----

@pytest.mark.parametrize("cp, loss", [(0.0, 3.0), (0.13, 3.13), (0.5, 3.5)])
def test_finite_gain_costs_one_plus_one_over_beta_over_a(cp, loss):
    # Phase 1 leaves (OUTP - OUTN)/A = VID/A on the grounds, which reaches U twice (1/A of the
    # gain of 2); phase 2 leaves U/A, which reaches U twice as well, with the parasitic in the
    # feedback factor: 1/beta = 2 + cp. In all 1 + 1/beta over A, to first order.
    a0 = 1e6
    g = phase_gain(1, 1, 1, 1, cpa=cp, cpb=cp, a0=a0)[0]
    assert (2.0 - g) / 2.0 * a0 == pytest.approx(loss, rel=1e-4)
    # second order: at A = 1e3 the first-order figure is still within 1 %
    g = phase_gain(1, 1, 1, 1, cpa=cp, cpb=cp, a0=1e3)[0]
    assert (2.0 - g) / 2.0 * 1e3 == pytest.approx(loss, rel=1e-2)


def test_finite_gain_keeps_the_cycles_equal_with_matched_pairs():
    ga = phase_gain(1, 1, 1, 1, cpa=0.13, cpb=0.13, a0=3e3)[0]
    gb = phase_gain(1, 1, 1, 1, cpa=0.13, cpb=0.13, a0=3e3)[0]
    assert ga == gb < 2.0


def test_infinite_gain_is_the_ideal_ota():
    c = (1.01, 0.99, 1.003, 0.997)
    assert phase_gain(*c, cpa=0.1, cpb=0.2, a0=1e15)[0] == pytest.approx(
        phase_gain(*c, cpa=0.1, cpb=0.2)[0], abs=1e-12)


@pytest.mark.parametrize("bad", [dict(a0=0.0), dict(a0=-1e4), dict(a0=1e4, fixed_grounds=True)])
def test_phase_gain_refuses(bad):
    with pytest.raises(ValueError):
        phase_gain(1, 1, 1, 1, **bad)
