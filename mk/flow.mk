# STIMULUS LOGIC THROUGH THE OPENROAD FLOW
# Sign-off runs the same script with SIGNOFF_DIR set, in its own run folder.
FLOW_GDS = $(BUILD)/flow/results/sky130hd/fts_stim/base/6_final.gds

.PHONY: flow flow-plot
flow:
	$(PYTHON) flow/run.py

flow-plot:
	@test -f $(FLOW_GDS) || $(MAKE) --no-print-directory flow
	$(PYTHON_EXE) flow/plot.py $(FLOW_GDS) doc/fts_stim_routed.png
