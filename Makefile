SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/honedslew.toml
CELLS := bias ota cmfb sc_int1 sc_int2 comparator clkgen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON := python3

.PHONY: all netlists modulator test pytest signoff ota1-mismatch runtime converged clean

all: netlists modulator

# NETLISTS
# xschem exits 1 without a netlist where HOME has no .xschem, and many runs started in one
# second need the in-memory undo.
netlists: $(NETLISTS)

build/xschem/%.spice: design/xschem/%.sch $(wildcard design/xschem/*.sym) $(wildcard design/xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/design/xschem' \
	  -o $(CURDIR)/build/xschem $<
	@test -s $@ || { echo "error: xschem wrote no $@"; exit 1; }

# MAIN JOB
modulator: netlists
	signoff sim $(CONFIG) modulator --corner tt --samples 0

# TESTS
test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# Every configuration in signoff/, the locked limits files aside
signoff: netlists
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done

# RECORDED RUNS, OUTSIDE CI
ota1-mismatch: netlists
	@mkdir -p runs
	signoff sim $(CONFIG) ota1_mismatch --corner tt --samples 30 -j 2 | tee runs/ota1_mismatch.log
	PYTHONPATH=python $(PYTHON) -m honedslew.mismatch build/signoff/honedslew.sim.ota1_mismatch/spec/ota1_mismatch \
	  --csv runs/ota1_mismatch.csv | tee runs/ota1_mismatch.txt

runtime: netlists
	@mkdir -p runs
	tools/runtime.sh | tee runs/runtime.txt

converged: netlists
	@mkdir -p runs
	tools/converged.sh | tee runs/converged.txt

clean:
	rm -rf build
