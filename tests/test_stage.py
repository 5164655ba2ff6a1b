"""The stage's charge equations against known answers."""

import pytest

from model.stage import ab_error, phase_gain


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
