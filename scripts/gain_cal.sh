#!/bin/sh
# gain_cal: the gain-alone bench (benches/gain_ab.sp) against the full-context one
# (benches/gain_ab_full.sp: gain2 with clkgen, bias, int1 and comp), both at nominal matching at one
# corner (default tt). The gain-alone deck runs with the slot widths that clkgen gives at that
# corner, as clk_order prints them (r_width_ns, s1_width_ns, f1_width_ns); its gaps, edges, IB and
# VICM stay the contract's. Prints both gain_err_pct and their difference (absolute, in % of gain),
# which the architecture asks to be within 0.01. Outside CI (make gain_cal); the configuration is
# signoff/cal/gain_cal.toml. Two ngspice runs at once after clk_order's.
# Usage: sh scripts/gain_cal.sh [corner]
set -e
corner=${1:-tt}
cfg=signoff/cal/gain_cal.toml
out=build/gain_cal
ROOT=$(pwd)
export ROOT
mkdir -p $out
# a figure as a deck printed it ("name = value") in its run's log
fig() { sed -n "s/^$1 = //p" "$2" | tail -n 1; }

signoff sim $cfg clk_order --corner $corner --out $out/clk_order > $out/clk_order.log 2>&1
clog=$out/clk_order/spec/clk_order/$corner/run.log
wr=$(fig r_width_ns $clog)
wg1=$(fig s1_width_ns $clog)
wf=$(fig f1_width_ns $clog)
echo "clk_order at $corner: r_width_ns = $wr, s1_width_ns = $wg1, f1_width_ns = $wf"

signoff sim $cfg gain_ab_full --corner $corner --samples 0 --out $out/full > $out/full.log 2>&1 &
pfull=$!
signoff sim $cfg gain_ab --corner $corner --samples 0 --at wr=${wr}n --at wg1=${wg1}n --at wf=${wf}n \
  --out $out/alone > $out/alone.log 2>&1 &
palone=$!
rc=0
wait $pfull || rc=1
wait $palone || rc=1
efull=$(fig gain_err_pct $out/full/spec/gain_ab_full/$corner/run.log)
# signoff names the run's folder after the corner and the parameters set with --at
ealone=$(fig gain_err_pct $(ls -d $out/alone/spec/gain_ab/${corner}*/ | head -n 1)run.log)
echo "gain_ab_full at $corner: gain_err_pct = $efull"
echo "gain_ab at $corner with clkgen's widths: gain_err_pct = $ealone"
if [ -z "$efull" ] || [ -z "$ealone" ]; then
  echo "gain_cal: a run gave no gain_err_pct (logs in $out)"
  exit 1
fi
awk -v a="$ealone" -v f="$efull" 'BEGIN { d = a - f; printf "gain_cal_diff_pct = %.5f (gain-alone less full-context; the architecture asks |diff| <= 0.01)\n", d }'
exit $rc
