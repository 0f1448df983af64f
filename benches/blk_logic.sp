* ==================================================================================================
* blk_logic.sp: trim port on transistors, one write and idle current
* ==================================================================================================

.param dvdd=1.8
.param half=25n edge=2n

* Supply and inputs
vdd dvdd_s 0 dc {dvdd}
rdd dvdd_s dvdd 1
vrst rst_s 0 pwl(0 0 20n 0 {20n+edge} {dvdd})
vpor por_s 0 dc {dvdd}
vcsb csb_s 0 pwl(0 {dvdd} 150n {dvdd} {150n+edge} 0 550n 0 {550n+edge} {dvdd})
* 101 10110, MSB first, launched on the falling edges from 150 ns
vsdi sdi_s 0 pwl(0 0 150n 0 152n {dvdd} 200n {dvdd} 202n 0 250n 0 252n {dvdd} 350n {dvdd} 352n 0
+ 400n 0 402n {dvdd} 500n {dvdd} 502n 0)
* Two edges release reset, eight carry the frame, two follow it; then a free-running clock from 800 ns
vburst clk_b 0 pulse(0 {dvdd} 75n {edge} {edge} {half-edge} {2*half} 12)
vfree clk_s clk_b pulse(0 {dvdd} 800n {edge} {edge} {half-edge} {2*half})
rclk clk_s clk 50
rcsb csb_s csb 50
rsdi sdi_s sdi 50
rrst rst_s rst_n 50
rpor por_s por_n 50

xdut dvdd 0 clk csb sdi rst_n por_n sdo code4 code3 code2 code1 code0 trim_ctrl
csdo sdo 0 10f

* Loaded code, two's complement
bcode code_v 0 v='-16*u(v(code4)-dvdd/2) + 8*u(v(code3)-dvdd/2) + 4*u(v(code2)-dvdd/2) + 2*u(v(code1)-dvdd/2) + u(v(code0)-dvdd/2)'

* Step of 0.25 ns while switching: at 1 ns a flop misses a shift.
.tran 0.05n 1400n 0 0.25n
.save v(dvdd_s) v(dvdd) v(code_v)
.meas tran code_loaded find v(code_v) at=700n
* Eight whole periods of the free-running clock, with csb high; rdd is 1 Ohm, so its drop in uV is the current in uA
.meas tran idle_ua avg par('(v(dvdd_s)-v(dvdd))*1e6') from=1000n to=1400n
.end
