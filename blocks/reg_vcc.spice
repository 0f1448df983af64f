* reg_vcc: PMOS-pass regulator, 4.2 V = 3 x vr, vr = 55 unit segments x IREF = 1.4 V
* Ports: avdd vee ir vr vfb gate vout
*   ir   5 uA from the cascoded PMOS copy in bias_mirror
*   vr   filtered reference, to the EA's inverting input (inn) only: no DC current
*   vfb  bottom diode's source, to the EA's non-inverting input (inp)
*   gate pass PMOS gate, driven by the EA's output
* The 55 unit lines of the reference resistor and the filter strings are a regular list,
* typed out by blocks/gen_regulators.py: this file is generated; edit the script, not this file.
* (The resistor is the same unit segment as every reference resistor of the design.)
* Bench: benches/blk_reg.sp (each regulator with its own ea_fc), ngspice 45, tt/ss_cold/ff_hot,
* 0 and 1 mA, ESR 10 and 100 mOhm: figures in that deck's header.
.subckt reg_vcc avdd vee ir vr vfb gate vout
* --- reference resistor: 55 x res_high_po w=1.41 l=20.5 (5.0 kOhm each at tt), ir to vee
XRV1 ir rv_1 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV2 rv_1 rv_2 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV3 rv_2 rv_3 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV4 rv_3 rv_4 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV5 rv_4 rv_5 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV6 rv_5 rv_6 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV7 rv_6 rv_7 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV8 rv_7 rv_8 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV9 rv_8 rv_9 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV10 rv_9 rv_10 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV11 rv_10 rv_11 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV12 rv_11 rv_12 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV13 rv_12 rv_13 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV14 rv_13 rv_14 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV15 rv_14 rv_15 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV16 rv_15 rv_16 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV17 rv_16 rv_17 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV18 rv_17 rv_18 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV19 rv_18 rv_19 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV20 rv_19 rv_20 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV21 rv_20 rv_21 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV22 rv_21 rv_22 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV23 rv_22 rv_23 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV24 rv_23 rv_24 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV25 rv_24 rv_25 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV26 rv_25 rv_26 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV27 rv_26 rv_27 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV28 rv_27 rv_28 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV29 rv_28 rv_29 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV30 rv_29 rv_30 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV31 rv_30 rv_31 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV32 rv_31 rv_32 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV33 rv_32 rv_33 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV34 rv_33 rv_34 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV35 rv_34 rv_35 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV36 rv_35 rv_36 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV37 rv_36 rv_37 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV38 rv_37 rv_38 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV39 rv_38 rv_39 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV40 rv_39 rv_40 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV41 rv_40 rv_41 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV42 rv_41 rv_42 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV43 rv_42 rv_43 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV44 rv_43 rv_44 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV45 rv_44 rv_45 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV46 rv_45 rv_46 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV47 rv_46 rv_47 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV48 rv_47 rv_48 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV49 rv_48 rv_49 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV50 rv_49 rv_50 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV51 rv_50 rv_51 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV52 rv_51 rv_52 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV53 rv_52 rv_53 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV54 rv_53 rv_54 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XRV55 rv_54 vee vee sky130_fd_pr__res_high_po w=1.41 l=20.5
* --- charge reservoir on ir, 20 pF of cap_mim to vee (holds ir against gate/drain coupling)
XCres ir vee sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* --- vr filter: Rf (8 x 250 kOhm = 2 MOhm, no DC current: vr feeds only a MOS gate) and
*     Cf (4 x 12.5 pF cap_mim) to vee: pole 1/(2 pi Rf Cf) about 1.6 kHz, under the 2 kHz bound
XRF1 ir rf_1 vee sky130_fd_pr__res_high_po w=0.35 l=250
XRF2 rf_1 rf_2 vee sky130_fd_pr__res_high_po w=0.35 l=250
XRF3 rf_2 rf_3 vee sky130_fd_pr__res_high_po w=0.35 l=250
XRF4 rf_3 rf_4 vee sky130_fd_pr__res_high_po w=0.35 l=250
XRF5 rf_4 rf_5 vee sky130_fd_pr__res_high_po w=0.35 l=250
XRF6 rf_5 rf_6 vee sky130_fd_pr__res_high_po w=0.35 l=250
XRF7 rf_6 rf_7 vee sky130_fd_pr__res_high_po w=0.35 l=250
XRF8 rf_7 vr vee sky130_fd_pr__res_high_po w=0.35 l=250
XCf1 vr vee sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCf2 vr vee sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCf3 vr vee sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCf4 vr vee sky130_fd_pr__cap_mim_m3_1 w=79 l=79
* --- pass PMOS: W=400 L=0.5, at ss, 70 C, 4.75 V, 1 mA with 0.42 V across it: VSG 1.17 V,
*     VTH 0.91 V, overdrive 0.25 V (limit 0.35 V); gate capacitance about 0.3 pF
XMpass vout gate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 ad={400*0.29} as={400*0.29} pd={2*(400+0.29)} ps={2*(400+0.29)} nf=1
* --- divider: 3 equal PMOS diodes, each in its own n-well with body on its source;
*     W=24 L=16 (384 um2 of gate each, against flicker): 3.8 uA at VSG = vr at tt
XD1 d1 d1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=24 l=16 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)} nf=1
XD2 vfb vfb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=16 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)} nf=1
XD3 vee vee vfb vfb sky130_fd_pr__pfet_g5v0d10v5 w=24 l=16 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)} nf=1
* --- equal cap_mim across every diode (1 pF): a capacitive divider of the same ratio, so the
*     feedback ratio stays 1/N above the diodes' own pole (the EA input capacitance loads vfb)
XCff1 vout d1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCff2 d1 vfb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCff3 vfb vee sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends reg_vcc
