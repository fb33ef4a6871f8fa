CROSSINGS_CONFIG := runs/crossings.toml
CROSSINGS_DIR := $(BUILD)/crossings
CROSSING_BENCHES := startup ctat_loop linearity ramp resolution convert

.PHONY: crossings

# CROSSINGS OUTSIDE CI
# Each block's shortest bench at slow and cold, fast and hot at 1.62 V, and with the passives
# against the transistors at both temperature ends. A bench that fails stops nothing here, and
# its log keeps the failure.
crossings: all
	@mkdir -p $(CROSSINGS_DIR)
	-signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner slow --samples 0 -j 4 \
	  --out $(CROSSINGS_DIR)/slow_cold > $(CROSSINGS_DIR)/slow_cold.log 2>&1
	-signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner fast --at vdd=1.62 --samples 0 -j 4 \
	  --out $(CROSSINGS_DIR)/fast_hot_low > $(CROSSINGS_DIR)/fast_hot_low.log 2>&1
	-signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner ss_passives_low,ff_passives_high \
	  --at temp=-40,120 --samples 0 -j 2 --out $(CROSSINGS_DIR)/passives > $(CROSSINGS_DIR)/passives.log 2>&1
	@cat $(CROSSINGS_DIR)/slow_cold.log $(CROSSINGS_DIR)/fast_hot_low.log $(CROSSINGS_DIR)/passives.log
