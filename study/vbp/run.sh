#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    every vbp study run behind results.rst
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")"
root=../..
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1

(cd "$root" && signoff extract signoff/zolin.toml csl_bias_ref csl_inv_x1 csl_tap \
    csl_fill_1 csl_fill_2 csl_fill_4 csl_fill_8)
mkdir -p run

# ------------------------------------------------------------------------------
# Bench as written, lines frozen in turn, solver and ramp checks
# ------------------------------------------------------------------------------
{
    python3 run.py base
    for line in static_vbp static_vbc line_vbc lines; do
        python3 run.py "frozen_$line" --frozen "$line"
    done
    for ramp in 300p 570p 1n; do
        python3 run.py "ramp_$ramp" --ramp "$ramp"
    done
    python3 run.py step_0.2n --step 0.2n
    python3 run.py reltol_1e-4 --reltol 1e-4
    python3 run.py reltol_1e-7 --reltol 1e-7
    python3 run.py edges
} > run/variants.txt

# ------------------------------------------------------------------------------
# Decoupling added for each x1 source
# ------------------------------------------------------------------------------
python3 run.py sweep --fill-vbp 0,10,20,25,30,40 --fill-vbc 0,5,10,12,15,20 > run/sweep.txt
python3 run.py sweep --ramp 570p --fill-vbp 0,10 --fill-vbc 0,5,12 > run/sweep_570p.txt
{
    python3 run.py fill_30_15 --fill-vbp 30 --fill-vbc 15
    python3 run.py mos_30_15 --mos-vbp 3/1 --mos-vbc 1.25/1
    python3 run.py rule --rule-fill
} > run/fill.txt

cat run/variants.txt run/sweep.txt run/sweep_570p.txt run/fill.txt
