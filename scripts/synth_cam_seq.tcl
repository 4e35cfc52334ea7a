yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir [expr {[info exists ::env(CAM_SEQ_OUT)] ? $::env(CAM_SEQ_OUT) : "build/cam_seq"}]
file mkdir $out_dir

# Cells that the stock flow never places
set avoid {}
foreach pattern {*lpflow* *probe* *clkdlybuf* *dlygate*} {
  lappend avoid -dont_use $pattern
}

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/cam_seq.sv
hierarchy -check -top cam_seq

# GENERIC SYNTHESIS
synth -top cam_seq -flatten
opt_clean -purge

# KIT MAPPING
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert -mapped

# OUTPUT
tee -o $out_dir/cam_seq_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/cam_seq_syn.v
write_json $out_dir/cam_seq.json
