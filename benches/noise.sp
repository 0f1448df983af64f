* ==================================================================================================
* noise.sp: VRESET noise, 10 Hz to 100 kHz
* ==================================================================================================

.include ../blocks/cravix.spice
.include board.spice

.param vdd=5 iload=0 esr=0.01 vcol=2.5

vsup avdd_s 0 dc {vdd} ac 1
rsup avdd_s avdd 1
vcolsrc vcol 0 dc {vcol}
xdut avdd 0 vreset vcc vdd vccc vref ib0 ib1 cravix
xboard vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr={esr}
iload_r vreset 0 dc {iload}
iload_c vcc 0 dc {iload}
iload_d vdd 0 dc {iload}
iload_x vccc 0 dc {iload}

* Default sparse solver: KLU breaks .noise.
.control
noise v(vreset) vsup dec 20 10 100k
setplot noise2
let vreset_uvrms = onoise_total*1e6
print vreset_uvrms
.endc
.end
