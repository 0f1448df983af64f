* reg_vreset: PMOS-pass regulator, 2.7 V = 2 x vr, vr = 53 unit segments x IREF = 1.35 V
* Ports: avdd vee ir vr vfb gate vout
*   ir   5 uA from the cascoded PMOS copy in bias_mirror
*   vr   filtered reference, to the EA's inverting input (inn) only: no DC current
*   vfb  bottom diode's source, to the EA's non-inverting input (inp)
*   gate pass PMOS gate, driven by the EA's output
* The 53 unit lines of the reference resistor and the filter strings are a regular list,
* typed out by blocks/gen_regulators.py: this file is generated; edit the script, not this file.
* (The resistor is the same unit segment as every reference resistor of the design.)
* Bench: benches/blk_reg.sp (each regulator with its own ea_fc), ngspice 45, tt/ss_cold/ff_hot,
* 0 and 1 mA, ESR 10 and 100 mOhm: figures in that deck's header.
.subckt reg_vreset avdd vee ir vr vfb gate vout
* --- reference resistor: 53 x res_high_po w=1.41 l=20.5 (5.0 kOhm each at tt), ir to vee
XR01 ir r0_1 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR02 r0_1 r0_2 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR03 r0_2 r0_3 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR04 r0_3 r0_4 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR05 r0_4 r0_5 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR06 r0_5 r0_6 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR07 r0_6 r0_7 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR08 r0_7 r0_8 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR09 r0_8 r0_9 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR010 r0_9 r0_10 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR011 r0_10 r0_11 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR012 r0_11 r0_12 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR013 r0_12 r0_13 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR014 r0_13 r0_14 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR015 r0_14 r0_15 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR016 r0_15 r0_16 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR017 r0_16 r0_17 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR018 r0_17 r0_18 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR019 r0_18 r0_19 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR020 r0_19 r0_20 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR021 r0_20 r0_21 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR022 r0_21 r0_22 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR023 r0_22 r0_23 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR024 r0_23 r0_24 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR025 r0_24 r0_25 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR026 r0_25 r0_26 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR027 r0_26 r0_27 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR028 r0_27 r0_28 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR029 r0_28 r0_29 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR030 r0_29 r0_30 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR031 r0_30 r0_31 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR032 r0_31 r0_32 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR033 r0_32 r0_33 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR034 r0_33 r0_34 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR035 r0_34 r0_35 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR036 r0_35 r0_36 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR037 r0_36 r0_37 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR038 r0_37 r0_38 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR039 r0_38 r0_39 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR040 r0_39 r0_40 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR041 r0_40 r0_41 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR042 r0_41 r0_42 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR043 r0_42 r0_43 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR044 r0_43 r0_44 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR045 r0_44 r0_45 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR046 r0_45 r0_46 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR047 r0_46 r0_47 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR048 r0_47 r0_48 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR049 r0_48 r0_49 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR050 r0_49 r0_50 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR051 r0_50 r0_51 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR052 r0_51 r0_52 vee sky130_fd_pr__res_high_po w=1.41 l=20.5
XR053 r0_52 vee vee sky130_fd_pr__res_high_po w=1.41 l=20.5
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
* --- pass PMOS: W=400 L=0.5, the VCC regulator's size: about 2 V across it at 4.75 V,
*     so it never nears triode; gate capacitance about 0.3 pF
XMpass vout gate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 ad={400*0.29} as={400*0.29} pd={2*(400+0.29)} ps={2*(400+0.29)} nf=1
* --- divider: 2 equal PMOS diodes, each in its own n-well with body on its source;
*     W=24 L=16 (384 um2 of gate each, against flicker): 2.9 uA at VSG = vr at tt
XD1 vfb vfb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=24 l=16 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)} nf=1
XD2 vee vee vfb vfb sky130_fd_pr__pfet_g5v0d10v5 w=24 l=16 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)} nf=1
* --- equal cap_mim across every diode (1 pF): a capacitive divider of the same ratio, so the
*     feedback ratio stays 1/N above the diodes' own pole (the EA input capacitance loads vfb)
XCff1 vout vfb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCff2 vfb vee sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends reg_vreset
