PYTHON ?= python3
SIGNOFF ?= signoff

DATASHEET_DIR := build/datasheet
DATASHEET_CONFIG := signoff/cam16x16.toml
DATASHEET_CORNERS := tt,ss,ff,fs,sf

.PHONY: datasheet-plots

# DATASHEET PLOTS
# Every plot is drawn from a fresh run. The search waveforms come from the ss run of the margin bench, whose header
# and netlist the search deck reuses, and the trim plot from the model bench at the five corners. Two simulations
# at a time keep the margin run near 7 GB. The energy split is its own run at tt (make energy-split).
datasheet-plots: layout layout-png energy-split
	@mkdir -p $(DATASHEET_DIR)
	$(SIGNOFF) sim $(DATASHEET_CONFIG) margin --corner $(DATASHEET_CORNERS) -j 2 --out $(DATASHEET_DIR)/margin
	$(PYTHON) scripts/datasheet_plots.py search $(DATASHEET_DIR)/margin ss doc/plot_search_ss.png --out $(DATASHEET_DIR)
	$(PYTHON) scripts/datasheet_plots.py corners $(DATASHEET_DIR)/margin doc/plot_margin_corners.png
	$(SIGNOFF) sim $(DATASHEET_CONFIG) model --corner $(DATASHEET_CORNERS) -j 2 --out $(DATASHEET_DIR)/model
	$(PYTHON) scripts/datasheet_plots.py trim $(DATASHEET_DIR)/model doc/plot_margin_trim.png
	$(PYTHON) scripts/datasheet_plots.py energy build/energy_split/split.csv doc/plot_energy_split.png
