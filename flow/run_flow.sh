#!/usr/bin/env bash
# Power sequencer through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
mkdir -p "$run"
run=$(cd "$run" && pwd)

# Copy the design into a fresh run folder
rm -rf "$run/design" "$run/orfs" "$run/sta"
mkdir -p "$run/design" "$run/orfs" "$run/sta"
cp "$root/flow/config.mk" "$root/flow/persist_power_sequencer.sdc" "$root/rtl/persist_power_sequencer.sv" "$run/design/"

# Run each stage on two threads. The flow's lvs target fails as installed,
# so it is left out.
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$run/design/config.mk" WORK_HOME="$run/orfs" \
      NUM_CORES=2 "$stage" > "$run/$stage.log" 2>&1; then
    echo "flow: $stage failed, see $run/$stage.log" >&2
    tail -n 30 "$run/$stage.log" >&2
    exit 1
  fi
done

results=$run/orfs/results/sky130hd/persist_power_sequencer/base
logs=$run/orfs/logs/sky130hd/persist_power_sequencer/base
final_odb=$results/6_final.odb
test -s "$final_odb" || { echo "flow: no $final_odb" >&2; exit 1; }

# Count the detailed router's last violations
echo "flow: route violations"
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || { echo "flow: no router violation count in $logs/5_2_route.json" >&2; exit 1; }

# Time the routed layout with one corner loaded at a time
figures=()
for corner in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min; do
  IFS=: read -r name library rc <<< "$corner"
  echo "flow: timing at $name ($library, $rc RC)"
  if ! FINAL_ODB=$final_odb CORNER_NAME=$name \
      CORNER_LIB=$liberty/sky130_fd_sc_hd__$library.lib \
      CORNER_RCX=$rules/rules.openrcx.sky130A.$rc.calibre \
      SDC_PATH=$run/design/persist_power_sequencer.sdc SPEF_PATH=$run/sta/$name.spef \
      openroad -exit -no_init -threads 2 "$root/flow/corner_sta.tcl" > "$run/sta/$name.log" 2>&1; then
    echo "flow: timing at $name failed, see $run/sta/$name.log" >&2
    tail -n 30 "$run/sta/$name.log" >&2
    exit 1
  fi
  for kind in setup hold; do
    line=$(grep -E "^${kind}_slack_${name}_ns = -?[0-9.]+$" "$run/sta/$name.log") \
      || { echo "flow: no $kind slack in $run/sta/$name.log" >&2; exit 1; }
    figures+=("$line")
  done
done

# Print the figures
echo "route_violations = $violations"
printf '%s\n' "${figures[@]}"
