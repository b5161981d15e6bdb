#!/usr/bin/env bash
# ============================================================================
# logic.sh : self-checking sequencer bench over its scenarios
# ============================================================================
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/logic_tb.vvp" rtl/sequencer.sv model/tandem_model.sv model/logic_tb.sv \
    2> >(grep -v "sorry: constant selects" >&2)

scenarios=(
  "directed +scenario=directed"
  "case1_1v6 +vin=1.6 +load_a=5e-3 +load_b=10e-3"
  "case1_1v8 +vin=1.8 +load_a=5e-3 +load_b=10e-3"
  "case1_2v0 +vin=2.0 +load_a=5e-3 +load_b=10e-3"
  "case2_1v6 +vin=1.6 +load_a=20e-3 +load_b=2e-3"
  "case2_1v8 +vin=1.8 +load_a=20e-3 +load_b=2e-3"
  "case2_2v0 +vin=2.0 +load_a=20e-3 +load_b=2e-3"
  "balanced_1v6 +vin=1.6 +load_a=10e-3 +load_b=10e-3"
  "balanced_1v8 +vin=1.8 +load_a=10e-3 +load_b=10e-3"
  "balanced_2v0 +vin=2.0 +load_a=10e-3 +load_b=10e-3"
  "starving_1v6 +vin=1.6 +load_a=10e-3 +load_b=10e-3 +va_start=1.1 +vb_start=2.8"
  "step_1v8 +vin=1.8 +load_a=2e-3 +step_cycle=100 +step_load_a=20e-3"
  "step_2v0 +vin=2.0 +load_a=2e-3 +step_cycle=100 +step_load_a=20e-3"
)

run_scenario() {
  local name=$1
  shift
  vvp -n "$out/logic_tb.vvp" "$@" > "$out/$name.log" 2>&1 || true
}
export -f run_scenario
export out
# LOGIC_JOBS caps the parallel scenarios on a shared machine
printf '%s\n' "${scenarios[@]}" | xargs -P "${LOGIC_JOBS:-4}" -I{} bash -c 'run_scenario {}'

failures=0
unknowns=0
for entry in "${scenarios[@]}"; do
  name=${entry%% *}
  log="$out/$name.log"
  f=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
  u=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$log")
  if [ -z "$f" ] || [ -z "$u" ]; then
    echo "Error: logic scenario $name gave no verdict; see $log"
    exit 1
  fi
  grep '^FAIL' "$log" | sed "s/^/$name: /" || true
  failures=$((failures + f))
  unknowns=$((unknowns + u))
done
least=$(sed -n 's/^e3_least_ma = \(-\{0,1\}[0-9.]*\)$/\1/p' "$out/directed.log")
if [ -z "$least" ]; then
  echo "Error: the directed scenario gave no e3_least_ma; see $out/directed.log"
  exit 1
fi
echo "scenarios = ${#scenarios[@]}"
echo "e3_least_ma = $least"
echo "failures = $failures"
echo "unknown_outputs = $unknowns"
