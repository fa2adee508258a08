# Timing of the routed controller at one corner, as raw numbers for tools/ctl_flow_report.py

read_liberty $::env(CTL_LIBERTY)
read_db $::env(CTL_RESULTS)/6_final.odb
read_spef $::env(CTL_RESULTS)/6_final.spef
read_sdc $::env(CTL_SDC)
set_propagated_clock [all_clocks]

puts "corner_liberty [file tail $::env(CTL_LIBERTY)]"
# every net with a load must carry the SPEF's parasitics
set scene [sta::cmd_scene]
proc print_driver {driver net} {
    set loads [llength [sta::net_load_pins $net]]
    puts "driver [get_full_name $driver] loads $loads annotated [sta::parasitics_annotated $driver $::scene]"
}
foreach net [get_nets *] {
    foreach driver [get_pins -quiet -of_objects $net -filter "direction == output"] {
        print_driver $driver $net
    }
}
foreach port [all_inputs] {
    print_driver [sta::get_port_pin $port] [get_nets [get_name $port]]
}
puts "setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end

# layout figures, once
if {[info exists ::env(CTL_LAYOUT)]} {
    puts "antenna_nets [check_antennas]"
    set block [ord::get_db_block]
    set micron [[ord::get_db_tech] getDbUnitsPerMicron]
    set core [$block getCoreArea]
    puts "core_um [expr {double([$core xMin]) / $micron}] [expr {double([$core yMin]) / $micron}]\
        [expr {double([$core xMax]) / $micron}] [expr {double([$core yMax]) / $micron}]"
    foreach inst [$block getInsts] {
        dict incr masters [[$inst getMaster] getName]
    }
    dict for {master count} $masters {
        puts "master $master $count"
    }
}
