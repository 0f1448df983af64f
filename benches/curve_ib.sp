* Cravix datasheet curve: IB0 and IB1 against their pin voltage
* ==================================================================================================
* curve_ib.sp: column-sink current against pin voltage
* ==================================================================================================
.include loop_top.spice
.include board.spice

.param vdd=5 dvdd=1.8 esr=0.01 vcol=2.5

* ---- Supply, board and column line
vsup    avdd_s 0 dc {vdd}
rsup    avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut    avdd 0 vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n cravix_held
xhost   dvdd clk csb sdi sdo rst_n 0 host_idle

* Starting guesses for the operating point. From all-zero nodes the start-up latch (det, run) and the
* pass devices' well switches leave Newton without a path: gmin and source stepping can fail and
* ngspice's transient fallback stops before the outputs settle. .nodeset only seeds the first
* iterations; the solution is the circuit's own.
.nodeset v(vreset)=2.7 v(vcc)=4.2 v(vdd)=4.2 v(vccc)=4.2 v(vref)=0.64 v(xdut.pb)={vdd-1.7}
+ v(xdut.pbc)={vdd-2.45} v(xdut.xiref.det)=0 v(xdut.xiref.run)={vdd}
xboard  vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}

* ---- Column-line sweep
* The line sweeps behind 1 kOhm in 50 mV steps, so each pin sits 30 mV below the line.
.control
save v(ib0) v(ib1) v(vcol)
dc vcolsrc 0.3 4.6 0.05
let ib0_ua = (v(vcol)-v(ib0))*1e3
let ib1_ua = (v(vcol)-v(ib1))*1e3
let pin0_v = v(ib0)
let pin1_v = v(ib1)
set wr_singlescale
set wr_vecnames
wrdata curve_ib.dat pin0_v ib0_ua pin1_v ib1_ua
meas dc pin_mid when v(ib0)=2.5 cross=1
meas dc ib0_mid_ua find ib0_ua at=$&pin_mid
.endc
.end
