#!/usr/bin/env bash
# each block's shortest bench at the crossings of the specification's ranges,
# outside the locked corners and outside ci
set -euo pipefail
work=${WORK:-build/crossings}
rm -rf "$work" && mkdir -p "$work"

cp signoff/nipringadc.toml "$work/crossings.toml"
cat >> "$work/crossings.toml" <<'TOML'

[[corner]]
name = "ss_low_rc"
process = "ss"
vdd = 1.71
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ff_high_rc"
process = "ff"
vdd = 1.89
temp = 100
res = "high"
cap = "high"

[[corner]]
name = "ss_cold_high_vdd"
process = "ss"
vdd = 1.89
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_low_vdd"
process = "ff"
vdd = 1.71
temp = 100
res = "low"
cap = "low"
TOML

echo "crossings, $(date -u +%Y-%m-%dT%H:%MZ), commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"
status=0
for corner in ${CORNERS:-ss_low_rc:-20 ff_high_rc:100 ss_cold_high_vdd:-20 ff_hot_low_vdd:100}; do
  name=${corner%%:*}
  temp=${corner##*:}
  for bench in ${BENCHES:-ota_ac bias_loop dac_mc startup vco_tune}; do
    extra=()
    case $bench in
      startup|vco_tune|vco_cal) extra=(--at "temp=$temp") ;;
      dac_mc) extra=(--samples 5) ;;
    esac
    log="$work/$name.$bench.log"
    echo "signoff sim $work/crossings.toml $bench --corner $name ${extra[*]}"
    if signoff sim "$work/crossings.toml" "$bench" --corner "$name" "${extra[@]}" --out "$work/$name.$bench" > "$log" 2>&1; then
      grep -E "^$bench " "$log" || true
    else
      status=1
      tail -n 20 "$log"
    fi
  done
done
exit $status
