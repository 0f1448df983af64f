* ==================================================================================================
* cravix.spice: Cravix top level, instances only
* ==================================================================================================

.subckt cravix avdd vee vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n

* ---- Reference current generator
* R1 returns to vee and R2 sits on the 8x group (r2n = e_c). The Kelvin sense inputs (the generator's
* last two ports) meet R1's and R2's tops at the core, apart from the wires that carry branch current.
xcore vee e_a e_b e_c r1p vee r2p e_c ref_core
xiref avdd vee e_a e_b e_c r1p vee r2p e_c pb pbc r1p r2p iref_gen

* ---- Bias mirror, VREF, IB0 and IB1
xbm avdd vee pb pbc ir_reset ir_vcc ir_vdd ir_vccc ib_ea1 ib_ea2 ib_ea3 ib_ea4 vref ib0 ib1 bias_mirror

* ---- VRESET regulator
* vfb goes to the error amplifier's non-inverting input because the pass device inverts. The select
* lines pick R0's tap in offset binary.
xrr avdd vee ir_reset vr_reset vfb_reset gate_reset vreset
+ sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 reg_vreset
xea1 avdd vee vfb_reset vr_reset gate_reset ib_ea1 ea_fc

* ---- VCC regulator
xrc avdd vee ir_vcc vr_vcc vfb_vcc gate_vcc vcc reg_vcc
xea2 avdd vee vfb_vcc vr_vcc gate_vcc ib_ea2 ea_fc

* ---- VDD regulator, the VCC design
xrd avdd vee ir_vdd vr_vdd vfb_vdd gate_vdd vdd reg_vcc
xea3 avdd vee vfb_vdd vr_vdd gate_vdd ib_ea3 ea_fc

* ---- VCCC regulator, the VCC design
xrx avdd vee ir_vccc vr_vccc vfb_vccc gate_vccc vccc reg_vcc
xea4 avdd vee vfb_vccc vr_vccc gate_vccc ib_ea4 ea_fc

* ---- Trim of R0: serial logic on dvdd, level shifters and dvdd detector
xlogic dvdd vee clk csb sdi rst_n por_n sdo code4 code3 code2 code1 code0 trim_ctrl
xls avdd vee dvdd code4 code3 code2 code1 code0 por_n
+ sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 trim_ls

* ---- Estimated wire loads
* Metal to substrate at about 0.1 fF/um over the floor plan's lengths. Estimates, not designed parts.
* pb and pbc run past all six copies, and ir_vdd and ir_vccc to the far side of the floor plan.
cw_pb      pb         vee 0.25p
cw_pbc     pbc        vee 0.25p
cw_irr     ir_reset   vee 0.1p
cw_irc     ir_vcc     vee 0.1p
cw_gr      gate_reset vee 0.05p
cw_gc      gate_vcc   vee 0.05p
cw_vreset  vreset     vee 0.2p
cw_vcc     vcc        vee 0.2p
cw_ird     ir_vdd     vee 0.15p
cw_irx     ir_vccc    vee 0.15p
cw_gd      gate_vdd   vee 0.05p
cw_gx      gate_vccc  vee 0.05p
cw_vdd     vdd        vee 0.2p
cw_vccc    vccc       vee 0.2p

.ends cravix
