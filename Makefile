BUILD ?= build
PYTHON ?= python3
XSCHEM ?= xschem
JOBS ?= $(shell nproc)

LEAVES := ensora_boost ensora_comparator ensora_replica_bias ensora_phase ensora_enable
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(LEAVES))
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_TARGETS := $(patsubst signoff/%.toml,signoff-%,$(filter-out %.limits.toml,$(CONFIGS)))
MAIN_CONFIG := signoff/ensora.toml

.PHONY: all netlist layout picture rtl build flow records run test pending pytest signoff crossings clean
all: build

include rtl/rtl.mk

netlist: $(NETLISTS) $(BUILD)/netlist/ensora_boost_estimated.spice $(BUILD)/netlist/ensora_comparator_observer.spice
layout: $(BUILD)/layout/ensora_boost.gds $(BUILD)/layout/ensora_comparator.gds
rtl: $(BUILD)/rtl/ensora_ctrl.vvp
build: netlist layout rtl

# xschem needs a writable home for its own settings, so it gets one under build.
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o $(abspath $(@D)) --netlist_filename $*.spice $< > $(BUILD)/netlist/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

# The schematic that is simulated where no extraction stands in: the drawn leaf and its estimated loads.
$(BUILD)/netlist/ensora_boost_estimated.spice: $(BUILD)/netlist/ensora_boost.spice spice/ensora_boost_estimates.spice
	sed '/^\.ends/i xestimates ta tb ba bb ma mb vssa ensora_boost_estimates' $< > $@
	cat spice/ensora_boost_estimates.spice >> $@
	test $$(grep -c '^xestimates ' $@) = 1

# A comparator copy for the hold bench, which drives its zero switch's gate, source and body itself and
# reaches its gate and first-stage output. It is made from the drawn comparator's flat extraction, since
# the core simulates that, and the bench fails unless the copy rests where the core's comparator does.
$(BUILD)/netlist/ensora_comparator_extracted.spice: $(BUILD)/layout/ensora_comparator.gds layout/extract.tcl
	mkdir -p $(@D)
	GDS=$(abspath $<) CELL=ensora_comparator OUT=$(abspath $@) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl > $(BUILD)/netlist/ensora_comparator_extracted.log 2>&1 < /dev/null
	grep -q '^\.subckt ensora_comparator_flat' $@

$(BUILD)/netlist/ensora_comparator_observer.spice: $(BUILD)/netlist/ensora_comparator_extracted.spice ensora/observer.py
	$(PYTHON) -m ensora.observer $< $@

$(BUILD)/layout/%.gds: layout/%.tcl layout/procs.tcl
	mkdir -p $(@D)
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > $(@D)/$*.log 2>&1 < /dev/null
	grep -q '^$* bounds: ' $(@D)/$*.log

# The committed picture in the design notes, drawn again by hand after a layout change
picture: $(BUILD)/layout/ensora_boost.gds $(BUILD)/layout/ensora_comparator.gds
	klayout -zz -r doc/layout_picture.py -rd gds=$(BUILD)/layout/ensora_boost.gds -rd png=doc/ensora_boost_layout.png
	klayout -zz -r doc/layout_picture.py -rd gds=$(BUILD)/layout/ensora_comparator.gds -rd png=doc/ensora_comparator_layout.png

flow:
	bash flow/run.sh

# Records too long for CI, on the model with each corner's parameters from its own model bench run. The
# printout is typed into the datasheet with the run that made it; a corner that fails is recorded too.
records: build
	status=0; \
	signoff sim $(MAIN_CONFIG) model --corner tt,slow,fast --samples 0 -j $(JOBS) --out $(BUILD)/records/model || status=1; \
	$(PYTHON) -m ensora.records $(foreach corner,tt slow fast,$(corner)=$(BUILD)/records/model/spec/model/$(corner)/parameters.json) \
	  --out $(BUILD)/records || status=1; \
	exit $$status

run: build
	signoff sim $(MAIN_CONFIG) conversion --corner tt

pytest: build
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations run beside the main one, which takes longest. Each configuration's
# printout is held until it ends, and every one runs even when another fails.
signoff: build
	$(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_TARGETS)) --output-sync=target $(SIGNOFF_TARGETS)

signoff-%: build
	status=0; \
	signoff run signoff/$*.toml -j $(JOBS) || status=1; \
	$(PYTHON) -m ensora.bench_times $(BUILD)/signoff/$* || status=1; \
	exit $$status

# The open items print first, so that a failing run still shows them.
test: pending pytest signoff

pending:
	@echo 'Open items (signoff/pending):'
	@cat signoff/pending

# Run once before the corners close, outside CI; its table in doc/crossings.md is typed from the printout,
# and the headroom under mismatch goes into the design review (Z5)
# A miss in the first run must not keep the second from running, so both run and the target fails after.
crossings: build
	status=0; \
	signoff sim signoff/crossings/ensora.toml wake linearity headroom --samples 0 -j $(JOBS) --out $(BUILD)/signoff/crossings \
	  --corner slow_cold_low,fast_hot_low,fast_cold_high,slow_passives_low,fast_passives_high || status=1; \
	signoff sim signoff/ensora.toml headroom --corner fast --samples 5 -j $(JOBS) --out $(BUILD)/signoff/headroom_mismatch || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
