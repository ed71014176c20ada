# DAC MODEL
# The benches only run vvp on these images, so the model is compiled once per build.
MODEL_RTL = model/fts_dac_model.sv
MODEL_TONE_RTL = rtl/fts_stim.sv rtl/fts_stim_source.sv rtl/fts_sine_rom.sv rtl/fts_ciff.sv rtl/fts_settle.sv

.PHONY: model
all: model
model: $(BUILD)/model/play.vvp $(BUILD)/model/tone.vvp

# Each image is written aside and renamed, so a bench that is running never reads a half-written one.
$(BUILD)/model/play.vvp: $(MODEL_RTL) model/fts_model_play.sv mk/model.mk | tools
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s fts_model_play -o $@.part $(MODEL_RTL) model/fts_model_play.sv
	@mv -f $@.part $@

$(BUILD)/model/tone.vvp: $(MODEL_RTL) model/fts_model_tone.sv $(MODEL_TONE_RTL) mk/model.mk | tools
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s fts_model_tone -o $@.part $(MODEL_RTL) model/fts_model_tone.sv $(MODEL_TONE_RTL)
	@mv -f $@.part $@
