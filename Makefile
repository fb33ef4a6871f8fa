PYTHON ?= python3
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ptat_gen ctat_gen mirror_bank ramp_switch ramp_cap comparator tap_select enable_latch
DESCRIBED := ptat_gen ctat_gen mirror_bank
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

SIGNOFF_CONFIG := signoff/ladrem.toml

.PHONY: all netlists schematics check-schematics python-test convert signoff test clean

all: netlists cosim

# NETLISTS FROM THE SCHEMATICS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# SCHEMATICS FROM THEIR DESCRIPTIONS
# The other leaves are drawn in xschem, and their .sch files are the source
schematics:
	for cell in $(DESCRIBED); do $(PYTHON) xschem/$$cell.py || exit 1; done

check-schematics:
	@mkdir -p $(BUILD)/schematics
	for cell in $(DESCRIBED); do $(PYTHON) xschem/$$cell.py --out $(BUILD)/schematics || exit 1; \
	  cmp xschem/$$cell.sch $(BUILD)/schematics/$$cell.sch || { echo "xschem/$$cell.sch is stale: run make schematics"; exit 1; }; done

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

test: check-schematics python-test ctrl-test signoff

clean:
	rm -rf $(BUILD)

-include mk/*.mk
