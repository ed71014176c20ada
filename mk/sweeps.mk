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
	commit=$$(git describe --always --dirty); started=$$(date -u +%Y-%m-%d); \
	netlists=$$(grep -q '^extracted = "build/extracted/fts_array_merged.spice"' sweeps/$*.toml \
	  && echo "the schematics of bias, drivers and TIA and the merged extraction of the array" || echo "the schematic"); \
	/usr/bin/time -f '%e %U %S' -o $(BUILD)/$*.time \
	  signoff run sweeps/$*.toml $(if $(JOBS),-j $(JOBS)) >$(BUILD)/$*.log 2>&1; status=$$?; \
	tail -n 3 $(BUILD)/$*.log; \
	{ echo "# Sweep $*"; echo; \
	  echo "Written by \`make $(subst _,-,$*)\` from build/signoff/$*/spec/values.csv, run of $$started on $$commit, on $$netlists."; \
	  echo "The run took $$(awk 'END { printf "%.1f minutes, %.1f CPU-minutes", $$1 / 60, ($$2 + $$3) / 60 }' $(BUILD)/$*.time)."; \
	  echo "Verdict of \`signoff run sweeps/$*.toml\`: $$(tail -n 1 $(BUILD)/$*.log)"; echo; \
	  $(PYTHON) -m furtapstim.sweeps build/signoff/$*/spec/values.csv; } > doc/runs/$*.md || status=1; \
	exit $$status
