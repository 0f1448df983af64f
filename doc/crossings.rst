Cravix: crossings of the specification's ranges
===============================================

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

Every figure in sections 3 to 7 is from the schematic (transistor level, every block as
transistors), from ``make crossings`` on 2026-12-24, which runs
``signoff run signoff/sweep/crossings_sweep.toml -j 2``. The run took 42.6 min on 2 cores and
ended ``SIGNOFF FAIL``, with the misses of section 8. The netlists in blocks/ were those of commit
7f3b898 (current limit in both regulators, loop A compensation 50 pF), with comment lines of
bias_mirror changed, and stayed unchanged through the run. The ib bench steps its column line by
50 mV and interpolates the currents at the window's ends, and the stand-in of the bias-mirror bench
copies iref_gen's gate-line devices. The supply-rejection figures are from
``signoff sim signoff/sweep/crossings_sweep.toml psrr -j 2`` on the same netlists.

3. Reference generator
----------------------

The reference generator (ref_core and iref_gen, bench blk_ref, one output-setting copy into R0)
gives the figures below. vr is R0 times the copy's current, and the start-up column is met when
IREF is within 5% 1 ms after a 1 us and after a 1 ms supply ramp.

================  =========  ======  ==========  ==========  ==============  ========
corner            IREF (uA)  vr (V)  PM A (deg)  PM P (deg)  IREF PSR (%/V)  start-up
================  =========  ======  ==========  ==========  ==============  ========
ss_low_0c_4v75    6.009      1.3568  62.7        75.8        0.006           yes     
ss_low_0c_5v25    6.009      1.3567  62.7        75.8        0.045           yes     
ss_low_70c_4v75   5.804      1.3571  69.3        79.8        0.009           yes     
ff_high_70c_4v75  4.201      1.3306  72.8        82.2        0.013           yes     
ff_high_0c_4v75   4.368      1.3358  65.9        78.6        0.011           yes     
sf_0c_4v75        5.021      1.3389  64.2        77.3        0.004           yes     
sf_0c_5v25        5.020      1.3387  64.2        77.3        0.078           yes     
sf_70c_4v75       4.838      1.3362  71.0        81.2        0.006           yes     
sf_70c_5v25       4.837      1.3359  71.1        81.2        0.090           yes     
fs_0c_4v75        5.067      1.3511  64.4        77.1        0.004           yes     
fs_0c_5v25        5.066      1.3509  64.5        77.1        0.073           yes     
fs_70c_4v75       4.885      1.3490  71.3        80.9        0.006           yes     
fs_70c_5v25       4.884      1.3488  71.3        81.0        0.080           yes     
sf_low_0c_4v75    5.909      1.3444  62.6        76.1        0.005           yes     
sf_low_0c_5v25    5.908      1.3443  62.6        76.1        0.055           yes     
sf_low_70c_4v75   5.701      1.3434  69.3        80.1        0.006           yes     
sf_low_70c_5v25   5.700      1.3432  69.3        80.1        0.061           yes     
sf_high_0c_4v75   4.398      1.3344  65.8        78.5        0.009           yes     
sf_high_0c_5v25   4.397      1.3341  65.9        78.5        0.098           yes     
sf_high_70c_4v75  4.233      1.3302  72.6        82.2        0.011           yes     
sf_high_70c_5v25  4.232      1.3298  72.7        82.2        0.115           yes     
fs_low_0c_4v75    5.962      1.3566  62.8        75.8        0.005           yes     
fs_low_0c_5v25    5.962      1.3565  62.8        75.8        0.052           yes     
fs_low_70c_4v75   5.755      1.3562  69.5        79.9        0.008           yes     
fs_low_70c_5v25   5.755      1.3561  69.5        79.9        0.053           yes     
fs_high_0c_4v75   4.438      1.3466  66.0        78.3        0.008           yes     
fs_high_0c_5v25   4.437      1.3463  66.1        78.3        0.093           yes     
fs_high_70c_4v75  4.274      1.3431  72.9        81.9        0.009           yes     
fs_high_70c_5v25  4.273      1.3428  72.9        82.0        0.104           yes     
================  =========  ======  ==========  ==========  ==============  ========

Both loops hold at least 62.6 deg and both start-ups are met at every crossing. The supply
sensitivity of IREF at 1 kHz rises about tenfold from 4.75 V to 5.25 V, and exceeds the
architecture's 0.1 %/V budget at sf_high and fs_high, 70 C, 5.25 V (stretch row, no limit of the
specification). vr follows the PMOS corner: it is 1.330-1.345 V wherever the PMOS devices are
fast (sf, ff), against 1.343-1.357 V with slow PMOS (ss, fs), and lowest with high passives.

4. Regulators
-------------

The regulator bench (reg_vreset and reg_vcc, each with its own ea_fc, fed by bench currents that
follow the resistor corner) gives the figures below, each the lowest over 0 and 1 mA and ESR 10 and
100 mOhm. T10 is the real part of the return ratio at 10 Hz, in dB, and the last two columns are
the outputs 1.5 ms after the bias starts.

================  ===========  ==========  =======  ========  ========  ==========  ==========  =========  =========  ======
corner            VRESET 0 mA  VRESET min  VCC min  PM R min  PM C min  T10 R (dB)  T10 C (dB)  PSRR (dB)  VRESET up  VCC up
================  ===========  ==========  =======  ========  ========  ==========  ==========  =========  =========  ======
ss_low_0c_4v75    2.6965       2.6887      4.1816   65.3      74.0      43.0        42.6        58.7       2.6887     4.1815
ss_low_0c_5v25    2.6970       2.6892      4.1826   65.0      73.0      43.1        42.6        60.0       2.6892     4.1826
ss_low_70c_4v75   2.7024       2.6924      4.1868   68.9      76.7      44.0        42.8        58.0       2.6924     4.1868
ff_high_70c_4v75  2.7084       2.6998      4.1978   56.8      67.2      47.2        45.8        58.9       2.6996     4.1976
ff_high_0c_4v75   2.7019       2.6953      4.1915   52.9      63.5      47.7        46.7        59.6       2.6952     4.1913
sf_0c_4v75        2.6959       2.6881      4.1807   59.0      68.9      40.6        40.5        58.3       2.6881     4.1807
sf_0c_5v25        2.6964       2.6887      4.1818   58.7      67.8      40.7        40.6        59.5       2.6887     4.1818
sf_70c_4v75       2.7015       2.6916      4.1856   62.9      72.3      42.8        41.7        57.6       2.6916     4.1856
sf_70c_5v25       2.7021       2.6922      4.1869   62.6      71.2      42.8        41.8        58.5       2.6922     4.1869
fs_0c_4v75        2.7029       2.6963      4.1929   58.3      68.4      48.7        47.6        60.2       2.6963     4.1929
fs_0c_5v25        2.7033       2.6967      4.1938   58.2      67.4      48.7        47.8        62.6       2.6966     4.1938
fs_70c_4v75       2.7097       2.7009      4.1995   62.3      71.8      47.9        46.4        59.5       2.7009     4.1995
fs_70c_5v25       2.7102       2.7013      4.2005   62.3      71.0      47.7        46.5        58.6       2.7013     4.2005
sf_low_0c_4v75    2.6956       2.6877      4.1800   64.5      73.4      40.5        40.4        58.3       2.6877     4.1800
sf_low_0c_5v25    2.6961       2.6882      4.1811   64.2      72.4      40.5        40.4        59.1       2.6882     4.1811
sf_low_70c_4v75   2.7012       2.6912      4.1850   68.1      76.2      42.6        41.6        57.5       2.6912     4.1850
sf_low_70c_5v25   2.7018       2.6918      4.1863   67.9      75.3      42.6        41.6        58.3       2.6918     4.1863
sf_high_0c_4v75   2.6961       2.6884      4.1812   54.4      64.7      40.8        40.7        58.3       2.6883     4.1810
sf_high_0c_5v25   2.6966       2.6890      4.1823   54.0      63.4      40.8        40.7        59.7       2.6889     4.1821
sf_high_70c_4v75  2.7016       2.6919      4.1861   58.3      68.4      42.9        41.8        57.6       2.6918     4.1859
sf_high_70c_5v25  2.7022       2.6925      4.1874   58.0      67.2      42.9        41.9        58.8       2.6924     4.1872
fs_low_0c_4v75    2.7027       2.6959      4.1924   63.9      73.0      48.5        47.4        60.0       2.6959     4.1924
fs_low_0c_5v25    2.7032       2.6964      4.1933   63.8      72.1      48.5        47.6        61.8       2.6964     4.1933
fs_low_70c_4v75   2.7095       2.7006      4.1990   67.6      75.8      47.7        46.2        59.2       2.7006     4.1990
fs_low_70c_5v25   2.7101       2.7011      4.2001   67.6      75.1      47.6        46.4        58.0       2.7011     4.2001
fs_high_0c_4v75   2.7031       2.6965      4.1933   53.7      64.2      48.8        47.7        60.4       2.6964     4.1932
fs_high_0c_5v25   2.7035       2.6969      4.1941   53.5      63.1      48.8        47.9        63.3       2.6968     4.1940
fs_high_70c_4v75  2.7098       2.7011      4.1999   57.7      67.9      48.0        46.5        59.7       2.7010     4.1997
fs_high_70c_5v25  2.7104       2.7015      4.2008   57.7      67.0      47.8        46.6        59.1       2.7014     4.2007
================  ===========  ==========  =======  ========  ========  ==========  ==========  =========  =========  ======

Every row is met. The smallest DC loop gain is 40.4 dB (VCC) and 40.5 dB (VRESET), at sf_low,
0 C, 0 mA, against the architecture's 40 dB.

5. Bias mirror and column sinks
-------------------------------

The bias-mirror bench (bias_mirror with a stand-in that copies iref_gen's gate-line devices, its
reference following the resistor corner) gives the figures below. The knee is the pin voltage at
which IB0 is 0.5% below its value at 2.5 V.

================  =============  ========  ==============  ==============  ============
corner            ir_reset (uA)  VREF (V)  IB0 change (%)  IB1 change (%)  IB0 knee (V)
================  =============  ========  ==============  ==============  ============
ss_low_0c_4v75    5.978          0.6499    0.042           0.042           0.346       
ss_low_0c_5v25    5.978          0.6502    0.042           0.042           0.346       
ss_low_70c_4v75   5.773          0.6499    0.047           0.047           0.397       
ff_high_70c_4v75  4.262          0.6500    0.043           0.043           0.360       
ff_high_0c_4v75   4.414          0.6500    0.045           0.045           0.314       
sf_0c_4v75        5.062          0.6500    0.039           0.039           0.329       
sf_0c_5v25        5.062          0.6503    0.039           0.039           0.330       
sf_70c_4v75       4.888          0.6499    0.041           0.041           0.378       
sf_70c_5v25       4.888          0.6502    0.041           0.041           0.378       
fs_0c_4v75        5.062          0.6500    0.046           0.046           0.326       
fs_0c_5v25        5.062          0.6503    0.046           0.046           0.326       
fs_70c_4v75       4.888          0.6500    0.049           0.049           0.374       
fs_70c_5v25       4.888          0.6502    0.048           0.048           0.375       
sf_low_0c_4v75    5.932          0.6500    0.037           0.037           0.347       
sf_low_0c_5v25    5.932          0.6502    0.037           0.037           0.348       
sf_low_70c_4v75   5.728          0.6499    0.042           0.042           0.398       
sf_low_70c_5v25   5.728          0.6501    0.041           0.041           0.399       
sf_high_0c_4v75   4.449          0.6500    0.043           0.043           0.316       
sf_high_0c_5v25   4.449          0.6504    0.042           0.042           0.317       
sf_high_70c_4v75  4.295          0.6500    0.041           0.041           0.362       
sf_high_70c_5v25  4.296          0.6502    0.041           0.041           0.363       
fs_low_0c_4v75    5.932          0.6500    0.045           0.045           0.343       
fs_low_0c_5v25    5.932          0.6502    0.044           0.044           0.343       
fs_low_70c_4v75   5.728          0.6499    0.049           0.049           0.395       
fs_low_70c_5v25   5.728          0.6501    0.048           0.048           0.395       
fs_high_0c_4v75   4.449          0.6500    0.050           0.050           0.313       
fs_high_0c_5v25   4.449          0.6504    0.049           0.049           0.313       
fs_high_70c_4v75  4.295          0.6500    0.048           0.048           0.359       
fs_high_70c_5v25  4.296          0.6502    0.048           0.048           0.359       
================  =============  ========  ==============  ==============  ============

The whole circuit gives the column-sink, start-up and supply-rejection figures below (benches ib,
tran with 1 us and 1 ms supply ramps, psrr at 1 kHz). "up" is the number of the five outputs in
their windows after the ramp and through the 0-1 mA load step.

================  ========  ==============  ==============  ========  ========  ==============  ==============
corner            IB0 (uA)  IB0 change (%)  IB1 change (%)  up, 1 us  up, 1 ms  PSRR 0 mA (dB)  PSRR 1 mA (dB)
================  ========  ==============  ==============  ========  ========  ==============  ==============
ss_low_0c_4v75    36.06     0.043           0.043           5         5         54.9            53.5          
ss_low_0c_5v25    36.06     0.043           0.043           5         5         59.3            58.7          
ss_low_70c_4v75   34.83     0.049           0.049           5         5         47.5            45.6          
ff_high_70c_4v75  25.21     0.045           0.045           5         5         55.5            54.8          
ff_high_0c_4v75   26.22     0.046           0.046           5         5         56.3            55.4          
sf_0c_4v75        30.13     0.041           0.041           5         5         56.2            54.3          
sf_0c_5v25        30.13     0.040           0.040           5         5         57.3            56.3          
sf_70c_4v75       29.04     0.042           0.042           5         5         55.1            53.6          
sf_70c_5v25       29.03     0.042           0.042           5         5         55.7            55.2          
fs_0c_4v75        30.41     0.048           0.048           5         5         56.2            55.4          
fs_0c_5v25        30.41     0.047           0.047           5         5         56.8            56.7          
fs_70c_4v75       29.31     0.049           0.049           5         5         54.4            53.8          
fs_70c_5v25       29.31     0.049           0.049           5         5         55.7            55.9          
sf_low_0c_4v75    35.46     0.038           0.038           5         5         56.0            54.1          
sf_low_0c_5v25    35.46     0.038           0.038           5         5         59.4            58.2          
sf_low_70c_4v75   34.21     0.044           0.044           5         5         54.1            52.5          
sf_low_70c_5v25   34.21     0.044           0.044           5         5         57.8            57.3          
sf_high_0c_4v75   26.39     0.044           0.044           5         5         56.3            54.3          
sf_high_0c_5v25   26.39     0.043           0.043           5         5         55.8            54.7          
sf_high_70c_4v75  25.40     0.042           0.042           5         5         55.3            53.8          
sf_high_70c_5v25  25.40     0.042           0.042           5         5         54.0            53.5          
fs_low_0c_4v75    35.78     0.046           0.046           5         5         55.3            54.5          
fs_low_0c_5v25    35.78     0.045           0.045           5         5         59.2            59.3          
fs_low_70c_4v75   34.54     0.051           0.051           5         5         47.8            46.3          
fs_low_70c_5v25   34.54     0.050           0.050           5         5         57.4            58.4          
fs_high_0c_4v75   26.63     0.051           0.051           5         5         56.4            55.6          
fs_high_0c_5v25   26.63     0.050           0.050           5         5         55.2            55.1          
fs_high_70c_4v75  25.65     0.050           0.050           5         5         55.3            54.8          
fs_high_70c_5v25  25.65     0.049           0.049           5         5         54.1            54.1          
================  ========  ==============  ==============  ========  ========  ==============  ==============

All five outputs come up after both ramps at every crossing, and IB0 and IB1 change by at most
0.051% over the pin range. Supply rejection is met everywhere, with its least margin (45.6 dB) at
slow PMOS, low passives, 70 C, 4.75 V, 1 mA (section 8, case 3).

6. VRESET and VCC with mismatch
-------------------------------

The dc bench gives the nominal outputs and the mean, sigma and mean +- 3 sigma of 30 fixed-seed
mismatch samples below, at 0 and 1 mA. An asterisk marks a value outside 2.619-2.781 V (VRESET)
or 4.074-4.326 V (VCC).

================  ==  ======  ======  ==========  ========  ========  ======  ======  ==========  ========  ========
corner            mA  VRESET  mean    sigma (mV)  -3 sigma  +3 sigma  VCC     mean    sigma (mV)  -3 sigma  +3 sigma
================  ==  ======  ======  ==========  ========  ========  ======  ======  ==========  ========  ========
ss_low_0c_4v75    0   2.7118  2.7097  16.2        2.6612    2.7582    4.2169  4.2139  26.8        4.1336    4.2942  
ss_low_0c_4v75    1   2.7043  2.1796  1363.0      -1.9093*  6.2685*   4.2058  3.3961  2105.8      -2.9212*  9.7133* 
ss_low_0c_5v25    0   2.7123  2.7102  16.2        2.6617    2.7587    4.2177  4.2147  26.8        4.1345    4.2950  
ss_low_0c_5v25    1   2.7048  2.7027  16.3        2.6540    2.7515    4.2069  4.2039  26.9        4.1232    4.2846  
ss_low_70c_4v75   0   2.7183  2.7160  15.4        2.6697    2.7623    4.2264  4.2231  25.5        4.1465    4.2998  
ss_low_70c_4v75   1   2.7086  2.7063  15.5        2.6597    2.7529    4.2120  4.2087  25.7        4.1316    4.2858  
ff_high_70c_4v75  0   2.6713  2.6687  16.5        2.6190    2.7183    4.1531  4.1496  27.6        4.0669*   4.2323  
ff_high_70c_4v75  1   2.6629  2.6603  16.6        2.6104*   2.7102    4.1405  4.1371  27.7        4.0539*   4.2202  
ff_high_0c_4v75   0   2.6751  2.6727  17.5        2.6201    2.7253    4.1596  4.1564  29.2        4.0688*   4.2441  
ff_high_0c_4v75   1   2.6687  2.6663  17.6        2.6135*   2.7191    4.1500  4.1469  29.3        4.0589*   4.2348  
sf_0c_4v75        0   2.6754  2.6731  16.7        2.6231    2.7230    4.1602  4.1571  27.8        4.0738*   4.2403  
sf_0c_4v75        1   2.6678  2.6655  16.8        2.6152*   2.7157    4.1490  4.1459  27.9        4.0622*   4.2296  
sf_0c_5v25        0   2.6756  2.6733  16.6        2.6234    2.7232    4.1606  4.1575  27.7        4.0743    4.2407  
sf_0c_5v25        1   2.6681  2.6658  16.7        2.6155*   2.7160    4.1497  4.1466  27.9        4.0629*   4.2302  
sf_70c_4v75       0   2.6757  2.6731  15.8        2.6257    2.7205    4.1600  4.1566  26.3        4.0776    4.2356  
sf_70c_4v75       1   2.6660  2.6635  15.9        2.6157*   2.7112    4.1458  4.1423  26.5        4.0628*   4.2219  
sf_70c_5v25       0   2.6759  2.6734  15.8        2.6260    2.7207    4.1605  4.1570  26.3        4.0781    4.2360  
sf_70c_5v25       1   2.6663  2.6638  15.9        2.6161*   2.7114    4.1465  4.1430  26.5        4.0635*   4.2225  
fs_0c_4v75        0   2.7067  2.7044  17.1        2.6533    2.7556    4.2087  4.2057  28.3        4.1208    4.2905  
fs_0c_4v75        1   2.7003  2.6980  17.1        2.6466    2.7494    4.1991  4.1961  28.4        4.1109    4.2813  
fs_0c_5v25        0   2.7068  2.7046  17.0        2.6534    2.7557    4.2090  4.2059  28.3        4.1211    4.2907  
fs_0c_5v25        1   2.7004  2.6982  17.1        2.6468    2.7495    4.1996  4.1965  28.4        4.1114    4.2817  
fs_70c_4v75       0   2.7094  2.7069  16.2        2.6583    2.7555    4.2122  4.2089  26.8        4.1284    4.2893  
fs_70c_4v75       1   2.7009  2.6984  16.3        2.6496    2.7472    4.1995  4.1962  27.0        4.1153    4.2770  
fs_70c_5v25       0   2.7097  2.7072  16.2        2.6586    2.7557    4.2127  4.2093  26.8        4.1289    4.2898  
fs_70c_5v25       1   2.7011  2.6986  16.3        2.6498    2.7474    4.2001  4.1968  27.0        4.1159    4.2776  
sf_low_0c_4v75    0   2.6861  2.6839  16.0        2.6360    2.7318    4.1769  4.1738  26.5        4.0942    4.2534  
sf_low_0c_4v75    1   2.6784  2.6762  16.1        2.6280    2.7244    4.1656  4.1624  26.7        4.0824    4.2425  
sf_low_0c_5v25    0   2.6866  2.6843  15.9        2.6365    2.7322    4.1776  4.1745  26.5        4.0950    4.2540  
sf_low_0c_5v25    1   2.6789  2.6767  16.1        2.6285    2.7248    4.1665  4.1634  26.7        4.0834    4.2434  
sf_low_70c_4v75   0   2.6897  2.6873  15.2        2.6416    2.7329    4.1819  4.1785  25.3        4.1026    4.2544  
sf_low_70c_4v75   1   2.6799  2.6775  15.3        2.6315    2.7235    4.1674  4.1640  25.5        4.0876    4.2404  
sf_low_70c_5v25   0   2.6902  2.6878  15.2        2.6421    2.7334    4.1827  4.1793  25.3        4.1034    4.2552  
sf_low_70c_5v25   1   2.6805  2.6780  15.3        2.6321    2.7240    4.1685  4.1651  25.5        4.0887    4.2415  
sf_high_0c_4v75   0   2.6666  2.6642  17.3        2.6124*   2.7160    4.1465  4.1434  28.8        4.0569*   4.2299  
sf_high_0c_4v75   1   2.6591  2.6567  17.4        2.6045*   2.7088    4.1355  4.1323  29.0        4.0453*   4.2193  
sf_high_0c_5v25   0   2.6667  2.6643  17.2        2.6125*   2.7160    4.1467  4.1435  28.8        4.0571*   4.2299  
sf_high_0c_5v25   1   2.6592  2.6568  17.4        2.6048*   2.7089    4.1359  4.1327  29.0        4.0458*   4.2196  
sf_high_70c_4v75  0   2.6639  2.6613  16.3        2.6124*   2.7103    4.1418  4.1384  27.2        4.0566*   4.2201  
sf_high_70c_4v75  1   2.6544  2.6518  16.4        2.6025*   2.7010    4.1277  4.1242  27.4        4.0420*   4.2065  
sf_high_70c_5v25  0   2.6640  2.6614  16.3        2.6125*   2.7102    4.1419  4.1385  27.2        4.0568*   4.2201  
sf_high_70c_5v25  1   2.6544  2.6518  16.4        2.6026*   2.7010    4.1281  4.1246  27.4        4.0424*   4.2068  
fs_low_0c_4v75    0   2.7175  2.7154  16.4        2.6663    2.7644    4.2255  4.2226  27.0        4.1415    4.3036  
fs_low_0c_4v75    1   2.7110  2.7088  16.4        2.6596    2.7581    4.2158  4.2128  27.1        4.1314    4.2942  
fs_low_0c_5v25    0   2.7179  2.7157  16.3        2.6667    2.7647    4.2261  4.2231  27.0        4.1421    4.3042  
fs_low_0c_5v25    1   2.7114  2.7092  16.4        2.6600    2.7584    4.2166  4.2136  27.1        4.1322    4.2949  
fs_low_70c_4v75   0   2.7234  2.7210  15.6        2.6742    2.7677    4.2339  4.2306  25.7        4.1534    4.3078  
fs_low_70c_4v75   1   2.7147  2.7123  15.7        2.6653    2.7593    4.2209  4.2176  25.9        4.1400    4.2952  
fs_low_70c_5v25   0   2.7240  2.7216  15.6        2.6749    2.7684    4.2350  4.2317  25.8        4.1544    4.3090  
fs_low_70c_5v25   1   2.7154  2.7130  15.7        2.6660    2.7600    4.2223  4.2190  25.9        4.1413    4.2966  
fs_high_0c_4v75   0   2.6979  2.6956  17.7        2.6425    2.7486    4.1951  4.1920  29.4        4.1038    4.2802  
fs_high_0c_4v75   1   2.6916  2.6892  17.8        2.6360    2.7425    4.1856  4.1825  29.5        4.0940    4.2710  
fs_high_0c_5v25   0   2.6979  2.6955  17.7        2.6425    2.7485    4.1950  4.1920  29.4        4.1038    4.2801  
fs_high_0c_5v25   1   2.6915  2.6892  17.7        2.6360    2.7424    4.1858  4.1827  29.5        4.0942    4.2711  
fs_high_70c_4v75  0   2.6977  2.6951  16.7        2.6450    2.7453    4.1941  4.1907  27.8        4.1074    4.2740  
fs_high_70c_4v75  1   2.6893  2.6868  16.8        2.6364    2.7371    4.1816  4.1781  27.9        4.0945    4.2618  
fs_high_70c_5v25  0   2.6978  2.6952  16.7        2.6451    2.7453    4.1942  4.1908  27.7        4.1076    4.2740  
fs_high_70c_5v25  1   2.6893  2.6867  16.8        2.6364    2.7371    4.1818  4.1783  27.9        4.0947    4.2620  
================  ==  ======  ======  ==========  ========  ========  ======  ======  ==========  ========  ========

Without mismatch every output is inside its window at every crossing. With mismatch the one-die
budget misses at ff_high and at sf with typical and high passives (case 2), and at
ss_low_0c_4v75, 1 mA, four samples ended on a false operating point (case 1).

7. One-die budget
-----------------

The sweep bounds the worst crossing error plus 3 times the largest sigma by the two goals of the
design review's first case. Their figures are given below, first as the run computed them and then
with the four samples of case 1 left out (the largest sigma is then that of fs_high_0c_4v75 at
1 mA, 17.8 mV and 29.5 mV).

===============  =========  ==============  ====================================
goal             bound (V)  as run (V)      without case 1 (V)
===============  =========  ==============  ====================================
vreset_budget_v  0.081      4.1345, missed  0.0456 + 3 x 0.0178 = 0.0990, missed
vcc_budget_v     0.126      6.3896, missed  0.0723 + 3 x 0.0295 = 0.1608, missed
===============  =========  ==============  ====================================

8. Misses and near misses
-------------------------

Each case met at the crossings is listed below with its cause and what was done. The transient and
resistive-load figures of case 1 are from the sweep's own deck of that sample, run again in ngspice
45 with the sign-off's settings and only the change named. The W=3 figures of case 3 are from
``signoff sim`` of ib, psrr and tran on a copy of the netlists, at the locked corners with their
supply and temperature sweeps and at every crossing.

====  ===========================  =================================================================
case  where and figure             cause and action
====  ===========================  =================================================================
1     dc, ss_low_0c_4v75, 1 mA,    The operating point does not converge (Newton, gmin and source
      samples 2, 9, 22 and 30      stepping fail) and the transient fallback of ngspice stops with
      of 30: VRESET -1.17 to       the 1 mA sinks still pulling both outputs below ground. The
      -1.33 V, VCC about -1.9 V    circuit is sound: sample 2 run as a transient (supply ramp, then
                                   a 1 mA step) settles at 2.6669 V and 4.1439 V, and the same deck
                                   with 2.7 kOhm and 4.2 kOhm loads in place of the current sinks
                                   converges directly to 2.6670 V and 4.1439 V. The other 26 samples
                                   give a mean of 2.7051 V and a sigma of 15.0 mV. The dc bench
                                   needs a load that converges. Open.
2     dc with mismatch, ff_high    vr is 0.8 to 1.5% below its 1.35 V design value wherever the
      and sf (typical and high     PMOS devices are fast (section 3), so VRESET and VCC sit 24 to
      passives): VRESET mean       46 mV and 40 to 72 mV below nominal, and 3 sigma of mismatch
      minus 3 sigma at 2.6025 V,   (sigma 15.8-17.6 mV and 26.3-29.3 mV) no longer fits in 3%. The
      VCC down to 4.0420 V         error comes from the reference generator. Kept as rows of
      (sf_high_70c, 1 mA)          signoff/crossings.toml. Open.
3     psrr, ss_low_70c_4v75,       Met, 0.6 dB from the limit. The bias branch P_U of the bias
      1 mA: 45.6 dB                mirror (xpb1, no cascode) has 0.713 V across it against a VDSAT
      (fs_low_70c_4v75: 46.3 dB)   of 0.653 V, because the splitter gate nsp rises to 4.035 V with
                                   slow NMOS, high IREF and 70 C. nsp then follows AVDD at -21 dB
                                   and moves the error amplifiers' bias currents. Not mended here:
                                   xnb2 at W=3 (twice the width) lowers nsp to 3.14-3.54 V, gives
                                   53.7 dB at this crossing and at least 53.5 dB at every crossing,
                                   but raises the splitter's VDS at a 4.5 V pin from 2.04-2.50 V to
                                   2.45-2.77 V, the substrate current of IB0 from 1.3 nA to 6.3 nA
                                   and the IB0 change at the locked corners from 0.047% to 0.062%.
                                   In that copy the ib and psrr runs at ss_low_0c_4v75 (0 mA) also
                                   ended on the transient fallback of case 1 (IB0 change 8.2%,
                                   PSRR 114.6 dB, both unsettled states).
4     blk_ref, sf_high and         Stretch only: IREF supply sensitivity 0.104-0.115 %/V against
      fs_high, 70 C, 5.25 V        the architecture's 0.1 %/V budget. Not acted on.
====  ===========================  =================================================================

9. Configurations
-----------------

The two configurations that carry the crossings are listed below. Both have corners of their own,
include no locked limits file, and use the specification's windows and bounds.

==================================  ===========================================  ===================
configuration                       content                                      run time, 2 cores
==================================  ===========================================  ===================
signoff/sweep/crossings_sweep.toml  29 crossings: blk_ref, blk_reg, blk_mirror,  42.6 min, with psrr
(make crossings, outside CI)        ib, tran, psrr, dc with 30 samples, and      run apart (0.5 min)
                                    the budget goals
signoff/crossings.toml (CI)         17 crossings (ss_low, ff_high, sf, fs,       10.9 min
                                    sf_high): dc with 30 samples and the
                                    budget goals
==================================  ===========================================  ===================

signoff/crossings.toml ended ``SIGNOFF FAIL`` on 2026-12-24 with cases 1 and 2, its figures
equal to those of section 6.

10. Mismatch at the locked corners
----------------------------------

The rows vreset_mismatch_corners and vcc_mismatch_corners of signoff/cravix.toml hold mean +- 3
sigma of 30 fixed-seed samples inside 3% at ss_cold and ff_hot, beside the locked rows at tt. The
figures below are from ``signoff sim signoff/cravix.toml dc -j 2 --corner tt,ss_cold,ff_hot
--samples 30 --at iload=0,0.001`` on 2026-12-24, with the netlists of section 2 and the reference
core extracted from its layout (capacitance only); every other block is the schematic.

==========  =======  ===========  ============  =================  ========  ==========  =================
corner      load     VRESET mean  sigma (mV)    mean +- 3 sigma    VCC mean  sigma (mV)  mean +- 3 sigma
==========  =======  ===========  ============  =================  ========  ==========  =================
tt          0 mA     2.6999       17.4          2.6478-2.7520      4.2008    25.9        4.1231-4.2785
tt          1 mA     2.6922       17.5          2.6398-2.7447      4.1897    26.0        4.1115-4.2678
ss_cold     0 mA     2.6856       18.9          2.6289-2.7422      4.1791    28.3        4.0943-4.2638
ss_cold     1 mA     2.6782       19.0          2.6211-2.7352      4.1683    28.4        4.0830-4.2535
ff_hot      0 mA     2.6920       15.7          2.6450-2.7390      4.1878    23.2        4.1180-4.2575
ff_hot      1 mA     2.6833       15.8          2.6360-2.7306      4.1751    23.4        4.1049-4.2452
==========  =======  ===========  ============  =================  ========  ==========  =================

Every row is met. The least margin is at ss_cold, 1 mA: 2.1 mV for VRESET and 9.0 mV for VCC.

