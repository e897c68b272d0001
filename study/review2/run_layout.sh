#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_layout.sh    spike decks on the extracted x1 stage
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")"
root=../..

# extracted netlist
(cd "$root" && signoff extract signoff/zolin.toml csl_inv_x1)
mkdir -p run
sed 's/\bcsl_inv_x1\b/csl_inv_x1_layout/g' "$root/build/extracted/csl_inv_x1.spice" \
    > run/csl_inv_x1_layout.spice
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" run/

# one thread per run
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
cd run
for corner in tt ss cold; do
    ngspice -b "../spike_layout_$corner.sp" > "spike_layout_$corner.log" 2>&1
    mv spike_wave.txt "spike_layout_wave_$corner.txt"
done
