# SWEEPS OUTSIDE CI
# Each writes its table to doc/runs/, failures included, with the verdict
# line of its run. The target fails when the run fails. JOBS=N limits the
# cores that signoff uses.
.PHONY: crossings trim-mismatch
crossings: all
	@$(MAKE) --no-print-directory sweep-crossings
trim-mismatch: all
	@$(MAKE) --no-print-directory sweep-trim_mismatch

sweep-%:
	@mkdir -p doc/runs
	@echo "signoff run sweeps/$*.toml, log in $(BUILD)/$*.log"
	signoff run sweeps/$*.toml $(if $(JOBS),-j $(JOBS)) >$(BUILD)/$*.log 2>&1; status=$$?; \
	tail -n 3 $(BUILD)/$*.log; \
	{ echo "# Sweep $*"; echo; \
	  echo "Written by \`make $(subst _,-,$*)\` from build/signoff/$*/spec/values.csv, run of $$(date -u +%Y-%m-%d) on the schematic."; \
	  echo "Verdict of \`signoff run sweeps/$*.toml\`: $$(tail -n 1 $(BUILD)/$*.log)"; echo; \
	  $(PYTHON) -m furtapstim.sweeps build/signoff/$*/spec/values.csv; } > doc/runs/$*.md || status=1; \
	exit $$status
