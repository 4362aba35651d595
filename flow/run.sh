#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
  echo "usage: $0 FOLDER" >&2
  exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# every run starts from synthesis
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

# the flow's lvs target fails as installed, so the run stops at the routed block and its GDS
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
