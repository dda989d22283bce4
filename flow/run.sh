#!/usr/bin/env bash
set -euo pipefail

run=${1:?usage: flow/run.sh RUN_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$run"
run=$(cd "$run" && pwd)

# yosys-abc hangs when TMPDIR is long
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}

cd "$run"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run"
