# ------------------------------------------------------------------------------
# Makefile    builds, tests and signs off the ZOLIN library
# ------------------------------------------------------------------------------

VENV    := .venv
PYTHON  := $(VENV)/bin/python
STAMP   := $(VENV)/.installed

.PHONY: all setup gds gv lef report model params design gv-study test block \
        signoff update-lef clean liberty verilog datasheet proof

JOBS ?= 2

all: gds gv lef report model

# -- environment ---------------------------------------------------------------
setup: $(STAMP)

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# -- views ---------------------------------------------------------------------
gds: $(STAMP)
	$(PYTHON) -m zolin.build gds

lef: gds
	$(PYTHON) -m zolin.build lef

# Variants of the Gv study, with their LEF, apart from the library's cells
gv: $(STAMP)
	$(PYTHON) -m zolin.build gv

report: $(STAMP)
	$(PYTHON) -m zolin.build report

# -- model ---------------------------------------------------------------------
# Rebuilt copies of the fitted parameters and of the design values, which
# signoff compares with the committed ones
model: $(STAMP)
	$(PYTHON) -m zolin.params --out build/params -j $(JOBS)
	$(PYTHON) -m zolin.procedure --out build/design/design_values.toml

params: $(STAMP)
	$(PYTHON) -m zolin.params --out build/params -j $(JOBS)
	cp build/params/sg13g2_lv.toml params/

design: $(STAMP)
	$(PYTHON) -m zolin.procedure

# -- timing views --------------------------------------------------------------
CELLS := csl_inv_x1 csl_buf_x2 csl2cmos_x1 csl_bias_ref csl_tap csl_fill_1 \
         csl_fill_2 csl_fill_4 csl_fill_8

liberty: gds
	signoff extract signoff/zolin.toml $(CELLS)
	$(PYTHON) -m zolin.characterise build/characterise --jobs $(JOBS)

verilog: $(STAMP)
	$(PYTHON) -m zolin.verilog lib/zolin_tt.lib lib/zolin_csl2cmos_tt.lib

# Reads the values of the last signoff run, which RUN names in the tables
RUN ?= signoff run signoff/zolin.toml at $(shell git rev-parse --short HEAD)

datasheet: $(STAMP)
	$(PYTHON) -m zolin.datasheet build/signoff/zolin/spec/values.csv --run "$(RUN)"

# -- proof ---------------------------------------------------------------------
# Margins at -40, 0, 27, 85 and 125 C: the last signoff run's values and the
# levels bench again at 0 and 85 C
proof: $(STAMP)
	mkdir -p build/proof
	signoff sim signoff/zolin.toml levels --at temp=0,85 -j $(JOBS) \
	    --out build/proof/sim > build/proof/sim.txt
	$(PYTHON) -m zolin.proof build/signoff/zolin/spec/values.csv \
	    build/proof/sim/spec/values.csv

# -- Gv study ------------------------------------------------------------------
gv-study: gds lef gv
	signoff sim signoff/zolin_gv.toml gv_levels -j $(JOBS)
	signoff sim signoff/zolin_gv.toml delay -j $(JOBS)
	$(PYTHON) -m zolin.gvstudy \
	    build/signoff/zolin_gv.sim.gv_levels/spec/values.csv \
	    build/signoff/zolin_gv.sim.delay/spec/values.csv --out doc \
	    --run "make gv-study at $$(git rev-parse --short HEAD)" -j $(JOBS)

# The committed LEF, and the block netlist and floorplan written from it, must
# equal the built ones, which signoff compares.
update-lef: lef
	cp build/lef/*.lef lef/
	$(PYTHON) -m zolin.block

# -- routed block --------------------------------------------------------------
KIT_TECH     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
KIT_TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
CELL_LEF     := $(abspath lef/zolin_site.lef $(wildcard lef/csl*.lef))
FLOW_THREADS ?= 2

block: gds
	mkdir -p build/block
	$(PYTHON) -m zolin.block --out build/flow
	FLOW_THREADS=$(FLOW_THREADS) openroad -exit -no_init \
	    -log build/block/openroad.log flow/block.tcl
	klayout -zz -r flow/def2gds.py \
	    -rd design=$(abspath build/block/zolin_block.def) \
	    -rd out=$(abspath build/block/zolin_block.gds) \
	    -rd lefs="$(KIT_TECH_LEF) $(CELL_LEF)" \
	    -rd layouts="$$(ls $(CURDIR)/build/gds/csl*.gds)" \
	    -rd layer_map=$(KIT_TECH)/sg13g2.map > build/block/def2gds.log \
	    || { cat build/block/def2gds.log; false; }
	cat build/block/def2gds.log
	$(PYTHON) -m zolin.block --report build/block/zolin_block.def \
	    build/block/openroad.log build/block/def2gds.log > build/block/report.txt
	cat build/block/report.txt

# -- checks --------------------------------------------------------------------
test: $(STAMP)
	$(PYTHON) -m pytest -q

signoff: all block
	signoff run signoff/zolin.toml

clean:
	rm -rf build
