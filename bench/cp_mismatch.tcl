#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# cp_mismatch.tcl  pump current match over 30 mismatch seeds
# ----------------------------------------------------------------------------

set sigma_one_fin 0.020
set seeds         30
set cells         {cp cpbias}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "Error: $name is not set"
        exit 1
    }
}

source [file join [file dirname [info script]] mismatch.tcl]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Same DC measurement as the pump deck, without its title line
set deck [slurp bench/cp.sp]
set body [join [lrange [split $deck \n] 1 end] \n]
set netlist [slurp $env(SIGNOFF_NETLIST)]
set failed 0

for {set seed 1} {$seed <= $seeds} {incr seed} {
    expr {srand($seed)}
    lassign [mismatch::scatter $netlist $cells $sigma_one_fin] varied count
    set cellfile [file join $env(SIGNOFF_DIR) cells_seed$seed.spice]
    set runfile  [file join $env(SIGNOFF_DIR) cp_seed$seed.sp]
    set logfile  [file join $env(SIGNOFF_DIR) cp_seed$seed.log]
    spill $cellfile $varied
    spill $runfile "* cp mismatch seed $seed\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$cellfile\"\n$body"

    set status [catch {exec ngspice -b $runfile >& $logfile} message]
    set log [slurp $logfile]
    set value {}
    regexp -line {^mismatch_pct = (\S+)\s*$} $log -> value

    if {$status != 0 || ![string is double -strict $value]
            || [regexp -line {^(Error|ERROR|Fatal)\M} $log]} {
        puts "Error: seed $seed gave no mismatch (see $logfile)"
        set failed 1
        continue
    }
    puts "mismatch_pct = $value"
}

exit $failed
