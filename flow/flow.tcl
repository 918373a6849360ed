package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [file normalize [pwd]]
set flow_home [file normalize $env(FLOW_HOME)]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file join $root build flow]
}
set design wake_sequencer
set results [file join $work results sky130hd $design base]
set logs [file join $work logs sky130hd $design base]

# run-time configuration
file delete -force $work
file mkdir $work
set config [file join $work config.mk]
set channel [open $config w]
puts $channel "PROJECT_ROOT := $root"
puts $channel "include [file join $root flow config.mk]"
close $channel

# place and route
set flow_log [file join $work flow.log]
if {[catch {exec make -C $flow_home DESIGN_CONFIG=$config FLOW_HOME=$flow_home \
        WORK_HOME=$work NUM_CORES=2 finish >& $flow_log}]} {
    fail "the flow stopped, see $flow_log"
}

proc read_json {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return [json::json2dict $text]
}

proc metric {metrics key path} {
    if {![dict exists $metrics $key]} {
        fail "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        fail "$key in $path is '$value', not a number"
    }
    return $value
}

# routing violations
set route_json [file join $logs 5_2_route.json]
set violations [metric [read_json $route_json] detailedroute__route__drc_errors $route_json]

# cells and area
set report_json [file join $logs 6_report.json]
set report [read_json $report_json]
set cells [metric $report finish__design__instance__count__stdcell $report_json]
set area [metric $report finish__design__instance__area__stdcell $report_json]

# one corner at a time
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}
set figures {}
foreach {corner library} $corners {
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        [list read_liberty [file join $libraries $library]] \
        [list read_db [file join $results 6_final.odb]] \
        [list read_sdc [file join $root flow wake_sequencer.sdc]] \
        [list read_spef [file join $results 6_final.spef]] \
        {set_propagated_clock [all_clocks]} \
        {set_timing_derate -early 0.95} \
        {set_timing_derate -late 1.05} \
        {puts "setup_slack [worst_slack -max]"} \
        {puts "hold_slack [worst_slack -min]"} \
        {report_checks -path_delay min_max -format full_clock_expanded}] \n]
    close $channel
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $script >& $sta_log}]} {
        fail "OpenSTA stopped at the $corner corner, see $sta_log"
    }
    set channel [open $sta_log]
    set output [read $channel]
    close $channel
    if {[regexp -line {^\[ERROR} $output]} {
        fail "OpenSTA reported an error at the $corner corner, see $sta_log"
    }
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack (\\S+)\$" $output -> slack]
                || ![string is double -strict $slack] || abs($slack) > 1e6} {
            fail "no $check slack at the $corner corner, see $sta_log"
        }
        dict set figures $corner $check $slack
    }
}

proc worst {figures check} {
    return [tcl::mathfunc::min {*}[lmap corner [dict keys $figures] {
        dict get $figures $corner $check
    }]]
}

puts "violations = $violations"
puts [format "setup_slack_ns = %.4f" [worst $figures setup]]
puts [format "hold_slack_ns = %.4f" [worst $figures hold]]
foreach corner [dict keys $figures] {
    puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $figures $corner setup]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $figures $corner hold]]
}
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]
