# SUSTEP control logic: timing and size of the routed block (benches/flow.py), in openroad.
# The final database and its extracted parasitics (OpenRCX, the platform's rules), the committed SDC with the
# clocks propagated, one session with both of the kit's corners: setup judged at the slow corner (1.08 V, 125 C),
# hold at the fast one (1.32 V, -40 C).
#
#   openroad -exit -no_init flow/timing.tcl
# Environment: TIMING_ODB, TIMING_SPEF, TIMING_SDC, SLOW_LIB, FAST_LIB, TIMING_REPORTS (a folder).
# Prints `key = value` lines.

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

set rep $::env(TIMING_REPORTS)
report_parasitic_annotation > $rep/parasitic_annotation.rpt
check_setup -verbose > $rep/check_setup.rpt
report_checks -path_delay max -scenes slow -group_path_count 5 -format full_clock_expanded \
    -fields {slew capacitance input_pin fanout} -digits 3 > $rep/setup_slow.rpt
report_checks -path_delay min -scenes fast -group_path_count 5 -format full_clock_expanded \
    -fields {slew capacitance input_pin fanout} -digits 3 > $rep/hold_fast.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $rep/electrical.rpt

# The worst path over all path groups, and the violating endpoints with their summed slack.
proc worst {min_max corner} {
    set best ""
    foreach p [find_timing_paths -path_delay $min_max -scenes $corner -group_path_count 1 -sort_by_slack] {
        if {$best == "" || [get_property $p slack] < [get_property $best slack]} { set best $p }
    }
    if {$best == ""} { return [list "" "" ""] }
    return [list [get_property $best slack] [get_full_name [get_property $best startpoint]] \
                 [get_full_name [get_property $best endpoint]]]
}
proc violations {min_max corner} {
    set n 0
    set tns 0.0
    foreach p [find_timing_paths -path_delay $min_max -scenes $corner -slack_max 0.0 \
                   -group_path_count 100000 -endpoint_path_count 1] {
        incr n
        set tns [expr {$tns + [get_property $p slack]}]
    }
    return [list $n $tns]
}
lassign [worst max slow] s_slack s_from s_to
lassign [worst min fast] h_slack h_from h_to
if {$s_slack == "" || $h_slack == ""} {
    puts "timing: no constrained path found"
    exit 1
}
lassign [violations max slow] s_n s_tns
lassign [violations min fast] h_n h_tns
puts [format "setup_slack_ns = %.4f" $s_slack]
puts "setup_path = $s_from -> $s_to"
puts [format "setup_tns_ns = %.4f" $s_tns]
puts "setup_violations = $s_n"
puts [format "hold_slack_ns = %.4f" $h_slack]
puts "hold_path = $h_from -> $h_to"
puts [format "hold_tns_ns = %.4f" $h_tns]
puts "hold_violations = $h_n"

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set fill 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m isFiller] || [string match sg13g2_fill_* [$m getName]] || [string match sg13g2_decap_* [$m getName]]} {
        incr fill
    } else {
        incr cells
    }
}
set core [$block getCoreArea]
puts "cells = $cells"
puts "fill_cells = $fill"
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
set die [$block getDieArea]
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
