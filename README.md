# ZOLIN

ZOLIN is a library of current-steering logic (CSL) slices for the IHP SG13G2
process. A CSL slice draws a nearly constant supply current whatever its
input does, so digital control columns can sit beside data converters
without the supply spikes of static CMOS cells. Every slice is drawn by the
project's own gdstk code on a common row template.

## 1 Cells

The library holds the following cells at present.

| cell         | function | sites | notes                                          |
|--------------|----------|-------|------------------------------------------------|
| csl_inv_x1   | Y = !A   | 10    | M_P 8 um / 1 um under a cascode M_C 2 um / 0.13 um, Gv = 5 |
| csl_buf_x2   | Y = A    | 30    | an x1 stage into an x2 stage, current I + 2I   |
| csl2cmos_x1  | Y = A    | 33    | CSL levels in, full swing out; paired branches draw 2I in either state |
| csl_tap      | none     | 10    | NWell and substrate ties, VBP and VBC decoupling, Metal4 VBP and VBC stripes |
| csl_bias_ref | bias     | 335   | replica bias of VBP and VBC with start-up pull devices, one for each block; own well and substrate ties |
| csl_fill_N   | none     | 1, 2, 4, 8 | rails, wells and lines; VBP decoupling at 4 sites, VBP and VBC decoupling at 8 sites; one csl_fill_8 for every 24 logic sites |

The template, the fill cells and the decoupling rule are described in
doc/template.rst, the bias slice in doc/bias.rst, the levels and noise
margins in doc/levels.rst, and the supply spike, the bias lines of a
switching block and the static current in doc/quiet.rst. The generator
takes its design values from zolin/design_values.toml, which the design
procedure writes from the device parameters fitted to the kit's models
(doc/model.rst), and the open items are listed in signoff/pending. The
routed test block that uses every row cell is described in doc/block.rst.
Area, levels, static current and delay of every cell, and the toggle
rate of csl_inv_x1 and csl_buf_x2, are given in doc/datasheet.rst.

## 2 Requirements

The following tools must be on the machine.

| tool       | use                                                      |
|------------|----------------------------------------------------------|
| python3    | 3.11 or later, with venv                                 |
| make       | build and test targets                                   |
| signoff    | the project's sign-off command (DRC, LVS, extraction, LEF, abutment, benches) |
| ngspice    | the benches under benches/, run by signoff, and the studies under study/ |
| OpenROAD   | places and routes the test block (flow/block.tcl)        |
| KLayout    | merges the routed DEF with the cells' GDS (flow/def2gds.py) |
| IHP SG13G2 | the process kit under $PDK_ROOT (ihp-sg13g2)             |

gdstk 1.0.2 and pytest come from PyPI and are installed into .venv by the
Makefile. The rule-table test reads the kit's rule value file, so PDK_ROOT
must be set, and the flow tests run OpenROAD and KLayout.

## 3 Commands

Set up and build the library on a fresh machine:

    make

Run the tests:

    make test

`make block` places and routes the test block into build/block/, which
signoff's routed check reads. `make signoff` builds the library and the
block and runs `signoff run signoff/zolin.toml`. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the pending list, and the library is not signed off. `make update-lef`
copies the built LEF into lef/ after a layout change and writes the block's
netlist and floorplan in flow/ again from it.

`make params` fits the model's device parameters with ngspice and writes
params/sg13g2_lv.toml, and `make design` runs the design procedure and
writes zolin/design_values.toml. `make` rebuilds both into build/, where
signoff compares them with the committed files. `python -m zolin.model
build/signoff/zolin/spec/values.csv` compares the model with the levels
bench of a signoff run.

`make liberty` extracts the cells with `signoff extract` and characterises
them with ngspice at tt and ss into lib/, two Liberty files per corner, one
for the CSL cells and one for csl2cmos_x1 (doc/characterisation.rst).
`make verilog` writes the specify delays of verilog/ from the typical
Liberty, and `make datasheet` writes doc/datasheet.rst from the Liberty
files and the values of the last signoff run.

`make proof` reads the levels figures of the last signoff run and runs
the levels bench again at 0 and 85 °C, and prints NM_H, NM_L and the swing
with their margins at -40, 0, 27, 85 and 125 °C (doc/proof.rst).

The Gv study's ten variants are built into build/gds_gv/ by `make` and
signed off by `signoff run signoff/zolin_gv.toml`, which CI runs after the
library's configuration. `make gv-study` runs their benches at tt and ss,
-40, 27 and 125 °C and writes the study's tables and plots into doc/
(doc/gv_study.rst).
