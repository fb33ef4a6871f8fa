LEAVES := ramp_cap tap_select enable_latch

.PHONY: $(LEAVES:%=%-signoff) $(LEAVES:%=%-png)

# DRAWN LEAVES
# Each has its own configuration of kind analog with one row on the block alone
all: $(LEAVES:%=$(LAYOUT_DIR)/%.gds)
signoff: $(LEAVES:%=%-signoff)

$(LEAVES:%=%-signoff): %-signoff: $(LAYOUT_DIR)/%.gds netlists
	signoff run signoff/$*.toml

# PICTURES
$(LEAVES:%=%-png): %-png: $(LAYOUT_DIR)/%.gds
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=doc/$*.png
