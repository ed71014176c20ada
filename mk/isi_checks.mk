# CHECKS OF THE ISI MEASUREMENT
# Outside CI: run again after any change to benches/isi.py, the fixture or the
# stimulus images. Each run adds a row to doc/isi_checks.md, failures included.
ISI_CHECK_JOBS ?= 3

.PHONY: isi-checks
isi-checks: all
	$(PYTHON) sweeps/isi_checks.py sweeps/isi_checks.toml doc/isi_checks.md $(ISI_CHECK_JOBS)
