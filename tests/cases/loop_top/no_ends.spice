* The top level cut off before its .ends
.subckt cravix avdd vee vreset vcc vdd vccc vref ib0 ib1
xcore vee e_a e_b e_c r1p vee r2p e_c ref_core
xiref avdd vee e_a e_b e_c r1p vee r2p e_c pb pbc r1p r2p iref_gen
xrr avdd vee ir_reset vr_reset vfb_reset gate_reset vreset avdd vee vee vee vee vee avdd avdd avdd avdd reg_vreset
xea1 avdd vee vfb_reset vr_reset gate_reset ib_ea1 ea_fc
