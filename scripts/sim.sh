#!/usr/bin/env bash
# ============================================================================
# sim.sh : short converter run at typical, with its progress
# ============================================================================
set -uo pipefail
folder=build/signoff/tandem.sim.quick
log=$folder/spec/quick/tt/run.log
out=build/sim.out

echo "quick: 40 cycles (20 us) of the converter at 10/10 mA, tt, 1.8 V, 27 C"
echo "       schematic netlists with fw_core's extracted netlist; about 5 to 10 minutes on one core"
rm -rf "$folder"
mkdir -p build
signoff sim signoff/tandem.toml quick --corner tt > "$out" 2>&1 &
run=$!

# The deck echoes one line a cycle into its log, which signoff writes as
# ngspice runs.
shown=""
while kill -0 "$run" 2>/dev/null; do
  sleep 5
  line=$(grep -h '^progress:' "$log" 2>/dev/null | tail -n 1)
  if [ -n "$line" ] && [ "$line" != "$shown" ]; then
    echo "  $line of 40"
    shown=$line
  fi
done
wait "$run"
status=$?
cat "$out"
exit $status
