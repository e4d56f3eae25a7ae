BUILD ?= build
PYTHON ?= python3
XSCHEM ?= xschem
JOBS ?= $(shell nproc)

LEAVES := ensora_boost ensora_comparator ensora_replica_bias ensora_phase ensora_enable
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(LEAVES))
CONFIGS := $(wildcard signoff/*.toml)
MAIN_CONFIG := signoff/ensora.toml

.PHONY: all netlist rtl build run test pytest signoff clean
all: build

include rtl/rtl.mk

netlist: $(NETLISTS)
rtl: $(BUILD)/rtl/ensora_ctrl.vvp
build: netlist rtl

# xschem comments out the top cell's .subckt card; it is restored so that ngspice can include the file.
# It needs a writable home for its own settings, so it gets one under build.
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o $(abspath $(@D)) --netlist_filename $*.spice $< > $(BUILD)/netlist/$*.log 2>&1
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*+ /+ /; s/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

run: build
	signoff sim $(MAIN_CONFIG) conversion --corner tt

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) || status=1; \
	  $(PYTHON) -m ensora.bench_times $(BUILD)/signoff/$$name || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf $(BUILD)
