MODEL_CONFIG := runs/model.toml
MODEL_CORNERS := tt slow fast
MODEL_OUT := $(BUILD)/signoff/model-records

.PHONY: model-sweep calibration-record model-noise convert-points trim-points

# MODEL RECORDS OUTSIDE CI
# Each target fits the model at every corner from its own block benches and runs it there.
# signoff's output and every figure that each corner printed are kept in runs/ whether the
# benches pass or fail, with each corner's CSV file beside them. Old CSV files and the old run go
# first, so a corner that fails, or a signoff that does not start, leaves none.
define model_record
	@mkdir -p $(MODEL_OUT)
	rm -rf $(MODEL_CORNERS:%=runs/$(1)_%.csv) $(MODEL_OUT)/$(1)
	-signoff sim $(MODEL_CONFIG) $(1) --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 2 \
	  --out $(MODEL_OUT)/$(1) > runs/$(1).log 2>&1
	$(call model_figures,$(1))
	-for corner in $(MODEL_CORNERS); do cp $(MODEL_OUT)/$(1)/spec/$(1)/$$corner/$(1)_$$corner.csv runs/; done
	@cat runs/$(1).log
endef

define model_figures
	-for corner in $(MODEL_CORNERS); do \
	  printf '\n%s at %s\n' $(1) $$corner >> runs/$(1).log; \
	  cat $(MODEL_OUT)/$(1)/spec/$(1)/$$corner/command.log >> runs/$(1).log 2>&1; \
	done
endef

model-sweep: all
	$(call model_record,model_sweep)

calibration-record: all
	$(call model_record,calibration_record)

model-noise: all
	$(call model_record,model_noise)

# TRANSISTOR POINTS
# The convert bench at both ends and the middle of the range, for plotting beside the model.
convert-points: all
	@mkdir -p $(MODEL_OUT)
	rm -rf runs/convert_points.csv $(MODEL_OUT)/convert
	-signoff sim signoff/ladrem.toml convert --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	  --at temp=-40,27,120 -j 2 --out $(MODEL_OUT)/convert > runs/convert_points.log 2>&1
	@cat runs/convert_points.log
	$(PYTHON) -m ladrem.points $(MODEL_OUT)/convert/spec/convert runs/convert_points.csv

# TRIMMED TRANSISTOR POINTS
# The trim_points bench at every corner: trimmed at 27 C and read at -40 and 120 C.
trim-points: all
	@mkdir -p $(MODEL_OUT)
	rm -rf runs/trim_points.csv $(MODEL_OUT)/trim_points
	-signoff sim signoff/ladrem.toml trim_points --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 2 \
	  --out $(MODEL_OUT)/trim_points > runs/trim_points.log 2>&1
	@cat runs/trim_points.log
	$(PYTHON) -m ladrem.points trim $(MODEL_OUT)/trim_points/spec/trim_points runs/trim_points.csv
