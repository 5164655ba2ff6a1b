# Argent-Delta: build and check targets. Run from the project's root.
#   make adc_dc   the main job: the whole modulator in transistors at the typical corner
#   make crossings  the blocks' benches at the crossings (outside CI)
#   make gain_cal  the gain-alone bench against the full-context one at tt (outside CI)
#   make fullscale the whole modulator at +-0.9 FS DC and from a 1.2 FS overload, at tt (outside CI)
#   make layout   gain2's drawn core (layout/gain2_core.py, the kit's KLayout PCells) into build/layout/
#   make test     everything CI runs: set-up, the build, `signoff run` on each configuration, pytest

PYTHON ?= python3
CONFIG := signoff/argent_delta.toml
export TMPDIR ?= /tmp

.PHONY: all setup seq layout adc_dc test pytest signoff crossings gain_cal fullscale datasheet clean

all: seq

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The wake-up sequencer: RTL -> kit standard cells (Yosys) -> a SPICE subcircuit of kit cells.
build/seq/seq.sp: rtl/seq.sv rtl/seq_synth.tcl scripts/yosys2spice.py
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -c rtl/seq_synth.tcl
	$(PYTHON) scripts/yosys2spice.py build/seq/seq.json \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice build/seq/seq.sp

# The same netlist on the kit's cell functions, compiled for Icarus: the gate-level view that runs
# in d_cosim inside the whole-circuit run (cells/seq_cosim.sp).
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
build/seq/seq.vvp: build/seq/seq.sp scripts/icarus_cells.py
	$(PYTHON) scripts/icarus_cells.py $(STDCELL_V)/sg13g2_stdcell.v build/seq/cells_func.v
	printf '`timescale 1ns/1ps\n' > build/seq/timescale.v
	iverilog -g2012 -s seq -o build/seq/seq.vvp build/seq/timescale.v build/seq/seq_syn.v \
	  build/seq/cells_func.v $(STDCELL_V)/sg13g2_udp.v

seq: build/seq/seq.sp build/seq/seq.vvp

# gain2's drawn core: one GDS a leaf in build/layout/ (never committed). KLayout's Python module is in
# $(PYTHON_EXE); the PNG in layout/ is made from it by layout/png.py.
KLAYOUT_PY ?= $(PYTHON_EXE)
build/layout/gain2_core.gds: layout/gain2_core.py
	$(KLAYOUT_PY) layout/gain2_core.py build/layout

layout: build/layout/gain2_core.gds

adc_dc: setup seq
	signoff sim $(CONFIG) adc_dc --corner tt

# Outside CI: each block's shortest bench at the crossings (scripts/crossings.sh; about 30 min on
# 4 cores). Results are recorded in docs/results.md, failures too.
crossings: setup seq
	sh scripts/crossings.sh 4

# Outside CI: benches/gain_ab.sp (gain2 alone, contract clocks) against benches/gain_ab_full.sp (gain2
# with clkgen, bias, int1 and comp) at tt, nominal matching, the former with clkgen's widths from
# clk_order (scripts/gain_cal.sh; about 20 min, three ngspice runs). Results in docs/results.md.
gain_cal: setup seq
	sh scripts/gain_cal.sh tt

# Outside CI: the whole modulator (benches/adc_fs.sp) at DC inputs of +0.9 and -0.9 FS and from a
# 1.2 FS overload back to +0.25 FS (scripts/fullscale.sh; three whole-circuit runs at once, about
# two hours at tt). Results in docs/results.md.
fullscale: setup seq
	sh scripts/fullscale.sh tt

# The datasheet's model curves (docs/ds_*.png, committed), outside CI: matplotlib from
# requirements-docs.txt.
datasheet: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-docs.txt
	PYTHONPATH=. $(PYTHON) scripts/datasheet_plots.py docs

pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration at once (each its own log in build/), then their outputs in turn. The main
# configuration's three whole-circuit runs (adc_dc, its first bench, the longest runs of CI) set CI's
# time, so they must never wait for a core or share one: the main configuration runs on 6 cores (the
# three adc_dc runs and three at a time of its other benches), every other configuration (the drawn
# core's: its DRC, LVS, extraction and extracted gain_ab) at nice 10 on 2, so CI never has more runs
# than the 8 cores. The other work, about 200 core-minutes, ends well within adc_dc's time. ROOT is
# set because gain2.sp includes its leaves as $$ROOT/cells/..., which signoff's LVS reads.
signoff: seq layout
	@mkdir -p build; pids=""; \
	for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); \
	  case $$n in argent_delta) run="signoff run -j 6";; *) run="nice -n 10 signoff run -j 2";; esac; \
	  ROOT=$(CURDIR) $$run $$c > build/signoff-$$n.log 2>&1 & pids="$$pids $$!:$$n"; \
	done; rc=0; \
	for p in $$pids; do wait $${p%%:*} || rc=1; n=$${p#*:}; \
	  echo "== signoff run signoff/$$n.toml"; cat build/signoff-$$n.log; done; exit $$rc

test: setup seq pytest signoff

clean:
	rm -rf build
