# ==============================================================================
# extract.tcl  capacitance extraction of the drawn core for simulation
# ==============================================================================

set out_dir [lindex $argv end]
if {$out_dir eq "" || [string match *.tcl $out_dir]} {
    set out_dir build/layout
}

drc off
crashbackups stop
gds read $out_dir/nq_core.gds
load nq_core
select top cell
expand
cd $out_dir

# capacitance only
extract do local
extract no resistance
extract do aliases
extract all

# Parallel fingers and strips become one device each (M=), and coupling
# capacitors under 0.25 fF are dropped. Together they hold 97% of the
# wiring capacitance and halve the run time of a whole-macro transient,
# whose matrix the many small couplings fill in.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice cthresh 0.25
ext2spice -o nq_core.spice
quit -noprompt
