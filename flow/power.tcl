# SUSTEP logic power in OpenSTA: the synthesised netlist (flow/synth.tcl) at the kit's typical Liberty, the
# clocks of flow/sustep_ctrl.sdc, and switching activity from a gate-level VCD of that netlist
# (benches/lib/logic_power.py replays the bench's inputs on it).
#
#   sta -no_init -exit flow/power.tcl
# Environment: POWER_NETLIST, POWER_SDC, POWER_VCD, POWER_SCOPE (the netlist's instance in the VCD, "/" between
# levels), POWER_LIB (default: the kit's typical Liberty), POWER_SPEF (optional: the routed netlist's parasitics).
# Prints `key = value` lines: cells, area_um2, wire_load (or spef), pins, annotated_pins, and the power in W.

if {[info exists ::env(POWER_LIB)]} {
    set lib $::env(POWER_LIB)
} else {
    set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
}
read_liberty $lib
read_verilog $::env(POWER_NETLIST)
link_design sustep_ctrl
read_sdc $::env(POWER_SDC)

# Wires: the routed netlist's extracted parasitics (POWER_SPEF), else the Liberty's wire-load model for the
# design's area (its wire_load_selection "4_metls_routing").
set area 0.0
foreach c [get_cells *] {
    set area [expr {$area + [get_property [get_property $c liberty_cell] area]}]
}
if {[info exists ::env(POWER_SPEF)] && $::env(POWER_SPEF) != ""} {
    read_spef $::env(POWER_SPEF)
    set_propagated_clock [all_clocks]
    set wl spef
} else {
    set wl 500k
    foreach {lo hi name} {0 635 0_1k 635 3175 0_5k 3175 6350 1k 6350 12701 2k 12701 31752 5k 31752 63504 10k
                          63504 190512 30k 190512 317520 50k 317520 635040 100k 635040 1270080 200k} {
        if {$area >= $lo && $area < $hi} { set wl $name; break }
    }
    set_wire_load_mode top
    set_wire_load_model -name $wl
}

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)

# Share of the leaf pins whose activity came from the VCD (the rest is propagated from them).
set npins 0
set nvcd 0
foreach p [get_pins -hierarchical *] {
    set dir [get_property $p direction]
    if {$dir == "internal"} { continue }
    incr npins
    if {[lindex [get_property $p activity] 2] == "vcd"} { incr nvcd }
}
foreach p [get_ports *] {
    incr npins
    if {[lindex [get_property $p activity] 2] == "vcd"} { incr nvcd }
}

report_power -digits 6
set pw [sta::design_power [sta::cmd_scene]]
puts "cells = [llength [get_cells *]]"
puts [format "area_um2 = %.1f" $area]
puts "wire_load = $wl"
puts "pins = $npins"
puts "annotated_pins = $nvcd"
puts [format "power_internal_w = %.6e" [lindex $pw 0]]
puts [format "power_switching_w = %.6e" [lindex $pw 1]]
puts [format "power_leakage_w = %.6e" [lindex $pw 2]]
puts [format "power_total_w = %.6e" [lindex $pw 3]]
