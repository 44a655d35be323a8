#!/bin/sh
# Run one stage of the build or tests and print its elapsed time
name=$1
shift
echo "=== $name"
start=$(date +%s)
"$@"
status=$?
echo "=== $name: $(( $(date +%s) - start )) s, exit $status"
exit $status
