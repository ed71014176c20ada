stim_smoke: fts_stim in d_cosim at +full-scale DC, outputs through kit buffers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam vdd_value = {vdd}

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND RESET
* Rising edges at 2.5 ns + k * 10 ns, so a 10 ns grid samples the taps
* 2.5 ns before each edge. Reset is released after two cycles.
vclk clksrc 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vrst rstsrc 0 pwl(0 0 17.45n 0 17.55n {vdd})
rrst rstsrc rstin 50
xrstbuf rstin 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* TRIM AT CODE 31
vtrimhi trimhi 0 {vdd}
vtrimlo trimlo 0 0
rtrim5 trimlo trim5 1k
rtrim4 trimhi trim4 1k
rtrim3 trimhi trim3 1k
rtrim2 trimhi trim2 1k
rtrim1 trimhi trim1 1k
rtrim0 trimhi trim0 1k

* STIMULUS LOGIC
ain [clk rst trim5 trim4 trim3 trim2 trim1 trim0] [dclk drst dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] bridge_in
* One threshold for both levels, because a band between them makes the
* bridge pass through unknown, and 0-x-1 is two rising edges in Verilog.
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

astim [dclk drst dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0 dsettle]
+ stim
.model stim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dcp.vvp"]

aout [dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0 dsettle]
+ [atap15 atap14 atap13 atap12 atap11 atap10 atap9 atap8 atap7 atap6 atap5 atap4 atap3 atap2 atap1 atap0 asettle]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* KIT BUFFERS AND LOADS
xb15 atap15 0 0 vdd vdd tap15 sky130_fd_sc_hd__buf_2
xb14 atap14 0 0 vdd vdd tap14 sky130_fd_sc_hd__buf_2
xb13 atap13 0 0 vdd vdd tap13 sky130_fd_sc_hd__buf_2
xb12 atap12 0 0 vdd vdd tap12 sky130_fd_sc_hd__buf_2
xb11 atap11 0 0 vdd vdd tap11 sky130_fd_sc_hd__buf_2
xb10 atap10 0 0 vdd vdd tap10 sky130_fd_sc_hd__buf_2
xb9 atap9 0 0 vdd vdd tap9 sky130_fd_sc_hd__buf_2
xb8 atap8 0 0 vdd vdd tap8 sky130_fd_sc_hd__buf_2
xb7 atap7 0 0 vdd vdd tap7 sky130_fd_sc_hd__buf_2
xb6 atap6 0 0 vdd vdd tap6 sky130_fd_sc_hd__buf_2
xb5 atap5 0 0 vdd vdd tap5 sky130_fd_sc_hd__buf_2
xb4 atap4 0 0 vdd vdd tap4 sky130_fd_sc_hd__buf_2
xb3 atap3 0 0 vdd vdd tap3 sky130_fd_sc_hd__buf_2
xb2 atap2 0 0 vdd vdd tap2 sky130_fd_sc_hd__buf_2
xb1 atap1 0 0 vdd vdd tap1 sky130_fd_sc_hd__buf_2
xb0 atap0 0 0 vdd vdd tap0 sky130_fd_sc_hd__buf_2
xbs asettle 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2
c15 tap15 0 20f
c14 tap14 0 20f
c13 tap13 0 20f
c12 tap12 0 20f
c11 tap11 0 20f
c10 tap10 0 20f
c9 tap9 0 20f
c8 tap8 0 20f
c7 tap7 0 20f
c6 tap6 0 20f
c5 tap5 0 20f
c4 tap4 0 20f
c3 tap3 0 20f
c2 tap2 0 20f
c1 tap1 0 20f
c0 tap0 0 20f
cs settle 0 20f

.control
save v(tap0) v(settle)
tran 10n 3.33u
let half = vdd_value / 2
meas tran settle_fall when v(settle)=$&half fall=1
let fall_ns = settle_fall * 1e9
echo "settle_fall_ns = $&fall_ns"

* ONES ON TAP0 OVER THE LAST 256 CYCLES
* linearize opens a new plot, so the threshold goes along as a variable.
set threshold = "$&half"
linearize v(tap0)
let ones = v(tap0) gt $threshold
let window = ones[74,329]
let density = mean(window)
echo "ones_density = $&density"
.endc

.end
