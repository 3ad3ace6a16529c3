# ----------------------------------------------------------------------------
# behave.tcl  behavioural loop deck from a fit, and its runs
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] cpu.tcl]

namespace eval behave {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # recording
    variable grid       20e-12
    variable ramp       100e-12

    # digital timing: XSPICE takes no delay under 1 ps, so a flip-flop
    # (clock delay and output delay) takes two gate delays
    variable gate       1e-12
    variable ref_edge   1e-12
    variable pump_edge  2e-12
    variable word_edge  10e-12

    # ring and pump output stage
    variable ring_steps 50
    variable sharpness  4.0
    variable table_step 0.01
    variable wrail      0.015
    variable rforce     200
    variable vcal       {0.25 0.325 0.40}

    # controller wrapper and its sources
    variable cosim_top  tb/mazclk_ctrl_cosim.sv
    variable rtl_glob   rtl/*.sv

    # first reference edge of a run from reset, and the reference cycles from
    # the last fdiv edge of the old ratio to the trim code of a channel write
    # (the rescaler's 18 quotient steps and the handshakes around them)
    variable first_ref      1e-9
    variable rescale_cycles 21

    variable last_cpu   0
}

# ============================================================================
# Fit
# ============================================================================
proc behave::number {value what} {
    if {![string is double -strict $value]} { error "$what is not a number: '$value'" }
    return $value
}

proc behave::check_fit {fit} {
    foreach key {corner vdd fref ring vrail_lo vrail_hi icp pd_gain pd_code pd_offset
                 reset_s divider_s r1 c1 c2 r3 c3 cin f_offset} {
        if {![dict exists $fit $key]} { error "the fit has no $key" }
    }
    foreach key {vdd fref vrail_lo vrail_hi pd_gain pd_code pd_offset reset_s divider_s
                 r1 c1 c2 r3 c3 cin f_offset} {
        number [dict get $fit $key] "fit $key"
    }
    foreach key {vdd fref pd_gain reset_s divider_s r1 c1 c2 r3 c3} {
        if {[dict get $fit $key] <= 0} { error "fit $key must be positive, got [dict get $fit $key]" }
    }
    if {[dict get $fit cin] < 0} { error "fit cin is negative" }
    if {[dict get $fit vrail_lo] >= [dict get $fit vrail_hi]} {
        error "fit vrail_lo [dict get $fit vrail_lo] is not below vrail_hi [dict get $fit vrail_hi]"
    }
    variable gate
    if {[dict get $fit reset_s] <= 3 * $gate} { error "fit reset_s [dict get $fit reset_s] is shorter than the detector's gates" }
    if {[dict get $fit divider_s] <= 6 * $gate} { error "fit divider_s [dict get $fit divider_s] is shorter than the divider's gates" }

    # tuning curves, of every band or of the held band alone
    set ring [dict get $fit ring]
    if {![dict size $ring]} { error "the fit has no tuning curve" }
    foreach band [dict keys $ring] {
        if {![string is integer -strict $band] || $band < 0 || $band > 15} { error "the fit has a tuning curve for band '$band'" }
        set points [dict get $ring $band]
        if {[llength $points] < 3} { error "band $band has [llength $points] tuning points, at least 3 are needed" }
        set previous -inf
        foreach pair $points {
            if {[llength $pair] != 2} { error "band $band has a malformed tuning point '$pair'" }
            lassign $pair vctrl frequency
            number $vctrl "band $band vctrl"
            number $frequency "band $band frequency"
            if {$vctrl <= $previous} { error "band $band vctrl is not ascending at $vctrl V" }
            if {$frequency <= 0} { error "band $band has a frequency of $frequency Hz at $vctrl V" }
            set previous $vctrl
        }
    }

    # pump current against code
    set previous -1
    if {[llength [dict get $fit icp]] < 2} { error "the fit has fewer than 2 pump currents" }
    foreach pair [dict get $fit icp] {
        if {[llength $pair] != 2} { error "malformed pump current '$pair'" }
        lassign $pair code current
        number $code "pump code"
        number $current "pump current"
        if {$code <= $previous} { error "pump codes are not ascending at $code" }
        if {$current <= 0} { error "pump current at code $code is $current A" }
        set previous $code
    }
    if {[dict exists $fit vcal] && [llength [dict get $fit vcal]] != 3} {
        error "fit vcal must hold three voltages"
    }
    return $fit
}

# ============================================================================
# Tuning curves
# ============================================================================
# Monotone cubic (Fritsch and Carlson) through the measured points, so the
# curve passes every point exactly and never overshoots between them.
proc behave::pchip_slopes {xs ys} {
    set n [llength $xs]
    set h {}
    set delta {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set dx [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        lappend h $dx
        lappend delta [expr {([lindex $ys $i+1] - [lindex $ys $i]) / $dx}]
    }
    if {$n == 2} { return [list [lindex $delta 0] [lindex $delta 0]] }

    # interior points
    set slopes [list 0.0]
    for {set i 1} {$i < $n - 1} {incr i} {
        set d0 [lindex $delta $i-1]
        set d1 [lindex $delta $i]
        if {$d0 * $d1 <= 0} {
            lappend slopes 0.0
        } else {
            set w1 [expr {2 * [lindex $h $i] + [lindex $h $i-1]}]
            set w2 [expr {[lindex $h $i] + 2 * [lindex $h $i-1]}]
            lappend slopes [expr {($w1 + $w2) / ($w1 / $d0 + $w2 / $d1)}]
        }
    }
    lappend slopes 0.0

    # end points, three-point estimate kept monotone
    foreach {end h0 h1 d0 d1} [list 0 [lindex $h 0] [lindex $h 1] [lindex $delta 0] [lindex $delta 1] \
                                   [expr {$n - 1}] [lindex $h end] [lindex $h end-1] [lindex $delta end] [lindex $delta end-1]] {
        set slope [expr {((2 * $h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
        if {$slope * $d0 <= 0} {
            set slope 0.0
        } elseif {$d0 * $d1 <= 0 && abs($slope) > 3 * abs($d0)} {
            set slope [expr {3 * $d0}]
        }
        lset slopes $end $slope
    }
    return $slopes
}

proc behave::pchip_value {xs ys slopes x} {
    set n [llength $xs]
    if {$x <= [lindex $xs 0]} {
        return [expr {[lindex $ys 0] + [lindex $slopes 0] * ($x - [lindex $xs 0])}]
    }
    if {$x >= [lindex $xs end]} {
        return [expr {[lindex $ys end] + [lindex $slopes end] * ($x - [lindex $xs end])}]
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$x <= [lindex $xs $i+1]} break
    }
    set x0 [lindex $xs $i]
    set h [expr {[lindex $xs $i+1] - $x0}]
    set t [expr {($x - $x0) / $h}]
    set h00 [expr {(1 + 2 * $t) * (1 - $t) * (1 - $t)}]
    set h10 [expr {$t * (1 - $t) * (1 - $t)}]
    set h01 [expr {$t * $t * (3 - 2 * $t)}]
    set h11 [expr {$t * $t * ($t - 1)}]
    return [expr {$h00 * [lindex $ys $i] + $h10 * $h * [lindex $slopes $i]
                  + $h01 * [lindex $ys $i+1] + $h11 * $h * [lindex $slopes $i+1]}]
}

# Table of one band from vrail_lo to vrail_hi: every measured point, and the
# monotone cubic between them every table_step. Outside the measured span the
# end slope carries the curve to the rail.
proc behave::tuning {fit band} {
    variable table_step
    set xs {}
    set ys {}
    foreach pair [dict get $fit ring $band] {
        lappend xs [lindex $pair 0]
        lappend ys [lindex $pair 1]
    }
    set slopes [pchip_slopes $xs $ys]
    set low [dict get $fit vrail_lo]
    set high [dict get $fit vrail_hi]

    set grid {}
    set count [expr {int(ceil(($high - $low) / $table_step - 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {min($high, $low + $k * $table_step)}]
    }
    foreach x $xs {
        if {$x > $low && $x < $high} { lappend grid $x }
    }
    set table {}
    set last -inf
    foreach x [lsort -real -unique $grid] {
        if {$x - $last < 1e-6} continue
        lappend table $x [pchip_value $xs $ys $slopes $x]
        set last $x
    }
    return $table
}

# Linear interpolation in a tuning table, as the deck's pwl makes it
proc behave::table_value {table x} {
    set x [expr {min(max($x, [lindex $table 0]), [lindex $table end-1])}]
    foreach {x0 y0} [lrange $table 0 end-2] {x1 y1} [lrange $table 2 end] {
        if {$x1 eq ""} break
        if {$x <= $x1} { return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] }
    }
    return [lindex $table end]
}

proc behave::ring_frequency {fit band vctrl} {
    return [expr {[table_value [tuning $fit $band] $vctrl] + [dict get $fit f_offset]}]
}

# Slope of a band's monotone cubic at vctrl (Hz/V)
proc behave::kvco {fit band vctrl} {
    set xs {}
    set ys {}
    foreach pair [dict get $fit ring $band] {
        lappend xs [lindex $pair 0]
        lappend ys [lindex $pair 1]
    }
    set slopes [pchip_slopes $xs $ys]
    set step 1e-4
    return [expr {([pchip_value $xs $ys $slopes [expr {$vctrl + $step}]]
                   - [pchip_value $xs $ys $slopes [expr {$vctrl - $step}]]) / (2 * $step)}]
}

# Pump current at a trim code as the deck takes it, detector gain included
proc behave::pump_current {fit code} {
    set pairs [dict get $fit icp]
    set code [expr {min(max($code, [lindex $pairs 0 0]), [lindex $pairs end 0])}]
    foreach low [lrange $pairs 0 end-1] high [lrange $pairs 1 end] {
        lassign $low c0 i0
        lassign $high c1 i1
        if {$code <= $c1} {
            return [expr {([dict get $fit pd_gain] * ($i0 + ($i1 - $i0) * ($code - $c0) / double($c1 - $c0)))}]
        }
    }
}

# vctrl at which a band reaches a frequency, or "" outside vrail_lo to vrail_hi
proc behave::vctrl_at {fit band frequency} {
    set table [tuning $fit $band]
    set frequency [expr {$frequency - [dict get $fit f_offset]}]
    foreach {x0 y0} [lrange $table 0 end-2] {x1 y1} [lrange $table 2 end] {
        if {$x1 eq ""} break
        if {($y0 - $frequency) * ($y1 - $frequency) <= 0 && $y0 != $y1} {
            return [expr {$x0 + ($frequency - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    return ""
}

# ============================================================================
# Run description
# ============================================================================
# Keys of a run, with their defaults:
#   name        behave     file names in the run folder
#   controller  held       held (words below) or reset (mazclk_ctrl from reset)
#   words       {}         band, trim, s and force while held
#   vctrl       0.325      start voltage of the filter nodes
#   ref_phase   0          reference lead on the first fdiv edge (s), held only
#   release     8e-9       rst_n rises at the first falling reference edge after
#   writes      {}         {time address data} register writes
#   channel_writes {}      {time channel}, writes of CHANNEL
#   phase_step  {}         {time seconds}, a positive step advances the reference
#   freq_step   {}         {time hertz} added to fref
#   stop                   end of the run (s)
#   step        0          largest time step (s), 0 leaves it to the ring
proc behave::settle_run {fit run} {
    set defaults [dict create \
        name behave controller held vctrl 0.325 ref_phase 0.0 release 8e-9 \
        writes {} channel_writes {} phase_step {} freq_step {} words {} step 0]
    set run [dict merge $defaults $run]
    if {![dict exists $run stop]} { error "the run has no stop time" }
    number [dict get $run stop] "stop time"
    number [dict get $run vctrl] "start vctrl"
    number [dict get $run ref_phase] "reference phase"
    switch -- [dict get $run controller] {
        held {
            foreach key {band trim s} {
                if {![dict exists $run words $key]} { error "a held controller needs the word $key" }
            }
            if {![dict exists $run words force]} { dict set run words force 0 }
            foreach {key limit} {band 15 trim 31 s 4 force 3} {
                set value [dict get $run words $key]
                if {![string is integer -strict $value] || $value < 0 || $value > $limit} {
                    error "word $key = '$value' is outside 0 to $limit"
                }
            }
            if {![dict exists $fit ring [dict get $run words band]]} {
                error "the fit has no tuning curve for the held band [dict get $run words band]"
            }
        }
        reset {
            # the controller may visit any band
            for {set band 0} {$band < 16} {incr band} {
                if {![dict exists $fit ring $band]} { error "the fit has no tuning curve for band $band" }
            }
            number [dict get $run release] "reset release"
        }
        default { error "controller must be held or reset, got '[dict get $run controller]'" }
    }

    # a channel write is a write of CHANNEL (address 0)
    set writes [dict get $run writes]
    foreach pair [dict get $run channel_writes] {
        lassign $pair time channel
        if {![string is integer -strict $channel] || $channel < 0 || $channel > 4} {
            error "channel '$channel' is outside 0 to 4"
        }
        lappend writes [list $time 0 $channel]
    }
    if {[llength $writes] && [dict get $run controller] ne "reset"} {
        error "register writes need the controller"
    }
    foreach write $writes {
        if {[llength $write] != 3} { error "a register write needs time, address and data: '$write'" }
        lassign $write time address data
        number $time "write time"
        if {$address < 0 || $address > 7 || $data < 0 || $data > 255} { error "register write '$write' is out of range" }
    }
    dict set run writes [lsort -real -index 0 $writes]

    # taken into writes, so that settling a settled run adds nothing
    dict set run channel_writes {}

    foreach key {phase_step freq_step} {
        set step [dict get $run $key]
        if {[llength $step] && [llength $step] != 2} { error "$key needs a time and a size: '$step'" }
    }
    return $run
}

# ============================================================================
# Reference
# ============================================================================
# Rising edges from first to stop, with the phase step (positive advances the
# reference) and the frequency step applied from their times on.
proc behave::reference_edges {fit run first} {
    set period [expr {1.0 / [dict get $fit fref]}]
    set stop [dict get $run stop]
    set step_time inf
    set step_size 0.0
    if {[llength [dict get $run phase_step]]} { lassign [dict get $run phase_step] step_time step_size }
    set jump_time inf
    set new_period $period
    if {[llength [dict get $run freq_step]]} {
        lassign [dict get $run freq_step] jump_time delta
        set new_period [expr {1.0 / ([dict get $fit fref] + $delta)}]
    }

    set edges {}
    set nominal $first
    while {$nominal < $stop + $period} {
        set edge $nominal
        if {$nominal >= $step_time} { set edge [expr {$nominal - $step_size}] }
        lappend edges $edge
        set nominal [expr {$nominal + ($nominal >= $jump_time ? $new_period : $period)}]
    }
    return $edges
}

proc behave::pwl_text {name node points} {
    set lines {}
    set line "$name $node 0 pwl("
    set count 0
    foreach {time value} $points {
        append line [format " %.15g %.6g" $time $value]
        if {[incr count] % 6 == 0} {
            lappend lines $line
            set line "+"
        }
    }
    append line " )"
    lappend lines $line
    return [join $lines \n]
}

# The source leads each edge by its own ramp and bridge, so the detector sees
# the edge at the time given.
proc behave::reference_source {fit edges} {
    variable ref_edge
    variable gate
    set vdd [dict get $fit vdd]
    set points [list 0 0]
    set count [llength $edges]
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {[lindex $edges $k] - $ref_edge - $gate}]
        set next [expr {$k + 1 < $count ? [lindex $edges $k+1] - $ref_edge - $gate : $rise + 1.0 / [dict get $fit fref]}]
        set fall [expr {($rise + $next) / 2}]
        lappend points $rise 0 [expr {$rise + $ref_edge}] $vdd $fall $vdd [expr {$fall + $ref_edge}] 0
    }
    return [pwl_text vref refsrc $points]
}

# Falling reference edges, where register inputs change
proc behave::falling_after {edges time} {
    foreach rise [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set fall [expr {($rise + $next) / 2}]
        if {$fall >= $time} { return [list $fall [expr {$next + ($next - $rise) / 2}]] }
    }
    error "no reference edge after [format %.4g $time] s"
}

# Time from a channel write requested at `time` in a run from reset to the
# last fdiv edge that counts the old ratio: the strobe starts at the next
# falling reference edge, the register takes it on the rising edge after, s
# follows on the next falling edge, and the divider loads s as it reloads,
# at the rising edge after that.
proc behave::write_lead {fit time} {
    variable first_ref
    set period [expr {1.0 / [dict get $fit fref]}]
    set run [dict create stop [expr {$time + 4 * $period}] phase_step {} freq_step {}]
    set fall [lindex [falling_after [reference_edges $fit $run $first_ref] $time] 0]
    return [expr {$fall + 1.5 * $period - $time}]
}

# ============================================================================
# Deck pieces
# ============================================================================
proc behave::table_text {pairs scale} {
    set items {}
    foreach {x y} $pairs { lappend items [format %.9g $x] [format %.9g [expr {$y * $scale}]] }
    return [join $items ", "]
}

# Ring frequency in GHz from the tuning table of the band that the band bits
# select. A tree of comparisons picks one table, so only that pwl is
# evaluated. The bits ramp together, so the code moves straight from the old
# band to the new one.
proc behave::band_tree {fit bands clamped indent} {
    if {[llength $bands] == 1} {
        set pairs [tuning $fit [lindex $bands 0]]
        set lines [list "${indent}pwl($clamped,"]
        for {set k 0} {$k < [llength $pairs]} {incr k 12} {
            set tail [expr {$k + 12 < [llength $pairs] ? "," : ")"}]
            lappend lines "+ $indent[table_text [lrange $pairs $k [expr {$k + 11}]] 1e-9]$tail"
        }
        return [join $lines \n]
    }
    set split [expr {[llength $bands] / 2}]
    set middle [lindex $bands $split]
    return "${indent}(v(band_code) < [expr {$middle - 0.5}] ?
+[band_tree $fit [lrange $bands 0 [expr {$split - 1}]] $clamped "$indent "]
+ $indent :
+[band_tree $fit [lrange $bands $split end] $clamped "$indent "])"
}

proc behave::tune_source {fit} {
    set clamped "min(max(v(vctrl), [format %.6g [dict get $fit vrail_lo]]), [format %.6g [dict get $fit vrail_hi]])"
    return "btune tune 0 v = [format %.9g [expr {[dict get $fit f_offset] / 1e9}]] +
+[band_tree $fit [lsort -integer [dict keys [dict get $fit ring]]] $clamped { }]"
}

# Pump current in uA from the trim bits, detector gain included
proc behave::icp_source {fit} {
    set pairs {}
    foreach pair [dict get $fit icp] { lappend pairs {*}$pair }
    set low [lindex $pairs 0]
    set high [lindex $pairs end-1]
    set code "16*v(trim4_a)+8*v(trim3_a)+4*v(trim2_a)+2*v(trim1_a)+v(trim0_a)"
    return "bicp icp 0 v = [format %.9g [dict get $fit pd_gain]] * pwl(min(max($code, $low), $high),
+ [table_text $pairs 1e6])"
}

# Truth table of a d_lut. The body sees each input as a variable, and the
# first input is the least significant bit of the table index.
proc behave::lut {inputs body} {
    set width [llength $inputs]
    set table ""
    for {set index 0} {$index < (1 << $width)} {incr index} {
        set values {}
        for {set bit 0} {$bit < $width} {incr bit} { lappend values [expr {($index >> $bit) & 1}] }
        append table [expr {[apply [list $inputs $body] {*}$values] ? 1 : 0}]
    }
    return $table
}

proc behave::lut_text {name inputs output body} {
    variable gate
    set g [format %.4g $gate]
    return "alut_$name \[[join $inputs]\] $output lut_$name
.model lut_$name d_lut(table_values=\"[lut $inputs $body]\" rise_delay=$g fall_delay=$g)
"
}

# Divider: the fdiv buffer takes what the ring's bridge and two flip-flops
# leave of divider_s.
proc behave::divider_text {fit start} {
    variable gate
    set g [format %.4g $gate]
    set out_delay [format %.6g [expr {[dict get $fit divider_s] - 5 * $gate}]]
    set p {set p [expr {4 * $p2 + 2 * $p1 + $p0}]}
    set w {set w [expr {4 * $w2 + 2 * $w1 + $w0}]}

    set text "
* prescaler /4 or /5, clocked by the ring
[lut_text q1 {q2 q3} d_q1 {expr {!($q2 || $q3)}}]
[lut_text q3 {q2 mc} d_q3 {expr {$q2 && $mc}}]
aff_q1 d_q1 ck NULL NULL q1 q1_b div_ff_0
aff_q2 q1 ck NULL NULL q2 q2_b div_ff_0
aff_q3 d_q3 ck NULL NULL q3 q3_b div_ff_0

* program counter (7) and swallow counter (s), clocked by the prescaler
"
    foreach bit {0 1 2} {
        append text [lut_text p$bit {p0 p1 p2} n_p$bit "$p; expr {((\$p == 6 ? 0 : \$p + 1) >> $bit) & 1}"]
        append text "aff_p$bit n_p$bit q2 NULL NULL p$bit p${bit}_b div_ff_[expr {($start >> $bit) & 1}]\n"
    }
    foreach bit {0 1 2} {
        append text [lut_text w$bit [list p0 p1 p2 w0 w1 w2 s$bit] n_w$bit \
            "$p; $w; expr {\$p == 6 ? \$s$bit : ((\$w > 0 ? \$w - 1 : 0) >> $bit) & 1}"]
        append text "aff_w$bit n_w$bit q2 NULL NULL w$bit w${bit}_b div_ff_0\n"
    }
    append text [lut_text mc {w0 w1 w2} mc {expr {$w0 || $w1 || $w2}}]

    # fdiv rises as the program counter reloads and stays high for p = 0 to 2
    append text "
[lut_text fdiv {p0 p1 p2} n_fdiv "$p; expr {\$p == 6 || \$p <= 1}"]
aff_fdiv n_fdiv q2 NULL NULL fdiv_q fdiv_b div_ff_0
abuf_fdiv fdiv_q dfdiv fdiv_buf
.model fdiv_buf d_buffer(rise_delay=$out_delay fall_delay=$out_delay)

* calibration clock, prescaler output /2
aff_cal cal_b q2 NULL NULL cal_clk cal_b div_ff_0

.model div_ff_0 d_dff(clk_delay=$g set_delay=$g reset_delay=$g rise_delay=$g fall_delay=$g ic=0)
.model div_ff_1 d_dff(clk_delay=$g set_delay=$g reset_delay=$g rise_delay=$g fall_delay=$g ic=1)
"
    return $text
}

proc behave::detector_text {fit} {
    variable gate
    variable pump_edge
    set g [format %.4g $gate]
    set and_delay [format %.6g [expr {[dict get $fit reset_s] - 2 * $gate}]]
    return "
* detector: the reset pulse lasts reset_s from the later of up and dn
aff_up   one_d dref NULL pfd_rst up up_b pfd_ff
aff_dn   one_d dfdiv NULL pfd_rst dn dn_b pfd_ff
aand_rst \[up dn\] pfd_rst pfd_and
.model pfd_ff d_dff(clk_delay=$g set_delay=$g reset_delay=$g rise_delay=$g fall_delay=$g ic=0)
.model pfd_and d_and(rise_delay=$and_delay fall_delay=$and_delay)
adac_pump \[up dn\] \[up_a dn_a\] pump_dac
.model pump_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=$pump_edge t_fall=$pump_edge)
"
}

# Model card of an OSDI module, each parameter on its own continuation
# line. ngspice loses the first parameter of an OSDI card written as
# "type(name=value ...)": the lpf's r1 kept its default of 8.6 kOhm at ss and
# ff while every other value took the corner's (doc/notes/osdi-model-card.md).
proc behave::model_card {name type parameters} {
    set lines [list ".model $name $type"]
    foreach parameter $parameters { lappend lines "+ $parameter" }
    return [join $lines \n]
}

proc behave::filter_text {fit vctrl} {
    variable wrail
    variable rforce
    variable vcal
    set levels $vcal
    if {[dict exists $fit vcal]} { set levels [dict get $fit vcal] }
    lassign $levels lo mid hi
    set parameters {}
    foreach key {r1 c1 c2 r3 c3 cin vrail_lo vrail_hi} {
        lappend parameters "$key=[format %.9g [dict get $fit $key]]"
    }
    lappend parameters "qoffset=[format %.9g [dict get $fit pd_offset]]" \
        "treset=[format %.9g [dict get $fit reset_s]]" "wrail=$wrail" "rforce=$rforce" \
        "vcal_lo=$lo" "vcal_mid=$mid" "vcal_hi=$hi"
    return "
* filter and pump output stage
[icp_source $fit]
nlpf pump top vctrl up_a dn_a icp bias_en_a force1_a force0_a lpf_model
[model_card lpf_model lpf $parameters]
.ic v(pump)=$vctrl v(top)=$vctrl v(vctrl)=$vctrl
"
}

proc behave::ring_text {fit} {
    variable ring_steps
    variable sharpness
    variable gate
    set vdd [dict get $fit vdd]
    set g [format %.4g $gate]
    return "
* ring
[tune_source $fit]
nring tune ring ring_model
[model_card ring_model ring [list fscale=1e9 vdd=$vdd sharp=$sharpness steps=$ring_steps phase0=-0.25]]
aadc_ring \[ring\] \[ck\] ring_adc
.model ring_adc adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=$g fall_delay=$g)
"
}

# Controller outputs, MSB first as the cosimulation wrapper packs them
proc behave::word_nodes {} {
    return {bias_en band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 s2 s1 s0 force1 force0
            lock lol cal_done cal_fail qen}
}

proc behave::input_nodes {} {
    return {dref rst_n dfdiv cal_clk reg_write reg_address2 reg_address1 reg_address0
            reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0}
}

# Held words are DC levels of 0 to 1, and only s reaches the divider as
# logic. Bridges cost time at every iteration, so none is spent on a constant.
proc behave::held_text {words} {
    set text "\n* controller words held\nvbias_en bias_en_a 0 1\n"
    foreach {key width} {band 4 trim 5 force 2} {
        set value [dict get $words $key]
        for {set bit 0} {$bit < $width} {incr bit} {
            append text "v$key$bit $key${bit}_a 0 [expr {($value >> $bit) & 1}]\n"
        }
    }
    foreach node {lock lol cal_done cal_fail} { append text "v$node ${node}_a 0 0\n" }
    set levels {}
    set value [dict get $words s]
    foreach bit {2 1 0} { lappend levels [expr {($value >> $bit) & 1 ? "one" : "zero"}] }
    append text "aadc_s \[[join $levels]\] \[s2 s1 s0\] level_adc\n"
    return $text
}

# Register inputs change on falling reference edges; each write strobes for
# one reference period.
proc behave::controller_text {fit run edges} {
    set vdd [dict get $fit vdd]
    set release [lindex [falling_after $edges [dict get $run release]] 0]
    set streams [dict create rst_n [list 0 0 $release 0 [expr {$release + 10e-12}] $vdd]]
    set strobe {}
    set address_points {}
    set data_points {}
    foreach write [dict get $run writes] {
        lassign $write time address data
        lassign [falling_after $edges $time] start end
        lappend strobe [list $start $end]
        lappend address_points [list $start $address]
        lappend data_points [list $start $data]
    }

    # one pwl a bit, 10 ps edges
    set text "\n* controller inputs\n"
    set digital {}
    foreach {name bits points} [list reg_address 3 $address_points reg_wdata 8 $data_points] {
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            set pwl [list 0 0]
            set level 0
            foreach pair $points {
                lassign $pair time value
                set new [expr {($value >> $bit) & 1 ? $vdd : 0}]
                if {$new != $level} {
                    lappend pwl $time $level [expr {$time + 10e-12}] $new
                    set level $new
                }
            }
            dict set streams $name$bit $pwl
        }
    }
    set pwl [list 0 0]
    foreach pair $strobe {
        lassign $pair start end
        lappend pwl $start 0 [expr {$start + 10e-12}] $vdd $end $vdd [expr {$end + 10e-12}] 0
    }
    dict set streams reg_write $pwl

    set analog {}
    foreach {node points} $streams {
        append text [pwl_text v_$node a_$node $points] \n
        lappend analog a_$node
        lappend digital $node
    }
    append text "aadc_ctrl \[[join $analog]\] \[[join $digital]\] level_adc\n"
    append text "
* controller through Icarus
actrl \[[join [input_nodes]]\] \[[join [word_nodes]]\] ctrl
.model ctrl d_cosim(simulation=\"ivlng\" sim_args=\[\"ctrl\"\] delay=1e-12)
"
    return $text
}

proc behave::word_text {} {
    variable word_edge
    set analog {}
    set digital {}
    foreach node {bias_en band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 force1 force0 lock lol cal_done cal_fail} {
        lappend digital $node
        lappend analog ${node}_a
    }
    return "
* control words as levels of 0 to 1
adac_words \[[join $digital]\] \[[join $analog]\] word_dac
.model word_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=$word_edge t_fall=$word_edge)
"
}

proc behave::record_text {} {
    variable ramp
    return "
* codes
bband band_code 0 v = 8*v(band3_a)+4*v(band2_a)+2*v(band1_a)+v(band0_a)
btrim trim_code 0 v = 16*v(trim4_a)+8*v(trim3_a)+4*v(trim2_a)+2*v(trim1_a)+v(trim0_a)
bforce force_code 0 v = 2*v(force1_a)+v(force0_a)

* detector inputs, recorded with slow ramps so the grid keeps their edges
adac_rec \[dref dfdiv\] \[ref_w fdiv_w\] rec_dac
.model rec_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=$ramp t_fall=$ramp)
"
}

# ============================================================================
# Deck
# ============================================================================
proc behave::deck {fit run} {
    variable grid
    variable gate
    check_fit $fit
    set run [settle_run $fit $run]
    set vdd [dict get $fit vdd]
    set vctrl [dict get $run vctrl]
    set g [format %.4g $gate]

    # The ring rises a quarter cycle after the start, and the program counter
    # reloads at its second edge, or 4 ring edges later for each count it
    # starts below 6. The start is lowered until the reference fits in front.
    set start 6
    if {[dict get $run controller] eq "held"} {
        set f0 [ring_frequency $fit [dict get $run words band] $vctrl]
        while {(1.25 + 4 * (6 - $start)) / $f0 + [dict get $fit divider_s] - [dict get $run ref_phase] < 0.3e-9} {
            if {[incr start -1] < 0} { error "a reference phase of [dict get $run ref_phase] s does not fit before the first fdiv edge" }
        }
        set first_ref [expr {(1.25 + 4 * (6 - $start)) / $f0 + [dict get $fit divider_s] - [dict get $run ref_phase]}]
    } else {
        set first_ref $behave::first_ref
    }
    set edges [reference_edges $fit $run $first_ref]

    set text "* behavioural loop [dict get $run name], corner [dict get $fit corner] (generated by bench/behave.tcl)
.option method=trap interp

* reference and logic levels
[reference_source $fit $edges]
vone one 0 $vdd
vzero zero 0 0
aadc_levels \[refsrc one zero\] \[dref one_d zero_d\] level_adc
.model level_adc adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=$g fall_delay=$g)
[detector_text $fit]
[filter_text $fit $vctrl]
[ring_text $fit]
[divider_text $fit $start]
"
    if {[dict get $run controller] eq "held"} {
        append text [held_text [dict get $run words]]
    } else {
        append text [controller_text $fit $run $edges] [word_text]
    }
    append text [record_text]

    set stop [format %.9g [dict get $run stop]]
    set limit [format %.9g [expr {[dict get $run stop] * (1 - 1e-6)}]]
    set vectors {v(ref_w) v(fdiv_w) v(vctrl) v(band_code) v(trim_code) v(force_code)
                 v(lock_a) v(lol_a) v(cal_done_a) v(cal_fail_a)}
    set step [dict get $run step]
    set tmax [expr {$step > 0 ? " 0 [format %.6g $step]" : ""}]
    append text "
.control
set num_threads=1
pre_osdi [file join $behave::root build osdi ring.osdi]
pre_osdi [file join $behave::root build osdi lpf.osdi]
save [join $vectors]
tran [format %.6g $grid] $stop$tmax
let tend = time\[length(time) - 1\]
if tend < $limit
  echo \"Error: transient stopped at \$&tend\"
  quit 1
end
echo \"reached = \$&tend\"
set wr_singlescale
option numdgt=12
wrdata [dict get $run name].dat [join $vectors]
quit 0
.endc
.end
"
    return $text
}

# ============================================================================
# Ring against its fit
# ============================================================================
# The deck's ring at every measured point of every band, and beyond each rail,
# where it must hold the frequency of the rail. Returns the worst error in
# percent and the list of {band vctrl expected measured}.
proc behave::ring_check {fit folder} {
    variable ring_steps
    variable sharpness
    require_osdi
    check_fit $fit
    set vdd [dict get $fit vdd]
    set low [dict get $fit vrail_lo]
    set high [dict get $fit vrail_hi]
    set offset [dict get $fit f_offset]

    set points {}
    for {set band 0} {$band < 16} {incr band} {
        foreach pair [dict get $fit ring $band] {
            lassign $pair vctrl frequency
            if {$vctrl >= $low && $vctrl <= $high} {
                lappend points [list $band $vctrl [expr {$frequency + $offset}]]
            }
        }
        lappend points [list $band [expr {$low - 0.03}] [ring_frequency $fit $band $low]]
        lappend points [list $band [expr {$high + 0.03}] [ring_frequency $fit $band $high]]
    }

    set text "* ring check, corner [dict get $fit corner] (generated by bench/behave.tcl)
.option method=trap
vvctrl vctrl 0 0.325
"
    for {set bit 0} {$bit < 4} {incr bit} { append text "vband$bit band${bit}_a 0 0\n" }
    append text "bband band_code 0 v = 8*v(band3_a)+4*v(band2_a)+2*v(band1_a)+v(band0_a)
[tune_source $fit]
nring tune ring ring_model
[model_card ring_model ring [list fscale=1e9 vdd=$vdd sharp=$sharpness steps=$ring_steps phase0=-0.25]]
.control
set num_threads=1
pre_osdi [file join $behave::root build osdi ring.osdi]
"
    set index 0
    foreach point $points {
        lassign $point band vctrl expected
        set stop [format %.6g [expr {26.0 / $expected}]]
        append text "alter vvctrl dc = $vctrl\n"
        for {set bit 0} {$bit < 4} {incr bit} { append text "alter vband$bit dc = [expr {($band >> $bit) & 1}]\n" }
        append text "tran 20p $stop
meas tran first_$index when v(ring)=[expr {$vdd / 2}] rise=4
meas tran last_$index when v(ring)=[expr {$vdd / 2}] rise=24
let frequency = 20 / (last_$index - first_$index)
echo \"ring $index = \$&frequency\"
destroy all
"
        incr index
    }
    append text "echo \"reached = 1\"\nquit 0\n.endc\n.end\n"

    file mkdir $folder
    set handle [open [file join $folder ring_check.sp] w]
    puts $handle $text
    close $handle
    set log [ngspice $folder ring_check]

    set worst 0.0
    set table {}
    set index 0
    foreach point $points {
        lassign $point band vctrl expected
        if {![regexp -line "^ring $index = (\\S+)\$" $log -> measured] || ![string is double -strict $measured]} {
            error "ring check point $index (band $band, $vctrl V) gave no frequency"
        }
        set error [expr {abs($measured / $expected - 1) * 100}]
        set worst [expr {max($worst, $error)}]
        lappend table [list $band $vctrl $expected $measured]
        incr index
    }
    return [list $worst $table]
}

# ============================================================================
# Runs
# ============================================================================
proc behave::ngspice {folder name} {
    variable last_cpu
    set log [file join $folder $name.log]
    set started [cpu_seconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    set last_cpu [expr {[cpu_seconds] - $started}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} { error "ngspice $name failed ($message); see $log" }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|timestep too small|singular matrix|no such|cannot|unknown (model|device)} $line]} {
            error "ngspice $name: $line; see $log"
        }
    }
    if {![regexp -line {^reached = ([-+0-9.eE]+)} $text]} {
        error "ngspice $name did not report its end time; see $log"
    }
    return $text
}
proc behave::require_osdi {} {
    variable root
    foreach name {ring lpf} {
        set source [file join $root model va $name.va]
        set binary [file join $root build osdi $name.osdi]
        if {![file exists $binary]} { error "$binary is missing; build it from $source" }
        if {[file mtime $binary] < [file mtime $source]} { error "$binary is older than $source; rebuild it" }
    }
}

proc behave::compile_controller {folder} {
    variable root
    variable cosim_top
    variable rtl_glob
    set top [file join $root $cosim_top]
    set sources [lsort [glob -nocomplain [file join $root $rtl_glob]]]
    if {![file exists $top]} { error "the controller wrapper $top is missing" }
    if {![llength $sources]} { error "no controller sources match $rtl_glob" }
    set here [pwd]
    cd $folder
    set status [catch {exec iverilog -g2012 -o ctrl $top {*}$sources 2>@1} message]
    cd $here
    if {$status} { error "iverilog failed on the controller: $message" }
}

proc behave::run {fit run folder} {
    require_osdi
    set run [settle_run $fit $run]
    set name [dict get $run name]
    file mkdir $folder
    set data [file join $folder $name.dat]
    file delete -force $data
    set handle [open [file join $folder $name.sp] w]
    puts $handle [deck $fit $run]
    close $handle
    if {[dict get $run controller] eq "reset"} { compile_controller $folder }
    ngspice $folder $name
    if {![file exists $data] || [file size $data] == 0} { error "ngspice $name wrote no data" }
    return $data
}
