#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pm.tcl  phase margin of every channel after trim, linear model
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] blocks.tcl]

blocks::init pm
set channels {0 1 2 3 4}
set reference 2

# ============================================================================
# Block runs
# ============================================================================
set filter [blocks::filter]
set calibration [blocks::calibrate $channels]

set points {}
foreach channel $channels {
    lappend points [list [dict get $calibration $channel code] [dict get $calibration $channel vlock]]
}
set pump [blocks::pump pump $points]

# detector gain and vco input at the lock point of the middle channel
set lock [dict get $calibration $reference]
set lock_point [list [dict get $lock code] [dict get $lock vlock]]
set detector [blocks::detector {*}$lock_point]
set pd_gain [expr {-[dict get $detector slope] / [dict get $pump $lock_point icp]}]
if {$pd_gain <= 0} { error "detector gain $pd_gain is not positive: the pump works against the loop" }
set cin [blocks::input_capacitance [dict get $lock band] [dict get $lock vlock]]

# ============================================================================
# Linear loop of each channel
# ============================================================================
set filter_args {}
foreach key {r1 c1 c2 r3} { lappend filter_args --$key [dict get $filter $key] }
lappend filter_args --c3 [expr {[dict get $filter c3] + $cin}] --rscale 1 --cscale 1

set worst {}
foreach channel $channels {
    set entry [dict get $calibration $channel]
    set point [list [dict get $entry code] [dict get $entry vlock]]
    set icp [expr {$pd_gain * [dict get $pump $point icp]}]
    set kvco [dict get $entry kvco]
    set found [blocks::python -m mazclk.cli pm --icp $icp --kvco [expr {abs($kvco)}] \
                   --n [expr {28 + $channel}] --fref $blocks::fref {*}$filter_args]
    set margin [blocks::need $found pm_deg]
    dict set calibration $channel pm_deg $margin
    dict set calibration $channel crossover [blocks::need $found crossover_hz]
    dict set calibration $channel icp $icp
    blocks::say [format "channel %d: band %d, trim %d, Icp %.4g uA, Kvco %.4g GHz/V, crossover %.4g MHz, margin %.4g deg" \
                     $channel [dict get $entry band] [dict get $entry code] [expr {$icp * 1e6}] \
                     [expr {$kvco / 1e9}] [expr {[dict get $calibration $channel crossover] / 1e6}] $margin]
    if {$worst eq "" || $margin < [lindex $worst 0]} { set worst [list $margin $channel] }
}

# ============================================================================
# Figures
# ============================================================================
lassign $worst margin channel
blocks::figure pm_min_deg $margin
blocks::figure pm_band    [dict get $calibration $channel band]
blocks::figure pm_channel $channel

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
