# viepipe: stage 1 of a 10-bit, 2 MS/s pipelined ADC with harmonic distortion correction (IHP SG13G2)

SHELL := /bin/bash
PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CONFIG := signoff/viepipe.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SCHEMATICS := $(wildcard xschem/*.sch)
CELLS := $(notdir $(SCHEMATICS:.sch=))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup netlists crossings mismatch plots stage1 test pytest signoff pending times records race timing metastable decision reference powerup supply slowramp trim clean
.DELETE_ON_ERROR:

all: netlists

# packages from Debian and PyPI; the EDA tools (xschem, ngspice, Magic, KLayout, Icarus, Verilator, Yosys,
# OpenROAD and its flow scripts, signoff) and the kit come with the machine
setup:
	@for tool in xschem ngspice magic klayout iverilog verilator yosys openroad signoff; do command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "setup: no ihp-sg13g2 kit under $(PDK_ROOT)"; exit 1; }
	@test -f $(FLOW_HOME)/Makefile -a -d $(FLOW_HOME)/platforms/ihp-sg13g2 || { echo "setup: no OpenROAD flow scripts with ihp-sg13g2 in $(FLOW_HOME)"; exit 1; }
	@command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq patch; }
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(HOME)/.xschem

# xschem netlists of every cell
netlists: $(NETLISTS)

# undo in memory: xschem runs that start together otherwise fail or cut a netlist short
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc

# A netlist holds the subcells it instantiates, so it depends on every schematic.
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q 'IS MISSING' $@ && { echo "$@: a symbol is missing"; rm -f $@; exit 1; } || true
	@tail -n 1 $@ | grep -q '^\.end' || { echo "$@: netlist cut off"; rm -f $@; exit 1; }

# main job: the whole stage on transistors at the typical corner, with the drawn ra
stage1: setup netlists layout
	signoff sim $(CONFIG) stage1 --corner tt

# layout of ra, drawn by Magic; KLayout then adds the EXTBlock layer that Magic leaves out of rppd
.PHONY: layout
layout: build/layout/ra.gds build/layout/loads/ref_ladder.spice build/layout/loads/strongarm.spice

# undrawn cells that ra_loop loads the drawn ra with, netlisted as subcircuits for signoff/ra.toml
build/layout/loads/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/layout/loads $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/layout/loads -N $*.spice $<
	@grep -q 'IS MISSING' $@ && { echo "$@: a symbol is missing"; rm -f $@; exit 1; } || true
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

build/layout/ra.gds: layout/ra.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ra.tcl </dev/null
	@test -s $@ || { echo "$@: Magic wrote no layout"; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# The CPU time of every bench run is read from /proc while signoff runs.
test: setup netlists layout
	$(PYTHON) -m pytest -q tests
	@rm -f build/cputime.csv; $(PYTHON) -m viepipe.cputime watch build/cputime.csv & watcher=$$!; \
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	kill $$watcher; wait $$watcher; \
	$(MAKE) --no-print-directory times pending || status=1; exit $$status

# wall and CPU minutes of every bench and corner of the last signoff run
times:
	@$(PYTHON) -m viepipe.cputime report build/cputime.csv

# datasheet plots of ra at tt (residue transfer and loop gain, schematic and extracted layout), of the model
# at tt and fast_hot (correction and spectrum) and the picture of the layout; matplotlib is needed for these alone
plots: setup netlists layout
	$(PYTHON) -m pip install -q matplotlib
	signoff sim $(CONFIG) ra_linearity ra_loop --corner tt --schematic --out build/plots/schematic
	signoff sim $(CONFIG) ra_linearity ra_loop --corner tt --out build/plots/extracted
	signoff sim $(CONFIG) model --corner tt,fast_hot -j 2 --out build/plots/model
	$(PYTHON) doc/plots.py \
	    --model "tt" build/plots/model/spec/model/tt \
	    --model "fast_hot" build/plots/model/spec/model/fast_hot \
	    --residue "schematic, tt" build/plots/schematic/spec/ra_linearity/tt/ra_linearity.txt \
	    --residue "extracted, tt" build/plots/extracted/spec/ra_linearity/tt/ra_linearity.txt \
	    --loop "schematic, tt" build/plots/schematic/spec/ra_loop/tt/ra_loop.txt \
	    --loop "extracted, tt" build/plots/extracted/spec/ra_loop/tt/ra_loop.txt
	klayout -zz -r layout/plot.py -rd gds=build/layout/ra.gds -rd png=doc/ra_layout.png

# runs recorded once outside CI, for the design review and the datasheet
RECORDS := benches/records.toml

race: setup netlists
	signoff sim $(RECORDS) stage1_race --corner tt --at tedge=0,1e-9,3e-9 -j 3

timing: setup netlists
	time signoff sim $(RECORDS) stage1_timing --corner slow_cold

metastable: setup netlists
	signoff sim $(RECORDS) stage1_metastable --corner slow_cold

decision: setup netlists
	signoff sim $(RECORDS) cmp_decision --corner slow_cold

# every block's shortest benches with passives against transistors, and mismatch where matching matters
CROSSING_BENCHES := blk_clockgen blk_bootstrap blk_dac cmp_decision cmp_offset ra_loop ra_startup ra_linearity

crossings: setup netlists
	signoff sim $(RECORDS) $(CROSSING_BENCHES) --corner slow_cold_bcs,fast_hot_wcs --samples 0 -j 4 --out build/records/crossings

mismatch: setup netlists
	signoff sim $(RECORDS) ra_linearity stage1 --corner tt -j 8 --out build/records/mismatch

# references through a higher source resistance and smaller decoupling, for the datasheet's ports table
REFERENCE_RESISTANCE ?= 30,50,100,200,300
REFERENCE_DECOUPLING ?= 100p,1n

reference: setup netlists layout
	signoff sim $(RECORDS) stage1_reference --corner tt --at rref=$(REFERENCE_RESISTANCE) --at cref=$(REFERENCE_DECOUPLING) \
	    -j 8 --out build/records/reference

# power-up with the clock running at the coldest and hottest low-supply corners, and a supply step
powerup: setup netlists layout
	signoff sim $(RECORDS) stage1_powerup --corner slow_cold,fast_hot -j 2 --out build/records/powerup

supply: setup netlists layout
	signoff sim $(RECORDS) stage1_supply --corner tt,fast_hot -j 2 --out build/records/supply

# the common-mode loop's start with a 1 ms supply ramp, at tt
slowramp: setup netlists layout
	signoff sim $(RECORDS) ra_cm_startup_slow_ramp --corner tt --out build/records/slowramp

records: race timing metastable decision reference powerup supply slowramp
	signoff sim $(RECORDS) ra_loop --corner tt,slow --at standin=0
	signoff sim $(RECORDS) cmp_offset17 --corner tt --samples 30

# trim words at 27 C and 1.2 V on each process, into doc/trim_words.csv and the datasheet table beside it;
# the harness is built once first
trim: setup netlists layout
	$(PYTHON) -c 'from viepipe import logic; logic.build()'
	signoff sim $(RECORDS) trim --corner trim_tt,trim_ss,trim_ff -j 3 --out build/records/trim
	$(PYTHON) -m viepipe.trim collect build/records/trim --out doc/trim_words.csv

clean:
	rm -rf build
