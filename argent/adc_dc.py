"""Bench adc_dc: the whole modulator in transistors, and the model's DC mean beside it.

Run by signoff as `python3 -m argent.adc_dc` (a command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR and the corner's SIGNOFF_* set). Two jobs start together:

- the whole circuit: benches/adc_dc.sp (adc_top from EN low, +0.25 FS DC), with the header and the
  netlist included in place of its title's neighbours, run in $SIGNOFF_DIR/whole; its waveform
  table goes through argent.decimator (the product's bitstream decimator);
- the model: the block decks at the same corner (model.blocks.block_parameters, two ngspice runs at
  a time at a lower priority, so that the whole circuit keeps its core), then the model's
  DC mean at the same input over the same window (model.adc.dc_mean; bits from cycle FIRST_CYCLE,
  the cycles the loop has run when VALID rises).

Prints `name = number` lines: dc_mean, dc_err_pct, t_valid_us, idd_ua, n_bits (the decimator's),
dc_mean_model and dc_agree_pct = 100 |dc_mean - dc_mean_model| in % of full scale (row agree).
A failed whole-circuit run or an unreadable table exits non-zero and prints no figure. A failed block
run prints the whole circuit's figures without dc_mean_model and dc_agree_pct, and says so on stderr:
the row agree then fails as unmeasured.
"""

import concurrent.futures
import os
import re
import sys
from pathlib import Path

from argent import decimator
from model import adc
from model.blocks import BlockError, block_parameters, check_log, run_ngspice, spiceinit as block_spiceinit

from model.bench import DC_FS, FIRST_CYCLE   # bench model's DC mean: +0.25 FS, bits from cycle 8

WHOLE_MINUTES = 230     # inside the bench's 240-minute limit in signoff/argent_delta.toml
BLOCKS_NICE = 10        # the block decks' scheduling priority: below the whole circuit's
SEQ_INCLUDE = re.compile(r"(?i)^\s*\.include\s+\$\{?ROOT\}?/cells/seq_cosim\.sp\s*$")
SIM_ARGS = re.compile(r'sim_args=\["\$ROOT/build/seq/seq\.vvp"\]')


class BenchError(Exception):
    """The whole-circuit run or the model can't give the bench's figures."""


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run the bench through signoff (`signoff sim ... adc_dc`)")
    return value


def seq_view(root):
    """cells/seq_cosim.sp with the sequencer's compiled Icarus file written as an absolute path, so
    that the copy in the run folder names the file without $ROOT (signoff's deck runs likewise hand
    d_cosim a path of their own)."""
    text = (root / "cells" / "seq_cosim.sp").read_text()
    vvp = root / "build" / "seq" / "seq.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing: run `make seq` first")
    out, n = SIM_ARGS.subn(f'sim_args=["{vvp}"]', text)
    if n != 1:
        raise BenchError("cells/seq_cosim.sp: expected one sim_args naming $ROOT/build/seq/seq.vvp")
    return out


def whole_deck(deck_text, header, netlist, root, seq_file):
    """benches/adc_dc.sp as this bench runs it: the title, the corner's header and netlist, then the
    deck's own lines with $ROOT written out and the sequencer's view taken from seq_file."""
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("benches/adc_dc.sp is empty")
    body, seen = [], 0
    for ln in lines[1:]:
        if SEQ_INCLUDE.match(ln):
            body.append(f".include {seq_file}")
            seen += 1
        else:
            body.append(ln.replace("${ROOT}", str(root)).replace("$ROOT", str(root)))
    if seen != 1:
        raise BenchError("benches/adc_dc.sp: expected one .include of $ROOT/cells/seq_cosim.sp")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run_whole(root, header, netlist, folder, env, minutes=WHOLE_MINUTES):
    """Simulate the whole circuit once; returns the waveform table's path."""
    folder.mkdir(parents=True, exist_ok=True)
    # signoff's own start-up lines for its decks, with the kit's compiled models
    (folder / ".spiceinit").write_text(block_spiceinit(_env("PDK_ROOT")) + "set numdgt=10\n")
    seq_file = folder / "seq_cosim.sp"
    seq_file.write_text(seq_view(root))
    deck = folder / "adc_dc.sp"
    deck.write_text(whole_deck((root / "benches" / "adc_dc.sp").read_text(), header, netlist, root, seq_file))
    try:
        text = run_ngspice(deck, env, minutes, "benches/adc_dc.sp")
        check_log(text, "benches/adc_dc.sp")
    except BlockError as exc:
        raise BenchError(str(exc)) from None
    table = folder / "adc_dc.data"
    if not table.is_file():
        raise BenchError(f"benches/adc_dc.sp wrote no table {table} (log {folder / 'adc_dc.log'})")
    return table


def model_mean(params):
    """The model's DC mean at +0.25 FS from the block runs' parameters."""
    return adc.dc_mean(DC_FS * adc.FS_IN, adc.from_blocks(params), FIRST_CYCLE)


def failed_block_note(exc, blocks_folder):
    """What the bench says when the model's block runs fail: which deck, and where its log is; the
    simulator's own lines are left in that log."""
    deck = re.match(r"\s*(benches/\w+\.sp)", str(exc))
    where = deck.group(1) if deck else "a block deck"
    return (f"the model's block run {where} did not complete, so dc_mean_model and dc_agree_pct are "
            f"not printed (block logs in {blocks_folder})")


def agreement(whole, mean_model):
    """The bench's figures: the decimator's and the agreement, in print order."""
    out = dict(whole)
    out["dc_mean_model"] = mean_model
    out["dc_agree_pct"] = 100.0 * abs(whole["dc_mean"] - mean_model)
    return out


def main():
    root = Path(os.environ.get("ROOT") or Path.cwd()).resolve()
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    vdd = float(_env("SIGNOFF_VDD"))
    folder = Path(_env("SIGNOFF_DIR")) / "whole"
    env = dict(os.environ, ROOT=str(root), OMP_NUM_THREADS="1")
    env.pop("SPICE_USERINIT_DIR", None)   # the .spiceinit written in the run folder only
    log = lambda msg: print(msg, file=sys.stderr, flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        whole_job = pool.submit(run_whole, root, header, netlist, folder, env)
        # The block decks take minutes and the whole circuit sets CI's time: they yield their core
        # to it when the machine is full.
        # Each deck is bounded by the whole run's own bound, so a stuck deck fails agree alone and
        # never holds the whole circuit's figures past the bench's limit.
        model_job = pool.submit(block_parameters, log, BLOCKS_NICE, WHOLE_MINUTES)
        table = whole_job.result()
        try:
            params, _ = model_job.result()
            mean_model, model_failure = model_mean(params), None
        except (BlockError, ValueError) as exc:
            mean_model, model_failure = None, exc
    figures = decimator.decimate(decimator.read_table(str(table)), vdd)
    if model_failure is None:
        figures = agreement(figures, mean_model)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if model_failure is not None:
        # The whole circuit's figures stand; dc_agree_pct is not printed, so its row fails. The
        # block run's own simulator message stays in its log: quoted here it would read as a failure
        # of the whole-circuit run that printed the figures above.
        print(f"adc_dc: {failed_block_note(model_failure, Path(_env('SIGNOFF_DIR')) / 'blocks')}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, BlockError, decimator.DecimatorError, ValueError) as exc:
        print(f"adc_dc: {exc}", file=sys.stderr)
        sys.exit(1)
