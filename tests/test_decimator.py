"""Tests of the bitstream decimator (argent.decimator) on tables with known answers."""

import os
import subprocess
import sys

import pytest

from argent import decimator as dec

VDD = 1.2
T = 390.625e-9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def table(bits_before, bits_after, t_en=0.5e-6, valid_cycle=None, idd=300e-6, extra=2,
          dout_at_fall=None):
    """A wrdata-like table: CLK rises at t_en + (k + 1) T; DOUT changes at each CLK fall (as the
    comparator's decision does) and holds the next cycle's bit over the following CLK rise.
    bits_before fill the cycles before VALID, bits_after those after; dout_at_fall, if given, is a
    level DOUT takes briefly around each CLK fall, which a sampler on the wrong edge would read."""
    bits = list(bits_before) + list(bits_after) + [1] * extra
    if valid_cycle is None:
        valid_cycle = len(bits_before)
    eps = 1e-12
    rows = []

    def row(t, en, clk, dout, valid):
        rows.append((t, en, clk, dout, valid, -idd))

    level = lambda b: VDD if b > 0 else 0.0
    row(0.0, 0, 0, 0, 0)
    row(t_en - eps, 0, 0, 0, 0)
    row(t_en + 1e-9, VDD, 0, 0, 0)
    dout = 0.0
    for k, b in enumerate(bits):
        tr = t_en + (k + 1) * T
        valid = VDD if k >= valid_cycle else 0.0
        # VALID rises 0.3 ns after the CLK rise of cycle valid_cycle (a flip-flop's delay).
        v_before = VDD if k > valid_cycle else 0.0
        row(tr - 1e-9, VDD, 0, dout, v_before)
        row(tr, VDD, VDD, dout, v_before)
        row(tr + 0.3e-9, VDD, VDD, dout, valid)
        tf = tr + T / 2
        row(tf - 1e-9, VDD, VDD, dout, valid)
        if dout_at_fall is not None:
            row(tf, VDD, 0, dout_at_fall, valid)
            row(tf + 2e-9, VDD, 0, dout_at_fall, valid)
        dout = level(b)
        row(tf + 5e-9, VDD, 0, dout, valid)
    lines = ["time v(en) v(clk) v(dout) v(valid) i(vdds)"]
    lines += [" ".join(f"{x:.12e}" for x in r) for r in rows]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    p = tmp_path / "adc_dc.data"
    p.write_text(text)
    return dec.decimate(dec.read_table(str(p)), VDD)


def test_all_ones_and_all_minus_ones(tmp_path):
    assert run(tmp_path, table([-1] * 20, [1] * 256))["dc_mean"] == pytest.approx(1.0)
    assert run(tmp_path, table([1] * 20, [-1] * 256))["dc_mean"] == pytest.approx(-1.0)


def test_known_mean_both_signs(tmp_path):
    # Period-8 patterns: five ones in eight is +0.25, three in eight is -0.25; 256 = 32 periods.
    pos = [1, 1, -1, 1, 1, -1, 1, -1] * 32
    neg = [-b for b in pos]
    f = run(tmp_path, table([-1] * 18, pos))
    assert f["dc_mean"] == pytest.approx(0.25, abs=2e-3)
    assert f["dc_err_pct"] == pytest.approx(0.0, abs=0.2)
    g = run(tmp_path, table([1] * 18, neg))
    assert g["dc_mean"] == pytest.approx(-0.25, abs=2e-3)
    # The error is against +0.25 FS: a mean of -0.25 is 50 % of full scale away.
    assert g["dc_err_pct"] == pytest.approx(50.0, abs=0.2)


def test_triangular_weights():
    # One +1 in the middle of -1s moves the mean by twice its weight over the sum of weights.
    n = 256
    bits = [-1] * n
    bits[n // 2] = 1
    w = [min(k + 1, n - k) for k in range(n)]
    assert dec.triangular_mean(bits) == pytest.approx(-1 + 2 * w[n // 2] / sum(w))
    bits = [-1] * n
    bits[0] = 1
    assert dec.triangular_mean(bits) == pytest.approx(-1 + 2 / sum(w))


def test_window_starts_at_valid(tmp_path):
    # Before VALID every bit is +1, after it the stream has mean 0.25; a window from EN or a few
    # cycles early would read high.
    bits = [1, 1, -1, 1, 1, -1, 1, -1] * 32
    f = run(tmp_path, table([1] * 18, bits + [-1] * 40, extra=0))
    assert f["dc_mean"] == pytest.approx(0.25, abs=2e-3)
    # A window taken from the end of the record (the wrong edge) would see the trailing -1s.
    assert f["n_bits"] == 256


def test_bits_sampled_at_clock_rise_not_fall(tmp_path):
    # DOUT is forced low around every CLK fall; sampling on the fall would read -1.
    f = run(tmp_path, table([-1] * 18, [1] * 256, dout_at_fall=0.0))
    assert f["dc_mean"] == pytest.approx(1.0)


def test_t_valid_and_current(tmp_path):
    f = run(tmp_path, table([-1] * 18, [1] * 256, t_en=0.5e-6, idd=412e-6))
    # VALID rises 0.3 ns after the CLK rise that ends cycle 18 (clock rises at t_en + (k + 1) T).
    assert f["t_valid_us"] == pytest.approx((19 * T + 0.3e-9) * 1e6, rel=1e-4)
    assert f["idd_ua"] == pytest.approx(412.0, rel=1e-6)


def test_current_unequal_values_in_time(tmp_path):
    text = table([-1] * 18, [1] * 256, idd=100e-6)
    lines = text.splitlines()
    # Double the current after the window's middle: the mean must lie strictly between.
    out = [lines[0]]
    t_mid = 0.5e-6 + (18 + 128) * T
    for ln in lines[1:]:
        p = ln.split()
        if float(p[0]) > t_mid:
            p[5] = f"{-200e-6:.6e}"
        out.append(" ".join(p))
    f = run(tmp_path, "\n".join(out) + "\n")
    assert 140 < f["idd_ua"] < 160


def test_missing_file_fails(tmp_path):
    with pytest.raises(dec.DecimatorError):
        dec.read_table(str(tmp_path / "nothing.data"))


def test_garbled_line_fails(tmp_path):
    text = table([-1] * 18, [1] * 256).splitlines()
    text[40] = text[40].replace("e", "x", 1)
    with pytest.raises(dec.DecimatorError):
        run(tmp_path, "\n".join(text) + "\n")


def test_short_line_fails(tmp_path):
    text = table([-1] * 18, [1] * 256).splitlines()
    text[40] = " ".join(text[40].split()[:3])
    with pytest.raises(dec.DecimatorError):
        run(tmp_path, "\n".join(text) + "\n")


def test_missing_vector_fails(tmp_path):
    text = table([-1] * 18, [1] * 256).replace("v(valid)", "v(other)")
    with pytest.raises(dec.DecimatorError):
        run(tmp_path, text)


def test_valid_never_rises_fails(tmp_path):
    with pytest.raises(dec.DecimatorError):
        run(tmp_path, table([-1] * 18, [1] * 256, valid_cycle=10**6))


def test_too_few_cycles_fails(tmp_path):
    with pytest.raises(dec.DecimatorError):
        run(tmp_path, table([-1] * 18, [1] * 200, extra=0))


def test_command_line_exit_codes(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", PYTHONPATH=ROOT)
    r = subprocess.run([sys.executable, "-m", "argent.decimator"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "no waveform table" in r.stderr
    (tmp_path / "adc_dc.data").write_text(table([-1] * 18, [1, 1, -1, 1, 1, -1, 1, -1] * 32))
    r = subprocess.run([sys.executable, "-m", "argent.decimator"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "dc_err_pct = " in r.stdout and "t_valid_us = " in r.stdout


def test_window_after_an_instant(tmp_path):
    # Ten cycles of -1 after VALID, then +1: a window from VALID reads them, one that starts after
    # the tenth of those cycles (--after, as for a run that steps its input) reads +1 alone.
    text = table([-1] * 18, [-1] * 10 + [1] * 256)
    p = tmp_path / "adc_dc.data"
    p.write_text(text)
    cols = dec.read_table(str(p))
    assert dec.decimate(cols, VDD)["dc_mean"] < 0.995   # 1 - 2 * 55 / 16512: weights 1-10 at -1
    after = 0.5e-6 + 29.5 * T
    figures = dec.decimate(cols, VDD, target=1.0, after=after)
    assert figures["dc_mean"] == pytest.approx(1.0)
    assert figures["dc_err_pct"] == pytest.approx(0.0)
    with pytest.raises(dec.DecimatorError):
        dec.decimate(cols, VDD, after=after + 3 * T)   # fewer than 256 cycles left


def test_command_line_after_and_target(tmp_path):
    env = dict(os.environ, SIGNOFF_VDD="1.2", PYTHONPATH=ROOT)
    path = tmp_path / "fs.data"
    path.write_text(table([-1] * 18, [-1] * 10 + [1, 1, 1, -1] * 64))
    r = subprocess.run([sys.executable, "-m", "argent.decimator", str(path), "--after",
                        str(0.5e-6 + 29.5 * T), "--target", "0.5"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "dc_mean = 0.5\n" in r.stdout and "dc_err_pct = 0\n" in r.stdout
