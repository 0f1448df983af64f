# ==================================================================================================
# synth.tcl: trim port onto sky130_fd_sc_hd cells (yosys)
# ==================================================================================================
# Run: yosys -c logic/synth.tcl -- OUT.v   (from the project's root)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $argv 0]

# Cells kept out of mapping
# The kit's flow never places these in logic: probes, power-gating and clock-only cells.
set avoid {*probe* *lpflow* *clkdly* *clkbuf* *clkinv* *dlygate* *dlymetal* *buf_16 *decap* *fill* *tap*}
set dont_use {}
foreach pattern $avoid { lappend dont_use -dont_use $pattern }

# Read
read_liberty -lib $liberty
read_verilog -sv logic/trim_ctrl.sv
hierarchy -check -top trim_ctrl

# Map
synth -top trim_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge
setundef -zero
opt_clean -purge

# Write
stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $out
