#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl  model bench: behavioural cold lock and worst relock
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
set channel        2
set channels       {0 1 2 3 4}
set release        8e-9
set source_write   40e-9
set first_write    3.6e-6
set spacing        1.2e-6
set window         1.2e-6
set window_margin  0.5e-6
set sampled_window 2.5e-6
set step_phase     40e-12
set step_stop      600e-9

# ============================================================================
# Reach of every channel
# ============================================================================
# Band search, trim and channel writes of every channel, as the pm bench
# takes them (blocks::band_search, blocks::trim, blocks::reach), and a pair of
# ring points about every lock point in reach. The fit below takes every ring
# point measured here into its tuning curves.
blocks::ladder
set calibration [blocks::band_search $channels]
set calibration [blocks::trim $calibration]
set points [blocks::reach $calibration $channels]
set lock_pairs {}
foreach key [lsort -dictionary [dict keys $points]] {
    set pair [lrange $key 0 1]
    if {$pair ni $lock_pairs} { lappend lock_pairs $pair }
}
set locks [blocks::slope_locks $lock_pairs reach]
set reach_cpu [expr {[cpu_seconds] - $started}]
say [format "reach: %.1f s of CPU" $reach_cpu]

# ============================================================================
# Fit at the corner
# ============================================================================
set fit [blocks::fit]
behave::check_fit $fit
blocks::write_fit $fit [file join $dir fit.tcl] "signoff sim signoff/mazclk.toml model --corner $corner"
set fit_cpu [expr {[cpu_seconds] - $started - $reach_cpu}]
say [format "fit: %.1f s of CPU" $fit_cpu]
lassign [dict get $fit vcal] vcal_lo vcal_mid vcal_hi

foreach pair $lock_pairs {
    lassign $pair band other
    set lock [dict get $locks $pair]
    set vlock [behave::vctrl_at $fit $band [blocks::target $other]]
    say [format "band %d at channel %d: lock vctrl %.4f V and Kvco %.4g GHz/V from its ring points, %s on the fit" \
             $band $other [dict get $lock vlock] [expr {[dict get $lock kvco] / 1e9}] \
             [expr {$vlock eq "" ? "none" : [format "%.4f V and %.4g GHz/V" $vlock [expr {[behave::kvco $fit $band $vlock] / 1e9}]]}]]
}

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
# Band search on the fit
# ============================================================================
# Band search as the controller makes it, on counts of the fitted ring at
# vcal_mid (mazclk.calib holds the one formula)
proc fit_band {fit other} {
    global vcal_mid
    set n [expr {28 + $other}]
    set points {}
    for {set code 0} {$code < 16} {incr code} {
        lappend points "$code:[format %.9g [behave::ring_frequency $fit $code $vcal_mid]]"
    }
    set found [blocks::python -m mazclk.calib --fref [dict get $fit fref] search --n $n {*}$points]
    return [expr {int([blocks::need $found band_$n])}]
}

set band [fit_band $fit $channel]
say "predicted lock band of channel $channel: $band"

# ============================================================================
# One-channel writes
# ============================================================================
# Every write between neighbouring channels that one calibration keeps in its
# band, both ways: the codes come from that calibration's counts, so each pair
# is keyed {band from code to code} and lists the calibrations that set it.
proc write_pairs {points calibration} {
    set codes {}
    dict for {key entry} $points {
        lassign $key band other code
        set sources [dict get $entry from]
        if {![dict get $entry written] && [dict get $calibration $other trim_ok]} { lappend sources $other }
        foreach source $sources { dict set codes $source $other $code }
    }
    set pairs {}
    foreach source [lsort -integer [dict keys $codes]] {
        set reached [dict get $codes $source]
        set band [dict get $calibration $source band]
        foreach from [lsort -integer [dict keys $reached]] {
            foreach to [list [expr {$from - 1}] [expr {$from + 1}]] {
                if {![dict exists $reached $to]} continue
                dict lappend pairs [list $band $from [dict get $reached $from] $to [dict get $reached $to]] $source
            }
        }
    }
    return $pairs
}

set pairs [write_pairs $points $calibration]
if {![dict size $pairs]} { error "no calibration keeps two neighbouring channels in its band" }
set keys [lsort -dictionary [dict keys $pairs]]

# the judged write comes a whole number of reference periods after the first
set fref [dict get $fit fref]
if {abs($spacing * $fref - round($spacing * $fref)) > 1e-6} { error "write spacing $spacing s is not a whole number of reference periods" }
set lead [behave::write_lead $fit $first_write]
say [format "write lead %.4g ns, trim %d reference cycles later" [expr {$lead * 1e9}] $behave::rescale_cycles]

proc tuning_text {fit band} {
    set items {}
    foreach {vctrl frequency} [behave::tuning $fit $band] {
        lappend items "[format %.9g $vctrl]:[format %.9g [expr {$frequency + [dict get $fit f_offset]}]]"
    }
    return [join $items ,]
}

proc sampled_request {fit band from code_from to code_to window} {
    global lead
    set request [list --tuning [tuning_text $fit $band] --n-from [expr {28 + $from}] --n-to [expr {28 + $to}] \
                     --icp-from [behave::pump_current $fit $code_from] --icp-to [behave::pump_current $fit $code_to] \
                     --fref [dict get $fit fref] --lead $lead --trim-delay $behave::rescale_cycles \
                     --window $window --offset-charge=[dict get $fit pd_offset]]
    foreach key {r1 c1 c2 r3} { lappend request --$key [dict get $fit $key] }
    lappend request --c3 [expr {[dict get $fit c3] + [dict get $fit cin]}]
    return $request
}

set sampled_started [cpu_seconds]
set requests {}
foreach key $keys {
    lappend requests [sampled_request $fit {*}$key $sampled_window]
}
set found [blocks::numbered relock sampled $requests]
set figures {}
set index 0
foreach key $keys {
    lassign $key key_band from code_from to code_to
    set relock [blocks::need $found relock_ns_$index]
    lappend figures "$index:$relock"
    say [format "pair %d: band %d, channel %d (trim %d, %.4f V, Kvco %.4g GHz/V) to %d (trim %d, %.4f V, Kvco %.4g GHz/V), calibrated on channel %s: pulse-by-pulse relock %.0f ns, peak error %.0f ps" \
             $index $key_band $from $code_from [blocks::need $found vlock_from_v_$index] [blocks::need $found kvco_from_ghz_per_v_$index] \
             $to $code_to [blocks::need $found vlock_to_v_$index] [blocks::need $found kvco_to_ghz_per_v_$index] \
             [join [dict get $pairs $key] {, }] $relock [blocks::need $found peak_ps_$index]]
    incr index
}
set chosen [blocks::python -m mazclk.relock worst {*}$figures]
set worst [expr {int([blocks::need $chosen worst])}]
set sampled_worst [blocks::need $chosen relock_ns]
set worst_key [lindex $keys $worst]
lassign $worst_key pair_band pair_from pair_code_from pair_to pair_code_to
set sampled_cpu [expr {[cpu_seconds] - $sampled_started}]
say [format "worst pair %d: %.0f ns on the pulse-by-pulse loop; %d pairs in %.1f s of CPU" \
         $worst $sampled_worst [llength $keys] $sampled_cpu]

# The calibration that sets the pair: channel 2 if it is one, as the cold
# lock then serves too, else the one nearest the start channel.
set sources [dict get $pairs $worst_key]
if {$channel in $sources} {
    set source $channel
} else {
    set source [lindex [lsort -integer -index 0 [lmap other $sources {list [expr {abs($other - $pair_from)}] $other}]] 0 1]
}
if {[dict get $calibration $source band] != $pair_band} { error "channel $source does not calibrate on band $pair_band" }
set source_band [fit_band $fit $source]
if {$source_band != $pair_band} {
    error "band search on the fit puts channel $source on band $source_band, on the ring runs on band $pair_band"
}

# ============================================================================
# Worst pair on the behavioural loop
# ============================================================================
# From reset: channel 2 is the register's reset value, and another
# calibration channel is written while the first calibration runs, which
# restarts it on that channel. One-channel writes then walk to the start
# channel, and the last write is the pair's.
set schedule {}
set time $first_write
set at $source
while {$at != $pair_from} {
    set at [expr {$at + ($pair_from > $at ? 1 : -1)}]
    lappend schedule [list $time $at]
    set time [expr {$time + $spacing}]
}
lappend schedule [list $time $pair_to]
set judged [llength $schedule]
set stop [expr {$time + max($window, $sampled_worst * 1e-9 + $window_margin)}]
set writes [lmap write $schedule {lindex $write 0}]
set channel_writes $schedule
set from_time $release
if {$source != $channel} {
    set channel_writes [linsert $channel_writes 0 [list $source_write $source]]
    set from_time $source_write
}
say "pair run: from reset, calibrated on channel $source, writes [join [lmap write $schedule {format "%d at %.4g us" [lindex $write 1] [expr {[lindex $write 0] * 1e6}]}] {, }], stop at [format %.4g [expr {$stop * 1e6}]] us"

set run [dict create name relock controller reset vctrl 0.0 release $release stop $stop channel_writes $channel_writes]
set data [behave::run $fit $run $folder]
set pair_cpu $behave::last_cpu
say [format "pair run: %.1f s of CPU for %.3g us" $pair_cpu [expr {$stop * 1e6}]]
set plot [expr {$source == $channel ? "cold_lock.png" : "relock.png"}]
set found [blocks::python -m mazclk.behave lock $data --release $from_time --writes {*}$writes \
               --stop $stop --plot [file join $dir $plot] \
               --title "model bench, corner $corner, behavioural model, calibrated on channel $source"]
set before [expr {$judged == 1 ? "coldlock" : "relock[expr {$judged - 1}]"}]
if {int([blocks::need $found coldlock_band]) != $pair_band} {
    error "the controller calibrated channel $source on band [expr {int([blocks::need $found coldlock_band])}], band $pair_band was predicted"
}
set relock [blocks::need $found relock${judged}_ns]
set run_code_from [expr {int([blocks::need $found ${before}_trim])}]
set run_code_to [expr {int([blocks::need $found relock${judged}_trim])}]
set run_vlock_from [blocks::need $found ${before}_vctrl]
set run_vlock_to [blocks::need $found relock${judged}_vctrl]
say [format "behavioural relock %.0f ns: trim %d to %d (predicted %d to %d), vctrl %.4f V to %.4f V" \
         $relock $run_code_from $run_code_to $pair_code_from $pair_code_to $run_vlock_from $run_vlock_to]
if {[dict exists $found relock${judged}_trim_delay_ns]} {
    say [format "trim code set %.4g ns after the write, %.4g ns in the pulse-by-pulse loop" \
             [blocks::need $found relock${judged}_trim_delay_ns] \
             [expr {($lead + $behave::rescale_cycles / $fref) * 1e9}]]
}

# the pulse-by-pulse loop at the codes that the controller set
set request [sampled_request $fit $pair_band $pair_from $run_code_from $pair_to $run_code_to [expr {$stop - $time}]]
set agreement [blocks::python -m mazclk.relock sampled {*}$request]
set sampled_run [blocks::need $agreement relock_ns]
say [format "pulse-by-pulse relock at the controller's codes: %.0f ns" $sampled_run]

# ============================================================================
# Cold lock of channel 2
# ============================================================================
if {$source == $channel} {
    set cold $found
    set cold_cpu 0.0
} else {
    set run [dict create name coldlock controller reset vctrl 0.0 release $release stop $first_write]
    set data [behave::run $fit $run $folder]
    set cold_cpu $behave::last_cpu
    say [format "cold lock run: %.1f s of CPU for %.3g us" $cold_cpu [expr {$first_write * 1e6}]]
    set cold [blocks::python -m mazclk.behave lock $data --release $release --stop $first_write \
                  --plot [file join $dir cold_lock.png] --title "model bench, corner $corner, behavioural model"]
}
set lock_band [expr {int([blocks::need $cold lock_band])}]
set lock_trim [expr {int([blocks::need $cold lock_trim])}]
set lock_vctrl [blocks::need $cold lock_vctrl]
if {$lock_band != $band} { error "the controller locked in band $lock_band, band $band was predicted" }

figure coldlock_us [blocks::need $cold coldlock_us]
figure coldlock_flag_us [blocks::need $cold coldlock_flag_us]
figure lock_band $lock_band
figure lock_trim $lock_trim
figure lock_vctrl $lock_vctrl

figure relock_ns $relock
figure relock_from_channel $pair_from
figure relock_to_channel $pair_to
figure relock_band $pair_band
figure relock_calibration_channel $source
figure relock_trim_from $run_code_from
figure relock_trim_to $run_code_to
figure relock_vlock_from_v $run_vlock_from
figure relock_vlock_to_v $run_vlock_to
figure relock_sampled_ns $sampled_worst
figure relock_sampled_run_ns $sampled_run
figure relock_model_diff_pct [expr {100.0 * ($relock - $sampled_run) / $sampled_run}]
figure relock_pairs [llength $keys]

# ============================================================================
# Phase step with the words held, against the linear model
# ============================================================================
set n [expr {28 + $channel}]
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
figure cpu_reach_s $reach_cpu
figure cpu_fit_s $fit_cpu
figure cpu_sampled_s $sampled_cpu
figure cpu_pair_run_s $pair_cpu
figure cpu_cold_run_s $cold_cpu
figure cpu_model_s [expr {$ring_cpu + $pair_cpu + $cold_cpu + $step_cpu}]
figure cpu_s [cpu_seconds]
