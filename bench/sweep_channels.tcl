#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sweep_channels.tcl  cold lock and phase margin of every channel
# ----------------------------------------------------------------------------
# Only "name = value" lines go to stdout; the rest is logged in SIGNOFF_DIR.

set root [pwd]
source [file join $root bench blocks.tcl]
source [file join $root bench behave.tcl]

if {[llength $argv]} { error "sweep_channels.tcl takes no options, got '$argv'" }

blocks::init sweep_channels
set dir     $blocks::state(dir)
set vdd     $blocks::state(vdd)
set corner  $blocks::state(corner)
set started [cpu_seconds]
proc say {text} { blocks::say $text }
proc figure {name value} { blocks::figure $name $value }

# ============================================================================
# Bench settings
# ============================================================================
# The controller resets to channel 2. Any other channel is written on the
# fifth reference edge, as the logic bench writes it, which restarts
# calibration two edges later. The window ends where the model bench's first
# write falls, so that channel 2 reads exactly the model bench's cold lock.
set channels      {0 1 2 3 4}
set reset_channel 2
set release       8e-9
set write_time    22.5e-9
set stop          3.6e-6
set slope         $blocks::slope_step
set columns       {channel n band_fit trim_fit band trim cal_fail coldlock_us lock_vctrl kvco_ghz_per_v
                   icp_ua crossover_mhz pm_deg note}

# ============================================================================
# Result table
# ============================================================================
# One row a channel, rewritten whole after every step, so that a run that
# stops still leaves what it measured and why it stopped.
set rows {}
foreach channel $channels { dict set rows $channel [dict create channel $channel n [expr {28 + $channel}]] }
set broken {}

proc put {channel key value} { blocks::row_put $channel $key $value }
proc note {channel text} { blocks::row_note channel $channel $text }

# a simulation or reading that failed, as against a loop that did not lock
proc broke {channel text} {
    global broken
    lappend broken "channel $channel: $text"
    note $channel $text
}

proc write_table {{stopped ""}} {
    global rows columns dir
    blocks::write_rows [file join $dir sweep_channels.tsv] $columns $rows $stopped [array get ::summary]
}
array set summary {}

# Words, vctrl and cold lock of a run; the reason of a missing cold lock
# comes back on stderr as "note: ..."
proc read_lock {data} {
    global dir release stop
    set notes [file join $dir lock_note.txt]
    set status [catch {exec $blocks::state(python) -m mazclk.sweep lock $data --release $release --stop $stop 2> $notes} text]
    set note [string trim [blocks::read_text $notes]]
    if {$status} { error "python -m mazclk.sweep lock failed: $note" }
    regsub {^note: } $note "" note
    return [list [blocks::values $text] $note]
}

# ============================================================================
# Sweep
# ============================================================================
proc sweep {} {
    global channels reset_channel release write_time stop slope vdd corner dir rows summary fit_cpu lock_cpu fit_band

    # fit at the corner, as the model bench makes it
    set fit [blocks::fit]
    behave::check_fit $fit
    blocks::write_fit $fit [file join $dir fit.tcl] "signoff sim bench/sweeps.toml sweep_channels --corner $corner"
    set fit_cpu [expr {[cpu_seconds] - $::started}]
    say [format "fit: %.1f s of CPU" $fit_cpu]
    lassign [dict get $fit vcal] vcal_lo vcal_mid vcal_hi
    set summary(vcal) [dict get $fit vcal]
    set summary(detector) "gain [format %.4g [dict get $fit pd_gain]] at trim code [dict get $fit pd_code]"
    set summary(cin_ff) [format %.4g [expr {[dict get $fit cin] * 1e15}]]

    set folder [file join $dir behave]
    lassign [behave::ring_check $fit $folder] ring_error
    say [format "ring check: %.3g%% worst, %.1f s of CPU" $ring_error $behave::last_cpu]
    if {$ring_error > 0.1} { error "the model ring is [format %.3g $ring_error]% off the fit, more than 0.1%" }

    # band and trim code that band search and the trim law predict on the
    # fitted ring, against which the controller's are read
    set points {}
    for {set code 0} {$code < 16} {incr code} {
        lappend points "$code:[format %.9g [behave::ring_frequency $fit $code $vcal_mid]]"
    }
    set ratios {}
    foreach channel $channels { lappend ratios --n [expr {28 + $channel}] }
    set predicted [blocks::python -m mazclk.calib --fref [dict get $fit fref] search {*}$ratios {*}$points]
    set requests {}
    foreach channel $channels {
        set n [expr {28 + $channel}]
        set band [expr {int([blocks::need $predicted band_$n])}]
        put $channel band_fit $band
        if {$channel == $reset_channel} { set fit_band $band }
        lappend requests "$n:[format %.9g [behave::ring_frequency $fit $band $vcal_lo]]:[format %.9g [behave::ring_frequency $fit $band $vcal_hi]]"
    }
    set law [blocks::python -m mazclk.calib --fref [dict get $fit fref] trim {*}$requests]
    foreach channel $channels {
        put $channel trim_fit [expr {int([blocks::need $law code_[expr {28 + $channel}]])}]
        say "channel $channel: band [dict get $rows $channel band_fit], trim [dict get $rows $channel trim_fit] predicted on the fitted ring"
    }

    # cold lock of each channel from reset
    set lock_cpu 0.0
    foreach channel $channels {
        set run [dict create name coldlock_ch$channel controller reset vctrl 0.0 release $release stop $stop]
        if {$channel != $reset_channel} { dict set run channel_writes [list [list $write_time $channel]] }
        if {[catch {behave::run $fit $run $folder} data]} {
            broke $channel "simulation failed: [lindex [split $data \n] 0]"
            write_table
            continue
        }
        set lock_cpu [expr {$lock_cpu + $behave::last_cpu}]
        say [format "channel %d: cold lock run, %.1f s of CPU for %.3g us" $channel $behave::last_cpu [expr {$stop * 1e6}]]
        if {[catch {read_lock $data} reading]} {
            broke $channel [lindex [split $reading \n] 0]
            write_table
            continue
        }
        lassign $reading found text
        foreach key {band trim cal_fail} { put $channel $key [expr {int([blocks::need $found $key])}] }
        put $channel lock_vctrl [format %.5g [blocks::need $found vctrl]]
        if {[blocks::need $found coldlock_ok]} {
            put $channel coldlock_us [format %.5g [blocks::need $found coldlock_us]]
        }
        if {$text ne ""} { note $channel $text }
        write_table
    }

    # Kvco of the ring at each lock point, from two points 30 mV apart
    set centres {}
    dict for {channel row} $rows {
        if {![dict exists $row cal_fail]} continue
        if {[dict get $row cal_fail]} { note $channel "no margin: calibration failed"; continue }
        set middle [expr {round([dict get $row lock_vctrl] / 0.0005) * 0.0005}]
        set middle [expr {min(max($middle, $slope + 0.01), $vdd - $slope - 0.01)}]
        dict set centres $channel $middle
    }
    set points {}
    dict for {channel middle} $centres {
        set band [dict get $rows $channel band]
        lappend points [list $band [expr {$middle - $slope}]] [list $band [expr {$middle + $slope}]]
    }
    if {[llength $points]} { blocks::ring slope $points }

    # linear loop of each channel at its band, trim and lock vctrl
    set filter_args {}
    foreach key {r1 c1 c2 r3} { lappend filter_args --$key [dict get $fit $key] }
    lappend filter_args --c3 [expr {[dict get $fit c3] + [dict get $fit cin]}] --rscale 1 --cscale 1
    dict for {channel middle} $centres {
        set band [dict get $rows $channel band]
        set v0 [expr {$middle - $slope}]
        set v1 [expr {$middle + $slope}]
        set kvco [expr {([blocks::frequency $band $v1] - [blocks::frequency $band $v0]) / ($v1 - $v0)}]
        set icp [behave::pump_current $fit [dict get $rows $channel trim]]
        put $channel kvco_ghz_per_v [format %.5g [expr {$kvco / 1e9}]]
        put $channel icp_ua [format %.5g [expr {$icp * 1e6}]]
        if {$kvco >= 0} { note $channel "no margin: Kvco at $middle V is not negative"; continue }
        if {[catch {blocks::python -m mazclk.cli pm --icp $icp --kvco [expr {abs($kvco)}] \
                        --n [expr {28 + $channel}] --fref [dict get $fit fref] {*}$filter_args} found]} {
            note $channel "no margin: [lindex [split $found \n] 0]"
            continue
        }
        put $channel crossover_mhz [format %.5g [expr {[blocks::need $found crossover_hz] / 1e6}]]
        put $channel pm_deg [format %.5g [blocks::need $found pm_deg]]
        say [format "channel %d: band %d, trim %d, vctrl %.4f V, Kvco %.4g GHz/V, Icp %.4g uA, margin %.4g deg" \
                 $channel $band [dict get $rows $channel trim] [dict get $rows $channel lock_vctrl] \
                 [expr {$kvco / 1e9}] [expr {$icp * 1e6}] [dict get $rows $channel pm_deg]]
    }
    write_table
    return $fit
}

if {[catch {sweep} fit]} {
    write_table "the bench stopped: [lindex [split $fit \n] 0]"
    error $fit $::errorInfo
}

# ============================================================================
# Figures
# ============================================================================
set slowest {}
set weakest {}
set raised 0
set failures 0
dict for {channel row} $rows {
    foreach key {band trim cal_fail} {
        if {[dict exists $row $key]} { figure ${key}_ch$channel [dict get $row $key] }
    }
    figure coldlock_ok_ch$channel [dict exists $row coldlock_us]
    if {[dict exists $row cal_fail] && [dict get $row cal_fail]} { incr raised }
    if {![dict exists $row coldlock_us] || ![dict exists $row pm_deg]} { incr failures }
    if {[dict exists $row coldlock_us]} {
        set value [dict get $row coldlock_us]
        figure coldlock_us_ch$channel $value
        if {$slowest eq "" || $value > [lindex $slowest 0]} { set slowest [list $value $channel] }
    }
    if {[dict exists $row pm_deg]} {
        set value [dict get $row pm_deg]
        figure pm_deg_ch$channel $value
        figure lock_vctrl_ch$channel [dict get $row lock_vctrl]
        figure kvco_ghz_per_v_ch$channel [dict get $row kvco_ghz_per_v]
        if {$weakest eq "" || $value < [lindex $weakest 0]} { set weakest [list $value $channel] }
    }
}
if {$slowest ne ""} {
    figure coldlock_us_max [lindex $slowest 0]
    figure coldlock_channel [lindex $slowest 1]
}
if {$weakest ne ""} {
    figure pm_min_deg [lindex $weakest 0]
    figure pm_channel [lindex $weakest 1]
}
figure cal_fail_count $raised
figure failures $failures
figure fit_band $fit_band
figure fit_trim [dict get $fit pd_code]
figure cpu_fit_s $fit_cpu
figure cpu_lock_s $lock_cpu
figure cpu_s [cpu_seconds]

if {[llength $broken]} {
    puts stderr "sweep_channels at $corner: [join $broken {; }]"
    exit 1
}
