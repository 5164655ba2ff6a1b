# The wake-up sequencer (rtl/seq.sv) through OpenROAD-flow-scripts' stock flow on ihp-sg13g2.
# Run by scripts/seq_flow.sh, which sets FLOW_HOME's Makefile on this file, WORK_HOME under build/
# and SEQ_FLOW_DIR (this folder) and ROOT (the project's root).
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(SEQ_FLOW_DIR)/constraint.sdc

# The kit's own Liberty (sg13g2_stdcell 0.1.4), not the platform's older copy (0.1.3), so that the
# flow and the timing after it read the same views. The specification's range is 1.08-1.32 V,
# -40 to 85 C; the kit's nearest views are slow 1.08 V 125 C (hotter than needed: pessimistic) and
# fast 1.32 V -40 C.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# About 25 cells (463 um2). The platform's grid needs a core over 54 um wide (TopMetal1 straps from
# 13.6 um, 40 um of strap width: PDN-0185 at 25 %), so 12 % (about 62 um); 17.5 um margin for the ring.
export CORE_UTILIZATION = 12
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree too (7 registers: one cluster).
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Repair both corners, with room for the 5 % derate on hold.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The platform's tracks miss the cells' grid (0.48 um sites, 0.42 um rows/9): these follow it.
export MAKE_TRACKS   = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Fillers only: the kit's decap cells are not taken.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
