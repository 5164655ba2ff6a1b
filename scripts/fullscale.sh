#!/bin/sh
# fullscale: the whole modulator at the full-scale targets (architecture: make targets outside CI,
# results recorded): DC at +0.9 FS and at -0.9 FS, and recovery from a 1.2 FS overload back to
# +0.25 FS. benches/adc_fs.sp (adc_dc's circuit and sources) runs each case through signoff sim
# (signoff/cal/fullscale.toml), the three at once, one ngspice thread each; each table then goes
# through argent.decimator, the window's 256 cycles from VALID for the DC cases and from eight cycles
# after the input steps back for the recovery. Prints "case ... name = value" lines; a run that
# gives no table or no figure exits non-zero. About two hours at tt on three free cores.
# Usage: sh scripts/fullscale.sh [corner]
set -e
corner=${1:-tt}
cfg=signoff/cal/fullscale.toml
out=build/fullscale
ROOT=$(pwd)
export ROOT
mkdir -p $out
# +FS is +0.3 V at VIN (architecture): +-0.9 FS = +-0.27 V, 1.2 FS = 0.36 V, 0.25 FS = 0.075 V.
# The overload lasts from EN low to t_step = 16 us (about 30 converting cycles after RST falls);
# the recovery's window starts eight cycles later, t_rec = 16 us + 8 x 390.625 ns.
t_step=16e-6
t_rec=19.125e-6

# run_case NAME VIN_PRE VIN_DIFF T_STEP T_REC
run_case() {
  signoff sim $cfg adc_fs --corner $corner --at vin_pre=$2 --at vin_diff=$3 --at t_step=$4 \
    --at t_rec=$5 --out $out/$1 > $out/$1.log 2>&1
}

# fig_case NAME AFTER TARGET: the decimator's figures of that case's table
fig_case() {
  dir=$(ls -d $out/$1/spec/adc_fs/${corner}*/ 2>/dev/null | head -n 1)
  if [ -z "$dir" ] || [ ! -s "${dir}adc_fs.data" ]; then
    echo "$1: no table (log $out/$1.log)"
    return 1
  fi
  vdd=$(sed -n 's/^\.param vdd=//p' ${dir}run.sp | head -n 1)
  if ! SIGNOFF_VDD=$vdd python3 -m argent.decimator ${dir}adc_fs.data --after $2 --target $3 \
      > $out/$1.fig 2>&1; then
    echo "$1: the decimator gave no figure: $(cat $out/$1.fig)"
    return 1
  fi
  sed "s/^/$1 (target $3) /" $out/$1.fig
}

run_case fs_pos 0.27 0.27 1 0 & p1=$!
run_case fs_neg -0.27 -0.27 1 0 & p2=$!
run_case overload 0.36 0.075 $t_step $t_rec & p3=$!
rc=0
wait $p1 || rc=1
wait $p2 || rc=1
wait $p3 || rc=1
fig_case fs_pos 0 0.9 || rc=1
fig_case fs_neg 0 -0.9 || rc=1
fig_case overload $t_rec 0.25 || rc=1
exit $rc
