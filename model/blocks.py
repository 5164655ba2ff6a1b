"""The model's parameters from the project's block decks, simulated at signoff's corner.

Bench `model` is a command bench: signoff gives it $SIGNOFF_HEADER (the corner's .lib lines, options,
.temp, .param vdd/vref) and $SIGNOFF_NETLIST (the subcircuits of the cells named in the bench's
`cell` key). Each block deck below is rewritten as: its title line, .include of the header and the
netlist, then its own lines without any line that loads the kit's models or standard cells (the
netlist carries those cells); the decks' own .include of gain2, int1 and int2 stays, with $ROOT
written out. gain_ab, the longest, runs beside the others, which run one after another: two ngspice
runs of one thread each, in a subfolder of $SIGNOFF_DIR, with a .spiceinit there (ngspice reads it
from its working directory).

Every parameter names the deck and the figure it came from. A run that fails (exit code, an error
line, a failed measure), or a figure that is missing, printed twice with different values, not a
number or outside the range its deck can give, raises BlockError: no default value stands in.
"""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path


class BlockError(Exception):
    """A block run or its figure can't give a model parameter."""


@dataclass(frozen=True)
class Figure:
    """One figure of one deck, and the range outside which the run is taken as broken."""
    param: str        # the model's name for it
    deck: str         # benches/NAME.sp
    name: str         # the name the deck prints
    lo: float
    hi: float
    why: str          # what the range guards against


# Shortest decks first, so a broken corner fails early. gain_ab takes 2-3 min a corner, clip about
# 10 s, the others about a minute each (one thread); gain_ab runs beside them (LONG_DECK).
FIGURES = (
    # each integrator's output edge per side; the sweep reads g from 25 mV, and an output cannot
    # pass its rail (VDD/2 per side, 0.66 V at 1.32 V), so 760 mV bounds any real edge
    Figure("i1_clip_mv", "clip", "i1_clip_mv", 25.0, 760.0, "outside the deck's sweep"),
    Figure("i2_clip_mv", "clip", "i2_clip_mv", 25.0, 760.0, "outside the deck's sweep"),
    # comp_offset leaves a missed switching level at 1 V, so a miss reads hundreds of mV; its ramp
    # spans +-25 mV.
    Figure("comp_offset_mv", "comp_offset", "offset_mv", -25.0, 25.0, "outside the deck's ramp"),
    Figure("a0_i1_db", "stab_i1", "a0_db", 20.0, 140.0, "not an OTA's DC gain"),
    Figure("a0_i2_db", "stab_i2", "a0_db", 20.0, 140.0, "not an OTA's DC gain"),
    Figure("a0_g2_db", "stab_g2", "a0", 20.0, 140.0, "not an OTA's DC gain"),
    Figure("vn_uv", "noise", "vn_uv", 0.1, 1000.0, "not an input noise in uV"),
    Figure("kt_g2_uv", "noise", "kt_g2_uv", 0.01, 1000.0, "not a kT/C noise in uV"),
    Figure("kt_i1_uv", "noise", "kt_i1_uv", 0.01, 1000.0, "not a kT/C noise in uV"),
    Figure("kt_i2_uv", "noise", "kt_i2_uv", 0.01, 1000.0, "not a kT/C noise in uV"),
    Figure("noise_temp_c", "noise", "temp_c", -60.0, 150.0, "not a temperature"),
    Figure("gain_a", "gain_ab", "gain_a", 1.5, 2.5, "not a gain of about 2"),
    Figure("gain_b", "gain_ab", "gain_b", 1.5, 2.5, "not a gain of about 2"),
    # U's offset in each cycle, as int1 takes it; the OTA's offset reaches U four times
    Figure("offset_a_mv", "gain_ab", "offset_a_mv", -100.0, 100.0, "not an offset at U in mV"),
    Figure("offset_b_mv", "gain_ab", "offset_b_mv", -100.0, 100.0, "not an offset at U in mV"),
)

# Lines that load the kit's models or standard cells: the header and the netlist bring those.
KIT_LINE = re.compile(r"(?i)^\s*\.(inc\w*|lib)\s.*(/libs\.tech/|/libs\.ref/|sg13g2_stdcell\.spice)")
# Lines of ngspice's output that make a run worthless. Warnings (gmin stepping, the resistor
# model's vmax notes) are not among them.
ERROR_LINE = re.compile(r"(?i)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|no such vector|^\s*\.?meas\w*\s.*\bfailed\b|"
                        r"undefined parameter|too (few|many) parameters for subcircuit|"
                        r"is not a valid .* line")
LONG_DECK = "gain_ab"
NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set: run the bench through signoff (`signoff sim ... model`)")
    return value


def deck_text(deck_path, header, netlist, root):
    """A block deck as this bench runs it (module docstring)."""
    lines = Path(deck_path).read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck_path} is empty")
    body = [ln.replace("${ROOT}", str(root)).replace("$ROOT", str(root))
            for ln in lines[1:] if not KIT_LINE.match(ln)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                      *(f"osdi {osdi / n}.osdi" for n in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))]) + "\n"


def figure_value(text, name, where):
    """The value of `name = number` in a deck's output. It must be there, once (or repeated with one
    value), and be a finite number."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise BlockError(f"{where}: no figure {name} in the output")
    values = set()
    for word in found:
        if not re.fullmatch(NUMBER, word):
            raise BlockError(f"{where}: {name} = {word!r} is not a number")
        values.add(float(word))
    if len(values) != 1:
        raise BlockError(f"{where}: {name} printed with different values {sorted(values)}")
    value = values.pop()
    if not math.isfinite(value):
        raise BlockError(f"{where}: {name} is not finite")
    return value


def check_log(text, where):
    bad = [ln.strip() for ln in text.splitlines() if ERROR_LINE.search(ln)]
    if bad:
        raise BlockError(f"{where}: ngspice: {bad[0][:200]}" + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))


def read_figures(text, deck):
    """The model's parameters that `deck` gives, from its output text, each range-checked."""
    where = f"benches/{deck}.sp"
    check_log(text, where)
    out = {}
    for f in FIGURES:
        if f.deck != deck:
            continue
        v = figure_value(text, f.name, where)
        if not f.lo <= v <= f.hi:
            raise BlockError(f"{where}: {f.name} = {v:g} is {f.why} ({f.lo:g} .. {f.hi:g})")
        out[f.param] = v
    return out


def run_ngspice(deck_file, env, minutes, where, nice=0):
    """Run `ngspice -b` on deck_file in its folder, output to a .log beside it; returns the output
    text. A time-out or a non-zero exit code raises BlockError naming `where`. nice > 0 runs it at
    that lower scheduling priority."""
    folder = deck_file.parent
    log = deck_file.with_suffix(".log")
    cmd = ["ngspice", "-b", deck_file.name]
    if shutil.which("stdbuf"):
        # line-buffered, so a message on stderr does not land inside a printed number
        cmd = ["stdbuf", "-oL", *cmd]
    if nice > 0 and shutil.which("nice"):
        # coreutils' nice, not a preexec_fn: the decks may run from threads
        cmd = ["nice", "-n", str(nice), *cmd]
    try:
        with open(log, "w") as out:
            done = subprocess.run(cmd, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=None if minutes is None else 60 * minutes)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{where}: ngspice ran past {minutes} min") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        bad = [ln.strip() for ln in text.splitlines() if ERROR_LINE.search(ln)]
        raise BlockError(f"{where}: ngspice exit code {done.returncode}"
                         + (f", first error: {bad[0][:200]}" if bad else "") + f" (log {log})")
    return text


def run_deck(deck, folder, root, header, netlist, env, minutes=None, nice=0):
    """Simulate benches/DECK.sp once in folder; returns the output text. minutes=None: no bound of
    its own; the caller's bench limit in signoff/argent_delta.toml bounds the run."""
    deck_file = folder / f"{deck}.sp"
    deck_file.write_text(deck_text(root / "benches" / f"{deck}.sp", header, netlist, root))
    return run_ngspice(deck_file, env, minutes, f"benches/{deck}.sp", nice)


def block_parameters(log=None, nice=0, minutes=None):
    """Run every block deck at signoff's corner; returns ({param: value}, {param: 'deck.figure'}).
    nice > 0 runs the decks at that lower priority (beside a longer run that must keep its core);
    minutes, if given, bounds each deck (beside the whole circuit: the whole run's own bound)."""
    root = Path(os.environ.get("ROOT") or Path.cwd()).resolve()
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    folder = Path(_env("SIGNOFF_DIR")) / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = _env("PDK_ROOT")
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    env = dict(os.environ, ROOT=str(root), PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    # only the .spiceinit written here: another start-up file would load the OSDI models twice
    env.pop("SPICE_USERINIT_DIR", None)
    params, source = {}, {}

    def run(deck):
        got = read_figures(run_deck(deck, folder, root, header, netlist, env, minutes=minutes, nice=nice), deck)
        (log or _stderr)(f"model: benches/{deck}.sp done: " + ", ".join(f"{k} {v:g}" for k, v in got.items()))
        return deck, got

    decks = list(dict.fromkeys(f.deck for f in FIGURES))
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as beside:
        long_job = beside.submit(run, LONG_DECK)
        done = [run(deck) for deck in decks if deck != LONG_DECK]
        done.append(long_job.result())
    for deck, got in done:
        for name, value in got.items():
            params[name] = value
            source[name] = f"{deck}.{next(f.name for f in FIGURES if f.param == name)}"
    temp = float(_env("SIGNOFF_TEMP"))
    if abs(params["noise_temp_c"] - temp) > 0.01:
        raise BlockError(f"benches/noise.sp ran at {params['noise_temp_c']:g} C, the corner is {temp:g} C")
    return params, source


def _stderr(message):
    print(message, file=sys.stderr, flush=True)
