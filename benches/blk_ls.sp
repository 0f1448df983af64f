* blk_ls: trim level shifters and dvdd detector
* ==================================================================================================
* blk_ls.sp: trim_ls in both power-up orders, static and switching
* ==================================================================================================

* ---- loads: switch gates on sel and selb, two cell inputs on por_n ----
.subckt gates por_n sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0
cp  por_n 0 5f
cs4 sel4  0 50f
cs3 sel3  0 50f
cs2 sel2  0 50f
cs1 sel1  0 50f
cs0 sel0  0 50f
cb4 selb4 0 50f
cb3 selb3 0 50f
cb2 selb2 0 50f
cb1 selb1 0 50f
cb0 selb0 0 50f
.ends gates

* ---- logic stand-in for xb and xc ----
* The flops hold code -1 (every output away from code 0) until por_n has been low with dvdd above
* 1.2 V, then code 0, as a register with asynchronous reset and rst_n high would.
.model swreset sw vt=0.5 vh=0.1 ron=1k roff=1e12
.subckt flops dvdd por_n code4 code3 code2 code1 code0
cmem mem 0 1p
sclear mem 0 clear 0 swreset
bclear clear 0 v = u(v(dvdd)-1.2)*u(0.5*v(dvdd)-v(por_n))
bq4 code4 0 v = v(dvdd)*u(v(mem)-0.5)
bq3 code3 0 v = v(dvdd)*u(v(mem)-0.5)
bq2 code2 0 v = v(dvdd)*u(v(mem)-0.5)
bq1 code1 0 v = v(dvdd)*u(v(mem)-0.5)
bq0 code0 0 v = v(dvdd)*u(v(mem)-0.5)
.ends flops

* ==================================================================================================
* xa: AVDD first, dvdd ramps up, codes switch, dvdd ramps down
* ==================================================================================================
vava avdd_a 0 {vdd}
vdva dvdd_a 0 pwl(0 0 10u 0 1.01m {dvdd} 1.3m {dvdd} 2.3m 0)

* code program: 0, then -11 (10101) at 1.15 ms, +10 (01010) at 1.2 ms, held through the fall
vpa  pa  0 pwl(0 0 1.15m 0 1.150002m 1)
vpb  pb  0 pwl(0 0 1.2m 0 1.200002m 1)
bca4 code_a4 0 v = v(dvdd_a)*v(pa)*(1-v(pb))
bca3 code_a3 0 v = v(dvdd_a)*v(pb)
bca2 code_a2 0 v = v(dvdd_a)*v(pa)*(1-v(pb))
bca1 code_a1 0 v = v(dvdd_a)*v(pb)
bca0 code_a0 0 v = v(dvdd_a)*v(pa)*(1-v(pb))

xa avdd_a 0 dvdd_a code_a4 code_a3 code_a2 code_a1 code_a0 por_a sa4 sa3 sa2 sa1 sa0 sba4 sba3 sba2 sba1 sba0 trim_ls
xla por_a sa4 sa3 sa2 sa1 sa0 sba4 sba3 sba2 sba1 sba0 gates

* latches seeded at code -1, every output away from code 0
.ic v(xa.na4)=0 v(xa.nb4)={vdd} v(xa.na3)=0 v(xa.nb3)={vdd} v(xa.na2)=0 v(xa.nb2)={vdd}
.ic v(xa.na1)=0 v(xa.nb1)={vdd} v(xa.na0)=0 v(xa.nb0)={vdd}

* ==================================================================================================
* xb: dvdd first, AVDD in 20 us
* ==================================================================================================
vavb avdd_b 0 pwl(0 0 10u 0 30u {vdd})
vdvb dvdd_b 0 {dvdd}
xfb dvdd_b por_b code_b4 code_b3 code_b2 code_b1 code_b0 flops
xb avdd_b 0 dvdd_b code_b4 code_b3 code_b2 code_b1 code_b0 por_b sb4 sb3 sb2 sb1 sb0 sbb4 sbb3 sbb2 sbb1 sbb0 trim_ls
xlb por_b sb4 sb3 sb2 sb1 sb0 sbb4 sbb3 sbb2 sbb1 sbb0 gates

* ==================================================================================================
* xc: dvdd first, AVDD in 2 ms
* ==================================================================================================
vavc avdd_c 0 pwl(0 0 10u 0 2.01m {vdd})
vdvc dvdd_c 0 {dvdd}
xfc dvdd_c por_c code_c4 code_c3 code_c2 code_c1 code_c0 flops
xc avdd_c 0 dvdd_c code_c4 code_c3 code_c2 code_c1 code_c0 por_c sc4 sc3 sc2 sc1 sc0 scb4 scb3 scb2 scb1 scb0 trim_ls
xlc por_c sc4 sc3 sc2 sc1 sc0 scb4 scb3 scb2 scb1 scb0 gates

.ic v(xfb.mem)=1 v(xfc.mem)=1

.control
save v(avdd_a) v(dvdd_a) i(vava) i(vdva) v(por_a) v(xa.hold) v(xa.good) v(code_a0) v(code_a1)
save v(sa4) v(sa3) v(sa2) v(sa1) v(sa0) v(sba4) v(sba3) v(sba2) v(sba1) v(sba0)
save v(avdd_b) v(xb.hold) v(sb4) v(sb3) v(sb2) v(sb1) v(sb0) v(sbb4) v(sbb3) v(sbb2) v(sbb1) v(sbb0)
save v(avdd_c) v(sc4) v(sc3) v(sc2) v(sc1) v(sc0) v(scb4) v(scb3) v(scb2) v(scb1) v(scb0)
tran 20n 3.2m 0 1u
define mx(a, b) (a+b+abs(a-b))/2
let vdd_now = vecmax(v(avdd_a))
let dvdd_now = vecmax(v(dvdd_a))

* ---- detector levels on the slow dvdd ramp (xa) ----
let hmid = 0.5*vdd_now
meas tran t_good when v(xa.good)=$&hmid rise=1
meas tran sense find v(dvdd_a) at=t_good
echo "ls_sense_v = $&sense"
meas tran t_release when v(xa.hold)=$&hmid fall=1
meas tran release find v(dvdd_a) at=t_release
echo "ls_shifter_release_v = $&release"
meas tran t_porn when v(por_a)=0.7 rise=1
meas tran porn_release find v(dvdd_a) at=t_porn
echo "ls_release_v = $&porn_release"
meas tran t_hold when v(xa.hold)=$&hmid rise=1
meas tran hold find v(dvdd_a) at=t_hold
echo "ls_hold_v = $&hold"
let ls_release_delay_us = (t_release-t_good)*1e6
echo "ls_release_delay_us = $&ls_release_delay_us"

* ---- static currents (xa): code 0 before 1.15 ms, code +10 before 1.3 ms ----
let tq0a = 1.13m
let tq0b = 1.145m
let tq1a = 1.28m
let tq1b = 1.295m
meas tran iq0 avg i(vava) from=$&tq0a to=$&tq0b
meas tran iq1 avg i(vava) from=$&tq1a to=$&tq1b
meas tran id0 avg i(vdva) from=$&tq0a to=$&tq0b
meas tran id1 avg i(vdva) from=$&tq1a to=$&tq1b
let ls_iq_code0_ua = -iq0*1e6
let ls_iq_code10_ua = -iq1*1e6
let ls_iq_ua = mx(ls_iq_code0_ua, ls_iq_code10_ua)
let ls_dvdd_code0_na = -id0*1e9
let ls_dvdd_code10_na = -id1*1e9
let ls_dvdd_na = mx(ls_dvdd_code0_na, ls_dvdd_code10_na)
echo "ls_iq_code0_ua = $&ls_iq_code0_ua"
echo "ls_iq_code10_ua = $&ls_iq_code10_ua"
echo "ls_iq_ua = $&ls_iq_ua"
echo "ls_dvdd_na = $&ls_dvdd_na"

* ---- shifter delay (xa): code edge at 50% of dvdd to sel edge at 50% of AVDD ----
let thalf = 0.5*dvdd_now
meas tran d4f trig v(code_a0) val=$&thalf td=1.149m rise=1 targ v(sa4) val=$&hmid td=1.149m fall=1
meas tran d4r trig v(code_a1) val=$&thalf td=1.199m rise=1 targ v(sa4) val=$&hmid td=1.199m rise=1
meas tran d0r trig v(code_a0) val=$&thalf td=1.149m rise=1 targ v(sa0) val=$&hmid td=1.149m rise=1
meas tran d0f trig v(code_a1) val=$&thalf td=1.199m rise=1 targ v(sa0) val=$&hmid td=1.199m fall=1
meas tran d1r trig v(code_a1) val=$&thalf td=1.199m rise=1 targ v(sa1) val=$&hmid td=1.199m rise=1
meas tran d1b trig v(code_a1) val=$&thalf td=1.199m rise=1 targ v(sba1) val=$&hmid td=1.199m fall=1
meas tran d0b trig v(code_a0) val=$&thalf td=1.149m rise=1 targ v(sba0) val=$&hmid td=1.149m fall=1
meas tran d0c trig v(code_a1) val=$&thalf td=1.199m rise=1 targ v(sba0) val=$&hmid td=1.199m rise=1
let ls_delay_ns = 1e9*mx(mx(mx(d4f, d4r), mx(d0r, d0f)), mx(mx(d1r, d1b), mx(d0b, d0c)))
echo "ls_delay_ns = $&ls_delay_ns"

* ---- code 0 checks: the worst output error against code 0, relative to the cell's own AVDD ----
* code 0 is sel = 1 0 0 0 0 and selb = 0 1 1 1 1
let lowa = mx(mx(mx(v(sa3), v(sa2)), mx(v(sa1), v(sa0))), v(sba4))
let higha = mx(mx(mx(v(avdd_a)-v(sba3), v(avdd_a)-v(sba2)), mx(v(avdd_a)-v(sba1), v(avdd_a)-v(sba0))), v(avdd_a)-v(sa4))
let erra = mx(lowa, higha)
let lowb = mx(mx(mx(v(sb3), v(sb2)), mx(v(sb1), v(sb0))), v(sbb4))
let highb = mx(mx(mx(v(avdd_b)-v(sbb3), v(avdd_b)-v(sbb2)), mx(v(avdd_b)-v(sbb1), v(avdd_b)-v(sbb0))), v(avdd_b)-v(sb4))
let errb = mx(lowb, highb)
let lowc = mx(mx(mx(v(sc3), v(sc2)), mx(v(sc1), v(sc0))), v(scb4))
let highc = mx(mx(mx(v(avdd_c)-v(scb3), v(avdd_c)-v(scb2)), mx(v(avdd_c)-v(scb1), v(avdd_c)-v(scb0))), v(avdd_c)-v(sc4))
let errc = mx(lowc, highc)

* xa: from 1 us (latches seeded wrong) to the first code edge, then after the hold on the way down
let tfirst = 1.149m
meas tran code0_a max erra from=1u to=$&tfirst
meas tran seed_a find erra at=0
echo "ls_seed_error_v = $&seed_a"
echo "ls_code0_avdd_first_v = $&code0_a"
let tdown = t_hold+1u
meas tran code0_fall max erra from=$&tdown to=3.2m
echo "ls_code0_dvdd_fall_v = $&code0_fall"
* xb and xc: from AVDD at 2 V to the end
meas tran tb2 when v(avdd_b)=2 rise=1
meas tran code0_b max errb from=$&tb2 to=3.2m
echo "ls_code0_dvdd_first_v = $&code0_b"
meas tran tc2 when v(avdd_c)=2 rise=1
meas tran code0_c max errc from=$&tc2 to=3.2m
echo "ls_code0_slow_avdd_v = $&code0_c"
* xb: hold after AVDD reaches 95%
let a95 = 0.95*vdd_now
meas tran tb95 when v(avdd_b)=$&a95 rise=1
meas tran tbrel when v(xb.hold)=$&hmid fall=1
let ls_hold_after_avdd_us = (tbrel-tb95)*1e6
echo "ls_hold_after_avdd_us = $&ls_hold_after_avdd_us"
.endc

.end
