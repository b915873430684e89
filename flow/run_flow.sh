#!/usr/bin/env bash
# Routes the register through OpenROAD-flow-scripts in build/flow. The flow
# writes only below its run folder, never into $FLOW_HOME.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
run="$root/build/flow"

mkdir -p "$run"
cd "$run"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" "$@"
