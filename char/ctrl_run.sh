#!/bin/sh
# Run one orata_ctrl deck at one corner from the repository root: ctrl_run.sh deck.sp corner [name]
deck=$1
corner=$2
name=${3:-$(basename "$deck" .sp)_$corner}
cd "$(dirname "$0")/.." || exit 1
out=build/orata_ctrl
mkdir -p $out
sed "s#build/corners/tt.spice#build/corners/$corner.spice#" "$deck" > $out/$name.sp
ngspice -b $out/$name.sp > $out/$name.log 2>&1
grep -E "^[a-z0-9_]+ *= " $out/$name.log | sed 's/ *= */ = /;s/ *targ=.*//;s/ *from=.*//'
