LEAVES := ramp_cap tap_select enable_latch

.PHONY: $(LEAVES:%=%-signoff) $(LEAVES:%=%-png)

# DRAWN LEAVES
# Each has its own configuration of kind analog with one row on the block alone
all: $(LAYOUT_DIR)/ramp_cap.gds $(LAYOUT_DIR)/tap_select.gds $(LAYOUT_DIR)/enable_latch.gds
signoff: ramp_cap-signoff tap_select-signoff enable_latch-signoff

ramp_cap-signoff: $(LAYOUT_DIR)/ramp_cap.gds netlists
	signoff run signoff/ramp_cap.toml

tap_select-signoff: $(LAYOUT_DIR)/tap_select.gds netlists
	signoff run signoff/tap_select.toml

enable_latch-signoff: $(LAYOUT_DIR)/enable_latch.gds netlists
	signoff run signoff/enable_latch.toml

# PICTURES
$(LEAVES:%=%-png): %-png: $(LAYOUT_DIR)/%.gds
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=doc/$*.png
