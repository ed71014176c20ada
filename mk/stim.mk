# STIMULUS LOGIC FOR D_COSIM
# Each bench gets its own image with the stimulus settings fixed at compile
# time. Benches use a short settle so that it ends before their measured window.
STIM_RTL      = rtl/fts_stim_cosim.sv rtl/fts_stim.sv rtl/fts_stim_source.sv \
                rtl/fts_sine_rom.sv rtl/fts_ciff.sv rtl/fts_settle.sv
COSIM_SETTLE ?= 8
COSIM_IMAGES  = dcp dcn mid tone ramp p0101 p0011 p0111 p1010 p1111 p0000 start

COSIM_dcp   = -Pfts_stim_cosim.MODE=0 -Pfts_stim_cosim.DC_LEVEL=32767
COSIM_dcn   = -Pfts_stim_cosim.MODE=0 -Pfts_stim_cosim.DC_LEVEL=-32768
COSIM_mid   = -Pfts_stim_cosim.MODE=0 -Pfts_stim_cosim.DC_LEVEL=0
COSIM_tone  = -Pfts_stim_cosim.MODE=2 -Pfts_stim_cosim.SINE_STEP=16384 -Pfts_stim_cosim.SINE_AMPLITUDE=46396
COSIM_ramp  = -Pfts_stim_cosim.MODE=1 -Pfts_stim_cosim.RAMP_STEP=64
COSIM_p0101 = -Pfts_stim_cosim.MODE=3 -Pfts_stim_cosim.PATTERN=5
COSIM_p0011 = -Pfts_stim_cosim.MODE=3 -Pfts_stim_cosim.PATTERN=3
COSIM_p0111 = -Pfts_stim_cosim.MODE=3 -Pfts_stim_cosim.PATTERN=7
COSIM_p1010 = -Pfts_stim_cosim.MODE=3 -Pfts_stim_cosim.PATTERN=10
COSIM_p1111 = -Pfts_stim_cosim.MODE=3 -Pfts_stim_cosim.PATTERN=15
COSIM_p0000 = -Pfts_stim_cosim.MODE=3 -Pfts_stim_cosim.PATTERN=0

# The start-up bench keeps the product's settle length, so settle stays high.
COSIM_start = -Pfts_stim_cosim.MODE=0 -Pfts_stim_cosim.DC_LEVEL=0
SETTLE_start = 16384

# The tone run is not shortened, so it keeps the settle of its signed-off runs.
SETTLE_tone = 64

.PHONY: cosim
cosim: $(COSIM_IMAGES:%=$(BUILD)/cosim/%.vvp)

# Each image is written aside and renamed, so a bench that is running never reads a half-written one.
$(BUILD)/cosim/%.vvp: $(STIM_RTL) mk/stim.mk | tools
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s fts_stim_cosim -o $@.part \
	  $(COSIM_$*) -Pfts_stim_cosim.SETTLE_CYCLES=$(or $(SETTLE_$*),$(COSIM_SETTLE)) $(STIM_RTL)
	@mv -f $@.part $@
