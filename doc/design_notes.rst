Cravix design notes
===================

The changes made in carrying the architecture (Cravix architecture) to SKY130, and every design failure
met, with its cause and fix. Figures are from ngspice 45 runs on 2026-12-24. Each names the bench and
corner that gave it and says whether it comes from the schematic or the extracted reference core.

1. Carrying the architecture to SKY130
--------------------------------------

1.1 Reference resistors
~~~~~~~~~~~~~~~~~~~~~~~

R0 is 53 unit segments (265 kOhm at tt), so vr_reset = R0 x IREF = 1.35 V with IREF = 5.1 uA. The
reference paper (A DC-DC converter (bias circuit) for intra-oral CMOS X-ray image sensors, Fig. 12) gives
R0 = 225 kOhm with 5 uA for 1.35 V, a product of 1.125 V, so R0 is sized from the voltage and not copied.
R_VCC is 55 units (275 kOhm, 1.40 V) and R3 is 25 units (125 kOhm, 0.64 V). IREF came out at 5.1 uA
rather than 5.0 uA once the copies matched the unit line (section 2.14), so IB0 and IB1 are 30.7 uA at
tt. Both are untrimmed figures that the specification reports and does not bind.

Every reference resistor (R1, R2, R0, R_VCC, R3) is a series string of one segment, res_high_po w=1.41
l=20.5 (about 5.0 kOhm at tt), each segment its own instance. Sheet spread, head resistance and temperature
coefficient then cancel in the ratios, and 5 kOhm quantises R2 (4 units, 20 kOhm) and R1 (74 units,
370 kOhm) finely. res_xhigh_po is not used.

1.2 Reference core and loops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Q_a : Q_b : Q_c is 4 : 4 : 32 units of pnp_05v5_W0p68L0p68 (ratio 1:1:8), each unit its own instance, as
the Design review of the Cravix plan, R3, advises. The drawn core (section 1.7) places Q_c's units round
Q_b's at the centre of the array.

Two loops share one gate line. Loop A forces R1's top to VEB(Q_a) (the VEB/R1 term, line pa). Loop P
forces e_b equal to r2p with R2 in series with Q_c (the PTAT term, line pp). Q_b is biased from pa at
1.95 x I_A, so the PTAT term is VT ln(8 I_Qb/I_P)/R2 rather than VT ln8/R2, and the bias ratio sets the
PTAT share. It was chosen with R0 to centre VRESET between the crossings' extremes (section 2.14). The line pb carries I_A + I_P through repeated NMOS output
devices that pull on one cascoded unit diode. Each amplifier's output is referred to AVDD (review R7).

The loops couple through Q_a and Q_b. With one loop broken at its wire, the cross path through the other
loop has a gain of T VT/(VEB (1 + ln(8 I_Qb/I_P))), so each loop's own gain is held near 30 dB (n4/n3 mirror
ratio, no second stage) to keep that path well below 1. Amplifier A's tail is a pb copy. Amplifier P's tail
is a pa copy, because a pb tail puts I_P back into amplifier P's standing current (failure 8).

iref_gen has two ports more than the Cells table of the architecture gives: r1s and r2s, the amplifiers'
sense inputs, wired at the top level to R1's and R2's tops at the core (a Kelvin connection). At r1p and
r2p the amplifier senses the same node that its branch drives, so no break in that wire opens the loop
(failure 9). The sense wire carries the signal one way, into a gate, so the loop bench breaks each
reference loop there.

1.3 Gate lines and copies
~~~~~~~~~~~~~~~~~~~~~~~~~

P_U is a pfet W=15 L=20 (5 uA, VSG about 1.66 V, gm/ID about 2.9 at tt). The unit line in iref_gen and
every output-setting copy (ir_reset, ir_vcc, the VREF branch, the IB reference) are the same stack of
four P_U, two in series by two in parallel (1200 um2 of gate), under one cascode, so the copy ratio is 1
at every corner (section 2.14). Every PMOS cascode on pbc is W=20 L=4 per 5 uA, in the kit's L=4
bin, where the plan had W=10 L=2 (failure 1).

1.4 Error amplifier and regulators
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The folded-cascode output node is loaded by 2.85 MOhm to AVDD, so the gain is held near 40 dB, its pole
sits well above the loop's unity gain and the 100 nF output stays the one dominant pole. A PMOS source
follower with a 350 kOhm pull-up from AVDD drives the pass gate (the remedy of review R8). With no ibias
the load and the pull-up hold the pass gate at AVDD.

The vr filter is 2 MOhm between the R0 node (for VRESET, the trim tap of section 1.18) and vr with
50 pF of MIM on vr (pole about 1.6 kHz). No DC
current flows in the filter resistor because vr feeds only the EA's gate. 20 pF more sit on the R0 node
(review R2).

The pass devices are W=400 L=0.5, with 0.25 V of overdrive at ss, 70 C, 4.75 V and 1 mA with 0.42 V across
the VCC device (review R9). The diode stacks are PMOS W=24 L=16, each body on its own source, with 1 pF
across each diode.

Each error amplifier also holds its regulator's current limit, so no port changed. A sense PMOS (W=0.5
L=0.5, 1/800 of the pass device) shares the pass gate and AVDD and drives 487 kOhm to VEE. Once the sense
node is about 1.3 V above the folded-cascode output fo, an NMOS follower from AVDD lifts fo and with it
the pass gate. At 1 mA the sense node sits near 1.5 V and the follower is off by about 1.3 V, so the limit
is invisible at 0-1 mA. 0.5 pF on the sense node sets the limit loop's dominant pole. The follower is
small (W=0.5 L=0.5) because its capacitance loads fo: at W=2 L=1 it cost 0.6 deg of VCC margin.

1.5 Column sinks
~~~~~~~~~~~~~~~~

IB0 and IB1 are six units each of splitter (W=10 L=2, gate about 3.7 V), wide-swing cascode (W=20 L=2) and
sink (W=50 L=20). The sink runs at gm/ID about 8.7, not 3, because the 0.45 V compliance at ff_hot leaves
no room for strong inversion in two stacked devices.

1.6 Netlists typed out by scripts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ea_fc, reg_vreset, reg_vcc and ref_core are regular lists of unit instances typed out by blocks/gen_*.py.
The loop benches simulate the top level itself. benches/gen_loop_top.py copies blocks/cravix.spice line
for line, wire loads included, and gives each of the four loop wires a second net at its receiving pin
(cravix_loop). The current-limit loop closes inside ea_fc, so blocks/gen_ea_fc.py also writes
benches/ea_fc_open.spice, the same lines with the wire from the sense node to the follower's gate brought
out, and gen_loop_top.py writes cravix_limit, the top level with both error amplifiers replaced by that
copy. The third copy, cravix_trim, turns the nets that carry reg_vreset's trim code into ports (a table
in the script, as for the loop wires), so the trim bench can drive them. Each script is committed beside its output, and signoff's rebuilt check holds the two equal.

1.7 Drawn reference core
~~~~~~~~~~~~~~~~~~~~~~~~

The architecture's Layout section names a KLayout Python script. The core is drawn by a Magic Tcl script
(layout/ref_core.tcl) instead, because the kit's KLayout PCells do not load on this machine and Magic's
device generators do. The PNP array is 12 x 6 at a 3.72 um pitch: Q_b's four units at the centre, Q_c's 32
all round them, Q_a's four in the two middle rows at columns 1 and 10, and a full ring of 32 dummies. The
resistor row holds 82 segments at 2.54 um: two dummies at each end and R1 in groups of 15, 15, 14, 15 and
15 with R2's four segments between them. Every unit has one orientation. R1 is a serpentine on metal1 that
hops over each R2 segment on metal2. The core measures 257.2 x 26.9 um (6919 um2). Every whole-circuit
bench simulates it as extracted (capacitance only, 199.9 fF of wiring). An rc extraction gave R1/R2 =
18.48 against 18.50 and moved delta-VEB by 0.17 mV, most of it the kit cell's own emitter contacts, which
the device model already holds, so capacitance-only extraction stays the setting.

1.8 Verilog-A model
~~~~~~~~~~~~~~~~~~~

model/cravix.va gives the DC behaviour of the top level (ports avdd, vee, vreset, vcc, vref, ib0, ib1)
in the design's own terms. OpenVAF compiles it, and model/fit.py takes every parameter from block runs
at the run's corner. One unit-segment law serves every resistor, R_u(T) = ru (1 + ru_tc1 dT + ru_tc2 dT^2)
with dT = T - 27 C, and each resistor is its unit count times R_u times a fitted k (R1 74, R2 4, R0 53,
R_VCC 55, R3 25 units). The equations are listed below.

- Loop A: I_A = (VEB + vos_a(T)) / R1, with VEB(T) = veb_g0 (1 - T/Tn) + veb_nom T/Tn - veb_xti VT ln(T/Tn).
- Loop P: I_P R2 = n_e(T) VT ln(8 kb(T) I_A / I_P) + vos_p(T), solved by Newton steps inside the model.
- IREF = (k_a I_A + k_p I_P) (1 + iref_sv dVDD).
- Each regulator: V = stack (k_r n R_u IREF + vos(T) + vos_sv dVDD - dVSG(I) (1 + a_ea_tc dT) / a_ea),
  where dVSG(I) = s_pass (1 + s_pass_tc dT) ln(1 + I / i_knee) is the pass gate's swing with load. The
  load current is drawn from AVDD.
- VREF = k_vref(T, VDD) IREF R3.
- IB = 6 k_ib(T, VDD) IREF (1 + g_ib (V_pin - 2.5 V)) (1 - exp(-V_pin / v_knee)).

The load term is not a plain output resistance because the pass device's gate swing is strongly
non-linear in current: at tt, 0 C, it is 0.287 V from 0 to 0.5 mA and 0.062 V from 0.5 to 1 mA.

The fit uses four block runs. A unit segment is run at nine temperatures. ref_core, iref_gen and
bias_mirror run with each copy into the block it feeds (reg_vreset and reg_vcc with their pass devices
off, each ea_fc with both inputs at 1.35 V, 10 pF on VREF and the 1 kOhm column lines) at nine
temperatures and three supplies, with 0 V meters in R1's foot and in
Q_b's and R2's feeds. Each regulator with its own ea_fc is fed with the copy currents that the reference
run measured at the same temperature and supply, at 0, 0.5 and 1 mA. The model and the top level on
transistors are then run at 0, 27 and 70 C, 4.75 and 5.25 V, 0 and 1 mA. The command bench receives the
reference core as extracted from its layout, like every whole-circuit bench, so the fit and the
comparison both see the drawn core.

The table below gives the parameters as fitted at tt (``signoff sim signoff/cravix.toml model --corner
tt``, 2026-12-24). ``make model CORNER=...`` prints them for any corner.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - parameters
     - value at tt
     - fitted from
   * - ru, ru_tc1, ru_tc2
     - 4999.18 Ohm, 4.850e-4 /K, 1.168e-6 /K2
     - unit segment, 0-70 C
   * - k_r1, k_r2
     - 1.000000, 1.000000
     - V/I of R1 and R2, reference run
   * - veb_g0, veb_nom, veb_xti
     - 1.0741 V, 0.73571 V, 6.885
     - v(e_a) over temperature
   * - vos_a, vos_a_tc1, vos_a_tc2
     - 1.189 mV, 1.527e-4 V/K, 1.94e-7 V/K2
     - v(r1p) - v(e_a)
   * - kb, kb_tc
     - 1.94611, 2.1e-6 /K
     - I_Qb / I_A
   * - n_e, n_e_tc1, n_e_tc2
     - 1.05256, 2.92e-5 /K, -7.5e-7 /K2
     - (v(e_b) - v(e_c)) / (VT ln(8 I_Qb / I_P))
   * - vos_p, vos_p_tc1, vos_p_tc2
     - 70.7 uV, -2.06e-5 V/K, -6.1e-8 V/K2
     - I_P R2 - dVEB
   * - k_a, k_p, iref_sv
     - 1.000185, 0.999360, -3.64e-4 /V
     - the R0 copy's current on I_A and I_P, 4.75-5.25 V
   * - k_vcc
     - 0.999997
     - ir_vcc / ir_reset
   * - k_vref, k_vref_tc, k_vref_sv
     - 1.000223, -5.8e-7 /K, 6.83e-4 /V
     - v(vref) / (R3 IREF)
   * - k_ib, k_ib_tc, k_ib_sv, g_ib, v_knee
     - 1.000213, -1.7e-7 /K, 1.74e-4 /V, 3.36e-5 /V, 73.1 mV
     - IB0 / (6 IREF), pin 0.27-4.47 V
   * - k_r0, stack_reset
     - 1.000000, 2.000000
     - v(tap16) / (I 53 R_u), VRESET / vfb
   * - vos_reset, _tc1, _tc2, _sv
     - 2.210 mV, 4.46e-5 V/K, 4.2e-8 V/K2, 6.19e-4 V/V
     - vfb - vr
   * - a_ea_reset, a_ea_reset_tc
     - 97.7, 2.26e-3 /K
     - vfb - vr against the pass gate's swing
   * - s_pass_reset, _tc, i_knee_reset
     - 97.5 mV, 1.51e-3 /K, 24.8 uA
     - AVDD - gate at 0, 0.5 and 1 mA
   * - k_rvcc, stack_vcc
     - 1.000000, 3.000000
     - as for VRESET
   * - vos_vcc, _tc1, _tc2, _sv
     - 1.698 mV, 4.33e-5 V/K, 4.0e-8 V/K2, 7.04e-4 V/V
     - as for VRESET
   * - a_ea_vcc, a_ea_vcc_tc
     - 98.0, 2.23e-3 /K
     - as for VRESET
   * - s_pass_vcc, _tc, i_knee_vcc
     - 106.4 mV, 1.62e-3 /K, 36.2 uA
     - as for VRESET

The model's VRESET agrees with the transistors within 0.20 mV at tt, 0.23 mV at ss_cold and 0.18 mV at
ff_hot, against the specification's 10 mV; the largest difference is at 70 C, 4.75 V and 1 mA at every
corner. The model has no dynamics, does not model a regulator that sinks current, and draws from AVDD
only the load currents and the VREF feed. ``make sweep`` runs it over 0-70 C in 1 C steps (Cravix
datasheet, section 10).

1.9 Planted faults
~~~~~~~~~~~~~~~~~~

Four slips are kept as patches in tests/faults/, each applied by signoff to a copy of the project and
each caught by a row or check that passes without it. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - patch
     - slip
     - caught by
   * - ref_core_r1_bypass
     - one R1 segment of the drawn core strapped by metal1
     - lvs of signoff/ref_core.toml
   * - vreset_diode_body
     - the upper VRESET divider diode with its body on avdd instead of its own source
     - row vreset (dc bench)
   * - vreset_r0_short
     - R0 typed out with 52 unit segments instead of 53
     - row model_vreset_centre (the model's own VRESET)
   * - logic_count_wraps
     - the trim port's bit counter wraps instead of holding at nine
     - row logic_bench (Icarus, RTL and gates)

The diode's body on avdd lifts VRESET to 3.12-3.23 V at every corner and condition of the vreset row (``signoff run signoff/cravix.toml --only faults``, 2026-12-24). R0 one segment short lowers VRESET by about 51 mV. The locked vreset row (within 3%) does not see it,
because the worst corner is 11 mV low, but the model follows the block runs and its VRESET falls to
2.6576 V at ss_cold and 2.6506 V at ff_hot, under the 2.66 V of model_vreset_centre (run on a patched copy,
``signoff sim signoff/cravix.toml model --corner tt,ss_cold,ff_hot``, 2026-12-24). That row holds the
untrimmed centre within 40 mV of 2.70 V, the one-die budget of 81 mV less 3 sigma of mismatch.

With the counter wrapping, a 24-bit frame leaves the count at exactly eight, and csb's rising edge takes
the frame register's last eight bits as a write: the testbench's 24-bit frame loads a code and leaves
the error bit clear, 8 failures in the clean-clone run of 9cdc936. The fault's build synthesises the
gates with yosys (logic/synth.tcl) rather than the stock flow, because gen_spice.py stops on the part-
select assignment that synthesis of the patched RTL writes (``assign _24_[3:1] = count[3:1]``); the fault
is therefore caught on the RTL and on yosys gates, not on a routed netlist.

1.10 VDD and VCCC
~~~~~~~~~~~~~~~~~

VDD and VCCC are two more instances of the VCC design (reg_vcc with its own ea_fc, instances xrd, xea3
and xrx, xea4), each on its own cascoded copy from bias_mirror (ir_vdd, ir_vccc) and its own error
amplifier bias sink (ib_ea3, ib_ea4). They share no node with VCC beyond AVDD, VEE and the gate lines, so
a short or a fault on one output leaves the other references alone, and each has its own vr filter. The
board model holds two more 100 nF reservoirs with 1 nH and the ESR sweep. The loop and limit benches
open the two new loops at the same pins as VCC's (benches/gen_loop_top.py), and the short bench shorts
the four outputs in turn and all together.

1.11 Quiescent current
~~~~~~~~~~~~~~~~~~~~~~

Two VCC-type regulators add about 24 uA each (amplifier 15.1, reference copy 5.1, diode stack 3.8), which
would have put the IP at 144 uA. Two savings were open: the error amplifier's bias diode, which took
5 uA and mirrored its tail 1:1, or VDD and VCCC taking vr from VCC's filter (10.2 uA). The bias diode
was cut to one unit (1.1 uA from a W=1.2 L=10 sink in bias_mirror), mirrored 1:4 to the tail and 1:1 to
the cascode line, in all four amplifiers alike. That saves about 4 uA an amplifier, 16 uA in all, which
is more than the shared reference would, and it keeps one reference a regulator, so a fault or a short
on one output cannot pull another. The amplifier's tail, folding and output currents are unchanged, so
its gain, bandwidth and noise stay as they were. The whole IP drew 130.7 uA at tt
(``signoff sim signoff/cravix.toml iq --corner tt``, schematic with the reference core extracted,
2026-12-24). The dip senses (1 uA a regulator, section 1.13) and nsp's own branch (0.5 uA, section
1.14) then took it to 136.0 uA (``.ci/run`` on a clean clone, row iq, 2026-12-25), against the budget
of 140 uA.

1.12 Start-up (review S1)
~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up in iref_gen pulls pb and pbc down while the reference is off, and lets go once amplifier P
carries current: its load n3p is fed from a pa copy, so the release senses the reference's own current.
The pull used to be a W=0.42 L=10 NMOS with det (about AVDD) on its gate, so its current grew with AVDD
and it held pb down hard until the loops had taken over (failure 23). Each pull now runs through
2 MOhm of res_high_po (8 x 250 kOhm) in its source, so it can never sink more than about 2.5 uA,
however high AVDD and det are, half of IREF. The pb diode carries the loops' current plus at most that
bound until the release. 10 MOhm was too slow to start (failure 24), and 1 MOhm let IB0 overshoot
once pb's capacitor was cut to 20 pF (failure 31).

The rows vref_powerup_peak, ib0_powerup_peak and ib1_powerup_peak read the powerup bench: the highest
VREF, IB0 and IB1 at any instant of a ramp from 0 V to the corner's supply in 1 us, 100 us or 20 ms,
straight or pausing 1 ms at 3.0, 3.5, 4.0 or 4.5 V and then going on at the same slope, at 0 and 70 C.
powerup_up asks for all seven outputs in their windows 1 ms after the supply arrives. VREF now peaks at
0.641 V (ss_cold, 70 C) and IB0 at 36.5 uA (ff_hot, 0 C, where it settles at 35.9 uA), both through
a 1 us ramp pausing at 3.0 V (``.ci/run`` on a clean clone, run S of the Cravix datasheet, 2026-12-25).

1.13 Pass-device wells in a supply dip (review S2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each pass device sits in an n-well of its own. A dip sense in every regulator (gen_regulators.py) moves
that well from AVDD to the output while AVDD is below the output, and holds the pass gate at the well:

- shifted is AVDD less one PMOS threshold: a W=2 diode from AVDD fed by 4 MOhm (1 uA, the sense's only
  standing current).
- Mcut has its gate on shifted and its source on the output, so it conducts, and lifts cut against
  1 MOhm to VEE, only when the output is a threshold above shifted, that is, above AVDD. A minimum
  inverter on AVDD makes bar from cut.
- Mwell_avdd (gate cut) ties the well to AVDD in normal use; Mwell_out (gate bar) ties it to the output in
  a dip. 2 pF from AVDD to the well lifts it with AVDD on a rising edge before cut falls.
- 1 MOhm from the well to AVDD gives the well a DC path, so the operating point converges (failure 30);
  it carries no current in use and about 4 uA from the output in a dip.
- Mswitch (gate cut) passes the amplifier's output to the pass gate in normal use; Mhold (gate bar) ties
  the pass gate to the well in a dip, so the pass device is off with VSG = 0 whichever side is higher.

In normal use the sense adds 1 uA a regulator and nothing sits in the regulation loop but Mswitch, a few
kOhm in series with the pass gate, whose pole lies far above crossover (vreset_pm, vcc_pm, vdd_pm and
vccc_pm keep their margins). The dip bench ramps AVDD up in 1 us, lets it settle, then drops it in 1 us
to 0 V or to 3 V for 100 us and brings it back in 1 us, at 0 and 70 C. It prints the largest forward
bias of every p+ node in each pass device's well against that well (AVDD, the output, the pass gate, the
amplifier's output and cut), the largest current back into the AVDD source, and the outputs 1 ms after
AVDD returns. The rows of the project's own: at most 0.3 V of forward bias (dip_junction), at most 1 mA
back into AVDD (dip_reverse) and seven outputs back (dip_back). Before the sense, AVDD at 0 V for 100 us
sent 256 mA back through the pass devices' drain junctions with 3.48 V across them (dip bench, first
run). Now the forward bias is at most 0.181 V and the reverse current at most 0.754 mA, both at ss_cold, 70 C,
AVDD to 0 V, and all seven outputs come back (``.ci/run`` on a clean clone, run S of the Cravix datasheet, 2026-12-25). That
peak lasts only the 1 us falling edge: it is the displacement current of the on-chip capacitance on
AVDD (pb's 20 pF and the 2 pF well capacitors among it). Once AVDD was down, about 0.01 mA flowed before
the well resistors of failure 30 were added; they add about 4 uA a regulator.

1.14 Supply steps on the gate lines (review S4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pb and pbc had only wire capacitance to VEE, so a 1 us step of AVDD left pb behind AVDD and every copy
carried more current until the loops caught up: VREF moved 5.3 mV and IB0 1.4% (Design review of the
Cravix plan, S4). pb now has 20 pF of MIM to AVDD and pbc 5 pF, so both ride the step. What is left on pb
for a few us is averaged before it reaches an output: VREF carries 200 pF of MIM to VEE beside R3
(125 kOhm, a 25 us pole); the sinks' gate line nbf is fed from the diode nb through 1 MOhm, which with
the sinks' own gate capacitance (about 25 pF, estimated) makes a similar pole; and ncb carries 40 pF to
VEE, fed through 100 kOhm so that it cannot empty into AVDD through xpb1's drain in a dip. None of these
carries DC current, so none moves a value. 100 pF on pb alone did the same for VREF, but it sent current
back into AVDD in a dip (failure 29).

The linestep bench steps AVDD from 4.75 to 5.25 V in 1 us and back 200 us later, at 0 and 70 C, and
prints the largest move of VREF, IB0 and IB1 after each edge. Rows of the project's own: VREF within
1 mV (vref_step), IB0 and IB1 within 0.5% (ib0_step, ib1_step). VREF moves at most 0.71 mV (ff_hot, 70 C) and IB0 and IB1 0.39% (ss_cold, 0 C)
(``.ci/run`` on a clean clone, run S of the Cravix datasheet, 2026-12-25).

The bias branch of the sinks was split at the same time (failure 25): ncb comes from one P_U into its
diode alone, and nsp from a tenth of a P_U into two diodes of its own, so ncb holds its value down to an
AVDD of 3 V and a fast supply edge no longer moves the sinks' cascode gate.

1.15 Trim logic
~~~~~~~~~~~~~~~

The serial port is logic/trim_ctrl.sv on sky130_fd_sc_hd cells, placed and routed by the kit's stock
OpenROAD flow (section 1.20) and typed out from the routed netlist as SPICE instances of the kit's cells
by logic/gen_spice.py. The routed netlist holds 18 dfrtp_1, 2 dfrtn_1, the dlclkp_1 clock gate and 30
gates (51 cells and 737 um2 before the flow's buffers, against 65 cells and 897 um2 of the first port).

A frame is completed by csb's rising edge, so a host that clocks only while csb is low (SPI mode 0,
eight rising edges a frame, none between frames and none after reset) loads a code. The enable rst_n
AND por_n AND NOT csb opens the clock gate and, while it is low, holds the bit counter (4 flops,
saturating at 9), the frame register (8) and the two sdo flops cleared, so neither a frame nor a reset
release needs a clock edge and reset never opens the gate. The code and error flops are clocked by csb
and cleared asynchronously by rst_n AND por_n. After exactly eight bits a write (101) loads the code and
a read (110) clears the error bit; any other length or command, a csb pulse with no clock edge included,
sets the error bit. sdo shows the error bit from the moment csb falls until the first falling edge, then
a falling-edge flop drives the bit chosen by the count, and sdo is low while csb is high.

The csb edge that clocks the code flops also clears the count and frame that feed them, which is a hold
race. On transistors D moves 0.53 ns after csb at ff_hot and 0.9-1.1 ns at ss_cold; the write loaded
with csb edges of 2 to 15 ns at every corner, and still with 0.54 ns of buffer delay added on the code
flops' clock at ff_hot (blk_logic run by hand, 2026-12-25). In the routed netlist csb reaches those flops
and the enable gate through one balanced tree (a root and two clkbuf_8 leaves), and the path through the
clears is timed as hold: 0.38 ns of slack at ff and 1.45 ns at ss, -40 C.

The first port loaded the code on the first clk edge after csb rose and released its reset through two
gated edges; a mode-0 host therefore never loaded a code, and rst_n held low with clk running kept the
gate open (Design review of the Cravix plan, Review of the landed trim and its logic, L1 and L3;
section 2.46).

The kit's cells are not copied into the project. A deck that instantiates trim_ctrl under signoff gets
the used cells' subcircuits from signoff itself (the run folder's cells.spice holds them beside
trim_ctrl), so the configuration needs no [spice] include. For a deck run by hand, ``make netlists``
also writes build/gen/trim_ctrl_cells.spice with the used cells extracted from the kit.

The Icarus testbench (logic/tb_trim_ctrl.sv) runs a mode-0 host with the first write after power-up and
after an rst_n pulse, read-back, frames of 7, 9 and 24 bits, a bad command, reset in mid-frame and a
successive-approximation trim on a behavioural VRESET(code), then the same with a host that adds
trailing edges and a free-running clock. logic/run_tb.sh runs it and the reset test on the RTL and on the
routed gates and sums their figures (row logic_bench: 0 failures; row logic_reset: 0 unknowns). The
previous RTL gives 111 failures on it, the first write after power-up leaving code 0 among them.
On the RTL, 0 holds only when csb and por_n leave x after time 0, as both benches have them (rst_n is
high from time 0). The RTL clears count, frame and the sdo flops on a falling edge of enable and the code
on a falling edge of reset_n, and a level held from time 0 gives no edge: a host that holds csb high from
time 0 fails its first frame after reset (the write is not loaded and sdo is x), and resets held low from
time 0 leave the code at x through reset and the first frame. The routed gates clear on the level and
pass both. These cases come from two uncommitted copies of logic/tb_reset.sv run in Icarus on the RTL and
on the routed gates of make netlists (2026-12-26): csb, rst_n and por_n high from time 0 with both resets
pulsed low at 1 ns for 200 ns (RTL: sdo x in the first frame and the write not loaded), and rst_n and
por_n low with csb high from time 0 (RTL: 58 unknowns); the gates gave 0 unknowns and loaded the write in
both.

benches/blk_logic.sp runs the cell on transistors at dvdd through 1 Ohm, inputs through 50 Ohm with 2 ns
edges: a write of 10110 (-10) at 20 MHz, a read-back, then a free-running 20 MHz clock with csb high,
with rst_n high and low, sdo into the pin's 5 pF. The table below gives the code read back and dvdd's
current between frames (``signoff sim signoff/cravix.toml blk_logic --corner C``, 2026-12-25, one corner a
call, schematic); the current is the same with rst_n low. The ss_cold and ff_hot figures were taken with
10 fF on sdo and were not rerun with 5 pF; at tt 5 pF gave 0.179 uA against 0.178 uA.

=======  =========================  ========================
Corner   Code read back             dvdd between frames (uA)
=======  =========================  ========================
tt       000 10110 (-10)            0.179
ss_cold  000 10110 (-10)            0.116
ff_hot   000 10110 (-10)            0.462
=======  =========================  ========================

In the whole circuit a write of +6 through the pins moved VRESET by 1.0726, 1.0774 and 1.0693 of six
nominal LSBs at tt, ss_cold and ff_hot (row trim_move, then the frame run of tran), and iq at tt is 136.79 uA
with rst_n high and with rst_n low, dvdd 0.160 uA in both (rows iq_budget and iq_rst_low), where the
first port drew 5.25 uA from dvdd with rst_n low. The step is held to 0.25 ns while the logic switches,
because at 1 ns a flop can miss a shift.

1.16 Trim level shifters
~~~~~~~~~~~~~~~~~~~~~~~~

trim_ls carries the five code bits from dvdd to AVDD. Each bit is a latch of two 5 V PMOS loads (W=0.42
L=2) over a 5 V NMOS input pair (W=2 L=0.5). The pair is driven by the code bit and by its complement from
a 1.8 V inverter on dvdd. These inverters are the only 1.8 V devices in the cell. The loads are kept weak
because the input pair sees only 1.62 V of gate drive at ss_cold against an NMOS threshold near 0.9 V, so
it must win against a fully-on load with little overdrive. Each latch node drives a 5 V inverter, and the
inverters drive sel and selb, so the switch gates (up to 50 fF) never load the latch. Bit 4 takes its
outputs from the opposite latch nodes, which gives offset binary with no extra gate.

The pair's sources sit on VEE. While the detector holds, a pull-down on nb (W=0.42 L=0.5, gated by hold)
sets every latch to the code-0 state, so the latch's power-up state cannot choose the code. While dvdd is
below the detector's trip, a pull-up on na (5 V PMOS W=2 L=0.5, gated by good) also holds the other node,
so inputs that still carry a code as dvdd falls cannot choose it either; after power-up the logic is in
reset for as long as hold is high, so its inputs are at code 0 then. An earlier cut switched the pairs'
tails off with the detector instead; that made whole-circuit operating points fail (section 2.44). Once
switched, a latch draws no current: the AVDD current at code 0 and at code +10 differs by less than 0.5
nA.

1.17 dvdd detector
~~~~~~~~~~~~~~~~~~

The detector runs from AVDD and holds the logic in reset and the shifters at code 0 until dvdd has been
above its trip for about 20 us. A PMOS diode (W=1 L=20) and 32 segments of 250 kOhm (res_high_po W=0.35
L=250) set a reference of about 0.4 uA at tt. Two of the same PMOS in series load det with half of it, and
a sense NMOS (W=0.42 L=20) with its gate on dvdd and 250 kOhm in its source pulls det down. The trip is
the sense device's threshold plus its overdrive plus the drop on the source resistor. Because the device
is long and narrow, its overdrive grows at ff_hot (more reference current, lower mobility) about as fast
as its threshold falls, and the static trip spans 24 mV over the three corners. An L=2 sense device
tripped at 1.04 to 1.11 V, its threshold alone (runs by hand, 2026-12-25). The diode and the load are at
L=20 so that they run in strong inversion and match (section 2.37). A copy of about 1/10 of the reference
is added to the load until det falls, which gives 70 to 90 mV of hysteresis. dvdd reaches only gates, the
five input inverters and the por_n pull-up, so it carries leakage alone.

Once det has fallen, a 4 uA copy of the reference (ten times it) charges 30 pF of 5 V gate (the timer,
section 2.44), and a Schmitt trigger on the timer drives hold. The timer is held empty while dvdd is below
the trip, and while AVDD is below 2.1 to 2.6 V (alow, section 2.36). hold drives the latches' pull-downs
and por_n. por_n is pulled low by a 5 V NMOS and pulled up to dvdd by a 5 V PMOS in its own n-well on
dvdd, whose gate swings to AVDD while it is off. That PMOS has 1.62 V of gate drive at ss_cold once
released, enough for the few fF of cell inputs, and neither device carries current once por_n has settled.

The release window is 1.3 to 1.55 V. Below about 1.3 V the 1.8 V cells cannot be trusted to hold a reset
at ff_hot, and the upper bound leaves 70 mV below the 1.62 V floor of dvdd for AVDD, temperature, mismatch
and ramp rate. The timer adds about 40 mV on a ramp of 1 ms. The trip follows the reference current, so it
moves with AVDD: away from the three corners the release ranged from 1.381 V (ff, 70 C, AVDD 4.75 V) to
1.510 V (ss, 0 C, AVDD 5.25 V), and the hold level stayed at or above 1.271 V (ff, 70 C, AVDD 4.75 V). Six
mismatch samples spread the release over 6 mV at ss_cold and 13 mV at ff_hot. These figures are from
blk_ls run by hand with the first, smaller timer; the present one releases about 10 mV later (section 2.44).

The blk_ls bench gave the following figures (``signoff sim signoff/cravix.toml blk_ls --corner tt``,
``ss_cold`` and ``ff_hot``, schematic, 2026-12-25).

=========================================== ========= ========= =========
Figure                                      tt        ss_cold   ff_hot
=========================================== ========= ========= =========
Static trip, rising dvdd (V)                1.412     1.429     1.405
por_n release, dvdd ramp of 1 ms (V)        1.452     1.471     1.445
Reset again, dvdd ramp of 1 ms (V)          1.336     1.360     1.319
Delay from trip to release (us)             21.7      25.7      20.0
Held after AVDD reaches 95% in 20 us (us)   15.4      19.7      12.1
AVDD current, static (uA)                   0.666     0.565     0.812
dvdd current, static (nA)                   0.014     0.010     0.095
Worst shifter delay, 50 fF (ns)             2.3       2.8       1.9
=========================================== ========= ========= =========

In both power-up orders, with the latches seeded at code -1 or the flops' stand-in at code -1, every output
stayed within 0.2 mV of code 0 wherever the bench checks it.

1.18 Trim of R0
~~~~~~~~~~~~~~~

R0 is a ladder of 32 taps, and a binary tree of PMOS switches picks the tap that feeds the vr filter.
The trim code is offset binary u = t + 16 on the select lines, so code 0 (u = 16) takes tap16, which
sits at exactly 53 unit segments from VEE, the untrimmed R0, and VRESET at code 0 is what it was before
the trim. ir is the ladder's top (tap31). The taps are spaced by seven unit segments in parallel, 1/7
of a unit or 1/371 of R0 (0.270%). Sixteen such steps are not a whole number of units, so five more
steps without taps sit under tap0, and the 21 steps from the top of the 50-unit string to tap16 make
exactly 3 units. The ladder holds 50 + 36 x 7 = 302 unit segments, against 53 before.

A fine step made of whole unit segments keeps the ratio exact. The kit's res_high_po is a body term
(325 Ohm/sq at tt, 370 at high passives) in series with one head term (345.8 Ohm um divided by the width,
about 220 Ohm at w=1.41, 4.4% of a unit). A short segment of the same width for 1/7 unit (l about 1.9)
would carry its own head, about 30% of its value, so its ratio to the unit would move by several
percent with the sheet spread and with the two terms' temperature coefficients. Parallel units have no
such term. An eighth of a unit would also put tap16 on a whole unit (16 steps are 2 units), but its LSB
of 0.236% left the top of the range at +3.52% at tt against the +3.5% bound (failure 2.38).

Each tree level decodes one bit: the switch to the upper half (bit set) has gate selb_i, the switch
to the lower half gate sel_i. The 62 switches are pfet_g5v0d10v5 W=10 L=0.5 in one n-well of their own
tied to ir, so the body sits 0 to 0.11 V above the source and the threshold is not lifted. At ss, 0 C an
on-switch is 3.6 kOhm (VSG 1.35 V, one device run by hand), so the five in series are under
20 kOhm, 1% of the 2 MOhm filter resistor. No DC current flows through the tree, because the filter ends on a gate, so the
on-resistance adds no error and the tap order makes the code monotonic by construction. With the
select lines tied to code 0, the highest VRESET of the dc bench at tt went from 2.717479 V to
2.717462 V and the highest noise of the noise bench from 76.77 to 76.54 uVrms (tt, schematic). One
millisecond after a 1 us supply ramp at ss_cold, 0 C, 4.75 V, VRESET is 2.6999 V against 2.7015 V
before and 2.7076 V once settled, so vr starts slightly later through the tree, and the startup row
still holds (tran bench).

The trim bench is described with the top level in section 1.19.

1.19 The trim in the top level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The top level takes the full port order (avdd vee vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo
rst_n). trim_ctrl drives code4 to code0 into trim_ls, trim_ls drives the ten select lines of reg_vreset
and por_n back into trim_ctrl. The benches drive the logic pins from board.spice: host_idle holds rst_n
low, clk low and csb high (dvdd through 1 Ohm, every input through 50 Ohm, 5 pF on sdo), and
host_frame releases rst_n at a given time and sends one write frame in a 20 MHz burst with 2 ns edges.

The 65 cells of trim_ctrl as transistors add about 5300 equations to the 4200 of the analog blocks.
A whole-circuit run of the tran bench went from 5 s to 36 s (tt, no frame) and to 214 s with a frame,
and an operating point at full supply from 5.5 s to 61 s (failure 2.41). A run that never clocks the
logic and holds it in reset gains nothing from its transistors, so such benches instantiate a copy of
the top level in which the logic's cell is replaced by its reset state: code 0 on the shifters' inputs
and sdo driven low through 1 kOhm. benches/gen_loop_top.py writes that copy (cravix_held) beside the loop,
limit and trim copies, which hold the logic the same way. The benches with the logic as transistors are
the ones in which it acts: tran_frame (a write frame through the pins, row trim_move), iq (a free-running
20 MHz clock) and powerup_dvdd (the dvdd detector resets the logic in both orders of the supplies). The
tran bench, whose host holds rst_n low and never clocks, uses cravix_held; it and tran_frame share their
start-up and load-step measures (benches/tran_measures.spice). The trim and trim_step benches drive the
shifters' inputs themselves.

The trim bench counts the code from -16 to +15 at the shifters' inputs in one transient, one code a
millisecond after a 2 ms lead-in at code -16 that starts with the AVDD ramp, and then wraps to code 0.
Each bit is a pulse source of period 2^(i+1) ms with 2 ns edges. VRESET is read at the end of each
millisecond, and code 0 repeated is judged on vr, because with no load VRESET falls from +15 only as fast
as its divider's 2.9 uA empties the 100 nF reservoir (failure 2.42). trim_step jumps from -16 to +15 and
back and reads vr 1 ms after each edge. The figures are in the Cravix datasheet.

1.20 The trim logic through the stock flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make flow`` (logic/flow.sh) runs the kit's stock OpenROAD flow (sky130hd) on logic/trim_ctrl.sv with
logic/config.mk into build/flow, on 2 cores in 67-86 s. The die is 70 x 70 um at 28% utilisation with
PLACE_DENSITY 0.5 and HOLD_SLACK_MARGIN 0.05 ns. The flow repairs at two corners, ss at 1.60 V and
100 C and ff at 1.95 V and -40 C: the kit has no Liberty at 1.62 or 1.98 V, and these are the nearest
files that bound dvdd 1.62-1.98 V over 0-70 C from outside. The flow bench (logic/flow_report.sh) times
each library in its own OpenROAD session on the routed database with openrcx extraction (max for slow,
min for fast), and also times ss at 1.60 V and -40 C, which is slower still at that supply; the slow
figures are the worse of the two ss files; tests/test_flow_report.py runs the report against a stand-in
for OpenROAD (known figures, the worse ss file in both orders, missing and garbled input). ``make
netlists`` copies the routed 6_final.v to
build/gen/trim_ctrl.v, which the gate-level Icarus runs use, and types the SPICE from it.

The constraints (logic/constraint.sdc) carry a 5% early and late derate and 0.25/0.10 ns of setup and
hold uncertainty. Inputs are driven by buf_4, sdo drives 5 pF and code[4:0] 0.02 pF. clk has a 50 ns
period. csb is a second clock with a 500 ns period (eight bits and two periods high); it rises half a
period after the last rising edge of clk and falls half a period before the first. Where csb is data,
its input delay is 0-5 ns after clk's falling edge, as for sdi. sdo is sampled by the host on the rising
edge with 5 ns of setup and 2 ns of hold, and code[4:0] must settle within a frame. Two exceptions are
taken: rst_n and por_n are false paths, because they are released only while csb is high and the gate is
shut, and the hold check from csb to clk's falling edge is false, because at csb's fall the sdo flops
get no gated edge and its rise clears them.

Two flow settings are not the defaults. The tree builder took csb's gates (the enable gate and sdo's
gate) for macro sinks and inserted about 2,000 delay buffers, so CTS_ARGS adds -no_insertion_delay. The
flow's repair counts sdo as part of csb's clock network and left the 5 pF pin on a minimum port buffer,
so logic/flow_sdo.tcl (PRE_RESIZE_TCL) puts buf_16 there first. buf_16 at 5 pF is just past its
table's edge: its slew reads 7.35 ns against a 7.32 ns limit at ss, 100 C and 9.90 against 9.75 ns at
ss, -40 C. No row judges it; the kit's largest buffers are characterised only up to 5 pF.

The routed figures are given below (``signoff sim signoff/cravix.toml flow --corner tt``, 2026-12-25).

=================================  ========
Figure                             Value
=================================  ========
Setup slack, slow (ns)             4.51
Setup slack, fast (ns)             11.10
Hold slack, slow (ns)              0.62
Hold slack, fast (ns)              0.12
Route violations                   0
DRC and antenna violations         0
=================================  ========

2. Design failures
------------------

2.1 Impact ionisation in the L=2 PMOS cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the bias mirror the W=10 L=2 cascodes added 0.4% (ir_reset) to 3.4% (VREF branch) of substrate current
to the outputs at ss, 0 C. In iref_gen the same devices made vr 4.1% low at ss_cold and raised IREF's supply
sensitivity to 0.37%/V at 1 kHz (blk_mirror and blk_ref, ss_cold, schematic). The kit's L=2 bin has strong
impact ionisation where VDS reaches 1-2 V. Every cascode was moved to the L=4 bin at the same W/L (W=20
L=4 per 5 uA). vr at ss_cold is then 1.346 V (-0.3%) and the sensitivity 0.006%/V.

2.2 Bias-mirror splitter gate too high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A three-diode stack put the splitter gate at 4.16-4.28 V and left the bias P_U in triode, because of body
effect on the top diode. A two-diode stack gives 3.70-3.73 V at every corner.

2.3 Error amplifier mirrors off by 20-120%
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Mirrors ratioed by width (W=10 against W=2) came out far off in current at these lengths and put the
folded-cascode output 0.8 V from where the loop needed it (VRESET +27 mV, EA 19.3 uA). Repeated unit
devices (PMOS W=2 L=4, NMOS W=2 L=8) give +2.2 mV and 15.1 uA.

2.4 Regulator loop gain short at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An EA gain of 63 gave 39 dB of return ratio at 10 Hz and 0 mA, so the loop bench's sign check printed no
margin. RL went from 1.9 to 2.85 MOhm with a 0.67 uA sink taking its standing current. The gain is 95, and
the return ratio at least 45 dB everywhere (blk_reg, three corners, schematic).

2.5 Diode divider current too small
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

W=8 L=20 diodes carried 0.84 uA at VSG 1.35 V. W=24 L=16 diodes carry 2.9 uA (VRESET) and 3.8 uA (VCC) at
tt.

2.6 Reference loops unstable without compensation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Loop P crossed at 1.5 MHz with about 10 degrees. 30 pF and 20 pF of MIM on the amplifiers' internal nodes
set the dominant poles.

2.7 Reference start-up never started
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Only pb was pulled, so pbc floated to AVDD and the cascodes stayed off. A second start-up device pulls
pbc, and 1 pF capacitors hold the latch's state through the supply ramp.

2.8 PTAT loop amplifier tail on pb
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pb carries I_P, so a pb tail closed a 0.6-gain path around loop P that bypassed its wire. The tail is a pa
copy, and the remaining cross gain is 0.49.

2.9 A loop that no wire can break
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A probe on the r1p/r2p wire returned a near-zero loop gain for the reference loops in the whole-circuit
loop bench, because the amplifier senses the node its branch drives. Kelvin sense ports fixed it
(section 1.2).

2.10 One-die accuracy budget missed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole-circuit run gave a VRESET mismatch sigma of 22.9 mV (VCC 35.3 mV) at tt, twice the plan's
11 mV, so the worst corner error plus 3 sigma came to 85.0 mV (VCC 132.9 mV) against 81 mV (126 mV). The
cause was the PTAT loop amplifier's input pair, W=100 L=4. Its offset (sigma about 0.85 mV for the pair,
from the kit's 12 mV.um) reaches VRESET times 2 R0/R2 = 27. At W=200 L=8 (four times the area) sigma is
16.5 mV (VCC 25.4 mV) and the budget 65.8 mV (VCC 103.0 mV). Loop margins and noise moved by less than
0.1 deg and 2 uVrms (signoff run, three corners, schematic).

2.11 Reference loop A under its margin when cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

iref_pm was first judged only at each corner's own temperature. At ff, 0 C, 4.75 V loop A crossed at
445 kHz with 43.4 deg on 30 pF (loop bench, schematic). 50 pF on xa moves the crossing to 301 kHz. After
the changes of section 2.14 the least margin is 56.0 deg (loop A, ff_hot, 0 C, 4.75 V) and start-up
gives five outputs up at both ramps, both temperatures and both supplies at every corner (signoff run,
reference core extracted).

2.12 No current limit on either regulator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Nothing bounded the follower-driven pass device, so 90 mA flowed out of a pin forced to 0 V at tt, 5.25 V
(0.47 W in one pass device). The limit of section 1.4 holds the short-circuit current to 5.9-8.0 mA,
gives at least 3.5 mA at 90% of nominal and lets each output fall 1% only past 2.9 mA (short bench, three corners, 0 and
70 C, 4.75 and 5.25 V). The limit loop keeps at least 79.7 deg of margin (limit bench). Both outputs
recover within 0.1 mV of their value 400 us after a 200 us short.

2.13 Loop bench without the wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/loop.sp wrote the top level out by hand and left out its cw_* wire capacitors, while loop A sat
within 2 deg of its limit. The loop benches now take the top level from benches/gen_loop_top.py
(section 1.6), so no hand copy remains.

2.14 One-die budget missed at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossings run (Cravix crossings record) met every row without mismatch but missed the one-die
budget wherever the PMOS devices were fast. At sf with high passives, 70 C, 1 mA, mean - 3 sigma of VRESET
came to 2.6025 V and of VCC to 4.0420 V. vr was 0.8-1.5% low there. A probe of the reference
generator (schematic, tt against sf, fs, ff with high passives and ss with low passives) split that
error in two parts:

- The copies to R0, R_VCC and R3 are four P_U in a 2 x 2 stack, while the unit line in iref_gen was one
  P_U. The stack carried 3.4% less current at tt, and 2.9-4.2% less over the crossings, so the spread of
  that ratio alone was 1.2%.
- The PTAT loop amplifier's systematic offset follows the ratio I_P/I_A that it must deliver against its
  pa-derived tail: -0.8 mV at ss with low passives, 0 mV at tt, +1.4 mV at sf, 70 C. It reaches VRESET
  27 times.

Three attempts were made, each judged by signoff/crossings.toml (17 crossings, 30 fixed-seed samples)
and by 300-sample mismatch runs at tt:

1. The unit line became the copies' 2 x 2 stack (copy ratio 1.000 at every corner), the PTAT pair went
   to W=400 L=16 (6400 um2 a device), and R0, R_VCC and R3 went to 53, 55 and 25 units. VRESET sigma
   stayed at 16.8 mV (300 samples), so the pair was no longer the main term, and VRESET at
   sf_high_0c_4v75, 1 mA, still reached 2.6144 V.
2. Every output mirror and load of both loop amplifiers and every line mirror in iref_gen became a 2 x 2
   stack. Sigma fell to 12.3 mV, but the stacks on the lines pa and pp put a pole on pa near 140 kHz
   (hand estimate from their gate area), and loop A fell to 36.0 deg at ff_hot, 0 C.
3. Only the NMOS devices became 2 x 2 stacks (the amplifiers' loads n3/n4, the difference diodes nx and
   the output mirrors n5/n6, whose mismatch reaches IREF directly), and Q_b's bias went from 2.1 to
   1.95 x I_A to centre VRESET between the crossings' extremes. Sigma is 13.5 mV (VCC 20.3 mV, 300
   samples at tt; the datasheet's later run of the present circuit gives 12.8 mV and 20.3 mV), loop A
   keeps 56.0 deg, and signoff/crossings.toml ends SIGNOFF PASS with budgets of 61.4 mV and 96.9 mV
   against 81 mV and 126 mV.

The lower PTAT share also lowered the noise (76.8 uVrms worst, so the 100 uVrms stretch row is met) and
left the drift at 82-92 ppm/C, now set by curvature rather than slope.

2.15 Magic layout script
~~~~~~~~~~~~~~~~~~~~~~~~

``save build/mag/ref_core`` renames the cell to that path, so the children listed after the save were
none and the first ``make layout`` wrote no resistor cell. The script lists the children before it
saves. Magic in batch mode also exits 0 after a Tcl error, so ``make layout`` removes the old .mag files
first and then checks the log for errors and both cells for presence.

2.16 Wiring in series with R2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing took R2 to ports at the row's ends on 0.32 um metal2 with single vias, about 130 Ohm
(0.65% of R2) estimated from Magic's sheet values. A capacitance-only extraction cannot show that. R2's
ports now sit on its own pads, with 1 um links and three-cut vias (about 25 Ohm, estimated); the rc
extraction of section 1.7 gives R1/R2 = 18.48.

2.17 Slow ib bench
~~~~~~~~~~~~~~~~~~

Every 10 mV point of the ib bench's sweep started its own gmin stepping under the sign-off's settings, so
a run took about 4 min. The sweep steps 50 mV and interpolates the currents at exactly 0.6 and 4.5 V
(46 s a run). IB0's change at tt moved from 0.0415% to 0.0433%.

2.18 Stale stand-ins in the block benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias-mirror bench's reference stand-in still had the L=2 cascode and a wrong pbc diode, which gave
VREF 0.725 V at ss_cold. It now copies iref_gen's gate-line devices. After section 2.14 the block benches
also take the new resistor counts and the design's IREF at tt (5.095 uA, 1.35 V over R0).

2.19 False operating point in the dc bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before section 2.14, at ss with low passives, 0 C, 4.75 V, 1 mA, four of 30 mismatch samples did not
converge and ngspice's transient fallback left VRESET near -1.2 V. A transient of one such sample settled
at 2.6669 V, and the same sample with resistive loads converged directly, so the circuit was sound. With
the circuit of section 2.14 the same samples converge (signoff/crossings.toml, every crossing). No change
was made to the bench. A false point shows as an output far outside its window, so it cannot pass a row.

2.20 Curved emission coefficient in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit took the PNPs' emission coefficient as linear in temperature. It left I_P up to 390 ppm
and IREF up to 230 ppm off, VRESET 0.7 mV off at 0 and 70 C, and model_vreset at 0.83 mV (tt). The
measured coefficient is curved (1.0512 at 0 C, 1.0529 at 45 C, 1.0524 at 70 C), so a quadratic law
(n_e_tc1, n_e_tc2) was fitted, which gave 0.20, 0.23 and 0.18 mV at tt, ss_cold and ff_hot.

2.21 Scripts that passed on bad input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pytest cases for the scripts found two that exited 0 on bad input. plot_core.py wrote a blank
picture when a ``-rd`` variable was missing or the GDS held no cell, and KLayout's ``write_png`` left no
file on an unwritable path without an error. The script now fails on a missing variable, an empty
layout or a top cell with no shape on the layers shown, and it writes the PNG beside the target and
moves it into place only once the file reads back as a PNG. gen_loop_top.py counted the loop wires it
had opened, so one wire found twice could stand in for one never found, and a short instance line
raised an IndexError. It now requires each wire exactly once, reports a missing pin by name, and fails
when an opened net reaches no other device in the copy.

2.22 Error amplifier bias sinks at the narrow-width edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first 1 uA bias sinks were W=1 L=10 copies of the W=5 L=10 ncb diode. They gave 0.89 uA at tt,
because the kit's narrow-width effect raises the threshold at W=1. Each amplifier's tail ran 15% low, its
input offset moved, and VRESET fell 6.7 mV and VCC 10.4 mV (dc bench, tt, schematic). At W=1.2 the sinks
give 1.1 uA and VRESET is back at 2.717 V.

2.23 Start-up pull with no bound (review S1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up pull on pb was a W=0.42 L=10 NMOS with det, about AVDD, on its gate, so its current grew
with the square of AVDD less a threshold, and it held until n3p conducted. Through a 1 us ramp VREF reached 2.09 V and IB0 129 uA at ss_cold, 0 C
(powerup bench, schematic, with pb's new 100 pF to AVDD already in), and a 100 us ramp pausing at 4.5 V
gave 2.155 V and 101.6 uA (Design review of the Cravix plan, S1). Fix: a resistor in the source of
each pull (section 1.12).

2.24 Start-up too slow with 10 MOhm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bound tried was 10 MOhm (about 0.4 uA). The pull then needs about 250 us to take pb's 100 pF (as it then was)
down by a volt, and the loops barely run on what is left: 1 ms after a 1 us ramp VREF was 0.061 V at
ss_cold, 0 C. 2.5 MOhm started in 361 us and 1.25 MOhm in 224 us, and 0.75 MOhm in 156 us, none with a
kick; 1 MOhm was kept for margin at the 1 ms deadline of the rows startup and powerup_up (powerup deck
run by hand, schematic, with pb's capacitor at 100 pF as it then was).

2.25 IB0 lifted by a step after a pause at 3.0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the start-up bounded, ib0_powerup_peak still failed at ff_hot and tt: 45.1 uA against 37.5 at
ff_hot, where IB0 settles at 35.9 uA, after a 1 us ramp that pauses at 3.0 V and then rises to 5.25 V in
0.45 us. The reference was settled at 3.0 V (det low, its copy current 2% from final). ncb, the sinks'
cascode gate, sat under nsp in one diode stack fed by one P_U. At 3.0 V that P_U ran out of headroom,
ncb fell from 1.28 to 1.11 V and the sink devices ran at 0.17 V of VDS, at the edge of triode, where
their drain-gate capacitance is large. The fast edge lifted ncb and the sinks' drains, and that charge
lifted nb by 17 mV for about 2 us. 100 pF on nb gave 41.7 uA, and 50 pF more on ncb 39.4 uA. Fix: ncb
from its own P_U into its diode alone, nsp from a tenth of a P_U into two diodes of its own (0.5 uA
more); ncb then holds 1.28 V at 3.0 V and the peak is 36.5 uA (the same run, schematic).

2.26 Forward bias on the rising edge through a shift capacitor (review S2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first dip sense had 1 pF from AVDD to shifted, to make shifted follow a falling AVDD at once. On
the rising edge at the end of a dip it lifted shifted with AVDD, so cut fell while AVDD was still below the
output, Mwell_avdd tied the well to AVDD, and the output-to-well junction was forward-biased by 0.49 V
(dip bench, tt, schematic). Without the capacitor shifted follows AVDD through its own diode, the
2 pF from AVDD to the well carries the well up on the edge, and the largest forward bias was 0.146 V.

2.27 False operating point in the dc bench, again
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the dip sense in and the start-up not yet bounded, sample 22 of the mismatch rows at ss_cold, 1 mA,
failed gmin and source stepping, and ngspice's transient fallback stopped at VREF 2.88 V, IB0 129 uA and
VRESET -0.59 V: the start-up engaged at full strength with the regulators not yet up. The rows
vreset_mismatch_corners to vccc_mismatch_corners failed at ss_cold on that sample. With the pull bounded
(section 1.12) the same sample converges by true gmin stepping at VRESET 2.7055 V (schematic). The bench
was not changed.

2.28 CI on a fresh machine
~~~~~~~~~~~~~~~~~~~~~~~~~~

On a fresh machine .ci/run failed before sign-off: tests/test_plots.py imports matplotlib, which CI did
not install (5 pytest failures stopped make check), and where python3 is Debian's own, pip refused to
install anything outside a virtual environment. Fix: requirements.txt pins every package that the
scripts and tests import, with what they pull in; make venv puts them into build/venv, which the Makefile
puts first on PATH for every recipe; .ci/run installs python3-venv from Debian when the venv module is
missing and runs make venv with a throw-away HOME. CI was run on a clean clone as CI runs it (empty
HOME) and under env -i with an empty HOME, CI=true and PATH of the system's bin and sbin folders only
(README, section 2).

2.29 Current back into AVDD through the decoupling capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first S4 fix put 100 pF from pb to AVDD (and 100 pF from VREF to VEE), which took VREF's excursion
on a supply step from 2.1 to 0.8 mV at tt; doubling pb's capacitor instead gave 1.4 mV, and a cascode on
the n6 devices 1.7 mV (linestep bench, tt, schematic). With the dip sense in as well, dip_reverse failed
at every corner with AVDD dipping to 0 V: 1.00 to 1.18 mA against 1 mA (``signoff run
signoff/cravix.toml``, 2026-12-24). Once AVDD falls below pb's diode voltage, pb sits at the clamp of its
n6 drains to the substrate and the capacitor passes C dV/dt, 100 pF at 5 V/us or 0.5 mA, from VEE into
AVDD. With 30 pF the current was 0.81 mA (ss_cold, 70 C), but VREF then moved 1.02 mV and IB0 0.78% on
the step (tt). 200 pF on VREF brought VREF to 0.63 mV; 1 MOhm into the sinks' gates brought IB0 to
0.52% (4 MOhm: 0.51%), and 20 pF on ncb and on nsp to 0.39%, but those two capacitors emptied into AVDD
through the drains of xpb1 and xpb2 and the dip current rose to 1.01 mA (ss_cold, 70 C); 40 pF on ncb
gave 0.96 mA. With 100 kOhm between xpb1's drain and ncb, 40 pF on ncb, nsp back at 1.8 pF (20 pF there
made IB0 overshoot to 41.8 uA at power-up at ff_hot, since its 0.5 uA needs about 100 us to charge it)
and pb at 20 pF, the dip current was 0.75 mA and IB0 moved 0.39% at ss_cold (dip, linestep and powerup
benches, schematic).

2.30 Operating points with a floating pass-device well
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the dip sense in, the pass device's n-well was reached only through the channels of Mwell_avdd and
Mwell_out. From ngspice's starting point all their gates sit at 0 V and the well floats, so gmin and
source stepping failed more often. The short bench then fell back on ngspice's transient operating point
at some points of its sweeps and printed vreset_droop as -0.0016 mA (ss_cold, 0 C, 4.75 V) and
vccc_droop as 1.26 mA (ff_hot, 0 C, 4.75 V), and in the planted fault vreset_diode_body one dc run (tt,
1 mA, 0 C, 5.25 V) found no operating point at all, so the fault went uncaught (``signoff run
signoff/cravix.toml``, 2026-12-24). Fix: 1 MOhm of res_high_po from each well to AVDD. It carries no
current in use (the well is at AVDD) and about 4 uA from the output in a dip. With it the same short run
converged with no fallback (vreset_droop 4.26 mA) and the fault's run found VRESET at 3.21 V (runs by
hand on the benches' decks, with an ideal 10 MOhm; the committed circuit is covered by run S).

2.31 IB0 overshoot at power-up with a 1 MOhm pull
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After pb's capacitor went from 100 to 20 pF (failure 29), the 1 MOhm pull no longer had 100 pF to take
down first, and ib0_powerup_peak failed at ss_cold, 0 C: 45.8 uA through a 1 us ramp and 45.7 uA through
a 100 us ramp, 43.8 uA with a pause at 4.5 V (``.ci/run`` on a clean clone, 2026-12-25). VREF stayed at
or under its final value, since its 25 us filter was still charging. With 2 MOhm on each pull the same
deck gave 29.8 uA; a four times stronger release device (nd, W=16) alone changed nothing (powerup deck
run by hand, schematic). The pull is now 2 MOhm.

2.32 Operating points that still failed with the well resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the well resistors of failure 30 in, a whole ``signoff run signoff/cravix.toml`` (2026-12-25) still
found no operating point by gmin or source stepping at several points, and ngspice's transient fallback
(10 us by default) stopped before the outputs settled: the dc bench gave VRESET -2.06 V at ff_hot, 1 mA,
0 C, 5.25 V, which failed the rows vreset to vccc and the one-die goals; the short bench failed at tt,
0 C, 5.25 V; the model's whole-circuit deck hit the fallback at ff_hot; and both planted faults could
not be judged. The same dc deck converged by gmin stepping when run without sign-off's ngspice start-up
file, so the failure depends on the simulator's settings as much as on the circuit. Fix: every bench
that starts from a DC operating point with AVDD up (dc, drift, ib, limit, loop, noise, psrr, short,
zout and the curve benches), and model/fit.py's whole-circuit deck, seed the first iterations with
.nodeset on the outputs, pb, pbc and the start-up nodes det and run. The solution is still the
circuit's own; only the starting guess changes. The failing dc point then converged at VRESET 2.6921 V
(deck run by hand with sign-off's start-up file), and the clean-clone runs of the README found every
operating point. The benches that ramp AVDD from 0 V (tran, powerup, dip, linestep, iq) start from the
trivial point and were left alone.

2.33 Gate-level bench with no code port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first synthesis script split every port into bits (``splitnets -ports``), so the netlist had five
escaped ports named code[0] to code[4], which the testbench's implicit connection cannot bind. The script
now keeps the bus, and gen_spice.py maps its bits to the pins code4 to code0.

2.34 Transistor-level bench with no code figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first blk_logic deck decoded the code in a .meas param with round(), which ngspice's measure
expressions do not know, so code_loaded failed after a 100 s run although every output bit was right.
A B source now sums the bits with u() and the measure reads it.

2.35 Keeper on the release timer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first timer drove hold through a plain inverter, with a weak PMOS (W=0.42 L=4) from AVDD onto the
timer, gated by hold, to give por_n a clean edge. The inverter's NMOS began to conduct as soon as the
timer passed its threshold, near 0.8 V and still in the MOS capacitor's depletion range, so hold sagged,
the keeper turned on and finished the charge. The release came 0.76 us after the trip instead of about
20 us (blk_ls run by hand, tt). Fix: no feedback goes back onto the timer, and a Schmitt trigger between
the timer and hold gives the clean edge.

2.36 Release timer run out on a slow AVDD ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With dvdd first and AVDD rising in 2 ms, the timer started as soon as the reference carried current and
ran out with AVDD near 1.2 V. hold had followed AVDD only to 0.72 V, where the por_n pull-down could not
beat the pull-up, so por_n never went low. The flops' stand-in kept code -1, and the shifters took it once
released (ls_code0_slow_avdd_v 5.0 V at tt; ss_cold, ff_hot and the 20 us ramp passed; blk_ls run by hand,
2026-12-25). Fix: alow, an NMOS (W=1 L=1) on a tap at 20/32 of the reference string against a 40 nA copy,
keeps the timer empty until AVDD is 2.1 to 2.6 V. hold is then at AVDD, well above both thresholds, for
the whole delay. The same case now stays within 25 uV of code 0 at every corner.

2.37 Detector trip spread by mirror mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first detector had its reference diode and the sense load at W=1 L=4, in weak inversion at 0.46 uA.
Their threshold mismatch moved the load current by several percent, and the release with it: eight
mismatch samples at ff_hot gave 1.504 to 1.569 V, two of them above the 1.55 V bound, and eight at ss_cold
1.476 to 1.516 V (blk_ls run by hand with mismatch on, 2026-12-25). Fix: diode and load at W=1 L=20, in
strong inversion with five times the area, and the smaller copies (hysteresis, timer, alow) as four W=0.42
L=20 devices in series (the timer's copy later grew to W=10, section 2.44). The same samples then spread
over 6 mV (ss_cold) and 13 mV (ff_hot).

2.38 Trim range short of +3.5% with steps of an eighth of a unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ladder used eight unit segments in parallel a step, so that the 16 steps under the code-0 tap
made exactly 2 units. Its ratio LSB is 1/424 of R0 (0.236%), and 15 steps give +3.54% at the tap.
VRESET moves, in ratio, about 0.5% less than the tap (LSB 0.2346% against 0.2358%), so the trim bench
gave +3.520% at tt for code +15, 0.02% above the +3.5% bound of trim_range_high. Fix: seven
units in parallel a step (0.270%) with five untapped steps under tap0 (section 1.18). The range is now
-4.29% to +4.02% at tt.

2.39 Trim bench figures at six digits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench first kept each operating point in an ngspice list variable, which holds a value to six
digits (10 uV on VRESET), and compose built the vector back from that list; the vector came out with 20
elements for 33 values, so the steps read -13.7 to 86.7 LSB. A ">" in a .control expression was also
taken as an output redirection. Fix: each result is copied into the const plot, which outlives the
operating points' plots, at full precision, and the larger of two values is taken as
``(a + b + abs(a - b))/2``.

2.40 Trim operating points on the zero-current state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With trim_ls in the top level, the first trim bench (one operating point a code, alterparam and reset
between them) found VRESET at 0.495 V for most codes at tt: Newton failed from scratch, gmin stepping
ended on the reference's zero-current state, and seeds on the latches and the detector did not change
that. A DC sweep of one source that set the code kept the last solution but needed gmin stepping at
every step (more than 25 minutes a corner). Fix: one transient that counts through the codes, as
section 1.19 describes.

2.41 Whole-circuit runs slowed by the logic's transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With trim_ctrl as transistors in every deck, one tran run took 36 s against 5 s before (tt, schematic,
plain ngspice with .option acct), the operating point of the dc bench 61 s against 5.5 s, and the dc
bench with its mismatch samples 38 CPU-minutes at tt. At that rate CI would have run for hours. Fix: the
held-logic copies for the benches whose runs never clock the logic (section 1.19); the dc bench then took
6.5 CPU-minutes at tt.

2.42 Code 0 repeated read 35 to 70 mV off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The counting trim bench first read VRESET 1 ms after the jump from +15 back to code 0 and found it 35 mV
(0.6 ms a code) and then 70 mV (1 ms a code, tt) above its first value at code 0. The output was still
falling: with no load only the diode divider's 2.9 uA discharges the 100 nF reservoir, about 30 mV a
millisecond. At ff_hot the same effect left VRESET at 2.640 V instead of 2.601 V at the first code,
after an operating point that had fallen back to ngspice's transient start. Fix: code 0 repeated is
judged on vr, which settles in the filter's 100 us, and the bench starts with the AVDD ramp at code -16.

2.43 A measure window taken from another measure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

powerup_dvdd first read VRESET's lowest value from the time it first crossed 2.619 V, written as
from={t_arrive+1u}; ngspice evaluates the braces when it reads the deck, before any measure, and stops
with "Undefined parameter". Fix: the window starts 0.8 ms after the AVDD ramp, once VRESET has arrived.

2.44 Operating points that fail with trim_ls at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of a8f3f54 ended SIGNOFF FAIL for cravix.toml. Every failure was an
operating point that fell to ngspice's transient fallback and returned a false state: the dc and psrr
benches at ss_cold, 0 C, 5.25 V, 1 mA (VRESET -0.48 V), one run of the ib bench and of the short bench
at ss_cold, 0 C, 5.25 V (and short at ff_hot, ss_cold 70 C and tt 0 C), one loop run at ff_hot, ESR 100
mOhm, 0 mA, 0 C, 4.75 V, and the model's whole-circuit deck at ss_cold and ff_hot. The goals and both
circuit faults then failed with their rows. A hand run of the CI's own run folders gives the same
failures only with signoff's ngspice start-up file (``ngbehavior=hsa``); without it the dc point
converged.

Two changes to trim_ls cured it; neither is a solver option. The runs below are by hand, 2026-12-25,
with signoff's start-up file, on op-only copies of the CI's run folders (312 decks of dc, ib, limit, loop
and noise from a8f3f54's run, 180 from a later one) with the trim_ls under test swapped in; "fallbacks"
counts decks that fell to the transient fallback.

- The release timer. Once released it sat at AVDD, held there only by a 40 nA charge source (four W=0.42
  L=20 PMOS in series) carrying no current. The failing dc, psrr and ib points converged with a stronger
  charge (0.4 uA), though 0.4 uA still failed in one of the short bench's dc sweeps (tt, 0 C, 5.25 V:
  VDD's droop current read 0.035 mA instead of 4.2 mA). A keeper from AVDD gated by hold also made the dc
  point converge, but its loop closed at once in blk_ls (release delay 0.2 us at the three corners), so it
  was not kept. Fix: ten copies of the reference (one PMOS W=10 L=20, 4 uA at tt) into 30 pF of 5 V NMOS
  gate (W=500 L=20, about 10,000 um2), so the delay stays about 20 us; the clear switches grow to W=2 so
  that they still empty the timer in well under 1 us. The charge flows only while the timer rises, so the
  static current is unchanged.
- The latches' tails. With the 4 uA timer a clean-clone CI run still lost one loop run (ss_cold, ESR 100
  mOhm, 1 mA, 0 C, 4.75 V: all twelve operating points fell back), and the 312 decks gave 9 fallbacks (7
  without the detector and latch seeds), all at ss_cold, 1 mA, among the mismatch samples. With ideal
  select lines in place of the shifters, or an ideal detector (hold at VEE, run at AVDD), the 312 decks
  gave none; with the tails on AVDD and the nb pull-down kept, none; with the tails gated and no pull-
  down, one. The tails, cut off by run while hold is high, were what coupled the detector's bistable
  states into the latches. Fix: no tails (the pairs' sources on VEE), and the job of the cut-off (no input
  may fight the reset as dvdd falls) taken by a 5 V PMOS pull-up on na (W=2 L=0.5) gated by good, which is
  low whenever dvdd is below the trip. Gated by run instead, the same pull-up gave 10 fallbacks. The run
  inverter, left driving nothing, was removed. Result: 0 fallbacks in the 312 decks and in the 180, with
  the seeds removed from every bench and from the model's whole-circuit deck.

Earlier hand runs had pointed at the detector's trip (with the sense device's source resistor shorted,
some failing points converged); they were not repeated, and the trip was left as it was, since the two
changes above cured the failures without it. Solver options were tried and not kept: itl1 at 1000 did not
save the loop point above, and itl1 and itl2 at 500 saved the 0.4 uA timer's short sweep but made it four
times slower.

The clean-clone CI run of 1dd9f2d (2026-12-25) met every row of cravix.toml but the flow's. One operating
point inside a dc sweep of the short bench (ff_hot, 0 C, 5.25 V) still fell to the transient fallback;
every figure of that run lies within 0.7 uA of the run without the trim (6812263), except three peak
currents of the short transient, which differ by at most 0.32 mA of 19-26 mA, so the point is noted here
and not mended. The rows of cravix.toml took 4182 s of that run.

The run of a8f3f54 spent 4229 s (70 minutes) on the rows of cravix.toml on 8 cores, against the 30-minute
aim for the whole of CI. The largest parts are tran with the logic (30 runs, 48 CPU-minutes, the nine
frame runs about 200 s each), short (12 runs of repeated operating points, each with gmin stepping, about
20 minutes a run on a loaded machine) and powerup (90 runs).

2.45 Operating points that need gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every operating point of the whole circuit starts gmin stepping, and every point of a dc sweep starts
it again. In a clean-clone CI run of 61d1193 this was almost all of the CPU: the short bench 9239 s in 12
runs (2832 gmin-stepping starts), ib 2891 s, loop 2300 s, dc 896 s. The runs below are by hand,
2026-12-25, at tt with signoff's start-up file, on copies of the benches' run folders (reference core
extracted, every other block schematic).

- From the dc bench's stepped solution written out whole (1720 nodes) as .nodeset, plain Newton (gmin and
  source stepping off) reaches the same solution, VRESET within 1 uV. At 27 C and 5.0 V, 19 of those
  nodes are enough: the emitters and resistor tops of the core (e_a, e_b, e_c, r1p, r2p), vr and vfb of
  the four regulators, the four pass gates, and nb and nbf. At 0 C, 4.75 V and 1 mA even 255 seeds (every
  top-level net, bias_mirror and iref_gen) fail, and only the whole set converges.
- The reference alone (the extracted core and iref_gen at 5.0 V) converges by Newton only from seeds
  close to its emitter voltages. Seeds 10 mV below them fell to the transient fallback at 0, 27 and
  70 C, as did seeds 10 mV above at 0 C and 30 mV above at 27 and 70 C, and the fallback ended on false
  states (pb 35 mV off at 27 C). Partial seeds on the whole circuit gave false states such as VRESET
  3.24 V with e_b at -5.1 V, or nbf left at 0.49 V by an unsettled fallback.
- After an operating point found by gmin stepping, each point of a dc sweep starts gmin stepping again,
  also for the reference alone. After one found by Newton from the whole set of seeds, the same sweep
  (AVDD 5.00 to 5.05 V in 10 mV) steps point to point with no gmin stepping. Seeds copied from the last
  solution into parameters (alterparam and reset) did the same at 27 C and 5.0 V but not at 0 C, 4.75 V,
  1 mA, where 19 seeds are too few.
- abstol at 1e-10, vntol at 1e-5, reltol at 1e-3 and itl2 at 400 each left the gmin stepping at every
  sweep point (itl2 at 400 made the sweep 2.7 times slower). None of them was kept. Without the core's 32
  dummy PNPs, or without the start-up circuit, the reference still stepped at every point.
- A transient ramp of the forcing source in place of the droop sweep (0.2 V in 1 ms) gave 4.73 mA
  against the sweep's 4.16 mA: the limit is not quasi-static at that rate, and the ramp was not kept.

The operating point was therefore not mended: the two reference loops around the PNP emitters leave
Newton a basin of about 10 mV, and no set of seeds that a deck can state ahead holds at every corner,
temperature, supply and mismatch sample. What was kept cuts the cost of each gmin-stepped point and
the number of points, with every row, condition, corner and sample kept:

- KLU in place of Sparse 1.3 ([spice] options of cravix.toml and both crossings configurations); the
  noise decks keep Sparse 1.3 with ``.option sparse``, because KLU breaks .noise.
- ``.option noopiter`` in the whole-circuit decks whose operating points always step (dc, ib, short,
  loop, psrr, noise, limit, zout, drift), so the failing Newton attempt is skipped.
- The short bench's droop sweeps span 35 mV below and 15 mV above each output's 1% point, taken from the
  free operating point, at the same 5 mV step: 11 points a sweep against 41 (VRESET, 2.55-2.75 V) and 61
  (the others, 4.0-4.3 V). The pin sits 3-6 mV above the forcing source at the crossing (its current
  through rforce), well inside the span; a crossing outside it fails its measure and the row.

The transient benches were made cheaper where ngspice's own error control holds the figures, each
change checked figure by figure against the previous deck (by hand, 2026-12-25, loaded machine, CPU
within about 20%):

- powerup: steps of at most 10 us on the 20 ms ramp (2 us before). Every printed figure is the same to
  seven digits at tt (all ten 20 ms conditions), ss_cold and ff_hot (pause 0 and 4.5 V, 0 and 70 C), and
  a run takes 11-16 s of CPU instead of 32-66 s. The 1 us and 100 us ramps keep their caps: with 10 us the
  column sinks' start-up peak at ss_cold, 0 C moved by 0.6-0.8% (1 us ramp) and 0.27% (100 us ramp).
- powerup_dvdd: steps of at most 10 us, and a flat corner on the AVDD source at the moment the window of
  vreset_low_v opens, so that a time point falls there (without it the figure moved 0.56 mV).
  vreset_low_v moved by at most 91 uV, the other figures by less than 1e-5. CPU fell only by about 10%,
  because most time points lie in the start-ups and the logic runs as transistors (10,779 equations
  against 4,178 for the held copy).
- tran: steps of at most 5 us (2 us before). trim_move moved by at most 3e-5 and the output levels by at
  most 20 uV; at tt the ten runs took 607 s of CPU against 973 s. 10 us saved no more and moved the
  load-step figures by up to 16 uV.
- tran: its runs hold the logic in reset and never clock it, so they now use cravix_held (section 1.19),
  and the frame run that judges trim_move became a bench of its own (tran_frame) with the logic as
  transistors. A tt run took 9.7 s of CPU against 43.9 s, and the 27 runs at the three corners 204 s;
  against the clean-clone run of 197b1bf every printed level moved by at most 10 uV and every dip or peak
  by at most 6 uV, and outputs_up is unchanged.
- ib: the column line is swept through a step index, 50 mV a step near the window's ends (0.5-0.8 V and
  4.3-4.6 V) and 250 mV between them: 27 points instead of 83. In every run of the clean-clone run of
  197b1bf IB rose steadily over the window (its extremes were the interpolated ends), and the ends keep
  the same 50 mV points, so ib0_change, ib1_change and ib_absolute are equal to every printed digit at
  the three corners; the 15 runs took 616 s of CPU against about 1750 s.

On one short run's first droop sweep (tt, 0 C, 4.75 V, 41 points) KLU took the time from 128 s to
100 s and KLU with noopiter to 86 s, with every figure equal to eight digits. The whole short bench at tt
(four runs, ``signoff sim signoff/cravix.toml short --corner tt``) took 44.0 CPU-minutes before, 20.9
with KLU, noopiter and sweeps over a fixed narrower range, and 6.6 with the sweeps around each 1% point.
Every row figure is equal to five digits but the droop currents, which move by at most 0.7 uA (VCC's at
0 C and 4.75 V, 2.9987 against 2.9994 mA, where the free operating point moved by 0.2 mV).

With the changes above but those to tran and ib, ``.ci/run`` on a clean clone of 197b1bf (env -i,
2026-12-25) took 34 min 54 s on 8 cores; with them, the run of 9cdc936 took 28 min 32 s, 1096 s of it on
the rows of cravix.toml, against 71-82 min before. Both met every row, and every row figure of the two is
equal to every digit signoff prints. The operating points themselves are the remaining cost: the dc runs
(255 in cravix.toml, 1054 in crossings.toml) are one gmin-stepped operating point each, loop's twelve ac
sweeps a run each start from one, and ib's and short's sweeps step at every point.

2.46 A mode-0 host never loaded a code (review L1, L3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trim port loaded the code on the first clk edge after csb rose and released its reset through
two gated clk edges. A host that clocks only while csb is low therefore left the code at 0 after a write
of +6 at power-up, and the count then ran on into the next frame; with rst_n held low and clk running the
clock gate stayed open and dvdd drew 5.25 uA. Fix: csb's rising edge completes the frame, the count and
frame register are held cleared while csb is high, the reset is released with no clock edge and the gate
opens for the frame only (section 1.15). The testbench's mode-0 host finds 111 failures on the first
port and none on the present one; iq with rst_n low is a row of its own (iq_rst_low).

3. Seen and not acted on
------------------------

- The short bench's operating points depend on the path that gmin stepping takes. A copy of one run
  folder of the short bench (tt, 0 C, 4.75 V), run by hand with signoff's start-up file but outside
  signoff, gave VRESET's short current as 7.05 mA where signoff's run of the same deck gave 6.10 mA, and
  with ``.option gminsteps=3`` the dc bench's operating point at tt came out on the zero-current state
  (VRESET 0.495 V). The row vreset_short (at most 10 mA) is met either way, and gmin stepping's settings
  were left at ngspice's defaults; the cause was not run down.
- VRESET's supply rejection at 1 kHz fell from 53.1-56.6 dB (clean-clone run of 6812263) to 49.0-51.5 dB
  once R0 became the trim ladder with its tap tree (51.5 dB at best in the run of a8f3f54, 49.0-51.5 dB
  in the run of 1dd9f2d, both 2026-12-25). The row vreset_psrr (45 dB) is still met; the path was not
  run down.
- The current back into AVDD in a supply dip (row dip_reverse, at most 1 mA) rose from 0.760 mA in the
  run of a8f3f54 to 0.893 mA in the run of 1dd9f2d (ss_cold, 70 C, AVDD to 0 V). trim_ls is the only
  block that the dip bench sees changed between them (section 2.44: a 30 pF timer charged to AVDD, no
  latch tails); what in it raised the figure was not run down.
- VRESET's output impedance is high at light load (Design review of the Cravix plan, S3). At 0 mA it
  is 320 Ohm at 10 Hz at tt, 486 Ohm at ss_cold and 265 Ohm at ff_hot, and 315, 465 and 262 Ohm at
  1 kHz (``signoff sim signoff/cravix.toml zout --corner tt,ss_cold,ff_hot``, 2026-12-25, schematic
  with the reference core extracted). Most of the load regulation (7-8 mV from 0 to 1 mA) is spent in
  the first tens of uA, where the pass device's gm is small. Raising the error amplifier's gain is the
  remedy, and it stays with the goal of 1 mV/mA.
- IREF's supply sensitivity at 1 kHz passes the architecture's 0.1 %/V budget at sf and fs with high
  passives, 70 C, 5.25 V (Cravix crossings record). The row vreset_psrr, which the budget serves, is met
  at every crossing.

The cases that the supply bench showed here before (VREF and IB0 through a 1 us ramp, VCC's current
back into AVDD in a dip) are closed by sections 1.12 and 1.13, and that bench was retired: the powerup,
dip and linestep benches judge the same events with rows.

VRESET drift (the stretch row vreset_drift, 82-92 ppm/C against 50) was looked at once more with
``signoff sim signoff/cravix.toml drift --corner tt,ss_cold,ff_hot`` on 2026-12-24 (reference core
extracted). At tt VRESET rises from 2.7016 V at 0 C to 2.7180 V at 40 C and falls to 2.7088 V at 70 C,
a parabola of 0.0102 mV/C2, so even a centred peak would leave 66 ppm/C. The bow comes from the PTAT term
VT ln(8 I_Qb/I_P), because I_Qb follows I_A (the VEB term) and the ratio falls with temperature. Biasing
Q_b from pp instead, so that the ratio is constant, gave 1062 ppm/C at tt: the PTAT share then needs a
new R1/R2 ratio and a redrawn core, which was not done.
