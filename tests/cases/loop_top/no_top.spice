* A top level of another name only
.subckt cravix_old avdd vee vreset vcc vref ib0 ib1
xea1 avdd vee vfb_reset vr_reset gate_reset ib_ea1 ea_fc
.ends cravix_old
