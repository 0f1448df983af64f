* ==================================================================================================
* trim_step.sp: vr after a full-range trim code change
* ==================================================================================================

.include loop_top.spice
.include board.spice

.param vdd=5 dvdd=1.8 iload=0 esr=0.01 vcol=2.5
.param ramp=100u tedge=2n tjump=2m tsettle=1m tback={tjump+3m} tstop={tback+tsettle}

* ---- Supply, board and loads
* AVDD ramps up at code -16 and settles before the first jump.
vsup    avdd_s 0 pwl(0 0 {ramp} {vdd})
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xboard  vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}
iload_d vdd 0 dc {iload}
iload_x vccc 0 dc {iload}

* ---- Code at the level shifters' inputs, dvdd levels, 2 ns edges
* Code -16 (10000) through the supply ramp, +15 (01111) from tjump, -16 again from tback.
vcode4 code4 0 pwl(0 {dvdd} {tjump} {dvdd} {tjump+tedge} 0 {tback} 0 {tback+tedge} {dvdd})
vcode3 code3 0 pwl(0 0 {tjump} 0 {tjump+tedge} {dvdd} {tback} {dvdd} {tback+tedge} 0)
vcode2 code2 0 pwl(0 0 {tjump} 0 {tjump+tedge} {dvdd} {tback} {dvdd} {tback+tedge} 0)
vcode1 code1 0 pwl(0 0 {tjump} 0 {tjump+tedge} {dvdd} {tback} {dvdd} {tback+tedge} 0)
vcode0 code0 0 pwl(0 0 {tjump} 0 {tjump+tedge} {dvdd} {tback} {dvdd} {tback+tedge} 0)

* ---- Top level, the logic's code outputs set aside and the shifters' inputs brought out
xdut avdd 0 vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n code4 code3 code2 code1 code0
+ cravix_trim
xhost dvdd clk csb sdi sdo rst_n 0 host_idle

.option method=gear
.tran 2u {tstop} 0 2u
.save v(xdut.vr_reset)

* ---- vr 1 ms after each edge
* Up: against vr 3 ms after the edge (30 time constants of the filter). Down: against vr just before
* the first jump.
.meas tran vr_start find v(xdut.vr_reset) at={tjump}
.meas tran vr_up find v(xdut.vr_reset) at={tjump+tsettle}
.meas tran vr_high find v(xdut.vr_reset) at={tback}
.meas tran vr_down find v(xdut.vr_reset) at={tstop}
.meas tran miss_up param='abs(vr_up-vr_high)'
.meas tran miss_down param='abs(vr_down-vr_start)'
.meas tran trim_settle_mv param='1e3*max(miss_up, miss_down)'
.end
