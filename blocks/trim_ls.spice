* ==================================================================================================
* trim_ls.spice: trim level shifters and dvdd detector
* ==================================================================================================

.subckt trim_ls avdd vee dvdd code4 code3 code2 code1 code0 por_n sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0

* ------------------------------------------------------------------------------------------------
* dvdd detector
* ------------------------------------------------------------------------------------------------
* The detector draws its current from AVDD. dvdd feeds only gates, the input inverters and the por_n
* pull-up, so it carries leakage alone once static.

* reference branch, about 0.4 uA
xpref pref pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=20: strong inversion, matches its load
xrref01 pref rref_1 vee sky130_fd_pr__res_high_po w=0.35 l=250 $ 32 x 250 kOhm: 0.4 uA at tt
xrref02 rref_1 rref_2 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref03 rref_2 rref_3 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref04 rref_3 rref_4 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref05 rref_4 rref_5 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref06 rref_5 rref_6 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref07 rref_6 rref_7 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref08 rref_7 rref_8 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref09 rref_8 rref_9 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref10 rref_9 rref_10 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref11 rref_10 rref_11 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref12 rref_11 rref_12 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref13 rref_12 rref_13 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref14 rref_13 rref_14 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref15 rref_14 rref_15 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref16 rref_15 rref_16 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref17 rref_16 rref_17 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref18 rref_17 rref_18 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref19 rref_18 rref_19 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref20 rref_19 rref_20 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref21 rref_20 rref_21 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref22 rref_21 rref_22 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref23 rref_22 rref_23 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref24 rref_23 rref_24 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref25 rref_24 rref_25 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref26 rref_25 rref_26 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref27 rref_26 rref_27 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref28 rref_27 rref_28 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref29 rref_28 rref_29 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref30 rref_29 rref_30 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref31 rref_30 rref_31 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrref32 rref_31 vee vee sky130_fd_pr__res_high_po w=0.35 l=250

* sense device and its load
* The sense device is long and narrow so that its overdrive rises at ff_hot as fast as its threshold
* falls, and 250 kOhm of source resistor lifts the trip to about 1.42 V.
xsense det dvdd sdeg vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/48: trip flat over the corners
xrdeg sdeg vee vee sky130_fd_pr__res_high_po w=0.35 l=250 $ +0.07 V of trip
xpload1 pload pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series: half the reference
xpload2 det pref pload avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, in series

* hysteresis
* The extra load current is switched off once det falls, so the falling trip is below the rising one.
xphys phys_1 pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series: about 1/10 of the reference
xphysb phys_2 pref phys_1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit, in series
xphysc phys_3 pref phys_2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit, in series
xphysd phys pref phys_3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit, in series
xphysw det good phys avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum size

* det to good and bad
xpgood good det avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=1: less crossover on a slow det
xngood good det vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=1: less crossover on a slow det
xpbad bad good avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: two gates to drive
xnbad bad good vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: two gates to drive

* AVDD level
* alow is high until 20/32 of pref passes an NMOS threshold, at AVDD = 2.1-2.6 V. It keeps the timer
* empty, so a slow AVDD ramp cannot run out the delay before por_n can be pulled low.
xpalow alow_1 pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series: about 40 nA at tt
xpalowb alow_2 pref alow_1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit, in series
xpalowc alow_3 pref alow_2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit, in series
xpalowd alow pref alow_3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same unit, in series
xnalow alow rref_12 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near its own threshold

* release timer
* A copy of the reference charges the timer from 0 V once dvdd is good and AVDD is above about 2.4 V, so both
* power-up orders start the same delay. The timer is emptied at once when dvdd falls below the trip.
* The charge is ten copies of the reference into 30 pF: with 40 nA into 0.3 pF (or 0.4 uA into 3 pF) the
* released timer was held at AVDD so weakly that whole-circuit operating points failed to converge.
xptime ptime pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 x pref, 4 uA: holds the released timer firmly enough for an operating point
xptimew timer bad ptime avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum size
xnclow timer alow vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 30 pF in well under 1 us
xnclear timer bad vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 30 pF in well under 1 us
xctime vee timer vee vee sky130_fd_pr__nfet_g5v0d10v5 w=500 l=20 ad=145 as=145 pd=1000.58 ps=1000.58 $ 30 pF gate: about 20 us at tt

* timer to hold, Schmitt trigger
* No feedback goes back onto the timer: a keeper there closed at the NMOS threshold and cut the delay.
xpst1 pst timer avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=1: less crossover on the slow timer
xpst2 hold timer pst avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=1: less crossover on the slow timer
xpst3 vee hold pst avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, minimum width
xnst1 nst timer vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=1: less crossover on the slow timer
xnst2 hold timer nst vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=1: less crossover on the slow timer
xnst3 avdd hold nst vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts the rising trip toward 3 V

* reset to the logic
* The pull-up is a 5 V PMOS in its own well on dvdd, so its gate can swing to AVDD while it is off.
xnpor por_n hold vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a few fF of cell inputs
xppor por_n hold dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on from |VT| at dvdd 1.62 V

* ------------------------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------------------------
* Each latch is set to the code-0 state by a pull-down on nb while hold is high and by a pull-up on na
* while good is low. After power-up the logic is in reset while hold is high, so its inputs agree; as dvdd
* falls the inputs still hold a code, and the pull-up on na outdrives them. The input pairs have no tail
* switch: with their tails cut off by the detector, whole-circuit operating points failed to converge.
* na falls when the code bit is high, nb when it is low. Bit 4 takes its outputs from the other side, for
* offset binary.

* bit 4
xpinv4 coden4 code4 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: low leakage on dvdd
xninv4 coden4 code4 vee vee sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: low leakage on dvdd
xplata4 na4 nb4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load: input wins at 1.62 V, ss_cold
xplatb4 nb4 na4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load: input wins at 1.62 V, ss_cold
xnina4 na4 code4 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: 0.7 V of overdrive at ss_cold
xninb4 nb4 coden4 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: 0.7 V of overdrive at ss_cold
xnforce4 nb4 hold vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats a fully-on load
xpforce4 na4 good avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outdrives an input near the 1.36 V hold level
xpsel4 sel4 nb4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gate in a few ns
xnsel4 sel4 nb4 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF of switch gate in a few ns
xpselb4 selb4 na4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gate in a few ns
xnselb4 selb4 na4 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF of switch gate in a few ns

* bit 3
xpinv3 coden3 code3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: low leakage on dvdd
xninv3 coden3 code3 vee vee sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: low leakage on dvdd
xplata3 na3 nb3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load: input wins at 1.62 V, ss_cold
xplatb3 nb3 na3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load: input wins at 1.62 V, ss_cold
xnina3 na3 code3 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: 0.7 V of overdrive at ss_cold
xninb3 nb3 coden3 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: 0.7 V of overdrive at ss_cold
xnforce3 nb3 hold vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats a fully-on load
xpforce3 na3 good avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outdrives an input near the 1.36 V hold level
xpsel3 sel3 na3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gate in a few ns
xnsel3 sel3 na3 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF of switch gate in a few ns
xpselb3 selb3 nb3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gate in a few ns
xnselb3 selb3 nb3 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF of switch gate in a few ns

* bit 2
xpinv2 coden2 code2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: low leakage on dvdd
xninv2 coden2 code2 vee vee sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: low leakage on dvdd
xplata2 na2 nb2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load: input wins at 1.62 V, ss_cold
xplatb2 nb2 na2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load: input wins at 1.62 V, ss_cold
xnina2 na2 code2 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: 0.7 V of overdrive at ss_cold
xninb2 nb2 coden2 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: 0.7 V of overdrive at ss_cold
xnforce2 nb2 hold vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats a fully-on load
xpforce2 na2 good avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outdrives an input near the 1.36 V hold level
xpsel2 sel2 na2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gate in a few ns
xnsel2 sel2 na2 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF of switch gate in a few ns
xpselb2 selb2 nb2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gate in a few ns
xnselb2 selb2 nb2 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF of switch gate in a few ns

* bit 1
xpinv1 coden1 code1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: low leakage on dvdd
xninv1 coden1 code1 vee vee sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: low leakage on dvdd
xplata1 na1 nb1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load: input wins at 1.62 V, ss_cold
xplatb1 nb1 na1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load: input wins at 1.62 V, ss_cold
xnina1 na1 code1 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: 0.7 V of overdrive at ss_cold
xninb1 nb1 coden1 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: 0.7 V of overdrive at ss_cold
xnforce1 nb1 hold vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats a fully-on load
xpforce1 na1 good avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outdrives an input near the 1.36 V hold level
xpsel1 sel1 na1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gate in a few ns
xnsel1 sel1 na1 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF of switch gate in a few ns
xpselb1 selb1 nb1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gate in a few ns
xnselb1 selb1 nb1 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF of switch gate in a few ns

* bit 0
xpinv0 coden0 code0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: low leakage on dvdd
xninv0 coden0 code0 vee vee sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: low leakage on dvdd
xplata0 na0 nb0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load: input wins at 1.62 V, ss_cold
xplatb0 nb0 na0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load: input wins at 1.62 V, ss_cold
xnina0 na0 code0 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: 0.7 V of overdrive at ss_cold
xninb0 nb0 coden0 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: 0.7 V of overdrive at ss_cold
xnforce0 nb0 hold vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats a fully-on load
xpforce0 na0 good avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outdrives an input near the 1.36 V hold level
xpsel0 sel0 na0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gate in a few ns
xnsel0 sel0 na0 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF of switch gate in a few ns
xpselb0 selb0 nb0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gate in a few ns
xnselb0 selb0 nb0 vee vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF of switch gate in a few ns

.ends trim_ls
