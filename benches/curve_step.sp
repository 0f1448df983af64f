* Cravix datasheet curve: VRESET and VCC through a 0 to 1 mA load step
* ==================================================================================================
* curve_step.sp: load-step response of both regulators
* ==================================================================================================
.include loop_top.spice
.include board.spice

.param vdd=5 dvdd=1.8 iload=0 esr=0.01 vcol=2.5
.param istep=1m tedge=1u trise=100u tfall=500u tstop=700u

* ---- Supply, board and loads
* The run starts from the operating point; both sinks step together with 1 us edges.
vsup    avdd_s 0 dc {vdd}
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut    avdd 0 vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n cravix_held
xhost   dvdd clk csb sdi sdo rst_n 0 host_idle

* Starting guesses for the operating point. From all-zero nodes the start-up latch (det, run) and the
* pass devices' well switches leave Newton without a path: gmin and source stepping can fail and
* ngspice's transient fallback stops before the outputs settle. .nodeset only seeds the first
* iterations; the solution is the circuit's own.
.nodeset v(vreset)=2.7 v(vcc)=4.2 v(vdd)=4.2 v(vccc)=4.2 v(vref)=0.64 v(xdut.pb)={vdd-1.7}
+ v(xdut.pbc)={vdd-2.45} v(xdut.xiref.det)=0 v(xdut.xiref.run)={vdd}
xboard  vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 pwl(0 {iload} {trise} {iload} {trise+tedge} {iload+istep} {tfall} {iload+istep} {tfall+tedge} {iload})
iload_c vcc 0 pwl(0 {iload} {trise} {iload} {trise+tedge} {iload+istep} {tfall} {iload+istep} {tfall+tedge} {iload})

* ---- Step
.option method=gear
.tran 0.2u {tstop} 0 0.5u
.save v(vreset) v(vcc)
.control
run
set wr_singlescale
set wr_vecnames
wrdata curve_step.dat v(vreset) v(vcc)

* ---- Dips under the rising edge (times as trise and tfall)
meas tran r_pre find v(vreset) at=100u
meas tran r_min min v(vreset) from=100u to=500u
meas tran c_pre find v(vcc) at=100u
meas tran c_min min v(vcc) from=100u to=500u
let vreset_dip_mv = (r_pre-r_min)*1e3
let vcc_dip_mv = (c_pre-c_min)*1e3
print vreset_dip_mv vcc_dip_mv
.endc
.end
