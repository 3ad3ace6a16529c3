#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow.tcl  controller flow bench: routing violations, slack, cost
# ----------------------------------------------------------------------------
# Only "name = value" lines go to stdout; the rest is logged in SIGNOFF_DIR.

set root [pwd]
source [file join $root bench cpu.tcl]
set started [cpu_seconds]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} { error "SIGNOFF_DIR is not set" }
set dir [file normalize $env(SIGNOFF_DIR)]
file mkdir $dir
set log [file join $dir flow.log]

# ============================================================================
# Flow
# ============================================================================
if {[catch {exec tclsh [file join $root flow ctrl_flow.tcl] 2> $log} output]} {
    error "the controller flow failed: $output; see $log"
}

# ============================================================================
# Figures
# ============================================================================
set names {route_violations slack_slow_ps slack_fast_ps area_um2 power_uw cells}
set figures [dict create]
foreach line [split [string trim $output] \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { error "unparsed line from the flow: '$line'" }
    if {$name ni $names} { error "unknown figure from the flow: $name" }
    if {[dict exists $figures $name]} { error "figure $name printed twice" }
    if {![string is double -strict $value]} { error "figure $name is not a number: '$value'" }
    dict set figures $name $value
}
foreach name $names {
    if {![dict exists $figures $name]} { error "the flow printed no $name" }
    puts "$name = [dict get $figures $name]"
}
puts [format "cpu_s = %.1f" [expr {[cpu_seconds] - $started}]]
