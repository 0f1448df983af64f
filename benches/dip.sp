* ==================================================================================================
* dip.sp: AVDD dip below the outputs, reverse current and wells
* ==================================================================================================

.include ../blocks/cravix.spice
.include board.spice

.param vdd=5 iload=0 esr=0.01 vcol=2.5
.param ramp=1u vdip=0 tdip=1.5m wdip=100u tedge=1u tback={tdip+2*tedge+wdip} tstop={tback+1.02m}

* ---- Supply: ramp from 0, settle, then the dip, through 1 Ohm
vsup    avdd_s 0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip+tedge} {vdip} {tdip+tedge+wdip} {vdip} {tback} {vdd})
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut    avdd 0 vreset vcc vref ib0 ib1 cravix
xboard  vreset vcc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}

.option method=gear
.tran 0.2u {tstop} 0 1u
.save v(avdd) v(vref) v(ib0) v(ib1) v(vcol) v(vreset) v(vcc) i(vsup)

* ---- Junctions beside the pass devices
* Both pass devices sit in the common n-well on AVDD, so the outputs are the p+ sides to watch.
.meas tran fwd_r max par('v(vreset)-v(avdd)') from=0 to={tstop}
.meas tran fwd_c max par('v(vcc)-v(avdd)') from=0 to={tstop}
.meas tran junction_fwd_v param='max(fwd_r, fwd_c)'

* ---- Current pushed back into the supply, and the outputs in the dip
.meas tran back_max max i(vsup) from={tdip} to={tback}
.meas tran reverse_ma param='back_max*1e3'
.meas tran vreset_low_v min v(vreset) from={tdip} to={tback}
.meas tran vcc_low_v min v(vcc) from={tdip} to={tback}

* ---- Outputs in their windows 1 ms after AVDD is back
.meas tran r_end find v(vreset) at={tback+1m}
.meas tran c_end find v(vcc) at={tback+1m}
.meas tran f_end find v(vref) at={tback+1m}
.meas tran p0_end find par('(v(vcol)-v(ib0))/1k') at={tback+1m}
.meas tran p1_end find par('(v(vcol)-v(ib1))/1k') at={tback+1m}
.meas tran outputs_back param='(r_end>2.619 && r_end<2.781 ? 1 : 0) + (c_end>4.074 && c_end<4.326 ? 1 : 0)
+ + (f_end>0.585 && f_end<0.715 ? 1 : 0) + (p0_end>22.5u && p0_end<37.5u ? 1 : 0)
+ + (p1_end>22.5u && p1_end<37.5u ? 1 : 0)'
.end
