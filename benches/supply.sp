* ==================================================================================================
* supply.sp: outputs through a 1 us ramp and a 50 us dip
* ==================================================================================================

.include ../blocks/cravix.spice
.include board.spice

.param vdd=5 iload=0 esr=0.01 vcol=2.5
.param ramp=1u vdip=3 tdip=1.5m wdip=50u tedge=1u tstop={tdip+wdip+1m}

* ---- Supply: ramp from 0, then the dip, through 1 Ohm
vsup    avdd_s 0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip+tedge} {vdip} {tdip+tedge+wdip} {vdip} {tdip+2*tedge+wdip} {vdd})
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut    avdd 0 vreset vcc vdd vccc vref ib0 ib1 cravix
xboard  vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}
iload_d vdd 0 dc {iload}
iload_x vccc 0 dc {iload}

.option method=gear
.tran 0.2u {tstop} 0 2u
.save v(avdd) v(vref) v(ib0) v(vcol) v(vreset) v(vcc) i(vsup)

* ---- Ramp: VREF's excursion and IB0's peak in the first 100 us
.meas tran vref_peak_v max v(vref) from=0 to=100u
.meas tran vref_back_us when v(vref)=0.715 fall=last from=0 to=1m
.meas tran ib0_peak_ua max par('(v(vcol)-v(ib0))*1e3') from=0 to=100u

* ---- Dip: how far each output falls, and the current pushed back into the supply
.meas tran vreset_pre_v find v(vreset) at={tdip}
.meas tran vcc_pre_v find v(vcc) at={tdip}
.meas tran vreset_dip_v min v(vreset) from={tdip} to={tstop}
.meas tran vcc_dip_v min v(vcc) from={tdip} to={tstop}
.meas tran back_ma max par('i(vsup)*1e3') from={tdip} to={tdip+2*tedge+wdip}
.meas tran vreset_end_v find v(vreset) at={tstop}
.meas tran vcc_end_v find v(vcc) at={tstop}
.end
