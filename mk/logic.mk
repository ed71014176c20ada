# STIMULUS LOGIC
# The bench runs the RTL with the model in Icarus. The trial synthesis maps
# fts_stim to sky130hd without sizing and times it at the cold slow library,
# which is only a quick look at the logic depth ahead of the OpenROAD flow.
LOGIC_RTL   = rtl/fts_stim.sv rtl/fts_stim_source.sv rtl/fts_sine_rom.sv rtl/fts_ciff.sv rtl/fts_settle.sv
TRIAL_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
TRIAL_CLOCK = 10
TRIAL_SYNTH = read_slang $(LOGIC_RTL) --top fts_stim; hierarchy -top fts_stim; \
              synth -top fts_stim -flatten -extra-map +/choices/kogge-stone.v; \
              dfflibmap -liberty $(TRIAL_LIB); abc -D 10000 -liberty $(TRIAL_LIB); \
              opt_clean; setundef -zero; write_verilog -noattr -noexpr $(BUILD)/logic-trial/fts_stim.v

.PHONY: logic logic-vectors logic-trial
logic:
	$(PYTHON) benches/logic.py $(BUILD)/logic

logic-vectors:
	$(PYTHON) -m furtapstim.vectors tests/cases

logic-trial: $(BUILD)/logic-trial/timing.txt

$(BUILD)/logic-trial/timing.txt: $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(@D)
	yosys -q -l $(@D)/yosys.log -p '$(TRIAL_SYNTH)' > /dev/null
	printf '%s\n' 'read_liberty $(TRIAL_LIB)' 'read_verilog $(@D)/fts_stim.v' 'link_design fts_stim' \
	  'create_clock -name clk -period $(TRIAL_CLOCK) [get_ports clk]' \
	  'report_checks -path_delay max -fields {fanout} -digits 2' 'report_worst_slack -max -digits 2' \
	  'report_tns -digits 2' > $(@D)/timing.tcl
	sta -no_init -no_splash -exit $(@D)/timing.tcl > $@.part
	@mv -f $@.part $@
	@tail -2 $@
