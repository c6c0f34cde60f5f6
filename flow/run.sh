#!/usr/bin/env bash
# test_access through the stock OpenROAD flow, timed and checked on its final database
set -euo pipefail
: "${FLOW_HOME:?flow: FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?flow: PDK_ROOT must name the folder of the process kits}"

cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build}/flow")
rm -rf "$work"
mkdir -p "$work"

fail() {
  echo "flow: $1; the last lines of $2:" >&2
  tail -20 "$2" >&2
  exit 1
}

# The flow runs inside its work folder, since some steps write beside it
flow=(make -f "$FLOW_HOME/Makefile" --no-print-directory -C "$work"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

"${flow[@]}" > "$work/flow.log" 2>&1 || fail "the flow stopped" "$work/flow.log"

"${flow[@]}" print-CORNERS print-REPORTS_DIR > "$work/variables.log" 2>&1 \
  || fail "the flow's variables could not be read" "$work/variables.log"
read -r -a corners <<< "$(sed -n 's/^CORNERS: //p' "$work/variables.log")"
reports=$(sed -n 's/^REPORTS_DIR: //p' "$work/variables.log")
[ ${#corners[@]} -gt 0 ] && [ -n "$reports" ] \
  || fail "the flow names no corners or no report folder" "$work/variables.log"

# One corner in each session, so that no corner's Liberty or extraction reaches another
for corner in "${corners[@]}"; do
  TIMING_CORNER=$corner "${flow[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" \
    RUN_LOG_NAME_STEM="7_timing_$corner" > "$work/timing_$corner.log" 2>&1 \
    || fail "timing at corner $corner stopped" "$work/timing_$corner.log"
done

"${flow[@]}" run RUN_SCRIPT="$root/flow/route_check.tcl" RUN_LOG_NAME_STEM=7_route_check \
  > "$work/route_check.log" 2>&1 || fail "the route check stopped" "$work/route_check.log"

python3 "$root/flow/figures.py" "$reports" "${corners[@]}"
