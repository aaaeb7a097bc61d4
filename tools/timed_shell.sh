#!/bin/bash
# make's SHELL for the CI stage times: runs one recipe line with /bin/sh and appends its start, end,
# user and system CPU, exit status and text to $STAGE_LOG. Only the project's own sub-makes keep this
# shell; the flow's make gets its own back.
self="SHELL=$(readlink -f "$0")"
case "$2" in
    make*) ;;
    *) export MAKEFLAGS="${MAKEFLAGS//$self/}"; unset MAKEOVERRIDES ;;
esac
times=$(mktemp)
start=$(date +%s.%N)
/usr/bin/time -f "%U %S" -o "$times" /bin/sh "$@"
status=$?
end=$(date +%s.%N)
read -r user system < <(tail -1 "$times")
rm -f "$times"
shift
printf '%s\t%s\t%s\t%s\t%s\t%s\n' "$start" "$end" "$user" "$system" "$status" "$*" >> "${STAGE_LOG:-/dev/null}"
exit $status
