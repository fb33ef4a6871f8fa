LAYOUT_DIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := ptat_gen ctat_gen mirror_bank ramp_switch

.PHONY: core-layout core-schematic core-png core-signoff

# DRAWN CELLS
# Each script writes build/layout/CELL.gds and prints "CELL: W x H um" as its last step
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	@grep -q '^$*: ' $(LAYOUT_DIR)/$*.log && test -s $@ || { tail -20 $(LAYOUT_DIR)/$*.log; exit 1; }

# CORE LAYOUT
core-layout: $(LAYOUT_DIR)/ladrem_core.gds

# CORE SCHEMATIC
# The four leaves with their .subckt lines restored, then the level above them
core-schematic: $(BUILD)/xschem/ladrem_core.spice

$(BUILD)/xschem/ladrem_core.spice: $(CORE_LEAVES:%=$(BUILD)/xschem/%.spice) spice/ladrem_core.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(CORE_LEAVES:%=$(BUILD)/xschem/%.spice) > $@
	cat spice/ladrem_core.spice >> $@

# PICTURE OF THE CORE
core-png: $(LAYOUT_DIR)/ladrem_core.gds
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=doc/ladrem_core.png

# SIGN-OFF OF THE DRAWN CORE
# The core's configuration of kind analog runs with the project's own, ahead of it
all: core-layout core-schematic
signoff: core-signoff

core-signoff: core-layout core-schematic
	signoff run signoff/ladrem_core.toml
