#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# qdiv_mismatch.tcl  quarter-rate quadrature error over 30 mismatch seeds
# ----------------------------------------------------------------------------
# Run by signoff from the project root. Only "name = value" lines go to
# stdout; everything else is logged in SIGNOFF_DIR.

source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] mismatch.tcl]

set sigma_one_fin 0.020
set seeds         30
set side_by_side  3
set cells         {outbuf qclk qdiv}
set target_ghz    8

blocks::init qdiv_mismatch
set dir $blocks::state(dir)

# ============================================================================
# Decks
# ============================================================================
# The seeds run the qdiv bench's own deck at 8.0 GHz. The nominal run finds
# the band and vctrl, and every seed starts from the same point with the
# ring's plates at their running level, since the ring itself is not varied.
set deck [blocks::read_text [file join $blocks::state(root) bench qdiv.sp]]
set body [join [lrange [split $deck \n] 1 end] \n]
proc swap {text old new} {
    if {[set count [regsub -all -line -- $old $text $new text]] != 1} {
        error "bench/qdiv.sp: '$old' matched $count times"
    }
    return $text
}
set body [swap $body {^let targets\[1\] = 8\.0e9$} ""]
set body [swap $body {^let targets\[0\] = 7\.0e9$} "let targets\[0\] = ${target_ghz}.0e9"]
set body [swap $body {^let count = 2$} "let count = 1"]

proc write_run {name netlist text} {
    global dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle "* mazclk qdiv mismatch run $name"
    puts $handle ".include $blocks::state(header)"
    puts $handle ".include $netlist"
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A run's figures from its log; any error line or a missing figure fails it
proc run_figures {name} {
    global dir target_ghz
    set log [file join $dir $name.log]
    set text [blocks::read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|timestep too small} $line]} {
            error "ngspice $name: $line; see $log"
        }
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set found $key $value
        }
    }
    foreach key [list band_$target_ghz vctrl_${target_ghz}_v phase_error_${target_ghz}_ps spacing_${target_ghz}_ps \
                     duty_error_${target_ghz}_pct clk_duty_${target_ghz}_ps phase_order_ok] {
        if {![dict exists $found $key]} { error "ngspice $name printed no $key; see $log" }
    }
    return $found
}

proc run_one {name netlist text} {
    global dir
    set path [write_run $name $netlist $text]
    set seconds [blocks::run_beside $name $path [file join $dir $name.log]]
    if {![string is double -strict $seconds]} { error "ngspice $name $seconds" }
    lappend blocks::runs $name $seconds
    blocks::say [format "run %s: %.1f s of CPU" $name $seconds]
    return [run_figures $name]
}

# ============================================================================
# Nominal run, then the seeds side by side
# ============================================================================
blocks::parallel {
    set nominal [run_one nominal $blocks::state(netlist) $body]
}
set band  [dict get $nominal band_$target_ghz]
set vctrl [dict get $nominal vctrl_${target_ghz}_v]
blocks::say [format "nominal: band %d, vctrl %.4f V, phase error %.3f ps" \
                 $band $vctrl [dict get $nominal phase_error_${target_ghz}_ps]]
set preset [swap $body {^let preset_code = -1$} "let preset_code = $band"]
set preset [swap $preset {^let preset_vctrl = 0$} "let preset_vctrl = $vctrl"]

set netlist [blocks::read_text $blocks::state(netlist)]
for {set seed 1} {$seed <= $seeds} {incr seed} {
    expr {srand($seed)}
    lassign [mismatch::scatter $netlist $cells $sigma_one_fin] varied count
    set handle [open [file join $dir cells_seed$seed.spice] w]
    puts -nonewline $handle $varied
    close $handle
}
blocks::say "$count devices of $cells varied in each seed, $sigma_one_fin V over the root of the fin count"

array set results {}
set scripts {}
for {set lane 0} {$lane < $side_by_side} {incr lane} {
    lappend scripts [list apply {{lane step seeds dir preset} {
        for {set seed [expr {$lane + 1}]} {$seed <= $seeds} {incr seed $step} {
            set ::results($seed) [run_one seed$seed [file join $dir cells_seed$seed.spice] $preset]
        }
    }} $lane $side_by_side $seeds $dir $preset]
}
blocks::parallel {*}$scripts

# ============================================================================
# Figures
# ============================================================================
set worst 0.0
set worst_seed 0
set worst_duty 0.0
set spacings {}
set duties {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set found $results($seed)
    set error [dict get $found phase_error_${target_ghz}_ps]
    if {$error > $worst} { set worst $error; set worst_seed $seed }
    set worst_duty [expr {max($worst_duty, [dict get $found duty_error_${target_ghz}_pct])}]
    lappend spacings [dict get $found spacing_${target_ghz}_ps]
    lappend duties [dict get $found clk_duty_${target_ghz}_ps]
    blocks::say [format "seed %2d: phase error %.3f ps, q0 to q90 %+.3f ps, half-rate high time %+.3f ps" $seed \
                     $error [dict get $found spacing_${target_ghz}_ps] [dict get $found clk_duty_${target_ghz}_ps]]
}
proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}
blocks::figure phase_error_ps         $worst
blocks::figure worst_seed             $worst_seed
blocks::figure phase_error_nominal_ps [dict get $nominal phase_error_${target_ghz}_ps]
blocks::figure spacing_sigma_ps       [sigma $spacings]
blocks::figure clk_duty_sigma_ps      [sigma $duties]
blocks::figure duty_error_pct         $worst_duty
blocks::figure band                   $band
blocks::figure vctrl_v                $vctrl
blocks::figure seeds                  $seeds
blocks::figure cpu_s                  [cpu_seconds]
