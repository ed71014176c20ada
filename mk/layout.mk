# DRAWN ARRAY
PYTHON_EXE ?= $(PYTHON)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout extracted
all: layout extracted
layout: $(BUILD)/layout/fts_array.gds
extracted: $(BUILD)/extracted/fts_array_merged.spice

$(BUILD)/layout/fts_array.gds: layout/fts_array.tcl
	@mkdir -p $(@D)
	FTS_LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) layout/fts_array.tcl >$(@D)/fts_array.log 2>&1 \
	  || { cat $(@D)/fts_array.log; exit 1; }
	@test -s $@ || { cat $(@D)/fts_array.log; echo "error: magic wrote no $@" >&2; exit 1; }
	@sed -n '/^tap /,/^stopband_gradient_y/p;/^size_um/p' $(@D)/fts_array.log

# Magic's flat extraction, then each tap's parallel devices merged into one
$(BUILD)/extracted/fts_array.spice: $(BUILD)/layout/fts_array.gds $(BUILD)/xschem/fts_array.spice
	signoff extract signoff/fts_array.toml fts_array

$(BUILD)/extracted/fts_array_merged.spice: $(BUILD)/extracted/fts_array.spice python/furtapstim/merge.py
	$(PYTHON) -m furtapstim.merge $< $@

# LAYOUT PICTURE
.PHONY: layout-plot
layout-plot: $(BUILD)/layout/fts_array.gds
	$(PYTHON_EXE) layout/plot.py $< doc/fts_array_layout.png
