* ==================================================================================================
* short.sp: outputs into a short, current limit and recovery
* ==================================================================================================

.include ../blocks/cravix.spice
.include board.spice

.param vdd=5 iload=0.001 esr=0.01 vcol=2.5 rforce=1
* DC forcing: a resistance of 1 TOhm leaves the pin free
.param rf_r=1e12 vf_r=0 rf_c=1e12 vf_c=0

* ---- supply, circuit, board and loads
vsup avdd_s 0 dc {vdd}
rsup avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut avdd 0 pin_r pin_c vref ib0 ib1 cravix
* pin currents, positive out of the chip
vam_r pin_r vreset dc 0
vam_c pin_c vcc dc 0
xboard vreset vcc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}

* ---- DC forcing through rforce from a bench source
rfr vreset vfr_n {rf_r}
vfr vfr_n 0 dc {vf_r}
rfc vcc vfc_n {rf_c}
vfc vfc_n 0 dc {vf_c}

* ---- transient short
* A bench conductance to ground steps from 0 to 1/rforce in 1 us, for 200 us: VRESET at 50 us, VCC
* at 700 us. Each output is judged 400 us after its short ends.
vsh_r sh_r 0 dc 0 pwl(0 0 50u 0 51u 1 250u 1 251u 0)
vsh_c sh_c 0 dc 0 pwl(0 0 700u 0 701u 1 900u 1 901u 0)
bsh_r vreset 0 i = v(sh_r)*v(vreset)/{rforce}
bsh_c vcc 0 i = v(sh_c)*v(vcc)/{rforce}

.control
save v(vreset) v(vcc) i(vam_r) i(vam_c)

* ---- both free: the values the droop points are taken from
op
let vreset_v = v(vreset)
let vcc_v = v(vcc)
let r99 = 0.99*vreset_v
let c99 = 0.99*vcc_v
set r99 = $&r99
set c99 = $&c99
print vreset_v vcc_v

* ---- VRESET at 0 V, at 90% (2.43 V), and its 1% droop point; VCC loaded
alterparam rf_r={rforce}
alterparam vf_r=0
reset
op
let vreset_short_ma = i(vam_r)*1e3
let vcc_at_vreset_short_v = v(vcc)
print vreset_short_ma vcc_at_vreset_short_v
alterparam vf_r=2.43
reset
op
let vreset_lim_ma = i(vam_r)*1e3
print vreset_lim_ma
dc vfr 2.55 2.75 0.005
meas dc ir99 find i(vam_r) when v(vreset)=$r99
let vreset_droop1_ma = ir99*1e3
print vreset_droop1_ma

* ---- VCC at 0 V, at 90% (3.78 V), and its 1% droop point; VRESET loaded
alterparam rf_r=1e12
alterparam rf_c={rforce}
alterparam vf_c=0
reset
op
let vcc_short_ma = i(vam_c)*1e3
let vreset_at_vcc_short_v = v(vreset)
print vcc_short_ma vreset_at_vcc_short_v
alterparam vf_c=3.78
reset
op
let vcc_lim_ma = i(vam_c)*1e3
print vcc_lim_ma
dc vfc 4.0 4.3 0.005
meas dc ic99 find i(vam_c) when v(vcc)=$c99
let vcc_droop1_ma = ic99*1e3
print vcc_droop1_ma

* ---- both at 0 V
alterparam rf_r={rforce}
alterparam vf_r=0
alterparam vf_c=0
reset
op
let both_short_ma = (i(vam_r)+i(vam_c))*1e3
print both_short_ma

* ---- transient from the load into a short and back
alterparam rf_r=1e12
alterparam rf_c=1e12
reset
tran 1u 1.35m 0 2u
meas tran r_pre find v(vreset) at=45u
meas tran c_pre find v(vcc) at=45u
meas tran ir_peak max i(vam_r) from=50u to=250u
meas tran ir_held find i(vam_r) at=240u
meas tran ic_peak max i(vam_c) from=700u to=900u
meas tran ic_held find i(vam_c) at=890u
meas tran r_after find v(vreset) at=651u
meas tran c_after find v(vcc) at=1.301m
meas tran r_over max v(vreset) from=251u to=651u
meas tran c_over max v(vcc) from=901u to=1.301m
meas tran c_dip min v(vcc) from=45u to=695u
meas tran r_dip min v(vreset) from=695u to=1.301m
let vreset_short_peak_ma = ir_peak*1e3
let vreset_short_tran_ma = ir_held*1e3
let vcc_short_peak_ma = ic_peak*1e3
let vcc_short_tran_ma = ic_held*1e3
let vreset_recover_err_mv = (r_after-r_pre)*1e3
let vcc_recover_err_mv = (c_after-c_pre)*1e3
let vreset_recover_over_mv = (r_over-r_pre)*1e3
let vcc_recover_over_mv = (c_over-c_pre)*1e3
let vcc_dip_at_vreset_short_mv = (c_pre-c_dip)*1e3
let vreset_dip_at_vcc_short_mv = (r_pre-r_dip)*1e3
print vreset_short_peak_ma vreset_short_tran_ma vcc_short_peak_ma vcc_short_tran_ma
print vreset_recover_err_mv vcc_recover_err_mv vreset_recover_over_mv vcc_recover_over_mv
print vcc_dip_at_vreset_short_mv vreset_dip_at_vcc_short_mv

* recovered: back within 1% of the value before the short, and the other output held within 1%
let vreset_recovered = 0
if (abs(vreset_recover_err_mv) < 27) & (vreset_dip_at_vcc_short_mv < 27)
  let vreset_recovered = 1
end
let vcc_recovered = 0
if (abs(vcc_recover_err_mv) < 42) & (vcc_dip_at_vreset_short_mv < 42)
  let vcc_recovered = 1
end
print vreset_recovered vcc_recovered
.endc
.end
