#!/usr/bin/env bash
# readers that take their input to the end, or leave only to fail, for the pipe scan's test
set -euo pipefail
sort -g list.txt | awk 'NR <= 8'
fb=$(seq 10 | awk '/^5/ && !found++ { print }')
seq 10 | awk '$1 == "none" { exit 1 } { print }'
seq 10 | awk '{ n++ } END { exit !n }'
grep -q '^1$' list.txt
