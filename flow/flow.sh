#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/flow.sh OUT" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# A failed stage stops make, and its exit code is the script's.
make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$out" \
  NUM_CORES="${NUM_CORES:-1}" finish > "$out/flow.log" 2>&1 || {
  tail -n 30 "$out/flow.log" >&2
  echo "flow: failed, log in $out/flow.log" >&2
  exit 1
}

for result in 6_final.odb 6_final.v 6_final.spef; do
  test -s "$out/results/asap7/cestrel_ctrl/base/$result" || { echo "flow: no $result" >&2; exit 1; }
done
