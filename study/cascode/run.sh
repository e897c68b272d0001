#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    cascode decks at four corner-temperatures
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")"
root=../..

netlist=${1:-}
vcascode=${2:-0.85}
case "$netlist" in
    schematic|extracted) ;;
    *) echo "usage: run.sh schematic|extracted [VDD - VBC]" >&2; exit 2 ;;
esac
runs=$netlist
[ "$vcascode" = 0.85 ] || runs=$netlist-vbc$vcascode

corners="tt_27 tt_m40 ss_m40 ss_125"
decks="static vdsat spike charge headroom tapcap"
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1

# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------
if [ "$netlist" = extracted ]; then
    (cd "$root" && signoff extract signoff/zolin.toml csl_inv_x1 csl_tap)
    mkdir -p run/extracted
    cp "$root/build/extracted/csl_inv_x1.spice" "$root/build/extracted/csl_tap.spice" run/extracted/

    # The decks tie the ports by position and probe the inner node X.
    grep -qiE '^\.subckt +csl_inv_x1 +a +y +vdd +vss +vbp +vbc *$' run/extracted/csl_inv_x1.spice ||
        { echo "run.sh: extracted csl_inv_x1 ports are not A Y VDD VSS VBP VBC" >&2; exit 1; }
    grep -qiE '^[^*].*[[:space:]]x([[:space:]]|$)' run/extracted/csl_inv_x1.spice ||
        { echo "run.sh: extracted csl_inv_x1 has no node X" >&2; exit 1; }
fi

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
for corner in $corners; do
    folder=run/$runs/$corner
    mkdir -p "$folder"
    rm -f "$folder"/*.log
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    echo ".include ../../../$netlist.inc"    > "$folder/slice.inc"
    echo ".lib ../../../corners.lib $corner" > "$folder/corner.inc"
    echo ".param vcascode = $vcascode"      >> "$folder/corner.inc"
done

# ------------------------------------------------------------------------------
# Two corners at a time
# ------------------------------------------------------------------------------
run_corner() {
    cd "run/$1/$2"
    failed=0
    for deck in $3; do
        ngspice -b "../../../$deck.sp" > "$deck.log" 2>&1 ||
            { echo "ngspice failed: $1 $2 $deck" >&2; failed=1; }
    done
    return $failed
}
export -f run_corner
status=0
printf '%s\n' $corners | xargs -P 2 -n 1 bash -c 'run_corner "$0" "$2" "$1"' "$runs" "$decks" ||
    status=1

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
# The saturation voltages always come from the schematic (vdsat.sp), as the
# extracted devices cannot be named. The margins on the extracted netlist
# therefore pair its node voltages with the schematic's saturation voltages.
figures="
i_high_ua           uA  I, output high
i_low_ua            uA  I, output low
spread_pct          %   static spread
vbp_v               V   VBP
vbc_v               V   VBC
voh_v               V   V_OH
vol_v               V   V_OL
x_high_v            V   X, output high
x_low_v             V   X, output low
spike_fall_rated    I   spike, falling output, rated load
spike_rise_rated    I   spike, rising output, rated load
spike_fall_single   I   spike, falling output, fan-out one
spike_rise_single   I   spike, rising output, fan-out one
fall_time_ns_rated  ns  fall time 10-90 %, rated load
rise_time_ns_rated  ns  rise time 10-90 %, rated load
fall_time_ns_single ns  fall time 10-90 %, fan-out one
rise_time_ns_single ns  rise time 10-90 %, fan-out one
charge_vbp_fall_fc  fC  charge sent into VBP, falling output
charge_vbp_rise_fc  fC  charge sent into VBP, rising output
charge_vbc_fall_fc  fC  charge sent into VBC, falling output
charge_vbc_rise_fc  fC  charge sent into VBC, rising output
cap_vbp_ff          fF  VBP capacitance of one slice
cap_vbc_ff          fF  VBC capacitance of one slice
step_vbp_fall_mv    mV  VBP step on that capacitance, falling output
step_vbp_rise_mv    mV  VBP step on that capacitance, rising output
step_vbc_fall_mv    mV  VBC step on that capacitance, falling output
step_vbc_rise_mv    mV  VBC step on that capacitance, rising output
headroom_voh_v      V   V_OH, headroom deck
knee_v              V   V_knee, 5 % below I
headroom_mv         mV  headroom V_knee - V_OH
vsd_mp_v            V   V_SD of M_P, output high
vdsat_mp_v          V   V_DSAT of M_P (vdss, schematic)
margin_mp_mv        mV  V_SD - V_DSAT of M_P
vsd_mc_v            V   V_SD of M_C, output high
vdsat_mc_v          V   V_DSAT of M_C (vdss, schematic)
margin_mc_mv        mV  V_SD - V_DSAT of M_C
cap_tap_vbp_ff      fF  VBP capacitance of one csl_tap
cap_tap_vbc_ff      fF  VBC capacitance of one csl_tap
"

echo "netlist $netlist, VBC = VDD - $vcascode V"
for corner in $corners; do
    for log in run/"$runs"/"$corner"/*.log; do
        sed -n "s/^figure /$corner /p" "$log"
    done
done | awk -v corners="$corners" -v figures="$figures" '
    $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { value[$1, $2] = $3 }
    END {
        count = split(corners, corner, " ")
        for (c = 1; c <= count; c++) {
            k = corner[c]
            if ((k, "vsd_mp_v") in value && (k, "vdsat_mp_v") in value)
                value[k, "margin_mp_mv"] = 1000 * (value[k, "vsd_mp_v"] - value[k, "vdsat_mp_v"])
            if ((k, "vsd_mc_v") in value && (k, "vdsat_mc_v") in value)
                value[k, "margin_mc_mv"] = 1000 * (value[k, "vsd_mc_v"] - value[k, "vdsat_mc_v"])
        }
        printf "%-48s %-3s", "figure", "unit"
        for (c = 1; c <= count; c++) printf " %9s", corner[c]
        printf "\n"
        lines = split(figures, line, "\n")
        for (n = 1; n <= lines; n++) {
            if (split(line[n], field, " ") < 3) continue
            label = line[n]
            sub(/^ *[^ ]+ +[^ ]+ +/, "", label)
            printf "%-48s %-3s", label, field[2]
            for (c = 1; c <= count; c++) {
                if ((corner[c], field[1]) in value)
                    printf " %9.4g", value[corner[c], field[1]]
                else
                    printf " %9s", "-"
            }
            printf "\n"
        }
    }'
exit $status
