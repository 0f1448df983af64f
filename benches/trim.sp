* ==================================================================================================
* trim.sp: VRESET at every trim code, and vr after a code change
* ==================================================================================================

.include loop_top.spice
.include board.spice

.param vdd=5 iload=0 esr=0.01 vcol=2.5
.param code=0 jump=0 tedge=2n
.param tjump=20u tsettle=1m tback={tjump+tsettle} tstop={tback+tsettle}
.csparam tback={tback} tstop={tstop}

* ---- Trim code
* code (two's complement, -16..+15) holds at the operating point and from tback on, jump between
* tjump and tback. Offset binary u = t + 16 on the select lines, 1 = AVDD.
.param u={code+16} w={jump+16}
.param u4={floor(u/16)} u3={floor(u/8)-2*floor(u/16)} u2={floor(u/4)-2*floor(u/8)}
+ u1={floor(u/2)-2*floor(u/4)} u0={u-2*floor(u/2)}
.param w4={floor(w/16)} w3={floor(w/8)-2*floor(w/16)} w2={floor(w/4)-2*floor(w/8)}
+ w1={floor(w/2)-2*floor(w/4)} w0={w-2*floor(w/2)}

* ---- Supply, board and loads
vsup    avdd_s 0 dc {vdd}
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xboard  vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}
iload_d vdd 0 dc {iload}
iload_x vccc 0 dc {iload}

* ---- Select lines, 2 ns edges
vsel4  sel4  0 pwl(0 {vdd*u4} {tjump} {vdd*u4} {tjump+tedge} {vdd*w4} {tback} {vdd*w4} {tback+tedge} {vdd*u4})
vsel3  sel3  0 pwl(0 {vdd*u3} {tjump} {vdd*u3} {tjump+tedge} {vdd*w3} {tback} {vdd*w3} {tback+tedge} {vdd*u3})
vsel2  sel2  0 pwl(0 {vdd*u2} {tjump} {vdd*u2} {tjump+tedge} {vdd*w2} {tback} {vdd*w2} {tback+tedge} {vdd*u2})
vsel1  sel1  0 pwl(0 {vdd*u1} {tjump} {vdd*u1} {tjump+tedge} {vdd*w1} {tback} {vdd*w1} {tback+tedge} {vdd*u1})
vsel0  sel0  0 pwl(0 {vdd*u0} {tjump} {vdd*u0} {tjump+tedge} {vdd*w0} {tback} {vdd*w0} {tback+tedge} {vdd*u0})
vselb4 selb4 0 pwl(0 {vdd*(1-u4)} {tjump} {vdd*(1-u4)} {tjump+tedge} {vdd*(1-w4)} {tback} {vdd*(1-w4)} {tback+tedge} {vdd*(1-u4)})
vselb3 selb3 0 pwl(0 {vdd*(1-u3)} {tjump} {vdd*(1-u3)} {tjump+tedge} {vdd*(1-w3)} {tback} {vdd*(1-w3)} {tback+tedge} {vdd*(1-u3)})
vselb2 selb2 0 pwl(0 {vdd*(1-u2)} {tjump} {vdd*(1-u2)} {tjump+tedge} {vdd*(1-w2)} {tback} {vdd*(1-w2)} {tback+tedge} {vdd*(1-u2)})
vselb1 selb1 0 pwl(0 {vdd*(1-u1)} {tjump} {vdd*(1-u1)} {tjump+tedge} {vdd*(1-w1)} {tback} {vdd*(1-w1)} {tback+tedge} {vdd*(1-u1)})
vselb0 selb0 0 pwl(0 {vdd*(1-u0)} {tjump} {vdd*(1-u0)} {tjump+tedge} {vdd*(1-w0)} {tback} {vdd*(1-w0)} {tback+tedge} {vdd*(1-u0)})

* ---- Top level, select lines brought out
xdut avdd 0 vreset vcc vdd vccc vref ib0 ib1 sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0
+ cravix_trim

* Starting guesses for the operating point. From all-zero nodes the start-up latch (det, run) and the
* pass devices' well switches leave Newton without a path: gmin and source stepping can fail and
* ngspice's transient fallback stops before the outputs settle. .nodeset only seeds the first
* iterations; the solution is the circuit's own.
.nodeset v(vreset)=2.7 v(vcc)=4.2 v(vdd)=4.2 v(vccc)=4.2 v(vref)=0.64 v(xdut.pb)={vdd-1.7}
+ v(xdut.pbc)={vdd-2.45} v(xdut.xiref.det)=0 v(xdut.xiref.run)={vdd}

.option method=gear

* ---- Every code, then code 0 again
* Each operating point lands in a plot of its own, so its results are copied into the const plot,
* which outlives them. The nominal LSB is 0.25% of VRESET at code 0.
.control
save v(vreset) v(xdut.vr_reset)
setplot const
let vreset_all = vector(33)
let vr_all = vector(33)
let index = 0
foreach t -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0
  alterparam code = $t
  alterparam jump = $t
  reset
  op
  let here = v(vreset)
  let here_vr = v(xdut.vr_reset)
  set run = $curplot
  setplot const
  let vreset_all[index] = {$run}.here
  let vr_all[index] = {$run}.here_vr
  let magnitude = abs($t)
  let value = vreset_all[index]
  if index < 32
    if $t < 0
      echo "trim_vreset_v_m$&magnitude = $&value"
    else
      echo "trim_vreset_v_p$&magnitude = $&value"
    end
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
let trim_repeat_uv = 1e6 * abs(vreset_all[32] - zero)
let vr_low = vr_all[0]
let vr_high = vr_all[31]
echo "trim_lsb_pct = $&trim_lsb_pct"
echo "trim_step_min_lsb = $&trim_step_min_lsb"
echo "trim_step_max_lsb = $&trim_step_max_lsb"
echo "trim_range_low_pct = $&trim_range_low_pct"
echo "trim_range_high_pct = $&trim_range_high_pct"
echo "trim_repeat_uv = $&trim_repeat_uv"

* ---- Code -16 to +15 and back
* vr is read 1 ms after each edge against its operating point at the code it goes to.
alterparam code = -16
alterparam jump = 15
reset
tran 2u $&tstop 0 2u
meas tran vr_up find v(xdut.vr_reset) at=$&tback
meas tran vr_down find v(xdut.vr_reset) at=$&tstop
let miss_up = abs(vr_up - const.vr_high)
let miss_down = abs(vr_down - const.vr_low)
let trim_settle_mv = 1e3 * (miss_up + miss_down + abs(miss_up - miss_down)) / 2
echo "trim_settle_mv = $&trim_settle_mv"
.endc
.end
