# armstage build and test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

# xschem wants a writable user folder
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists logic layout stage tcltest signoff bench-times crossings model-sweep logic-bench flow layout-png schematic-png plots diagrams test clean

all: netlists logic layout

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -o $(CURDIR)/build/netlist $(CURDIR)/$<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# mdac_core with its leaves, the schematic that LVS compares the layout with
CORE_LEAVES := ota cmfb sw_input sw_feedback sw_top sw_reset sw_refp sw_refn
build/netlist/mdac_core_lvs.spice: netlist/mdac_core.spice $(patsubst %,build/netlist/%.spice,$(CORE_LEAVES))
	cat $(patsubst %,build/netlist/%.spice,$(CORE_LEAVES)) netlist/mdac_core.spice > $@.tmp
	mv $@.tmp $@

# draw mdac_core in Magic with the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl)
layout: build/layout/mdac_core.gds build/netlist/mdac_core_lvs.spice

build/layout/mdac_core.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/mdac_core.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no GDS for mdac_core"; tail -20 $(@D)/magic.log; exit 1; }
	$${PYTHON_EXE:-python3} scripts/fill_block_check.py $@ || { rm -f $@; exit 1; }

# picture of the drawn core for the documents
layout-png: build/layout/mdac_core.gds
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/mdac_core.gds doc/mdac_core_layout.png

# pictures of the redrawn leaf schematics
schematic-png: netlists
	tclsh scripts/schematic_png.tcl

# Datasheet plots from the bench folders of one `signoff run signoff/armstage.toml`, named
# by RUN_NAME in their titles. The residue error overlays the function bench's corners.
RUN ?= build/signoff/armstage/spec
RUN_NAME ?= the run in $(RUN)
LINEARITY_SAMPLE ?= tt_sample_1
FUNCTION_CORNERS := tt ss_cold ss_hot ff_hot
plots: diagrams
	tclsh scripts/plot_residue.tcl -source "extracted MDAC core, function bench at tt, $(RUN_NAME)" \
		$(RUN)/function/tt/conversions.txt doc/img/residue.png
	tclsh scripts/plot_residue_error.tcl -source "extracted MDAC core, function bench, $(RUN_NAME)" \
		$(foreach corner,$(FUNCTION_CORNERS),$(corner) $(RUN)/function/$(corner)/conversions.txt) \
		doc/img/residue_error.png
	tclsh scripts/plot_linearity.tcl -source "model, linearity bench at $(LINEARITY_SAMPLE), $(RUN_NAME)" \
		$(RUN)/linearity/$(LINEARITY_SAMPLE)/linearity.txt doc/img/linearity.png
	tclsh scripts/plot_spectrum.tcl -source "model with noise, spectrum bench at tt, $(RUN_NAME)" \
		$(RUN)/spectrum/tt/spectrum.txt doc/img/spectrum.png

# block and clock diagrams of the datasheet
diagrams:
	tclsh scripts/plot_diagrams.tcl doc/img/blocks.png doc/img/clocks.png

logic: build/netlist/test_seq.spice

build/netlist/test_seq.spice: rtl/test_seq.sv scripts/synth_test_seq.ys scripts/gates_to_spice.tcl
	@mkdir -p build/logic build/netlist
	TMPDIR=/tmp yosys -q -s scripts/synth_test_seq.ys
	tclsh scripts/gates_to_spice.tcl build/logic/test_seq.v test_seq > $@.tmp
	mv $@.tmp $@

# the stage at typical, on transistors
stage: all
	signoff sim signoff/armstage.toml function --corner tt

tcltest:
	tclsh tests/all.tcl

# Run the configurations, each line tagged with its name, then repeat each verdict. A
# configuration's exit status is kept in a file because a pipe would hide it. On 8 cores or
# more they run side by side, with a quarter of the cores for the drawn core; on fewer they
# run one after another with every core each, the stage first, because a share of one core
# would sit idle once the drawn core's runs were done. They never ask for more cores than
# the machine has, which would stretch every bench's run time.
CORES := $(shell nproc)
ifeq ($(shell test $(CORES) -ge 8 && echo wide),wide)
JOBS_mdac_core := $(shell echo $$(( $(CORES) / 4 )))
JOBS_armstage := $(shell echo $$(( $(CORES) - $(CORES) / 4 )))
ONE_AT_A_TIME :=
else
JOBS_mdac_core := $(CORES)
JOBS_armstage := $(CORES)
ONE_AT_A_TIME := wait;
endif

signoff: all
	@mkdir -p build && rm -f $(patsubst signoff/%.toml,build/%.status,$(CONFIGS))
	@for entry in $(foreach config,$(CONFIGS),$(config):$(or $(JOBS_$(basename $(notdir $(config)))),$(CORES))); do \
		config=$${entry%%:*}; \
		jobs=$${entry##*:}; \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config -j $$jobs"; \
		{ signoff run $$config -j $$jobs; echo $$? > build/$$name.status; } 2>&1 | sed -u "s/^/[$$name] /" & \
		$(ONE_AT_A_TIME) \
	done; \
	wait; \
	$(MAKE) --no-print-directory bench-times; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		code=$$(cat build/$$name.status 2>/dev/null || echo missing); \
		echo "signoff run $$config: exit $$code"; \
		test "$$code" = 0 || status=1; \
	done; \
	exit $$status

# Run time of each bench run, its planted-fault reruns too, and their sum. A run is timed
# from the creation of its log to the log's last change, because signoff writes a run's
# deck when the run is queued, before it gets a core.
BENCH_RUNS = $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))/spec/*/*/ \
	build/signoff/$(basename $(notdir $(config)))/faults/*/run/spec/*/*/)
bench-times:
	@echo "bench run times:"
	@total=0; untimed=0; \
	for run in $(BENCH_RUNS); do \
		if test -f $$run/run.log; then log=$$run/run.log; \
		elif test -f $$run/command.log; then log=$$run/command.log; \
		else continue; fi; \
		created=$$(stat -c %W $$log); \
		if test "$$created" = 0 || test "$$created" = "-"; then \
			printf "  unknown  %s (the file system keeps no creation time)\n" "$${run#build/signoff/}"; \
			untimed=$$((untimed + 1)); continue; \
		fi; \
		seconds=$$(( $$(stat -c %Y $$log) - created )); \
		printf "%6d s  %s\n" $$seconds "$${run#build/signoff/}"; \
		total=$$((total + seconds)); \
	done; \
	printf "%6d.%d min  summed over every timed bench run\n" $$((total / 60)) $$((total % 60 / 6)); \
	if test $$untimed -gt 0; then echo "the sum leaves out $$untimed runs that could not be timed"; fi

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	set -o pipefail; signoff run sweeps/crossings.toml --only spec -v | tee build/crossings.log

# the model's linearity over many mismatch samples, outside CI
SWEEP_SAMPLES ?= 200
model-sweep: all
	set -o pipefail; signoff sim signoff/armstage.toml linearity --corner tt --samples $(SWEEP_SAMPLES) \
		-j $(CORES) --out build/model_sweep | tee build/model_sweep.log
	set -o pipefail; tclsh scripts/sweep_yield.tcl build/model_sweep/spec/values.csv dnl 0.5 inl 1.0 \
		| tee -a build/model_sweep.log

# test_seq in Icarus around the model, and through the kit's OpenROAD flow
logic-bench:
	mkdir -p build/logic_bench && SIGNOFF_DIR=$(CURDIR)/build/logic_bench tclsh scripts/logic_bench.tcl

flow:
	mkdir -p build/flow && SIGNOFF_DIR=$(CURDIR)/build/flow tclsh scripts/flow.tcl

test: all tcltest signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
