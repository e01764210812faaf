#!/usr/bin/env bash
# times 1 us of the adc_fixed transient at the ss corner
set -euo pipefail
work=build/time_ss
rm -rf "$work" && mkdir -p "$work"

sed -e 's/^tran 1n [0-9.]*u uic$/tran 1n 1u uic\nrusage totiter traniter trantime/' \
    -e '/^meas tran/d' -e '/^let power_mw/d' -e '/^echo "power_mw/d' -e '/^wrdata/d' \
    benches/adc_fixed.sp > "$work/adc_1us.sp"
grep -q '^tran 1n 1u uic$' "$work/adc_1us.sp" || { echo "time_ss: the adc_fixed transient line has changed"; exit 1; }

sed -e 's|deck = "benches/adc_fixed.sp"|deck = "'"$work"'/adc_1us.sp"|' -e '/^post = "python3 scripts\/adc_codes.py --starts 7/d' \
    -e 's|^include = "signoff/nipringadc.limits.toml"|include = "signoff/nipringadc.limits.toml"\nname = "time_ss"|' \
    signoff/nipringadc.toml > "$work/time.toml"

echo "1 us of converter transient at ss, $(date -u +%Y-%m-%dT%H:%MZ), commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"
start=$(date +%s.%N)
signoff sim "$work/time.toml" adc_fixed --corner ss > "$work/sim.log" 2>&1 || true
stop=$(date +%s.%N)
log=$(find build/signoff/time_ss.sim.adc_fixed -name run.log | head -n 1)
python3 -c "print(f'wall time of the signoff sim call: {$stop - $start:.1f} s')"
echo "load average at the end: $(cut -d' ' -f1-3 /proc/loadavg)"
# the rows of adc_fixed are not measured in 1 us, so only the timing lines count
if [ -n "$log" ] && grep -E 'Transient analysis time|Total iterations' "$log"; then
  exit 0
fi
echo "time_ss: no timing in the ngspice log"
exit 1
