PYTHON ?= python3
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ptat_gen ctat_gen mirror_bank ramp_switch ramp_cap comparator tap_select enable_latch
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

SIGNOFF_CONFIG := signoff/ladrem.toml
comma := ,
space := $(empty) $(empty)

.PHONY: all netlists python-test convert signoff test clean

all: netlists cosim

# NETLISTS FROM THE SCHEMATICS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# MEASUREMENT CODE
python-test:
	$(PYTHON) -m unittest discover -s tests -t . -v

# ONE CONVERSION AT TYPICAL
convert: all
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt

# SIGN-OFF
signoff: all
	signoff run $(SIGNOFF_CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: python-test ctrl-test signoff

clean:
	rm -rf $(BUILD)

-include mk/*.mk
