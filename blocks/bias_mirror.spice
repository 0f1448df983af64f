* bias_mirror: block 5 of the specification (bias mirror, VREF, IB0/IB1 column sinks).
* Every output is one cascoded PMOS copy stage on the reference's gate lines pb (unit P_U gate)
* and pbc (cascode P_C gate); see the architecture, "Cells and ports" and "Nominal values".
*
* Ports: avdd vee pb pbc ir_reset ir_vcc ib_ea1 ib_ea2 vref ib0 ib1
*   ir_reset, ir_vcc  5 uA sourced into R0 / R_VCC of the regulators (nodes at 1.35 / 1.40 V)
*   vref              5 uA into R3 (26 unit segments, 130 kOhm): 0.65 V, gates only
*   ib_ea1, ib_ea2    5 uA each sunk out of the error amplifiers' ibias ports (near AVDD-1.3 V)
*   ib0, ib1          30 uA each (6 x IREF) sunk from the column lines, 0.6 to 4.5 V
* With pb at AVDD (reference off) every branch here is off: nothing flows.
*
* Devices: sky130_fd_pr__pfet/nfet_g5v0d10v5, W and L in um, ad=as=W*0.29, pd=ps=2*(W+0.29), nf=1.
* No m=: each unit is its own instance.
*
* Supply current: four output-setting copies (ir_reset, ir_vcc, VREF, IB reference) and one bias
* branch, 5 x 5 uA; benches/blk_mirror.sp measured 25.2 uA at tt (iq_ua). The EA sinks' 10 uA come
* through the EAs' ibias ports and IB0/IB1's 60 uA from the column lines, not from AVDD here.

.subckt bias_mirror avdd vee pb pbc ir_reset ir_vcc ib_ea1 ib_ea2 vref ib0 ib1

* ---------------------------------------------------------------------------------------------
* Output-setting copies. Each: 4 P_U (W=15 L=20, the reference unit's size), 2 in series x 2 in
* parallel, so W/L equals one P_U's and 5 uA flows; 1200 um2 of gate at gm/ID about 2.9 keeps one
* copy pair near 0.1% (architecture, "Nominal values"). One cascode on pbc on top holds the units'
* drains where the reference's are and gives the output resistance (block bench: about 3.4 GOhm at
* 1 kHz at ir_reset, tt; over 100 MOhm is needed for the regulators' supply rejection). All n-wells on
* avdd. The cascode is W=20 L=4, the W/L of the P_C unit (W=10 L=2) in the kit's next length bin:
* at ss, 0 C the L=2 bin's impact-ionisation current reached 0.4% (ir_reset, |VDS| 1.2 V) to 3.4%
* (VREF branch, |VDS| 2.1 V) of 5 uA and went straight to the output; the L=4 bin gives under 1 pA.
* ---------------------------------------------------------------------------------------------

* ir_reset: 5 uA into R0 of reg_vreset
xpr1 avdd pb  rs1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpr2 rs1  pb  rc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpr3 avdd pb  rs2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpr4 rs2  pb  rc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpr5 ir_reset pbc rc avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* ir_vcc: 5 uA into R_VCC of reg_vcc
xpv1 avdd pb  vs1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpv2 vs1  pb  vc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpv3 avdd pb  vs2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpv4 vs2  pb  vc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpv5 ir_vcc pbc vc avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* VREF branch: 5 uA into R3
xpf1 avdd pb  fs1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpf2 fs1  pb  fc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpf3 avdd pb  fs2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpf4 fs2  pb  fc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpf5 vref pbc fc  avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* IB reference: 5 uA into the NMOS reference diode nb
xpi1 avdd pb  is1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpi2 is1  pb  ic  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpi3 avdd pb  is2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpi4 is2  pb  ic  avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xpi5 nb   pbc ic  avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* ---------------------------------------------------------------------------------------------
* R3: 26 unit segments of the reference resistor (res_high_po w=1.41 l=20.5, about 5.0 kOhm each,
* body on vee), the same unit as R1, R2, R0 and R_VCC so that VREF = R3*IREF tracks them.
* ---------------------------------------------------------------------------------------------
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
xr325 r3x  r3y vee sky130_fd_pr__res_high_po w=1.41 l=20.5
xr326 r3y  vee vee sky130_fd_pr__res_high_po w=1.41 l=20.5

* ---------------------------------------------------------------------------------------------
* Bias branch (VEE-referred): one P_U (5 uA; its drain sits near 3.7 V, above a cascode's reach,
* so no P_C: |VDS| 1.04 V against VDSAT 0.52 V at ss_cold, 4.75 V) into two NMOS diodes.
* Bottom, xnb1: ncb, about 1.26 V, the wide-swing cascode gate (VGS of a W/L=0.5 device = VGS of
* the cascode N2 + 0.26-0.32 V of VDS for the sink's N1 over the three corners) and the EA sinks'
* gate line. Top, xnb2 (W/L=0.075, large overdrive): nsp, 3.70-3.73 V at all three corners, the
* splitter gate: with 4.5 V on a pin the splitter's source sits near 2.2 V and the sink devices
* see 2.24-2.35 V (N3), 1.89-1.94 V (N2) and 0.26-0.32 V (N1) (impact ionisation stays near
* 1 nA for 30 uA); at a low pin the splitter is in deep triode and drops a few mV.
* ---------------------------------------------------------------------------------------------
xpb1 nsp  pb  avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
xnb2 nsp  nsp ncb  vee  sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xnb1 ncb  ncb vee  vee  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
* decoupling of the two VEE-referred gate lines against column-line edges (about 1.8 pF each)
xcsp nsp vee sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb ncb vee sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------------------------------------
* EA bias sinks: 1:1 copies of xnb1 (same W/L, gate ncb), each under a cascode on nsp that keeps
* the sink's drain near 2.2 V (the ibias port sits near AVDD-1.3 V). Not output-setting: the sink
* runs at 2.2 V of VDS against the diode's 1.26 V and gives 5.17-5.22 uA for 5 uA in the block bench.
* ---------------------------------------------------------------------------------------------
xne1 ne1    ncb vee vee sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xnc1 ib_ea1 nsp ne1 vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xne2 ne2    ncb vee vee sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xnc2 ib_ea2 nsp ne2 vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* ---------------------------------------------------------------------------------------------
* IB reference (wide-swing): N1 unit (W=50 L=20, 1000 um2, long for matching; VDSAT 0.17 V at
* 5 uA, gm/ID 8.7 at tt: the 0.45 V compliance leaves no room for gm/ID 3 in two stacked devices)
* diode-connected through its cascode N2 (W=20 L=2, VDSAT 0.09 V, gate ncb), so the reference N1
* sees the same VDS as every sink's N1. Compliance (pin voltage where IB is 0.5% below its value
* at 2.5 V): 0.35 V tt, 0.31 V ss_cold, 0.40 V ff_hot (block bench, IREF following the resistors).
* ---------------------------------------------------------------------------------------------
xnr2 nb  ncb nr  vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xnr1 nr  nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1

* ---------------------------------------------------------------------------------------------
* IB0 and IB1: six units each, 1:6 on the reference. Unit, from the pin down:
*   N3 splitter W=10 L=2, gate nsp: triode at a low pin, source held near 2.2 V at a high pin
*   N2 cascode  W=20 L=2, gate ncb: VDSAT about 0.1 V
*   N1 sink     W=50 L=20, gate nb: the reference unit's size
* ---------------------------------------------------------------------------------------------
x0a3 ib0 nsp a0a vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0a2 a0a ncb b0a vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0a1 b0a nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x0b3 ib0 nsp a0b vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0b2 a0b ncb b0b vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0b1 b0b nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x0c3 ib0 nsp a0c vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0c2 a0c ncb b0c vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0c1 b0c nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x0d3 ib0 nsp a0d vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0d2 a0d ncb b0d vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0d1 b0d nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x0e3 ib0 nsp a0e vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0e2 a0e ncb b0e vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0e1 b0e nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x0f3 ib0 nsp a0f vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x0f2 a0f ncb b0f vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x0f1 b0f nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1

x1a3 ib1 nsp a1a vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1a2 a1a ncb b1a vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1a1 b1a nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x1b3 ib1 nsp a1b vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1b2 a1b ncb b1b vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1b1 b1b nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x1c3 ib1 nsp a1c vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1c2 a1c ncb b1c vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1c1 b1c nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x1d3 ib1 nsp a1d vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1d2 a1d ncb b1d vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1d1 b1d nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x1e3 ib1 nsp a1e vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1e2 a1e ncb b1e vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1e1 b1e nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
x1f3 ib1 nsp a1f vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
x1f2 a1f ncb b1f vee sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
x1f1 b1f nb  vee vee sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1

.ends bias_mirror
