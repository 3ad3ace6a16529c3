#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# deliver.tcl  plot and figures of one bench run, missed rows
# ----------------------------------------------------------------------------
# tclsh flow/deliver.tcl BENCH CORNER PLOT DESTINATION
#
# Exits 0 whenever the bench's simulation ran and printed its figures, missed
# rows or not, and 1 when it did not run.

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh flow/deliver.tcl BENCH CORNER PLOT DESTINATION"
    exit 2
}
lassign $argv bench corner plot destination
set folder [file join build signoff mazclk.sim.$bench spec]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Figures of the run: a command bench logs to command.log, a deck to run.log
set log ""
foreach name {command.log run.log} {
    if {[file exists [file join $folder $bench $corner $name]]} { set log [file join $folder $bench $corner $name] }
}
if {$log eq ""} {
    puts stderr "the $bench bench did not run at $corner: no log in [file join $folder $bench $corner]"
    exit 1
}
set figures {}
foreach line [split [read_file $log] \n] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$} $line -> name value]} {
        lappend figures $name $value
    }
}
if {![llength $figures]} {
    puts stderr "the $bench bench at $corner printed no figure; see $log"
    exit 1
}
puts "== $bench at $corner"
foreach {name value} $figures { puts [format "  %-24s %s" $name $value] }

# Rows judged on this run
set table [file join $folder table.md]
if {![file exists $table]} {
    puts stderr "no row table at $table"
    exit 1
}
set missed {}
foreach line [split [read_file $table] \n] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[llength $cells] < 8 || [lindex $cells 0] in {Row ---}} continue
    lassign $cells row limit worst unit where least greatest status
    puts "  row: $row: $worst $unit ($limit), $status"
    if {![string match "met*" $status]} { lappend missed "$row ($worst $unit, $limit)" }
}
if {[llength $missed]} {
    puts "== rows missed at $corner:"
    foreach row $missed { puts "  $row" }
} else {
    puts "== every row of the $bench bench is met at $corner"
}

# Plot
set source [file join $folder $bench $corner $plot]
if {![file exists $source]} {
    puts stderr "the run made no plot $source"
    exit 1
}
file mkdir [file dirname $destination]
file copy -force $source $destination
puts "== plot $destination"
exit 0
