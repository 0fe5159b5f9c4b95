#!/bin/sh
# Joins wrdata files of one sweep's segments into the first argument: one header, every
# segment's rows in the order given.
set -e
out=$1
shift
head -n 1 "$1" > "$out"
for part in "$@"; do
    tail -n +2 "$part" >> "$out"
done
