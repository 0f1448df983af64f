* ==================================================================================================
* iref_gen.spice: IREF loop amplifiers, gate lines and start-up
* ==================================================================================================

.subckt iref_gen avdd vee e_a e_b e_c r1p r1n r2p r2n pb pbc r1s r2s

* ------------------------------------------------------------------------------------------------
* Cascode gate line pbc
* ------------------------------------------------------------------------------------------------
xpg pbc pbc avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 4x P_U density: pbc about AVDD - 2.4 V
xng pbc n3p vee vee sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 1 uA sink for pbc, mirrors n3p

* ------------------------------------------------------------------------------------------------
* Amplifier P, PTAT loop
* ------------------------------------------------------------------------------------------------
xtp1 tp1 pa avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=18.75 l=20 ad=5.438 as=5.438 pd=38.08 ps=38.08 $ tail 5 uA from pa, not pb: no self path round loop P
xtp2 tailp pbc tp1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tail cascode on pbc
xm1p n3p e_b tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=400 l=16 ad=116 as=116 pd=800.6 ps=800.6 $ 6400 um2: offset x27 to VRESET
xm2p xp r2s tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=400 l=16 ad=116 as=116 pd=800.6 ps=800.6 $ Kelvin sense of R2's top
xn3pa n3p n3p n3p_m1 vee sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode, also the start-up release sense, 2x2 stack: four times the area
xn3pb n3p_m1 n3p vee vee sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn3pc n3p n3p n3p_m2 vee sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn3pd n3p_m2 n3p vee vee sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn4pa xp n3p n4p_m1 vee sky130_fd_pr__nfet_g5v0d10v5 w=13.8 l=20 ad=4.002 as=4.002 pd=28.18 ps=28.18 $ load mirror at 0.92 of n3p: sets loop P gain (about 25 dB), 2x2 stack: four times the area
xn4pb n4p_m1 n3p vee vee sky130_fd_pr__nfet_g5v0d10v5 w=13.8 l=20 ad=4.002 as=4.002 pd=28.18 ps=28.18
xn4pc xp n3p n4p_m2 vee sky130_fd_pr__nfet_g5v0d10v5 w=13.8 l=20 ad=4.002 as=4.002 pd=28.18 ps=28.18
xn4pd n4p_m2 n3p vee vee sky130_fd_pr__nfet_g5v0d10v5 w=13.8 l=20 ad=4.002 as=4.002 pd=28.18 ps=28.18
xnxpa xp xp nxp_m1 vee sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=20 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ takes the 8% difference, 2x2 stack: four times the area
xnxpb nxp_m1 xp vee vee sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=20 ad=0.522 as=0.522 pd=4.18 ps=4.18
xnxpc xp xp nxp_m2 vee sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=20 ad=0.522 as=0.522 pd=4.18 ps=4.18
xnxpd nxp_m2 xp vee vee sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=20 ad=0.522 as=0.522 pd=4.18 ps=4.18
xn5pa pp xp n5p_m1 vee sky130_fd_pr__nfet_g5v0d10v5 w=24.83 l=20 ad=7.201 as=7.201 pd=50.24 ps=50.24 $ output mirror at 13.8 x nxp, 2x2 stack: four times the area
xn5pb n5p_m1 xp vee vee sky130_fd_pr__nfet_g5v0d10v5 w=24.83 l=20 ad=7.201 as=7.201 pd=50.24 ps=50.24
xn5pc pp xp n5p_m2 vee sky130_fd_pr__nfet_g5v0d10v5 w=24.83 l=20 ad=7.201 as=7.201 pd=50.24 ps=50.24
xn5pd n5p_m2 xp vee vee sky130_fd_pr__nfet_g5v0d10v5 w=24.83 l=20 ad=7.201 as=7.201 pd=50.24 ps=50.24
xn6pa pb xp n6p_m1 vee sky130_fd_pr__nfet_g5v0d10v5 w=24.83 l=20 ad=7.201 as=7.201 pd=50.24 ps=50.24 $ repeat of n5p: I_P into the pb diode, 2x2 stack: four times the area
xn6pb n6p_m1 xp vee vee sky130_fd_pr__nfet_g5v0d10v5 w=24.83 l=20 ad=7.201 as=7.201 pd=50.24 ps=50.24
xn6pc pb xp n6p_m2 vee sky130_fd_pr__nfet_g5v0d10v5 w=24.83 l=20 ad=7.201 as=7.201 pd=50.24 ps=50.24
xn6pd n6p_m2 xp vee vee sky130_fd_pr__nfet_g5v0d10v5 w=24.83 l=20 ad=7.201 as=7.201 pd=50.24 ps=50.24

* ------------------------------------------------------------------------------------------------
* Line pp (I_P, about 3.1 uA at tt)
* ------------------------------------------------------------------------------------------------
xdp1 dp1 pp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=20 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ pp diode, L 20 as P_U
xdp2 pp pbc dp1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascoded diode, matches mp1 and qa1
xmp1 mp1 pp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=20 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ I_P into r2p (R2 and Q_c)
xmp2 r2p pbc mp1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xqa1 qa1 pp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=20 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ Q_a bias: one copy of I_P
xqa2 e_a pbc qa1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode

* ------------------------------------------------------------------------------------------------
* Amplifier A, VEB loop
* ------------------------------------------------------------------------------------------------
xta1 ta1 pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ tail 2.5 uA: a pb copy (half P_U)
xta2 taila pbc ta1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail cascode on pbc
xm1a n3a e_a taila taila sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ input pair: 200 um2, gm/ID about 19 at 1.25 uA
xm2a xa r1s taila taila sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ Kelvin sense of R1's top
xn3a n3a n3a vee vee sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load diode
xn4a xa n3a vee vee sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load mirror at 0.3 of n3a: sets loop A gain (about 28 dB)
xnxaa xa xa nxa_m1 vee sky130_fd_pr__nfet_g5v0d10v5 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ takes the difference, 2x2 stack: four times the area
xnxab nxa_m1 xa vee vee sky130_fd_pr__nfet_g5v0d10v5 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xnxac xa xa nxa_m2 vee sky130_fd_pr__nfet_g5v0d10v5 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xnxad nxa_m2 xa vee vee sky130_fd_pr__nfet_g5v0d10v5 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn5aa pa xa n5a_m1 vee sky130_fd_pr__nfet_g5v0d10v5 w=14.73 l=20 ad=4.272 as=4.272 pd=30.04 ps=30.04 $ output mirror at 2.1 x nxa, 2x2 stack: four times the area
xn5ab n5a_m1 xa vee vee sky130_fd_pr__nfet_g5v0d10v5 w=14.73 l=20 ad=4.272 as=4.272 pd=30.04 ps=30.04
xn5ac pa xa n5a_m2 vee sky130_fd_pr__nfet_g5v0d10v5 w=14.73 l=20 ad=4.272 as=4.272 pd=30.04 ps=30.04
xn5ad n5a_m2 xa vee vee sky130_fd_pr__nfet_g5v0d10v5 w=14.73 l=20 ad=4.272 as=4.272 pd=30.04 ps=30.04
xn6aa pb xa n6a_m1 vee sky130_fd_pr__nfet_g5v0d10v5 w=14.73 l=20 ad=4.272 as=4.272 pd=30.04 ps=30.04 $ repeat of n5a: I_A into the pb diode, 2x2 stack: four times the area
xn6ab n6a_m1 xa vee vee sky130_fd_pr__nfet_g5v0d10v5 w=14.73 l=20 ad=4.272 as=4.272 pd=30.04 ps=30.04
xn6ac pb xa n6a_m2 vee sky130_fd_pr__nfet_g5v0d10v5 w=14.73 l=20 ad=4.272 as=4.272 pd=30.04 ps=30.04
xn6ad n6a_m2 xa vee vee sky130_fd_pr__nfet_g5v0d10v5 w=14.73 l=20 ad=4.272 as=4.272 pd=30.04 ps=30.04

* ------------------------------------------------------------------------------------------------
* Line pa (I_A, about 2.0 uA at tt)
* ------------------------------------------------------------------------------------------------
xda1 da1 pa avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pa diode
xda2 pa pbc da1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ its cascode
xma1 ma1 pa avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ I_A into r1p (R1)
xma2 r1p pbc ma1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
xqb1 qb1 pa avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=14.65 l=20 ad=4.249 as=4.249 pd=29.88 ps=29.88 $ Q_b at 1.95 x I_A: PTAT share that centres VRESET over the crossings
xqb2 e_b pbc qb1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=19.53 l=4 ad=5.664 as=5.664 pd=39.64 ps=39.64 $ cascode

* ------------------------------------------------------------------------------------------------
* Unit line pb: four P_U under P_C carry IREF
* ------------------------------------------------------------------------------------------------
xu1a avdd pb us1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2 series x 2 parallel, as every copy: ratio 1 at every corner
xu1b us1 pb u1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xu1c avdd pb us2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xu1d us2 pb u1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xu2 pb pbc u1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ P_C, pb at its drain

* ------------------------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------------------------
* While off, pb sits at AVDD and run low, so ps lifts det and s1, s2 pull pb and pbc down. Each pull runs
* through 2 MOhm, so it can never sink more than about 2.5 uA, however high AVDD and det are: the pull
* starts the loops without overdriving pb. Once amplifier P carries current (its load n3p is a copy of
* I_A, the reference's own current), nd pulls det low, pr lifts run and ps turns off, so nothing flows
* here while running.
xps det run avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up of det, 1 uA at most
xnd det n3p vee vee sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases det once amplifier P carries a few % of its current
xpr run pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls run to AVDD once pb is down
xnr run det vee vee sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds run low while det is high
xs1 pb det s1 vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up switch on pb; its current is set by rs1
xrs1a s1 s1_1 vee sky130_fd_pr__res_high_po w=0.35 l=250 $ 8 x 250 kOhm: at most about 2.5 uA on pb; 1 MOhm let IB0 reach 45.8 uA at ss_cold, 0 C, through a 1 us ramp
xrs1b s1_1 s1_2 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs1c s1_2 s1_3 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs1d s1_3 s1_4 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs1e s1_4 s1_5 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs1f s1_5 s1_6 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs1g s1_6 s1_7 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs1h s1_7 vee vee sky130_fd_pr__res_high_po w=0.35 l=250
xs2 pbc det s2 vee sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up switch on pbc: cascodes conduct first
xrs2a s2 s2_1 vee sky130_fd_pr__res_high_po w=0.35 l=250 $ 8 x 250 kOhm: the same bound on pbc
xrs2b s2_1 s2_2 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs2c s2_2 s2_3 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs2d s2_3 s2_4 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs2e s2_4 s2_5 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs2f s2_5 s2_6 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs2g s2_6 s2_7 vee sky130_fd_pr__res_high_po w=0.35 l=250
xrs2h s2_7 vee vee sky130_fd_pr__res_high_po w=0.35 l=250
xcdet det avdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: det follows the AVDD ramp
xcrun run vee sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: run held low through the ramp

* ------------------------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------------------------
xcxa xa vee sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1 $ 50 pF: loop A 56 deg at ff, 0 C
xcxp xp vee sky130_fd_pr__cap_mim_m3_1 w=100.0 l=100.0 $ 20 pF: loop P dominant pole
xcpb pb avdd sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF: pb rides a 1 us supply step (VREF moved 5.3 mV without it); 100 pF sent 0.5 mA back into AVDD on the dip bench's falling edge, 30 pF 0.15 mA
xcpbc pbc avdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF: pbc rides the step; only the cascodes read it

.ends iref_gen
