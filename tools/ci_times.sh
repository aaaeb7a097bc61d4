#!/bin/bash
# usage: tools/ci_times.sh CORES LOG
# Runs .ci/run of this clone under taskset with an empty HOME, stamps every line it prints in LOG and
# writes each recipe line's wall and CPU times to LOG.stages.
set -u
cd "$(dirname "$0")/.."
log=$(readlink -f "$2")
export HOME=$(mktemp -d) CI=true STAGE_LOG="$log.stages" MAKEFLAGS="SHELL=$PWD/tools/timed_shell.sh"
rm -f "$STAGE_LOG"
start=$(date +%s.%N)
taskset -c "$1" bash .ci/run 2>&1 | while IFS= read -r line; do echo "$(date +%s.%N) $line"; done > "$log"
status=${PIPESTATUS[0]}
echo "exit $status wall $(echo "$(date +%s.%N) - $start" | bc)" >> "$log"
exit "$status"
