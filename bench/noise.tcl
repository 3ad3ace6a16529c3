#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise.tcl  noise budget of the locked loop at one corner
# ----------------------------------------------------------------------------
# The budget at the lock point of channel 2 (row jitter), and at every point
# that calibration or a channel write can set, with the worst of them printed
# as jitter_worst_ps (row jitter_low). The ring is read at three points: the
# channel-2 point and the corner's lowest and highest lock vctrl. At the
# channel-2 point and at the worst point the bench also gives the supply
# ripple and flat noise of every path whose own jitter is 0.5 ps rms, on
# vddr (vddr_*) and on vdd (vdd_*), from the decks of supply.tcl.
# Run by signoff from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set. Only "name = value" lines go to stdout; everything else is
# logged in SIGNOFF_DIR.

source [file join [file dirname [info script]] blocks.tcl]

blocks::init noise
set vdd $blocks::state(vdd)
set dir $blocks::state(dir)

# ============================================================================
# Settings
# ============================================================================
set channel      2
set channels     {0 1 2 3 4}
set n_divide     [expr {28 + $channel}]
set kicked       {o1 o2 o3 vring}
set phases       60
# Kick pairs a node, each pair once of either sign at one phase. The three
# stages are alike, so vring's sensitivity repeats every third of a cycle and
# is kicked through one third, and o2 and o3 are o1 delayed by 2/3 and 1/3 of
# a cycle; one pair on each, at o1's phases 0.9 and 0.4, checks the copy.
set kick_pairs   {o1 15 vring 10}
set kick_repeats {o1 1 vring 3}
set kick_copies  [list o2 [list o1 [expr {2.0 / 3}] 0.9] o3 [list o1 [expr {1.0 / 3}] 0.4]]
# 0.5 fC was linear on the ring of 144-fin stages; the kick scales with the
# ring's node charge, read from the width of its first stage (N3)
set kick_at_fins 0.5e-15
set kick_fins    144
set kick_width   2e-12
# periods from kick to kick: 1.5 to settle, then edges for the line after one
# kick and before the next, which ends where the next kick's current starts
set kick_spacing 5
set kick_settle  1.5
set settle       3e-9
set steps        200
set supply_step  0.010
set supply_hold  3.6e-9
set supply_wait  1.5e-9
set noise_points 8
set pump_points  41

# Time noise of each reference edge at the detector from the reference buffer
# and the divider. It is an estimate and not a simulation: about 14 gates lie
# on the two paths (two reference buffers, prescaler, counter flip-flop and
# fdiv buffer, the detector's input), each adding sqrt(kT/C) over its slope
# with about 1 fF at 105 C and 20 ps from rail to rail, 0.07 ps a gate or
# 0.26 ps together, rounded up.
set edge_jitter 0.3e-12

proc temperature {} {
    foreach line [split [blocks::read_text $blocks::state(header)] \n] {
        if {[regexp -nocase {^\s*\.temp\s+(\S+)} $line -> value]} { return [blocks::number $value ".temp"] }
    }
    error "no .temp line in $blocks::state(header)"
}
set temp [temperature]

# ============================================================================
# Lock points as calibration and channel writes set them
# ============================================================================
# The channel-2 point keeps the row jitter; every point in reach is judged
# for jitter_low, as the pm bench places them (blocks::reach).
set filter      [blocks::filter]
set calibration [blocks::calibrate $channels]
set lock        [dict get $calibration $channel]
set band        [dict get $lock band]
set trim        [dict get $lock code]
set vlock       [dict get $lock vlock]
set kvco        [dict get $lock kvco]
if {![dict get $lock trim_ok]} { error "trim flags failure at channel $channel: there is no lock point" }

set points [blocks::reach $calibration $channels]
set locks  [blocks::reach_locks $points $calibration $channels]
set keys   [lsort -dictionary [dict keys $points]]
set reach_pump {}
foreach key $keys {
    lassign $key point_band point_channel point_code
    set point [list $point_code [dict get $locks [list $point_band $point_channel] vlock]]
    if {$point ni $reach_pump} { lappend reach_pump $point }
}
set pump_all [blocks::pump pump $reach_pump]

# the lowest and highest lock vctrl of the corner, where the ring is read
set extremes {}
foreach key $keys {
    lassign $key point_band point_channel
    set point_vlock [dict get $locks [list $point_band $point_channel] vlock]
    if {![dict exists $extremes low] || $point_vlock < [lindex [dict get $extremes low] 1]} {
        dict set extremes low [list $point_band $point_vlock $point_channel]
    }
    if {![dict exists $extremes high] || $point_vlock > [lindex [dict get $extremes high] 1]} {
        dict set extremes high [list $point_band $point_vlock $point_channel]
    }
}
foreach side {low high} {
    lassign [dict get $extremes $side] point_band point_vlock point_channel
    blocks::say [format "ring read at the %s lock vctrl: band %d, channel %d, %.4f V" $side $point_band $point_channel $point_vlock]
}

set icp_dc   [dict get $pump_all [list $trim $vlock] icp]
set cin      [blocks::input_capacitance $band $vlock]
set detector [blocks::detector $trim $vlock $cin]
set pd_gain  [expr {-[dict get $detector slope] / $icp_dc}]
if {$pd_gain <= 0} { error "detector gain $pd_gain is not positive: the pump works against the loop" }
set icp      [expr {$pd_gain * $icp_dc}]
set reset    [dict get $detector reset]

# ============================================================================
# Ring with its supply node brought out
# ============================================================================

# The kicks must reach vring, which is internal to the vco cell, so the
# corner's own vco subcircuit is copied under another name with vring added
# to its ports. Its devices are read from the same text for the noise runs.
proc ring_cell {} {
    lassign [blocks::subckt_lines vco] ports parameters lines
    set text ".subckt vco_open $ports vring $parameters\n"
    set devices {}
    foreach line $lines {
        append text "$line\n"
        if {[regexp -nocase {^\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> \
                 name drain gate source bulk model rest]} {
            lappend devices [list $name $drain $gate $source $bulk $model $rest]
        }
    }
    append text ".ends vco_open\n"
    if {[llength $devices] < 8} { error "the vco subcircuit has only [llength $devices] devices" }
    return [list $text $devices]
}
lassign [ring_cell] ring_text ring_devices
set first_stage [lsearch -inline -index 0 -nocase $ring_devices N3]
if {![regexp {nfin=(\d+)} [lindex $first_stage 6] -> stage_fins]} { error "vco: no nfin on the first stage N3" }
set kick_charge [expr {$kick_at_fins * $stage_fins / $kick_fins}]
blocks::say [format "kick charge %.3g fC for a first stage of %d fins" [expr {$kick_charge * 1e15}] $stage_fins]

set plates {}
foreach node {o1 o2 o3} {
    foreach bit {0 1 2 3} { lappend plates ${node}_c$bit }
}
set recorded [concat {o1 o2 o3 vring dummy} $plates]

# ============================================================================
# Kicks, then two supply levels
# ============================================================================
# The ring of one reading at its lock point runs first without kicks, for
# its own period and the time of a rising edge of o1 near the end of the
# settling time; its target period is 0.1% off, enough to bunch or part the
# kicks over a reading. Every node then gets its kicks in turn, each a 2 ps
# triangle of the kick charge, placed at a phase of that cycle. They come in
# pairs of opposite sign, spacing periods apart, so that both kicks of a pair
# meet the cycle at one phase and a kick too large to be linear shows as a
# spread within the pairs even where the sensitivity is steep; from one pair
# to the next the phase steps evenly through the part of the cycle that the
# node is kicked over. The supply then holds 10 mV below and above vdd for
# the pushing. The plan of one reading is kept in the array plan($name,...).
proc ring_bench {ring_band ring_vlock supply sources} {
    global ring_text vdd
    set ic [list "v(o1)=0" "v(o2)={vdd}" "v(o3)=0"]
    foreach node {o1 o2 o3} level [list 0 $vdd 0] {
        foreach bit {0 1 2 3} { lappend ic "v(xvco.${node}_c$bit)=[blocks::plate_level $level]" }
    }
    return "
$ring_text
vsupply vdd    0 $supply
vtune   vctrl  0 $ring_vlock
xvco    vctrl [blocks::rails $ring_band 4] o1 o2 o3 vdd vdd 0 vring vco_open
[join $sources \n]

* loads as in the oscillator bench, the serializer gate beyond outbuf left out
xoutbuf o1 clk_out vdd 0 outbuf
cload   clk_out 0 8f
Npre_p  pre o2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=2.68e-7 pdej=2.68e-7
Npre_n  pre o2 0   0   nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=2.68e-7 pdej=2.68e-7
cpre    pre 0 0.15f

.ic [join $ic]
.option method=trap
"
}

# ten periods up to the settling time, and the last of their edges
proc period_deck {name ring_band ring_vlock target} {
    global vdd settle plan
    set from [expr {$settle - 10.5 * $target}]
    set stop [format %.6g [expr {$settle + 2 * $target}]]
    return "[ring_bench $ring_band $ring_vlock {{vdd}} {}]
.control
tran [format %.6g [expr {$plan($name,step) / 2}]] $stop 0 $plan($name,step) uic
[blocks::reached $stop]
let first = -1
let last = -1
meas tran first when v(o1)=[expr {$vdd / 2}] rise=1 td=$from
meas tran last when v(o1)=[expr {$vdd / 2}] rise=11 td=$from
if first < 0 | last <= first
  echo \"Error: no ten periods of o1 before $stop s\"
  quit 1
end
let period = (last - first) / 10
echo \"@ period = \$&period\"
echo \"@ edge = \$&last\"
[blocks::complete]
.endc
"
}

proc kick_plan {name period edge} {
    global kick_pairs kick_repeats kick_copies kick_charge kick_width kick_spacing settle supply_hold dir recorded plan
    set order {}
    foreach {node pairs} $kick_pairs {
        set span [expr {1.0 / [dict get $kick_repeats $node]}]
        for {set k 0} {$k < $pairs} {incr k} { lappend order $node [expr {($k + 0.5) * $span / $pairs}] }
    }
    foreach {node copy} $kick_copies {
        lassign $copy source delay phase
        lappend order $node [expr {fmod($phase + $delay, 1.0)}]
    }

    set schedule {}
    set points {}
    set peak [expr {2 * $kick_charge / $kick_width}]
    set earliest $settle
    foreach {node phase} $order {
        foreach sign {1 -1} {
            set cycle [expr {ceil(($earliest - $edge) / $period - $phase)}]
            set centre [expr {$edge + ($cycle + $phase) * $period}]
            lappend schedule [format "%s %.12g %.6g" $node $centre [expr {$sign * $kick_charge}]]
            dict append points $node [format " %.12g 0 %.12g %.6g %.12g 0" [expr {$centre - $kick_width / 2}] \
                                          $centre [expr {$sign * $peak}] [expr {$centre + $kick_width / 2}]]
            set earliest [expr {$centre + $kick_spacing * $period}]
        }
    }
    set sources {}
    dict for {node text} $points { lappend sources "ikick_$node 0 $node pwl(0 0$text)" }
    set plan($name,period)     $period
    set plan($name,sources)    $sources
    set plan($name,kicks_end)  [expr {$earliest - $kick_width / 2}]
    set plan($name,low_start)  [expr {$plan($name,kicks_end) + 50e-12}]
    set plan($name,low_stop)   [expr {$plan($name,low_start) + $supply_hold}]
    set plan($name,high_start) [expr {$plan($name,low_stop) + 50e-12}]
    set plan($name,stop)       [expr {$plan($name,high_start) + $supply_hold}]

    set handle [open [file join $dir ${name}_kicks.txt] w]
    puts $handle [join $schedule \n]
    close $handle
    set handle [open [file join $dir ${name}_columns.txt] w]
    puts $handle $recorded
    close $handle
}

proc isf_deck {name ring_band ring_vlock} {
    global recorded vdd supply_step plan
    set stop $plan($name,stop)
    set low  [expr {$vdd - $supply_step}]
    set high [expr {$vdd + $supply_step}]
    set vectors {}
    foreach node $recorded {
        lappend vectors [expr {$node in {o1 o2 o3 vring} ? "v($node)" : "v(xvco.$node)"}]
    }
    set supply "pwl(0 {vdd} $plan($name,kicks_end) {vdd} $plan($name,low_start) $low $plan($name,low_stop) $low $plan($name,high_start) $high)"
    return "[ring_bench $ring_band $ring_vlock $supply $plan($name,sources)]
.control
tran [format %.6g [expr {$plan($name,step) / 2}]] $stop 0 $plan($name,step) uic
[blocks::reached $stop]
set wr_singlescale
option numdgt=12
wrdata ${name}_wave.dat [join $vectors]
[blocks::complete]
.endc
"
}

# The kicked ring of one reading and its sensitivities; the figures of
# mazclk.noise isf
proc read_isf {name ring_band ring_vlock} {
    global dir phases vdd supply_wait supply_step plan kick_width kick_settle kick_repeats kick_copies
    blocks::run_deck ${name}_isf [isf_deck $name $ring_band $ring_vlock]
    set shapes {}
    dict for {node count} $kick_repeats { lappend shapes --fold $node $count }
    dict for {node copy} $kick_copies { lappend shapes --copy $node {*}[lrange $copy 0 1] }
    return [blocks::values [exec $blocks::state(python) -m mazclk.noise isf \
        --wave [file join $dir ${name}_wave.dat] --columns [file join $dir ${name}_columns.txt] \
        --kicks [file join $dir ${name}_kicks.txt] --kicks-end $plan($name,kicks_end) --level [expr {$vdd / 2}] \
        --settle $kick_settle --kick-width $kick_width --phases $phases {*}$shapes \
        --out [file join $dir ${name}_isf.dat] --bias [file join $dir ${name}_bias.dat] \
        --pushing [expr {$plan($name,low_start) + $supply_wait}] $plan($name,low_stop) \
                  [expr {$plan($name,high_start) + $supply_wait}] $plan($name,stop) $supply_step \
        2>@ $blocks::state(log)]]
}

# ============================================================================
# Device noise through the cycle
# ============================================================================
# Each device of the ring sits alone with its four terminals held at their
# voltages at one phase of the settled cycle, and its drain noise is read as
# the current in the drain's source. The dummy load on o3 drives no ring node
# and is left out; the band plates' devices are counted at their ring node,
# which overstates them, since the plate capacitor passes only part of their
# noise.
# KLU gives wrong .noise results, so a noise deck that used it fails
proc sparse_only {name} {
    if {[string match -nocase "*using klu*" [blocks::read_text [file join $blocks::state(dir) $name.log]]]} {
        error "$name ran on KLU, which gives wrong .noise results"
    }
}

proc bias_table {name} {
    global dir recorded phases
    set rows {}
    foreach line [split [blocks::read_text [file join $dir ${name}_bias.dat]] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != [llength $recorded] + 1} { error "${name}_bias.dat: garbled line '$line'" }
        lappend rows $line
    }
    if {[llength $rows] != $phases} { error "${name}_bias.dat has [llength $rows] phases, not $phases" }
    return $rows
}

proc isf_node {node} {
    if {$node in {vdd vddr vss}} { return rail }
    if {$node in {o1 o2 o3 vring}} { return $node }
    if {[regexp {^(o[123])_c[0-3]$} $node -> ring]} { return $ring }
    return ""
}

proc noise_deck {name ring_band ring_vlock} {
    global ring_devices recorded vdd noise_points
    set rows [bias_table $name]
    set levels [dict create vdd $vdd vddr $vdd vss 0 vctrl $ring_vlock]
    # the band drivers on vddr give the switch gates the bits' own levels
    foreach level [blocks::bits $ring_band 4] bit {3 2 1 0} {
        dict set levels band$bit $level
        dict set levels band${bit}b [expr {$vdd - $level}]
        dict set levels band${bit}_gate $level
    }

    set netlist ""
    set names {}
    set list ""
    foreach device $ring_devices {
        lassign $device device_name drain gate source bulk model rest
        set device_name [string tolower $device_name]
        set drain_isf [isf_node $drain]
        set source_isf [isf_node $source]
        if {$drain_isf eq "" || $source_isf eq ""} {
            blocks::say "noise: $device_name ($drain to $source) drives no ring node and is left out"
            continue
        }
        lappend names [list $device_name $drain $gate $source $bulk]
        append list "$device_name $drain_isf $source_isf\n"
        append netlist "vd_$device_name d_$device_name 0 0\nvg_$device_name g_$device_name 0 0 ac 1\n"
        append netlist "vs_$device_name s_$device_name 0 0\nvb_$device_name b_$device_name 0 0\n"
        append netlist "$device_name d_$device_name g_$device_name s_$device_name b_$device_name $model $rest\n"
        append netlist "h_$device_name sense_$device_name 0 vd_$device_name 1\n"
    }
    set handle [open [file join $blocks::state(dir) ${name}_devices.txt] w]
    puts -nonewline $handle $list
    close $handle

    set control "set sqrnoise\nset appendwrite\n"
    foreach row $rows {
        set voltage $levels
        foreach node $recorded value [lrange $row 1 end] { dict set voltage $node $value }
        foreach device $names {
            lassign $device device_name drain gate source bulk
            foreach terminal {d g s b} node [list $drain $gate $source $bulk] {
                if {![dict exists $voltage $node]} { error "noise: no voltage for node $node of $device_name" }
                append control "alter v${terminal}_$device_name dc = [format %.6g [dict get $voltage $node]]\n"
            }
        }
        foreach device $names {
            set device_name [lindex $device 0]
            append control "noise v(sense_$device_name) vg_$device_name dec 1 1e3 1e10\nsetplot noise1\n"
            append control "wrdata ${name}_spectra.dat onoise_spectrum\ndestroy all\n"
        }
    }
    return "$netlist.control\n$control[blocks::complete]\n.endc\n"
}

# ============================================================================
# Three ring readings side by side
# ============================================================================
# The ring at the channel-2 lock point (mid), which the row jitter keeps, and
# at the corner's lowest and highest lock vctrl (low, high), which bound the
# ring's noise at every point in reach for jitter_low
set readings [dict create mid [list $band $vlock $channel] \
                          low [dict get $extremes low] high [dict get $extremes high]]
proc ring_reading {name} {
    global readings isf_found plan steps
    lassign [dict get $readings $name] ring_band ring_vlock ring_channel
    set target [expr {1.0 / [blocks::target $ring_channel]}]
    set plan($name,step) [format %.6g [expr {$target / $steps}]]
    set ring [blocks::run_deck ${name}_period [period_deck $name $ring_band $ring_vlock $target]]
    kick_plan $name [blocks::need $ring period] [blocks::need $ring edge]
    set found [read_isf $name $ring_band $ring_vlock]
    file delete [file join $blocks::state(dir) ${name}_spectra.dat]
    blocks::run_deck ${name}_noise [noise_deck $name $ring_band $ring_vlock]
    sparse_only ${name}_noise
    set isf_found($name) $found
}
blocks::parallel {ring_reading mid} {ring_reading low} {ring_reading high}

set pushing [blocks::need $isf_found(mid) pushing_hz_per_v]
foreach node $kicked {
    blocks::say [format "isf of %s: peak %.4g s/C, mean %.4g s/C" $node \
                     [blocks::need $isf_found(mid) isf_${node}_peak] [blocks::need $isf_found(mid) isf_${node}_mean]]
}
set spread 0
set period_spread 0
foreach name {mid low high} {
    set spread [expr {max($spread, [blocks::need $isf_found($name) isf_sign_spread_pct])}]
    set period_spread [expr {max($period_spread, [blocks::need $isf_found($name) period_spread_ppm])}]
    blocks::say [format "ring reading %s: pushing %.4g MHz/mV, kick sign spread %.3g%%, copies %.3g%% off their own kicks" \
                     $name [expr {[blocks::need $isf_found($name) pushing_hz_per_v] / 1e9}] \
                     [blocks::need $isf_found($name) isf_sign_spread_pct] \
                     [blocks::need $isf_found($name) isf_copy_spread_pct]]
}

# ============================================================================
# Pump and bias noise in and out of the reset pulse
# ============================================================================
# The pump's output and C1's node are held at the lock vctrl, so the filter's
# own resistors are out of the reading and enter the budget on their own.
proc pump_noise_deck {file points} {
    global vdd
    lassign [lindex $points 0] code vctrl
    set body "
vsupply vdd 0 {vdd} ac 1
vpump   out 0 $vctrl
vc1     c1  0 $vctrl
vup     up  0 0
vupb    upb 0 {vdd}
vdn     dn  0 0
vdnb    dnb 0 {vdd}
"
    foreach level [blocks::bits $code 5] bit {4 3 2 1 0} { append body "vtrim$bit trim$bit 0 $level\n" }
    append body "xbias   vdd iref vcal_lo vcal_mid vcal_hi tap_lo tap_hi vdd 0 cpbias
xcp     up upb dn dnb trim4 trim3 trim2 trim1 trim0 0 0 iref vcal_lo vcal_mid vcal_hi out c1 vdd 0 cp cwire=0.30f
hsense  sense 0 vpump 1
.nodeset v(iref)=0.3 v(xbias.ag)=0.45
.option rshunt=1e10
.control
set sqrnoise
set appendwrite
"
    foreach point $points {
        lassign $point code vctrl
        foreach level [blocks::bits $code 5] bit {4 3 2 1 0} { append body "alter vtrim$bit dc = $level\n" }
        append body "alter vpump dc = $vctrl\nalter vc1 dc = $vctrl\n"
        foreach mode {idle both} levels [list [list 0 $vdd 0 $vdd] [list $vdd 0 $vdd 0]] {
            foreach source {vup vupb vdn vdnb} level $levels { append body "alter $source dc = $level\n" }
            append body "noise v(sense) vsupply dec 5 1e3 1e11\nsetplot noise1\nwrdata $file onoise_spectrum\ndestroy all\n"
        }
    }
    append body "[blocks::complete]\n.endc\n"
    return $body
}
# the channel-2 point, and every point in reach in the order of its keys
set reach_points {}
foreach key $keys {
    lassign $key point_band point_channel point_code
    lappend reach_points [list $point_code [dict get $locks [list $point_band $point_channel] vlock]]
}
file delete [file join $dir pump_spectra.dat] [file join $dir reach_pump_spectra.dat]
blocks::parallel {
    blocks::run_deck pump_noise [pump_noise_deck pump_spectra.dat [list [list $trim $vlock]]]
    sparse_only pump_noise
} {
    blocks::run_deck reach_pump_noise [pump_noise_deck reach_pump_spectra.dat $reach_points]
    sparse_only reach_pump_noise
}

# ============================================================================
# Budget
# ============================================================================
set c3 [expr {[dict get $filter c3] + $cin}]
set report [exec $blocks::state(python) -m mazclk.noise budget \
    --isf [file join $dir mid_isf.dat] --devices [file join $dir mid_devices.txt] \
    --spectra [file join $dir mid_spectra.dat] --points $noise_points \
    --pump [file join $dir pump_spectra.dat] --pump-points $pump_points --reset $reset \
    --icp $icp --kvco [expr {abs($kvco)}] --n $n_divide --fref $blocks::fref \
    --r1 [dict get $filter r1] --c1 [dict get $filter c1] --c2 [dict get $filter c2] \
    --r3 [dict get $filter r3] --c3 $c3 --temp $temp --edge-jitter $edge_jitter --pushing $pushing \
    --plot [file join $dir phase_noise.png] \
    --title "noise budget, $blocks::state(corner), model from simulated sensitivities and device noise" \
    2>@ $blocks::state(log)]
set found [blocks::values $report]
foreach name {jitter_ps jitter_ring_ps jitter_pump_ps jitter_r1_ps jitter_r3_ps jitter_divider_ps
              share_ring_pct share_pump_pct share_r1_pct share_r3_pct share_divider_pct
              flicker_corner_mhz ring_pn_1mhz_dbc ring_pn_10mhz_dbc pn_1mhz_dbc crossover_mhz
              pump_duty supply_ripple_fref_mv supply_ripple_band_mv supply_ripple_band_at_mhz
              supply_noise_nv_rthz} {
    blocks::figure $name [blocks::need $found $name]
}
blocks::figure pushing_mhz_per_mv [expr {$pushing / 1e9}]
blocks::figure isf_sign_spread_pct $spread
blocks::figure period_spread_ppm $period_spread
blocks::figure band     $band
blocks::figure trim     $trim
blocks::figure vlock_v  $vlock
blocks::figure kvco_ghz_per_v [expr {$kvco / 1e9}]
blocks::figure icp_ua   [expr {$icp * 1e6}]
blocks::figure pd_gain  $pd_gain

# ============================================================================
# Every point in reach, and the worst (jitter_low)
# ============================================================================
# Each point with its own Icp (the detector gain of channel 2 times its pump
# current), Kvco, N and pump noise; the ring's noise from the largest of the
# three readings (mid, low, high)
set lines {}
foreach key $keys {
    lassign $key point_band point_channel point_code
    set point_lock [dict get $locks [list $point_band $point_channel]]
    set point_vlock [dict get $point_lock vlock]
    set point_icp [expr {$pd_gain * [dict get $pump_all [list $point_code $point_vlock] icp]}]
    lappend lines [format "%d %d %d %d %.6g %.6g %.6g" $point_band $point_channel $point_code \
                       [expr {28 + $point_channel}] $point_icp [dict get $point_lock kvco] $point_vlock]
}
set handle [open [file join $dir reach_points.txt] w]
puts $handle "# band channel code n icp kvco vlock, one point in reach a line"
puts $handle [join $lines \n]
close $handle
set rings {}
foreach name {mid low high} {
    lappend rings --ring [file join $dir ${name}_isf.dat] [file join $dir ${name}_devices.txt] \
        [file join $dir ${name}_spectra.dat]
}
set worst [blocks::values [exec $blocks::state(python) -m mazclk.noise worst \
    --points-file [file join $dir reach_points.txt] {*}$rings --points $noise_points \
    --pump [file join $dir reach_pump_spectra.dat] --pump-points $pump_points --reset $reset \
    --fref $blocks::fref --r1 [dict get $filter r1] --c1 [dict get $filter c1] --c2 [dict get $filter c2] \
    --r3 [dict get $filter r3] --c3 $c3 --temp $temp --edge-jitter $edge_jitter \
    2>@ $blocks::state(log)]]
foreach name {jitter_worst_ps worst_band worst_channel worst_code worst_vlock_v worst_ring_ps
              worst_pump_ps worst_r1_ps worst_r3_ps worst_divider_ps worst_points} {
    blocks::figure $name [blocks::need $worst $name]
}
foreach side {low high} {
    lassign [dict get $extremes $side] point_band point_vlock point_channel
    blocks::figure ring_${side}_vlock_v $point_vlock
    blocks::figure ring_${side}_band $point_band
    blocks::figure ring_${side}_pushing_mhz_per_mv [expr {[blocks::need $isf_found($side) pushing_hz_per_v] / 1e9}]
}
blocks::figure kick_fc  [expr {$kick_charge * 1e15}]

# ============================================================================
# Supply figures at the channel-2 point and the worst point
# ============================================================================
# Each path's ripple and flat noise whose own jitter is 0.5 ps rms, from the
# decks of supply.tcl. The worst point takes the loop values of its own line
# in reach_points.txt, the filter's C3 of the channel-2 point as the worst
# budget does, and the pushing and waves of the ring reading whose noise it
# took.
set reading_names {mid low high}
set worst_reading [lindex $reading_names [expr {int([blocks::need $worst worst_ring_reading])}]]
set worst_line [lindex $lines [expr {int([blocks::need $worst worst_index])}]]
lassign $worst_line worst_band worst_channel worst_code worst_n worst_icp worst_kvco worst_vlock
if {$worst_band != [blocks::need $worst worst_band] || $worst_channel != [blocks::need $worst worst_channel]} {
    error "the worst point's line '$worst_line' is not the point that noise.py named"
}
blocks::say "worst point takes the ring reading $worst_reading"
set inputs [list corner $blocks::state(corner) vdd $vdd rscale $blocks::state(rscale) cscale $blocks::state(cscale) \
    fref $blocks::fref reset $reset r1 [dict get $filter r1] c1 [dict get $filter c1] c2 [dict get $filter c2] \
    r3 [dict get $filter r3] c3 $c3 \
    channel2_band $band channel2_channel $channel channel2_code $trim channel2_vlock $vlock \
    channel2_kvco $kvco channel2_n $n_divide channel2_icp $icp channel2_cin $cin \
    channel2_jitter [expr {[blocks::need $found jitter_ps] * 1e-12}] channel2_reading mid \
    channel2_period $plan(mid,period) channel2_pushing $pushing \
    worst_band $worst_band worst_channel $worst_channel worst_code $worst_code worst_vlock $worst_vlock \
    worst_kvco $worst_kvco worst_n $worst_n worst_icp $worst_icp worst_cin $cin \
    worst_jitter [expr {[blocks::need $worst jitter_worst_ps] * 1e-12}] worst_reading $worst_reading \
    worst_period $plan($worst_reading,period) \
    worst_pushing [blocks::need $isf_found($worst_reading) pushing_hz_per_v]]
set handle [open [file join $dir supply_inputs.txt] w]
foreach {name value} $inputs { puts $handle [format "%-18s %s" $name $value] }
close $handle

source [file join [file dirname [info script]] supply.tcl]
dict for {name value} [supply::run $dir [file join $dir supply_inputs.txt]] {
    blocks::figure $name $value
}
blocks::figure cpu_s    [cpu_seconds]
