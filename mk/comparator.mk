.PHONY: comparator-signoff

# SIGN-OFF OF THE DRAWN COMPARATOR
# Its configuration of kind analog runs with the project's own, ahead of it
all: $(BUILD)/layout/comparator.gds
signoff: comparator-signoff

comparator-signoff: $(BUILD)/layout/comparator.gds $(BUILD)/layout/tap_select.gds netlists
	signoff run signoff/comparator.toml
