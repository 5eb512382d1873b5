SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/honedslew.toml
CELLS := bias ota ota2 cmfb sc_int1 sc_int2 comparator clkgen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/ota.gds build/layout/cmfb.gds
PYTHON := python3

.PHONY: all netlists layout layout-png crossings modulator model agreement decimator flow datasheet test pytest signoff ota1-mismatch runtime converged fine-edges clean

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

# LAYOUT
# Magic exits 0 after an error in a script named on its command line, so the scripts are sourced
# inside a catch from standard input, and each GDS must be written afresh.
LAYOUT_SCRIPTS := design/layout/ota.tcl design/layout/cmfb.tcl

layout: $(LAYOUTS)

$(LAYOUTS) &: $(LAYOUT_SCRIPTS) design/layout/drawing.tcl design/layout/check.tcl
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	@for script in $(LAYOUT_SCRIPTS); do \
	  echo "if {[catch {source $$script} message]} {puts stderr \"error: \$$message\"; exit 1}"; done | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > build/layout/magic.log 2>&1 || \
	  { grep -h '^error' build/layout/magic.log; echo "error: Magic failed, see build/layout/magic.log"; exit 1; }
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "error: Magic wrote no $$gds"; exit 1; }; done
	@echo 'set cells {ota cmfb}; if {[catch {source ../../design/layout/check.tcl} message]} {puts stderr "error: $$message"; exit 1}' | \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) > check.log 2>&1) || \
	  { grep -h '^error' build/layout/check.log; echo "error: see build/layout/check.log"; rm -f $(LAYOUTS); exit 1; }
	@grep -h 'antenna violations$$' build/layout/check.log
	@PYTHONPATH=python $(PYTHON) -m honedslew.wiring build/layout/ota.spice --inputs \
	  --show sa:sb,xas:xbs,pa:pb,ta:tb,ya:yb,sda:sdb || { rm -f $(LAYOUTS); exit 1; }

layout-png: layout
	klayout -zz -r tools/layout_png.py -rd out=doc/ota_core_layout.png

# MAIN JOB
modulator: netlists layout
	signoff sim $(CONFIG) modulator --corner tt --samples 0

model: netlists layout
	signoff sim $(CONFIG) model --corner tt

agreement: netlists layout
	signoff sim $(CONFIG) agreement --corner tt --at input_fs=0

decimator:
	signoff sim $(CONFIG) decimator --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

# DATASHEET
# Tables and plots from the last signoff run of both configurations, in build/signoff unless RUN says.
RUN ?= build/signoff
datasheet:
	@test -n "$(LABEL)" || { echo 'error: name the run, for example make datasheet LABEL="the signoff run of CI on revision abc1234"'; exit 1; }
	$(PYTHON) tools/datasheet.py --run $(RUN) --label "$(LABEL)"

# TESTS
test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# Every configuration in signoff/, the locked limits files aside
# One job a core, at most six. With more long ngspice runs than cores each run waits on another and outlasts
# signoff's patience, and with eight at once on 8 cores each run takes half again as much CPU time as with two.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))
signoff: netlists layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run -j $(JOBS) $$config || exit 1; done

# RECORDED RUNS, OUTSIDE CI
ota1-mismatch: netlists layout
	@mkdir -p runs
	signoff sim $(CONFIG) ota1_mismatch --corner tt --samples 30 -j 2 | tee runs/ota1_mismatch.log
	PYTHONPATH=python $(PYTHON) -m honedslew.mismatch build/signoff/honedslew.sim.ota1_mismatch/spec/ota1_mismatch \
	  --csv runs/ota1_mismatch.csv | tee runs/ota1_mismatch.txt

# The short benches at the crossings are signed off in signoff/crossings.toml. signoff sim exits 1 when a
# row is missed, which is a result here, so completion is read from its last line.
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high

crossings: netlists layout
	@mkdir -p runs
	signoff sim tools/crossings.toml modulator --samples 0 --at input_fs=0.5 --corner $(CROSSINGS) -j 3 \
	  --out build/crossings/modulator > runs/crossings.log 2>&1 || true
	cat runs/crossings.log
	test "$$(grep -c '^Not a sign-off' runs/crossings.log)" = 1

runtime: netlists layout
	@mkdir -p runs
	tools/runtime.sh | tee runs/runtime.txt

converged: netlists layout
	@mkdir -p runs
	tools/converged.sh | tee runs/converged.txt

fine-edges: netlists layout
	@mkdir -p runs
	tools/fine_edges.sh | tee runs/fine_edges.txt

clean:
	rm -rf build
