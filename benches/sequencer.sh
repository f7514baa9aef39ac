#!/usr/bin/env bash
# Sequencer benches in Icarus
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$build"
status=0

# Compile and run one bench, then print its result line once
# The bench logs stay in the build folder and only their failed checks are echoed, so the one
# result line is the only figure that this script prints for each bench.
run_bench() {
  local bench=$1 figure=$2
  shift 2
  local log=$build/$bench.log

  echo "$bench: compiling"
  if ! iverilog -g2012 -Wall -o "$build/$bench.vvp" "$@" > "$build/$bench.compile.log" 2>&1; then
    sed 's/^/  /' "$build/$bench.compile.log"
    echo "$bench: did not compile" >&2
    status=1
    return
  fi

  echo "$bench: running"
  if ! vvp -n "$build/$bench.vvp" > "$log" 2>&1; then
    echo "$bench: vvp exited with an error, see $log" >&2
    status=1
    return
  fi
  grep -E '^  (FAIL|MISS|unknown)' "$log"
  grep -E ' checks, | outputs checked, ' "$log" | sed "s/^/$bench: /"

  local results
  results=$(grep -Ec "^$figure = [0-9]+$" "$log")
  if [ "$results" != 1 ]; then
    echo "$bench: expected one '$figure' line, found $results, see $log" >&2
    status=1
    return
  fi
  grep -E "^$figure = [0-9]+$" "$log"
}

run_bench sequencer_tb failures \
  "$root/rtl/persist_power_sequencer.sv" "$root/model/persist8t.sv" "$root/tests/sequencer_tb.sv"
run_bench sequencer_reset_tb reset_unknowns \
  "$root/rtl/persist_power_sequencer.sv" "$root/tests/sequencer_reset_tb.sv"

exit "$status"
