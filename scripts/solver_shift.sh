#!/usr/bin/env bash
# adc_fixed at tt with the project's solver settings (klu, reltol 3e-3) and with
# ngspice's defaults (sparse solver, reltol 1e-3), and the shift of each figure
set -euo pipefail
work=build/solver_shift
# REUSE=1 compares the runs that an earlier call left in build/solver_shift
if [ "${REUSE:-0}" != 1 ]; then
  rm -rf "$work"
fi
mkdir -p "$work"

sed -e 's/^option klu reltol=3e-3$/option reltol=1e-3/' benches/adc_fixed.sp > "$work/adc_default.sp"
grep -q '^option reltol=1e-3$' "$work/adc_default.sp" || { echo "solver_shift: the adc_fixed option line has changed"; exit 1; }
if grep -v "^\*" "$work/adc_default.sp" | grep -qi klu; then echo "solver_shift: klu is still set in the default deck"; exit 1; fi

sed -e 's|deck = "benches/adc_fixed.sp"|deck = "'"$work"'/adc_default.sp"|' \
    -e 's|^include = "signoff/nipringadc.limits.toml"|include = "signoff/nipringadc.limits.toml"\nname = "solver_shift"|' \
    signoff/nipringadc.toml > "$work/default.toml"

if [ "${REUSE:-0}" != 1 ]; then
  echo "adc_fixed at tt against solver settings, $(date -u +%Y-%m-%dT%H:%MZ), commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"
else
  echo "adc_fixed at tt against solver settings, compared $(date -u +%Y-%m-%dT%H:%MZ) from the runs that an earlier call left in $work"
fi
run() {
  local label=$1 config=$2 out=$3
  local start stop
  start=$(date +%s)
  signoff sim "$config" adc_fixed --corner tt --out "$out" > "$work/$label.log" 2>&1 || { cat "$work/$label.log"; exit 1; }
  stop=$(date +%s)
  echo "$label: wall time $((stop - start)) s"
}
if [ "${REUSE:-0}" != 1 ]; then
  run project signoff/nipringadc.toml "$work/project" &
  run default "$work/default.toml" "$work/default" &
  wait %1 && wait %2
fi
for label in project default; do
  grep -E 'adc_fixed tt:' "$work/$label.log" | tr ' ' '\n' | grep '=' > "$work/$label.txt" || { echo "solver_shift: no figures from the $label run"; exit 1; }
  folder="$work/$label/spec/adc_fixed/tt"
  [ -f "$folder/run.sp" ] && [ -f "$folder/run.log" ] || { echo "solver_shift: $folder has no finished run"; exit 1; }
  python3 - "$folder" "$label" <<'PY'
import datetime, os, sys
folder, label = sys.argv[1:]
start, stop = os.path.getmtime(folder + "/run.sp"), os.path.getmtime(folder + "/run.log")
stamp = datetime.datetime.fromtimestamp(start, datetime.timezone.utc).strftime("%Y-%m-%dT%H:%MZ")
print(f"{label}: run started {stamp}, {(stop - start) / 60:.1f} min of wall time")
PY
done

python3 - "$work/project.txt" "$work/default.txt" <<'PY'
import sys
def read(path):
    values = {}
    for line in open(path):
        name, _, value = line.strip().rstrip(",").partition("=")
        values[name] = float(value)
    return values
project, default = read(sys.argv[1]), read(sys.argv[2])
if set(project) != set(default) or not project:
    sys.exit(f"solver_shift: figures differ between runs: {sorted(project)} against {sorted(default)}")
print(f"{'figure':24s} {'klu 3e-3':>12s} {'default':>12s} {'shift':>12s}")
for name in sorted(project):
    print(f"{name:24s} {project[name]:12.6g} {default[name]:12.6g} {project[name] - default[name]:12.4g}")
PY
