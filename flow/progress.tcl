#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# progress.tcl  a bench command with its lock deck's progress
# ----------------------------------------------------------------------------
# tclsh flow/progress.tcl FOLDER SECONDS -- COMMAND ...
#
# Runs COMMAND with its output passed through, and every SECONDS of wall time
# prints where the transistor lock deck in the run folder FOLDER stands: in
# simulated ns of its stop time where ngspice's own progress lines reach
# lock.log, else the CPU time of the ngspice process running it. It reads the
# run folder and changes nothing in it. Exits with the command's status.

set split [lsearch -exact $argv --]
if {$split != 2 || [llength $argv] < 4} {
    puts stderr "usage: tclsh flow/progress.tcl FOLDER SECONDS -- COMMAND ..."
    exit 2
}
lassign $argv folder period
set command [lrange $argv 3 end]
if {![string is double -strict $period] || $period <= 0} {
    puts stderr "progress period '$period' is not a positive number of seconds"
    exit 2
}
set started [clock seconds]

# ============================================================================
# Lock deck progress
# ============================================================================
proc tail {path bytes} {
    set handle [open $path rb]
    seek $handle 0 end
    set size [tell $handle]
    seek $handle [expr {max(0, $size - $bytes)}]
    set text [read $handle]
    close $handle
    return $text
}

# The deck's stop time from its tran line, in ns, or "" before it is written
proc stop_ns {deck} {
    if {![file exists $deck] || [file mtime $deck] < $::started} { return "" }
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\s*tran\s+\S+\s+(\S+)} $text -> stop]} { return "" }
    if {![string is double -strict $stop]} { return "" }
    return [expr {$stop * 1e9}]
}

# CPU seconds of the ngspice process that runs deck, or "" when none does.
# signoff's start-up file for ngspice sets norefvalue, which a deck cannot
# unset, so the simulator prints no simulated time and this is what is left.
proc deck_cpu {deck} {
    set deck [file normalize $deck]
    foreach entry [glob -nocomplain -directory /proc -types d {[0-9]*}] {
        if {[catch {open [file join $entry cmdline] rb} handle]} continue
        set words [split [string trimright [read $handle] \0] \0]
        close $handle
        if {[file tail [lindex $words 0]] ne "ngspice" || [file normalize [lindex $words end]] ne $deck} continue
        if {[catch {open [file join $entry stat]} handle]} continue
        set fields [split [lindex [split [read $handle] ")"] end]]
        close $handle
        return [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
    }
    return ""
}

proc report {} {
    global folder started period
    set minutes [format %.1f [expr {([clock seconds] - $started) / 60.0}]]
    set deck [file join $folder lock.sp]
    set log [file join $folder lock.log]
    set stop [stop_ns $deck]
    if {$stop eq ""} {
        set logs [llength [glob -nocomplain -directory $folder *.log]]
        puts "progress: $minutes min, lock deck not started, $logs block runs in $folder"
    } elseif {![file exists $log] || [file mtime $log] < $started} {
        puts "progress: $minutes min, lock deck written, not yet running"
    } else {
        set now ""
        foreach value [regexp -all -inline {Reference value\s*:\s*([-+0-9.eE]+)} [tail $log 4096]] {
            set now $value
        }
        if {[regexp {deck_complete} [tail $log 4096]]} {
            puts [format "progress: %s min, lock deck ended at %.0f of %.0f ns" $minutes $stop $stop]
        } elseif {[string is double -strict $now] && [regexp {^[-+0-9.eE]+$} $now]} {
            set ns [expr {$now * 1e9}]
            puts [format "progress: %s min, lock deck at %.1f of %.0f ns (%.0f%%)" \
                      $minutes $ns $stop [expr {100.0 * $ns / $stop}]]
        } elseif {[set cpu [deck_cpu $deck]] ne ""} {
            puts [format "progress: %s min, lock deck of %.0f ns running, %.1f min of CPU so far" \
                      $minutes $stop [expr {$cpu / 60.0}]]
        } else {
            puts "progress: $minutes min, lock deck of [format %.0f $stop] ns, no ngspice process running it"
        }
    }
    flush stdout
    after [expr {int($period * 1000)}] report
}

# ============================================================================
# Command, passed through
# ============================================================================
set channel [open |[list {*}$command 2>@stderr] r]
fconfigure $channel -blocking 0 -buffering line
fileevent $channel readable {
    puts -nonewline [read $channel]
    flush stdout
    if {[eof $channel]} { set done 1 }
}
after [expr {int($period * 1000)}] report
vwait done

fconfigure $channel -blocking 1
set status [catch {close $channel} message options]
if {$status} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} { exit [lindex [dict get $options -errorcode] 2] }
    puts stderr $message
    exit 1
}
exit 0
