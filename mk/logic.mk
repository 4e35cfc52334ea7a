PYTHON ?= python3

CAM_SEQ_DIR := build/cam_seq

.PHONY: cam-seq logic-bench flow-bench

# SEQUENCER NETLIST
cam-seq: $(CAM_SEQ_DIR)/cam_seq.sp

$(CAM_SEQ_DIR)/cam_seq.json $(CAM_SEQ_DIR)/cam_seq_syn.v &: rtl/cam_seq.sv scripts/synth_cam_seq.tcl
	@mkdir -p $(CAM_SEQ_DIR)
	TMPDIR=/tmp CAM_SEQ_OUT=$(CAM_SEQ_DIR) yosys -c scripts/synth_cam_seq.tcl > $(CAM_SEQ_DIR)/yosys.log 2>&1 \
		|| { tail -20 $(CAM_SEQ_DIR)/yosys.log >&2; exit 1; }

$(CAM_SEQ_DIR)/cam_seq.sp: $(CAM_SEQ_DIR)/cam_seq.json scripts/cam_seq_spice.py
	$(PYTHON) scripts/cam_seq_spice.py $< $@ 2> $(CAM_SEQ_DIR)/spice.log || { cat $(CAM_SEQ_DIR)/spice.log >&2; exit 1; }

# BENCHES
logic-bench: $(CAM_SEQ_DIR)/cam_seq_syn.v
	@$(PYTHON) scripts/logic_bench.py

flow-bench:
	@$(PYTHON) scripts/flow_bench.py

# BEHAVIOURAL MODEL
.PHONY: behavioural-check
behavioural-check:
	@$(PYTHON) scripts/behavioural_check.py
