# Cravix design notes

Changes made in carrying the architecture (Cravix architecture) to SKY130, and every design failure met,
with its cause and fix. Figures are from ngspice 45 runs of the schematic (transistor level; no layout is
extracted yet); each names the bench that gave it.

## Carrying the architecture to SKY130

1. **R0 sized for 1.35 V.** R0 = 54 unit segments (270 kOhm at tt) with IREF = 5 uA gives vr_reset = 1.35 V.
   The reference paper (A DC-DC converter (bias circuit) for intra-oral CMOS X-ray image sensors, Fig. 12)
   states R0 = 225 kOhm with 5 uA for 1.35 V; that product is 1.125 V, so R0 is sized from the voltage, not
   copied. R_VCC = 56 units (280 kOhm, 1.40 V), R3 = 26 units (130 kOhm, 0.65 V).
2. **One resistor unit segment.** Every reference resistor (R1, R2, R0, R_VCC, R3) is a series string of
   res_high_po w=1.41 l=20.5 (about 5.0 kOhm at tt), each segment its own instance, so sheet spread, head
   resistance and temperature coefficient cancel in the ratios. 5 kOhm is small enough to quantise R2
   (4 units, 20 kOhm) and R1 (74 units, 370 kOhm) finely. res_xhigh_po is not used.
3. **PNP unit.** Q_a : Q_b : Q_c = 4 : 4 : 32 units of pnp_05v5_W0p68L0p68 (ratio 1:1:8), as design
   review R3 advises, each unit its own instance.
4. **Reference topology: two loops, one gate line.** Loop A forces R1's top to VEB(Q_a) (VEB/R1 term,
   line pa); loop P forces e_b = r2p with R2 in series with Q_c (PTAT term, line pp). Q_b is biased from pa
   (2.1 x I_A), so the PTAT term is VT*ln(8*I_Qb/I_P)/R2 rather than VT*ln8/R2; the bias ratio is a fine
   trim of the temperature coefficient of IREF*R. pb carries I_A + I_P through repeated NMOS output
   devices pulling on one cascoded unit diode. Each amplifier's output is AVDD-referred (review R7). The
   loops couple through Q_a and Q_b, so each loop's gain is held near 30 dB on purpose
   (blocks/iref_gen.spice).
5. **Kelvin sense ports on iref_gen (departs from the architecture's port list).** iref_gen has two ports
   more than the Cells table gives: r1s and r2s, the amplifiers' sense inputs, wired at the top level to
   R1's and R2's tops at the core. At r1p/r2p the amplifier senses the same node its branch drives, so no
   break in that wire opens the loop (a double-injection probe there returned T = 0 on a test circuit
   with a known T of 40). The sense wire carries the signal one way, into a gate, so the loop bench breaks
   each reference loop there.
6. **Gate-line units.** P_U = pfet W=15 L=20 (5 uA, |VGS| about 1.66 V, gm/ID about 2.9 at tt). Every
   output-setting copy (ir_reset, ir_vcc, VREF branch, IB reference) is 4 P_U, 2 in series by 2 in
   parallel (1200 um2 of gate), under one cascode.
7. **Cascodes in the L=4 bin.** Every PMOS cascode on pbc is W=20 L=4 per 5 uA (the architecture's plan had
   W=10 L=2): see failure 1.
8. **Error amplifier: gain set near 40 dB, AVDD-referred follower.** The folded-cascode output node is
   loaded by 2.85 MOhm to AVDD, so its pole sits well above the loop's unity gain and the 100 nF output is
   the one dominant pole; a PMOS source follower with a 350 kOhm pull-up from AVDD drives the pass gate
   (review R8's remedy). With no ibias the load and the pull-up hold the pass gate at AVDD.
9. **vr filter.** 2 MOhm between the R0 node and vr with 50 pF of MIM on vr (pole about 1.6 kHz, no DC
   current through the filter resistor: vr feeds only the EA's gate), plus 20 pF on the R0 node (review R2).
10. **Pass devices** W=400 L=0.5: 0.25 V overdrive at ss, 70 C, 4.75 V, 1 mA with 0.42 V across (review R9).
    **Diode stacks**: PMOS W=24 L=16, each body on its own source, 1 pF across each diode.
11. **IB sinks.** Six units each: splitter (W=10 L=2, gate about 3.7 V), wide-swing cascode (W=20 L=2) and
    sink (W=50 L=20). The sink runs at gm/ID about 8.7, not 3: the 0.45 V compliance at ff_hot leaves no
    room for strong inversion in two stacked devices.
12. **Loop bench writes the top level out.** A probe can't be placed inside the top-level subcircuit, so
    benches/loop.sp instantiates the six blocks as blocks/cravix.spice does, with probes in the loops'
    wires. The two files carry a note to keep them alike.
13. **Generated netlists.** ea_fc, reg_vreset, reg_vcc and ref_core are regular lists of unit instances,
    typed out by blocks/gen_*.py; the scripts are committed beside their output and the files say so.

## Design failures, causes and fixes

1. **Impact ionisation in the L=2 PMOS cascodes at ss, 0 C.** In the bias mirror the W=10 L=2 cascodes
   added 0.4% (ir_reset) to 3.4% (VREF branch) of substrate current to the outputs; in iref_gen the same
   devices made vr 4.1% low at ss_cold and raised IREF's supply sensitivity to 0.37%/V at 1 kHz
   (benches/blk_mirror.sp, benches/blk_ref.sp, ss_cold). Cause: the kit's L=2 bin has strong impact
   ionisation where |VDS| reaches 1-2 V. Fix: every cascode in the L=4 bin at the same W/L (W=20 L=4 per
   5 uA); vr at ss_cold is then 1.346 V (-0.3%) and the sensitivity 0.006%/V.
2. **Bias-mirror splitter gate too high.** A three-diode stack put the splitter gate at 4.16-4.28 V and
   left the bias P_U in triode (body effect on the top diode). Fix: a two-diode stack, 3.70-3.73 V at
   every corner.
3. **Error amplifier mirrors off by 20-120%.** Mirrors ratioed by width (W=10 against W=2) came out far off
   in current at these lengths, putting the folded-cascode output 0.8 V from where the loop needed it
   (VRESET +27 mV, EA 19.3 uA). Fix: repeated unit devices (PMOS W=2 L=4, NMOS W=2 L=8): +2.2 mV, 15.1 uA.
4. **Regulator loop gain short at ff_hot.** An EA gain of 63 gave 39 dB of return ratio at 10 Hz, 0 mA;
   the loop bench's sign check then printed no margin. Fix: RL from 1.9 to 2.85 MOhm with a 0.67 uA sink
   taking its standing current: gain 95, at least 45 dB everywhere (benches/blk_reg.sp).
5. **Diode divider current too small.** W=8 L=20 diodes carried 0.84 uA at VSG 1.35 V. Fix: W=24 L=16,
   2.9 uA (VRESET) and 3.8 uA (VCC) at tt.
6. **Reference loops unstable without compensation** (loop P crossed at 1.5 MHz with about 10 degrees).
   Fix: 30 pF and 20 pF of MIM on the amplifiers' internal nodes.
7. **Reference start-up never started.** Only pb was pulled; pbc floated to AVDD and the cascodes stayed
   off. Fix: a second start-up device on pbc, and 1 pF capacitors so the latch holds its state through the
   supply ramp.
8. **PTAT loop amplifier tail on pb.** pb carries I_P, so a pb tail closed a 0.6-gain path around loop P
   that bypassed its wire. Fix: the tail is a pa copy; the remaining cross gain is 0.49.
9. **A loop that no wire can break.** A probe on the r1p/r2p wire returned a near-zero loop gain for the
   reference loops in the whole-circuit loop bench, because the amplifier senses the node its branch
   drives. Fix: Kelvin sense ports (change 5 above).
10. **One-die accuracy budget missed (second review of the plan, case 1).** The first whole-circuit run
    gave a VRESET mismatch sigma of 22.9 mV (VCC 35.3 mV) at tt, twice the plan's 11 mV, so the worst
    corner error plus 3 sigma came to 85.0 mV (VCC 132.9 mV) against 81 mV (126 mV). Cause: the PTAT loop
    amplifier's input pair, W=100 L=4: its offset (sigma about 0.85 mV for the pair, from the kit's
    12 mV.um) reaches VRESET times 2*R0/R2 = 27. Fix: W=200 L=8 (four times the area): sigma 16.5 mV
    (VCC 25.4 mV), budget 65.8 mV (VCC 103.0 mV); loop margins and noise unchanged within 0.1 deg and
    2 uVrms (signoff run, all corners).

## Seen and not yet acted on

- **VREF glitch at start-up.** With a 1 us supply ramp at tt, VREF reaches 2.79 V about 5 us into the ramp
  and settles to 0.65 V within 20 us: the start-up pulls pb hard before the loops take over, and the VREF
  copy charges the 10 pF load through R3 (waveform of benches/tran.sp at tt, ramp 1 us, read by hand).
  No row judges it; a gate load on VREF sees it.
