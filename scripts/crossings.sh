#!/bin/sh
# Crossings (outside CI): each block's shortest bench at the corners that the specification's ranges
# allow beyond the configured three: slow and hot at the low supply, fast and hot at the low supply,
# and the passives against the transistors (crossings/crossings.toml). One signoff sim a bench and a
# crossing, run JOBS at a time; each one's output is kept in build/crossings/, and the summary lists
# every row that each run met or missed, and every run that gave no figure.
# Usage: scripts/crossings.sh [JOBS]
set -u
JOBS=${1:-4}
OUT=build/crossings
CONF=crossings/crossings.toml
BENCHES="stab_g2 stab_i1 stab_i2 swing bias_start clk_order comp_res sw_ron gain_ab"
rm -rf "$OUT" && mkdir -p "$OUT"
for b in $BENCHES; do
  for x in "ss_cold --at temp=85" "ff_hot --at vdd=1.08" "ss_cold_bcs" "ff_hot_wcs"; do
    tag=$(echo "$b $x" | tr ' =' '__' | tr -s '_')
    # gain_ab: the nominal circuit only (--samples 0), one run a crossing
    extra=""
    [ "$b" = gain_ab ] && extra="--samples 0"
    echo "signoff sim $CONF $b --corner $x $extra --out $OUT/run_$tag > $OUT/$tag.log 2>&1; echo \"exit \$?\" >> $OUT/$tag.log"
  done
done > "$OUT/jobs.txt"
xargs -P "$JOBS" -I{} sh -c '{}' < "$OUT/jobs.txt"
for f in "$OUT"/*.log; do
  echo "== $(basename "$f" .log)"
  grep -E "^row |^exit |Error|error:" "$f" || echo "(no row printed: the run gave no figure)"
done > "$OUT/summary.txt"
cat "$OUT/summary.txt"
