#!/bin/sh
# QA deck summary

if [ $# -eq 0 ]; then
	echo "usage: qa/summary.sh LOG..." >&2
	exit 2
fi

failed=""
for log in "$@"; do
	name=$(basename "$log" .log)

	# Skip a log that holds its own pass line
	if [ ! -f "$log" ]; then
		echo "qa: $name: FAIL, no log $log"
		failed="$failed $name"
		continue
	fi
	grep -q -x -F "qa: $name: pass" "$log" && continue
	failed="$failed $name"

	# Print the markers, the reasons a check could not run and the verdict
	if grep -q -F "qa: $name: FAIL" "$log"; then
		grep -E -e "^qa: [^ ]+: [^ ]+ at \([-0-9.]+, [-0-9.]+\) um: " -e "can't run" -e "could not run" \
			-e "^qa: [^ ]+: FAIL" -e "^qa:   " "$log"
	else
		echo "qa: $name: no verdict of its own in $log; its last 20 lines:"
		tail -n 20 "$log"
	fi
done

if [ -n "$failed" ]; then
	echo "qa: FAIL in$failed (reports in $(dirname "$1")/)"
	exit 1
fi
echo "qa: all $# layouts pass"
