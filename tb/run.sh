#!/bin/sh
# Runs one block testbench at one corner: tb/run.sh DECK CORNER (for example tb/run.sh bbpd slow).
set -u

usage() {
    echo "usage: tb/run.sh tspc16|bbpd|refbuf|bias typical|slow|fast|slow_cold|fast_hot|slow_bcs|fast_wcs" >&2
    exit 2
}

[ $# -eq 2 ] || usage
deck=$1
corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)

# FIGURES EACH DECK MUST PRINT
case $deck in
    tspc16) figures="ratio_2g0 ratio_2g2 ratio_3g0 duty_pct outb_duty_pct skew_ps rise_ps fall_ps latency_min latency_max clock_to_out_ps power_uw" ;;
    bbpd) figures="offset_ps hysteresis_ps decision_20_ok decision_2_ok delay_2_ps delay_20_ps meta_window_fs hold_ok power_uw" ;;
    refbuf) figures="rise_ps fall_ps duty_pct delay_ps power_uw" ;;
    bias) figures="vbn_v iref_ua idco_ua itail_ua power_uw off_nw vbn_off_mv idco_off_na startup_ramp_ns startup_en_ns idco_peak_ua sense_mv" ;;
    *) usage ;;
esac

# CORNERS
# slow_cold and fast_hot are the crossings of process and temperature, slow_bcs and fast_wcs put
# the passives against the transistors.
case $corner in
    typical)   mos=mos_tt; res=res_typ; cap=cap_typ; temp=27;  vdd=1.2 ;;
    slow)      mos=mos_ss; res=res_wcs; cap=cap_wcs; temp=125; vdd=1.14 ;;
    fast)      mos=mos_ff; res=res_bcs; cap=cap_bcs; temp=-40; vdd=1.26 ;;
    slow_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; temp=-40; vdd=1.14 ;;
    fast_hot)  mos=mos_ff; res=res_bcs; cap=cap_bcs; temp=125; vdd=1.14 ;;
    slow_bcs)  mos=mos_ss; res=res_bcs; cap=cap_bcs; temp=125; vdd=1.14 ;;
    fast_wcs)  mos=mos_ff; res=res_wcs; cap=cap_wcs; temp=-40; vdd=1.26 ;;
    *) usage ;;
esac

source_deck=$root/tb/$deck.sp
[ -f "$source_deck" ] || { echo "run.sh: no deck $source_deck" >&2; exit 2; }
pdk_root=${PDK_ROOT:-/opt/pdk}
run=${RUN_ROOT:-/tmp/doglock_tb}/${deck}_$corner
rm -rf "$run"
mkdir -p "$run"

# WRAPPER
# The title line stays first, the corner follows it, and project includes resolve through a link
# to the repository's analog folder.
ln -s "$root/analog" "$run/analog"
{
    head -n 1 "$source_deck"
    echo ".lib cornerMOSlv.lib $mos"
    echo ".lib cornerRES.lib $res"
    echo ".lib cornerCAP.lib $cap"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    tail -n +2 "$source_deck"
} > "$run/run.sp"
cp "$pdk_root/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"

cd "$run" || exit 2
PDK_ROOT=$pdk_root PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
status=$?

# CHECKS
failed=0
if [ $status -ne 0 ]; then
    echo "run.sh: ngspice exited with $status (see $run/run.log)" >&2
    failed=1
fi
if grep -v "Error: measure" run.log | grep -q -i -E "^error|fatal|simulation\(s\) aborted|doAnalyses"; then
    echo "run.sh: ngspice reported an error (see $run/run.log)" >&2
    failed=1
fi
number='[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?'
for name in $figures; do
    line=$(grep -E "^$name = " run.log | tail -n 1)
    if ! echo "$line" | grep -q -E "^$name = $number\$"; then
        echo "run.sh: figure $name is missing or not a number" >&2
        failed=1
    else
        echo "$line"
    fi
done
echo "# $deck at $corner: $mos $res $cap, $temp C, $vdd V, log in $run"
exit $failed
