DATASHEET_DIR := $(BUILD)/datasheet

.PHONY: datasheet-data datasheet-plots

# DATASHEET RECORDS AND CURVES
# The mismatch spread is recorded from its own run. The model's sweeps and the transistor points
# come from the targets of mk/model.mk. The trimmed mismatch rows miss (signoff/pending), so their
# run's status is not taken; the old run goes first, the record is written from the samples'
# figures, and a run that left none fails there.
datasheet-data: all
	signoff sim $(SIGNOFF_CONFIG) mismatch --corner tt --samples 30 -j 3 --out $(DATASHEET_DIR)/mismatch
	$(PYTHON) -m ladrem.datasheet readings $(DATASHEET_DIR)/mismatch/spec/mismatch runs/mismatch_readings.csv
	rm -rf $(DATASHEET_DIR)/trim_mismatch
	-signoff sim $(SIGNOFF_CONFIG) trim_mismatch --corner tt --samples 30 -j 3 --out $(DATASHEET_DIR)/trim_mismatch
	$(PYTHON) -m ladrem.datasheet trimmed $(DATASHEET_DIR)/trim_mismatch/spec/trim_mismatch \
	  runs/trim_mismatch_errors.csv

datasheet-plots:
	$(PYTHON) -m ladrem.datasheet plots --runs runs --out doc
