#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: flow/run.sh OUTPUT_FOLDER [TARGET...]}
shift
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME holds no ORFS Makefile" >&2; exit 1; }
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "flow: ORFS has no ihp-sg13g2 platform" >&2; exit 1; }

mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$out"

# yosys-abc hangs with a long TMPDIR and no terminal
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$out" NUM_CORES=2 "$@"
