FLOW_WORK := $(BUILD)/flow

.PHONY: flow

# CONTROLLER THROUGH THE STOCK FLOW
flow:
	$(PYTHON) -m ladrem.flow $(FLOW_WORK)
