#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl  model bench: behavioural cold lock and relock
# ----------------------------------------------------------------------------
# Only "name = value" lines go to stdout; the rest is logged in SIGNOFF_DIR.

set root [pwd]
source [file join $root bench blocks.tcl]
source [file join $root bench behave.tcl]

if {[llength $argv]} { error "model.tcl takes no options, got '$argv'" }

blocks::init model
set dir     $env(SIGNOFF_DIR)
set corner  $env(SIGNOFF_CORNER)
set started [cpu_seconds]
proc say {text} { blocks::say $text }
proc figure {name value} { blocks::figure $name $value }

# ============================================================================
# Bench settings
# ============================================================================
set channel       2
set release       8e-9
set writes        {3.6e-6 4.8e-6}
set stop          6.0e-6
set step_phase    40e-12
set step_stop     600e-9
set reach         {0.21 0.44}

# ============================================================================
# Fit at the corner
# ============================================================================
set fit [blocks::fit]
behave::check_fit $fit
blocks::write_fit $fit [file join $dir fit.tcl] "signoff sim signoff/mazclk.toml model --corner $corner"
set fit_cpu [expr {[cpu_seconds] - $started}]
say [format "fit: %.1f s of CPU" $fit_cpu]
lassign [dict get $fit vcal] vcal_lo vcal_mid vcal_hi

# ============================================================================
# Ring against the fit
# ============================================================================
set folder [file join $dir behave]
lassign [behave::ring_check $fit $folder] ring_error ring_table
foreach row $ring_table {
    lassign $row band vctrl expected measured
    say [format "ring band %2d at %.4f V: fit %.6g Hz, model %.6g Hz" $band $vctrl $expected $measured]
}
set ring_cpu $behave::last_cpu
say [format "ring check: %.1f s of CPU" $ring_cpu]
figure ring_fit_pct $ring_error
if {$ring_error > 0.1} { error "the model ring is [format %.3g $ring_error]% off the fit, more than 0.1%" }

# ============================================================================
# Lock band and the neighbouring channel
# ============================================================================
# Band search as the controller makes it, on counts of the fitted ring at
# vcal_mid (mazclk.calib holds the one formula)
set n [expr {28 + $channel}]
set points {}
for {set code 0} {$code < 16} {incr code} {
    lappend points "$code:[format %.9g [behave::ring_frequency $fit $code $vcal_mid]]"
}
set found [blocks::python -m mazclk.calib --fref [dict get $fit fref] search --n $n {*}$points]
set band [expr {int([blocks::need $found band_$n])}]
say "predicted lock band of channel $channel: $band"

# A step up is taken where the band reaches it, else a step down.
set neighbour ""
foreach candidate [list [expr {$channel + 1}] [expr {$channel - 1}]] {
    set target [expr {(28 + $candidate) * [dict get $fit fref]}]
    set vctrl [behave::vctrl_at $fit $band $target]
    say "channel $candidate in band $band at [expr {$vctrl eq "" ? "no vctrl" : [format "%.4f V" $vctrl]}]"
    if {$vctrl ne "" && $vctrl >= [lindex $reach 0] && $vctrl <= [lindex $reach 1]} {
        set neighbour $candidate
        break
    }
}
if {$neighbour eq ""} { error "neither neighbour of channel $channel lies within band $band" }
set up [expr {$neighbour > $channel}]

# ============================================================================
# Cold lock from reset, then a step to the neighbour and back
# ============================================================================
set run [dict create name coldlock controller reset vctrl 0.0 release $release stop $stop \
             channel_writes [list [list [lindex $writes 0] $neighbour] [list [lindex $writes 1] $channel]]]
set data [behave::run $fit $run $folder]
set lock_cpu $behave::last_cpu
say [format "cold lock and relock run: %.1f s of CPU for %.3g us" $lock_cpu [expr {$stop * 1e6}]]

set found [blocks::python -m mazclk.behave lock $data --release $release --writes {*}$writes \
               --stop $stop --plot [file join $dir cold_lock.png] \
               --title "model bench, corner $corner, behavioural model"]
set lock_band [expr {int([blocks::need $found lock_band])}]
set lock_trim [expr {int([blocks::need $found lock_trim])}]
set lock_vctrl [blocks::need $found lock_vctrl]
if {$lock_band != $band} { error "the controller locked in band $lock_band, band $band was predicted" }

figure coldlock_us [blocks::need $found coldlock_us]
figure coldlock_flag_us [blocks::need $found coldlock_flag_us]
set first [blocks::need $found relock1_ns]
set second [blocks::need $found relock2_ns]
figure relock_up_ns [expr {$up ? $first : $second}]
figure relock_down_ns [expr {$up ? $second : $first}]
figure relock_ns [blocks::need $found relock_ns]
figure lock_band $lock_band
figure lock_trim $lock_trim
figure lock_vctrl $lock_vctrl

# ============================================================================
# Phase step with the words held, against the linear model
# ============================================================================
set run [dict create name step controller held vctrl $lock_vctrl ref_phase $step_phase stop $step_stop \
             words [dict create band $lock_band trim $lock_trim s $channel force 0]]
set data [behave::run $fit $run $folder]
set step_cpu $behave::last_cpu
say [format "phase step run: %.1f s of CPU for %.3g ns" $step_cpu [expr {$step_stop * 1e9}]]

set icp [behave::pump_current $fit $lock_trim]
set kvco [expr {abs([behave::kvco $fit $lock_band $lock_vctrl])}]
say [format "linear model: Icp %.4g uA, |Kvco| %.4g GHz/V, N %d" [expr {$icp * 1e6}] [expr {$kvco / 1e9}] $n]
set found [blocks::python -m mazclk.behave step $data --icp $icp --kvco $kvco --n $n \
               --fref [dict get $fit fref] --r1 [dict get $fit r1] --c1 [dict get $fit c1] \
               --c2 [dict get $fit c2] --r3 [dict get $fit r3] \
               --c3 [expr {[dict get $fit c3] + [dict get $fit cin]}] \
               --offset-charge=[dict get $fit pd_offset]]
figure step_model_error_pct [blocks::need $found model_error_pct]
figure step_sampled_error_pct [blocks::need $found sampled_error_pct]
figure step_initial_ps [blocks::need $found initial_error_ps]

figure fit_band $band
figure fit_trim [dict get $fit pd_code]
figure vcal_lo_v $vcal_lo
figure vcal_mid_v $vcal_mid
figure vcal_hi_v $vcal_hi
dict for {part seconds} $blocks::fit_cpu { figure cpu_fit_${part}_s $seconds }
figure cpu_fit_s $fit_cpu
figure cpu_model_s [expr {$ring_cpu + $lock_cpu + $step_cpu}]
figure cpu_s [cpu_seconds]
