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
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

.PHONY: all netlists logic stage tcltest signoff bench-times test clean

all: netlists logic

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -o $(CURDIR)/build/netlist $(CURDIR)/$<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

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

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory bench-times; \
	exit $$status

# wall time of each bench run, from its deck to its last log line, and their sum
bench-times:
	@echo "bench run times:"
	@total=0; \
	for run in $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))/spec/*/*/); do \
		test -f $$run/run.log || continue; \
		start=$$(stat -c %Y $$run/run.sp); \
		end=$$(stat -c %Y $$run/run.log); \
		printf "%6d s  %s\n" $$((end - start)) "$${run#build/signoff/}"; \
		total=$$((total + end - start)); \
	done; \
	printf "%6d.%d min  summed over every bench run\n" $$((total / 60)) $$((total % 60 / 6))

test: all tcltest signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
