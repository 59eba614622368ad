#!/usr/bin/env bash
# Decoder RTL to a routed layout with the kit's stock ORFS flow: flow/decoder.sh [WORK_FOLDER]
set -euo pipefail

flow_dir="$(cd "$(dirname "$0")" && pwd)"
work="${1:-$flow_dir/../build/flow/decoder}"

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
if [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "decoder.sh: no ORFS flow under FLOW_HOME ($FLOW_HOME)" >&2
  exit 1
fi

mkdir -p "$work"
work="$(cd "$work" && pwd)"

# Run make from the work folder so that nothing is written into the repository or FLOW_HOME
cd "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" FLOW_VARIANT=base finish
