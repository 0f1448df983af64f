Cravix datasheet
================

1. Description
--------------

Cravix is a 5 V bias generator for the readout of an intra-oral dental X-ray CMOS image sensor, built on
SKY130 (sky130A) with g5v0d10v5 devices, substrate PNPs, res_high_po resistors and cap_mim_m3_1
capacitors. From one supply AVDD it makes a 2.70 V low-noise pixel-reset supply (VRESET), three 4.20 V
supplies (VCC for row select, VDD for the digital I/O, VCCC for the output amplifiers' bulk bias), a
0.64 V gate reference (VREF) and two 30 uA column sinks (IB0 and IB1). Every output is set by one
reference current IREF = VEB/R1 + dVEB/R2 (5.1 uA at tt).

Scope of this edition: the text, tables and curves below describe the IP before the trim of VRESET, with
R0 one string of 53 units and no trim port, and every figure in them comes from the runs named beside it,
all made on that circuit. The present IP also has a 5-bit trim of R0 (code 0 the untrimmed design),
loaded over a serial port on a 1.8 V supply DVDD; its ports, the trim figures (LSB, steps, range,
settling, serial write) and the whole-circuit figures with the trim in place are in the README, section
2 (``.ci/run`` on a clean clone of 1dd9f2d, 2026-12-25, schematic with the reference core extracted). This
datasheet has not yet been revised to them.

Each regulator forms its reference vr = R x IREF across a string of resistor segments, filters it with
2 MOhm and 50 pF, and closes its loop through a stack of equal PMOS diodes, each in its own n-well with
its body on its own source. VRESET is therefore 2 vr, and VCC, VDD and VCCC are 3 vr each. VDD and VCCC
are copies of the VCC regulator, each with its own reference copy. A folded-cascode error amplifier
drives a PMOS pass device through a source follower, and the 100 nF off-chip reservoir sets the dominant
pole. Each error amplifier also holds its regulator's current limit. Each pass device's n-well follows
the higher of AVDD and the output, and its gate is held off while AVDD is below the output, so a supply
dip draws no current back out of the reservoirs.

The blocks are connected as shown below.

::

    ref_core <--> iref_gen --- pb, pbc (AVDD-referred gate lines) ---> bias_mirror
    PNP 4:4:32    two loop amplifiers,                                   |
    R1 74 units   Kelvin sense, start-up                                 +-- ir_reset --> reg_vreset --> VRESET
    R2 4 units                                                           |    R0 53 units, 2 diodes
    (drawn)                                                              +-- ir_vcc ----> reg_vcc -----> VCC
                                                                         +-- ir_vdd ----> reg_vcc -----> VDD
                                                                         +-- ir_vccc ---> reg_vcc -----> VCCC
                                                                         |    R_VCC 55 units, 3 diodes
                                                                         +-- ib_ea1-4 --> ea_fc x4
                                                                         |    (pass gate, current limit)
                                                                         +-- R3 25 units -------------> VREF
                                                                         +-- 6 units each ------------> IB0, IB1

The reference core (ref_core) is drawn as a common-centroid PNP array with a full ring of dummies and
an interleaved resistor row. It measures 257.2 x 26.9 um (6919 um2) and is shown below.

.. image:: ref_core.png
   :width: 100%

2. Pins
-------

The top level (cravix) has the ports listed below, in the order ``avdd vee vreset vcc vdd vccc vref ib0
ib1``.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - type
     - function
   * - AVDD
     - supply
     - 4.75 to 5.25 V
   * - VEE
     - ground
     - substrate, PNP bases and collectors, every return
   * - VRESET
     - output
     - 2.70 V pixel-reset supply, 0 to 1 mA, 100 nF off chip
   * - VCC
     - output
     - 4.20 V row-select supply, 0 to 1 mA, 100 nF off chip
   * - VDD
     - output
     - 4.20 V digital I/O supply, 0 to 1 mA, 100 nF off chip
   * - VCCC
     - output
     - 4.20 V output-amplifier bulk bias, 0 to 1 mA, 100 nF off chip
   * - VREF
     - output
     - 0.64 V gate reference (R3 x IREF), high impedance, gate loads only
   * - IB0, IB1
     - output
     - 30 uA column sinks, pin at 0.6 to 4.5 V

3. Operating conditions
-----------------------

Every figure in this datasheet holds under the conditions below unless a table gives others.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - min
     - typ
     - max
   * - AVDD (V)
     - 4.75
     - 5.0
     - 5.25
   * - temperature (C)
     - 0
     - 27
     - 70
   * - load on each regulated output, on chip (mA)
     - 0
     -
     - 1
   * - reservoir on each regulated output (nF)
     -
     - 100
     -
   * - reservoir ESR (mOhm)
     - 10
     -
     - 100
   * - bond inductance (nH)
     -
     - 1
     -
   * - IB0 and IB1 pin voltage (V)
     - 0.6
     -
     - 4.5
   * - VREF load (pF)
     -
     - 10
     -

The process corners are tt (5.0 V, 27 C), ss_cold (ss, resistors and capacitors high, 4.75 V, 0 C) and
ff_hot (ff, resistors and capacitors low, 5.25 V, 70 C). Each binding figure is also swept over supply,
temperature, load and ESR at each corner.

4. Runs behind the figures
--------------------------

Every figure below names one of the runs in this table. Runs S, T and Z were made on 2026-12-25 and runs C
and M on 2026-12-24, with ngspice 45 and the SKY130 kit. In every run the reference core is extracted from its layout (capacitance only) and every
other block is the schematic. No figure in sections 5 to 9 comes from the model.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - run
     - command
     - content
   * - S
     - ``make check`` (``signoff run`` of the three configurations in signoff/)
     - every row at tt, ss_cold and ff_hot with its own sweep, and the mismatch rows with 30 fixed-seed samples
   * - C
     - ``make plots``: ``signoff sim signoff/cravix.toml BENCH --corner tt -j 2`` for the benches
       curve_noise, curve_loop and curve_psrr (``--at iload=0,0.001``), curve_step and curve_ib
     - the typical curves of section 7, tt, 27 C, 5.0 V, ESR 10 mOhm
   * - M
     - ``make plots``: ``signoff sim signoff/cravix.toml dc --corner tt -j 2 --samples 300``
     - 300 fixed-seed mismatch samples at 0 and 1 mA, and the nominal dc rows at tt. Made while each
       start-up pull still had 1 MOhm (4 segments, now 8); the pull carries no current here, but the
       added segments change which mismatch draw falls on each device, so run S's samples differ
   * - T
     - ``signoff sim signoff/cravix.toml tran --corner tt``
     - start-up and load step at tt, both ramps, 0 and 70 C, 4.75 and 5.25 V
   * - Z
     - ``signoff sim signoff/cravix.toml zout --corner tt,ss_cold,ff_hot``
     - VRESET's output impedance from 1 Hz to 100 kHz at 0 mA, each corner's own temperature and supply

5. Electrical characteristics
-----------------------------

The table below gives each output over the three corners and the conditions of section 3. Min and max are
the extremes over the corners and their sweeps, and typ is tt at 27 C, 5.0 V and no load unless the
conditions say otherwise. The limit column holds the specification's limit, or the design's own bound
where the row is the project's.

.. list-table::
   :header-rows: 1
   :widths: 22 24 9 9 9 13 6 8

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - unit
     - run
   * - VRESET
     - 4.75-5.25 V, 0-70 C, 0-1 mA
     - 2.6920
     - 2.7175
     - 2.7234
     - 2.619-2.781
     - V
     - S, M
   * - VCC, VDD, VCCC
     - 4.75-5.25 V, 0-70 C, 0-1 mA
     - 4.1889
     - 4.2283
     - 4.2375
     - 4.074-4.326
     - V
     - S, M
   * - VRESET load regulation
     - tt, 0 to 1 mA, 27 C, 4.75/5.25 V
     - 7.1
     -
     - 7.2
     -
     - mV
     - M
   * - VCC load regulation
     - tt, 0 to 1 mA, 27 C, 4.75/5.25 V
     - 10.3
     -
     - 10.6
     -
     - mV
     - M
   * - VRESET output impedance
     - 0 mA, 10 Hz, each corner
     - 265
     - 320
     - 486
     -
     - Ohm
     - Z
   * - VRESET line regulation
     - tt, 4.75 to 5.25 V, 27 C
     -
     - 0.1
     -
     -
     - mV
     - M
   * - VRESET drift (box)
     - 0-70 C, no load
     - 82.8
     -
     - 93.6
     - 50 (stretch, missed)
     - ppm/C
     - S
   * - VRESET noise
     - 10 Hz-100 kHz, tt, 0/27/70 C, 0/1 mA
     - 62.3
     - 64.1
     - 76.8
     - 200 (stretch 100)
     - uVrms
     - S
   * - VRESET supply rejection
     - 1 kHz, 0/1 mA, 0/70 C, 4.75/5.25 V
     - 53.1
     - 55.9
     - 56.6
     - at least 45
     - dB
     - S, C
   * - VRESET phase margin
     - 0/1 mA, ESR 10/100 mOhm, 0/70 C, 4.75/5.25 V
     - 53.5
     - 57.8 (1 mA)
     - 90.0
     - at least 45
     - deg
     - S, C
   * - VCC, VDD, VCCC phase margin
     - same
     - 63.1
     - 67.6 (1 mA)
     - 90.0
     - at least 45
     - deg
     - S, C
   * - reference loop margin
     - each loop, 0/70 C, 4.75/5.25 V
     - 56.0
     -
     - 69.6
     - at least 45
     - deg
     - S
   * - VREF
     - all corners
     - 0.635
     - 0.640
     - 0.640
     - reported
     - V
     - S
   * - IB0, IB1
     - pin at 2.5 V
     - 27.5
     - 30.7
     - 34.6
     - reported
     - uA
     - S
   * - IB0, IB1 change
     - pin 0.6 to 4.5 V, 0/70 C, 4.75/5.25 V
     - 0.050
     - 0.051
     - 0.055
     - at most 2
     - %
     - S, C
   * - quiescent current
     - tt, no load, IB0 and IB1 excluded
     -
     - 136.0
     -
     - at most 150 (budget 140)
     - uA
     - S
   * - VRESET sigma, mismatch
     - tt, 0 mA
     -
     - 13.2
     -
     - reported
     - mV
     - M
   * - VCC sigma, mismatch
     - tt, 0 mA
     -
     - 20.8
     -
     - reported
     - mV
     - M
   * - VDD, VCCC sigma, mismatch
     - tt, 0 mA
     -
     - 21.1, 20.9
     -
     - reported
     - mV
     - M
   * - reference core area
     - drawn
     -
     - 6919
     -
     - reported
     - um2
     - S

The typical noise is the deck's own integral at 0 mA (64.1 uVrms, 73.3 uVrms at 1 mA). Load regulation
is the change of the dc operating point from 0 to 1 mA. It is set by the pass gate's swing from a few
uA to 1 mA divided by the error amplifier's gain (about 40 dB), so VCC, with three diodes, moves about
1.5 times as far as VRESET. Most of it is spent in the first tens of uA, where the pass device's gm is
small: VRESET's output impedance at 10 Hz with no load is 320 Ohm at tt, 486 Ohm at ss_cold and 265 Ohm
at ff_hot, and 315, 465 and 262 Ohm at 1 kHz (run Z; Design review of the Cravix plan, S3). VDD and VCCC
are the VCC design and share its figures.

The one-die accuracy (worst corner error plus 3 sigma of mismatch) is 60.6 mV for VRESET and 89.9, 85.7
and 95.6 mV for VCC, VDD and VCCC against 81 mV and 126 mV (run S). Over the 17 crossings that
crossings.toml judges, mean - 3 sigma stays at or above 2.6381 V for VRESET and 4.1051 V for the 4.2 V
outputs (both at sf with high passives, 0 C, 4.75 V, 1 mA; VCCC), and the worst crossing error plus
3 sigma is 65.8 mV for VRESET and 102.2 mV for VCCC (run S, crossings.toml).

6. Output short circuit and current limit
-----------------------------------------

Each error amplifier carries its regulator's current limit. A sense device of 1/800 of the pass device
drives 487 kOhm, and once its node rises about 1.3 V above the amplifier's output a follower lifts the
pass gate. The limit is invisible from 0 to 1 mA. The table below gives the short-bench figures (run S,
every corner, 0 and 70 C, 4.75 and 5.25 V). Its bounds are the design's own.

.. list-table::
   :header-rows: 1
   :widths: 44 20 16 20

   * - figure
     - worst
     - bound
     - where
   * - current out of one pin forced to 0 V
     - 8.88 mA
     - at most 10 mA
     - ff_hot, 70 C, 5.25 V
   * - current out of VRESET and VCC forced to 0 V together
     - 17.6 mA
     - at most 20 mA
     - ff_hot, 70 C, 5.25 V
   * - current out of all four regulated pins forced to 0 V together
     - 35.0 mA
     - at most 40 mA
     - ff_hot, 70 C, 5.25 V
   * - current at 90% of nominal output
     - 3.54 mA
     - at least 3 mA
     - VCC, VDD, VCCC, tt, 0 C, 4.75 V
   * - load at which the output has fallen 1%
     - 2.98 mA
     - at least 2 mA
     - VCC, VDD, VCCC, ff_hot, 0 C, 4.75 V
   * - output within 1% 400 us after a 200 us short
     - recovered
     - recovered
     - every condition
   * - phase margin of the limit loop
     - 80.1 deg
     - at least 45 deg
     - VCC, VDD, VCCC, ff_hot, 0 C, 5.25 V

The limit acts on forward current only. When AVDD dips below an output, the dip sense turns the pass
device off and moves its n-well to the output, so almost nothing flows back into the supply (section 8).

7. Typical curves
-----------------

The curves below are from run C at tt, 27 C and 5.0 V, with ESR 10 mOhm, on transistors with the
reference core extracted. Each plot names its command and date in its footer. ``make plots`` remakes
them, and benches/plots.py cross-checks each curve against the figure that its deck printed. The figures
in this section are those that plots.py printed for the curves.

The VRESET noise falls with frequency until the vr filter (about 1.6 kHz) takes over; above the loop's
crossover the reservoir no longer filters the output. The integrals from 10 Hz to 100 kHz are 64.2 uVrms
at 0 mA and 73.4 uVrms at 1 mA.

.. image:: noise_vreset.png
   :width: 100%

Both regulator loops cross over at 4.94 kHz (VRESET) and 4.25 kHz (VCC) with 89.9 deg at no load, where
the pass device's gm is small. At 1 mA they cross at 658 kHz with 57.8 deg (VRESET) and 434 kHz with
67.6 deg (VCC). VDD and VCCC are the VCC design.

.. image:: loop_gain.png
   :width: 100%

When the loads step from 0 to 1 mA with 1 us edges, VRESET dips by 7.47 mV and settles 7.11 mV lower,
and VCC dips by 10.58 mV and settles 10.45 mV lower, so the step is almost all load regulation. When the
loads are removed, the outputs return to within 10% of the change in 22 us (VRESET) and 27 us (VCC)
without overshoot. The tran bench gives a dip of 7.32 mV for VRESET and 10.28 mV for VCC at tt (run T).

.. image:: load_step.png
   :width: 100%

VRESET supply rejection is 55.9 dB at 1 kHz with no load and 55.4 dB at 1 mA.

.. image:: psrr_vreset.png
   :width: 100%

IB0 and IB1 are 30.71 uA with the pin at 2.5 V and change by 0.051% from 0.6 to 4.5 V.

.. image:: ib_pin.png
   :width: 100%

8. Start-up and supply transients
---------------------------------

With no bias the error amplifiers hold every pass gate at AVDD, so no regulated output rises ahead of
its reference. The reference generator has its own start-up: while the reference is off it pulls the gate
lines pb and pbc down, each through 2 MOhm, so the pull never exceeds about 2.5 uA, and it lets go once
amplifier P carries current, which is a copy of the reference's own current. After a 1 us and after a
1 ms supply ramp, all seven outputs are in their windows 1 ms after the ramp ends and 100 us after each
edge of the 0 to 1 mA load step, at every corner, at 0 and 70 C and at 4.75 and 5.25 V (run S, rows
function, function_all and startup). The vr filters set how quickly the regulated outputs settle,
because the reference charges 50 pF through 2 MOhm.

The rows below are the design's own (run S, every corner, 0 and 70 C). The powerup bench ramps AVDD from
0 V to the corner's supply in 1 us, 100 us or 20 ms, straight or pausing 1 ms at 3.0, 3.5, 4.0 or 4.5 V.
The dip bench drops AVDD in 1 us to 0 V (a hot-unplugged cable) or to 3 V for 100 us. The linestep bench
steps AVDD between 4.75 and 5.25 V in 1 us.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - figure
     - worst
     - bound
     - where
   * - highest VREF through a supply ramp
     - 0.641 V
     - at most 0.715 V
     - ss_cold, 70 C, 1 us ramp, pause at 3.0 V
   * - highest IB0 and IB1 through a supply ramp
     - 36.5 uA
     - at most 37.5 uA
     - ff_hot, 0 C, 1 us ramp, pause at 3.0 V (settled: 35.9 uA)
   * - outputs in their windows 1 ms after the ramp
     - 7 of 7
     - 7 of 7
     - every ramp and pause
   * - forward bias of a junction beside the pass devices in a dip
     - 0.181 V
     - at most 0.3 V
     - ss_cold, 70 C, AVDD to 0 V
   * - current back into AVDD in a dip
     - 0.754 mA
     - at most 1 mA
     - ss_cold, 70 C, AVDD to 0 V
   * - outputs in their windows 1 ms after a dip
     - 7 of 7
     - 7 of 7
     - every corner, both dips
   * - VREF move on a 1 us step between 4.75 and 5.25 V
     - 0.71 mV
     - at most 1 mV
     - ff_hot, 70 C
   * - IB0 and IB1 move on the same step
     - 0.39%
     - at most 0.5%
     - ss_cold, 0 C

In a dip each pass device's n-well moves from AVDD to the output and the pass gate is held at the well,
so no junction beside the pass devices conducts and the pass devices stay off. The current back into
AVDD flows only during the 1 us falling edge: it is the displacement current of the capacitance on AVDD,
and once AVDD is down, only the well resistors (1 MOhm each) pass current, about 4 uA a regulator. pb
and pbc carry 20 pF and 5 pF to AVDD, so they ride a supply step; VREF carries 200 pF to VEE beside R3
(a 25 us pole), the sinks' gates are fed through 1 MOhm and their cascode gate ncb carries 40 pF, so
what is left on pb for a few us is averaged.

9. Mismatch and the reference paper
-----------------------------------

Run M gives the spread of VRESET and VCC over 300 fixed-seed mismatch samples at tt (27 C, 5.0 V),
shown below at no load with the specification's windows and the mean +- 3 sigma.

.. image:: mismatch_hist.png
   :width: 100%

The table below compares these runs with the measured spread of the chips in the reference paper (A
DC-DC converter (bias circuit) for intra-oral CMOS X-ray image sensors, Section III, Table 4).

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - source
     - samples
     - VRESET mean (V)
     - VRESET sigma (mV)
     - VCC mean (V)
     - VCC sigma (mV)
   * - reference paper, measured chips
     - 160 (VRESET), 123 (VCC)
     - 2.698
     - 11
     - 4.217
     - 15
   * - run M, tt, 0 mA
     - 300
     - 2.7166
     - 13.2
     - 4.2255
     - 20.8
   * - run M, tt, 1 mA
     - 300
     - 2.7095
     - 13.3
     - 4.2151
     - 20.9
   * - run S, tt, rows vreset_sigma and vcc_sigma
     - 30
     -
     - 12.4
     -
     - 17.4

The paper's sigma covers every source of spread between its chips, while run M holds mismatch alone at
one process corner. The process corners are judged separately (section 5). With 300 samples the VRESET
sigma is 20% above the paper's 11 mV, and the VCC sigma is 39% above its 15 mV. Because both outputs come
from one IREF, VCC spreads about 1.5 times as far as VRESET (three diodes against two), and run M gives
1.6. The paper's ratio is 1.4. Mean +- 3 sigma at tt spans 2.6769-2.7563 V for VRESET and
4.1630-4.2880 V for VCC at no load, inside both windows.

10. Model
---------

model/cravix.va is a DC model of the whole IP in Verilog-A (OpenVAF). It carries IREF as the VEB term
over R1 plus the PTAT term over R2, the resistor unit's temperature law, each regulator's reference with
its error amplifier's offset and finite loop gain, the diode-stack ratio, the output resistance under
load, VREF and the IB sinks. model/fit.py takes every parameter from block runs at the run's corner
(Cravix design notes, section 1.8). Two runs give the figures of this section. Both were made on
2026-12-24 with the reference core extracted and every other block as the schematic, before VDD, VCCC
and the S1-S4 changes, and neither enters sections 5 to 9. Against the present circuit, run S holds the
model within 0.17-0.23 mV of the transistors (row model_vreset) and its own VRESET at 2.7041-2.7175 V
(row model_vreset_centre). The model has no VDD or VCCC yet.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - run
     - command
     - content
   * - D
     - ``signoff sim signoff/cravix.toml model --corner tt``, then ``ss_cold`` and ``ff_hot``
     - the fit, then the model and the transistors at 0, 27 and 70 C, 4.75 and 5.25 V, 0 and 1 mA
   * - W
     - ``make sweep`` (``signoff sim signoff/cravix.toml model_sweep --corner tt,ss_cold,ff_hot``)
     - the fit at each corner, then the model alone over 0 to 70 C in 1 C steps, at 4.75, 5.0 and
       5.25 V, and at 0 and 1 mA

The table below compares the model with the transistors (run D). vreset_err_mv is the largest VRESET
difference over the twelve conditions, judged by the row model_vreset against 10 mV. The model's own
outputs are given at the corner's temperature and supply with no load.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 13 13 13 13

   * - corner
     - vreset_err_mv (limit 10)
     - vcc_err_mv
     - VRESET (V)
     - VCC (V)
     - VREF (V)
     - IB0 (uA)
   * - tt (27 C, 5.0 V)
     - 0.20
     - 0.41
     - 2.7162
     - 4.2262
     - 0.6397
     - 30.71
   * - ss_cold (0 C, 4.75 V)
     - 0.23
     - 0.44
     - 2.7086
     - 4.2146
     - 0.6389
     - 27.51
   * - ff_hot (70 C, 5.25 V)
     - 0.18
     - 0.37
     - 2.7012
     - 4.2023
     - 0.6347
     - 34.63

Rounded to 0.1 uA, the model's IB0 equals the IB0 and IB1 figures of section 5 (27.5, 30.7 and
34.6 uA). The next table gives the extremes of the model sweep (run W) at each corner, over
0 to 70 C, 4.75 to 5.25 V and 0 to 1 mA.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - VRESET (V), window 2.619-2.781
     - VCC (V), window 4.074-4.326
     - VREF (V)
   * - tt
     - 2.6948-2.7180
     - 4.1938-4.2290
     - 0.6368-0.6399
   * - ss_cold
     - 2.7015-2.7260
     - 4.2044-4.2416
     - 0.6389-0.6423
   * - ff_hot
     - 2.6889-2.7111
     - 4.1843-4.2180
     - 0.6346-0.6378

Every corner lies inside both windows over the whole sweep. The plot below is run W. Each band spans
supply and load, and each line is 5.0 V with no load. Both outputs bow over temperature, with the
highest point near 40 C. The transistors bow in the same way, which sets the drift figure of section
5; the Cravix design notes (section 3) give its cause.

.. image:: vout_temp_model.png
   :width: 100%
