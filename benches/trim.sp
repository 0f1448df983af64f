* ==================================================================================================
* trim.sp: VRESET at every trim code
* ==================================================================================================

.include loop_top.spice
.include board.spice

.param vdd=5 dvdd=1.8 iload=0 esr=0.01 vcol=2.5
.param ramp=100u tlead=2m dwell=1m tedge=2n tend={tlead+33*dwell}
.csparam tlead={tlead} dwell={dwell} tend={tend}

* ---- Supply, board and loads
* AVDD ramps up at code -16: an operating point at full supply can fail here and leave VRESET above
* its value, and with no load VRESET falls only as fast as its divider's 2.9 uA empties 100 nF.
vsup    avdd_s 0 pwl(0 0 {ramp} {vdd})
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xboard  vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}
iload_d vdd 0 dc {iload}
iload_x vccc 0 dc {iload}

* ---- Code at the level shifters' inputs, dvdd levels, 2 ns edges
* After tlead at code -16 (AVDD has ramped and settled) the code counts up, one step every dwell, as offset binary u = t + 16 whose
* bit i is a square wave of period 2^(i+1) dwells. Bit 4 stays high once set, so after +15 the count
* wraps to code 0 again. In two's complement bit 4 is the inverse of offset binary's.
vcode4 code4 0 pulse({dvdd} 0 {tlead+16*dwell} {tedge} {tedge} 1 2)
vcode3 code3 0 pulse(0 {dvdd} {tlead+8*dwell} {tedge} {tedge} {8*dwell-tedge} {16*dwell})
vcode2 code2 0 pulse(0 {dvdd} {tlead+4*dwell} {tedge} {tedge} {4*dwell-tedge} {8*dwell})
vcode1 code1 0 pulse(0 {dvdd} {tlead+2*dwell} {tedge} {tedge} {2*dwell-tedge} {4*dwell})
vcode0 code0 0 pulse(0 {dvdd} {tlead+dwell} {tedge} {tedge} {dwell-tedge} {2*dwell})

* ---- Top level, the logic's code outputs set aside and the shifters' inputs brought out
* The logic sits in reset on an idle host; the dvdd detector has released the shifters.
xdut avdd 0 vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n code4 code3 code2 code1 code0
+ cravix_trim
xhost dvdd clk csb sdi sdo rst_n 0 host_idle

.option method=gear

* ---- Every code, then code 0 again
* VRESET is read at the end of each dwell, at least seven time constants of the vr filter after the
* step (ten at 27 C). The nominal LSB is 0.25% of VRESET at code 0. Code 0 repeated is judged on vr,
* because VRESET falls slowly from +15.
.control
save v(vreset) v(xdut.vr_reset)
tran 2u $&tend 0 2u
let vreset_all = vector(33)
let vr_all = vector(33)
let index = 0
while index < 33
  let at = tlead + (index + 1) * dwell - 1e-6
  meas tran value find v(vreset) at=$&at
  meas tran value_vr find v(xdut.vr_reset) at=$&at
  let vreset_all[index] = value
  let vr_all[index] = value_vr
  let magnitude = abs(index - 16)
  if index < 16
    echo "trim_vreset_v_m$&magnitude = $&value"
  end
  if index > 15 & index < 32
    echo "trim_vreset_v_p$&magnitude = $&value"
  end
  let index = index + 1
end

let zero = vreset_all[16]
let steps = (vreset_all[1,31] - vreset_all[0,30]) / (0.0025 * zero)
let trim_lsb_pct = 100 * (vreset_all[31] - vreset_all[0]) / 31 / zero
let trim_step_min_lsb = vecmin(steps)
let trim_step_max_lsb = vecmax(steps)
let trim_range_low_pct = 100 * (vreset_all[0] - zero) / zero
let trim_range_high_pct = 100 * (vreset_all[31] - zero) / zero
let trim_repeat_mv = 1e3 * abs(vr_all[32] - vr_all[16])
echo "trim_lsb_pct = $&trim_lsb_pct"
echo "trim_step_min_lsb = $&trim_step_min_lsb"
echo "trim_step_max_lsb = $&trim_step_max_lsb"
echo "trim_range_low_pct = $&trim_range_low_pct"
echo "trim_range_high_pct = $&trim_range_high_pct"
echo "trim_repeat_mv = $&trim_repeat_mv"

.endc
.end
