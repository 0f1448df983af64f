Cravix design review record
===========================

1. Scope
--------

The plan was reviewed before any circuit existed (Design review of the Cravix plan, findings R1-R9), a
second reading of the plan against the specification found case C1, and a review of the first landed
circuit found N1-N4 (Design review of the Cravix plan, Review of the first landed circuit). Each finding is
listed below with its severity, the fix or the reason for none, and the row or run that covers it.
Severity is blocking (a binding row fails or an output does not come up), serious (a row fails at some
corner or condition, or the part can be damaged in use) or minor.

2. Findings
-----------

The table gives one line a finding. Rows are those of signoff/cravix.toml unless a line names another
configuration. Each is run by ``make check`` with ref_core extracted from its layout (capacitance only)
and every other block as schematic, and their figures are in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - EA inputs swapped: positive feedback in both regulators, outputs stay at 0 V
     - blocking
     - vfb on ea_fc's inp and vr on inn; the loop bench prints a margin only for a positive return ratio
       of 40 dB or more at 10 Hz
     - rows function_tt, function, vreset_pm, vcc_pm
   * - R2
     - "tens of pF" on vr gives a 6-60 kHz filter pole and 150-180 uVrms at VRESET
     - blocking
     - 2 MOhm and 50 pF of MIM between the R0 node and vr (pole about 1.6 kHz, no DC current)
     - rows vreset_noise (0, 27, 70 C; 0, 1 mA) and vreset_noise_low (stretch, missed)
   * - R3
     - W3p40 PNP units too noisy, W0p68 units mismatch too far
     - serious
     - 4:4:32 W0p68L0p68 units, separate instances, common centroid with dummies
     - rows vreset_noise, vreset_mismatch, vreset_sigma
   * - R4
     - three mirror pairs between the core and R0 give 16-47 mV of VRESET sigma
     - serious
     - one cascoded PMOS copy from the gate lines to each output, 1200 um2 of gate a copy, the same
       2x2 stack as the unit line
     - rows vreset_mismatch, vcc_mismatch and the same at ss_cold and ff_hot
   * - R5
     - impact ionisation in a single IB cascode at 4.5 V adds 1-5% to IB
     - serious
     - a voltage-splitting top device holds every sink device under about 2.4 V
     - rows ib0_change, ib1_change at every corner, 0/70 C, 4.75/5.25 V
   * - R6
     - IB compliance budgeted at ss_cold, where the worst case is ff_hot
     - serious
     - compliance judged at the pin at ff_hot; sink at gm/ID about 8.7
     - rows ib0_change, ib1_change at ff_hot
   * - R7
     - supply rejection budget without the reference path (13-39 dB)
     - serious
     - loop amplifier outputs and gate-line capacitors referred to AVDD, cascoded copies
     - row vreset_psrr at every corner, 0/1 mA, 0/70 C, 4.75/5.25 V
   * - R8
     - load and loop budgets inconsistent (load error 13-18 mV with an EA gain near 70)
     - minor
     - EA gain near 40 dB with an AVDD-referred follower before the pass gate
     - rows vreset, vcc at 0 and 1 mA; vreset_pm, vcc_pm
   * - R9
     - VCC dropout worst at ss, 70 C, 4.75 V, not at ss_cold
     - serious
     - pass device W=400 L=0.5 sized there (0.25 V overdrive at 1 mA)
     - row vcc at ss_cold with 70 C, 4.75 V, 1 mA
   * - C1
     - worst corner error and 3 sigma of mismatch add up to 3.5% on one die
     - serious
     - unit line as the copies' 2x2 stack, PTAT pair at 6400 um2 a device, loop amplifiers' NMOS loads
       and output mirrors as 2x2 stacks; the sum is bounded in every run
     - goals vreset_budget_v, vcc_budget_v; the same bound at the crossings (Cravix crossings record)
   * - N1
     - reference loop A at 43.3 deg at ff, 0 C, 4.75 V
     - serious
     - 50 pF on xa (was 30 pF)
     - row iref_pm at every corner, 0/70 C, 4.75/5.25 V; row startup (1 us and 1 ms ramps)
   * - N2
     - no current limit: 90 mA out of a shorted pin, 0.47 W in one pass device
     - serious
     - a 1/800 sense device on each pass gate and a follower clamp on the EA's folded-cascode output
     - rows vreset_short, vcc_short, both_short, vreset_limit, vcc_limit, vreset_droop, vcc_droop,
       vreset_recovery, vcc_recovery, vreset_limit_pm, vcc_limit_pm
   * - N3
     - the loop bench wrote the top level out by hand without its wire loads
     - minor
     - benches/gen_loop_top.py copies the top level with the loop wires opened
     - rebuilt entry for benches/loop_top.spice
   * - N4
     - reg_vreset's pass-device comment gave VCC's headroom
     - minor
     - comment gives VRESET's own (about 2 V)
     - reading of blocks/reg_vreset.spice

3. Lesser cases recorded without a fix
--------------------------------------

These were found with N1-N4 and are recorded in the Cravix design notes, section Seen and not acted on,
with the supply bench's figures at every corner.

- VREF rises to 2.58-3.75 V for 18-33 us and IB0 draws up to 3.7-7.4 times its current during a 1 us
  supply ramp. No row judges either, and VREF feeds gates only.
- In a 50 us dip of AVDD to 3 V, VCC discharges into AVDD through the pass device's drain junction
  (33-40 mA peak). The current limit cannot act on reverse current.
