* ==================================================================================================
* dc.sp: the outputs at the operating point
* ==================================================================================================

.include ../blocks/cravix.spice
.include board.spice

.param vdd=5 iload=0 esr=0.01 vcol=2.5

vsup avdd_s 0 dc {vdd}
rsup avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut avdd 0 vreset vcc vdd vccc vref ib0 ib1 cravix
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
