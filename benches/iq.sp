* ==================================================================================================
* iq.sp: supply current with no load
* ==================================================================================================

.include ../blocks/cravix.spice
.include board.spice

.param vdd=5 ramp=100u esr=0.01 vcol=2.5

vsup avdd_s 0 pwl(0 0 {ramp} {vdd})
rsup avdd_s avdd 1
* IB0 and IB1 draw from the column line, not from AVDD
vcolsrc vcol 0 dc {vcol}
xdut avdd 0 vreset vcc vdd vccc vref ib0 ib1 cravix
xboard vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}

* A transient, not .op: an operating point can leave a start-up circuit half on.
.option method=gear
.tran 2u {ramp+1.6m} 0 2u
.save i(vsup) v(vreset) v(vcc)
* The reservoirs have charged and the vr filters settled 1.4 ms after the ramp; average over the last 200 us.
.meas tran isup avg i(vsup) from={ramp+1.4m} to={ramp+1.6m}
.meas tran iq_ua param='-isup*1e6'
.end
