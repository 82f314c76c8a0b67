# spurtrim-sar: 10-bit 2 MS/s SAR ADC with trimmed feedthrough cancellation

SHELL := /bin/bash
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
# three quarters of the cores as signoff jobs, because each of dc_sweep's three jobs runs two
# ngspice processes at once and sets the length of the run
JOBS ?= $(shell expr $$(nproc) \* 3 / 4)
# make crossings runs dc_sweep at every crossing, so three eighths of the cores as jobs
CROSSING_JOBS ?= $(shell expr $$(nproc) \* 3 / 8)

.PHONY: all convert logic flow layout generated check-generated unit logic-test signoff test pending plots reltol-check tight-codes tight-tt tight-ff_hot trim records crossings clean

# conversion at the typical corner
all: convert

convert: logic flow
	signoff sim signoff/sar_adc.toml dc_sweep --corner $(CORNER) --out build/convert -j 1

# logic netlist for the decks
logic: build/logic/sar_logic.spice

build/logic/sar_logic.v: rtl/sar_logic.sv flow/synth_logic.tcl
	mkdir -p build/logic
	yosys -q -c flow/synth_logic.tcl

build/logic/sar_logic.spice: build/logic/sar_logic.v flow/logic_spice.tcl
	tclsh flow/logic_spice.tcl build/logic/sar_logic.v $@

# routed logic from the stock OpenROAD flow, with its timing reports; every run starts clean
FLOW_INPUTS := rtl/sar_logic.sv flow/config.mk flow/sar_logic.sdc flow/keep_cells.tcl \
	flow/timing_report.tcl flow/run_flow.tcl flow/logic_spice.tcl

flow: build/flow/sar_logic.spice

build/flow/sar_logic.spice: $(FLOW_INPUTS)
	tclsh flow/run_flow.tcl

# drawn sampling core, GDS under build/ only
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/sampler_core.gds

build/layout/sampler_core.gds: layout/sampler_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler_core.tcl </dev/null

# generated sources are committed; these rebuild and compare them
generated:
	tclsh spice/gen/cdac_array.tcl spice/cdac_array.spice

check-generated:
	mkdir -p build/generated
	tclsh spice/gen/cdac_array.tcl build/generated/cdac_array.spice
	diff -u spice/cdac_array.spice build/generated/cdac_array.spice

# own tests
unit:
	tclsh tests/all.tcl
	python3 -B -m unittest discover -s tests -p 'test_*.py'

logic-test: logic flow
	tclsh tests/logic/run.tcl rtl
	tclsh tests/logic/run.tcl gates
	tclsh tests/logic/run.tcl routed

# every configuration, whole, each as soon as what it simulates is built; the logs are
# printed when all have ended
signoff: $(CONFIGS:signoff/%.toml=signoff-%)
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff_$$name.log; \
	  [ "$$(cat build/signoff_$$name.status)" = 0 ] || status=1; \
	done; exit $$status

signoff-%: logic layout
	@mkdir -p build; rm -f build/signoff_$*.log build/signoff_$*.status
	@signoff run signoff/$*.toml -j $(JOBS) > build/signoff_$*.log 2>&1; echo $$? > build/signoff_$*.status

# the converter's decks simulate the routed logic
signoff-sar_adc: flow

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: check-generated unit logic-test layout flow pending signoff

# datasheet plots, from the last whole signoff run and the model records
plots:
	tclsh doc/plots/plots.tcl build/signoff/sar_adc build/signoff/model_records

# whole converter at ss_cold, timed, and against a tenfold tighter reltol
reltol-check: logic flow
	time signoff sim signoff/sar_adc.toml dc_sweep --corner ss_cold --out build/reltol/normal -j 1
	time signoff sim signoff/sar_adc.toml dc_sweep_tight --corner ss_cold --out build/reltol/tight -j 1

# dc_sweep_tight at tt and ff_hot, whose codes are recorded beside dc_sweep's
# (make -j2 tight-codes runs both at once)
tight-codes: tight-tt tight-ff_hot

tight-tt tight-ff_hot: logic layout flow
	signoff sim signoff/sar_adc.toml dc_sweep_tight --corner $(@:tight-%=%) --out build/tight/$(@:tight-%=%) -j 1

# production trim on the model, from block runs at one corner, then the model's tone
trim: layout
	signoff sim signoff/sar_adc.toml model_sndr --corner $(CORNER) --out build/trim -j 1

# long model records: full-code DNL and INL, a long spectrum, feedthrough over temperature
records: layout
	signoff run sweeps/model_records.toml -j $(JOBS)

# every block's shortest bench at the crossed corners, outside CI
crossings: logic layout flow
	signoff run sweeps/crossings.toml -j $(CROSSING_JOBS)

clean:
	rm -rf build
