#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic.tcl  controller bench around the behavioural loop
# ----------------------------------------------------------------------------
# Only "name = value" lines go to stdout; the rest is logged in SIGNOFF_DIR.

set root [pwd]
source [file join $root bench behave.tcl]

# Ten steps a cycle, because the divider's events already place most time
# points. At 50 the runs cost three times as much and move fdiv by 0.2 ps.
set behave::ring_steps 10

# ============================================================================
# Worker: one behavioural run, started by the queue below
# ============================================================================
# One match of pattern in text, replaced
proc splice {text pattern replacement} {
    if {[regexp -all -- $pattern $text] != 1} { error "the loop deck holds no single match of '$pattern'" }
    regsub -- $pattern $text $replacement text
    return $text
}

# The loop deck records neither qen, s nor bias_en, so a run that needs them
# gets a bridge and a second table, NAME.words.dat, on the same time points.
proc words_run {fit run folder} {
    behave::require_osdi
    set name [dict get $run name]
    set vectors {v(qen_a) v(s_code) v(bias_en_a)}
    set text [behave::deck $fit $run]
    set text [splice $text {\n\.control\n} "
* words of the logic bench
adac_bench_words \[qen s2 s1 s0\] \[qen_a s2_a s1_a s0_a\] word_dac
bs_code s_code 0 v = 4*v(s2_a)+2*v(s1_a)+v(s0_a)

.control
"]
    set text [splice $text {\nsave ([^\n]*)\n} "\nsave \\1 [join $vectors]\n"]
    set text [splice $text {\n(wrdata [^\n]*)\n} "\n\\1\nwrdata $name.words.dat [join $vectors]\n"]

    file mkdir $folder
    foreach table [list $name.dat $name.words.dat] { file delete -force [file join $folder $table] }
    set handle [open [file join $folder $name.sp] w]
    puts $handle $text
    close $handle
    behave::compile_controller $folder
    behave::ngspice $folder $name
    foreach table [list $name.dat $name.words.dat] {
        set path [file join $folder $table]
        if {![file exists $path] || [file size $path] == 0} { error "ngspice $name wrote no $table" }
    }
    return [list [file join $folder $name.dat] [file join $folder $name.words.dat]]
}

if {[lindex $argv 0] eq "-run"} {
    source [lindex $argv 1]
    set started [cpu_seconds]
    if {$words} {
        lassign [words_run $fit $run $folder] data table
        puts "words $table"
    } else {
        set data [behave::run $fit $run $folder]
    }
    puts "data $data"
    puts "cpu [expr {[cpu_seconds] - $started}]"
    exit 0
}

# Development only: -reuse reads the runs already in SIGNOFF_DIR instead of simulating
set reuse [expr {[lindex $argv 0] eq "-reuse"}]
if {[llength $argv] && !$reuse} { error "unknown option [lindex $argv 0]" }

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} { error "SIGNOFF_DIR is not set" }
set dir     [file normalize $env(SIGNOFF_DIR)]
set python  [file join $root build venv bin python]
set env(PYTHONPATH) [file join $root model]
set started [cpu_seconds]
file mkdir $dir
set log [open [file join $dir logic.log] w]

proc say {text} {
    global log
    puts $log $text
    flush $log
}

proc figure {name value} {
    if {![string is double -strict $value]} { error "figure $name is not a number: '$value'" }
    puts [format "%s = %.6g" $name $value]
    say "figure $name = $value"
}

foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} { error "$tool is not on the path" }
}
if {![file executable $python]} { error "no Python environment at $python; run make setup" }

# ============================================================================
# Bench settings
# ============================================================================
set fit_file       [file join $root tests cases fit_tt.tcl]
set release_cycles 512
set lock_wait      192
set relock_wait    200
set hold           25
set phase_limit    10e-12
set lol_limit      300
set gain_tolerance 0.20
set beyond_rail    0.008
set early_edge     5

# Listed misses: checks that fail on the present design and stay in the bench,
# printed as MISS and counted in listed_misses instead of failures, each with
# its reason in doc/notes and a line in signoff/pending.
# - case 5, cold_ch2 vctrl at the clamp: on the 12.6% reference step the loop
#   slips cycles and lol comes after 44 cycles, before vctrl has reached the
#   clamp (0.055 V against 0.044 V), since the recorded fit carries the
#   detector gain into the real filter (0.86) where the earlier one carried
#   the held gain (1.15); L8's clamp is reached before lol in rail_short
#   (doc/notes/logic-case5-large-step.md)
set listed_misses {{5 {vctrl at the clamp}}}

# design point of the loop (tt, band 7, channel 2); the pump's current is five
# times the 35.7 uA of the unscaled core, as the trim law holds Icp·|Kvco|/N
set icp_nominal    178.5e-6
set kvco_nominal   4.8e9
set n_nominal      30

# ============================================================================
# Python: predictions from calib.py and figures of the runs (mazclk.logic)
# ============================================================================
# One Python process for a list of jobs; its lines, keyed by job
proc python_jobs {mode jobs args} {
    global python log dir
    set path [file join $dir $mode.jobs]
    set handle [open $path w]
    puts $handle [join $jobs \n]
    close $handle
    set status [catch {exec $python -m mazclk.logic $mode $path {*}$args 2>@ $log} text]
    if {$status} { error "python -m mazclk.logic $mode failed: $text" }
    set lines {}
    foreach line [split [string trim $text] \n] { dict lappend lines [lindex $line 0] [lrange $line 1 end] }
    return $lines
}

proc set_of {text} {
    if {$text eq "-"} { return {} }
    return [split $text ,]
}

# Band kept, trim codes and rescale outcome that the law gives on the counts
# of a set's ring at the forced voltages: the nominal count, and every count
# that the window's phase against cal_clk allows. Requests are run together
# and kept.
proc prepare {requests} {
    global sets prediction
    set jobs {}
    foreach request $requests {
        lassign $request set n n_new
        set fit $sets($set)
        set levels $behave::vcal
        if {[dict exists $fit vcal]} { set levels [dict get $fit vcal] }
        set numbers {}
        for {set band 0} {$band < 16} {incr band} {
            foreach vctrl $levels { lappend numbers [behave::ring_frequency $fit $band $vctrl] }
        }
        lappend jobs "$set/$n/$n_new [dict get $fit fref] $n $n_new [join $numbers]"
    }
    dict for {key lines} [python_jobs predict $jobs] {
        set found [dict create]
        foreach line $lines {
            switch -- [lindex $line 0] {
                band    { dict set found band [lindex $line 1] }
                bands   { dict set found bands [set_of [lindex $line 1]] }
                trim {
                    lassign $line - band code ok codes oks
                    dict set found trim $band [dict create code $code ok $ok codes [set_of $codes] oks [set_of $oks]]
                }
                rescale {
                    lassign $line - band before code restart codes restarts
                    dict set found rescale $band $before [dict create code $code restart $restart \
                        codes [set_of $codes] restarts [set_of $restarts]]
                }
                default { error "unparsed prediction line '$key $line'" }
            }
        }
        foreach item {band bands trim} {
            if {![dict exists $found $item]} { error "the prediction $key printed no $item" }
        }
        set prediction($key) $found
    }
    foreach request $requests {
        if {![info exists prediction([join $request /])]} { error "no prediction for $request" }
    }
}

proc predict {set n {n_new 0}} {
    global prediction
    if {![info exists prediction($set/$n/$n_new)]} { prepare [list [list $set $n $n_new]] }
    return $prediction($set/$n/$n_new)
}

# ============================================================================
# Parameter sets
# ============================================================================
if {![file readable $fit_file]} { error "cannot read $fit_file" }
source $fit_file
if {![info exists fit]} { error "$fit_file sets no fit" }
set typical [behave::check_fit $fit]
set sets(typical) $typical
set handle [open $fit_file]
set first_line [gets $handle]
close $handle
if {![string match "# generated by*" $first_line]} { error "$fit_file is not a recorded fit; make fit writes it" }
set fit_label "tt fit"
say "typical fit from $fit_file ($fit_label)"
set fref   [dict get $typical fref]
set period [expr {1.0 / $fref}]
prepare {{typical 28 32} {typical 29 31} {typical 30 0} {typical 31 0} {typical 32 0}}

proc target {fit channel} { return [expr {(28 + $channel) * [dict get $fit fref]}] }

# Every frequency of every band times scale
proc scaled_ring {fit scale} {
    set ring {}
    dict for {band points} [dict get $fit ring] {
        set scaled {}
        foreach pair $points {
            lassign $pair vctrl frequency
            lappend scaled [list $vctrl [expr {$frequency * $scale}]]
        }
        dict set ring $band $scaled
    }
    dict set fit ring $ring
    return $fit
}

# Every band's curve scaled about its own frequency at the lock vctrl of the
# channel in its typical band, so |Kvco| there becomes kvco
proc scaled_kvco {channel kvco} {
    global typical
    set band [dict get [predict typical [expr {28 + $channel}]] band]
    set vlock [behave::vctrl_at $typical $band [target $typical $channel]]
    if {$vlock eq ""} { error "channel $channel does not lie in band $band of the typical fit" }
    set factor [expr {$kvco / abs([behave::kvco $typical $band $vlock])}]
    set ring {}
    dict for {code points} [dict get $typical ring] {
        set centre [behave::table_value [behave::tuning $typical $code] $vlock]
        set scaled {}
        foreach pair $points {
            lassign $pair vctrl frequency
            lappend scaled [list $vctrl [expr {$centre + $factor * ($frequency - $centre)}]]
        }
        dict set ring $code $scaled
    }
    return [dict replace $typical ring $ring]
}

set vcal_levels $behave::vcal
if {[dict exists $typical vcal]} { set vcal_levels [dict get $typical vcal] }
lassign $vcal_levels vcal_lo vcal_mid vcal_hi

# far references, below code 15 and above code 0 for every channel
set sets(far_low)  [dict replace $typical fref 100e6]
set sets(far_high) [dict replace $typical fref 450e6]

# |Kvco| of 3.1 and 6 GHz/V at the lock point of channels 0 (N = 28) and 4 (N = 32)
foreach kvco {3.1 6.0} {
    foreach channel {0 4} {
        set sets(k${kvco}_ch$channel) [scaled_kvco $channel [expr {$kvco * 1e9}]]
    }
}

# Channel 2 1.5% above and below the frequency at which its band and the
# next faster one count equally far from the target: the ring is scaled to
# put it there.
set slow_code [expr {max([dict get [predict typical 30] band], 1)}]
set fast_code [expr {$slow_code - 1}]
set middle [expr {([behave::ring_frequency $typical $fast_code $vcal_mid]
                   + [behave::ring_frequency $typical $slow_code $vcal_mid]) / 2}]
set sets(boundary_above) [scaled_ring $typical [expr {[target $typical 2] / (1.015 * $middle)}]]
set sets(boundary_below) [scaled_ring $typical [expr {[target $typical 2] / (0.985 * $middle)}]]

# Channel 2 at code 0's frequency at 0.225 V: upper half of the code, beyond
# vcal_lo, inside the reach that the trim extends by a third
set sets(code0_upper) [scaled_ring $typical [expr {[target $typical 2] / [behave::ring_frequency $typical 0 0.225]}]]

# Reference step after lock on channel 2 that puts the target 0.8% above the
# lock band's frequency at the pump's low rail
set rail_band      [dict get [predict typical 30] band]
set rail_frequency [behave::ring_frequency $typical $rail_band [dict get $typical vrail_lo]]
set stepped_fref   [expr {(1 + $beyond_rail) * $rail_frequency / 30}]
set sets(stepped)  [dict replace $typical fref $stepped_fref]
say [format "loss of lock: band %d at the %.3f V rail %.5g Hz, reference stepped to %.6g Hz" \
         $rail_band [dict get $typical vrail_lo] $rail_frequency $stepped_fref]

# The same band held at its vcal_lo frequency below vcal_lo, as a ring whose
# header is fully on there. A step of a few percent then rails the loop 0.8%
# short with no cycle slipped on the way, so lol comes from the steady error.
set knee [behave::table_value [behave::tuning $typical $rail_band] $vcal_lo]
set points [list [list $vcal_lo $knee]]
foreach pair [dict get $typical ring $rail_band] {
    lassign $pair vctrl frequency
    if {abs($vctrl - $vcal_lo) > 1e-9} { lappend points [list $vctrl [expr {$vctrl < $vcal_lo ? $knee : $frequency}]] }
}
set sets(saturated) [dict replace $typical ring [dict replace [dict get $typical ring] $rail_band [lsort -real -index 0 $points]]]
set short_fref [expr {(1 + $beyond_rail) * [behave::ring_frequency $sets(saturated) $rail_band [dict get $typical vrail_lo]] / 30}]
say [format "loss of lock, saturated band: reference stepped to %.6g Hz" $short_fref]

prepare {{far_low 30 0} {far_high 30 0} {k3.1_ch0 28 0} {k3.1_ch4 32 0} {k6.0_ch0 28 0} {k6.0_ch4 32 0}
         {boundary_above 30 0} {boundary_below 30 0} {code0_upper 30 0} {stepped 30 0}}

# ============================================================================
# Run times
# ============================================================================
# The reset controller's reference starts at 1 ns, reset is released at 11 ns
# and bias_en rises on edge 5. A write placed 1.5 ns after edge k is strobed
# from the falling edge after it, is taken by the registers on edge k + 1 and
# restarts calibration on edge k + 2.
proc edge {k {T 0}} {
    global period
    if {$T == 0} { set T $period }
    return [expr {1e-9 + $k * $T}]
}
proc write_at {k} { return [expr {[edge $k] + 1.5e-9}] }
proc restart_time {time} { return [expr {$time + 0.5e-9 + 1.5 * $::period}] }

set cold_edge  [expr {$early_edge + $release_cycles + $lock_wait}]
set cold_stop  [edge $cold_edge]
set write_stop [edge [expr {$cold_edge + 2}]]
set short_stop [edge [expr {$early_edge + 2 + $release_cycles + 16}]]

# ============================================================================
# Runs
# ============================================================================
# Each entry: parameter set, behave run, the ends of its settled stretches
# (where the phase error and vctrl are read), the end of the stretch of each
# case that it serves, and whether it records qen, s and bias_en. Every write
# and step is read too, with the edge a channel write restarts on.
set runs {}
proc add_run {name set run ends cases {words 0}} {
    global runs plan
    lappend runs $name
    set marks $ends
    set events {}
    foreach write [expr {[dict exists $run channel_writes] ? [dict get $run channel_writes] : {}}] {
        lappend events [lindex $write 0]
        lappend marks [lindex $write 0] [restart_time [lindex $write 0]]
    }
    foreach write [expr {[dict exists $run writes] ? [dict get $run writes] : {}}] {
        lappend events [lindex $write 0]
        lappend marks [lindex $write 0]
    }
    if {[dict exists $run freq_step]} {
        lappend events [lindex [dict get $run freq_step] 0]
        lappend marks [lindex [dict get $run freq_step] 0]
    }
    dict set run name $name
    dict set run controller reset
    dict set run vctrl 0.0
    set plan($name) [dict create set $set run $run marks [lsort -real -unique $marks] \
                         ends $ends events $events cases $cases words $words]
}

# 1, 4, 5 and 9: cold lock on every channel; channel 1 then moves inside its
# band's reach, channel 0 outside it, channel 2 takes the reference step of 5,
# which is repeated on the saturated band, and channel 3 sets QEN and clears
# it again, each held for the cycles that lol may take
set early         [write_at $early_edge]
set inside_write  [write_at [expr {$cold_edge + 2}]]
set inside_stop   [expr {$inside_write + $relock_wait * $period}]
set outside_write [write_at [expr {$cold_edge + 2}]]
set outside_stop  [expr {$outside_write + (32 + $release_cycles + $lock_wait) * $period}]
set step_time     [expr {$cold_stop + 0.5e-9}]
set step_period   [expr {1.0 / $stepped_fref}]
set step_stop     [expr {$step_time + ($lol_limit + $release_cycles + $lock_wait) * $step_period}]

add_run cold_ch0 typical [dict create stop $outside_stop \
    channel_writes [list [list $early 0] [list $outside_write 4]]] \
    [list $outside_write [expr {$outside_stop - 0.75 * $period}]] \
    [list 1 $outside_write 4 $outside_stop]
add_run cold_ch1 typical [dict create stop $inside_stop \
    channel_writes [list [list $early 1] [list $inside_write 3]]] \
    [list $inside_write [expr {$inside_stop - 0.75 * $period}]] \
    [list 1 $inside_write 4 $inside_stop]
add_run cold_ch2 typical [dict create stop $step_stop \
    freq_step [list $step_time [expr {$stepped_fref - $fref}]]] \
    [list $step_time [expr {$step_stop - 0.75 * $step_period}]] \
    [list 1 $step_time 5 $step_stop]
set short_period [expr {1.0 / $short_fref}]
set short_stop_5  [expr {$step_time + ($lol_limit + 32) * $short_period}]
add_run rail_short saturated [dict create stop $short_stop_5 \
    freq_step [list $step_time [expr {$short_fref - $fref}]]] \
    [list $step_time] [list 5 $short_stop_5]
set qen_on   [write_at [expr {$cold_edge + 2}]]
set qen_off  [write_at [expr {$cold_edge + 2 + $lol_limit}]]
set qen_stop [edge [expr {$cold_edge + 2 + 2 * $lol_limit}]]
add_run cold_ch3 typical [dict create stop $qen_stop channel_writes [list [list $early 3]] \
    writes [list [list $qen_on 5 1] [list $qen_off 5 0]]] \
    [list [expr {$write_stop - 0.75 * $period}] $qen_off [expr {$qen_stop - 0.75 * $period}]] \
    [list 1 $write_stop 9 $qen_stop] 1
add_run cold_ch4 typical [dict create stop $write_stop channel_writes [list [list $early 4]]] \
    [list [expr {$write_stop - 0.75 * $period}]] [list 1 $write_stop]

# 2: references far outside the range, run until 32 cycles after cal_fail
foreach name {far_low far_high} {
    set stop [edge [expr {$early_edge + $release_cycles + 32}] [expr {1.0 / [dict get $sets($name) fref]}]]
    add_run $name $name [dict create stop $stop] {} [list 2 $stop]
}

# 3: channel 3 written 300 cycles into calibration, in the vcal_lo window of the trim
set trim_write [write_at [expr {$early_edge + 300}]]
set trim_stop  [edge [expr {$early_edge + 302 + $release_cycles + $lock_wait}]]
add_run write_during_trim typical [dict create stop $trim_stop channel_writes [list [list $trim_write 3]]] \
    [list [expr {$trim_stop - 0.75 * $period}]] [list 3 $trim_stop]

# 6: trim at |Kvco| 3.1 and 6 GHz/V, N of 28 and 32, up to 16 cycles after release
foreach kvco {3.1 6.0} {
    foreach channel {0 4} {
        add_run trim_k${kvco}_n[expr {28 + $channel}] k${kvco}_ch$channel \
            [dict create stop $short_stop channel_writes [list [list $early $channel]]] {} [list 6 $short_stop]
    }
}

# 7: channel 2 between two bands, to the end of the band search, and in the
# upper half of code 0
# 32 cycles of bias settling, five search windows of 8 + 32, and the last read
set between_stop [edge [expr {$early_edge + 248}]]
foreach name {boundary_above boundary_below} {
    add_run $name $name [dict create stop $between_stop] {} [list 7 $between_stop]
}
add_run code0_upper code0_upper [dict create stop $cold_stop] \
    [list [expr {$cold_stop - 0.75 * $period}]] [list 7 $cold_stop]

# ============================================================================
# Queue: four runs at a time, longest first
# ============================================================================
# Four, because the bench's rerun for its planted fault runs in signoff's
# faults phase beside the flow's, which is the longest (doc/notes/ci-time.md).
set queue [lsort -command {apply {{a b} {
    global plan
    expr {[dict get $plan($b) run stop] > [dict get $plan($a) run stop] ? 1 : -1}
}}} $runs]
set active 0
set failed_runs {}
file mkdir [file join $dir runs]

proc launch {} {
    global queue active plan sets dir root output
    while {$active < 4 && [llength $queue]} {
        set queue [lassign $queue name]
        set spec [file join $dir runs $name.tcl]
        set handle [open $spec w]
        puts $handle [list set fit $sets([dict get $plan($name) set])]
        puts $handle [list set run [dict get $plan($name) run]]
        puts $handle [list set folder [file join $dir runs $name]]
        puts $handle [list set words [dict get $plan($name) words]]
        close $handle
        set pipe [open |[list [info nameofexecutable] [file join $root bench logic.tcl] -run $spec 2>@1] r]
        fconfigure $pipe -blocking 0
        set output($name) ""
        fileevent $pipe readable [list collect $name $pipe]
        incr active
        say "run $name started, stop [format %.4g [dict get $plan($name) run stop]] s"
    }
}

proc collect {name pipe} {
    global active output failed_runs data words cpu done plan
    append output($name) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set words($name) -
    if {$status || ![regexp -line {^data (\S+)$} $output($name) -> data($name)]
        || ![regexp -line {^cpu (\S+)$} $output($name) -> cpu($name)]
        || ([dict get $plan($name) words] && ![regexp -line {^words (\S+)$} $output($name) -> words($name)])} {
        lappend failed_runs $name
        say "run $name failed:\n[string trim $output($name)]\n$message"
    } else {
        say [format "run %s: %.1f s of CPU" $name $cpu($name)]
    }
    incr active -1
    launch
    if {$active == 0} { set done 1 }
}

if {$reuse} {
    say "runs reused from $dir, not simulated"
    foreach name $runs {
        set data($name) [file join $dir runs $name $name.dat]
        set words($name) -
        if {[dict get $plan($name) words]} { set words($name) [file join $dir runs $name $name.words.dat] }
        set cpu($name) 0.0
        foreach path [list $data($name) $words($name)] {
            if {$path ne "-" && ![file exists $path]} { error "no run $name to reuse" }
        }
    }
} else {
    launch
    vwait done
}
if {[llength $failed_runs]} {
    puts stderr "simulation failed: [join $failed_runs {, }]"
    exit 1
}

# ============================================================================
# Figures of each run
# ============================================================================
set clamp [dict get $typical vrail_lo]
set analysis_started [cpu_seconds]
set jobs {}
foreach name $runs {
    set fields [list $name $data($name) $words($name) [file join $dir $name.png] \
                    "logic bench, $name, $fit_label, behavioural model" $clamp]
    foreach key {marks events} {
        set times [dict get $plan($name) $key]
        lappend fields [expr {[llength $times] ? [join $times ,] : "-"}]
    }
    lappend jobs [join $fields \t]
}
set found [python_jobs analyse $jobs --hold $hold]
foreach name $runs {
    if {![dict exists $found $name]} { error "the analysis of $name printed nothing" }
    set changes($name) {}
    set mark($name) {}
    foreach line [dict get $found $name] {
        switch -- [lindex $line 0] {
            change {
                lassign $line - column time cycle value
                dict lappend changes($name) $column [list $time $cycle $value]
            }
            mark {
                lassign $line - time cycle phase vmean vmin reached
                dict set mark($name) [format %.9e $time] \
                    [dict create cycle $cycle phase $phase vmean $vmean vmin $vmin reached $reached]
            }
            end     { lassign $line - end_time($name) end_cycle($name) }
            default { error "unparsed line of $name: '$line'" }
        }
    }
    set columns {band trim force lock lol cal_done cal_fail}
    if {[dict get $plan($name) words]} { lappend columns qen s bias_en }
    foreach column $columns {
        if {![dict exists $changes($name) $column]} { error "the analysis of $name gave no $column" }
    }
    if {![info exists end_time($name)]} { error "the analysis of $name gave no end" }
    say "run $name: [join [lmap {column list} $changes($name) {concat $column $list}] {; }]"
}
set analysis_cpu [expr {[cpu_seconds] - $analysis_started}]
say [format "analysis of the runs: %.1f s of CPU" $analysis_cpu]

# value of a column at a time
proc value_at {name column time} {
    global changes
    set value ""
    foreach change [dict get $changes($name) $column] {
        lassign $change when cycle level
        if {$when > $time} break
        set value $level
    }
    return $value
}

# first change of a column to a value inside (after, before], as {time cycle}
proc first_change {name column value after {before inf}} {
    global changes
    foreach change [dict get $changes($name) $column] {
        lassign $change when cycle level
        if {$when > $after && $when <= $before && $level == $value} { return [list $when $cycle] }
    }
    return ""
}

proc changes_in {name column after before} {
    global changes
    set found {}
    foreach change [dict get $changes($name) $column] {
        lassign $change when cycle level
        if {$when > $after && $when <= $before} { lappend found $change }
    }
    return $found
}

proc mark_of {name time key} {
    global mark
    return [dict get $mark($name) [format %.9e $time] $key]
}

proc start_of {name} {
    set start [first_change $name force 2 0]
    if {$start eq ""} { return [list inf 0] }
    return $start
}

proc restart_cycle {name time} { return [mark_of $name [restart_time $time] cycle] }

# ============================================================================
# Checks
# ============================================================================
set results {}
proc check {case label ok detail} {
    global results listed_misses
    set listed [expr {[lsearch -exact $listed_misses [list $case $label]] >= 0}]
    lappend results [list $case $label $ok $listed]
    set word [expr {$ok ? "pass" : ($listed ? "MISS" : "FAIL")}]
    say [format "%-4s case %s, %s: %s%s" $word $case $label $detail \
             [expr {$listed ? " (listed miss)" : ""}]]
}

# Calibration from start_cycle: release after 512 cycles, band and trim of
# the law, cal_fail low; with a phase mark, also lock and the settled phase
# error there. Returns the release time.
proc calibration_checks {case name start_cycle after before found n {phase_mark ""}} {
    global release_cycles phase_limit
    set release [first_change $name force 0 $after $before]
    if {$release eq ""} {
        check $case "$name release" 0 "never released"
        set release [list $before 0]
    } else {
        set cycles [expr {[lindex $release 1] - $start_cycle}]
        check $case "$name release" [expr {$cycles == $release_cycles}] "$cycles cycles after the start"
    }
    set band [value_at $name band $before]
    set trim [value_at $name trim $before]
    check $case "$name band" [expr {$band in [dict get $found bands]}] \
        "band $band, law [dict get $found band] (possible counts: [dict get $found bands])"
    set law [dict get $found trim $band]
    check $case "$name trim" [expr {$trim in [dict get $law codes]}] \
        "trim $trim for N = $n, law [dict get $law code] (possible counts: [dict get $law codes])"
    check $case "$name cal_fail" [expr {[first_change $name cal_fail 1 $after $before] eq ""}] "cal_fail stays low"
    if {$phase_mark ne ""} {
        set locked [first_change $name lock 1 [lindex $release 0] $before]
        check $case "$name lock" [expr {$locked ne "" && [value_at $name lock $before] == 1}] \
            [expr {$locked eq "" ? "no lock" : "lock [expr {[lindex $locked 1] - [lindex $release 1]}] cycles after release"}]
        set phase [mark_of $name $phase_mark phase]
        check $case "$name phase error" [expr {$phase <= $phase_limit * 1e12}] \
            [format "%.3g ps over the last 25 cycles, vctrl %.4f V" $phase [mark_of $name $phase_mark vmean]]
    }
    return [lindex $release 0]
}

# ---------------------------------------------------------------------------- 1
say "\ncase 1: cold lock on channels 0 to 4"
foreach channel {0 1 2 3 4} {
    set name cold_ch$channel
    lassign [dict get $plan($name) cases] - cold_end
    if {$channel == 2} {
        lassign [start_of $name] start_time start_cycle
    } else {
        set start_time $early
        set start_cycle [restart_cycle $name $early]
    }
    set release [calibration_checks 1 $name $start_cycle $start_time $cold_end \
                     [predict typical [expr {28 + $channel}]] [expr {28 + $channel}] \
                     [lindex [dict get $plan($name) ends] 0]]
    set locked [first_change $name lock 1 $release $cold_end]
    if {$locked ne ""} {
        figure coldlock_ch${channel}_us [expr {([lindex $locked 0] - $start_time) * 1e6}]
    }
}

# ---------------------------------------------------------------------------- 2
say "\ncase 2: reference far outside the range"
set flagged 1
foreach name {far_low far_high} {
    set stop [dict get $plan($name) run stop]
    set found [predict $name 30]
    lassign [start_of $name] start_time start_cycle
    set failed [first_change $name cal_fail 1 $start_time $stop]
    set released [first_change $name force 0 $start_time $stop]
    set locked [first_change $name lock 1 0 $stop]
    set band [value_at $name band $stop]
    check 2 "$name cal_fail" [expr {$failed ne ""}] \
        [format "reference %.4g Hz, %s" [dict get $sets($name) fref] \
             [expr {$failed eq "" ? "no cal_fail" : "cal_fail [expr {[lindex $failed 1] - $start_cycle}] cycles after the start"}]]
    check 2 "$name cal_done" [expr {[value_at $name cal_done $stop] == 1}] "cal_done [value_at $name cal_done $stop]"
    check 2 "$name not released" [expr {$released eq "" && $locked eq ""}] \
        "force [value_at $name force $stop] at the end, [expr {$locked eq "" ? "no lock" : "lock asserted"}]"
    check 2 "$name band" [expr {$band in [dict get $found bands]}] "band $band, law [dict get $found band]"
    check 2 "$name law fails" [expr {[dict get $found trim $band oks] eq "0"}] \
        "law ok flags [dict get $found trim $band oks]"
    if {$failed eq "" || $released ne "" || $locked ne ""} { set flagged 0 }
}

# ---------------------------------------------------------------------------- 3
say "\ncase 3: channel write during the trim"
set name write_during_trim
set level [value_at $name force $trim_write]
check 3 "$name write in the trim" [expr {$level in {1 3}}] "force $level at the write"
set restart [restart_cycle $name $trim_write]
set restarted [first_change $name force 2 $trim_write]
check 3 "$name restart" [expr {$restarted ne "" && [lindex $restarted 1] == $restart}] \
    [expr {$restarted eq "" ? "no return to vcal_mid" : "vcal_mid on cycle [lindex $restarted 1], restart edge $restart"}]
calibration_checks 3 $name $restart $trim_write $trim_stop [predict typical 31] 31 \
    [lindex [dict get $plan($name) ends] 0]

# ---------------------------------------------------------------------------- 4
say "\ncase 4: channel writes after lock"
# The trim code before the write narrows the counts that the scaling starts from
proc rescale_law {found band before} {
    if {[dict exists $found rescale $band $before]} { return [dict get $found rescale $band $before] }
    return [dict create code - restart - codes {} restarts {}]
}

set name cold_ch1
set band [value_at $name band $inside_write]
set before [value_at $name trim $inside_write]
set law [rescale_law [predict typical 29 31] $band $before]
check 4 "inside reach predicted" [expr {[dict get $law restarts] eq "0"}] \
    "band $band keeps channel 3 in reach: restart flags [dict get $law restarts]"
check 4 "inside no band search" [expr {[changes_in $name force $inside_write $inside_stop] eq ""
                                    && [value_at $name band $inside_stop] == $band}] \
    "force [value_at $name force $inside_stop], band $band to [value_at $name band $inside_stop]"
set trim [value_at $name trim $inside_stop]
check 4 "inside trim" [expr {$trim in [dict get $law codes]}] \
    "trim $before to $trim, law on the scaled counts [dict get $law code] (from trim $before: [dict get $law codes])"
set dropped [first_change $name lock 0 $inside_write $inside_stop]
check 4 "inside lock" [expr {[value_at $name lock $inside_stop] == 1}] \
    [expr {$dropped eq "" ? "lock kept" : "lock dropped and [expr {[value_at $name lock $inside_stop] ? "regained" : "not regained"}]"}]
set phase [mark_of $name [lindex [dict get $plan($name) ends] 1] phase]
check 4 "inside phase error" [expr {$phase <= $phase_limit * 1e12}] \
    [format "%.3g ps over the last 25 of %d cycles" $phase $relock_wait]
check 4 "inside cal_fail" [expr {[first_change $name cal_fail 1 0 $inside_stop] eq ""}] "cal_fail stays low"

set name cold_ch0
set old_band [value_at $name band $outside_write]
set law [rescale_law [predict typical 28 32] $old_band [value_at $name trim $outside_write]]
check 4 "outside reach predicted" [expr {[dict get $law restarts] eq "1"}] \
    "band $old_band does not reach channel 4: restart flags [dict get $law restarts]"
set restarted [first_change $name force 2 $outside_write]
check 4 "outside recalibration" [expr {$restarted ne ""}] \
    [expr {$restarted eq "" ? "no recalibration" : "vcal_mid [expr {[lindex $restarted 1] - [mark_of $name $outside_write cycle]}] cycles after the write"}]
if {$restarted ne ""} {
    calibration_checks 4 $name [lindex $restarted 1] [lindex $restarted 0] $outside_stop [predict typical 32] 32 \
        [lindex [dict get $plan($name) ends] 1]
}
set new_band [value_at $name band $outside_stop]
check 4 "outside new band" [expr {$new_band != $old_band}] "band $old_band to $new_band"

# ---------------------------------------------------------------------------- 5
say "\ncase 5: loss of lock at the pump's rail"
set name cold_ch2
check 5 "locked before the step" [expr {[value_at $name lock $step_time] == 1}] "lock [value_at $name lock $step_time]"
set vmin [mark_of $name $step_time vmin]
set reached [mark_of $name $step_time reached]
set lost [first_change $name lol 1 $step_time]
check 5 "vctrl at the clamp" [expr {$vmin <= $clamp}] \
    [format "vctrl down to %.4f V, clamp %.3f V%s" $vmin $clamp \
         [expr {$reached > 0 && $lost ne "" ? [format ", reached %.0f ns before lol" [expr {([lindex $lost 0] - $reached) * 1e9}]] : ""}]]
figure lol_vctrl_v $vmin
if {$lost eq ""} {
    check 5 "lol" 0 "no lol after the step"
} else {
    set cycles [expr {[lindex $lost 1] - [mark_of $name $step_time cycle]}]
    check 5 "lol" [expr {$cycles <= $lol_limit}] "lol $cycles cycles after the step"
    figure lol_cycles $cycles
    set restarted [first_change $name force 2 $step_time $step_stop]
    check 5 "recalibration" [expr {$restarted ne ""}] \
        [expr {$restarted eq "" ? "no recalibration" : "vcal_mid [expr {[lindex $restarted 1] - [lindex $lost 1]}] cycles after lol"}]
    if {$restarted ne ""} {
        calibration_checks 5 $name [lindex $restarted 1] [lindex $restarted 0] $step_stop [predict stepped 30] 30 \
            [lindex [dict get $plan($name) ends] 1]
    }
}

set name rail_short
check 5 "$name locked before the step" [expr {[value_at $name lock $step_time] == 1}] "lock [value_at $name lock $step_time]"
set vmin [mark_of $name $step_time vmin]
set reached [mark_of $name $step_time reached]
set lost [first_change $name lol 1 $step_time]
check 5 "$name vctrl at the clamp" [expr {$vmin <= $clamp && $reached > 0 && $lost ne "" && $reached < [lindex $lost 0]}] \
    [format "vctrl down to %.4f V, clamp %.3f V%s" $vmin $clamp \
         [expr {$reached > 0 && $lost ne "" ? [format ", reached %.0f ns before lol" [expr {([lindex $lost 0] - $reached) * 1e9}]] : ""}]]
if {$lost eq ""} {
    check 5 "$name lol" 0 "no lol after the step"
} else {
    set cycles [expr {[lindex $lost 1] - [mark_of $name $step_time cycle]}]
    check 5 "$name lol" [expr {$cycles <= $lol_limit}] "lol $cycles cycles after the step"
    figure lol_saturated_cycles $cycles
}

# ---------------------------------------------------------------------------- 6
say "\ncase 6: trim against |Kvco| and N"
set gain_nominal [expr {$icp_nominal * $kvco_nominal / $n_nominal}]
foreach kvco {3.1 6.0} {
    foreach channel {0 4} {
        set n [expr {28 + $channel}]
        set name trim_k${kvco}_n$n
        set set $sets(k${kvco}_ch$channel)
        calibration_checks 6 $name [restart_cycle $name $early] $early $short_stop [predict k${kvco}_ch$channel $n] $n
        set band [value_at $name band $short_stop]
        set trim [value_at $name trim $short_stop]
        set vlock [behave::vctrl_at $set $band [target $set $channel]]
        if {$vlock eq ""} {
            check 6 "$name loop gain" 0 "channel $channel lies outside band $band"
            continue
        }
        set slope [expr {abs([behave::kvco $set $band $vlock])}]
        set icp [behave::pump_current $set $trim]
        set error [expr {$icp * $slope / $n / $gain_nominal - 1}]
        check 6 "$name loop gain" [expr {abs($error) <= $gain_tolerance}] \
            [format "Icp %.2f uA at trim %d, |Kvco| %.2f GHz/V at %.3f V, N %d: %+.1f%% of nominal" \
                 [expr {$icp * 1e6}] $trim [expr {$slope / 1e9}] $vlock $n [expr {$error * 100}]]
        figure gain_k[string map {. p} $kvco]_n${n}_pct [expr {$error * 100}]
    }
}

# ---------------------------------------------------------------------------- 7
say "\ncase 7: targets between two bands and in the upper half of code 0"
foreach {name nearer} [list boundary_above $fast_code boundary_below $slow_code] {
    set found [predict $name 30]
    lassign [start_of $name] start_time start_cycle
    check 7 "$name law" [expr {[dict get $found bands] eq $nearer}] \
        "law keeps [dict get $found bands], the nearer code is $nearer"
    set band [value_at $name band $between_stop]
    set level [value_at $name force $between_stop]
    check 7 "$name band" [expr {$level == 1 && $band in [dict get $found bands]}] \
        "band $band with force $level (vcal_lo once the search is over), law [dict get $found band]"
    check 7 "$name cal_fail" [expr {[first_change $name cal_fail 1 0 $between_stop] eq ""}] "cal_fail stays low"
}
set name code0_upper
set found [predict code0_upper 30]
lassign [start_of $name] start_time start_cycle
check 7 "$name law" [expr {[dict get $found bands] eq "0" && [dict get $found trim 0 oks] eq "1"}] \
    "law keeps [dict get $found bands], ok flags [dict get $found trim 0 oks]"
set phase_mark [lindex [dict get $plan($name) ends] 0]
calibration_checks 7 $name $start_cycle $start_time $cold_stop $found 30 $phase_mark
figure code0_lock_vctrl_v [mark_of $name $phase_mark vmean]

# ============================================================================
# 8: reset test in Icarus
# ============================================================================
say "\ncase 8: reset test"
set folder [file join $dir reset]
file mkdir $folder
set reset_started [cpu_seconds]
set sources [lsort [glob [file join $root rtl *.sv]]]
set here [pwd]
cd $folder
set status [catch {exec iverilog -g2012 -o reset_test [file join $root tb reset_test.sv] {*}$sources 2>@1} message]
if {!$status} { set status [catch {exec vvp -n reset_test 2>@1} message] }
cd $here
say $message
if {$status} { error "the reset test did not run: $message" }
if {![regexp -line {^reset_unknowns = (\d+)$} $message -> unknowns]} { error "the reset test printed no reset_unknowns" }
if {![regexp -line {^reset_values_wrong = (\d+)$} $message -> wrong]} { error "the reset test printed no reset_values_wrong" }
check 8 "reset_test unknowns" [expr {$unknowns == 0}] "$unknowns output bits unknown after reset"
check 8 "reset_test qen and OUTPUT" [expr {$wrong == 0}] "$wrong cycles with qen high or OUTPUT not 0 after reset"
set reset_cpu [expr {[cpu_seconds] - $reset_started}]

# ---------------------------------------------------------------------------- 9
say "\ncase 9: QEN set and cleared in lock"
set name cold_ch3
check 9 "locked before QEN" [expr {[value_at $name lock $qen_on] == 1}] "lock [value_at $name lock $qen_on]"
check 9 "qen low from reset" [expr {[changes_in $name qen 0 $qen_on] eq "" && [value_at $name qen $qen_on] == 0}] \
    "qen [value_at $name qen $qen_on] at the write"
set qen_phase 0.0
foreach write [list $qen_on $qen_off] setting {1 0} until [list $qen_off $qen_stop] \
        phase_mark [lrange [dict get $plan($name) ends] 1 2] {
    set label "QEN = $setting"
    set taken [expr {[mark_of $name $write cycle] + 1}]
    set moved {}
    foreach change [changes_in $name qen $write $until] {
        lassign $change when cycle level
        lappend moved "to $level on cycle $cycle"
    }
    set followed [expr {[llength $moved] == 1 && [lindex $moved 0] eq "to $setting on cycle $taken"}]
    check 9 "$label qen" $followed \
        "qen [expr {[llength $moved] ? [join $moved {, then }] : "unchanged"}], write taken on cycle $taken"
    set dropped [first_change $name lock 0 $write $until]
    check 9 "$label lock" [expr {$dropped eq "" && [value_at $name lock $until] == 1}] \
        [expr {$dropped eq "" ? "lock held $lol_limit cycles" : "lock dropped on cycle [lindex $dropped 1]"}]
    set others {}
    foreach column {band trim s force bias_en cal_done cal_fail lol} {
        if {[changes_in $name $column $write $until] ne ""} { lappend others $column }
    }
    check 9 "$label other outputs" [expr {$others eq ""}] \
        [expr {$others eq "" ? "band, trim, s, force, bias_en, cal_done, cal_fail and lol unchanged" : "[join $others {, }] moved"}]
    set phase [mark_of $name $phase_mark phase]
    check 9 "$label phase error" [expr {$phase <= $phase_limit * 1e12}] \
        [format "%.3g ps over the last 25 cycles, vctrl %.4f V" $phase [mark_of $name $phase_mark vmean]]
    set qen_phase [expr {max($qen_phase, $phase)}]
}
figure qen_phase_ps $qen_phase

# ============================================================================
# Results
# ============================================================================
set failures 0
set misses 0
set failed_cases {}
foreach result $results {
    lassign $result case label ok listed
    if {!$ok && $listed} {
        incr misses
        say "listed miss: case $case, $label"
        puts stderr "listed miss: case $case, $label"
    } elseif {!$ok} {
        incr failures
        lappend failed_cases "case $case, $label"
    }
}
# a listed check that is never run is an error, so that the list cannot
# outlive its check unseen
foreach item $listed_misses {
    set seen 0
    foreach result $results {
        if {[lrange $result 0 1] eq $item} { set seen 1 }
    }
    if {!$seen} { error "listed miss [join $item {, }] names no check of this bench" }
}
say "\n[llength $results] checks, $failures failed, $misses listed misses"
foreach item $failed_cases {
    say "failed: $item"
    puts stderr "failed: $item"
}

# CPU of each case; a run shared by two cases is split at the event that
# starts the second one, by simulated time
foreach case {1 2 3 4 5 6 7 9} { set case_cpu($case) 0.0 }
foreach name $runs {
    set from 0.0
    foreach {case until} [dict get $plan($name) cases] {
        set share [expr {($until - $from) / [dict get $plan($name) run stop]}]
        set case_cpu($case) [expr {$case_cpu($case) + $share * $cpu($name)}]
        set from $until
    }
}
foreach case {1 2 3 4 5 6 7} { figure cpu_case${case}_s $case_cpu($case) }
figure cpu_case8_s $reset_cpu
figure cpu_case9_s $case_cpu(9)
figure cpu_analysis_s $analysis_cpu

figure failures $failures
figure listed_misses $misses
figure bad_reference_flagged $flagged
figure reset_unknowns $unknowns
figure cpu_logic_s [expr {[cpu_seconds] - $started}]
