* ==================================================================================================
* linestep.sp: VREF and IB glitch on a 0.5 V supply step
* ==================================================================================================

.include loop_top.spice
.include board.spice

.param vlow=4.75 vhigh=5.25 dvdd=1.8 esr=0.01 vcol=2.5
.param ramp=100u tedge=1u thold=200u
.param tup={ramp+1m} tdown={tup+tedge+thold} tstop={tdown+tedge+thold}

* ---- Supply through 1 Ohm: ramp to vlow, settle 1 ms, step to vhigh and back
vsup    avdd_s 0 pwl(0 0 {ramp} {vlow} {tup} {vlow} {tup+tedge} {vhigh} {tdown} {vhigh} {tdown+tedge} {vlow})
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut    avdd 0 vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n cravix_held
xhost   dvdd clk csb sdi sdo rst_n 0 host_idle
xboard  vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}

.option method=gear
.tran 0.1u {tstop} 0 0.2u
.save v(vref) v(ib0) v(ib1) v(vcol)

* ---- Values before each edge
.meas tran f_up find v(vref) at={tup}
.meas tran f_down find v(vref) at={tdown}
.meas tran p0_up find par('(v(vcol)-v(ib0))/1k') at={tup}
.meas tran p0_down find par('(v(vcol)-v(ib0))/1k') at={tdown}
.meas tran p1_up find par('(v(vcol)-v(ib1))/1k') at={tup}
.meas tran p1_down find par('(v(vcol)-v(ib1))/1k') at={tdown}

* ---- Excursions until the next edge
.meas tran f_up_max max v(vref) from={tup} to={tdown}
.meas tran f_up_min min v(vref) from={tup} to={tdown}
.meas tran f_down_max max v(vref) from={tdown} to={tstop}
.meas tran f_down_min min v(vref) from={tdown} to={tstop}
.meas tran p0_up_max max par('(v(vcol)-v(ib0))/1k') from={tup} to={tdown}
.meas tran p0_up_min min par('(v(vcol)-v(ib0))/1k') from={tup} to={tdown}
.meas tran p0_down_max max par('(v(vcol)-v(ib0))/1k') from={tdown} to={tstop}
.meas tran p0_down_min min par('(v(vcol)-v(ib0))/1k') from={tdown} to={tstop}
.meas tran p1_up_max max par('(v(vcol)-v(ib1))/1k') from={tup} to={tdown}
.meas tran p1_up_min min par('(v(vcol)-v(ib1))/1k') from={tup} to={tdown}
.meas tran p1_down_max max par('(v(vcol)-v(ib1))/1k') from={tdown} to={tstop}
.meas tran p1_down_min min par('(v(vcol)-v(ib1))/1k') from={tdown} to={tstop}

.meas tran vref_step_mv param='1e3*max(max(f_up_max-f_up, f_up-f_up_min), max(f_down_max-f_down, f_down-f_down_min))'
.meas tran ib0_step_pct param='100*max(max(p0_up_max-p0_up, p0_up-p0_up_min)/p0_up, max(p0_down_max-p0_down, p0_down-p0_down_min)/p0_down)'
.meas tran ib1_step_pct param='100*max(max(p1_up_max-p1_up, p1_up-p1_up_min)/p1_up, max(p1_down_max-p1_down, p1_down-p1_down_min)/p1_down)'
.end
