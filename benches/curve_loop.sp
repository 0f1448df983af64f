* Cravix datasheet curve: return ratio of the VRESET and VCC loops
* ==================================================================================================
* curve_loop.sp: regulator loop gain and phase
* ==================================================================================================
.include loop_top.spice
.include board.spice

.param vdd=5 dvdd=1.8 iload=0 esr=0.01 vcol=2.5
.param vr_v=0 vr_i=0 vc_v=0 vc_i=0

* ---- Supply, board and loads
vsup    avdd_s 0 dc {vdd}
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xboard  vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}
iload_d vdd 0 dc {iload}
iload_x vccc 0 dc {iload}

* ---- Top level, loop wires brought out
* The VDD, VCCC and reference loops stay closed: their wires are joined by 0 V probes that never drive.
xdut avdd 0 vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n fb_r_a fb_c_a fb_d_a fb_x_a r1p_a r2p_a
+ fb_r_b fb_c_b fb_d_b fb_x_b r1p_b r2p_b cravix_loop
xhost dvdd clk csb sdi sdo rst_n 0 host_idle

* Starting guesses for the operating point. From all-zero nodes the start-up latch (det, run) and the
* pass devices' well switches leave Newton without a path: gmin and source stepping can fail and
* ngspice's transient fallback stops before the outputs settle. .nodeset only seeds the first
* iterations; the solution is the circuit's own.
.nodeset v(vreset)=2.7 v(vcc)=4.2 v(vdd)=4.2 v(vccc)=4.2 v(vref)=0.64 v(xdut.pb)={vdd-1.7}
+ v(xdut.pbc)={vdd-2.45} v(xdut.xiref.det)=0 v(xdut.xiref.run)={vdd}
vpr_d fb_d_b fb_d_a dc 0
vpr_x fb_x_b fb_x_a dc 0
vpr_a r1p_b r1p_a dc 0
vpr_p r2p_b r2p_a dc 0

* ---- Double-injection probes (Middlebrook)
* T = (Tv*Ti - 1) / (Tv + Ti + 2), one drive at a time.
vpr_r fb_r_b fb_r_a dc 0 ac {vr_v}
ipr_r 0 fb_r_a dc 0 ac {vr_i}
vpr_c fb_c_b fb_c_a dc 0 ac {vc_v}
ipr_c 0 fb_c_a dc 0 ac {vc_i}

.control
save v(fb_r_a) v(fb_r_b) i(vpr_r) v(fb_c_a) v(fb_c_b) i(vpr_c)
set wr_singlescale
set wr_vecnames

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
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
wrdata curve_loop_vreset.dat gain_db phase_deg
meas ac fc_r when gain_db=0 fall=1
meas ac ph_r find phase_deg at=$&fc_r
let vreset_pm_deg = 180 + ph_r
print vreset_pm_deg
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
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
wrdata curve_loop_vcc.dat gain_db phase_deg
meas ac fc_c when gain_db=0 fall=1
meas ac ph_c find phase_deg at=$&fc_c
let vcc_pm_deg = 180 + ph_c
print vcc_pm_deg
alterparam vc_i=0
.endc
.end
