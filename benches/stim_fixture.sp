* CLOCK AND RESET
* Rising edges at 2.5 ns + k * 10 ns, so a 10 ns grid from 5 ns sees the
* taps settled and the outputs 2.5 ns before the drivers switch. The pulse's
* corners are breakpoints, so ngspice resolves every clock edge. A smooth source
* without them saved a fifth of the time but lost the switch timing.
* Reset must see clock edges while it is low, because the logic's flops take
* it on an edge. With reset_state it falls at 50 ps, so the tap register takes
* its reset value at once, as the operating point assumed.
vclk clksrc 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdig vdig clk sky130_fd_sc_hd__buf_4
vrst rstsrc 0 pwl(0 {vdd * reset_state} 20p {vdd * reset_state} 70p 0 {reset_end - 50e-12} 0 {reset_end + 50e-12} {vdd})
rrst rstsrc rstin 50
xrstbuf rstin 0 0 vdig vdig rst sky130_fd_sc_hd__buf_2

* TRIM PINS FROM THE CODE
vtrim5 trimsrc5 0 {vdd * (floor(tcode / 32) - 2 * floor(tcode / 64))}
vtrim4 trimsrc4 0 {vdd * (floor(tcode / 16) - 2 * floor(tcode / 32))}
vtrim3 trimsrc3 0 {vdd * (floor(tcode / 8) - 2 * floor(tcode / 16))}
vtrim2 trimsrc2 0 {vdd * (floor(tcode / 4) - 2 * floor(tcode / 8))}
vtrim1 trimsrc1 0 {vdd * (floor(tcode / 2) - 2 * floor(tcode / 4))}
vtrim0 trimsrc0 0 {vdd * (floor(tcode / 1) - 2 * floor(tcode / 2))}
rtrim5 trimsrc5 trim5 1k
rtrim4 trimsrc4 trim4 1k
rtrim3 trimsrc3 trim3 1k
rtrim2 trimsrc2 trim2 1k
rtrim1 trimsrc1 trim1 1k
rtrim0 trimsrc0 trim0 1k

* TRIM LINES AS THE LOGIC DECODES THE PINS
* d_cosim reports a combinational output only 1 ns into the run, which would
* turn every trim unit off for that time, so the static lines come from the code.
.include trim_code.sp

* STIMULUS LOGIC
* One threshold for both levels, because a band between them makes the
* bridge pass through unknown, and 0-x-1 is two rising edges in Verilog.
ain [clk rst trim5 trim4 trim3 trim2 trim1 trim0] [dclk drst dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
astim [dclk drst dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0 dsettle]
+ stim
aout [dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0 dsettle]
+ [atap15 atap14 atap13 atap12 atap11 atap10 atap9 atap8 atap7 atap6 atap5 atap4 atap3 atap2 atap1 atap0 asettle]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* KIT BUFFERS, AS IN THE PLACED LOGIC
xbuf15 atap15 0 0 vdig vdig tap15 sky130_fd_sc_hd__buf_2
xbuf14 atap14 0 0 vdig vdig tap14 sky130_fd_sc_hd__buf_2
xbuf13 atap13 0 0 vdig vdig tap13 sky130_fd_sc_hd__buf_2
xbuf12 atap12 0 0 vdig vdig tap12 sky130_fd_sc_hd__buf_2
xbuf11 atap11 0 0 vdig vdig tap11 sky130_fd_sc_hd__buf_2
xbuf10 atap10 0 0 vdig vdig tap10 sky130_fd_sc_hd__buf_2
xbuf9 atap9 0 0 vdig vdig tap9 sky130_fd_sc_hd__buf_2
xbuf8 atap8 0 0 vdig vdig tap8 sky130_fd_sc_hd__buf_2
xbuf7 atap7 0 0 vdig vdig tap7 sky130_fd_sc_hd__buf_2
xbuf6 atap6 0 0 vdig vdig tap6 sky130_fd_sc_hd__buf_2
xbuf5 atap5 0 0 vdig vdig tap5 sky130_fd_sc_hd__buf_2
xbuf4 atap4 0 0 vdig vdig tap4 sky130_fd_sc_hd__buf_2
xbuf3 atap3 0 0 vdig vdig tap3 sky130_fd_sc_hd__buf_2
xbuf2 atap2 0 0 vdig vdig tap2 sky130_fd_sc_hd__buf_2
xbuf1 atap1 0 0 vdig vdig tap1 sky130_fd_sc_hd__buf_2
xbuf0 atap0 0 0 vdig vdig tap0 sky130_fd_sc_hd__buf_2
xbufs asettle 0 0 vdig vdig settle sky130_fd_sc_hd__buf_2

* ROUTES TO THE MACRO, ESTIMATED
cwtap15 tap15 0 10f
cwtap14 tap14 0 10f
cwtap13 tap13 0 10f
cwtap12 tap12 0 10f
cwtap11 tap11 0 10f
cwtap10 tap10 0 10f
cwtap9 tap9 0 10f
cwtap8 tap8 0 10f
cwtap7 tap7 0 10f
cwtap6 tap6 0 10f
cwtap5 tap5 0 10f
cwtap4 tap4 0 10f
cwtap3 tap3 0 10f
cwtap2 tap2 0 10f
cwtap1 tap1 0 10f
cwtap0 tap0 0 10f
cwsettle settle 0 10f
cwclk clk 0 30f
