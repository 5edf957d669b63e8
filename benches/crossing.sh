#!/bin/sh
# one crossing: BENCH:CORNER, shortest form, into build/crossings/BENCH.CORNER
bench=${1%%:*} corner=${1#*:}
out=build/crossings/$bench.$corner
signoff sim benches/crossings.toml "$bench" --corner "$corner" --samples 0 --out "$out" > "$out.txt" 2>&1
echo $? > "$out.rc"
