"""Tests of the overload stress reader (argent.stress): known answers on a small listing and table,
and failures on missing or garbled input (no figure printed, non-zero exit)."""

import os
import subprocess
import sys

import pytest

from argent import stress

VDD = 1.32
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Lines as ngspice's `listing expand` writes them: an NMOS and a PMOS under xg2 (OSDI PSP
# instances), a capacitor, a resistor and a kit rppd under xg2 (passives: skipped), a MOS outside
# xg2 (not read), the end line.
LISTING = """\
	* run at ff, 1.32 v, 85 c, res bcs, cap bcs, hbt bcs

   361 : .model xg2.xa.xmn:sg13g2_lv_nmos_psp psp103va type=+1 level=103.60
   397 : n.xg2.xa.xmn.nsg13_lv_nmos xg2.a g2 0 0 xg2.xa.xmn:sg13g2_lv_nmos_psp w= 1e-06 l= 1.3e-07
   524 : n.xg2.xa.xmp.nsg13_lv_pmos xg2.a gb 0 vdd xg2.xa.xmp:sg13g2_lv_pmos_psp w= 2e-06 l= 1.3e-07
   600 : c.xg2.xc.c1 xg2.a 0 cmim_core c= 1e-12
   601 : r.xg2.xc.r1 xg2.a xg2.xc.1 r=55m
  1305 : n.xg2.xota.xrz1.nr1 xg2.a 0 xg2.b xg2.xota.xrz1.dt xg2.xota.xrz1:res_rppd w= 1e-06
   700 : n.xi1.xmn.nsg13_lv_nmos x y 0 0 xi1.xmn:sg13g2_lv_nmos_psp w= 1e-06 l= 1.3e-07
 62167 : .end
"""

NAMES = ("v(vdd)", "v(xg2.a)", "v(g2)", "v(gb)")


def write_case(tmp_path, rows, names=NAMES, rows_m40=None, listing=LISTING):
    (tmp_path / stress.NETLIST).write_text(listing)
    for suffix, fname in stress.TEMPS:
        lines = [" ".join(("time", "win") + tuple(names))]
        use = rows_m40 if (suffix == "m40" and rows_m40 is not None) else rows
        lines += [" ".join(f"{v:.6e}" for v in r) for r in use]
        (tmp_path / fname).write_text("\n".join(lines) + "\n")


def rows_basic():
    # time, win, vdd, a, g2, gb. NMOS: drain a, gate g2, source 0. PMOS: drain a, gate gb, source 0
    # (source at 0 and gate at 0: Vsg = 0 and Vdg = a; it conducts where a > 0.1).
    return [
        (0.0, 0, VDD, 0.0, 0.0, 0.0),    # outside every window: not read
        (1e-9, 1, VDD, 0.5, 1.3, 0.0),   # NMOS on: gc 1.3, vds 0.5; PMOS Vdg 0.5: gc 0.5, vds 0.5
        (2e-9, 11, VDD, 1.2, 0.2, 0.0),  # NMOS weakly on (gc 0.2 > 0.1): vds 1.2; PMOS gc 1.2
        (3e-9, 2, VDD, 0.3, 0.05, 0.3),  # NMOS off (gc 0.05): its vds not counted; PMOS off (Vdg 0)
        (4e-9, 12, VDD, 0.3, 1.0, 0.0),
        (5e-9, 3, VDD, 0.0, 1.5, 0.0),   # the step window: read apart
        (6e-9, 13, VDD, 0.0, 1.0, 0.0),
    ]


def figures(text):
    return {k: float(v) for k, v in (ln.split(" = ") for ln in text.splitlines() if " = " in ln)}


def run_main(tmp_path, capsys, monkeypatch, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    assert stress.main([str(tmp_path)]) == 0
    return capsys.readouterr().out


# ---- Known answers ----

def test_devices_from_listing(tmp_path):
    write_case(tmp_path, rows_basic())
    devs = stress.read_devices(str(tmp_path / stress.NETLIST))
    assert devs == [("n.xg2.xa.xmn.nsg13_lv_nmos", 1, "xg2.a", "g2", "0"),
                    ("n.xg2.xa.xmp.nsg13_lv_pmos", -1, "xg2.a", "gb", "0")]


def test_figures(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, rows_basic())
    out = run_main(tmp_path, capsys, monkeypatch)
    figs = figures(out)
    assert figs["stress_gc_max_v"] == pytest.approx(1.3)
    assert figs["stress_vds_max_v"] == pytest.approx(1.2)
    assert figs["stress_margin_mv"] == pytest.approx(1000 * (VDD + 0.1 - 1.3))
    assert figs["stress_margin_mv_85"] == pytest.approx(1000 * (VDD + 0.1 - 1.3))
    assert figs["stress_step_margin_mv_85"] == pytest.approx(1000 * (VDD + 0.1 - 1.5))
    # the last cycles (codes 11-13) see the NMOS at gc 1.0 and vds 1.2, the PMOS at gc 1.2
    assert figs["stress_margin_last_mv_85"] == pytest.approx(1000 * (VDD + 0.1 - 1.2))
    assert figs["n_mos"] == 2
    assert "n.xg2.xa.xmn.nsg13_lv_nmos (nmos): gate-to-channel 1.3000 V, gate g2 to 0" in out


def test_pmos_sign_and_worst_temperature(tmp_path, capsys, monkeypatch):
    # At -40 C the PMOS's gate goes 1.45 V below its drain while its source sits at 0: Vdg = 1.45,
    # which is the worst of both temperatures (margin -30 mV), and the PMOS's |Vds| 1.45 with it.
    m40 = rows_basic()
    m40[3] = (3e-9, 2, VDD, 0.3, 0.0, -1.15)
    write_case(tmp_path, rows_basic(), rows_m40=m40)
    out = run_main(tmp_path, capsys, monkeypatch)
    figs = figures(out)
    assert figs["stress_gc_max_v_m40"] == pytest.approx(1.45)
    assert figs["stress_gc_max_v_85"] == pytest.approx(1.3)
    assert figs["stress_margin_mv_m40"] == pytest.approx(1000 * (VDD + 0.1 - 1.45))
    assert figs["stress_margin_mv"] == pytest.approx(1000 * (VDD + 0.1 - 1.45))
    assert figs["stress_margin_mv"] < 0
    assert "the margin is set at m40 by n.xg2.xa.xmp.nsg13_lv_pmos (pmos)" in out


def test_vds_sets_margin(tmp_path, capsys, monkeypatch):
    # the NMOS conducts (gc 0.5) with 1.5 V across it: |Vds| sets the margin, not the gate
    rows = rows_basic()
    rows[1] = (1e-9, 1, VDD, 1.5, 0.5, 1.5)
    write_case(tmp_path, rows)
    figs = figures(run_main(tmp_path, capsys, monkeypatch))
    assert figs["stress_vds_max_v"] == pytest.approx(1.5)
    assert figs["stress_margin_mv"] == pytest.approx(1000 * (VDD + 0.1 - 1.5))


def test_off_device_not_counted(tmp_path, capsys, monkeypatch):
    # 1.4 V across the NMOS while its gate is at 0.1 V (not above ON_V): no stress counted
    rows = rows_basic()
    rows[3] = (3e-9, 2, VDD, 1.4, 0.1, 1.4)
    write_case(tmp_path, rows)
    figs = figures(run_main(tmp_path, capsys, monkeypatch))
    assert figs["stress_vds_max_v"] == pytest.approx(1.2)


# ---- Missing or garbled input: StressError, no figure ----

def test_missing_node_fails(tmp_path, monkeypatch):
    write_case(tmp_path, [r[:5] for r in rows_basic()], names=NAMES[:3])
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(stress.StressError, match="gb"):
        stress.main([str(tmp_path)])


def test_unknown_device_fails(tmp_path, monkeypatch):
    listing = LISTING.replace(" 62167 : .end",
                              "  800 : m.xg2.xq.m1 xg2.a g2 0 0 nch w=1e-06\n 62167 : .end")
    write_case(tmp_path, rows_basic(), listing=listing)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(stress.StressError, match="m.xg2.xq.m1"):
        stress.main([str(tmp_path)])


def test_unknown_osdi_model_fails(tmp_path):
    listing = LISTING.replace("xg2.xa.xmp:sg13g2_lv_pmos_psp", "xg2.xa.xmp:sg13g2_hv_pmos")
    write_case(tmp_path, rows_basic(), listing=listing)
    with pytest.raises(stress.StressError, match="neither the kit's MOS"):
        stress.read_devices(str(tmp_path / stress.NETLIST))


@pytest.mark.parametrize("cut, what", [
    (lambda s: s.replace(" 62167 : .end\n", ""), "cut short"),
    (lambda s: s.replace("xg2.xa.xmn:sg13g2_lv_nmos_psp w= 1e-06 l= 1.3e-07", ""), "no model"),
    (lambda s: s.replace("xg2.a gb 0 vdd xg2.xa.xmp", "xg2.a gb vdd xg2.xa.xmp"), "terminals"),
    (lambda s: s + s.splitlines()[3] + "\n", "twice"),
    (lambda s: "\n".join(ln for ln in s.splitlines() if "xg2.xa" not in ln) + "\n", "no MOS"),
])
def test_garbled_listing_fails(tmp_path, cut, what):
    write_case(tmp_path, rows_basic(), listing=cut(LISTING))
    with pytest.raises(stress.StressError, match=what):
        stress.read_devices(str(tmp_path / stress.NETLIST))


def test_missing_listing_fails(tmp_path, monkeypatch):
    write_case(tmp_path, rows_basic())
    os.remove(tmp_path / stress.NETLIST)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(stress.StressError, match="no expanded netlist"):
        stress.main([str(tmp_path)])


@pytest.mark.parametrize("fname", [f for _, f in stress.TEMPS])
def test_missing_table_fails(tmp_path, monkeypatch, fname):
    write_case(tmp_path, rows_basic())
    os.remove(tmp_path / fname)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(stress.StressError, match="no waveform table"):
        stress.main([str(tmp_path)])


def table_text(tmp_path):
    write_case(tmp_path, rows_basic())
    return (tmp_path / stress.TEMPS[1][1]).read_text()


@pytest.mark.parametrize("garble, what", [
    (lambda s: "", "header"),
    (lambda s: s.splitlines()[0] + "\n", "fewer than three rows"),
    (lambda s: s.replace("time", "v(x)", 1), "header"),
    (lambda s: s.replace("v(gb)", "v(g2)"), "header"),
    (lambda s: s.rstrip("\n")[:-20] + "\n", "fields"),
    (lambda s: s.replace("1.300000e+00", "1.3O0000e+00"), "not a number"),
    (lambda s: s.replace("1.300000e+00", "nan"), "nan"),
    (lambda s: s.replace("1.000000e-09", "9.000000e-09", 1), "backwards"),
    (lambda s: s.replace(" win ", " wim "), "win"),
    (lambda s: s.replace("1.320000e+00", "1.200000e+00"), "SIGNOFF_VDD"),
])
def test_garbled_table_fails(tmp_path, monkeypatch, garble, what):
    text = table_text(tmp_path)
    (tmp_path / stress.TEMPS[1][1]).write_text(garble(text))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(stress.StressError, match=what):
        stress.main([str(tmp_path)])


@pytest.mark.parametrize("drop, what", [(1, r"held \+1.2 FS"), (2, r"held -1.2 FS"), (3, "step")])
def test_empty_window_fails(tmp_path, monkeypatch, drop, what):
    rows = [r for r in rows_basic() if int(r[1]) % 10 != drop]
    write_case(tmp_path, rows + [(7e-9, 0, VDD, 0.0, 0.0, 0.0)])
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(stress.StressError, match=what):
        stress.main([str(tmp_path)])


def test_vdd_unset_or_garbled_fails(tmp_path, monkeypatch):
    write_case(tmp_path, rows_basic())
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(stress.StressError, match="SIGNOFF_VDD"):
        stress.main([str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_VDD", "1.32V")
    with pytest.raises(stress.StressError, match="SIGNOFF_VDD"):
        stress.main([str(tmp_path)])


def test_command_line_exit_codes(tmp_path):
    # as signoff runs it: from the project's root, the run's folder in SIGNOFF_DIR
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    r = subprocess.run([sys.executable, "-m", "argent.stress"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "no expanded netlist" in r.stderr
    assert " = " not in r.stdout
    write_case(tmp_path, rows_basic())
    (tmp_path / stress.TEMPS[1][1]).write_text(table_text(tmp_path).replace("1.300000e+00", "x"))
    r = subprocess.run([sys.executable, "-m", "argent.stress"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "not a number" in r.stderr
    assert " = " not in r.stdout
    write_case(tmp_path, rows_basic())
    r = subprocess.run([sys.executable, "-m", "argent.stress"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "stress_margin_mv = " in r.stdout


def test_dead_run_fails(tmp_path, monkeypatch):
    # every node at 0 in the windows: nothing conducts, which is a broken run, never a full margin
    rows = [(r[0], r[1], VDD, 0.0, 0.0, 0.0) for r in rows_basic()]
    write_case(tmp_path, rows)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(stress.StressError, match="no MOS conducts"):
        stress.main([str(tmp_path)])
