"""model/blocks.py: reading the block decks' output, refusing a bad one, and the deck it writes.

Cases: tests/cases/model_stab_i1_tt.log and model_comp_offset_tt.log are ngspice's output of
benches/stab_i1.sp and benches/comp_offset.sp as model/blocks.py rewrites them, at tt (scratch runs
while the bench was built, 2026-12-26, schematic); model_clip_tt.log benches/clip.sp's the same
way (scratch run through model/blocks.py's rewrite with signoff's tt header, 2026-12-27, schematic).
"""

from pathlib import Path

import pytest

from model import bench, blocks
from model.blocks import BlockError, read_figures

CASES = Path(__file__).resolve().parent / "cases"
STAB_I1 = (CASES / "model_stab_i1_tt.log").read_text()
COMP = (CASES / "model_comp_offset_tt.log").read_text()
CLIP = (CASES / "model_clip_tt.log").read_text()


def test_reads_the_figures_of_a_run():
    assert read_figures(STAB_I1, "stab_i1") == {"a0_i1_db": 73.1795}
    assert read_figures(COMP, "comp_offset") == {"comp_offset_mv": -0.003875}


def test_reads_the_clip_decks_edges():
    assert read_figures(CLIP, "clip") == {"i1_clip_mv": 566.972, "i2_clip_mv": 565.808}


@pytest.mark.parametrize("garbled", ["i1_clip_mv = 566.9.72", "i1_clip_mv = ", "i1_clip_mv = 566.972mV",
                                     "i1_clip_mv = -nan", "i1_clip_mv 566.972"])
def test_a_malformed_clip_line_fails(garbled):
    with pytest.raises(BlockError, match="i1_clip_mv"):
        read_figures(CLIP.replace("i1_clip_mv = 566.972", garbled), "clip")


@pytest.mark.parametrize("value", ["0", "12.5", "900.0"])
def test_a_clip_edge_outside_the_sweep_fails(value):
    with pytest.raises(BlockError, match="outside the deck's sweep"):
        read_figures(CLIP.replace("i2_clip_mv = 565.808", f"i2_clip_mv = {value}"), "clip")


def test_a_clip_edge_the_sweep_did_not_reach_fails():
    # the deck's measure of the edge fails and ngspice says so
    failed = ("Error: measure  te_1p  when(WHEN) : out of interval\n"
              " meas tran te_1p when gr=0.5 fall=1 from=8.43e-06 failed!\n")
    with pytest.raises(BlockError, match="ngspice"):
        read_figures(failed + CLIP, "clip")


def test_a_missing_figure_fails():
    text = "\n".join(ln for ln in STAB_I1.splitlines() if not ln.startswith("a0_db"))
    with pytest.raises(BlockError, match="no figure a0_db"):
        read_figures(text, "stab_i1")


@pytest.mark.parametrize("garbled", ["a0_db = 7.3.1795", "a0_db = nan", "a0_db = ", "a0_db = inf"])
def test_a_garbled_figure_fails(garbled):
    text = STAB_I1.replace("a0_db = 73.1795", garbled)
    with pytest.raises(BlockError):
        read_figures(text, "stab_i1")


def test_two_values_of_one_figure_fail():
    with pytest.raises(BlockError, match="different values"):
        read_figures(STAB_I1 + "a0_db = 60.0\n", "stab_i1")


def test_a_missed_switching_level_fails():
    # comp_offset leaves a missed level at 1 V: offset_mv then reads hundreds of mV
    with pytest.raises(BlockError, match="outside the deck's ramp"):
        read_figures(COMP.replace("offset_mv = -0.003875", "offset_mv = 500.0"), "comp_offset")


@pytest.mark.parametrize("line", ["Error: measure a0 : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
                                  "meas ac a0 find aota at=10 failed!",
                                  "Error on line 12 : bad"])
def test_an_error_line_fails_the_run(line):
    with pytest.raises(BlockError, match="ngspice"):
        read_figures(STAB_I1 + line + "\n", "stab_i1")


def test_warnings_do_not_fail_the_run():
    text = STAB_I1 + "Warning: Dynamic gmin stepping failed\nWarning: redefinition of .subckt x\n"
    assert read_figures(text, "stab_i1") == {"a0_i1_db": 73.1795}


def test_deck_text(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title line\n.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/"
                    "sg13g2_stdcell.spice\n.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/"
                    "cornerMOSlv.lib mos_tt\n.include $ROOT/cells/int1.sp\nR1 a 0 1k\n.end\n")
    lines = blocks.deck_text(deck, "/h/header.spice", "/h/cells.spice", "/proj").splitlines()
    assert lines == ["title line", ".include /h/header.spice", ".include /h/cells.spice",
                     ".include /proj/cells/int1.sp", "R1 a 0 1k", ".end"]


def test_no_signoff_environment_is_refused(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BlockError, match="is not set"):
        blocks.block_parameters()


def test_the_bench_exits_non_zero_when_a_block_fails(monkeypatch, capsys):
    def fail():
        raise BlockError("benches/gain_ab.sp: no figure gain_a in the output")
    monkeypatch.setattr(bench, "block_parameters", fail)
    assert bench.main() != 0
    assert "gain_a" in capsys.readouterr().err


def test_the_bench_prints_its_figures(monkeypatch, capsys):
    params = dict(gain_a=2.002, gain_b=1.996, a0_i1_db=73.0, a0_i2_db=65.0, comp_offset_mv=0.5,
                  vn_uv=12.0, kt_g2_uv=5.0, kt_i1_uv=4.0, kt_i2_uv=1.0, a0_g2_db=78.0,
                  offset_a_mv=0.3, offset_b_mv=-0.2, noise_temp_c=27.0, i1_clip_mv=540.0,
                  i2_clip_mv=450.0)
    monkeypatch.setattr(bench, "block_parameters", lambda: (params, {k: "x.y" for k in params}))
    assert bench.main() == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["gain_err_pct"]) == pytest.approx(0.05, rel=1e-4)
    assert 70 < float(out["sndr_db"]) < float(out["sqnr_ideal_db"])
    assert float(out["dc_mean_model"]) == pytest.approx(0.25 * 0.9995, abs=2e-3)
    assert float(out["x1_limit"]) == pytest.approx(1.8) and float(out["x2_limit"]) == pytest.approx(1.5)
    assert float(out["x1_peak"]) < 0.3 and float(out["x2_peak"]) < 1.0


FAKE_OUTPUT = {
    "clip": "i1_clip_mv = 540.0\ni2_clip_mv = 450.0\n",
    "comp_offset": "offset_mv = 0.5\n",
    "stab_i1": "a0_db = 73.0\n",
    "stab_i2": "a0_db = 65.0\n",
    "stab_g2": "a0                  =  7.8e+01\n",
    "noise": "vn_uv = 12.0\nkt_g2_uv = 5.0\nkt_i1_uv = 4.0\nkt_i2_uv = 1.0\ntemp_c = 27\n",
    "gain_ab": "gain_a = 2.002\ngain_b = 1.996\noffset_a_mv = 0.3\noffset_b_mv = -0.2\n",
}


def _signoff_env(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("PDK_ROOT", str(tmp_path)), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)


def test_every_deck_runs_once_and_gives_its_figures(monkeypatch, tmp_path):
    _signoff_env(monkeypatch, tmp_path)
    ran = []

    def fake_run(deck, *args, **kwargs):
        ran.append((deck, kwargs.get("nice")))
        return FAKE_OUTPUT[deck]
    monkeypatch.setattr(blocks, "run_deck", fake_run)
    params, source = blocks.block_parameters(log=lambda msg: None, nice=10)
    assert sorted(ran) == sorted((deck, 10) for deck in FAKE_OUTPUT)
    assert params == dict(comp_offset_mv=0.5, a0_i1_db=73.0, a0_i2_db=65.0, a0_g2_db=78.0, vn_uv=12.0,
                          kt_g2_uv=5.0, kt_i1_uv=4.0, kt_i2_uv=1.0, noise_temp_c=27.0, gain_a=2.002,
                          gain_b=1.996, offset_a_mv=0.3, offset_b_mv=-0.2, i1_clip_mv=540.0,
                          i2_clip_mv=450.0)
    assert source["gain_b"] == "gain_ab.gain_b" and source["a0_i2_db"] == "stab_i2.a0_db"
    assert source["i1_clip_mv"] == "clip.i1_clip_mv"


@pytest.mark.parametrize("broken", ["gain_ab", "stab_i2"])
def test_a_failed_deck_fails_whichever_job_runs_it(monkeypatch, tmp_path, broken):
    _signoff_env(monkeypatch, tmp_path)

    def fake_run(deck, *args, **kwargs):
        if deck == broken:
            raise BlockError(f"benches/{deck}.sp: ngspice exit code 1")
        return FAKE_OUTPUT[deck]
    monkeypatch.setattr(blocks, "run_deck", fake_run)
    with pytest.raises(BlockError, match=broken):
        blocks.block_parameters(log=lambda msg: None)


def test_run_ngspice_lowers_the_priority_when_asked(tmp_path):
    # A stand-in ngspice that prints its own scheduling priority (coreutils' nice without arguments).
    import os
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nnice\n")
    fake.chmod(0o755)
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.end\n")
    env = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}")
    base = int(blocks.run_ngspice(deck, env, 1, "d.sp").split()[0])
    assert int(blocks.run_ngspice(deck, env, 1, "d.sp", nice=10).split()[0]) == min(base + 10, 19)
