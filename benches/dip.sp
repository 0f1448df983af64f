* ==================================================================================================
* dip.sp: AVDD dip below the outputs, reverse current and wells
* ==================================================================================================

.include loop_top.spice
.include board.spice

.param vdd=5 dvdd=1.8 iload=0 esr=0.01 vcol=2.5
.param ramp=1u vdip=0 tdip=1.5m wdip=100u tedge=1u tback={tdip+2*tedge+wdip} tstop={tback+1.02m}

* ---- Supply: ramp from 0, settle, then the dip, through 1 Ohm
vsup    avdd_s 0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip+tedge} {vdip} {tdip+tedge+wdip} {vdip} {tback} {vdd})
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut    avdd 0 vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n cravix_held
xhost   dvdd clk csb sdi sdo rst_n 0 host_idle
xboard  vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}
iload_d vdd 0 dc {iload}
iload_x vccc 0 dc {iload}

.option method=gear
.tran 0.2u {tstop} 0 1u
.save v(avdd) v(vref) v(ib0) v(ib1) v(vcol) v(vreset) v(vcc) i(vsup)
+ v(xdut.xrr.well) v(xdut.xrr.pass_gate) v(xdut.xrr.cut) v(xdut.gate_reset)
+ v(xdut.xrc.well) v(xdut.xrc.pass_gate) v(xdut.xrc.cut) v(xdut.gate_vcc)
+ v(vdd) v(xdut.xrd.well) v(xdut.xrd.pass_gate) v(xdut.xrd.cut) v(xdut.gate_vdd)
+ v(vccc) v(xdut.xrx.well) v(xdut.xrx.pass_gate) v(xdut.xrx.cut) v(xdut.gate_vccc)

* ---- Junctions beside the pass devices
* Every p+ node in each pass device's n-well against that well: AVDD, the output, the pass gate, the
* amplifier's output at the gate switch, and the cut line.
.meas tran fwd_r_avdd max par('v(avdd)-v(xdut.xrr.well)') from=0 to={tstop}
.meas tran fwd_r_out max par('v(vreset)-v(xdut.xrr.well)') from=0 to={tstop}
.meas tran fwd_r_gate max par('v(xdut.xrr.pass_gate)-v(xdut.xrr.well)') from=0 to={tstop}
.meas tran fwd_r_amp max par('v(xdut.gate_reset)-v(xdut.xrr.well)') from=0 to={tstop}
.meas tran fwd_r_cut max par('v(xdut.xrr.cut)-v(xdut.xrr.well)') from=0 to={tstop}
.meas tran fwd_c_avdd max par('v(avdd)-v(xdut.xrc.well)') from=0 to={tstop}
.meas tran fwd_c_out max par('v(vcc)-v(xdut.xrc.well)') from=0 to={tstop}
.meas tran fwd_c_gate max par('v(xdut.xrc.pass_gate)-v(xdut.xrc.well)') from=0 to={tstop}
.meas tran fwd_c_amp max par('v(xdut.gate_vcc)-v(xdut.xrc.well)') from=0 to={tstop}
.meas tran fwd_c_cut max par('v(xdut.xrc.cut)-v(xdut.xrc.well)') from=0 to={tstop}
.meas tran fwd_d_avdd max par('v(avdd)-v(xdut.xrd.well)') from=0 to={tstop}
.meas tran fwd_d_out max par('v(vdd)-v(xdut.xrd.well)') from=0 to={tstop}
.meas tran fwd_d_gate max par('v(xdut.xrd.pass_gate)-v(xdut.xrd.well)') from=0 to={tstop}
.meas tran fwd_d_amp max par('v(xdut.gate_vdd)-v(xdut.xrd.well)') from=0 to={tstop}
.meas tran fwd_d_cut max par('v(xdut.xrd.cut)-v(xdut.xrd.well)') from=0 to={tstop}
.meas tran fwd_x_avdd max par('v(avdd)-v(xdut.xrx.well)') from=0 to={tstop}
.meas tran fwd_x_out max par('v(vccc)-v(xdut.xrx.well)') from=0 to={tstop}
.meas tran fwd_x_gate max par('v(xdut.xrx.pass_gate)-v(xdut.xrx.well)') from=0 to={tstop}
.meas tran fwd_x_amp max par('v(xdut.gate_vccc)-v(xdut.xrx.well)') from=0 to={tstop}
.meas tran fwd_x_cut max par('v(xdut.xrx.cut)-v(xdut.xrx.well)') from=0 to={tstop}
.meas tran fwd_r param='max(max(max(fwd_r_avdd, fwd_r_out), max(fwd_r_gate, fwd_r_amp)), fwd_r_cut)'
.meas tran fwd_c param='max(max(max(fwd_c_avdd, fwd_c_out), max(fwd_c_gate, fwd_c_amp)), fwd_c_cut)'
.meas tran fwd_d param='max(max(max(fwd_d_avdd, fwd_d_out), max(fwd_d_gate, fwd_d_amp)), fwd_d_cut)'
.meas tran fwd_x param='max(max(max(fwd_x_avdd, fwd_x_out), max(fwd_x_gate, fwd_x_amp)), fwd_x_cut)'
.meas tran junction_fwd_v param='max(max(fwd_r, fwd_c), max(fwd_d, fwd_x))'

* ---- Current pushed back into the supply, and the outputs in the dip
.meas tran back_max max i(vsup) from={tdip} to={tback}
.meas tran reverse_ma param='back_max*1e3'
.meas tran vreset_low_v min v(vreset) from={tdip} to={tback}
.meas tran vcc_low_v min v(vcc) from={tdip} to={tback}
.meas tran vdd_low_v min v(vdd) from={tdip} to={tback}
.meas tran vccc_low_v min v(vccc) from={tdip} to={tback}

* ---- Outputs in their windows 1 ms after AVDD is back
.meas tran r_end find v(vreset) at={tback+1m}
.meas tran c_end find v(vcc) at={tback+1m}
.meas tran d_end find v(vdd) at={tback+1m}
.meas tran x_end find v(vccc) at={tback+1m}
.meas tran f_end find v(vref) at={tback+1m}
.meas tran p0_end find par('(v(vcol)-v(ib0))/1k') at={tback+1m}
.meas tran p1_end find par('(v(vcol)-v(ib1))/1k') at={tback+1m}
.meas tran outputs_back param='(r_end>2.619 && r_end<2.781 ? 1 : 0) + (c_end>4.074 && c_end<4.326 ? 1 : 0)
+ + (d_end>4.074 && d_end<4.326 ? 1 : 0) + (x_end>4.074 && x_end<4.326 ? 1 : 0)
+ + (f_end>0.585 && f_end<0.715 ? 1 : 0) + (p0_end>22.5u && p0_end<37.5u ? 1 : 0)
+ + (p1_end>22.5u && p1_end<37.5u ? 1 : 0)'
.end
