# Argent-Delta: build and check targets. Run from the project's root.
#   make adc_dc   the main job: the whole modulator in transistors at the typical corner
#   make crossings  the blocks' benches at the crossings (outside CI)
#   make layout   gain2's drawn core (layout/gain2_core.py, the kit's KLayout PCells) into build/layout/
#   make test     everything CI runs: set-up, the build, `signoff run` on each configuration, pytest

PYTHON ?= python3
CONFIG := signoff/argent_delta.toml
export TMPDIR ?= /tmp

.PHONY: all setup seq layout adc_dc test pytest signoff crossings clean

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

pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration at once (each its own log in build/), then their outputs in turn. The main
# configuration's three whole-circuit runs (adc_dc, the longest runs of CI) set CI's time, so they must
# never wait for a core: the main configuration runs at normal priority on every core, every other
# configuration (the drawn core's: its DRC, LVS, extraction and extracted gain_ab) at nice 10 on 3
# cores, taking the cores that the main one leaves idle. ROOT is set because gain2.sp includes its
# leaves as $$ROOT/cells/..., which signoff's LVS reads.
signoff: seq layout
	@mkdir -p build; pids=""; \
	for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); \
	  case $$n in argent_delta) run="signoff run";; *) run="nice -n 10 signoff run -j 3";; esac; \
	  ROOT=$(CURDIR) $$run $$c > build/signoff-$$n.log 2>&1 & pids="$$pids $$!:$$n"; \
	done; rc=0; \
	for p in $$pids; do wait $${p%%:*} || rc=1; n=$${p#*:}; \
	  echo "== signoff run signoff/$$n.toml"; cat build/signoff-$$n.log; done; exit $$rc

test: setup seq pytest signoff

clean:
	rm -rf build
