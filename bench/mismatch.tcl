# ----------------------------------------------------------------------------
# mismatch.tcl  threshold mismatch draws for the seed benches
# ----------------------------------------------------------------------------

namespace eval mismatch {}

# Standard normal draw from the seeded generator (Box-Muller)
proc mismatch::gauss {} {
    set u [expr {rand()}]
    while {$u <= 0.0} { set u [expr {rand()}] }
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * rand())}]
}

# One threshold offset for every transistor of the given cells, sigma_one_fin
# over the root of its fin count; returns the netlist and the device count
proc mismatch::scatter {netlist cells sigma_one_fin} {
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
