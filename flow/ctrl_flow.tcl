#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ctrl_flow.tcl  controller through the stock flow, routed figures
# ----------------------------------------------------------------------------
# tclsh flow/ctrl_flow.tcl, from the project root. Only "name = value" lines
# go to stdout. The flow, its logs and the timing reports stay in build/flow/ctrl.

# ============================================================================
# Timing of one corner, when openroad runs this file
# ============================================================================
if {[info exists env(CTRL_TIMING_CORNER)]} {
    set results $env(CTRL_RESULTS)
    foreach library $env(CTRL_LIBERTY) { read_liberty $library }
    read_db [file join $results 6_final.odb]
    read_sdc $env(CTRL_SDC)
    set_propagated_clock [all_clocks]
    read_spef [file join $results 6_final.spef]

    # The SDC sets the derate too; it is repeated so that the figure never goes without it
    set_timing_derate -early 0.95
    set_timing_derate -late  1.05

    report_checks -path_delay max -group_path_count 5 -digits 1
    report_checks -path_delay min -group_path_count 5 -digits 1
    report_check_types -max_slew -max_capacitance -violators
    puts "timing setup = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
    puts "timing hold = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
    exit 0
}

# ============================================================================
# Stock flow
# ============================================================================
set root    [pwd]
set config  [file join $root flow ctrl.mk]
set sdc     [file join $root flow mazclk_ctrl.sdc]
set work    [file join $root build flow ctrl]
set results [file join $work results asap7 mazclk_ctrl base]
set reports [file join $work reports asap7 mazclk_ctrl base]
set logs    [file join $work logs asap7 mazclk_ctrl base]

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} { error "FLOW_HOME is not the stock flow's folder" }
if {![file exists $config]} { error "run from the project root: no $config" }
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} { error "$tool is not on the path" }
}

proc read_text {path} {
    if {![file exists $path]} { error "the flow wrote no $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# make only rebuilds what changed, and a changed setting changes nothing it
# tracks, so every run starts from an empty folder.
file delete -force $work
file mkdir $work
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work]

# Stages and their threads
# Placement and the clock tree gain nothing from more threads at this size,
# while routing runs about three times faster on four at almost the same CPU
# (doc/notes/flow-cpu.md). Routing takes eight, the cores of the CI machine,
# because the flow's fault rerun routes while few other runs are left. The
# counts are fixed rather than taken from the machine, although 1, 2 and 4
# threads gave the same layout. The stock timing report after each stage is skipped because
# nothing reads it, and the last goal is the final report's log, which leaves
# out the GDS merge of the default goal.
set stages [list \
    [list NUM_CORES=1 SKIP_REPORT_METRICS=1 cts] \
    [list NUM_CORES=8 SKIP_REPORT_METRICS=1 route] \
    [list NUM_CORES=1 [file join $logs 6_report.log]]]
foreach stage $stages {
    if {[catch {exec {*}$make {*}$stage >>& [file join $work flow.log]}]} {
        error "the stock flow failed; see [file join $work flow.log]"
    }
}

# ============================================================================
# Figures of the flow's own reports
# ============================================================================
proc metric {file name} {
    if {![regexp "\"$name\": *(\[-+0-9.eE\]+)" [read_text $file] -> value]} {
        error "no $name in $file"
    }
    return $value
}

set route  [file join $logs 5_2_route.json]
set finish [file join $logs 6_report.json]
set figures [dict create]
dict set figures route_violations [metric $route detailedroute__route__drc_errors]
dict set figures area_um2         [metric $finish finish__design__instance__area__stdcell]
dict set figures cells            [metric $finish finish__design__instance__count__stdcell]

# Power of the slow corner: the Total row of report_power under "Corner: WC"
set power ""
set section ""
foreach line [split [read_text [file join $reports 6_finish.rpt]] \n] {
    if {[string match "finish report_power" $line]} { set section power }
    if {$section eq "power" && $line eq "Corner: WC"} { set section WC }
    if {$section eq "WC" && [regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> power]} break
}
if {![string is double -strict $power]} { error "no power of the WC corner in 6_finish.rpt" }
dict set figures power_uw [expr {$power * 1e6}]

# ============================================================================
# Routed timing, one corner a session
# ============================================================================
# Both sessions run at once. Each is opened as a pipe only so that close can
# wait for it and report its exit status.
set sessions [dict create]
foreach corner {WC BC} {
    set printed [exec make -s --no-print-directory -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work print-${corner}_LIB_FILES]
    if {![regexp -line "^${corner}_LIB_FILES: (.+)\$" $printed -> libraries]} { error "the flow gives no $corner Liberty" }

    set env(CTRL_TIMING_CORNER) $corner
    set env(CTRL_LIBERTY)       $libraries
    set env(CTRL_RESULTS)       $results
    set env(CTRL_SDC)           $sdc
    set report [file join $work timing_$corner.rpt]
    dict set sessions $corner [open |[list openroad -no_init -exit -threads 1 [info script] >& $report] w]
}

foreach corner {WC BC} name {slack_slow_ps slack_fast_ps} {
    set report [file join $work timing_$corner.rpt]
    if {[catch {close [dict get $sessions $corner]}]} {
        error "timing at $corner failed; see $report"
    }
    # Known warnings: the kit's Liberty has timing groups on output ports, and
    # fdiv shares no period with clk_ref. Any other, such as a constraint that
    # matches nothing, stops the bench.
    set text [read_text $report]
    foreach line [split $text \n] {
        if {[regexp {^\[(ERROR|WARNING) (\S+)\]} $line -> kind id] && $id ni {STA-1212 STA-1010}} {
            error "timing at $corner: $line"
        }
    }
    if {![regexp -line {^timing setup = (\S+)$} $text -> setup] || ![regexp -line {^timing hold = (\S+)$} $text -> hold]} {
        error "timing at $corner printed no slack; see $report"
    }
    dict set figures $name [expr {min($setup, $hold)}]
}

dict for {name value} $figures {
    if {![string is double -strict $value]} { error "$name is not a number: '$value'" }
    puts [format "%s = %.6g" $name $value]
}
