#!/usr/bin/env bash
# adc_cal, vco_cal, vco_tune and startup at every corner, outside the ci run
set -uo pipefail
mkdir -p build
config=build/vco_long.toml
sed 's|^include = "signoff/nipringadc.limits.toml"|include = "signoff/nipringadc.limits.toml"\nname = "vco_long"|' signoff/nipringadc.toml > "$config"
cat >> "$config" <<'TOML'

[[bench]]
name = "adc_cal"
deck = "benches/adc_cal.sp"
post = "python3 scripts/adc_codes.py --starts 8.181e-6,10.581e-6,12.981e-6 --offset 17e-9"
minutes = 120

[[bench]]
name = "vco_cal"
deck = "benches/vco_cal.sp"
minutes = 120

[[bench]]
name = "vco_tune"
deck = "benches/vco_tune.sp"
minutes = 120

[[bench]]
name = "startup"
deck = "benches/startup.sp"
minutes = 120
TOML

echo "adc_cal, vco_cal, vco_tune and startup, $(date -u +%Y-%m-%dT%H:%MZ), commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"
status=0
for bench in adc_cal vco_cal vco_tune startup; do
  signoff sim "$config" "$bench" --corner tt,ss,ff --out "build/vco_long_$bench" || status=1
done
exit $status
