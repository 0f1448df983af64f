* ==================================================================================================
* blk_mirror.sp: bias mirror with its neighbours' loads
* ==================================================================================================
* The reference generator is a bench stand-in built from iref_gen's own gate-line devices.

.param iref=5u irtrack=1 runit_tt=4999.18

.include ../blocks/bias_mirror.spice

* supply: AVDD through 1 Ohm; the block's own current through vblk
vsup avdd_s 0 {vdd}
rsup avdd_s avdd 1
vblk avdd avdd_b 0

* ---- reference stand-in (bench) ----
* bench sinks: {iref} scaled by R_unit(tt, 27 C)/R_unit(corner, temp), read from a replica segment
vrsense rsense 0 dc 1
xrsense rsense 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
bpb  pb  0 i = {iref}*({irtrack}*{runit_tt}*(-i(vrsense)) + 1 - {irtrack})
bpbc pbc 0 i = {iref/5}*({irtrack}*{runit_tt}*(-i(vrsense)) + 1 - {irtrack})
xs1 avdd pb ss1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xs2 ss1  pb sc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xs3 avdd pb ss2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xs4 ss2  pb sc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xs5 pb  pbc sc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xs6 pbc pbc avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1

* ---- device under test ----
xbm avdd_b 0 pb pbc ir_reset ir_vcc ir_vdd ir_vccc ib_ea1 ib_ea2 ib_ea3 ib_ea4 vref ib0 ib1 bias_mirror

* ---- loads ----
.subckt useg a b
xr a b 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
.ends useg
.subckt useg2 a b
x1 a m useg
x2 m b useg
.ends useg2
.subckt useg6 a b
x1 a m1 useg2
x2 m1 m2 useg2
x3 m2 b useg2
.ends useg6
.subckt useg54 a b
x1 a m1 useg6
x2 m1 m2 useg6
x3 m2 m3 useg6
x4 m3 m4 useg6
x5 m4 m5 useg6
x6 m5 m6 useg6
x7 m6 m7 useg6
x8 m7 m8 useg6
x9 m8 b useg6
.ends useg54
* ir_reset: 1 V AC in series (0 V DC; also the current meter) into R0 = 53 units
vzr ir_reset r0top dc 0 ac 1
xr0a r0top r0m1 useg6
xr0b r0m1 r0m2 useg6
xr0c r0m2 r0m3 useg6
xr0d r0m3 r0m4 useg6
xr0e r0m4 r0m5 useg6
xr0f r0m5 r0m6 useg6
xr0g r0m6 r0m7 useg6
xr0h r0m7 r0m8 useg6
xr0i r0m8 r0m9 useg2
xr0j r0m9 r0m10 useg2
xr0k r0m10 0 useg
* ir_vcc into R_VCC = 55 units
vmv ir_vcc rvtop 0
xrv1 rvtop rvm useg54
xrv2 rvm 0 useg
* ir_vdd and ir_vccc, each into its own R_VCC
xrd1 ir_vdd rdm useg54
xrd2 rdm 0 useg
xrx1 ir_vccc rxm useg54
xrx2 rxm 0 useg
* EA ibias ports: ea_fc's diode-connected PMOS from AVDD
xe1 ib_ea1 ib_ea1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xe2 ib_ea2 ib_ea2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xe3 ib_ea3 ib_ea3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xe4 ib_ea4 ib_ea4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* VREF: gates only, 10 pF
cvref vref 0 10p
* IB0/IB1: column line through 1 kOhm
vcol col 0 2.5
rc0 col c0 1k
vm0 c0 ib0 0
rc1 col c1 1k
vm1 c1 ib1 0

.control
save v(ir_reset) v(ir_vcc) v(vref) v(ib0) v(ib1) v(ib_ea1) v(pb) v(pbc) i(vblk) i(vzr) i(vmv) i(vm0) i(vm1)
save @m.xbm.x0a3.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0a2.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0a1.msky130_fd_pr__nfet_g5v0d10v5[isub]
save @m.xbm.x0b3.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0b2.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0b1.msky130_fd_pr__nfet_g5v0d10v5[isub]
save @m.xbm.x0c3.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0c2.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0c1.msky130_fd_pr__nfet_g5v0d10v5[isub]
save @m.xbm.x0d3.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0d2.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0d1.msky130_fd_pr__nfet_g5v0d10v5[isub]
save @m.xbm.x0e3.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0e2.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0e1.msky130_fd_pr__nfet_g5v0d10v5[isub]
save @m.xbm.x0f3.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0f2.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xbm.x0f1.msky130_fd_pr__nfet_g5v0d10v5[isub]
op
let ir_reset_ua = i(vzr)*1e6
let ir_vcc_ua = i(vmv)*1e6
let vref_v = v(vref)
let iq_ua = i(vblk)*1e6
echo "ir_reset_ua = $&ir_reset_ua"
echo "ir_vcc_ua = $&ir_vcc_ua"
echo "vref_v = $&vref_v"
echo "iq_ua = $&iq_ua"
ac lin 1 1k 1k
let zr = abs(v(ir_reset)/i(vzr))/1e6
let ir_reset_rout_mohm = zr
echo "ir_reset_rout_mohm = $&ir_reset_rout_mohm"
dc vcol 0.2 4.6 0.01
let i0ua = i(vm0)*1e6
let i1ua = i(vm1)*1e6
meas dc ib0_ua find i0ua when v(ib0)=2.5
meas dc ib1_ua find i1ua when v(ib1)=2.5
meas dc c0lo when v(ib0)=0.6
meas dc c0hi when v(ib0)=4.5
meas dc c1lo when v(ib1)=0.6
meas dc c1hi when v(ib1)=4.5
meas dc ib0max max i0ua from=$&c0lo to=$&c0hi
meas dc ib0min min i0ua from=$&c0lo to=$&c0hi
meas dc ib1max max i1ua from=$&c1lo to=$&c1hi
meas dc ib1min min i1ua from=$&c1lo to=$&c1hi
let ib0_change_pct = 100*(ib0max-ib0min)/ib0min
let ib1_change_pct = 100*(ib1max-ib1min)/ib1min
echo "ib0_change_pct = $&ib0_change_pct"
echo "ib1_change_pct = $&ib1_change_pct"
let ib0knee = 0.995*ib0_ua
meas dc ib0_vknee_v find v(ib0) when i0ua=$&ib0knee cross=1
let isub = @m.xbm.x0a3.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0a2.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0a1.msky130_fd_pr__nfet_g5v0d10v5[isub]
let isub = isub + @m.xbm.x0b3.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0b2.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0b1.msky130_fd_pr__nfet_g5v0d10v5[isub]
let isub = isub + @m.xbm.x0c3.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0c2.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0c1.msky130_fd_pr__nfet_g5v0d10v5[isub]
let isub = isub + @m.xbm.x0d3.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0d2.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0d1.msky130_fd_pr__nfet_g5v0d10v5[isub]
let isub = isub + @m.xbm.x0e3.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0e2.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0e1.msky130_fd_pr__nfet_g5v0d10v5[isub]
let isub = isub + @m.xbm.x0f3.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0f2.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xbm.x0f1.msky130_fd_pr__nfet_g5v0d10v5[isub]
let isubna = isub*1e9
meas dc ib0_isub_na find isubna when v(ib0)=4.5
.endc

.end
