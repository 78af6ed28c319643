#!/usr/bin/env bash
# Conversion control place and route
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
work="${1:-${THERM_FLOW_WORK:-}}"
if [[ -z "$work" ]]; then
    echo "usage: flow/run.sh OUTPUT_DIR [TARGET ...]" >&2
    exit 2
fi
shift || true
targets=("$@")
if [[ ${#targets[@]} -eq 0 ]]; then
    targets=(finish)
fi
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

mkdir -p "$work"
work="$(cd "$work" && pwd)"

# Run from the output folder, because some steps write into the working directory
cd "$work"

# Build up to the final report and GDS. The installed make lvs fails, so it is never run.
make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${THERM_FLOW_CORES:-2}" \
    "${targets[@]}"
