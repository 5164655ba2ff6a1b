"""Bench model_ideal: its output's form and its failure path."""

import re
import subprocess
import sys
from pathlib import Path

from model import ideal

ROWS = ("sqnr_slope_db", "sqnr_db", "quad_ratio_pos", "quad_ratio_neg", "flip_ratio")


def test_command_prints_name_equals_number():
    run = subprocess.run([sys.executable, "-m", "model.ideal"], capture_output=True, text=True,
                         timeout=120, cwd=Path(__file__).resolve().parents[1])
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        m = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert m, line
        figures[m.group(1)] = float(m.group(2))
    assert set(ROWS) <= set(figures)
    assert figures["tone_records"] == 63
    # Each ratio is its two printed levels' quotient.
    for tag in ("pos", "neg"):
        q = figures[f"quad_err_2s_{tag}"] / figures[f"quad_err_s_{tag}"]
        assert abs(q / figures[f"quad_ratio_{tag}"] - 1) < 1e-5


def test_a_non_finite_figure_fails_the_bench(monkeypatch, capsys):
    monkeypatch.setattr(ideal, "loop_figures", lambda: {})
    monkeypatch.setattr(ideal, "CP", float("nan"))
    assert ideal.main() != 0
    assert "not finite" in capsys.readouterr().err


def test_print_figures_prints_each_figure_and_refuses_one_not_finite():
    import io
    import math
    from model import print_figures
    out, err = io.StringIO(), io.StringIO()
    assert print_figures({"a_db": 1.5, "b": -2e-7}, "x", out, err) == 0
    assert out.getvalue() == "a_db = 1.5\nb = -2e-07\n" and err.getvalue() == ""
    out, err = io.StringIO(), io.StringIO()
    assert print_figures({"a_db": 1.5, "b": math.nan, "c": 3.0}, "x", out, err) == 1
    assert out.getvalue() == "a_db = 1.5\n" and "x: b is not finite" in err.getvalue()
