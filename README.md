# Cravix

Cravix is a 5 V bias-generator IP for the readout of an intra-oral dental X-ray CMOS image sensor, on
SKY130 (g5v0d10v5 devices, substrate PNPs, res_high_po, cap_mim_m3_1). From one supply AVDD (4.75 to
5.25 V, ground VEE, 0 to 70 C) and one reference current IREF = VEB/R1 + dVEB/R2 (5.1 uA at tt) it makes
the outputs below.

| pin | value | load |
|---|---|---|
| VRESET | 2.70 V, low-noise pixel-reset supply | 0 to 1 mA on chip, 100 nF off chip |
| VCC | 4.20 V, row-select supply | 0 to 1 mA on chip, 100 nF off chip |
| VDD | 4.20 V, digital I/O supply | 0 to 1 mA on chip, 100 nF off chip |
| VCCC | 4.20 V, output amplifiers' bulk bias | 0 to 1 mA on chip, 100 nF off chip |
| VREF | 0.64 V (R3 x IREF) | gates only |
| IB0, IB1 | 30 uA column sinks | column lines at 0.6 to 4.5 V |
| DVDD | 1.8 V logic supply (1.62 to 1.98 V) of the trim port | under 1 uA between frames |
| CLK, CSB, SDI, SDO, RST_N | serial trim port at DVDD levels: clock up to 20 MHz, frame select (low), data in, read-back out, reset (low) | |

The regulators use the diode-stack technique. Each loop's reference vr = R x IREF sits on a filtered
reservoir, and a stack of equal PMOS diodes (each in its own n-well, body on its own source) closes the
loop, so VRESET = 2 vr and VCC = VDD = VCCC = 3 vr; VDD and VCCC are copies of the VCC regulator, each
with its own reference copy. Each regulator limits its output current into a short, and each pass
device's n-well follows the higher of AVDD and its output, with the pass gate held off while AVDD is
below the output, so a supply dip draws nothing back out of the reservoirs. The start-up pull of the
reference is bounded (about 2.5 uA) and lets go on the reference's own current.

VRESET is trimmed through its reference resistor R0: a 5-bit two's complement code (-16 to +15, LSB about
0.27%, code 0 the untrimmed design) picks a tap of the R0 ladder through a tree of PMOS switches. The code
is loaded over the serial port as an SPI host in mode 0 drives it (frame of eight bits, MSB first, while
CSB is low: command 101 write or 110 read, then the code; SDO shifts out the error bit, two zeros and the
code; CSB's rising edge completes the frame) into trim_ctrl, sky130_fd_sc_hd logic on DVDD placed and
routed by the stock OpenROAD flow, and level shifters carry it to AVDD. A DVDD detector holds the logic in reset and the
shifters at code 0 until DVDD has been up for about 20 us, so the code is 0 after power-up in either
order of the supplies.

## 1. Block diagram

```
 ref_core <--> iref_gen -- pb, pbc (PMOS gate lines, AVDD-referred, 20 pF and 5 pF to AVDD) --> bias_mirror
 PNP 4:4:32     two loop amplifiers (VEB/R1, PTAT),                      | one cascoded PMOS copy each:
 (1:1:8),       Kelvin sense r1s/r2s, start-up                           +- ir_reset -> reg_vreset: R0 (53 units), 2 MOhm + 50 pF filter,
 R1 74 units,   (2 MOhm-bounded pull)                                    |              pass PMOS, 2 diodes, dip sense ------> VRESET
 R2 4 units                                                              +- ir_vcc ---> reg_vcc: R_VCC (55 units), filter,
 (drawn)                                                                 |              pass PMOS, 3 diodes, dip sense ------> VCC
                                                                         +- ir_vdd ---> reg_vcc (a copy) ---------------------> VDD
                                                                         +- ir_vccc --> reg_vcc (a copy) ---------------------> VCCC
                                                                         +- ib_ea1-4 -> ea_fc x4 (inp = vfb, inn = vr, out = pass
                                                                         |              gate, current limit)
                                                                         +- VREF = R3 (25 units) x IREF, 200 pF --------------> VREF
                                                                         +- IB0, IB1: 6 units each ---------------------------> IB0, IB1
 VRESET, VCC, VDD and VCCC pads: 1 nH, ESR 10-100 mOhm, 100 nF off chip; load 0-1 mA on chip.

 CLK, CSB, SDI, RST_N --> trim_ctrl (sky130_fd_sc_hd on DVDD, clock gate) -- code4..0 --> trim_ls (5 level shifters,
 SDO <--------------------'        ^                                                      DVDD detector on AVDD)
                                   '------------------- por_n ------------------------------'     |
                                                                 sel4..0, selb4..0 (5 V) --> reg_vreset: R0 ladder tap tree
```

The design's files are listed below.

| folder | content |
|---|---|
| blocks/ | one hand-designed SPICE subcircuit a block (ref_core, iref_gen, ea_fc, reg_vreset, reg_vcc, bias_mirror, trim_ls) and the top level cravix.spice; ea_fc, reg_vreset (with the R0 ladder and its tap tree), reg_vcc and ref_core are typed out by the scripts blocks/gen_*.py beside them |
| benches/ | plain ngspice decks, one a sign-off bench (among them powerup, dip and linestep for supply ramps, dips and steps), five block benches (blk_*.sp), the core bench, zout (VRESET's output impedance), trim and trim_step (the trim at every code), tran_frame (tran's start-up and load step with a write frame through the pins and the logic as transistors; the two share tran_measures.spice), powerup_dvdd (both supply orders with the logic) and the datasheet's curve decks (curve_*.sp); board.spice holds the board and the serial host; loop_top.spice (top-level copies with the trim logic held in reset, for benches that never clock it) and ea_fc_open.spice are typed out by gen_loop_top.py and gen_ea_fc.py; plots.py draws the datasheet's curves |
| logic/ | trim_ctrl.sv, the serial trim port (RTL); its testbench and reset test (Icarus) with run_tb.sh; config.mk, constraint.sdc and flow_sdo.tcl, its set-up for the stock OpenROAD flow (flow.sh), and flow_report.sh with flow_report.tcl, which read the routed result's slack and violations; trim_ctrl.spice, the routed cells as SPICE, typed out by gen_spice.py; synth.tcl, a yosys synthesis alone (used only by the planted logic fault's build) |
| layout/ | ref_core.tcl, the Magic script that draws the reference core, and plot_core.py, its picture |
| model/ | cravix.va, the Verilog-A model of the whole IP (OpenVAF), and fit.py, which fits it from block runs, compares it with the transistors and sweeps it |
| signoff/ | cravix.toml (the whole circuit), ref_core.toml (the drawn core), crossings.toml (the one-die budget at the crossings), sweep/crossings_sweep.toml (make crossings), the locked limits (an unchanged copy) and pending |
| tests/ | pytest cases for every Python script and for the flow report (logic/flow_report.sh, with a stand-in for OpenROAD), with their own inputs in tests/cases |
| tests/faults/ | the planted faults, each a patch that sign-off applies to a copy: one on the drawn core, two on the circuit, one in the trim logic |
| doc/ | the datasheet with its curves (PNG), the design notes, the design review record, the crossings record and the picture of the drawn core |

## 2. Results

Every figure below is from `.ci/run` on a clean clone of 9cdc936 on 2026-12-25, that is, `make check`:
pytest, the stock flow on the trim logic, then `signoff run` of signoff/cravix.toml, signoff/crossings.toml and signoff/ref_core.toml. In
cravix.toml and crossings.toml the reference core is extracted from its layout (capacitance only) and every
other block is the schematic; ref_core.toml judges the drawn core alone. The corners are tt (5.0 V, 27 C),
ss_cold (ss, resistors and capacitors high, 4.75 V, 0 C) and ff_hot (ff, low, 5.25 V, 70 C), with each
row's own supply, temperature, load and ESR sweep; the mismatch rows use 30 fixed-seed samples. VDD and
VCCC are the VCC design and give VCC's figures wherever a row names all three.

The rows of the specification are listed first.

| row | limit | worst (where) | range | status |
|---|---|---|---|---|
| function_tt, function, startup: VRESET, VCC, VREF, IB0, IB1 up (1 us and 1 ms ramps, 0/70 C, 4.75/5.25 V) | 5 | 7 | 7 | met |
| function_all_tt, function_all: all seven outputs up | 7 | 7 | 7 | met |
| vreset: VRESET, 4.75-5.25 V, 0-70 C, 0-1 mA, core extracted, trim code 0 | 2.619-2.781 V | 2.7233 V (ss_cold, 27 C, 5.25 V, 0 mA) | 2.6919-2.7233 V | met |
| vcc, vdd, vccc: same conditions | 4.074-4.326 V | 4.2375 V (ss_cold, 27 C, 5.25 V, 0 mA) | 4.1889-4.2375 V | met |
| vreset_mismatch: mean +- 3 sigma, tt | 2.619-2.781 V | 2.7569 V (0 mA) | 2.6704-2.7569 V | met |
| vcc_mismatch, vdd_mismatch, vccc_mismatch | 4.074-4.326 V | 4.2850 V (VDD, 0 mA) | 4.1619-4.2850 V | met |
| vreset_sigma, vcc_sigma, vdd_sigma, vccc_sigma (reported) | - | 13.2, 16.7, 18.7, 17.8 mV | | reported |
| vreset_noise: 10 Hz-100 kHz, tt, 0/27/70 C, 0/1 mA | 200 uVrms | 76.5 uVrms (70 C, 1 mA) | 62.2-76.5 | met |
| vreset_noise_low (stretch) | 100 uVrms | 76.5 uVrms | | met (stretch) |
| ib0_change, ib1_change: pin 0.6-4.5 V | 2 % | 0.055 % (ss_cold, 0 C, 4.75 V) | 0.050-0.055 % | met |
| ib_absolute: IB0 at 2.5 V (reported) | - | 30.7 uA at tt | 27.5-34.6 uA | reported |
| vref (reported) | - | 0.640 V at tt | 0.635-0.640 V | reported |
| vreset_psrr: 1 kHz, 0/1 mA, 0/70 C, 4.75/5.25 V | 45 dB | 49.0 dB (ss_cold, 70 C, 5.25 V, 1 mA) | 49.0-51.5 dB | met |
| vreset_pm: 0/1 mA, ESR 10/100 mOhm, 0/70 C, 4.75/5.25 V | 45 deg | 53.5 deg (ss_cold, 0 C, 5.25 V, 1 mA) | 53.5-90.0 | met |
| vcc_pm, vdd_pm, vccc_pm | 45 deg | 63.1 deg (ss_cold, 0 C, 5.25 V, 1 mA) | 63.1-90.0 | met |
| iref_pm: each reference loop, 0/70 C, 4.75/5.25 V | 45 deg | 56.0 deg (ff_hot, 0 C, 4.75 V) | 56.0-69.6 | met |
| iq: no load, dvdd included, clk at 20 MHz, csb high, tt | 150 uA | 136.8 uA (dvdd 0.16 uA) | | met |
| vreset_drift (stretch) | 50 ppm/C | 93.6 ppm/C (ss_cold) | 82.8-93.6 | missed (stretch) |
| model_vreset: Verilog-A model against transistors, 0/27/70 C, 4.75/5.25 V, 0/1 mA | 10 mV | 0.23 mV (ss_cold) | 0.17-0.23 mV | met |
| core_area (reported) | - | 6919 um2 | | reported |
| logic_bench: failures of the trim logic's Icarus testbench (a mode-0 SPI host and a host with extra edges), on the RTL and the routed gates. On the RTL, 0 holds only when csb and por_n leave x after time 0, as in the bench: the RTL clears on edges, so a host that holds csb high from time 0 fails its first frame after reset, and resets held low from time 0 leave the code unknown. The routed gates, which clear on the level, pass both (two uncommitted variants of the reset test in Icarus, RTL and routed gates, 2026-12-26; Cravix design notes, section 1.15) | 0 | 0 | | met |
| logic_reset: outputs at x or z after reset in Icarus, RTL and routed gates. On the RTL, 0 holds only when csb and por_n leave x after time 0, as in the test; resets held low from time 0 leave the code at x through reset and the first frame, and csb held high from time 0 leaves sdo at x in the first frame. The routed gates pass both (the same runs) | 0 | 0 | | met |
| setup_slack_slow, setup_slack_fast: routed trim logic, stock flow, 5% derate, clk and csb | 0 ns | 4.51 ns (slow), 11.10 ns (fast) | | met |
| hold_slack_slow, hold_slack_fast | 0 ns | 0.62 ns (slow), 0.12 ns (fast) | | met |
| route_violations, flow_drc: detailed-route violations; DRC and antenna violations | 0 | 0, 0 | | met |

The rows and goals of the project's own configuration follow. Their bounds are the design's.

| row | limit | worst (where) | status |
|---|---|---|---|
| vreset_short, vcc_short, vdd_short, vccc_short: pin forced to 0 V, every corner, 0/70 C, 4.75/5.25 V | 10 mA | 8.88 mA (ff_hot, 70 C, 5.25 V) | met |
| both_short: VRESET and VCC at 0 V | 20 mA | 17.6 mA | met |
| all_short: all four at 0 V | 40 mA | 35.0 mA | met |
| vreset_limit ... vccc_limit: current at 90% of nominal | at least 3 mA | 3.54 mA (VCC, VDD, VCCC) | met |
| vreset_droop ... vccc_droop: current at which the output falls 1% | at least 2 mA | 2.98 mA (VCC, ff_hot, 0 C) | met |
| vreset_recovery ... vccc_recovery: within 1% 400 us after a 200 us short | 1 | 1 | met |
| vreset_limit_pm ... vccc_limit_pm: current-limit loop margin | 45 deg | 80.1 deg (ff_hot, 0 C, 5.25 V) | met |
| vreset_mismatch_corners ... vccc_mismatch_corners: ss_cold and ff_hot | 2.619-2.781 V, 4.074-4.326 V | 2.6582-2.7500 V, 4.1420-4.2744 V (ss_cold) | met |
| vref_powerup_peak: highest VREF through 1 us-20 ms ramps, pauses at 3.0-4.5 V, 0/70 C | 0.715 V | 0.641 V (ss_cold, 70 C, 1 us ramp, pause at 3.0 V) | met |
| ib0_powerup_peak, ib1_powerup_peak: the same for IB0 and IB1 | 37.5 uA | 36.5 uA (ff_hot, 0 C, 1 us ramp, pause at 3.0 V; it settles at 35.9 uA) | met |
| powerup_up: seven outputs up 1 ms after each ramp | 7 | 7 | met |
| dip_junction: forward bias beside the pass devices, AVDD to 0 V and to 3 V for 100 us | 0.3 V | 0.181 V (ss_cold, 70 C, 0 V) | met |
| dip_reverse: current back into AVDD in the same dips | 1 mA | 0.893 mA (ss_cold, 70 C, 0 V) | met |
| dip_back: seven outputs back 1 ms after the dip | 7 | 7 | met |
| vref_step: VREF move on a 1 us step between 4.75 and 5.25 V | 1 mV | 0.71 mV (ff_hot, 70 C) | met |
| ib0_step, ib1_step: IB0 and IB1 move on the same step | 0.5 % | 0.39 % (ss_cold, 0 C) | met |
| trim_lsb: VRESET's LSB, the code counted from -16 to +15 at the shifters' inputs, 27 C, 5.0 V, 0 mA | 0.20-0.30 % | 0.2686 % (ss_cold) | met |
| trim_step_min, trim_step_max: every step against the LSB | 0.5-1.5 LSB | 1.0691-1.0751 LSB | met |
| trim_range_low, trim_range_high: codes -16 and +15 against code 0 | -3.5 %, +3.5 % | -4.277 % and +4.011 % (ff_hot) | met |
| trim_repeat: vr at code 0 repeated at the end of the count | 1 mV | 0.044 mV (ss_cold) | met |
| trim_settle: vr 1 ms after a jump from -16 to +15 and back. VRESET itself follows a lower code only as fast as the diode divider's 2.9 uA discharges the 100 nF reservoir with no load (about 30 mV a millisecond; by that rate a write of -16 from code 0, about 115 mV, takes about 4 ms), because the pass device cannot sink; a trim search at no load must wait for it (rate from the schematic's counting trim bench, Cravix design notes, failure 2.42; the 4 ms is that rate applied, not a run) | 1 mV | 0.092 mV (ss_cold) | met |
| trim_move: VRESET's move on a serial write of +6 through the pins (tran_frame) against six nominal LSBs | 0.8-1.2 | 1.0693-1.0774 | met |
| iq_budget: the plan's budget for iq | 140 uA | 136.8 uA (tt) | met |
| iq_rst_low: the same with rst_n held low and clk running | 140 uA | 136.8 uA (tt, dvdd 0.16 uA) | met |
| powerup_dvdd_high, powerup_dvdd_low: VRESET throughout, dvdd after AVDD or first, rst_n high, 0/70 C | 2.619-2.781 V | 2.6845-2.7175 V (ss_cold) | met |
| powerup_dvdd_up: seven outputs up at the end | 7 | 7 | met |
| ls_iq, ls_dvdd: trim_ls current from AVDD and from dvdd, static | 2 uA, 5 nA | 0.811 uA, 0.088 nA (ff_hot) | met |
| ls_release, ls_hold: dvdd at which the detector releases and resets again, 1 ms ramps | 1.3-1.55 V, at least 1.25 V | 1.445-1.471 V, 1.319 V (ff_hot) | met |
| ls_hold_after_avdd: reset held after AVDD reaches 95% in 20 us, dvdd first | at least 5 us | 12.1 us (ff_hot) | met |
| ls_code0_avdd_first, ls_code0_dvdd_fall, ls_code0_dvdd_first, ls_code0_slow_avdd: outputs against code 0 | 0.25 V | 2.7 mV (tt, dvdd first) | met |
| model_vreset_centre: the model's own VRESET at each corner's temperature and supply, no load | 2.66-2.74 V | 2.7175 V (tt) | met |
| goals vreset_budget_v, vcc_budget_v, vdd_budget_v, vccc_budget_v: worst corner error + 3 sigma | 0.081 V, 0.126 V | 0.0629, 0.0876, 0.0936, 0.0910 V | met |
| crossings.toml: mean +- 3 sigma at 17 crossings, 0/1 mA, all four regulated outputs | 2.619-2.781 V, 4.074-4.326 V | VRESET 2.6368-2.7642 V (high end at fs, 70 C, 5.25 V, 0 mA), VCC, VDD, VCCC 4.1098-4.2950 V (low end VCCC at sf, high passives, 0 C, 4.75 V, 1 mA) | met |
| crossings.toml goals: worst crossing error + 3 x largest sigma | 0.081 V, 0.126 V | 0.0680, 0.0935, 0.1006, 0.0974 V | met |
| ref_core.toml: drc, lvs, pex; r_ratio (R1/R2 = 18.5 within 1%) | | 18.500 at every corner | met |
| ref_core.toml fault: one R1 segment strapped | caught | caught by lvs | met |
| cravix.toml fault vreset_diode_body: the upper VRESET diode's body on AVDD | caught | caught by vreset (VRESET 3.12-3.23 V) | met |
| cravix.toml fault vreset_r0_short: R0 one unit short (52 units) | caught | caught by model_vreset_centre (model VRESET 2.6534 V at ff_hot, window 2.66-2.74 V) | met |
| cravix.toml fault logic_count_wraps: the bit counter wraps instead of holding at nine, so a 24-bit frame loads a code | caught | caught by logic_bench (8 failures) | met |

Every run, the crossings and the changes behind these figures are recorded in doc/: the datasheet (Cravix
datasheet), the design notes (Cravix design notes), the review record (Cravix design review record) and
the crossings record (Cravix crossings record: the 29 crossings of `make crossings`, run on 2026-12-24
before VDD, VCCC and the S1-S4 changes and not rerun since; crossings.toml, in CI, holds all four
regulated outputs at 17 crossings). The run above is `.ci/run` under `env -i` with an empty HOME, CI=true
and only the system's bin and sbin folders on PATH. It ended `SIGNOFF PASS` for cravix.toml (the drift
stretch row is printed as missed and gates nothing), crossings.toml and ref_core.toml, with 229 pytest
cases passed and exit status 0, in 28 min 32 s on 8 cores. The plain form of the run, with the ordinary
PATH and HOME and CI=true, on a clean clone of 65308dc (9cdc936 with only README and doc text changed)
ended the same way in 28 min 26 s. Every row figure equals the clean-clone run of 197b1bf (the same
day, before the tran and ib benches were cut) to every digit signoff prints, and the previous clean-clone
run (1dd9f2d) to the digits shown above, except ls_dvdd (0.088 against 0.095 nA), the worst ls_code0 figure
(2.7 against 0.16 mV) and the droop currents, which move by at most 0.7 uA with the narrower droop sweeps.

The time of the run, against the 30-minute aim, is given below. The CPU of each bench was sampled from
its ngspice processes every 2 s during the run (signoff does not record it), so the last 2 s of each run
are missing from it; the sampled CPU of all benches adds up to 10018 s.

| part | wall time | CPU of the largest benches |
|---|---|---|
| signoff run signoff/cravix.toml: rows | 1096 s | powerup 2122 s (90 runs), loop 1316 s (60 runs), short 1215 s (12 runs), powerup_dvdd 563 s, ib 547 s, model 432 s, dc 402 s (255 runs) |
| signoff run signoff/cravix.toml: faults | 150 s | |
| signoff run signoff/crossings.toml | 344 s | dc 1597 s (1054 runs) |
| the rest: set-up, pytest, the stock flow, the drawn core, signoff run signoff/ref_core.toml | about 120 s | |
| whole run | 28 min 32 s | |

A clean-clone run of 61d1193 under env -i took 71 min 32 s, in which the rows of cravix.toml took 3457 s
of wall time and 27577 s of CPU (short 9239 s, powerup 5785 s, ib 2891 s, tran 2633 s, loop 2300 s), and
the run of 1dd9f2d took 81 min 46 s. What was cut, and why the operating points still need gmin stepping,
is in the design notes (section 2.45). The pending list (signoff/pending) holds the missed drift stretch
row, which gates nothing, and the parts of the specification not built yet.

## 3. Set-up and use

Tools this project needs, all on the machine: **`signoff`** (the project's sign-off command; its last line
is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means every failure is on the
pending list, `SIGNOFF FAIL` that something failed that is not), ngspice 45 with the SKY130 kit under
`$PDK_ROOT` (sky130A, default /opt/pdk), Magic, netgen and KLayout (the drawn core), Icarus Verilog, Yosys
and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME` (default /opt/orfs/flow; the trim logic), GNU make and python3
with its venv module (the netlist scripts; `make venv` puts the pinned packages of requirements.txt,
numpy, matplotlib and pytest among them, into build/venv, which every recipe finds first on PATH).

The two set-up commands:

    make tran      # the main job: start-up from a supply ramp and the 0-1 mA load step, typical corner
    make check     # the test command: pytest, then the netlists, the drawn core and signoff on every configuration

The make targets are listed below. `tran`, `noise` and `lvs` take `CORNER=tt|ss_cold|ff_hot`,
`TEMP=0..70` and `VDD=4.75..5.25` (default: the corner's own temperature and supply); anything else stops
with an error that names what is allowed.

| target | what it does and prints |
|---|---|
| make tran | draws the core, then start-up and the load step; the outputs at the three judging instants, outputs_up, the load-step dips and peaks |
| make noise | vreset_uvrms, the .noise of VRESET from 10 Hz to 100 kHz |
| make flow | the trim logic through the stock OpenROAD flow (sky130hd, slow and fast corners) into build/flow; rerun when the RTL or its set-up changes (about 1.5 min on 2 cores) |
| make logic | the trim port's testbench and reset test in Icarus, on the RTL and on the routed gates; prints failures and unknowns |
| make layout | draws ref_core into build/mag (Magic, batch) |
| make lvs | the match of the drawn core (signoff extract), then the dc and noise benches with the core extracted |
| make core-png | doc/ref_core.png from the extracted GDS |
| make crossings | the short benches at 29 crossings of process, passives, supply and temperature (outside CI, about 10 min on 8 cores) |
| make model | the model bench at CORNER: the fit from block runs, then the model against the transistors; prints vreset_err_mv and vcc_err_mv with the model's outputs, then the fitted parameters with their units |
| make sweep | the fit at every corner, then the model over 0-70 C in 1 C steps, 4.75/5.0/5.25 V and 0/1 mA into build/sweep/model_sweep.csv; prints each corner's VRESET and VCC range against its window (outside CI, about 1 min) |
| make plots | the datasheet's PNGs in doc/ from the curve benches at tt, PLOT_SAMPLES (300) mismatch samples and the model sweep; prints the figure each plot shows, each checked against the figure its deck printed (matplotlib from build/venv; about 7 min) |
| make venv | build/venv with the pinned packages of requirements.txt (the tests, plots and model targets call it) |
| make test | pytest of every Python script; prints the count of cases passed |
| make check | make test, then signoff run on every configuration in signoff/ |

While designing, one bench at one corner: `signoff sim signoff/cravix.toml BENCH --corner tt`.

CI (`.ci/run`) installs what it uses: make, awk and python3 with its venv module from Debian where they
are missing, then the pinned Python packages into build/venv (`make venv`, with a throw-away HOME); it
sets FLOW_HOME to /opt/orfs/flow where the environment does not set it; it prints `signoff/pending` and
runs `make check`, which runs the stock OpenROAD flow on the trim logic before sign-off. It needs nothing
from HOME and runs with only the system's bin and sbin folders on PATH.
