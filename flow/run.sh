#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"

rm -rf "$work"
mkdir -p "$work/home"

# The flow runs in its own folder with its own HOME. OpenRCX leaves a file in the working
# folder, and the tools must not depend on the caller's settings.
cd "$work"
start=$(date +%s)
if ! HOME=$work/home make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/control/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s, log in $work/flow.log"
