#!/usr/bin/env bash
# Sequencer through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

# Choose the work folder
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work/home" "$work/tmp"
echo "flow: work folder $work"

# Run the stock flow
# HOME and TMPDIR point into the work folder, so that the tools' own files
# stay out of the user's folders. TERM is set because Yosys keeps ABC running
# and waits for its readline prompt, which never comes when TERM is unset or
# dumb, so synthesis would hang.
status=0
HOME=$work/home TMPDIR=$work/tmp TERM=xterm make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    HUTIN_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    finish </dev/null >"$work/make.log" 2>&1 || status=$?
if [[ $status -ne 0 ]]; then
    tail -n 40 "$work/make.log" >&2
    echo "flow: make stopped with status $status, see $work/make.log" >&2
    exit 1
fi
echo "flow: done"

# Read the reports
python3 "$root/benches/flow.py" "$work"
