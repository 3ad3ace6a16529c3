#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sweep_bands.tcl  tuning, trim and phase margin of every band
# ----------------------------------------------------------------------------
# Only "name = value" lines go to stdout; the rest is logged in SIGNOFF_DIR.

source [file join [file dirname [info script]] blocks.tcl]

if {[llength $argv]} { error "sweep_bands.tcl takes no options, got '$argv'" }

blocks::init sweep_bands
set dir     $blocks::state(dir)
set vdd     $blocks::state(vdd)
set started [cpu_seconds]
proc say {text} { blocks::say $text }
proc figure {name value} { blocks::figure $name $value }

# ============================================================================
# Bench settings
# ============================================================================
set bands     {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set channels  {0 1 2 3 4}
set reference 2
set grid      {0.20 0.325 0.45}
set kvco_pair {0.31 0.34}
set slope     $blocks::slope_step
set rounds    3
set near      0.005
set columns   {band f020_ghz f0325_ghz f045_ghz kvco0325_ghz_per_v carries channel n target_ghz
               count_lo count_hi trim trim_ok vlock kvco_lock_ghz_per_v icp_ua crossover_mhz pm_deg note}

# ============================================================================
# Result table
# ============================================================================
# One row a band, rewritten whole after every step, so that a run that stops
# still leaves what it measured and why it stopped.
set rows {}
foreach band $bands { dict set rows $band [dict create band $band] }

proc put {band key value} { blocks::row_put $band $key $value }
proc note {band text} { blocks::row_note band $band $text }

proc write_table {{stopped ""}} {
    global rows columns dir
    blocks::write_rows [file join $dir sweep_bands.tsv] $columns $rows $stopped [array get ::summary]
}

# Curve of a band for placing its lock point: a point within 5 mV of one
# already kept is left out, grid points first, so that two readings 0.2 mV
# apart (vcal_mid and 0.325 V at tt) do not set a slope.
proc curve {band} {
    global grid near
    set kept {}
    set others {}
    dict for {key frequency} $blocks::rings {
        lassign $key code vctrl
        if {$code != $band} continue
        if {[lsearch -real $grid $vctrl] >= 0} { lappend kept [list $vctrl $frequency] } else { lappend others [list $vctrl $frequency] }
    }
    foreach pair [lsort -real -index 0 $others] {
        set close 0
        foreach other $kept {
            if {abs([lindex $other 0] - [lindex $pair 0]) < $near} { set close 1 }
        }
        if {!$close} { lappend kept $pair }
    }
    return [lsort -real -index 0 $kept]
}

proc place {band frequency} {
    set curve [curve $band]
    set last [expr {[llength $curve] - 2}]
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $curve $index] v0 f0
        lassign [lindex $curve [expr {$index + 1}]] v1 f1
        if {$f1 >= $f0} { error "band $band does not fall from $v0 to $v1 V" }
        if {($f0 - $frequency) * ($f1 - $frequency) <= 0 || ($index == 0 && $frequency > $f0)
            || ($index == $last && $frequency < $f1)} {
            return [expr {$v0 + ($frequency - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        }
    }
    error "no segment of band $band brackets [expr {$frequency / 1e9}] GHz"
}

proc centre {vctrl} {
    global slope vdd
    set vctrl [expr {round($vctrl / 0.0005) * 0.0005}]
    return [expr {min(max($vctrl, $slope + 0.01), $vdd - $slope - 0.01)}]
}

# ============================================================================
# Sweep
# ============================================================================
proc sweep {} {
    global bands channels reference grid kvco_pair slope rounds rows vdd summary

    # filter, ladder and every band at every voltage
    set filter [blocks::filter]
    lassign [blocks::ladder] vcal_lo vcal_mid vcal_hi
    set summary(vcal) "$vcal_lo $vcal_mid $vcal_hi"
    set points {}
    foreach band $bands {
        foreach vctrl [concat $grid $kvco_pair [list $vcal_lo $vcal_mid $vcal_hi]] { lappend points [list $band $vctrl] }
    }
    blocks::ring bands $points
    foreach band $bands {
        foreach vctrl $grid name {f020_ghz f0325_ghz f045_ghz} {
            put $band $name [format %.6g [expr {[blocks::frequency $band $vctrl] / 1e9}]]
        }
        lassign $kvco_pair v0 v1
        set kvco [expr {([blocks::frequency $band $v1] - [blocks::frequency $band $v0]) / ($v1 - $v0)}]
        put $band kvco0325_ghz_per_v [format %.6g [expr {$kvco / 1e9}]]
    }
    write_table

    # channels of each band, from band search on the counts at vcal_mid
    set search [blocks::band_search $channels]
    set carried {}
    foreach band $bands { dict set carried $band {} }
    foreach channel $channels { dict lappend carried [dict get $search $channel band] $channel }

    # target and trim code of each band
    set open {}
    foreach band $bands {
        set list [dict get $carried $band]
        put $band carries [expr {[llength $list] ? [join $list " "] : ""}]
        set found [blocks::python -m mazclk.sweep target --fref $blocks::fref \
                       --f325 [blocks::frequency $band 0.325] --fmid [blocks::frequency $band $vcal_mid] \
                       --carries {*}$list]
        set channel [expr {int([blocks::need $found channel])}]
        set n [expr {int([blocks::need $found n])}]
        set target [blocks::need $found target_hz]
        put $band channel [expr {$channel < 0 ? "" : $channel}]
        put $band n $n
        put $band target_ghz [format %.6g [expr {$target / 1e9}]]

        set law [blocks::python -m mazclk.calib --fref $blocks::fref trim \
                     "$n:[blocks::frequency $band $vcal_lo]:[blocks::frequency $band $vcal_hi]"]
        foreach name {count_lo count_hi} { put $band $name [expr {int([blocks::need $law ${name}_$n])}] }
        set code [expr {int([blocks::need $law code_$n])}]
        set raw [expr {[dict exists $law code_raw_$n] ? int([dict get $law code_raw_$n]) : ""}]
        put $band trim $code

        # A band with no channel is judged at its own vcal_mid frequency,
        # whose count always lies between its vcal_lo and vcal_hi counts, so
        # only the clamp of its code is judged.
        if {$channel < 0} {
            set ok [expr {$raw ne "" && $raw == $code}]
        } else {
            set ok [expr {int([blocks::need $law trim_ok_$n])}]
        }
        put $band trim_ok $ok
        if {!$ok} {
            if {$raw eq ""} {
                note $band "trim fails: vcal_lo counts no more than vcal_hi"
            } elseif {$raw != $code} {
                note $band "trim clamps: the law gives code $raw"
            } else {
                note $band "trim fails: the target count lies outside the extended counts [expr {int([blocks::need $law reach_lo_$n])}] to [expr {int([blocks::need $law reach_hi_$n])}]"
            }
        }
        dict set targets $band $target
        if {[catch {place $band $target} vctrl]} {
            note $band "no lock point: $vctrl"
        } else {
            dict set open $band [centre $vctrl]
        }
    }
    write_table

    # lock vctrl and Kvco of each band from a pair of points that brackets
    # the target, placed again from the last pair where it does not
    set locks {}
    for {set round 0} {$round < $rounds && [dict size $open]} {incr round} {
        set points {}
        dict for {band middle} $open {
            lappend points [list $band [expr {$middle - $slope}]] [list $band [expr {$middle + $slope}]]
        }
        blocks::ring slope$round $points
        set still {}
        dict for {band middle} $open {
            set v0 [expr {$middle - $slope}]
            set v1 [expr {$middle + $slope}]
            set f0 [blocks::frequency $band $v0]
            set f1 [blocks::frequency $band $v1]
            set f [dict get $targets $band]
            set kvco [expr {($f1 - $f0) / ($v1 - $v0)}]
            if {$kvco >= 0} { note $band "Kvco at $middle V is not negative"; continue }
            set vlock [expr {$v0 + ($f - $f0) / $kvco}]
            if {($f0 - $f) * ($f1 - $f) > 0} {
                set next [centre $vlock]
                if {$next != $middle} { dict set still $band $next; continue }
                note $band "the target lies beyond the reach of vctrl"
                continue
            }
            dict set locks $band [list $vlock $kvco]
            put $band vlock [format %.5g $vlock]
            put $band kvco_lock_ghz_per_v [format %.6g [expr {$kvco / 1e9}]]
        }
        set open $still
    }
    dict for {band middle} $open { note $band "no slope pair brackets the target after $rounds rounds" }
    write_table

    # lock point of the reference channel, for the detector and vco input
    set reference_band [dict get $search $reference band]
    set n [expr {28 + $reference}]
    set law [blocks::python -m mazclk.calib --fref $blocks::fref trim \
                 "$n:[blocks::frequency $reference_band $vcal_lo]:[blocks::frequency $reference_band $vcal_hi]"]
    set reference_code [expr {int([blocks::need $law code_$n])}]
    set reference_vlock [format %.4f [place $reference_band [blocks::target $reference]]]
    set reference_point [list $reference_code $reference_vlock]
    set summary(reference) "channel $reference, band $reference_band, code $reference_code, $reference_vlock V"

    # pump at each lock point, detector gain and vco input at the reference
    set points [list $reference_point]
    dict for {band lock} $locks { lappend points [list [dict get $rows $band trim] [format %.4f [lindex $lock 0]]] }
    set pump [blocks::pump pump [lsort -unique $points]]
    set cin [blocks::input_capacitance $reference_band $reference_vlock]
    set detector [blocks::detector {*}$reference_point $cin]
    set pd_gain [expr {-[dict get $detector slope] / [dict get $pump $reference_point icp]}]
    if {$pd_gain <= 0} { error "detector gain $pd_gain is not positive: the pump works against the loop" }
    set summary(pd_gain) [format %.4g $pd_gain]
    set summary(cin_ff) [format %.4g [expr {$cin * 1e15}]]

    # linear loop of each band
    set filter_args {}
    foreach key {r1 c1 c2 r3} { lappend filter_args --$key [dict get $filter $key] }
    lappend filter_args --c3 [expr {[dict get $filter c3] + $cin}] --rscale 1 --cscale 1
    dict for {band lock} $locks {
        lassign $lock vlock kvco
        set point [list [dict get $rows $band trim] [format %.4f $vlock]]
        set icp [expr {$pd_gain * [dict get $pump $point icp]}]
        put $band icp_ua [format %.5g [expr {$icp * 1e6}]]
        if {[catch {blocks::python -m mazclk.cli pm --icp $icp --kvco [expr {abs($kvco)}] \
                        --n [dict get $rows $band n] --fref $blocks::fref {*}$filter_args} found]} {
            note $band "no margin: $found"
            continue
        }
        put $band crossover_mhz [format %.5g [expr {[blocks::need $found crossover_hz] / 1e6}]]
        put $band pm_deg [format %.5g [blocks::need $found pm_deg]]
        say [format "band %2d: N %d, trim %d, vlock %.4f V, Kvco %.4g GHz/V, Icp %.4g uA, margin %.4g deg" \
                 $band [dict get $rows $band n] [dict get $rows $band trim] $vlock [expr {$kvco / 1e9}] \
                 [expr {$icp * 1e6}] [dict get $rows $band pm_deg]]
    }
    write_table
    return [dict create filter $filter cin $cin pd_gain $pd_gain detector $detector]
}

if {[catch {sweep} result]} {
    set message [lindex [split $result \n] 0]
    write_table "the bench stopped: $message"
    error $result $::errorInfo
}

# ============================================================================
# Figures
# ============================================================================
set worst {}
set worst_carrying {}
set clamped 0
set failures 0
dict for {band row} $rows {
    figure f020_ghz_b$band [dict get $row f020_ghz]
    figure f0325_ghz_b$band [dict get $row f0325_ghz]
    figure f045_ghz_b$band [dict get $row f045_ghz]
    figure kvco0325_ghz_per_v_b$band [dict get $row kvco0325_ghz_per_v]
    figure channel_b$band [expr {[dict get $row channel] eq "" ? -1 : [dict get $row channel]}]
    figure n_b$band [dict get $row n]
    figure trim_b$band [dict get $row trim]
    figure trim_ok_b$band [dict get $row trim_ok]
    if {![dict get $row trim_ok]} { incr clamped }
    if {![dict exists $row pm_deg]} { incr failures; continue }
    set margin [dict get $row pm_deg]
    figure pm_deg_b$band $margin
    if {$worst eq "" || $margin < [lindex $worst 0]} { set worst [list $margin $band] }
    if {[dict get $row carries] ne "" && ($worst_carrying eq "" || $margin < [lindex $worst_carrying 0])} {
        set worst_carrying [list $margin $band]
    }
}
if {$worst ne ""} {
    figure pm_min_deg [lindex $worst 0]
    figure pm_min_band [lindex $worst 1]
}
if {$worst_carrying ne ""} {
    figure pm_min_carrying_deg [lindex $worst_carrying 0]
    figure pm_min_carrying_band [lindex $worst_carrying 1]
}
figure trim_fail_count $clamped
figure failures $failures
figure pd_gain [dict get $result pd_gain]
figure cin_ff [expr {[dict get $result cin] * 1e15}]
dict for {name seconds} $blocks::runs { say [format "CPU of run %s: %.1f s" $name $seconds] }
figure cpu_s [cpu_seconds]
