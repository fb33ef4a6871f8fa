TOP_LEAVES := ptat_gen ctat_gen mirror_bank ramp_switch ramp_cap comparator tap_select enable_latch
DRAWN := ladrem_core ramp_cap comparator tap_select enable_latch

.PHONY: top-layout top-schematic top-lef top-png top-signoff

# TOP CELL
# The leaves' own drawings are read in as they are, so the top is built after them
top-layout: $(LAYOUT_DIR)/ladrem_analog.gds

$(LAYOUT_DIR)/ladrem_analog.gds: $(DRAWN:%=$(LAYOUT_DIR)/%.gds)

# TOP SCHEMATIC
# Every leaf with its .subckt lines restored, then the two levels above them
top-schematic: $(BUILD)/xschem/ladrem_analog.spice

$(BUILD)/xschem/ladrem_analog.spice: $(TOP_LEAVES:%=$(BUILD)/xschem/%.spice) spice/ladrem_core.spice spice/ladrem_analog.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(TOP_LEAVES:%=$(BUILD)/xschem/%.spice) > $@
	cat spice/ladrem_core.spice spice/ladrem_analog.spice >> $@

# LEF VIEW
top-lef: $(BUILD)/lef/ladrem_analog.lef

$(BUILD)/lef/ladrem_analog.lef: $(LAYOUT_DIR)/ladrem_analog.gds layout/lef.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

# PICTURE OF THE MACRO
top-png: $(LAYOUT_DIR)/ladrem_analog.gds
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=doc/ladrem_analog.png

# SIGN-OFF OF THE TOP CELL
all: top-layout top-schematic top-lef
signoff: top-signoff

top-signoff: top-layout top-schematic top-lef cosim
	signoff run signoff/ladrem_analog.toml
