* ==================================================================================================
* drift.sp: VRESET over 0 to 70 C, box method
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

.dc temp 0 70 5
.save v(vreset)
.meas dc rmax max v(vreset)
.meas dc rmin min v(vreset)
.meas dc vreset_ppm_c param='(rmax-rmin)/(2.70*70)*1e6'
.end
