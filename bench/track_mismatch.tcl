#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# track_mismatch.tcl  window comparators' trip points over 30 mismatch seeds
# ----------------------------------------------------------------------------
# Only "name = value" lines go to stdout; each run's deck and log stay in
# SIGNOFF_DIR.
#
# The comparators (vcmp) are driven as in the top: their taps from the cpbias
# ladder with its decoupling, c1 from the lpf with the pump's output node
# driven by a source, and ref through the two kit inverters that every bench
# puts in front of the detector. c1 starts below tap_lo and the pump node is
# ramped at 250 mV/us through both taps; a trip point is c1 less its tap when
# the comparator's output changes (below falls, above rises). c1 lags the
# pump node through the filter's R1 and C1, and is read as it is. It moves
# 1 mV a reference cycle on the ramp, which is the reading's resolution.
#
# Each seed draws one threshold offset for every transistor of vcmp and
# cpbias, 20 mV over the root of its fin count (mismatch.tcl), from the fixed
# seeds 1 to 30; the run without offsets comes first and also gives the kick
# that the comparators leave on the taps and on vcal_mid.
#
# The tracking DAC is not built, so this bench prints no DAC step and the
# row that judges the smallest step stays open.

set sigma_one_fin 0.020
set seeds         30
set cells         {vcmp cpbias}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "Error: $name is not set"
        exit 1
    }
}

source [file join [file dirname [info script]] mismatch.tcl]
source [file join [file dirname [info script]] cpu.tcl]
set started [cpu_seconds]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ============================================================================
# Deck
# ============================================================================
# Taps from the ladder's ratios (69 and 61 of its 140 kOhm), for the
# ramp's corners only; the trip points are read against the taps as run.
set vdd      $env(SIGNOFF_VDD)
set tap_hi   [expr {$vdd * 69.0 / 140.0}]
set tap_lo   [expr {$vdd * 61.0 / 140.0}]
set below    0.008
set above    0.040
set slope    250e3
set settle   60e-9
set t1       $settle
set t2       [expr {$t1 + ($tap_hi + $above - $tap_lo + $below) / $slope}]
set stop     [expr {$t2 + 10e-9}]

set body "
vsupply vdd    0 {vdd}
vbench  vbench 0 {vdd}
vref    refsrc 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
xref1   0 vbench refsrc refb INVx2_ASAP7_75t_R
xref2   0 vbench refb ref INVx2_ASAP7_75t_R
xbias   vdd iref vcal_lo vcal_mid vcal_hi tap_lo tap_hi vdd 0 cpbias
viref   iref 0 0
vpump   cpout 0 pwl(0 [expr {$tap_lo - $below}] $t1 [expr {$tap_lo - $below}] $t2 [expr {$tap_hi + $above}])
xlpf    cpout c1 vctrl 0 lpf
xvcmp   ref c1 tap_hi tap_lo vdd 0 above below vcmp
.option method=trap
.control
tran 5p $stop
meas tran t_below when v(below)=[expr {$vdd / 2}] fall=1 from=$t1
meas tran c1_below find v(c1) at=t_below
meas tran tap_below find v(tap_lo) at=t_below
meas tran t_above when v(above)=[expr {$vdd / 2}] rise=1 from=$t1
meas tran c1_above find v(c1) at=t_above
meas tran tap_above find v(tap_hi) at=t_above
meas tran kick_hi pp v(tap_hi) from=[expr {$t1 - 40e-9}] to=$t1
meas tran kick_lo pp v(tap_lo) from=[expr {$t1 - 40e-9}] to=$t1
meas tran kick_mid pp v(vcal_mid) from=[expr {$t1 - 40e-9}] to=$t1
meas tran kick_c1 pp v(c1) from=[expr {$t1 - 40e-9}] to=$t1
meas tran hold_above max v(above) from=[expr {$t1 - 40e-9}] to=$t1
meas tran hold_below min v(below) from=[expr {$t1 - 40e-9}] to=$t1
let trip_lo = (c1_below - tap_below) * 1000
let trip_hi = (c1_above - tap_above) * 1000
echo \"trip_lo_mv = \$&trip_lo\"
echo \"trip_hi_mv = \$&trip_hi\"
let kick_hi_uv = kick_hi * 1e6
let kick_lo_uv = kick_lo * 1e6
let kick_mid_uv = kick_mid * 1e6
let kick_c1_uv = kick_c1 * 1e6
echo \"kick_tap_hi_uv = \$&kick_hi_uv\"
echo \"kick_tap_lo_uv = \$&kick_lo_uv\"
echo \"kick_vcal_mid_uv = \$&kick_mid_uv\"
echo \"kick_c1_uv = \$&kick_c1_uv\"
echo \"hold_above_v = \$&hold_above\"
echo \"hold_below_v = \$&hold_below\"
echo \"deck_complete = 1\"
.endc
.end
"

# ============================================================================
# Runs
# ============================================================================
proc run {name cellfile} {
    global env body
    set runfile [file join $env(SIGNOFF_DIR) $name.sp]
    set logfile [file join $env(SIGNOFF_DIR) $name.log]
    spill $runfile "* track_mismatch $name\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$cellfile\"\n$body"
    set status [catch {exec ngspice -b $runfile >& $logfile} message]
    set log [slurp $logfile]
    if {$status != 0 || [regexp -line {^(Error|ERROR|Fatal)\M} $log] || ![regexp -line {^deck_complete = 1\s*$} $log]} {
        error "run $name failed (see $logfile)"
    }
    set values {}
    foreach key {trip_lo_mv trip_hi_mv kick_tap_hi_uv kick_tap_lo_uv kick_vcal_mid_uv kick_c1_uv hold_above_v hold_below_v} {
        if {![regexp -line "^$key = (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
            error "run $name printed no $key (see $logfile)"
        }
        dict set values $key $value
    }
    return $values
}

set netlist [slurp $env(SIGNOFF_NETLIST)]
set nominal [run nominal $env(SIGNOFF_NETLIST)]
# below the window before the ramp, below must be raised and above not
if {[dict get $nominal hold_above_v] > $vdd / 2 || [dict get $nominal hold_below_v] < $vdd / 2} {
    error "nominal run: above [dict get $nominal hold_above_v] V and below [dict get $nominal hold_below_v] V under the window"
}

set lo_values {}
set hi_values {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    expr {srand($seed)}
    lassign [mismatch::scatter $netlist $cells $sigma_one_fin] varied count
    set cellfile [file join $env(SIGNOFF_DIR) cells_seed$seed.spice]
    spill $cellfile $varied
    set values [run seed$seed $cellfile]
    lappend lo_values [dict get $values trip_lo_mv]
    lappend hi_values [dict get $values trip_hi_mv]
    puts [format "seed_%d_trip_lo_mv = %.4g" $seed [dict get $values trip_lo_mv]]
    puts [format "seed_%d_trip_hi_mv = %.4g" $seed [dict get $values trip_hi_mv]]
}

# ============================================================================
# Figures
# ============================================================================
proc worst {values} {
    set most 0.0
    foreach value $values { if {abs($value) > abs($most)} { set most $value } }
    return $most
}
proc sigma {values} {
    set n [llength $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $n}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    return [expr {sqrt($square / ($n - 1))}]
}

puts "seeds = $seeds"
puts "seed_first = 1"
puts [format "trip_lo_nominal_mv = %.4g" [dict get $nominal trip_lo_mv]]
puts [format "trip_hi_nominal_mv = %.4g" [dict get $nominal trip_hi_mv]]
puts [format "trip_lo_worst_mv = %.4g" [worst $lo_values]]
puts [format "trip_hi_worst_mv = %.4g" [worst $hi_values]]
puts [format "trip_offset_worst_mv = %.4g" [worst [concat $lo_values $hi_values]]]
puts [format "trip_lo_sigma_mv = %.4g" [sigma $lo_values]]
puts [format "trip_hi_sigma_mv = %.4g" [sigma $hi_values]]
foreach key {kick_tap_hi_uv kick_tap_lo_uv kick_vcal_mid_uv kick_c1_uv} {
    puts [format "%s = %.4g" $key [dict get $nominal $key]]
}
puts [format "cpu_s = %.2f" [expr {[cpu_seconds] - $started}]]
