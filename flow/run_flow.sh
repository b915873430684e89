#!/usr/bin/env bash
# The flow writes below build/flow only, never into $FLOW_HOME.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
run="$root/build/flow"

mkdir -p "$run"
cd "$run"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/${FLOW_CONFIG:-compact.mk}" WORK_HOME="$run" "$@"
