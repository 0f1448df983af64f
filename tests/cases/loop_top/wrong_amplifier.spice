* Every loop wire and the trim logic in place, but the VCC loop's amplifier is another cell
.subckt cravix avdd vee vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n
xcore vee e_a e_b e_c r1p vee r2p e_c ref_core
xiref avdd vee e_a e_b e_c r1p vee r2p e_c pb pbc r1p r2p iref_gen
xrr avdd vee ir_reset vr_reset vfb_reset gate_reset vreset sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 reg_vreset
xea1 avdd vee vfb_reset vr_reset gate_reset ib_ea1 ea_fc
xrc avdd vee ir_vcc vr_vcc vfb_vcc gate_vcc vcc reg_vcc
xea2 avdd vee vfb_vcc vr_vcc gate_vcc ib_ea2 ea_ota
xrd avdd vee ir_vdd vr_vdd vfb_vdd gate_vdd vdd reg_vcc
xea3 avdd vee vfb_vdd vr_vdd gate_vdd ib_ea3 ea_fc
xrx avdd vee ir_vccc vr_vccc vfb_vccc gate_vccc vccc reg_vcc
xea4 avdd vee vfb_vccc vr_vccc gate_vccc ib_ea4 ea_fc
xlogic dvdd vee clk csb sdi rst_n por_n sdo code4 code3 code2 code1 code0 trim_ctrl
xls avdd vee dvdd code4 code3 code2 code1 code0 por_n sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 trim_ls
.ends cravix
