# ----------------------------------------------------------------------------
# track_dac.tcl  tracking DAC steps under threshold mismatch
# ----------------------------------------------------------------------------
# Sourced by track_mismatch.tcl after blocks.tcl and mismatch.tcl.
#
# Every slice's current is read in one operating point a seed: all slices
# on, vctrl at vcal_mid and the header's drain held at the ring's own supply
# at the calibration code. The 30 seeds and the nominal copy are vco copies
# side by side in one deck. The current of every code follows from the
# slices (mazclk.track), and a current step turns into a frequency step with
# the ring's d ln f / dI, read from ring runs 16 codes apart at four codes.
# The worst carry is then read again by ring runs of its seed at both codes.

namespace eval track_dac {
    variable sensed {0 512 1024 2031}
    variable apart  16
}

# devices of every slice: {port fixed vctrl units switch}, from the vco netlist
proc track_dac::slices {lines} {
    set fixed {}
    set tuned {}
    set switch {}
    foreach line $lines {
        if {![regexp -nocase {^\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+.*\mnfin=(\d+)} $line -> name drain gate source fins]} continue
        if {$gate eq "vctrl" && [regexp {^(tseg\d|track\d)_d$} $drain -> port]} { dict set tuned $port [list $name $fins] }
        if {$drain ne "vring" || ![regexp {^(tseg\d|track\d)_gate$} $gate -> port]} continue
        if {$source eq "${port}_d"} { dict set switch $port $name } else { dict set fixed $port [list $name $fins] }
    }
    set found {}
    foreach port {tseg0 tseg1 tseg2 tseg3 tseg4 tseg5 tseg6 track0 track1 track2 track3 track4 track5 track6 track7} {
        if {![dict exists $fixed $port] || ![dict exists $tuned $port] || ![dict exists $switch $port]} {
            error "vco: no fixed, switch or vctrl device of slice $port"
        }
        lassign [dict get $fixed $port] fixed_name units
        lassign [dict get $tuned $port] tuned_name tuned_units
        if {$units != $tuned_units} { error "vco: slice $port has $units fixed and $tuned_units vctrl fins" }
        lappend found [list $port $fixed_name $tuned_name $units [dict get $switch $port]]
    }
    return $found
}

# slice currents of the nominal copy and of every seed, in A, from one deck.
# Each copy holds only the slices, switched on, with their drains on the held
# node, so that no ring or band node floats in the operating point.
proc track_dac::currents {seeds sigma vctrl supply} {
    lassign [blocks::subckt_lines vco] ports parameters lines
    set slices [slices $lines]
    set names {}
    foreach slice $slices {
        lassign $slice port fixed tuned units switch
        lappend names [string tolower $fixed] [string tolower $tuned] [string tolower $switch]
    }
    set cell ".subckt vco $ports $parameters\n[join $lines \n]\n.ends\n"
    set body ""
    set prints ""
    for {set seed 0} {$seed <= $seeds} {incr seed} {
        if {$seed == 0} {
            set text $cell
        } else {
            expr {srand($seed)}
            lassign [mismatch::scatter $cell vco $sigma] text count
        }
        append body ".subckt dac_seed$seed vctrl vring vddr vss\n"
        foreach line [split $text \n] {
            if {![regexp -nocase {^\s*(n\S+)\s} $line -> name] || [string tolower $name] ni $names} continue
            append body "[regsub -all {\m(tseg\d|track\d)_gate\M} $line vss]\n"
        }
        append body ".ends\nxseed$seed vctrl held vdd 0 dac_seed$seed\n"
        foreach slice $slices {
            lassign $slice port fixed tuned
            foreach name [list $fixed $tuned] {
                set vector "@n.xseed$seed.[string tolower $name]\[ids\]"
                append prints "let value = $vector\necho \"@ ids_${seed}_$name = \$&value\"\n"
            }
        }
    }
    set deck "$body
vsupply vdd 0 {vdd}
vtune vctrl 0 $vctrl
vheld held 0 $supply
.control
op
$prints[blocks::complete]
.endc
"
    set found [blocks::run_deck dac_currents $deck]
    set result {}
    for {set seed 0} {$seed <= $seeds} {incr seed} {
        set segments {}
        set bits {}
        foreach slice $slices {
            lassign $slice port fixed tuned
            set current [expr {-[blocks::need $found ids_${seed}_$fixed] - [blocks::need $found ids_${seed}_$tuned]}]
            if {$current <= 0} { error "slice $port of seed $seed carries $current A" }
            if {[string match tseg* $port]} { lappend segments $current } else { lappend bits $current }
        }
        dict set result $seed [list $segments $bits]
    }
    return $result
}

# DAC current at a code from the slice currents
proc track_dac::current {currents code} {
    lassign $currents segments bits
    set total 0.0
    for {set segment 0} {$segment < ($code >> 8)} {incr segment} { set total [expr {$total + [lindex $segments $segment]}] }
    for {set bit 0} {$bit < 8} {incr bit} {
        if {($code >> $bit) & 1} { set total [expr {$total + [lindex $bits $bit]}] }
    }
    return $total
}

# ring frequency on a band at vcal_mid at a list of codes, from the netlist given
proc track_dac::ring_codes {name netlist band vctrl codes} {
    set kept $blocks::state(netlist)
    set blocks::state(netlist) $netlist
    set result {}
    foreach value $codes {
        set blocks::track_code $value
        set blocks::rings {}
        set blocks::couplings {}
        set blocks::supplies {}
        dict set result $value [lindex [blocks::ring ${name}_$value [list [list $band $vctrl]]] 0]
    }
    set blocks::track_code $blocks::track_cal
    set blocks::rings {}
    set blocks::couplings {}
    set blocks::supplies {}
    set blocks::state(netlist) $kept
    return $result
}

# figures of the DAC over the seeds; band is the lock band of the run
proc track_dac::run {seeds sigma band} {
    variable sensed
    variable apart
    set vctrl [format %.4f $blocks::vcal_mid]

    # ring's own supply at the calibration code, and the sensitivity
    set blocks::track_code $blocks::track_cal
    set blocks::rings {}
    blocks::ring dac_supply [list [list $band $vctrl]]
    set supply [blocks::ring_supply $band $vctrl]
    blocks::say [format "tracking DAC: band %d, vctrl %s V, header drain held at %.4f V" $band $vctrl $supply]
    set codes {}
    foreach code $sensed { lappend codes $code [expr {$code + $apart}] }
    set frequencies [ring_codes dac_sense $blocks::state(netlist) $band $vctrl $codes]

    set all [currents $seeds $sigma $vctrl $supply]
    set nominal [dict get $all 0]
    set points {}
    foreach code $sensed {
        set upper [expr {$code + $apart}]
        set slope [expr {log([dict get $frequencies $upper] / [dict get $frequencies $code]) \
                             / ([current $nominal $upper] - [current $nominal $code])}]
        lappend points --sensitivity [expr {$code + $apart / 2}]:$slope
        blocks::say [format "code %4d: %.6g GHz, %.4f%% a code, d ln f / dI %.4g per mA" $code \
                         [expr {[dict get $frequencies $code] / 1e9}] \
                         [expr {100 * log([dict get $frequencies $upper] / [dict get $frequencies $code]) / $apart}] \
                         [expr {$slope * 1e-3}]]
    }

    # steps of every seed
    set worst {}
    set largest 0.0
    set backward 0
    for {set seed 0} {$seed <= $seeds} {incr seed} {
        lassign [dict get $all $seed] segments bits
        set found [blocks::python -m mazclk.track steps --segments {*}$segments --bits {*}$bits {*}$points]
        set low [blocks::need $found step_min_pct]
        set code [expr {int([blocks::need $found step_min_code])}]
        set high [blocks::need $found step_max_pct]
        if {$seed == 0} {
            set nominal_min $low
            set nominal_max $high
        } else {
            if {$worst eq "" || $low < [lindex $worst 1]} { set worst [list $seed $low $code] }
            set largest [expr {max($largest, $high)}]
            if {$low < 0} { incr backward }
        }
        blocks::say [format "seed %2d: smallest step %+.4f%% at code %d, largest %.4f%% at code %d, %d steps back" \
                         $seed $low $code $high [expr {int([blocks::need $found step_max_code])}] \
                         [expr {int([blocks::need $found steps_backward])}]]
    }

    # the worst carry again, by ring runs of its seed
    lassign $worst seed low code
    lassign [blocks::subckt_lines vco] ports parameters lines
    expr {srand($seed)}
    set cell ".subckt vco $ports $parameters\n[join $lines \n]\n.ends\n"
    lassign [mismatch::scatter $cell vco $sigma] varied count
    set netlist [blocks::read_text $blocks::state(netlist)]
    set start [string first ".subckt vco " $netlist]
    set end [string first ".ends" $netlist $start]
    if {$start < 0 || $end < 0} { error "no vco subcircuit in $blocks::state(netlist)" }
    set text [string replace $netlist $start [expr {$end + 4}] [string trimright $varied \n]]
    set path [file join $blocks::state(dir) cells_dac_seed$seed.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set check [ring_codes dac_worst $path $band $vctrl [list $code [expr {$code + 1}]]]
    set ring_step [expr {100 * log([dict get $check [expr {$code + 1}]] / [dict get $check $code])}]
    blocks::say [format "worst carry: seed %d, code %d to %d, %+.4f%% from currents, %+.4f%% from ring runs" \
                     $seed $code [expr {$code + 1}] $low $ring_step]

    return [dict create step_min_pct $low step_min_seed $seed step_min_code $code step_min_ring_pct $ring_step \
                step_max_pct $largest seeds_backward $backward step_min_nominal_pct $nominal_min \
                step_max_nominal_pct $nominal_max dac_band $band dac_supply_v $supply]
}
