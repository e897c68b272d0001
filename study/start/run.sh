#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    bias start-up candidates and the cases of the drawn slice
# ------------------------------------------------------------------------------
# run.sh VARIANT [mismatch]
#                  the bias bench on the schematic, with the csl_bias_ref of
#                  study/bias/netlist.py VARIANT in a scratch copy of the
#                  tree, and with mismatch the starts on 30 samples
# run.sh cases     the bias bench on the extracted cells, then the trips,
#                  the paused ramps and the mismatch starts of cases.py
# run.sh fast      after cases: the bias bench's decks of tt at -40 and
#                  125 C rerun at the fast corner (mos_ff, res_bcs, cap_bcs,
#                  dio_ff) and 1.32 V, which the locked corners leave out
# JOBS ngspice runs share the cores, one thread each.
set -euo pipefail
cd "$(dirname "$0")"
here=$(pwd)
root=$(cd ../.. && pwd)
jobs=${JOBS:-2}
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1

variant=${1:-}
if [ -z "$variant" ]; then
    echo "usage: run.sh VARIANT|cases|fast" >&2
    exit 2
fi

# ------------------------------------------------------------------------------
# Cases on the extracted cells
# ------------------------------------------------------------------------------
if [ "$variant" = cases ]; then
    mkdir -p run/cases
    (cd "$root" && signoff sim signoff/zolin.toml bias -j "$jobs" \
         --out "$here/run/cases/sim") > run/cases/sim.txt
    grep -E '^(bias|row) ' run/cases/sim.txt
    python3 cases.py run/cases/sim run/cases --jobs "$jobs" | tee run/cases/cases.txt
    exit 0
fi

# ------------------------------------------------------------------------------
# The bench at the fast corner, on the extracted cells of the cases run
# ------------------------------------------------------------------------------
if [ "$variant" = fast ]; then
    kit=$PDK_ROOT/$PDK/libs.tech/ngspice
    for temp in -40 125; do
        from=run/cases/sim/spec/bias/tt_temp_$temp
        if [ ! -f "$from/run.sp" ] || [ ! -f "$from/cells.spice" ]; then
            echo "run.sh: $from holds no bench deck; run 'run.sh cases' first" >&2
            exit 1
        fi
        to=run/fast/ff_temp_$temp
        rm -rf "$to"
        mkdir -p "$to"
        cp "$from/cells.spice" "$kit/.spiceinit" "$to/"
        sed -e 's/^\(\.lib .*cornerMOS[lh]v\.lib\) mos_tt$/\1 mos_ff/' \
            -e 's/^\(\.lib .*cornerRES\.lib\) res_typ$/\1 res_bcs/' \
            -e 's/^\(\.lib .*cornerCAP\.lib\) cap_typ$/\1 cap_bcs/' \
            -e 's/^\(\.lib .*cornerDIO\.lib\) dio_tt$/\1 dio_ff/' \
            -e 's/^\.param vdd=1\.2$/.param vdd=1.32/' \
            -e 's/^\* run at tt, 1\.2 V/* run at ff, 1.32 V/' \
            "$from/run.sp" > "$to/run.sp"
        for lib in "mos_ff" "res_bcs" "cap_bcs" "dio_ff" "vdd=1.32"; do
            if ! grep -q "$lib\$" "$to/run.sp"; then
                echo "run.sh: $to/run.sp: $lib was not set" >&2
                exit 1
            fi
        done
    done
    pids=()
    for temp in -40 125; do
        (cd run/fast/ff_temp_$temp && ngspice -b run.sp > run.log 2>&1) &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do
        wait "$pid" || { echo "run.sh: an ngspice run of the fast corner failed" >&2; exit 1; }
    done
    for temp in -40 125; do
        to=run/fast/ff_temp_$temp
        grep -E '^bias_[a-z_]+ = ' "$to/run.log" | sed "s/^/ff temp=$temp: /"
        python3 "$root/benches/bias_measure.py" "$to" | sed "s/^/ff temp=$temp: /"
    done
    exit 0
fi

# ------------------------------------------------------------------------------
# One candidate on the schematic
# ------------------------------------------------------------------------------
python3 ../bias/netlist.py "$variant" > /dev/null
tree=run/$variant/tree
rm -rf "$tree"
mkdir -p "$tree"
cp -r "$root/benches" "$root/cdl" "$root/signoff" "$root/zolin" "$tree/"
python3 ../bias/netlist.py "$variant" > "$tree/cdl/csl_bias_ref.cdl"
(cd "$tree" && signoff sim signoff/zolin.toml bias --schematic -j "$jobs" \
     --out "$here/run/$variant/sim") > "run/$variant/sim.txt" || true
if ! grep -q '^row bias_start_block' "run/$variant/sim.txt"; then
    echo "run.sh: signoff sim of $variant gave no start-up row, see run/$variant/sim.txt" >&2
    exit 1
fi
echo "variant $variant"
grep -E '^(bias|row) ' "run/$variant/sim.txt"
python3 cases.py "run/$variant/sim" "run/$variant" --only lines
if [ "${2:-}" = mismatch ]; then
    python3 cases.py "run/$variant/sim" "run/$variant" --jobs "$jobs" \
        --only mismatch
fi
