* ================================================================================================
* bias_mirror.spice: gate-line copies, VREF and the column sinks
* ================================================================================================

.subckt bias_mirror avdd vee pb pbc ir_reset ir_vcc ir_vdd ir_vccc ib_ea1 ib_ea2 ib_ea3 ib_ea4 vref ib0 ib1

* ------------------------------------------------------------------------------------------------
* Output-setting copies
* ------------------------------------------------------------------------------------------------
* Each copy is four P_U in 2 series x 2 parallel, the same stack as the unit line in iref_gen, under one
* cascode on pbc. The cascodes are in the L=4 bin because the L=2 bin's impact ionisation reached 3.4%
* of 5 uA at ss, 0 C.

* ir_reset, into R0
xpr1 avdd pb  rs1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1 $ 1200 um2 a copy, gm/ID 2.9: about 0.1% a pair
xpr2 rs1  pb  rc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpr3 avdd pb  rs2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpr4 rs2  pb  rc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpr5 ir_reset pbc rc avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ 3.4 GOhm out at 1 kHz

* ir_vcc, into R_VCC
xpv1 avdd pb  vs1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpv2 vs1  pb  vc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpv3 avdd pb  vs2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpv4 vs2  pb  vc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpv5 ir_vcc pbc vc avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* ir_vdd, into VDD's R_VCC
xpd1 avdd pb  ds1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpd2 ds1  pb  dc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpd3 avdd pb  ds2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpd4 ds2  pb  dc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpd5 ir_vdd pbc dc avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* ir_vccc, into VCCC's R_VCC
xpx1 avdd pb  xs1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpx2 xs1  pb  xc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpx3 avdd pb  xs2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpx4 xs2  pb  xc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpx5 ir_vccc pbc xc avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* VREF branch, into R3
xpf1 avdd pb  fs1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpf2 fs1  pb  fc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpf3 avdd pb  fs2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpf4 fs2  pb  fc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpf5 vref pbc fc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* IB reference, into the diode nb
xpi1 avdd pb  is1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpi2 is1  pb  ic  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpi3 avdd pb  is2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpi4 is2  pb  ic  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpi5 nb   pbc ic  avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* ------------------------------------------------------------------------------------------------
* R3, VREF = R3 x IREF
* ------------------------------------------------------------------------------------------------
* 25 unit segments of the reference resistor, the same unit as R0, R_VCC, R1 and R2.
xr301 vref r3a vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr302 r3a  r3b vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr303 r3b  r3c vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr304 r3c  r3d vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr305 r3d  r3e vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr306 r3e  r3f vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr307 r3f  r3g vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr308 r3g  r3h vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr309 r3h  r3i vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr310 r3i  r3j vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr311 r3j  r3k vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr312 r3k  r3l vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr313 r3l  r3m vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr314 r3m  r3n vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr315 r3n  r3o vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr316 r3o  r3p vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr317 r3p  r3q vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr318 r3q  r3r vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr319 r3r  r3s vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr320 r3s  r3t vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr321 r3t  r3u vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr322 r3u  r3v vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr323 r3v  r3w vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr324 r3w  r3x vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr325 r3x vee vee sky130_fd_pr__res_high_po w=1.41 l=20.5

* ------------------------------------------------------------------------------------------------
* Bias branch and gate lines ncb, nsp
* ------------------------------------------------------------------------------------------------
* ncb and nsp come from two branches. One P_U into the diode xnb1 gives ncb (about 1.28 V), the wide-swing
* cascode gate and the EA sinks' gate line; with nothing stacked on it, ncb holds its value down to an
* AVDD of 3 V. A tenth of a P_U into two diodes gives nsp (3.2-3.4 V at 5 V), which holds each sink device
* under about 2.7 V with 4.5 V on a pin. When nsp was stacked on ncb, ncb sagged to 1.11 V with AVDD at
* 3.0 V, the sinks went to the edge of triode, and a 1 us step from 3.0 to 5.25 V lifted ncb and coupled
* through their drain-gate capacitance into nb: IB0 rose 26% (powerup bench, ff_hot, pause at 3.0 V).
xpb1 ncbd pb  avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1 $ no cascode: 3 V of headroom at 5 V, 1.2 V at 3 V
xrcb1 ncbd ncbd_1 vee sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 20 x 5 kOhm: ncb's capacitor can't empty into AVDD through xpb1's drain in a dip
xrcb2 ncbd_1 ncbd_2 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb3 ncbd_2 ncbd_3 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb4 ncbd_3 ncbd_4 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb5 ncbd_4 ncbd_5 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb6 ncbd_5 ncbd_6 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb7 ncbd_6 ncbd_7 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb8 ncbd_7 ncbd_8 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb9 ncbd_8 ncbd_9 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb10 ncbd_9 ncbd_10 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb11 ncbd_10 ncbd_11 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb12 ncbd_11 ncbd_12 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb13 ncbd_12 ncbd_13 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb14 ncbd_13 ncbd_14 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb15 ncbd_14 ncbd_15 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb16 ncbd_15 ncbd_16 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb17 ncbd_16 ncbd_17 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb18 ncbd_17 ncbd_18 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb19 ncbd_18 ncbd_19 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xrcb20 ncbd_19 ncb vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xnb1 ncb  ncb vee  vee  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ W/L 0.5: cascode VGS plus 0.3 V for N1
xpb2 nsp  pb  avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ a tenth of P_U: 0.5 uA, nsp drives gates only
xnb2 nsp  nsp nspl vee  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ W/L 0.021: about 2 V of VGS at 0.5 uA
xnb3 nspl nspl vee vee  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ W/L 0.05: xnb1's density at a tenth of its current
* decoupling of ncb and nsp against column-line edges; ncb's 40 pF also averages a supply step's pulse on
* pb (the linestep bench). 20 pF on nsp as well made IB0 overshoot at power-up, since
* 0.5 uA charges it in about 100 us.
xcsp nsp vee sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xccb ncb vee sky130_fd_pr__cap_mim_m3_1 w=141 l=141 $ 40 pF, behind xrcb so it can't empty into AVDD

* ------------------------------------------------------------------------------------------------
* EA bias sinks
* ------------------------------------------------------------------------------------------------
* One fifth of IREF each: ea_fc mirrors its 1 uA bias diode up to its tail and cascode lines.
xne1 ne1    ncb vee vee sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ W 1.2, not 1: narrow-width effect; 1.1 uA at tt, not output-setting
xnc1 ib_ea1 nsp ne1 vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ holds the sink's drain near 2.2 V
xne2 ne2    ncb vee vee sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
xnc2 ib_ea2 nsp ne2 vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xne3 ne3    ncb vee vee sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
xnc3 ib_ea3 nsp ne3 vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xne4 ne4    ncb vee vee sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
xnc4 ib_ea4 nsp ne4 vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* ------------------------------------------------------------------------------------------------
* IB reference, wide-swing
* ------------------------------------------------------------------------------------------------
xnr2 nb  ncb nr  vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ VDSAT 0.09 V: N1 sees a sink's VDS
xnr1 nr  nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1 $ 1000 um2; gm/ID 8.7 for 0.45 V compliance

* ------------------------------------------------------------------------------------------------
* IB0 and IB1, six units each
* ------------------------------------------------------------------------------------------------
x0a3 ib0 nsp a0a vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ splitter: source near 2.2 V at a high pin
x0a2 a0a ncb b0a vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ wide-swing cascode
x0a1 b0a nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1 $ sink, the reference unit's size
x0b3 ib0 nsp a0b vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0b2 a0b ncb b0b vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0b1 b0b nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x0c3 ib0 nsp a0c vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0c2 a0c ncb b0c vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0c1 b0c nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x0d3 ib0 nsp a0d vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0d2 a0d ncb b0d vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0d1 b0d nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x0e3 ib0 nsp a0e vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0e2 a0e ncb b0e vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0e1 b0e nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x0f3 ib0 nsp a0f vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0f2 a0f ncb b0f vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0f1 b0f nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1

x1a3 ib1 nsp a1a vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1a2 a1a ncb b1a vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1a1 b1a nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x1b3 ib1 nsp a1b vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1b2 a1b ncb b1b vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1b1 b1b nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x1c3 ib1 nsp a1c vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1c2 a1c ncb b1c vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1c1 b1c nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x1d3 ib1 nsp a1d vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1d2 a1d ncb b1d vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1d1 b1d nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x1e3 ib1 nsp a1e vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1e2 a1e ncb b1e vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1e1 b1e nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x1f3 ib1 nsp a1f vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1f2 a1f ncb b1f vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1f1 b1f nbf vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1

* VREF and IB filters: what is left of a supply step on pb (pb carries 20 pF to AVDD) is averaged by R3
* with 200 pF on VREF (25 us), and by 1 MOhm into the sinks' gates (nbf), whose own gate capacitance,
* about 25 pF, makes a similar pole. Neither carries DC current, so neither moves a value.
xcvref1 vref vee sky130_fd_pr__cap_mim_m3_1 w=224 l=224 $ 2 x 100 pF: with R3 (125 kOhm), a 25 us pole
xcvref2 vref vee sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xrnb1 nb nbf_1 vee sky130_fd_pr__res_high_po w=0.35 l=250 $ 4 x 250 kOhm: with the sinks' gates (about 25 pF), a pole near 6 kHz
xrnb2 nbf_1 nbf_2 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrnb3 nbf_2 nbf_3 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrnb4 nbf_3 nbf vee sky130_fd_pr__res_high_po w=0.35 l=250

.ends bias_mirror
