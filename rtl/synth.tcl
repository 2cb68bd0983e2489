# ==============================================================================
# synth.tcl  trim decoder synthesis to sky130_fd_sc_hd cells
# ==============================================================================

yosys -import

set rtl_dir [file dirname [file normalize [info script]]]
if {$argc > 0} {
  set out_dir [lindex $argv 0]
} else {
  set out_dir build/decoder
}

if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $liberty]} {
  error "cannot read Liberty file $liberty"
}
file mkdir $out_dir

# elaborate
read_liberty -lib $liberty
read_slang $rtl_dir/nq_trim_decode.sv --top nq_trim_decode
hierarchy -check -top nq_trim_decode
synth -flatten -top nq_trim_decode

# map to kit cells
# The low-power isolation cells are kept out, because their SLEEP pin implies
# a power domain that this macro does not have.
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge

# output drivers
# Every output gets its own buf_2, so each switch gate line has a real CMOS
# driver and no internal net carries the gate load. The bin outputs would
# otherwise be plain wires from the code inputs.
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X
opt_clean -purge

# checks
# Constants are mapped to tie cells only so that the next line rejects them.
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
select -assert-none t:sky130_fd_sc_hd__conb_1
select -assert-none t:\$*
check -assert

# reports and netlists
tee -o $out_dir/nq_trim_decode.stat stat -liberty $liberty
select -module nq_trim_decode
write_json -selected $out_dir/nq_trim_decode.json
select -clear
write_verilog -noattr $out_dir/nq_trim_decode.v
