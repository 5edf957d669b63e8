#!/bin/sh
set -e
name=$1 section=$2 vdd=$3 temp=$4 branches=$5 seed=$6
root=$(pwd)
dir=build/dbd_sizing/$name
mkdir -p "$dir"

cat > "$dir/case.inc" <<END
.lib $PDK_ROOT/${PDK:-sky130A}/libs.tech/combined/sky130.lib.spice $section
.include $PDK_ROOT/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp $temp
.param vdd = $vdd
.param branches = $branches
.option seed = $seed
.option reltol = 1e-3
END
for cell in bitcell precharge wdriver senseamp dbd dbd_stacked; do
    echo ".include $root/build/netlist/$cell.spice" >> "$dir/case.inc"
done
cp "$PDK_ROOT/${PDK:-sky130A}/libs.tech/combined/spinit" "$dir/.spiceinit"

cd "$dir"
ngspice -b "$root/benches/dbd_sizing.sp" > run.log 2>&1
grep -E '^[a-z_]+ = -?[0-9]' run.log > figures.txt || true

# a failed meas leaves its figure out, so every echo must have printed a number
test "$(wc -l < figures.txt)" -eq "$(grep -c '^echo' "$root/benches/dbd_sizing.sp")"
