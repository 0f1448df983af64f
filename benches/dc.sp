* ==================================================================================================
* dc.sp: the outputs at the operating point
* ==================================================================================================

.include loop_top.spice
.include board.spice

.param vdd=5 dvdd=1.8 iload=0 esr=0.01 vcol=2.5

vsup avdd_s 0 dc {vdd}
rsup avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut avdd 0 vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n cravix_held
xhost dvdd clk csb sdi sdo rst_n 0 host_idle

* Starting guesses for the operating point. From all-zero nodes the start-up latch (det, run) and the
* pass devices' well switches leave Newton without a path: gmin and source stepping can fail and
* ngspice's transient fallback stops before the outputs settle. .nodeset only seeds the first
* iterations; the solution is the circuit's own.
.nodeset v(vreset)=2.7 v(vcc)=4.2 v(vdd)=4.2 v(vccc)=4.2 v(vref)=0.64 v(xdut.pb)={vdd-1.7}
+ v(xdut.pbc)={vdd-2.45} v(xdut.xiref.det)=0 v(xdut.xiref.run)={vdd}
* The dvdd detector released and the level shifters' latches at code 0: its Schmitt trigger and
* latches, left to Newton, can stall the operating point.
.nodeset v(xdut.xls.det)=0.16 v(xdut.xls.good)={vdd} v(xdut.xls.bad)=0 v(xdut.xls.alow)=0
+ v(xdut.xls.timer)={vdd} v(xdut.xls.hold)=0 v(xdut.xls.run)={vdd} v(xdut.xls.pst)=1.36 v(xdut.xls.nst)=0
+ v(xdut.xls.pref)={vdd-1.7} v(xdut.xls.phys)={vdd} v(xdut.por_n)={dvdd}
+ v(xdut.xls.na4)={vdd} v(xdut.xls.nb4)=0 v(xdut.xls.na3)={vdd} v(xdut.xls.nb3)=0 v(xdut.xls.na2)={vdd}
+ v(xdut.xls.nb2)=0 v(xdut.xls.na1)={vdd} v(xdut.xls.nb1)=0 v(xdut.xls.na0)={vdd} v(xdut.xls.nb0)=0
xboard vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}
iload_d vdd 0 dc {iload}
iload_x vccc 0 dc {iload}

.control
op
let vreset_v = v(vreset)
let vcc_v = v(vcc)
let vdd_v = v(vdd)
let vccc_v = v(vccc)
let vref_v = v(vref)
let ib0_ua = (v(vcol)-v(ib0))*1e3
print vreset_v vcc_v vdd_v vccc_v vref_v ib0_ua
.endc
.end
