#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# every run starts afresh, because the flow does not track changes to config.mk
rm -rf "$work"
mkdir -p "$work/home" "$work/runtime"
chmod 700 "$work/runtime"

# yosys, KLayout and the GUI library that saves the report images keep state in these
export HOME="$work/home"
export XDG_RUNTIME_DIR="$work/runtime"

exec make --file="${FLOW_HOME:?}/Makefile" -C "$work" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=3 \
    finish
