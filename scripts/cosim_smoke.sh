#!/bin/sh
# d_cosim smoke run
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/ctl/cosim"
mkdir -p "$run"

echo "preparing the deck in $run"
sed "s|\$ROOT|$root|g" "$root/benches/cosim_smoke.sp" > "$run/cosim_smoke.sp"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"

echo "running ngspice"
cd "$run"
PDK=ihp-sg13g2 ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1 || { cat cosim_smoke.log; exit 1; }
grep -E "^(cal_cycles|trim_read|dout_read|t_valid) " cosim_smoke.log || { cat cosim_smoke.log; exit 1; }
