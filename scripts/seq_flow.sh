#!/bin/sh
# The wake-up sequencer through OpenROAD-flow-scripts' stock flow (ihp-sg13g2), then its routed
# design timed at the slow and the fast corner, one corner a session, with the SDC's 5 % derate
# and the flow's extracted SPEF. Prints drc_violations and the four slacks as `name = number`.
# Run from the project's root (signoff's bench seq_flow): sh scripts/seq_flow.sh
# Output under build/seq_flow/ (never committed); one core.
set -eu

ROOT=$(pwd)
OUT=$ROOT/build/seq_flow
CFG=$ROOT/flow/seq
rm -rf "$OUT"            # no earlier run's results are ever read
mkdir -p "$OUT"

start=$(date +%s)
# The stock flow, RTL to the routed, filled and extracted design (6_final.odb, 6_final.spef).
if ! make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$CFG/config.mk" WORK_HOME="$OUT" FLOW_VARIANT=base \
    ROOT="$ROOT" SEQ_FLOW_DIR="$CFG" NUM_CORES=1 finish > "$OUT/flow.log" 2>&1; then
  tail -n 30 "$OUT/flow.log"
  echo "seq_flow: the ORFS flow failed (build/seq_flow/flow.log)" >&2
  exit 1
fi
echo "seq_flow: ORFS flow took $(( $(date +%s) - start )) s"

RES=$OUT/results/ihp-sg13g2/seq/base
LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
# One corner loaded at a time (a session each), as the specification's corners are judged.
for corner in slow fast; do
  case $corner in
    slow) lib=$LIB/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! SEQ_ODB=$RES/6_final.odb SEQ_SPEF=$RES/6_final.spef SEQ_SDC=$CFG/constraint.sdc \
      SEQ_LIB=$lib SEQ_CORNER=$corner \
      openroad -no_init -threads 1 -exit "$ROOT/scripts/seq_sta.tcl" > "$OUT/sta_$corner.log" 2>&1; then
    tail -n 30 "$OUT/sta_$corner.log"
    echo "seq_flow: timing at $corner failed (build/seq_flow/sta_$corner.log)" >&2
    exit 1
  fi
done

exec python3 "$ROOT/scripts/seq_flow_figures.py" "$OUT"
