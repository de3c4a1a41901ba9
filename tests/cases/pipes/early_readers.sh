#!/usr/bin/env bash
# readers that may leave before their writers are done, one a line, for the pipe scan's test
set -euo pipefail
sort -g list.txt | head -8
sort -g list.txt | grep -q '^1$'
seq 100 | sed -n '3q'
fb=$(seq 10 | awk '/^5/ { print; exit }')
