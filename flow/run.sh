#!/usr/bin/env bash
# Decimator flow run
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

# Start from the RTL every time
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
rm -rf "$work"
mkdir -p "$work/home"

# Run from the work folder, which also takes the tools' own files
cd "$work"
export HOME="$work/home" PYTHONDONTWRITEBYTECODE=1
start=$SECONDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"

for file in 6_final.odb 6_final.v 6_final.spef 6_final.sdc; do
  [ -s "results/ihp-sg13g2/athlix_sinc3/base/$file" ] || { echo "error: flow left no $file" >&2; exit 1; }
done
echo "flow done in $((SECONDS - start)) s"
