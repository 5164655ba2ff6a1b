"""argent/adc_dc.py: the whole-circuit deck as the command runs it, the sequencer's view, the model's
DC mean and the agreement figure."""

import math

import pytest

from argent import adc_dc
from argent.adc_dc import BenchError

DECK = """adc_dc: test deck
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/seq_cosim.sp
.include $ROOT/cells/gain2.sp
.include ${ROOT}/cells/int1.sp
.tran 1n 10u
.end
"""


def test_whole_deck_puts_header_and_netlist_after_the_title_and_swaps_the_sequencer_view():
    out = adc_dc.whole_deck(DECK, "/h/header.sp", "/h/net.sp", "/r", "/run/seq_cosim.sp").splitlines()
    assert out[0] == "adc_dc: test deck"
    assert out[1:3] == [".include /h/header.sp", ".include /h/net.sp"]
    assert ".include /run/seq_cosim.sp" in out
    assert ".include /r/cells/gain2.sp" in out and ".include /r/cells/int1.sp" in out
    assert not any("$ROOT" in ln or "${ROOT}" in ln for ln in out)
    # the kit's cells stay: the netlist holds only the project's cells
    assert any("sg13g2_stdcell.spice" in ln for ln in out)


@pytest.mark.parametrize("text", ["", "title only\n.end\n",
                                  DECK.replace(".include $ROOT/cells/gain2.sp", ".include $ROOT/cells/seq_cosim.sp")])
def test_whole_deck_refuses_a_deck_without_exactly_one_sequencer_include(text):
    with pytest.raises(BenchError):
        adc_dc.whole_deck(text, "h", "n", "/r", "s")


def _root(tmp_path, sim_args, vvp=True):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "seq_cosim.sp").write_text(
        f'.subckt seq A\n.model seq_vlog d_cosim simulation="ivlng" {sim_args}\n.ends seq\n')
    if vvp:
        (tmp_path / "build" / "seq").mkdir(parents=True)
        (tmp_path / "build" / "seq" / "seq.vvp").write_text("#! vvp\n")
    return tmp_path


def test_seq_view_writes_the_compiled_file_as_an_absolute_path(tmp_path):
    root = _root(tmp_path, 'sim_args=["$ROOT/build/seq/seq.vvp"]')
    text = adc_dc.seq_view(root)
    assert f'sim_args=["{root}/build/seq/seq.vvp"]' in text
    assert "$ROOT" not in text


@pytest.mark.parametrize("sim_args,vvp", [('sim_args=["$ROOT/build/seq/seq.vvp"]', False),
                                          ('sim_args=["seq.vvp"]', True)])
def test_seq_view_refuses_a_missing_build_or_an_unknown_view(tmp_path, sim_args, vvp):
    with pytest.raises(BenchError):
        adc_dc.seq_view(_root(tmp_path, sim_args, vvp))


def test_agreement_is_the_distance_in_percent_of_full_scale_either_way():
    lo = adc_dc.agreement({"dc_mean": 0.246, "dc_err_pct": 0.4}, 0.25)
    hi = adc_dc.agreement({"dc_mean": 0.25, "dc_err_pct": 0.0}, 0.246)
    assert lo["dc_agree_pct"] == pytest.approx(0.4) and hi["dc_agree_pct"] == pytest.approx(0.4)
    assert lo["dc_mean_model"] == 0.25 and list(lo)[-2:] == ["dc_mean_model", "dc_agree_pct"]


BLOCKS = {"gain_a": 2.0, "gain_b": 2.0, "a0_i1_db": 120.0, "a0_i2_db": 120.0, "comp_offset_mv": 0.0,
          "vn_uv": 10.0, "kt_g2_uv": 5.0, "kt_i1_uv": 4.0, "kt_i2_uv": 1.0, "a0_g2_db": 80.0,
          "offset_a_mv": 0.0, "offset_b_mv": 0.0, "i1_clip_mv": 560.0, "i2_clip_mv": 560.0}


def test_model_mean_is_a_quarter_of_full_scale_for_an_ideal_stage():
    assert adc_dc.model_mean(BLOCKS) == pytest.approx(0.25, abs=0.01)


def test_model_mean_follows_the_stage_gain():
    # half the stage's gain: an eighth of full scale (a factor 2 in the input's scaling shows here)
    half = adc_dc.model_mean(dict(BLOCKS, gain_a=1.0, gain_b=1.0))
    assert half == pytest.approx(0.125, abs=0.01)


def test_model_mean_refuses_a_missing_parameter():
    with pytest.raises(KeyError):
        adc_dc.model_mean({k: v for k, v in BLOCKS.items() if k != "gain_b"})
    assert math.isfinite(adc_dc.model_mean(BLOCKS))


def test_failed_block_note_names_the_deck_and_leaves_the_simulator_lines_in_the_log():
    from model.blocks import BlockError
    exc = BlockError('benches/gain_ab.sp: ngspice exit code 1, first error: doAnalyses: TRAN:  Timestep '
                     'too small; time = 1.06e-05: trouble with node "vcm" (log /x/blocks/gain_ab.log)')
    note = adc_dc.failed_block_note(exc, "/x/blocks")
    assert "benches/gain_ab.sp" in note and "/x/blocks" in note and "dc_agree_pct" in note
    assert "Timestep" not in note and "error" not in note.lower()
    assert "a block deck" in adc_dc.failed_block_note(BlockError("NOISE_TEMP mismatch"), "/x")
