Cravix design review record
===========================

1. Scope
--------

The plan was reviewed before any circuit existed (Design review of the Cravix plan, findings R1-R9), a
second reading of the plan against the specification found case C1, a review of the first landed
circuit found N1-N4 (Design review of the Cravix plan, Review of the first landed circuit), and a second
review of the landed circuit found S1-S4 (same document, Second review of the landed circuit), and the
review of the extension found T1-T5 (same document, Review of the extension), and the review of the
landed trim found L1-L3 (same document, Review of the landed trim and its logic). CI1 is the fault that
stopped CI on a fresh machine, and CI2 the run time of CI. Each finding is listed below with its
severity, the fix or the reason for none, and the row or run that covers it.
Severity is blocking (a binding row fails or an output does not come up), serious (a row fails at some
corner or condition, or the part can be damaged in use) or minor.

2. Findings
-----------

The table gives one line a finding. Rows are those of signoff/cravix.toml unless a line names another
configuration. Each is run by ``make check`` with ref_core extracted from its layout (capacitance only)
and every other block as schematic, and their figures are in the README's results. The rows that cover
T1-T5, L1, L3 and CI2 were last met in ``.ci/run`` on a clean clone of 9cdc936 (2026-12-25, README,
section 2).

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
   * - S1
     - the start-up pull on pb had about AVDD of gate drive and let go only once n3p conducted: VREF
       2.155 V and IB0 101.6 uA through a 100 us ramp pausing at 4.5 V at ss_cold
     - serious
     - 2 MOhm in the source of each pull (at most about 2.5 uA), still released by amplifier P's load, a
       copy of I_A; ncb on its own branch so a fast edge after a pause at 3.0 V leaves the sinks alone
     - rows vref_powerup_peak, ib0_powerup_peak, ib1_powerup_peak, powerup_up (powerup bench: 1 us,
       100 us and 20 ms ramps, pauses at 3.0-4.5 V, 0/70 C, every corner); rows startup, function_all
   * - S2
     - AVDD dipping below the outputs forward-biased each pass device's drain-to-well junction: 232-256 mA
       back into AVDD with AVDD at 0 V
     - serious
     - in every regulator a dip sense (1 uA) puts the pass device's n-well on the higher of AVDD and the
       output and holds the pass gate at the well while AVDD is below the output; 1 MOhm from the well to
       AVDD gives it a DC path
     - rows dip_junction, dip_reverse, dip_back (dip bench: AVDD to 0 V and to 3 V for 100 us, 0/70 C,
       every corner); every regulator row still met
   * - S3
     - VRESET's output impedance at light load: 477 Ohm at 10 Hz, 0 mA, ss_cold
     - minor
     - none now: recorded with its run in the datasheet's load regulation line; raising the error
       amplifier's gain is the remedy (goal of 1 mV/mA)
     - zout bench, 320, 486 and 265 Ohm at 10 Hz and 0 mA at tt, ss_cold and ff_hot (Cravix datasheet, section 5)
   * - S4
     - a 1 us supply step of 0.5 V moved VREF by 5.3 mV and IB0 by 1.4%: pb and pbc had no decoupling
     - minor
     - 20 pF from pb and 5 pF from pbc to AVDD; 200 pF from VREF to VEE beside R3 (a 25 us pole);
       1 MOhm into the sinks' gates and 40 pF on ncb (100 pF on pb sent 0.5 mA back into AVDD in a dip)
     - rows vref_step, ib0_step, ib1_step (linestep bench, 0/70 C, every corner)
   * - T1
     - trim tree switches with their wells on AVDD run in subthreshold (10.7 MOhm at tt, 164 MOhm at ss,
       0 C), so vr never settles and start-up fails
     - blocking
     - the 62 tree switches sit in one n-well of their own tied to ir: 3.6 kOhm an on-switch at ss, 0 C
     - rows trim_lsb, trim_step_min, trim_step_max, trim_range_low, trim_range_high, trim_settle (trim and
       trim_step benches, every corner); rows startup, function_all
   * - T2
     - the whole IP over 150 uA once VDD, VCCC and clocked flops are in (about 157 uA)
     - blocking
     - EA bias diode at one unit; the logic's flops clocked only through dlclkp from csb falling until the
       frame ends, with the reset release inside the gated domain; dvdd counted in iq
     - rows iq and iq_budget (iq bench: the whole IP with dvdd, clk at 20 MHz, csb high, tt)
   * - T3
     - a clocked transistor-level logic cell makes every whole-circuit transient about 1000 times longer
     - blocking
     - benches hold clk low and send one burst only where a code must be loaded (tran_frame);
       benches whose runs never clock the logic use a copy of the top level with the logic held in reset
     - CI time of the whole run (README, section 2): 28 min 32 s in the run of 9cdc936, within the
       30-minute aim (81 min 46 s in the run of 1dd9f2d; CI2)
   * - T4
     - AVDD up and dvdd ramping with rst_n already high: flops and shifter latches choose a random code
       (VRESET 2.59 to 2.80 V)
     - serious
     - trim_ls holds the shifters at code 0 and pulls the logic's por_n low until dvdd has been above
       about 1.45 V for about 20 us, and while AVDD is below about 2.4 V
     - rows powerup_dvdd_high, powerup_dvdd_low, powerup_dvdd_up (both supply orders, rst_n tied high, 0/70
       C, every corner); rows ls_code0_* (blk_ls, latches seeded at code -1); row logic_reset (Icarus)
   * - T5
     - a trim search could compare codes on different mismatch draws
     - serious
     - the trim bench steps every code in one transient of one run and repeats code 0 at the end
     - row trim_repeat (vr at code 0 repeated within 1 mV)
   * - CI1
     - on a fresh machine .ci/run failed before sign-off: matplotlib not installed (5 pytest failures),
       and Debian's own python3 refused pip outside a virtual environment
     - blocking
     - requirements.txt pins every imported package; make venv installs them into build/venv, first on
       PATH for every recipe; .ci/run installs python3-venv when the venv module is missing
     - .ci/run on a clean clone with an empty HOME, and under env -i with an empty HOME, CI=true and the
       system's bin and sbin folders as PATH (README, section 2)

   * - L1
     - an ordinary SPI host (mode 0, clk only while csb is low) never loads a code: the code loaded on the
       first clk edge after csb rose and the reset release took two clk edges
     - blocking
     - csb's rising edge completes the frame; count and frame register held cleared while csb is high;
       reset asserted and released with no clk edge (Cravix design notes, sections 1.15 and 2.46)
     - row logic_bench (mode-0 host with the first write after power-up and after rst_n, on the RTL and
       the routed gates); row trim_move (tran_frame, a mode-0 frame through the pins, every corner)
   * - L2
     - the select lines at AVDD couple the supply into the tap tree: VRESET's supply rejection 49.0 dB at
       ss_cold, 70 C, 5.25 V, 1 mA, against 53.0 dB with the same levels from a quiet source
     - minor
     - none yet: a quiet rail for the select inverters' high level is later work
     - row vreset_psrr (45 dB) still met at every corner: 49.0 dB at worst (ss_cold, 70 C, 5.25 V, 1 mA)
       in the clean-clone run of 9cdc936; the 53 dB level is not yet reached
   * - L3
     - rst_n held low with clk running opens the clock gate: 5.25 uA from dvdd, about 142 uA for the IP
     - serious
     - the gate opens on rst_n AND por_n AND NOT csb, for the frame only
     - rows iq_budget and iq_rst_low (iq bench with rst_n high and low, clk at 20 MHz, tt)
   * - L4
     - RTL clears on edges: csb high or resets low from time 0 lose the first frame or leave the code x
     - minor
     - documents state the condition; gates clear on level
     - two uncommitted tb_reset variants, Icarus, 2026-12-26 (Cravix design notes, section 1.15)
   * - CI2
     - CI took 62-82 minutes on 8 cores against its 30-minute aim, almost all of it in operating points
       that need gmin stepping (short, ib, loop, dc) and in fine-stepped transients (powerup, tran)
     - serious
     - KLU, noopiter where every operating point steps, the short bench's droop sweeps around each 1%
       point, fewer points in the ib sweep's middle, tran with the logic held in reset and cheaper
       transients (Cravix design notes, section 2.45); the operating points themselves still need gmin
       stepping
     - CI time of the whole run (README, section 2): 28 min 32 s on 8 cores in the run of 9cdc936
       (env -i, 2026-12-25), against 71-82 min before

3. Lesser cases recorded without a fix
--------------------------------------

The cases that the first review recorded here without a fix (VREF and IB0 through a 1 us supply ramp,
VCC's current back into AVDD in a dip to 3 V) are closed by S1 and S2. S3 is the one case recorded
without a fix; its figures are in the Cravix design notes, section Seen and not acted on.
