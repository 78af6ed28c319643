# Routed timing at one corner

foreach name {THERM_CORNER THERM_LIBERTY THERM_RESULTS THERM_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
set corner $::env(THERM_CORNER)
set results $::env(THERM_RESULTS)

proc load_routed {corner results} {
    # Read the cells and the routed netlist
    foreach liberty $::env(THERM_LIBERTY) {
        read_liberty $liberty
    }
    read_verilog [file join $results 6_final.v]
    link_design therm_ctrl

    # Annotate the extracted wires
    read_spef [file join $results 6_final.spef]

    # Apply the constraints with the built clock tree
    set ::clock_tree_built 1
    read_sdc $::env(THERM_SDC)

    # Derate cells and wires by 5%
    foreach type {-cell_delay -net_delay} {
        set_timing_derate -early 0.95 $type
        set_timing_derate -late 1.05 $type
    }
}

proc report_corner {corner} {
    set_cmd_units -time ns
    puts "Corner: $corner"
    foreach liberty $::env(THERM_LIBERTY) {
        puts "Liberty: $liberty"
    }
    report_units

    # Show the worst paths
    puts "\nWorst setup path"
    report_checks -path_delay max -fields {slew cap fanout} -digits 3
    puts "\nWorst hold path"
    report_checks -path_delay min -fields {slew cap fanout} -digits 3

    # List design rule violators
    report_check_types -max_slew -max_capacitance -max_fanout -violators

    # Give the summary figures
    puts ""
    report_tns -digits 3
    report_worst_slack -max -digits 3
    report_worst_slack -min -digits 3
}

if {[catch {load_routed $corner $results; report_corner $corner} message]} {
    puts stderr "timing.tcl: $message"
    exit 1
}
exit 0
