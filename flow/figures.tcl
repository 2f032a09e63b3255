set corner $::env(SEQ_CORNER)

# DESIGN AND CONSTRAINTS
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_spef $::env(SEQ_SPEF)
set ::clock_tree_built 1
source $::env(SEQ_SDC)
# A load set after read_spef is timed wrongly until the SPEF is read again.
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TIMING
if {$corner ne "typ"} {
    report_checks -path_delay max -format full_clock_expanded > $::env(SEQ_REPORTS)/setup_$corner.rpt
    report_checks -path_delay min -format full_clock_expanded > $::env(SEQ_REPORTS)/hold_$corner.rpt
    foreach {check side} {setup max hold min} {
        set slack [worst_slack -$side]
        # With no timed path the slack comes back infinite.
        if {abs($slack) > 1e6} { error "no $check path at the $corner corner" }
        puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
    }
    exit
}

# POWER
read_vcd -scope $::env(SEQ_VCD_SCOPE) $::env(SEQ_VCD)
# A scope that misses the netlist leaves the default activity in place without a word.
with_output_to_variable annotation { report_activity_annotation }
if {![regexp {vcd\s+[1-9]} $annotation] || [regexp {unannotated\s+[1-9]} $annotation]} {
    error "the VCD does not cover every pin:\n$annotation"
}
report_power > $::env(SEQ_REPORTS)/power_typ.rpt
array set keys {}
lassign [sta::design_power [sta::parse_scene keys]] internal switching leakage total
puts [format "power_uw = %.3f" [expr {$total * 1e6}]]
puts [format "leakage_uw = %.4f" [expr {$leakage * 1e6}]]

# AREA AND CELLS
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set area 0.0
set cells 0
set registers 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    if {[$master isSequential]} { incr registers }
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set die [$block getDieArea]
puts "cells = $cells"
puts "registers = $registers"
puts [format "area_um2 = %.1f" $area]
puts [format "die_width_um = %.2f" [expr {double([$die dx]) / $dbu}]]
puts [format "die_height_um = %.2f" [expr {double([$die dy]) / $dbu}]]
puts [format "utilization_pct = %.1f" [expr {100.0 * $area / $core_area}]]
