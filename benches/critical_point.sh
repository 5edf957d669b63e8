#!/bin/sh
# one point of the critical-point sweep: the split deck at the generated corner NAME,
# without samples, into build/critical_point/NAME
out=build/critical_point/$1
signoff sim build/critical_point/corners.toml split --corner "$1" --samples 0 --out "$out" > "$out.txt" 2>&1
echo $? > "$out.rc"
