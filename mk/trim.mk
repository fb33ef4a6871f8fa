TRIM_AT ?= 27
TRIM_CORNER ?= tt
TRIM_VDD ?= 1.8
TRIM_OUT := $(BUILD)/signoff/trim

.PHONY: trim

# TRIM WORDS AS A TEST FLOOR TAKES THEM
# Untrimmed conversions at the known temperatures in TRIM_AT (one for the one-point trim, two
# for the two-point trim), then the words that the controller's arithmetic needs.
trim: all
	@mkdir -p $(TRIM_OUT)
	signoff sim $(SIGNOFF_CONFIG) convert --corner $(TRIM_CORNER) \
	  --at temp=$(subst $(space),$(comma),$(strip $(TRIM_AT))) -j 2 --out $(TRIM_OUT)
	$(PYTHON) -m ladrem.trim runs $(TRIM_OUT)/spec/convert $(TRIM_CORNER) $(TRIM_VDD) $(TRIM_AT)
