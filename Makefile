# ------------------------------------------------------------------------------
# Makefile    builds, tests and signs off the ZOLIN library
# ------------------------------------------------------------------------------

VENV    := .venv
PYTHON  := $(VENV)/bin/python
STAMP   := $(VENV)/.installed

.PHONY: all setup gds lef report test signoff update-lef clean

all: gds lef report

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

report: $(STAMP)
	$(PYTHON) -m zolin.build report

# The committed LEF must equal the built one, which signoff compares.
update-lef: lef
	cp build/lef/*.lef lef/

# -- checks --------------------------------------------------------------------
test: $(STAMP)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/zolin.toml

clean:
	rm -rf build
