* ==================================================================================================
* board.spice: off-chip parts on every output
* ==================================================================================================
* The load sinks (iload) are the benches' own, on the pads.

.subckt board vreset vcc vdd vccc vref ib0 ib1 vcol vee params: esr=0.01
* reservoirs behind 1 nH of bond wire
lbw_r vreset nr_esr 1n
resr_r nr_esr nr_cap {esr}
cres_r nr_cap vee 100n
lbw_c vcc nc_esr 1n
resr_c nc_esr nc_cap {esr}
cres_c nc_cap vee 100n
lbw_d vdd nd_esr 1n
resr_d nd_esr nd_cap {esr}
cres_d nd_cap vee 100n
lbw_x vccc nx_esr 1n
resr_x nx_esr nx_cap {esr}
cres_x nx_cap vee 100n
* VREF gate load and the column lines
cvref vref vee 10p
rcol0 vcol ib0 1k
rcol1 vcol ib1 1k
.ends board
