* ==================================================================================================
* psrr.sp: VRESET and VCC supply rejection
* ==================================================================================================

.include ../blocks/cravix.spice
.include board.spice

.param vdd=5 iload=0 esr=0.01 vcol=2.5

vsup avdd_s 0 dc {vdd} ac 1
rsup avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut avdd 0 vreset vcc vdd vccc vref ib0 ib1 cravix
xboard vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}
iload_d vdd 0 dc {iload}
iload_x vccc 0 dc {iload}

.ac dec 10 100 10k
.save v(vreset) v(vcc) v(avdd_s)
.meas ac gr find vdb(vreset) at=1k
.meas ac gc find vdb(vcc) at=1k
.meas ac vreset_db param='-gr'
.meas ac vcc_db param='-gc'
.end
