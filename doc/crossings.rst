Cravix crossings record
=======================

1. Conditions
-------------

The locked corners pair slow devices with high passives (ss_cold) and fast devices with low
passives (ff_hot). The specification's ranges allow every process corner with either passive
corner, any supply from 4.75 to 5.25 V and any temperature from 0 to 70 C, so the crossings pair
them the other way round and add the mixed device corners sf (slow NMOS, fast PMOS) and fs. Each
block's shortest bench, the start-up, the supply rejection and the dc bench with 30 fixed-seed
mismatch samples were run once at each crossing, outside CI.

The crossings are listed in the table below. "low" and "high" set the kit's resistor and capacitor
corners together.

================  =======  ===========  ========  ========
corner            process  res and cap  temp (C)  AVDD (V)
================  =======  ===========  ========  ========
ss_low_0c_4v75    ss       low          0         4.75    
ss_low_0c_5v25    ss       low          0         5.25    
ss_low_70c_4v75   ss       low          70        4.75    
ff_high_70c_4v75  ff       high         70        4.75    
ff_high_0c_4v75   ff       high         0         4.75    
sf_0c_4v75        sf       typical      0         4.75    
sf_0c_5v25        sf       typical      0         5.25    
sf_70c_4v75       sf       typical      70        4.75    
sf_70c_5v25       sf       typical      70        5.25    
fs_0c_4v75        fs       typical      0         4.75    
fs_0c_5v25        fs       typical      0         5.25    
fs_70c_4v75       fs       typical      70        4.75    
fs_70c_5v25       fs       typical      70        5.25    
sf_low_0c_4v75    sf       low          0         4.75    
sf_low_0c_5v25    sf       low          0         5.25    
sf_low_70c_4v75   sf       low          70        4.75    
sf_low_70c_5v25   sf       low          70        5.25    
sf_high_0c_4v75   sf       high         0         4.75    
sf_high_0c_5v25   sf       high         0         5.25    
sf_high_70c_4v75  sf       high         70        4.75    
sf_high_70c_5v25  sf       high         70        5.25    
fs_low_0c_4v75    fs       low          0         4.75    
fs_low_0c_5v25    fs       low          0         5.25    
fs_low_70c_4v75   fs       low          70        4.75    
fs_low_70c_5v25   fs       low          70        5.25    
fs_high_0c_4v75   fs       high         0         4.75    
fs_high_0c_5v25   fs       high         0         5.25    
fs_high_70c_4v75  fs       high         70        4.75    
fs_high_70c_5v25  fs       high         70        5.25    
================  =======  ===========  ========  ========

2. Run
------

Every figure in sections 3 to 7 is from ``make crossings`` on 2026-12-24, which runs
``signoff run signoff/sweep/crossings_sweep.toml -j 8``. The reference core is extracted from its
layout (capacitance only) and every other block is the schematic. The netlists are those of the commit
that sets the bias branch diode xnb2 to W=3 in bias_mirror. The run took 9.0 min on 8 cores and ended
``SIGNOFF PASS``. Section 8 records the cases that earlier runs met and how each was closed.

3. Reference generator
----------------------

The reference generator (ref_core and iref_gen, bench blk_ref, one output-setting copy into R0)
gives the figures below. vr is R0 times the copy's current, and the start-up column is met when
IREF is within 5% 1 ms after a 1 us and after a 1 ms supply ramp.

================  =========  ======  ==========  ==========  ==============  ========
corner            IREF (uA)  vr (V)  PM A (deg)  PM P (deg)  IREF PSR (%/V)  start-up
================  =========  ======  ==========  ==========  ==============  ========
ss_low_0c_4v75    6.117      1.3556  60.9        68.1        0.005           yes
ss_low_0c_5v25    6.117      1.3555  61.0        68.1        0.047           yes
ss_low_70c_4v75   5.913      1.3571  68.3        72.3        0.006           yes
ff_high_70c_4v75  4.324      1.3440  71.4        74.9        0.021           yes
ff_high_0c_4v75   4.480      1.3446  63.9        70.8        0.018           yes
sf_0c_4v75        5.130      1.3427  62.4        69.6        0.010           yes
sf_0c_5v25        5.129      1.3424  62.4        69.6        0.076           yes
sf_70c_4v75       4.954      1.3428  69.8        73.7        0.012           yes
sf_70c_5v25       4.953      1.3425  69.8        73.8        0.087           yes
fs_0c_4v75        5.179      1.3554  62.5        69.2        0.011           yes
fs_0c_5v25        5.178      1.3551  62.5        69.3        0.074           yes
fs_70c_4v75       5.004      1.3563  69.9        73.4        0.011           yes
fs_70c_5v25       5.003      1.3560  70.0        73.4        0.080           yes
sf_low_0c_4v75    6.016      1.3436  60.9        68.5        0.006           yes
sf_low_0c_5v25    6.016      1.3435  60.9        68.5        0.055           yes
sf_low_70c_4v75   5.810      1.3439  68.2        72.7        0.007           yes
sf_low_70c_5v25   5.810      1.3437  68.3        72.7        0.062           yes
sf_high_0c_4v75   4.507      1.3423  63.9        70.8        0.015           yes
sf_high_0c_5v25   4.506      1.3419  63.9        70.8        0.095           yes
sf_high_70c_4v75  4.352      1.3424  71.3        74.8        0.019           yes
sf_high_70c_5v25  4.351      1.3420  71.3        74.9        0.111           yes
fs_low_0c_4v75    6.072      1.3561  60.9        68.1        0.007           yes
fs_low_0c_5v25    6.072      1.3559  61.0        68.1        0.054           yes
fs_low_70c_4v75   5.867      1.3570  68.4        72.4        0.007           yes
fs_low_70c_5v25   5.867      1.3569  68.4        72.4        0.056           yes
fs_high_0c_4v75   4.551      1.3551  64.0        70.4        0.016           yes
fs_high_0c_5v25   4.550      1.3548  64.1        70.4        0.092           yes
fs_high_70c_4v75  4.397      1.3561  71.4        74.5        0.017           yes
fs_high_70c_5v25  4.396      1.3558  71.5        74.5        0.104           yes
================  =========  ======  ==========  ==========  ==============  ========


Both loops hold at least 60.9 deg and both start-ups are met at every crossing. vr lies between
1.3419 V and 1.3571 V. The supply sensitivity of IREF at 1 kHz rises about tenfold from 4.75 V to
5.25 V and passes the architecture's 0.1 %/V budget at sf and fs with high passives, 70 C, 5.25 V (a
stretch row). The row it serves, vreset_psrr, is met at every crossing (section 5).

4. Regulators
-------------

The regulator bench (reg_vreset and reg_vcc, each with its own ea_fc, fed by bench currents that
follow the resistor corner) gives the figures below, each the lowest over 0 and 1 mA and ESR 10 and
100 mOhm. T10 is the real part of the return ratio at 10 Hz.

================  ==============  ===========  ==========  ==========  ==========  ==========  =========
corner            VRESET min (V)  VCC min (V)  PM R (deg)  PM C (deg)  T10 R (dB)  T10 C (dB)  PSRR (dB)
================  ==============  ===========  ==========  ==========  ==========  ==========  =========
ss_low_0c_4v75    2.6899          4.1862       65.0        73.8        43.2        42.8        58.9
ss_low_0c_5v25    2.6904          4.1873       64.7        72.8        43.3        42.9        60.2
ss_low_70c_4v75   2.6936          4.1915       68.6        76.5        44.2        43.0        58.1
ff_high_70c_4v75  2.7008          4.2023       56.5        66.9        47.4        46.0        59.1
ff_high_0c_4v75   2.6964          4.1960       52.6        63.2        47.8        46.9        59.8
sf_0c_4v75        2.6893          4.1853       58.7        68.7        40.8        40.8        58.5
sf_0c_5v25        2.6898          4.1864       58.4        67.5        40.9        40.8        59.6
sf_70c_4v75       2.6928          4.1903       62.6        72.0        42.9        41.9        57.7
sf_70c_5v25       2.6935          4.1916       62.3        71.0        42.9        42.0        58.7
fs_0c_4v75        2.6973          4.1974       58.0        68.2        48.9        47.8        60.4
fs_0c_5v25        2.6977          4.1982       57.9        67.1        48.8        48.0        62.8
fs_70c_4v75       2.7020          4.2040       62.0        71.6        48.0        46.6        59.6
fs_70c_5v25       2.7024          4.2050       62.0        70.7        47.9        46.7        58.7
sf_low_0c_4v75    2.6889          4.1847       64.2        73.2        40.6        40.6        58.4
sf_low_0c_5v25    2.6894          4.1858       63.9        72.2        40.7        40.7        59.3
sf_low_70c_4v75   2.6925          4.1897       67.8        76.0        42.8        41.8        57.7
sf_low_70c_5v25   2.6931          4.1910       67.6        75.1        42.8        41.8        58.4
sf_high_0c_4v75   2.6896          4.1858       54.1        64.4        41.0        40.9        58.5
sf_high_0c_5v25   2.6901          4.1869       53.7        63.2        41.0        41.0        59.9
sf_high_70c_4v75  2.6931          4.1908       58.0        68.1        43.1        42.0        57.8
sf_high_70c_5v25  2.6937          4.1920       57.7        67.0        43.0        42.1        58.9
fs_low_0c_4v75    2.6970          4.1969       63.6        72.8        48.7        47.6        60.2
fs_low_0c_5v25    2.6974          4.1978       63.5        71.9        48.7        47.8        61.9
fs_low_70c_4v75   2.7017          4.2036       67.3        75.6        47.9        46.4        59.3
fs_low_70c_5v25   2.7022          4.2046       67.3        74.9        47.7        46.6        58.1
fs_high_0c_4v75   2.6975          4.1977       53.4        63.9        49.0        47.9        60.6
fs_high_0c_5v25   2.6979          4.1986       53.2        62.8        49.0        48.1        63.5
fs_high_70c_4v75  2.7022          4.2044       57.3        67.7        48.1        46.7        59.8
fs_high_70c_5v25  2.7026          4.2053       57.4        66.7        47.9        46.8        59.2
================  ==============  ===========  ==========  ==========  ==========  ==========  =========


Every row is met. The least DC loop gain is 40.6 dB (VRESET, sf with low passives, 0 C, 0 mA) against
the architecture's 40 dB (VCC the same), and the least margin 52.6 deg (VRESET, ff with high passives,
0 C, 1 mA).

5. Bias mirror and column sinks
-------------------------------

The bias-mirror bench (bias_mirror with a stand-in that copies iref_gen's gate-line devices, its
reference following the resistor corner) gives the figures below. The knee is the pin voltage at
which IB0 is 0.5% below its value at 2.5 V.

================  =============  ========  ==============  ==============  ========
corner            ir_reset (uA)  VREF (V)  IB0 change (%)  IB1 change (%)  knee (V)
================  =============  ========  ==============  ==============  ========
ss_low_0c_4v75    5.978          0.6250    0.047           0.047           0.346
ss_low_0c_5v25    5.978          0.6252    0.046           0.046           0.346
ss_low_70c_4v75   5.773          0.6249    0.047           0.047           0.399
ff_high_70c_4v75  4.262          0.6250    0.054           0.054           0.360
ff_high_0c_4v75   4.414          0.6250    0.063           0.063           0.314
sf_0c_4v75        5.062          0.6250    0.054           0.054           0.330
sf_0c_5v25        5.062          0.6253    0.053           0.053           0.330
sf_70c_4v75       4.888          0.6250    0.048           0.048           0.378
sf_70c_5v25       4.888          0.6252    0.048           0.048           0.379
fs_0c_4v75        5.062          0.6250    0.055           0.055           0.326
fs_0c_5v25        5.062          0.6253    0.054           0.054           0.326
fs_70c_4v75       4.888          0.6250    0.051           0.051           0.375
fs_70c_5v25       4.888          0.6252    0.051           0.051           0.375
sf_low_0c_4v75    5.932          0.6250    0.046           0.046           0.348
sf_low_0c_5v25    5.932          0.6252    0.046           0.046           0.348
sf_low_70c_4v75   5.728          0.6249    0.045           0.045           0.399
sf_low_70c_5v25   5.728          0.6251    0.045           0.045           0.399
sf_high_0c_4v75   4.449          0.6250    0.062           0.062           0.317
sf_high_0c_5v25   4.449          0.6254    0.061           0.061           0.317
sf_high_70c_4v75  4.295          0.6250    0.053           0.053           0.363
sf_high_70c_5v25  4.296          0.6252    0.053           0.053           0.363
fs_low_0c_4v75    5.932          0.6250    0.049           0.049           0.343
fs_low_0c_5v25    5.932          0.6252    0.048           0.048           0.343
fs_low_70c_4v75   5.728          0.6249    0.048           0.048           0.395
fs_low_70c_5v25   5.728          0.6251    0.048           0.048           0.396
fs_high_0c_4v75   4.449          0.6250    0.062           0.062           0.313
fs_high_0c_5v25   4.449          0.6254    0.061           0.061           0.313
fs_high_70c_4v75  4.295          0.6250    0.055           0.055           0.359
fs_high_70c_5v25  4.296          0.6253    0.054           0.054           0.360
================  =============  ========  ==============  ==============  ========


The whole circuit gives the column-sink, start-up and supply-rejection figures below (benches ib,
tran with 1 us and 1 ms supply ramps, psrr at 1 kHz at 0 and 1 mA). "up" is the number of the five
outputs in their windows after the ramp and through the 0-1 mA load step.

================  ========  ==============  ==============  ===============  =============
corner            IB0 (uA)  IB0 change (%)  IB1 change (%)  up (both ramps)  PSRR min (dB)
================  ========  ==============  ==============  ===============  =============
ss_low_0c_4v75    36.71     0.048           0.048           5                55.1
ss_low_0c_5v25    36.71     0.047           0.047           5                58.5
ss_low_70c_4v75   35.48     0.049           0.049           5                54.3
ff_high_70c_4v75  25.95     0.055           0.055           5                55.0
ff_high_0c_4v75   26.89     0.063           0.063           5                55.6
sf_0c_4v75        30.79     0.055           0.055           5                54.8
sf_0c_5v25        30.78     0.054           0.054           5                56.1
sf_70c_4v75       29.73     0.050           0.050           5                54.3
sf_70c_5v25       29.73     0.049           0.049           5                55.0
fs_0c_4v75        31.08     0.056           0.056           5                56.2
fs_0c_5v25        31.07     0.055           0.055           5                56.5
fs_70c_4v75       30.03     0.052           0.052           5                55.4
fs_70c_5v25       30.02     0.052           0.052           5                55.3
sf_low_0c_4v75    36.10     0.047           0.047           5                55.0
sf_low_0c_5v25    36.10     0.047           0.047           5                58.0
sf_low_70c_4v75   34.87     0.047           0.047           5                54.3
sf_low_70c_5v25   34.87     0.047           0.047           5                57.0
sf_high_0c_4v75   27.05     0.063           0.063           5                54.6
sf_high_0c_5v25   27.05     0.062           0.062           5                54.7
sf_high_70c_4v75  26.12     0.054           0.054           5                54.1
sf_high_70c_5v25  26.12     0.054           0.054           5                53.4
fs_low_0c_4v75    36.44     0.049           0.049           5                56.2
fs_low_0c_5v25    36.44     0.049           0.049           5                58.8
fs_low_70c_4v75   35.21     0.051           0.051           5                55.3
fs_low_70c_5v25   35.21     0.050           0.050           5                57.1
fs_high_0c_4v75   27.31     0.062           0.062           5                56.0
fs_high_0c_5v25   27.30     0.062           0.062           5                55.0
fs_high_70c_4v75  26.39     0.055           0.055           5                55.4
fs_high_70c_5v25  26.38     0.055           0.055           5                53.8
================  ========  ==============  ==============  ===============  =============


All five outputs come up after both ramps at every crossing, IB0 and IB1 change by at most 0.064%
over the pin range, and supply rejection is at least 53.4 dB.

6. VRESET and VCC with mismatch
-------------------------------

The dc bench gives the nominal outputs and the sigma and mean +- 3 sigma of 30 fixed-seed mismatch
samples below, at 0 and 1 mA. The windows are 2.619-2.781 V (VRESET) and 4.074-4.326 V (VCC).

================  ==  ==========  ==========  ========  ========  =======  ==========  ========  ========
corner            mA  VRESET (V)  sigma (mV)  -3 sigma  +3 sigma  VCC (V)  sigma (mV)  -3 sigma  +3 sigma
================  ==  ==========  ==========  ========  ========  =======  ==========  ========  ========
ss_low_0c_4v75    0   2.7102      10.9        2.6772    2.7427    4.2172   17.3        4.1636    4.2674
ss_low_0c_4v75    1   2.7028      11.0        2.6697    2.7355    4.2063   17.4        4.1523    4.2569
ss_low_0c_5v25    0   2.7106      10.9        2.6776    2.7431    4.2178   17.3        4.1642    4.2680
ss_low_0c_5v25    1   2.7032      11.0        2.6701    2.7359    4.2072   17.4        4.1532    4.2578
ss_low_70c_4v75   0   2.7193      10.5        2.6871    2.7500    4.2308   16.6        4.1788    4.2782
ss_low_70c_4v75   1   2.7098      10.5        2.6775    2.7408    4.2167   16.7        4.1644    4.2646
ff_high_70c_4v75  0   2.6989      11.6        2.6636    2.7333    4.1988   18.2        4.1419    4.2513
ff_high_70c_4v75  1   2.6908      11.7        2.6554    2.7253    4.1866   18.4        4.1294    4.2395
ff_high_0c_4v75   0   2.6935      12.2        2.6570    2.7301    4.1910   19.2        4.1317    4.2469
ff_high_0c_4v75   1   2.6873      12.2        2.6506    2.7240    4.1817   19.3        4.1221    4.2380
sf_0c_4v75        0   2.6838      11.5        2.6492    2.7180    4.1760   18.0        4.1203    4.2281
sf_0c_4v75        1   2.6763      11.5        2.6415    2.7108    4.1652   18.1        4.1089    4.2176
sf_0c_5v25        0   2.6840      11.5        2.6494    2.7182    4.1764   18.0        4.1206    4.2283
sf_0c_5v25        1   2.6766      11.5        2.6418    2.7110    4.1657   18.1        4.1096    4.2181
sf_70c_4v75       0   2.6898      11.0        2.6561    2.7221    4.1848   17.2        4.1309    4.2340
sf_70c_4v75       1   2.6804      11.1        2.6465    2.7130    4.1710   17.3        4.1166    4.2206
sf_70c_5v25       0   2.6900      11.0        2.6563    2.7223    4.1852   17.2        4.1313    4.2343
sf_70c_5v25       1   2.6806      11.1        2.6468    2.7132    4.1716   17.3        4.1172    4.2212
fs_0c_4v75        0   2.7160      11.7        2.6810    2.7510    4.2260   18.5        4.1688    4.2800
fs_0c_4v75        1   2.7098      11.7        2.6746    2.7449    4.2167   18.6        4.1592    4.2710
fs_0c_5v25        0   2.7161      11.7        2.6811    2.7510    4.2262   18.5        4.1690    4.2801
fs_0c_5v25        1   2.7098      11.7        2.6747    2.7449    4.2170   18.6        4.1595    4.2713
fs_70c_4v75       0   2.7247      11.1        2.6907    2.7575    4.2388   17.6        4.1838    4.2895
fs_70c_4v75       1   2.7164      11.2        2.6823    2.7494    4.2264   17.7        4.1712    4.2775
fs_70c_5v25       0   2.7248      11.1        2.6909    2.7577    4.2391   17.6        4.1842    4.2897
fs_70c_5v25       1   2.7165      11.2        2.6824    2.7495    4.2269   17.7        4.1716    4.2779
sf_low_0c_4v75    0   2.6852      10.9        2.6521    2.7176    4.1783   17.0        4.1252    4.2275
sf_low_0c_4v75    1   2.6776      11.0        2.6443    2.7102    4.1671   17.2        4.1136    4.2167
sf_low_0c_5v25    0   2.6856      10.9        2.6525    2.7179    4.1789   17.0        4.1258    4.2280
sf_low_0c_5v25    1   2.6780      11.0        2.6447    2.7106    4.1680   17.2        4.1145    4.2176
sf_low_70c_4v75   0   2.6915      10.5        2.6591    2.7222    4.1875   16.4        4.1359    4.2342
sf_low_70c_4v75   1   2.6819      10.6        2.6493    2.7128    4.1733   16.5        4.1213    4.2204
sf_low_70c_5v25   0   2.6919      10.5        2.6595    2.7225    4.1881   16.4        4.1366    4.2348
sf_low_70c_5v25   1   2.6823      10.6        2.6498    2.7132    4.1742   16.5        4.1222    4.2214
sf_high_0c_4v75   0   2.6833      12.0        2.6472    2.7192    4.1752   18.8        4.1170    4.2298
sf_high_0c_4v75   1   2.6760      12.1        2.6397    2.7121    4.1645   19.0        4.1058    4.2196
sf_high_0c_5v25   0   2.6833      12.0        2.6472    2.7192    4.1753   18.8        4.1171    4.2298
sf_high_0c_5v25   1   2.6760      12.1        2.6398    2.7122    4.1649   18.9        4.1062    4.2199
sf_high_70c_4v75  0   2.6893      11.5        2.6543    2.7231    4.1840   17.9        4.1280    4.2355
sf_high_70c_4v75  1   2.6800      11.5        2.6449    2.7141    4.1704   18.1        4.1139    4.2224
sf_high_70c_5v25  0   2.6892      11.5        2.6543    2.7231    4.1841   17.9        4.1280    4.2355
sf_high_70c_5v25  1   2.6801      11.5        2.6449    2.7142    4.1707   18.1        4.1142    4.2226
fs_low_0c_4v75    0   2.7172      11.1        2.6838    2.7502    4.2279   17.6        4.1735    4.2789
fs_low_0c_4v75    1   2.7108      11.1        2.6773    2.7440    4.2183   17.7        4.1636    4.2696
fs_low_0c_5v25    0   2.7174      11.1        2.6841    2.7504    4.2283   17.6        4.1739    4.2793
fs_low_0c_5v25    1   2.7110      11.1        2.6775    2.7442    4.2189   17.7        4.1643    4.2702
fs_low_70c_4v75   0   2.7259      10.6        2.6934    2.7570    4.2407   16.8        4.1882    4.2887
fs_low_70c_4v75   1   2.7174      10.7        2.6848    2.7487    4.2280   16.9        4.1752    4.2765
fs_low_70c_5v25   0   2.7262      10.6        2.6937    2.7573    4.2413   16.8        4.1888    4.2894
fs_low_70c_5v25   1   2.7177      10.6        2.6851    2.7490    4.2288   16.9        4.1760    4.2772
fs_high_0c_4v75   0   2.7158      12.2        2.6792    2.7526    4.2257   19.4        4.1659    4.2823
fs_high_0c_4v75   1   2.7096      12.3        2.6729    2.7466    4.2165   19.5        4.1564    4.2735
fs_high_0c_5v25   0   2.7157      12.2        2.6792    2.7524    4.2256   19.4        4.1659    4.2822
fs_high_0c_5v25   1   2.7096      12.3        2.6729    2.7465    4.2166   19.5        4.1565    4.2735
fs_high_70c_4v75  0   2.7246      11.6        2.6893    2.7591    4.2387   18.4        4.1815    4.2918
fs_high_70c_4v75  1   2.7165      11.7        2.6810    2.7512    4.2266   18.5        4.1690    4.2800
fs_high_70c_5v25  0   2.7246      11.6        2.6893    2.7590    4.2387   18.4        4.1815    4.2917
fs_high_70c_5v25  1   2.7164      11.7        2.6809    2.7510    4.2267   18.5        4.1691    4.2801
================  ==  ==========  ==========  ========  ========  =======  ==========  ========  ========


Every value lies inside its window. The least margins are at sf with high passives, 0 C, 1 mA: 20.7 mV
for VRESET (2.6397 V) and 31.8 mV for VCC (4.1058 V).

7. One-die budget
-----------------

The sweep bounds the worst crossing error plus 3 times the largest sigma by the two goals of case C1
of the Cravix design review record. The goals gave 63.1 mV for VRESET (limit 81 mV) and 99.8 mV for
VCC (limit 126 mV).

8. Cases met at the crossings
-----------------------------

The first sweep ran on the circuit before the changes of the Cravix design notes, section 2.14
(``make crossings`` with ``-j 2``, 42.6 min, ``SIGNOFF FAIL``). The cases it met, and one found later,
are listed below with what was done.

====  ==============================  ==============================================================
case  where and figure                cause and action
====  ==============================  ==============================================================
1     dc, ss with low passives, 0 C,  Four of 30 mismatch samples did not converge and ngspice's
      4.75 V, 1 mA: VRESET -1.17 to   transient fallback stopped with the 1 mA sinks pulling both
      -1.33 V                         outputs below ground. One sample run as a transient settled at
                                      2.6669 V. With the circuit of section 2 every sample converges.
2     dc with mismatch at ff with     vr was 0.8-1.5% low wherever the PMOS devices were fast, so 3
      high passives and at sf:        sigma no longer fitted. Closed by the changes of the design
      VRESET mean - 3 sigma           notes, section 2.14 (unit line stacked as the copies, larger
      2.6025 V, VCC 4.0420 V          PTAT pair, stacked NMOS loads and mirrors, Q_b bias and
      (sf, high, 70 C, 1 mA)          R0 re-centred). Section 6 gives the figures now.
3     psrr, ss with low passives,     The bias branch P_U xpb1 (no cascode) was near triode, because
      70 C, 4.75 V, 1 mA: 45.6 dB     the splitter gate nsp rose to 4.04 V there, and nsp then
      in the first sweep, 44.3 dB     followed AVDD into the error amplifiers' bias. The stacked unit
      after the changes of case 2     line of case 2 gives xpb1 about 3.5% more current, and the run
                                      after those changes gave 44.3 dB. With xnb2 at W=3 the row is
                                      at least 53.4 dB at every crossing. An operating-point probe at
                                      tt, ss_cold, ff_hot and two crossings gives nsp 3.19-3.56 V
                                      and at most 2.70 V across a sink device with 4.5 V on a pin.
                                      IB0's change rises to 0.064% at most.
4     blk_ref, sf and fs with high    Stretch row only: IREF supply sensitivity 0.104-0.111 %/V
      passives, 70 C, 5.25 V          against the architecture's 0.1 %/V budget. Not acted on.
====  ==============================  ==============================================================

9. Configurations
-----------------

The two configurations that carry the crossings are listed below. Both have corners of their own,
include no locked limits file, use the specification's windows and bounds, and simulate the reference
core extracted from its layout.

==================================  ================================================  ===============
configuration                       content                                           time, 8 cores
==================================  ================================================  ===============
signoff/sweep/crossings_sweep.toml  29 crossings: blk_ref, blk_reg, blk_mirror, ib,   9.0 min
(make crossings, outside CI)        tran, psrr, dc with 30 samples, budget goals
signoff/crossings.toml (CI)         17 crossings (ss and ff against the other         2.3 min
                                    passives, sf, fs, sf with high passives): dc
                                    with 30 samples, budget goals
==================================  ================================================  ===============

signoff/crossings.toml keeps case 2 as rows, because it was a miss that a circuit change closed.
Cases 1 and 3 are covered by the same rows and by the sweep.
