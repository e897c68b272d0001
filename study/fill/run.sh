#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    fill capacitance at four corner-temperatures
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")"
root=../..

vcascode=${1:-0.85}
runs=extracted
[ "$vcascode" = 0.85 ] || runs=extracted-vbc$vcascode

corners="tt_27 tt_m40 ss_m40 ss_125"
cells="csl_inv_x1 csl_tap csl_fill_1 csl_fill_2 csl_fill_4 csl_fill_8"
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1

# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------
(cd "$root" && signoff extract signoff/zolin.toml $cells)
mkdir -p run/extracted
for cell in $cells; do
    cp "$root/build/extracted/$cell.spice" run/extracted/
done

# The deck ties the ports by position.
grep -qiE '^\.subckt +csl_inv_x1 +a +y +vdd +vss +vbp +vbc *$' run/extracted/csl_inv_x1.spice ||
    { echo "run.sh: extracted csl_inv_x1 ports are not A Y VDD VSS VBP VBC" >&2; exit 1; }
for cell in csl_tap csl_fill_1 csl_fill_2 csl_fill_4 csl_fill_8; do
    grep -qiE "^\.subckt +$cell +vdd +vss +vbp +vbc *\$" "run/extracted/$cell.spice" ||
        { echo "run.sh: extracted $cell ports are not VDD VSS VBP VBC" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
for corner in $corners; do
    folder=run/$runs/$corner
    mkdir -p "$folder"
    rm -f "$folder"/*.log
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    echo ".include ../../../cells.inc"       > "$folder/cells.inc"
    echo ".lib ../../../corners.lib $corner" > "$folder/corner.inc"
    echo ".param vcascode = $vcascode"      >> "$folder/corner.inc"
done

# ------------------------------------------------------------------------------
# Two corners at a time
# ------------------------------------------------------------------------------
# ngspice exits with 0 after an undefined vector, so the log is searched for
# errors and for figures without a value.
run_corner() {
    cd "run/$1/$2"
    if ! ngspice -b ../../../fillcap.sp > fillcap.log 2>&1; then
        echo "ngspice failed: $1 $2" >&2
        return 1
    fi
    if grep -qE '^Error|failed!|checkvalid' fillcap.log ||
       grep -E '^figure ' fillcap.log | grep -qvE '^figure [^ ]+ [-+]?[0-9.]+([eE][-+]?[0-9]+)?$'; then
        echo "run incomplete: $1 $2, see run/$1/$2/fillcap.log" >&2
        return 1
    fi
}
export -f run_corner
status=0
printf '%s\n' $corners | xargs -P 2 -n 1 bash -c 'run_corner "$0" "$1"' "$runs" ||
    status=1

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
figures="
vdd_minus_vbp_v     V   VDD - VBP
vdd_minus_vbc_v     V   VDD - VBC
cap_fill_1_vbp_ff   fF  VBP, csl_fill_1
cap_fill_1_vbc_ff   fF  VBC, csl_fill_1
cap_fill_2_vbp_ff   fF  VBP, csl_fill_2
cap_fill_2_vbc_ff   fF  VBC, csl_fill_2
cap_fill_4_vbp_ff   fF  VBP, csl_fill_4
cap_fill_4_vbc_ff   fF  VBC, csl_fill_4
cap_fill_8_vbp_ff   fF  VBP, csl_fill_8
cap_fill_8_vbc_ff   fF  VBC, csl_fill_8
cap_tap_vbp_ff      fF  VBP, csl_tap
cap_tap_vbc_ff      fF  VBC, csl_tap
"

echo "netlist extracted, VBC = VDD - $vcascode V"
for corner in $corners; do
    sed -n "s/^figure /$corner /p" run/"$runs"/"$corner"/fillcap.log 2>/dev/null || true
done | awk -v corners="$corners" -v figures="$figures" '
    $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { value[$1, $2] = $3 }
    END {
        count = split(corners, corner, " ")
        printf "%-20s %-3s", "figure", "unit"
        for (c = 1; c <= count; c++) printf " %9s", corner[c]
        printf "\n"
        missing = 0
        lines = split(figures, line, "\n")
        for (n = 1; n <= lines; n++) {
            if (split(line[n], field, " ") < 3) continue
            label = line[n]
            sub(/^ *[^ ]+ +[^ ]+ +/, "", label)
            printf "%-20s %-3s", label, field[2]
            for (c = 1; c <= count; c++) {
                if ((corner[c], field[1]) in value)
                    printf " %9.4g", value[corner[c], field[1]]
                else {
                    printf " %9s", "-"
                    missing = 1
                }
            }
            printf "\n"
        }
        exit missing
    }' || { echo "run.sh: figures missing" >&2; status=1; }
exit $status
