PYTHON ?= python3
SIGNOFF ?= signoff

DATASHEET_DIR := build/datasheet
DATASHEET_CONFIG := signoff/cam16x16.toml
DATASHEET_CORNERS := tt,ss,ff,fs,sf

.PHONY: datasheet-plots

# DATASHEET PLOTS
# Every plot is drawn from a fresh sign-off run. The search waveforms come from the ss run of the margin bench,
# whose header and netlist the search deck reuses. Two simulations at a time keep the margin run near 7 GB.
datasheet-plots: layout layout-png
	@mkdir -p $(DATASHEET_DIR)
	$(SIGNOFF) sim $(DATASHEET_CONFIG) margin --corner $(DATASHEET_CORNERS) -j 2 --out $(DATASHEET_DIR)/margin
	$(PYTHON) scripts/datasheet_plots.py search $(DATASHEET_DIR)/margin ss doc/plot_search_ss.png --out $(DATASHEET_DIR)
	$(PYTHON) scripts/datasheet_plots.py corners $(DATASHEET_DIR)/margin doc/plot_margin_corners.png
