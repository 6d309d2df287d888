#!/usr/bin/env bash
# Stock OpenROAD flow on pilot_ring_control: logic_flow.sh [FOLDER [TARGET...]], finish by default
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
shift $(( $# > 0 ? 1 : 0 ))
[ $# -gt 0 ] || set -- finish
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
mkdir -p "$work"

# abc writes its scratch files under TMPDIR, which must exist and be writable.
export TMPDIR=/tmp

exec make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    "$@"
