# Veetra build, benches and sign-off

CELLS := lna_stage lna_bias lna_fastcharge lna_buffer
BENCHES := ac noise stability supply currents wake loop model sequencer flow
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON := python3
PYTHON_EXE ?= python3

# Transformer: 5 nH primary, 2.03 nH secondary, k 0.29, tank QL 3.5
XFMR_ARGS := --freq 2.44e9 --inductance 5n --ratio 0.637 --k 0.29 --q 10 --tank-q 3.5

# The same model with the kit's metal5 tc1 on both windings, for the noise_windings bench
XFMR_WINDING_TC1 := 3.5e-3

NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUT_CELLS := $(filter-out draw resistance,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))

.PHONY: all deps netlists layout estimated estimated-corners pictures xfmr rtl build benches crossings two-tone sequencer flow datasheet check test signoff clean

all: build benches

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

build: deps netlists layout estimated xfmr rtl

netlists: $(NETLISTS)

# xschem exits without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	test -s $@

# Each drawn cell is one Magic script, with the drawing helpers of
# layout/draw.tcl and the estimate helpers of layout/resistance.tcl, run in
# build/layout, where it saves
# CELL.mag with its kit devices and writes CELL.gds. Magic exits 0 after an
# error in the script, so a missing output is what fails the build.
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds build/layout/%.mag: layout/%.tcl layout/draw.tcl layout/resistance.tcl
	mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.mag
	cd build/layout && { magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
	    && test -s $*.gds && test -s $*.mag; } || { tail -20 $*.log; exit 1; }

# Estimated netlists: Magic's capacitance-only extraction of each drawn cell
# with the gate, contact and route resistance of its .res, which the cell's
# script writes, inserted as ideal resistors. The configurations name these
# netlists as extracted, and signoff extract copies that file in place of
# extracting, so the extraction empties the variable that names it.
estimated: $(LAYOUT_CELLS:%=build/estimated/%.spice)

build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* -D estimated= --to build/extracted > build/layout/$*.extract.log 2>&1 \
	    || { tail -20 build/layout/$*.extract.log; exit 1; }
	test -s $@

# The cell's script writes its .res with its .gds
ESTIMATE = $(PYTHON) -m veetra.resistance build/extracted/$*.spice build/layout/$*.res --cell $*

build/estimated/%.spice: build/extracted/%.spice build/layout/%.gds veetra/resistance.py
	$(ESTIMATE) --out $@

# The same netlists with the estimates at the low and typical res corners,
# for the crossings at those corners; the sign-off runs the high ones
estimated-corners: $(foreach res,low typical,$(LAYOUT_CELLS:%=build/estimated_$(res)/%.spice))

build/estimated_low/%.spice: build/extracted/%.spice build/layout/%.gds veetra/resistance.py
	$(ESTIMATE) --res low --out $@

build/estimated_typical/%.spice: build/extracted/%.spice build/layout/%.gds veetra/resistance.py
	$(ESTIMATE) --res typical --out $@

.SECONDARY: $(LAYOUT_CELLS:%=build/extracted/%.spice)

pictures: layout
	mkdir -p doc/layout
	for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/layout/$$cell.png || exit 1; \
	done

# Built next to the committed model, from a folder where --out reads the same,
# so that the first lines agree
xfmr: build/spice/lna_xfmr.spice build/spice/lna_xfmr_tc.spice

build/spice/lna_xfmr.spice: veetra/xfmr.py veetra/units.py Makefile
	mkdir -p build/spice
	cd build && PYTHONPATH=$(CURDIR) $(PYTHON) -m veetra.xfmr $(XFMR_ARGS) --out spice/lna_xfmr.spice > spice/lna_xfmr.txt

build/spice/lna_xfmr_tc.spice: veetra/xfmr.py veetra/units.py Makefile
	mkdir -p build/spice
	cd build && PYTHONPATH=$(CURDIR) $(PYTHON) -m veetra.xfmr $(XFMR_ARGS) --winding-tc1 $(XFMR_WINDING_TC1) \
	    --out spice/lna_xfmr_tc.spice > spice/lna_xfmr_tc.txt

# Copies fresh models over the committed ones after a change of XFMR_ARGS
xfmr-update: build/spice/lna_xfmr.spice build/spice/lna_xfmr_tc.spice
	cp build/spice/lna_xfmr.spice spice/lna_xfmr.spice
	cp build/spice/lna_xfmr_tc.spice spice/lna_xfmr_tc.spice

rtl: build/rtl/lna_seq.vvp

build/rtl/lna_seq.vvp: rtl/lna_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -s lna_seq -o $@ $<

# One run of each bench at typical, BENCH_JOBS at once, and the table of their
# figures. Every bench writes its own run folder, so they can share the machine.
# Each runs its mismatch samples on one core (signoff's -j 1), so BENCH_JOBS
# also bounds the simulators running at once. The sub-make keeps going past a
# failed bench so that the others finish, and then fails the target.
BENCH_JOBS ?= 4

# wake is the longest bench, so it starts first
BENCH_RUNS := $(addprefix bench-,wake $(filter-out wake,$(BENCHES)))
BENCH_FILES := $(foreach bench,$(BENCHES),build/bench_$(bench).log build/bench_$(bench).seconds build/bench_$(bench).result)

benches: build
	rm -f build/results_tt.txt build/bench_seconds.txt $(BENCH_FILES)
	@$(MAKE) -f $(firstword $(MAKEFILE_LIST)) --no-print-directory -k -j$(BENCH_JOBS) $(BENCH_RUNS); status=$$?; \
	touch build/results_tt.txt build/bench_seconds.txt; \
	failed=; \
	for bench in $(BENCHES); do \
	    if [ -f build/bench_$$bench.result ]; then cat build/bench_$$bench.result >> build/results_tt.txt; else failed="$$failed $$bench"; fi; \
	    if [ -f build/bench_$$bench.seconds ]; then tail -1 build/bench_$$bench.seconds >> build/bench_seconds.txt; fi; \
	done; \
	cat build/results_tt.txt; \
	if [ -n "$$failed" ]; then echo "benches failed:$$failed"; exit 1; fi; \
	exit $$status

.PHONY: $(BENCH_RUNS)

# MAKEFLAGS is cleared for the bench, because the flow bench runs the OpenROAD
# flow's own make, which fails under this make's -k and job server.
$(BENCH_RUNS): bench-%:
	@echo "bench $* started"
	@MAKEFLAGS= MFLAGS= /usr/bin/time -f "$* %e s" -o build/bench_$*.seconds \
	    signoff sim -j 1 signoff/lna.toml $* --corner tt > build/bench_$*.log 2>&1; status=$$?; \
	seconds=$$(tail -1 build/bench_$*.seconds | cut -d' ' -f2-); \
	if [ $$status -eq 0 ] && grep "^$* tt:" build/bench_$*.log > build/bench_$*.result; then \
	    echo "bench $* done in $$seconds"; \
	else \
	    rm -f build/bench_$*.result; \
	    printf '%s\n%s\n' "bench $* FAILED after $$seconds (signoff exited $$status), end of build/bench_$*.log:" \
	        "$$(tail -20 build/bench_$*.log | sed 's/^/    $*: /')"; \
	    exit 1; \
	fi

# Every bench at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: build estimated-corners
	$(PYTHON) -m veetra.crossings

# Two-tone transient on the extracted cells at CORNERS (tt and ss_cold unless given), outside CI;
# writes doc/linearity.rst from every corner's record in build/two_tone/
two-tone: build
	$(PYTHON) -m veetra.twotone $(if $(CORNERS),--corners $(CORNERS))

# The sequencer's testbench and reset test in Icarus
sequencer:
	mkdir -p build/sequencer
	SIGNOFF_DIR=$(CURDIR)/build/sequencer $(PYTHON) -m veetra.sequencer

# The kit's stock OpenROAD flow on the sequencer, with its slack and route violations
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) -m veetra.flow

# Plots and doc/datasheet.rst from the last signoff run of signoff/lna.toml; starts no run
datasheet: deps
	$(PYTHON) -m veetra.plots
	$(PYTHON) -m veetra.datasheet

test: deps
	$(PYTHON) -m pytest -q tests

signoff: build
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    signoff run $$config || exit 1; \
	done

check: build test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
