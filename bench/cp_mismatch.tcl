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

# Standard normal draw from the seeded generator (Box-Muller)
proc gauss {} {
    set u [expr {rand()}]
    while {$u <= 0.0} { set u [expr {rand()}] }
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * rand())}]
}

# One threshold offset for every transistor of the pump and its bias
proc scatter {netlist cells sigma_one_fin} {
    set out {}
    set cell {}
    set count 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell {}
        } elseif {$cell in $cells && [regexp -nocase {^n\S*\s} $line]} {
            if {![regexp -nocase {\mnfin\s*=\s*([0-9]+)} $line -> fins]} {
                error "no fin count in: $line"
            }
            set offset [expr {$sigma_one_fin / sqrt($fins) * [gauss]}]
            append line [format " delvtrand=%.6e" $offset]
            incr count
        }
        lappend out $line
    }
    if {$count == 0} { error "no transistor of $cells found in the netlist" }
    return [list [join $out \n] $count]
}

# Same DC measurement as the pump deck, without its title line
set deck [slurp bench/cp.sp]
set body [join [lrange [split $deck \n] 1 end] \n]
set netlist [slurp $env(SIGNOFF_NETLIST)]
set failed 0

for {set seed 1} {$seed <= $seeds} {incr seed} {
    expr {srand($seed)}
    lassign [scatter $netlist $cells $sigma_one_fin] varied count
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
