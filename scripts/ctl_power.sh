#!/bin/sh
# Controller gate power run
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
clocks=${1:-30}
run="$root/build/ctl/power_$clocks"
mkdir -p "$run"

# Reset is released at 100 ns, just before the third clock edge.
# Calibration ends at the 62nd edge after it, and two conversions follow.
times=$(python3 -c "
period = 1e9 / 24e6
stop = ($clocks + 2.5) * period
print(f'{stop:.3f}n', f'{min(stop, 64 * period):.3f}n', f'{64 * period:.3f}n', f'{88 * period:.3f}n', int(stop >= 88 * period))")
set -- $times
stop=$1; cal_stop=$2; conv_start=$3; conv_stop=$4; with_conversions=$5
conversion_lines=""
if [ "$with_conversions" -eq 1 ]; then
    conversion_lines="meas tran conversion_current avg vdd#branch from=$conv_start to=$conv_stop\\nlet conversion_uw = -1.2 * conversion_current * 1e6\\nprint conversion_uw"
fi

echo "preparing a run of $clocks clocks after reset release ($stop)"
sed -e "s|\$ROOT|$root|g" -e "s|STOP_TIME|$stop|g" -e "s|CAL_STOP|$cal_stop|g" \
    -e "s|CONVERSION_LINES|$conversion_lines|" "$root/benches/ctl_power.sp" > "$run/ctl_power.sp"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"

echo "running ngspice in $run"
cd "$run"
start=$(date +%s)
PDK=ihp-sg13g2 ngspice -b ctl_power.sp > ctl_power.log 2>&1 || { tail -n 30 ctl_power.log; exit 1; }
echo "cpu_seconds = $(( $(date +%s) - start ))"
grep -E "^(calibration_uw|conversion_uw)" ctl_power.log || { tail -n 30 ctl_power.log; exit 1; }
