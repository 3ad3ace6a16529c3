#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# track.tcl  track bench: the tracking path's need at both ends of the
#            temperature range, at the corner's process and supply
# ----------------------------------------------------------------------------
# Only "name = value" lines go to stdout; the rest is logged in SIGNOFF_DIR.
#
# Every channel is calibrated by the controller's band search at 0 C and at
# 105 C (blocks::band_search, the counts predicted from ring runs at vcal_mid).
# The ring is then read at vcal_mid (moved with the supply as the ladder moves
# it) on each channel's band at the other end of
# the range: after a cold calibration at 105 C with the supply sagged by 2%,
# after a hot one at 0 C with the supply raised by 2%, and at both ends at the
# corner's own supply for the drift of temperature alone. mazclk.track turns
# those into the need of every channel (above the calibration code when
# heating, below it when cooling) and names the worst. Each temperature and
# supply is a deck of its own, whose header is the corner's with .temp and vdd
# replaced.
#
# The tracking DAC is not built yet, so the bench prints no range or step and
# the rows that judge them stay open.

set root [pwd]
source [file join $root bench blocks.tcl]

if {[llength $argv]} { error "track.tcl takes no options, got '$argv'" }

blocks::init track
set dir     $env(SIGNOFF_DIR)
set started [cpu_seconds]
proc say {text} { blocks::say $text }
proc figure {name value} { blocks::figure $name $value }

# ============================================================================
# Bench settings
# ============================================================================
set channels {0 1 2 3 4}
set cold     0
set hot      105
set drift    0.02
set nominal  $blocks::state(vdd)
set header   [blocks::read_text $blocks::state(header)]

# vcal_mid as the corner's ladder makes it at the corner's supply
blocks::ladder

# ============================================================================
# Temperature and supply of the next decks
# ============================================================================
# The ring runs are cached by band and vctrl, so the cache is emptied with
# every change of temperature or supply.
proc at {temp vdd} {
    global header dir
    set lines {}
    set seen_temp 0
    set seen_vdd 0
    foreach line [split $header \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp"
            incr seen_temp
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=[format %.6g $vdd]"
            incr seen_vdd
        }
        lappend lines $line
    }
    if {$seen_temp != 1 || $seen_vdd != 1} {
        error "the corner's header must hold one .temp and one vdd parameter, found $seen_temp and $seen_vdd"
    }
    set name [format "header_%dC_%.0fmV.spice" $temp [expr {$vdd * 1000}]]
    set path [file join $dir $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set blocks::state(header) $path
    set blocks::state(vdd) $vdd
    set blocks::rings {}
    set blocks::couplings {}
    say [format "decks at %d C and %.4g V" $temp $vdd]
}

# The band search names its decks search0, search1 and so on; they are kept
# under the temperature's name before the next search writes its own.
proc keep {prefix} {
    global dir
    foreach path [glob -nocomplain -directory $dir search*] {
        file rename -force $path [file join $dir ${prefix}_[file tail $path]]
    }
}

# Frequencies on each channel's band at vcal_mid, which the ladder makes as a
# fraction of vdd (0.464 of it), so it moves with the supply, as the
# comparators' taps do
proc read_bands {name calibration} {
    global channels nominal
    set vctrl [format %.4f [expr {$blocks::vcal_mid * $blocks::state(vdd) / $nominal}]]
    set points {}
    foreach channel $channels {
        lappend points [list [dict get $calibration $channel band] $vctrl]
    }
    say "$name: bands read at $vctrl V"
    return [blocks::ring $name $points]
}

# ============================================================================
# Calibrations at both ends and the reads after each drift
# ============================================================================
at $cold $nominal
set cold_cal [blocks::band_search $channels]
keep cold
set cold_at_cold [read_bands cold_read $cold_cal]

at $hot $nominal
set hot_cal [blocks::band_search $channels]
keep hot
set hot_at_hot [read_bands hot_read $hot_cal]
set cold_cal_at_hot [read_bands heated $cold_cal]

at $hot [expr {$nominal * (1.0 - $drift)}]
set cold_cal_at_hot_sag [read_bands heated_sag $cold_cal]

at $cold $nominal
set hot_cal_at_cold [read_bands cooled $hot_cal]

at $cold [expr {$nominal * (1.0 + $drift)}]
set hot_cal_at_cold_rise [read_bands cooled_rise $hot_cal]

# ============================================================================
# Need of every channel and the worst
# ============================================================================
set arguments {}
foreach channel $channels sag $cold_cal_at_hot_sag rise $hot_cal_at_cold_rise {
    set target [blocks::target $channel]
    lappend arguments --up $channel:$target:$sag --down $channel:$target:$rise
}
set found [blocks::python -m mazclk.track need {*}$arguments]
set needs {}
foreach channel $channels {
    dict set needs $channel up [blocks::need $found need_up_pct_$channel]
    dict set needs $channel down [blocks::need $found need_down_pct_$channel]
}
set up_channel [expr {int([blocks::need $found need_up_channel])}]
set down_channel [expr {int([blocks::need $found need_down_channel])}]

# Drift of temperature alone at a fixed band and vctrl, in percent of the
# frequency at the calibrating end
foreach channel $channels cold_f $cold_at_cold hot_f $cold_cal_at_hot hot_hot $hot_at_hot cold_hot $hot_cal_at_cold {
    set fall [expr {(1.0 - $hot_f / $cold_f) * 100.0}]
    set rise [expr {($cold_hot / $hot_hot - 1.0) * 100.0}]
    dict set needs $channel fall $fall
    dict set needs $channel rise $rise
    say [format "channel %d: cold band %d, %.5g GHz at 0 C, %.5g GHz at 105 C (fall %.2f%%), %.5g GHz sagged; need %.2f%% up" \
             $channel [dict get $cold_cal $channel band] [expr {$cold_f / 1e9}] [expr {$hot_f / 1e9}] $fall \
             [expr {[lindex $cold_cal_at_hot_sag $channel] / 1e9}] [dict get $needs $channel up]]
    say [format "channel %d: hot band %d, %.5g GHz at 105 C, %.5g GHz at 0 C (rise %.2f%%), %.5g GHz raised; need %.2f%% down" \
             $channel [dict get $hot_cal $channel band] [expr {$hot_hot / 1e9}] [expr {$cold_hot / 1e9}] $rise \
             [expr {[lindex $hot_cal_at_cold_rise $channel] / 1e9}] [dict get $needs $channel down]]
}

foreach channel $channels {
    figure band_cold_$channel [dict get $cold_cal $channel band]
    figure band_hot_$channel [dict get $hot_cal $channel band]
    figure need_up_pct_$channel [dict get $needs $channel up]
    figure need_down_pct_$channel [dict get $needs $channel down]
    figure fall_pct_$channel [dict get $needs $channel fall]
    figure rise_pct_$channel [dict get $needs $channel rise]
}
figure need_up_pct [blocks::need $found need_up_pct]
figure need_up_channel $up_channel
figure need_down_pct [blocks::need $found need_down_pct]
figure need_down_channel $down_channel
figure cpu_s [expr {[cpu_seconds] - $started}]
