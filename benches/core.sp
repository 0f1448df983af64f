* ==================================================================================================
* core.sp: reference core alone, on its branch currents
* ==================================================================================================

.include ../blocks/ref_core.spice
.param vdd=5
.param ia=2.0u ip=3.2u iqa=3.2u iqb=4.2u

* ---- supply
vsup avdd_s 0 dc {vdd}
rsup avdd_s avdd 1

* ---- branch currents, each behind 1 GOhm (a cascoded PMOS copy) and metered at the core's pin
* I_A into R1, I_P into R2 and the 8x group, I_P into Q_a, 2.1 x I_A into Q_b
ia  avdd sa dc {ia}
ra  avdd sa 1g
vma sa r1p 0
ip  avdd sp dc {ip}
rp  avdd sp 1g
vmp sp r2p 0
iqa avdd sqa dc {iqa}
rqa avdd sqa 1g
vmqa sqa e_a 0
iqb avdd sqb dc {iqb}
rqb avdd sqb 1g
vmqb sqb e_b 0

* ---- the core, tied as at the level above: r1n to vee, r2n to e_c
xcore 0 e_a e_b e_c r1p 0 r2p e_c ref_core

* ---- thermal voltage at the run's temperature, for the ideal delta-VEB (a probe, loaded by 1 MOhm only)
bvt vt 0 v=8.617333e-5*(temper+273.15)
rvt vt 0 1meg

.control
op
let r1 = v(r1p)/vma#branch
let r2 = (v(r2p)-v(e_c))/vmp#branch
let r1_r2_ratio = r1/r2
let r1_kohm = r1/1e3
let r2_kohm = r2/1e3
let dveb_mv = (v(e_b)-v(e_c))*1e3
let dveb_ideal_mv = v(vt)*ln(8*vmqb#branch/vmp#branch)*1e3
let dveb_vt_ratio = dveb_mv/dveb_ideal_mv
let veb_a_mv = v(e_a)*1e3
print r1_r2_ratio r1_kohm r2_kohm dveb_mv dveb_ideal_mv dveb_vt_ratio veb_a_mv
.endc
.end
