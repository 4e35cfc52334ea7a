PYTHON ?= python3
SIGNOFF ?= signoff

PIN_CAPS_DIR := build/pin_caps

.PHONY: pin-caps

# INPUT PIN CAPACITANCE
# One whole-macro run at tt for the datasheet's timing table, outside CI. signoff sim fails on a run that broke, and
# the check after it fails on a figure that is missing or out of place.
pin-caps: cam-seq layout
	$(PYTHON) scripts/make_benches.py pin_caps
	$(SIGNOFF) sim benches/pin_caps.toml pin_caps --corner tt --out $(PIN_CAPS_DIR)
	$(PYTHON) scripts/pin_caps.py $(PIN_CAPS_DIR)
