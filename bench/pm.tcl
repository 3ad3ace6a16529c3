#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pm.tcl  phase margin of every band at every channel in reach
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] blocks.tcl]

blocks::init pm
set channels {0 1 2 3 4}
set reference 2

# ============================================================================
# Cold calibration
# ============================================================================
set filter [blocks::filter]
set calibration [blocks::calibrate $channels]

# ============================================================================
# Channel writes
# ============================================================================
# points keyed by {band channel code}, as blocks::reach finds them
set points [blocks::reach $calibration $channels]

# ============================================================================
# Block runs
# ============================================================================
# The written points' lock vctrl and the pump at every point run on one side,
# the detector at the middle channel on the other (blocks::parallel).
set lock [dict get $calibration $reference]
set lock_point [list [dict get $lock code] [dict get $lock vlock]]
blocks::parallel {
    set locks [blocks::reach_locks $points $calibration $channels]
    set pump_points {}
    foreach key [lsort -dictionary [dict keys $points]] {
        lassign $key band channel code
        set point [list $code [dict get $locks [list $band $channel] vlock]]
        if {$point ni $pump_points} { lappend pump_points $point }
    }
    set pump [blocks::pump pump $pump_points]
} {
    # vco input and detector gain at the lock point of the middle channel
    set cin [blocks::input_capacitance [dict get $lock band] [dict get $lock vlock]]
    set detector [blocks::detector {*}$lock_point $cin]
}
set pd_gain [expr {-[dict get $detector slope] / [dict get $pump $lock_point icp]}]
if {$pd_gain <= 0} { error "detector gain $pd_gain is not positive: the pump works against the loop" }

# ============================================================================
# Linear loop at every point
# ============================================================================
set filter_args {}
foreach key {r1 c1 c2 r3} { lappend filter_args --$key [dict get $filter $key] }
lappend filter_args --c3 [expr {[dict get $filter c3] + $cin}] --rscale 1 --cscale 1

set keys [lsort -dictionary [dict keys $points]]
set requests {}
foreach key $keys {
    lassign $key band channel code
    set lock [dict get $locks [list $band $channel]]
    set icp [expr {$pd_gain * [dict get $pump [list $code [dict get $lock vlock]] icp]}]
    dict set points $key vlock [dict get $lock vlock]
    dict set points $key kvco [dict get $lock kvco]
    dict set points $key icp $icp
    lappend requests [list --icp $icp --kvco [expr {abs([dict get $lock kvco])}] --n [expr {28 + $channel}] \
                          --fref $blocks::fref {*}$filter_args]
}
set found [blocks::numbered cli pm $requests]

set worst {}
set written 0
set index 0
foreach key $keys {
    lassign $key band channel code
    set margin [blocks::need $found pm_deg_$index]
    dict set points $key pm_deg $margin
    dict set points $key crossover [blocks::need $found crossover_hz_$index]
    set entry [dict get $points $key]
    if {[dict get $entry written]} {
        incr written
        set kind "written from channel [join [dict get $entry from] {, }]"
    } else {
        set kind cold
        if {[llength [dict get $entry from]]} { append kind ", also written from channel [join [dict get $entry from] {, }]" }
    }
    blocks::say [format "band %d, channel %d, trim %d (%s): vlock %.4f V, Kvco %.4g GHz/V, Icp %.4g uA, crossover %.4g MHz, margin %.4g deg" \
                     $band $channel $code $kind [dict get $entry vlock] [expr {[dict get $entry kvco] / 1e9}] \
                     [expr {[dict get $entry icp] * 1e6}] [expr {[dict get $entry crossover] / 1e6}] $margin]
    if {$worst eq "" || $margin < [lindex $worst 0]} { set worst [list $margin $key] }
    incr index
}

foreach channel $channels {
    set entry [dict get $calibration $channel]
    set key [list [dict get $entry band] $channel [dict get $entry code]]
    foreach name {pm_deg crossover icp} { dict set calibration $channel $name [dict get $points $key $name] }
}

# ============================================================================
# Figures
# ============================================================================
lassign $worst margin key
lassign $key band channel code
blocks::figure pm_min_deg        $margin
blocks::figure pm_band           $band
blocks::figure pm_channel        $channel
blocks::figure pm_written        [dict get $points $key written]
blocks::figure pm_points         [llength $keys]
blocks::figure pm_written_points $written

foreach channel $channels {
    set entry [dict get $calibration $channel]
    blocks::figure pm_deg_ch$channel        [dict get $entry pm_deg]
    blocks::figure crossover_mhz_ch$channel [expr {[dict get $entry crossover] / 1e6}]
    blocks::figure band_ch$channel          [dict get $entry band]
    blocks::figure count_mid_ch$channel     [dict get $entry count_mid]
    blocks::figure count_lo_ch$channel      [dict get $entry count_lo]
    blocks::figure count_hi_ch$channel      [dict get $entry count_hi]
    blocks::figure trim_ch$channel          [dict get $entry code]
    blocks::figure trim_ok_ch$channel       [dict get $entry trim_ok]
    blocks::figure vlock_v_ch$channel       [dict get $entry vlock]
    blocks::figure kvco_ghz_per_v_ch$channel [expr {[dict get $entry kvco] / 1e9}]
    blocks::figure icp_ua_ch$channel        [expr {[dict get $entry icp] * 1e6}]
}

blocks::figure r1_kohm   [expr {[dict get $filter r1] / 1e3}]
blocks::figure c1_pf     [expr {[dict get $filter c1] * 1e12}]
blocks::figure c2_pf     [expr {[dict get $filter c2] * 1e12}]
blocks::figure r3_kohm   [expr {[dict get $filter r3] / 1e3}]
blocks::figure c3_ff     [expr {[dict get $filter c3] * 1e15}]
blocks::figure cin_ff    [expr {$cin * 1e15}]
blocks::figure pd_gain   $pd_gain
blocks::figure pd_offset_fc [expr {[dict get $detector offset] * 1e15}]
blocks::figure reset_ps  [expr {[dict get $detector reset] * 1e12}]
blocks::figure cpu_s     [cpu_seconds]

# A channel that calibration flags is never released, so it has no margin after trim
set failing {}
foreach channel $channels {
    if {![dict get $calibration $channel trim_ok]} { lappend failing $channel }
}
if {[llength $failing]} {
    error "calibration fails on channel [join $failing {, }], which is never released"
}
