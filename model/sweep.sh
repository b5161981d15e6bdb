#!/usr/bin/env bash
# ============================================================================
# sweep.sh : control-law sweep of the sequencer with the model
# ============================================================================
# Usage: model/sweep.sh VVP [IREF]   prints one line a load point and VIN
set -euo pipefail
vvp_file=$1
iref=${2:-15e-3}
jobs=${JOBS:-4}

points=()
for vin in 1.6 1.8 2.0; do
  points+=("$vin case1 +load_a=5e-3 +load_b=10e-3")
  points+=("$vin case2 +load_a=20e-3 +load_b=2e-3")
  points+=("$vin balanced +load_a=10e-3 +load_b=10e-3")
  for buck in 14 16 18 20 22 24 26 28 30; do
    points+=("$vin buck${buck} +load_a=${buck}e-3 +load_b=10e-3")
  done
  points+=("$vin step +load_a=2e-3 +load_b=10e-3 +step_cycle=200 +step_load_a=20e-3")
done

run_point() {
  local vin=$1 label=$2
  shift 2
  local figures
  figures=$(vvp -n "$vvp_file" +cycles=300 +window=100 +vin="$vin" +iref="$iref" "$@" | grep ' = ' | tr '\n' ' ')
  [ -n "$figures" ] || { echo "vin=$vin $label: no figures" >&2; return 1; }
  echo "vin=$vin point=$label $figures"
}
export -f run_point
export vvp_file iref

printf '%s\n' "${points[@]}" | xargs -P "$jobs" -I{} bash -c 'run_point {}' | sort
