#!/usr/bin/env bash
# adc_fixed at tt, counted windows moved by 0, 8 and 16 clocks
set -euo pipefail
echo "adc_fixed window shift at tt, $(date -u +%Y-%m-%dT%H:%MZ), commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"
data=${DATA:-build/signoff/nipringadc.sim.adc_fixed/spec/adc_fixed/tt/codes.dat}
# reuse the codes of an adc_fixed run already made at tt, with REUSE=1 (and DATA=path)
if [ "${REUSE:-0}" != 1 ]; then
  signoff sim signoff/nipringadc.toml adc_fixed --corner tt > build/window_shift.log 2>&1 || { cat build/window_shift.log; exit 1; }
fi
[ -f "$data" ] || { echo "window_shift: $data is missing"; exit 1; }
echo "data: $data ($(date -u -r "$data" +%Y-%m-%dT%H:%MZ))"
# the window starts are those of the adc_fixed post line in the configuration
base=$(sed -n '/^name = "adc_fixed"/,/^$/s/.* --starts \([0-9e.,-]*\).*/\1/p' signoff/nipringadc.toml)
[ -n "$base" ] || { echo "window_shift: no --starts in the adc_fixed post line"; exit 1; }
status=0
for shift in 0 8 16; do
  starts=$(python3 -c "print(','.join(f'{float(s) + $shift * 20e-9:.4e}' for s in '$base'.split(',')))")
  echo "shift $shift clocks:"
  python3 scripts/adc_codes.py --data "$data" --starts "$starts" --offset 17e-9 --vdd 1.8 | grep -E 'gain|offset|code_' || status=1
done
exit $status
