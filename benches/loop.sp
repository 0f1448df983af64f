* ==================================================================================================
* loop.sp: return ratio of every feedback loop
* ==================================================================================================

.include loop_top.spice
.include board.spice

.param vdd=5 iload=0 esr=0.01 vcol=2.5
.param vr_v=0 vr_i=0 vc_v=0 vc_i=0 ra_v=0 ra_i=0 rp_v=0 rp_i=0

* ---- Supply, board and loads
vsup    avdd_s 0 dc {vdd}
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xboard  vreset vcc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}

* ---- Top level, loop wires brought out
* The a side of each wire is the node that returns the loop, the b side the gate that receives it.
xdut avdd 0 vreset vcc vref ib0 ib1 fb_r_a fb_c_a r1p_a r2p_a fb_r_b fb_c_b r1p_b r2p_b cravix_loop

* ---- Double-injection probes (Middlebrook), one drive at a time
* T = (Tv*Ti - 1) / (Tv + Ti + 2). Each loop prints a margin only when T at 10 Hz is a positive real
* gain: 40 dB for the regulators, 20 dB for the two reference loops, whose gains are held near 30 dB
* because they couple through Q_a and Q_b. A loop of the wrong sign prints nothing, so its row fails.
vpr_r fb_r_b fb_r_a dc 0 ac {vr_v}
ipr_r 0 fb_r_a dc 0 ac {vr_i}
vpr_c fb_c_b fb_c_a dc 0 ac {vc_v}
ipr_c 0 fb_c_a dc 0 ac {vc_i}
vpr_a r1p_b r1p_a dc 0 ac {ra_v}
ipr_a 0 r1p_a dc 0 ac {ra_i}
vpr_p r2p_b r2p_a dc 0 ac {rp_v}
ipr_p 0 r2p_a dc 0 ac {rp_i}

.control
save v(fb_r_a) v(fb_r_b) i(vpr_r) v(fb_c_a) v(fb_c_b) i(vpr_c) v(r1p_a) v(r1p_b) i(vpr_a) v(r2p_a) v(r2p_b) i(vpr_p)

* ---- VRESET loop
alterparam vr_v=1
reset
ac dec 20 10 100meg
let tv = -v(fb_r_a)/v(fb_r_b)
alterparam vr_v=0
alterparam vr_i=1
reset
ac dec 20 10 100meg
let ib = -i(vpr_r)
let ti = (1-ib)/ib
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let t10 = real(t[0])
let t10_db = tdb[0]
print t10 t10_db
if t10 > 100
  meas ac fc_r when tdb=0 fall=1
  meas ac ph_r find tph at=$&fc_r
  let vreset_pm_deg = 180 + ph_r
  print vreset_pm_deg
end
alterparam vr_i=0

* ---- VCC loop
alterparam vc_v=1
reset
ac dec 20 10 100meg
let tv = -v(fb_c_a)/v(fb_c_b)
alterparam vc_v=0
alterparam vc_i=1
reset
ac dec 20 10 100meg
let ib = -i(vpr_c)
let ti = (1-ib)/ib
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let t10 = real(t[0])
let t10_db = tdb[0]
print t10 t10_db
if t10 > 100
  meas ac fc_c when tdb=0 fall=1
  meas ac ph_c find tph at=$&fc_c
  let vcc_pm_deg = 180 + ph_c
  print vcc_pm_deg
end
alterparam vc_i=0

* ---- Reference loop A, on the r1s wire
alterparam ra_v=1
reset
ac dec 20 10 100meg
let tv = -v(r1p_a)/v(r1p_b)
alterparam ra_v=0
alterparam ra_i=1
reset
ac dec 20 10 100meg
let ib = -i(vpr_a)
let ti = (1-ib)/ib
let t = (ac5.tv*ti-1)/(ac5.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let t10 = real(t[0])
let t10_db = tdb[0]
print t10 t10_db
if t10 > 10
  meas ac fc_a when tdb=0 fall=1
  meas ac ph_a find tph at=$&fc_a
  let iref_pm_deg = 180 + ph_a
  print iref_pm_deg
end
alterparam ra_i=0

* ---- Reference loop P, on the r2s wire
alterparam rp_v=1
reset
ac dec 20 10 100meg
let tv = -v(r2p_a)/v(r2p_b)
alterparam rp_v=0
alterparam rp_i=1
reset
ac dec 20 10 100meg
let ib = -i(vpr_p)
let ti = (1-ib)/ib
let t = (ac7.tv*ti-1)/(ac7.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let t10 = real(t[0])
let t10_db = tdb[0]
print t10 t10_db
if t10 > 10
  meas ac fc_p when tdb=0 fall=1
  meas ac ph_p find tph at=$&fc_p
  let iref_pm_deg = 180 + ph_p
  print iref_pm_deg
end
alterparam rp_i=0
.endc
.end
