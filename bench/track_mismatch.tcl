#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# track_mismatch.tcl  window comparator trip points over 30 mismatch seeds
# ----------------------------------------------------------------------------
# Run by signoff from the project root. Only "name = value" lines go to
# stdout; everything else is logged in SIGNOFF_DIR.

source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] mismatch.tcl]

set sigma_one_fin 0.020
set seeds         30
set side_by_side  3
set cells         {vcmp cpbias}

blocks::init track_mismatch
set dir $blocks::state(dir)
set vdd $blocks::state(vdd)

# ============================================================================
# Path of c1
# ============================================================================
# c1 is moved through the filter as in the top, with the pump node driven by a
# source that leads c1 by the filter's R1 C1 times c1's slope, so c1 follows
# the path below exactly from the operating point. c1 rests mid-band while the
# kick is read, falls slowly through tap_lo, moves fast to below tap_hi and
# rises slowly through it. Each comparator is read on the ramp that enters its
# own side from inside the band, because an output that is not asserted has
# no glitch at the decision.
set period   4e-9
set decide   4.01e-9
set tau      [expr {1.72e3 * $blocks::state(rscale) * 73e-12 * $blocks::state(cscale)}]
set step     1e-3
set span     7e-3
set slow     [expr {$step / $period}]
set mid      [expr {$vdd * 65.0 / 140.0}]
set tap_lo   [expr {$vdd * 61.0 / 140.0}]
set tap_hi   [expr {$vdd * 69.0 / 140.0}]

# points (time, c1) of the path; the ramps start a quarter period after a
# decision so that every decision falls inside a segment
set rest_end [expr {2 * $period + $decide - $period / 4}]
set lo_start [expr {$rest_end + $period}]
set lo_end   [expr {$lo_start + 2 * $span / $slow}]
set hi_start [expr {$lo_end + $period}]
set hi_end   [expr {$hi_start + 2 * $span / $slow}]
set stop     [expr {$hi_end + $period / 2}]
set path [list 0 $mid $rest_end $mid \
              $lo_start [expr {$tap_lo + $span}] $lo_end [expr {$tap_lo - $span}] \
              $hi_start [expr {$tap_hi - $span}] $hi_end [expr {$tap_hi + $span}]]

# the pump node: c1 plus tau times the slope of each segment
proc pump_source {path tau} {
    set points {}
    set slope_before 0.0
    foreach {time value} $path {next_time next_value} [lrange $path 2 end] {
        set slope [expr {$next_time eq "" ? 0.0 : ($next_value - $value) / ($next_time - $time)}]
        if {$time == 0} {
            lappend points 0 [format %.6g [expr {$value + $tau * $slope}]]
        } else {
            lappend points [format %.6g $time] [format %.6g [expr {$value + $tau * $slope_before}]]
            lappend points [format %.6g [expr {$time + 20e-12}]] [format %.6g [expr {$value + $tau * $slope}]]
        }
        set slope_before $slope
    }
    return "pwl([join $points])"
}

# ============================================================================
# Decks
# ============================================================================
# Every instance has its own ladder, filter and reference buffers, so that the
# kick of one comparator reaches no other. The nominal instance (index 0) has
# no offsets and gives the kick.
proc renamed {text cell suffix} {
    set block {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regsub -nocase "^\\.subckt\\s+$cell\\s" $line ".subckt ${cell}_$suffix " line]} { set inside 1 }
        if {$inside} { lappend block $line }
        if {$inside && [regexp -nocase {^\.ends} $line]} { return [join $block \n] }
    }
    error "no complete $cell subcircuit in the varied netlist"
}

proc instance {index suffix} {
    set bias   [expr {$suffix eq "" ? "cpbias" : "cpbias_$suffix"}]
    set window [expr {$suffix eq "" ? "vcmp" : "vcmp_$suffix"}]
    return "xrefa$index 0 vbench refsrc refb$index INVx2_ASAP7_75t_R
xrefb$index 0 vbench refb$index ref$index INVx2_ASAP7_75t_R
xbias$index vdd iref$index lo$index mid$index hi$index tlo$index thi$index vdd 0 $bias
viref$index iref$index 0 0.3
xlpf$index pump c1_$index vctrl$index 0 lpf
xvcmp$index ref$index c1_$index thi$index tlo$index above$index below$index vdd 0 $window
"
}

# A trip point is the mean of c1 at the first decision that asserts the output
# and at the decision before it, less the tap at the first. The output is read
# again after ref has risen, to check that the latch holds the decision over
# the edge where the controller samples it.
proc readings {index} {
    global vdd decide period lo_start hi_start
    set half [expr {$vdd / 2}]
    set settled [expr {$decide + $period / 2}]
    return "meas tran t_lo$index when v(below$index)=$half rise=1 from=[format %.6g $lo_start]
meas tran t_hi$index when v(above$index)=$half rise=1 from=[format %.6g $hi_start]
meas tran early_lo$index max v(below$index) from=[format %.6g $settled] to=[format %.6g $lo_start]
meas tran early_hi$index max v(above$index) from=[format %.6g $settled] to=[format %.6g $hi_start]
let d_lo$index = $decide + $period * floor((t_lo$index - $decide) / $period)
let d_hi$index = $decide + $period * floor((t_hi$index - $decide) / $period)
let p_lo$index = d_lo$index - $period
let p_hi$index = d_hi$index - $period
meas tran c1_lo$index find v(c1_$index) at=\$&d_lo$index
meas tran c1p_lo$index find v(c1_$index) at=\$&p_lo$index
meas tran tap_lo$index find v(tlo$index) at=\$&d_lo$index
meas tran c1_hi$index find v(c1_$index) at=\$&d_hi$index
meas tran c1p_hi$index find v(c1_$index) at=\$&p_hi$index
meas tran tap_hi$index find v(thi$index) at=\$&d_hi$index
let h_lo$index = d_lo$index + [expr {0.6 * $period}]
let h_hi$index = d_hi$index + [expr {0.6 * $period}]
meas tran hold_lo$index find v(below$index) at=\$&h_lo$index
meas tran hold_hi$index find v(above$index) at=\$&h_hi$index
echo \"@ hold_lo$index = \$&hold_lo$index\"
echo \"@ hold_hi$index = \$&hold_hi$index\"
let trip_lo$index = 1000 * ((c1_lo$index + c1p_lo$index) / 2 - tap_lo$index)
let trip_hi$index = 1000 * ((c1_hi$index + c1p_hi$index) / 2 - tap_hi$index)
echo \"@ trip_lo$index = \$&trip_lo$index\"
echo \"@ trip_hi$index = \$&trip_hi$index\"
echo \"@ d_lo$index = \$&d_lo$index\"
echo \"@ d_hi$index = \$&d_hi$index\"
echo \"@ early_lo$index = \$&early_lo$index\"
echo \"@ early_hi$index = \$&early_hi$index\"
"
}

proc kick_readings {index} {
    global rest_end decide
    set from [format %.6g [expr {$decide - 1e-9}]]
    set to   [format %.6g $rest_end]
    set text ""
    foreach {name node} [list tap_hi thi$index tap_lo tlo$index vcal_mid mid$index c1 c1_$index] {
        append text "meas tran kick_$name pp v($node) from=$from to=$to\n"
        append text "echo \"@ kick_$name = \$&kick_$name\"\n"
    }
    return $text
}

proc lane_deck {members} {
    global netlists path tau stop
    set text "vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
vpump pump 0 [pump_source $path $tau]
"
    set saved {}
    set measures ""
    foreach member $members {
        lassign $member index suffix
        if {$suffix ne ""} { append text [dict get $netlists $suffix] "\n" }
        append text [instance $index $suffix]
        lappend saved v(below$index) v(above$index) v(c1_$index) v(tlo$index) v(thi$index)
        append measures [readings $index]
        if {$index == 0} {
            lappend saved v(mid$index)
            append measures [kick_readings $index]
        }
    }
    # The step is held at 5 ps: with 10 ps the transient stopped on a time
    # step too small in the output latch, and with 25 ps at the kit inverters.
    append text ".save [join $saved]
.option method=trap
.control
tran 5p [format %.6g $stop]
[blocks::reached $stop]
$measures[blocks::complete]
.endc
"
    return $text
}

proc run_lane {name members} {
    global dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle "* mazclk track_mismatch run $name"
    puts $handle ".include $blocks::state(header)"
    puts $handle ".include $blocks::state(netlist)"
    puts -nonewline $handle [lane_deck $members]
    puts $handle ".end"
    close $handle
    set seconds [blocks::run_beside $name $path [file join $dir $name.log]]
    if {![string is double -strict $seconds]} { error "ngspice $name $seconds" }
    lappend blocks::runs $name $seconds
    blocks::say [format "run %s: %.1f s of CPU" $name $seconds]
    return [blocks::check_deck $name {}]
}

# ============================================================================
# Seeds side by side
# ============================================================================
set netlist [blocks::read_text $blocks::state(netlist)]
set netlists {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    expr {srand($seed)}
    lassign [mismatch::scatter $netlist $cells $sigma_one_fin] varied count
    dict set netlists s$seed "[renamed $varied vcmp s$seed]\n[renamed $varied cpbias s$seed]"
}
blocks::say "$count devices of $cells varied in each seed, $sigma_one_fin V over the root of the fin count"
blocks::say [format "c1 path: rest %.4f V to %.4g ns, lo ramp %.4f to %.4f V from %.4g ns, hi ramp %.4f to %.4f V from %.4g ns, %.3g mV a reference cycle" \
                 $mid [expr {$rest_end * 1e9}] [expr {$tap_lo + $span}] [expr {$tap_lo - $span}] [expr {$lo_start * 1e9}] \
                 [expr {$tap_hi - $span}] [expr {$tap_hi + $span}] [expr {$hi_start * 1e9}] [expr {$step * 1e3}]]

set members {}
for {set lane 0} {$lane < $side_by_side} {incr lane} { dict set members $lane {} }
dict lappend members 0 {0 {}}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    dict lappend members [expr {($seed - 1) * $side_by_side / $seeds}] [list $seed s$seed]
}
array set found {}
set scripts {}
dict for {lane list} $members {
    lappend scripts "set ::found($lane) \[run_lane lane$lane [list $list]\]"
}
blocks::parallel {*}$scripts

# ============================================================================
# Trip points
# ============================================================================
proc reading {index key} {
    global found side_by_side seeds
    set lane [expr {$index == 0 ? 0 : ($index - 1) * $side_by_side / $seeds}]
    return [blocks::need $found($lane) $key$index]
}

set half [expr {$vdd / 2}]
set lo_values {}
set hi_values {}
for {set index 0} {$index <= $seeds} {incr index} {
    foreach side {lo hi} start [list $lo_start $hi_start] end [list $lo_end $hi_end] {
        if {[reading $index early_$side] > $half} { error "instance $index: the $side output was asserted before its ramp" }
        if {[reading $index hold_$side] < $half} { error "instance $index: the $side output did not hold its decision while ref was high" }
        set decision [reading $index d_$side]
        if {$decision < $start + $period || $decision > $end} {
            error [format "instance %d: the %s comparator decided at %.4g ns, outside its ramp" $index $side [expr {$decision * 1e9}]]
        }
    }
    set lo [reading $index trip_lo]
    set hi [reading $index trip_hi]
    if {$index == 0} {
        set nominal_lo $lo
        set nominal_hi $hi
        continue
    }
    lappend lo_values $lo
    lappend hi_values $hi
    blocks::say [format "seed %2d: tap_lo %+.3f mV, tap_hi %+.3f mV" $index $lo $hi]
}

proc worst {values} {
    set most 0.0
    foreach value $values { set most [expr {max($most, abs($value))}] }
    return $most
}
proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

# ============================================================================
# Tracking DAC steps
# ============================================================================
# The tracking DAC is not built, so no step is read here and step_min_pct is
# not printed.

# ============================================================================
# Figures
# ============================================================================
set kick_hi [blocks::need $found(0) kick_tap_hi]
set kick_lo [blocks::need $found(0) kick_tap_lo]
for {set seed 1} {$seed <= $seeds} {incr seed} {
    blocks::figure seed_${seed}_trip_lo_mv [lindex $lo_values [expr {$seed - 1}]]
    blocks::figure seed_${seed}_trip_hi_mv [lindex $hi_values [expr {$seed - 1}]]
}
blocks::figure trip_lo_nominal_mv $nominal_lo
blocks::figure trip_hi_nominal_mv $nominal_hi
blocks::figure trip_lo_mv_max     [worst $lo_values]
blocks::figure trip_hi_mv_max     [worst $hi_values]
blocks::figure offset_sigma_lo_mv [sigma $lo_values]
blocks::figure offset_sigma_hi_mv [sigma $hi_values]
blocks::figure kick_tap_hi_mv     [expr {$kick_hi * 1e3}]
blocks::figure kick_tap_lo_mv     [expr {$kick_lo * 1e3}]
blocks::figure kick_tap_mv        [expr {max($kick_hi, $kick_lo) * 1e3}]
blocks::figure kick_vcal_mid_mv   [expr {[blocks::need $found(0) kick_vcal_mid] * 1e3}]
blocks::figure kick_c1_mv         [expr {[blocks::need $found(0) kick_c1] * 1e3}]
blocks::figure resolution_mv      [expr {$step * 1e3}]
blocks::figure seeds              $seeds
blocks::figure cpu_s              [cpu_seconds]
