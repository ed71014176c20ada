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

xdut vdd 0 iref settle clk
+ trim_on62 trim_on61 trim_on60 trim_on59 trim_on58 trim_on57 trim_on56 trim_on55 trim_on54 trim_on53 trim_on52 trim_on51 trim_on50 trim_on49 trim_on48 trim_on47 trim_on46 trim_on45 trim_on44 trim_on43 trim_on42
+ trim_on41 trim_on40 trim_on39 trim_on38 trim_on37 trim_on36 trim_on35 trim_on34 trim_on33 trim_on32 trim_on31 trim_on30 trim_on29 trim_on28 trim_on27 trim_on26 trim_on25 trim_on24 trim_on23 trim_on22 trim_on21
+ trim_on20 trim_on19 trim_on18 trim_on17 trim_on16 trim_on15 trim_on14 trim_on13 trim_on12 trim_on11 trim_on10 trim_on9 trim_on8 trim_on7 trim_on6 trim_on5 trim_on4 trim_on3 trim_on2 trim_on1 trim_on0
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
