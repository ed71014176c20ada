tone: whole DAC with its stimulus logic, -3 dBFS tone at fs/1024
.include ../spice/fts_dac.spice
.param tcode = 31
.param reset_end = 17.5n
.param reset_state = 0
.include stim_fixture.sp
.model stim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tone.vvp"]

* SUPPLIES, REFERENCE AND COMMON MODE
* The logic's buffers sit on vdig, so i(vdd) is the macro's own current.
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd irefin 10u
rref vdd irefin 10meg
rirf irefin iref 1k
vcm vcmin 0 0.9
rcm vcmin vcm 1k

xdut vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 settle clk
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vcm outp outn fts_dac
cloadp outp 0 10p
cloadn outn 0 10p

* RESET, REGISTER FILL, 100 SETTLING AND 1024 ANALYSED CYCLES
.option klu
.csparam vdd_value = {vdd}

.control
save v(outp) v(outn) v(tap0) i(vdd) v(xdut.vbp) v(xdut.vbc) v(xdut.sump) v(xdut.sumn) v(settle)
tran 5n 11.405u
meas tran idd_avg avg i(vdd) from=1.155u to=11.395u
let power = -idd_avg * vdd_value * 1e3
echo "power_mw = $&power"
linearize v(outp) v(outn) v(tap0)
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(outp) v(outn) v(tap0)
setplot tran1
linearize v(xdut.vbp) v(xdut.vbc) v(xdut.sump) v(xdut.sumn) v(settle)
wrdata tone_bias.txt v(xdut.vbp) v(xdut.vbc) v(xdut.sump) v(xdut.sumn) v(settle)
.endc
.end
