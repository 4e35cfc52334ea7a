PYTHON ?= python3
SIGNOFF ?= signoff

MODEL_RECORDS_CONFIG := benches/model_records.toml
MODEL_RECORDS_DIR := build/model_records

.PHONY: model-records

# MODEL RECORDS
# The model at 27 corners of process, supply and temperature, and its Monte Carlo of the offsets at each. A corner
# that fails still leaves the others' figures in the tables, and the target fails. The folder is emptied first, so
# that no figure of an earlier run stands in for a corner that failed.
model-records: layout
	rm -rf $(MODEL_RECORDS_DIR)
	status=0; \
	$(SIGNOFF) sim $(MODEL_RECORDS_CONFIG) model_records \
	  --corner $$($(PYTHON) scripts/model_records_tables.py $(MODEL_RECORDS_CONFIG) --corners) \
	  --samples 0 -j $(JOBS) --out $(MODEL_RECORDS_DIR) || status=1; \
	$(PYTHON) scripts/model_records_tables.py $(MODEL_RECORDS_CONFIG) $(MODEL_RECORDS_DIR) \
	  --out $(MODEL_RECORDS_DIR)/tables.md || status=1; \
	exit $$status
