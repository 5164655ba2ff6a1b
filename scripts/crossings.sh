#!/bin/sh
# Crossings (outside CI): each block's shortest bench at the corners that the specification's ranges
# allow beyond the configured three: slow and hot at the low supply, fast and hot at the low supply,
# and the passives against the transistors (crossings/crossings.toml). One signoff sim a bench and a
# crossing, run JOBS at a time; each one's output is kept in build/crossings/, and the summary lists
# every row that each run met or missed, and every run that gave no figure.
# The benches that take bias's band from bench sources (gain_ab and stab_g2: IBG2's low end and
# VICM's high end; stab_i1 and stab_i2: IBI1's and IBI2's low ends) get each crossing's own band,
# since their decks key the three corners' bands on the supply alone: bias_start runs first at every
# crossing with the lock's 8 mismatch samples (as the band rows of the three corners), and each band
# is those runs' range, IB rounded down to 0.1 uA and VICM up to 0.01 V, passed with --at.
# Usage: scripts/crossings.sh [JOBS]
set -u
JOBS=${1:-4}
OUT=build/crossings
CONF=crossings/crossings.toml
BENCHES="stab_g2 stab_i1 stab_i2 swing clk_order comp_res sw_ron gain_ab"
rm -rf "$OUT" && mkdir -p "$OUT"

# a crossing's tag (for folder names) from its corner and --at settings
tag_of() { echo "$*" | tr ' =' '__' | tr -s '_'; }

# the crossings, one a line
crossings() {
  printf '%s\n' "ss_cold --at temp=85" "ff_hot --at vdd=1.08" "ss_cold_bcs" "ff_hot_wcs"
}

# 1. bias's band at each crossing
crossings | while read x; do
  t=$(tag_of bias_start $x)
  echo "signoff sim $CONF bias_start --corner $x --samples 8 --out $OUT/run_$t > $OUT/$t.log 2>&1; echo \"exit \$?\" >> $OUT/$t.log"
done > "$OUT/jobs_band.txt"
xargs -P "$JOBS" -I{} sh -c '{}' < "$OUT/jobs_band.txt"

# band TAG: "IBG2_low IBI1_low IBI2_low VICM_high" (uA, uA, uA, V) from bias_start's runs there
band() {
  cat "$OUT"/run_$1/spec/bias_start/*/run.log 2>/dev/null | awk '
    function lo(a, v) { return (a == "" || v < a) ? v : a }
    function up(x) { return (x == int(x)) ? x : int(x) + 1 }
    $2 == "=" && $1 == "ib_g2_ua" { g = lo(g, $3 + 0) }
    $2 == "=" && $1 == "ib_i1_ua" { i = lo(i, $3 + 0) }
    $2 == "=" && $1 == "ib_i2_ua" { j = lo(j, $3 + 0) }
    $2 == "=" && $1 == "vicm_v" { v = (v == "" || $3 + 0 > v) ? $3 + 0 : v; n++ }
    END {
      if (g == "" || i == "" || j == "" || n < 8) exit 1
      printf "%.1f %.1f %.1f %.2f\n", int(g * 10) / 10, int(i * 10) / 10, int(j * 10) / 10, up(v * 100) / 100
    }'
}

# 2. every other bench at each crossing, the band's benches with that crossing's band
crossings | while read x; do
  bt=$(tag_of bias_start $x)
  if ! b=$(band $bt); then
    echo "band at $x: bias_start gave fewer than 8 runs' figures (log $OUT/$bt.log)" >> "$OUT/band.txt"
    b=""
  else
    echo "band at $x: IBG2, IBI1, IBI2 low ends (uA) and VICM high end (V): $b" >> "$OUT/band.txt"
  fi
  set -- $b
  for bench in $BENCHES; do
    t=$(tag_of $bench $x)
    extra=""
    case $bench in
      gain_ab) extra="--samples 0"; [ -n "$b" ] && extra="$extra --at ibg2=${1}u --at vicml=$4" ;;
      stab_g2) [ -n "$b" ] && extra="--at ibg2=${1}u --at vicml=$4" ;;
      stab_i1) [ -n "$b" ] && extra="--at ibl=${2}u" ;;
      stab_i2) [ -n "$b" ] && extra="--at ibl=${3}u" ;;
    esac
    # a band's bench with no band is not run: it would take the supply's band, not the crossing's
    case $bench in gain_ab|stab_g2|stab_i1|stab_i2)
      if [ -z "$b" ]; then echo "echo 'not run: no band at this crossing' > $OUT/$t.log"; continue; fi ;;
    esac
    echo "signoff sim $CONF $bench --corner $x $extra --out $OUT/run_$t > $OUT/$t.log 2>&1; echo \"exit \$?\" >> $OUT/$t.log"
  done
done > "$OUT/jobs.txt"
xargs -P "$JOBS" -I{} sh -c '{}' < "$OUT/jobs.txt"
{
  cat "$OUT/band.txt"
  for f in "$OUT"/*.log; do
    echo "== $(basename "$f" .log)"
    # gain_ab runs nominal (--samples 0), so its sampled row prints no "row" line: its figures' line
    grep -E "^row |^exit |Error|error:|not run|gain_err_pct=" "$f" || echo "(no row printed: the run gave no figure)"
  done
} > "$OUT/summary.txt"
cat "$OUT/summary.txt"
