# ----------------------------------------------------------------------------
# cpu.tcl  CPU seconds of a bench and its simulations
# ----------------------------------------------------------------------------

# CPU seconds of this process and of every child it has waited for
proc cpu_seconds {} {
    set handle [open /proc/self/stat]
    set fields [split [lindex [split [read $handle] ")"] end]]
    close $handle
    set ticks 0
    foreach index {12 13 14 15} { incr ticks [lindex $fields $index] }
    return [expr {$ticks / 100.0}]
}
