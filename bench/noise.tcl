#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise.tcl  noise budget of the locked loop at one corner
# ----------------------------------------------------------------------------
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
set n_divide     [expr {28 + $channel}]
set f_target     [blocks::target $channel]
set period       [expr {1.0 / $f_target}]
set kicked       {o1 o2 o3 vring}
set kicks        30
set kick_charge  0.5e-15
set kick_width   2e-12
set kick_spacing 5
set settle       5e-9
set steps        200
set supply_step  0.010
set supply_hold  4.6e-9
set supply_wait  2.5e-9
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
# Lock point as calibration sets it
# ============================================================================
set filter      [blocks::filter]
set calibration [blocks::calibrate [list $channel]]
set lock        [dict get $calibration $channel]
set band        [dict get $lock band]
set trim        [dict get $lock code]
set vlock       [dict get $lock vlock]
set kvco        [dict get $lock kvco]
if {![dict get $lock trim_ok]} { error "trim flags failure at channel $channel: there is no lock point" }

set pump     [dict get [blocks::pump pump [list [list $trim $vlock]]] [list $trim $vlock]]
set icp_dc   [dict get $pump icp]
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
    set text ""
    set inside 0
    set devices {}
    foreach line [split [blocks::read_text $blocks::state(netlist)] \n] {
        if {!$inside && [regexp -nocase {^\s*\.subckt\s+vco\s+(.*)$} $line -> rest]} {
            set ports {}
            set parameters {}
            foreach word $rest {
                if {[string first = $word] >= 0} { lappend parameters $word } else { lappend ports $word }
            }
            set inside 1
            append text ".subckt vco_open $ports vring $parameters\n"
            continue
        }
        if {!$inside} continue
        if {[regexp {^\s*\+} $line]} { error "vco: continuation lines are not read: '$line'" }
        append text "$line\n"
        if {[regexp -nocase {^\s*\.ends} $line]} { set inside 2; break }
        if {[regexp -nocase {^\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> \
                 name drain gate source bulk model rest]} {
            lappend devices [list $name $drain $gate $source $bulk $model $rest]
        }
    }
    if {$inside != 2} { error "no complete vco subcircuit in $blocks::state(netlist)" }
    if {[llength $devices] < 8} { error "the vco subcircuit has only [llength $devices] devices" }
    return [list $text $devices]
}
lassign [ring_cell] ring_text ring_devices

set plates {}
foreach node {o1 o2 o3} {
    foreach bit {0 1 2 3} { lappend plates ${node}_c$bit }
}
set recorded [concat {o1 o2 o3 vring dummy} $plates]

# ============================================================================
# Kicks, then two supply levels
# ============================================================================
# Every node gets its kicks in turn, each a 2 ps triangle of 0.5 fC, with
# signs alternating so that a kick too large to be linear shows as a spread
# between the two signs. Kicks fall (spacing + 1/kicks) periods apart, so
# they step through the cycle. The supply then holds 10 mV below and above
# vdd for the pushing.
set schedule {}
set sources {}
set at $settle
set gap [expr {($kick_spacing + 1.0 / $kicks) * $period}]
set peak [expr {2 * $kick_charge / $kick_width}]
foreach node $kicked {
    set points "0 0"
    for {set k 0} {$k < $kicks} {incr k} {
        set sign [expr {$k % 2 ? -1 : 1}]
        set centre [expr {$at + $kick_width / 2}]
        lappend schedule [format "%s %.12g %.6g" $node $centre [expr {$sign * $kick_charge}]]
        append points [format " %.12g 0 %.12g %.6g %.12g 0" $at $centre [expr {$sign * $peak}] \
                           [expr {$at + $kick_width}]]
        set at [expr {$at + $gap}]
    }
    lappend sources "ikick_$node 0 $node pwl($points)"
}
set kicks_end [expr {$at - $gap + $kick_spacing * $period}]
set low_start  [expr {$kicks_end + 50e-12}]
set low_stop   [expr {$low_start + $supply_hold}]
set high_start [expr {$low_stop + 50e-12}]
set stop       [expr {$high_start + $supply_hold}]
set low  [expr {$vdd - $supply_step}]
set high [expr {$vdd + $supply_step}]

set handle [open [file join $dir kicks.txt] w]
puts $handle [join $schedule \n]
close $handle
set handle [open [file join $dir columns.txt] w]
puts $handle $recorded
close $handle

proc isf_deck {} {
    global ring_text band vlock sources recorded stop steps period
    global kicks_end low_start low_stop high_start low high vdd
    set ic [list "v(o1)=0" "v(o2)={vdd}" "v(o3)=0"]
    foreach node {o1 o2 o3} level [list 0 $vdd 0] {
        foreach bit {0 1 2 3} { lappend ic "v(xvco.${node}_c$bit)=[blocks::plate_level $level]" }
    }
    set vectors {}
    foreach node $recorded {
        lappend vectors [expr {$node in {o1 o2 o3 vring} ? "v($node)" : "v(xvco.$node)"}]
    }
    set maxstep [format %.6g [expr {$period / $steps}]]
    return "
$ring_text
vsupply vdd    0 pwl(0 {vdd} $kicks_end {vdd} $low_start $low $low_stop $low $high_start $high)
vtune   vctrl  0 $vlock
xvco    vctrl [blocks::rails $band 4] o1 o2 o3 vdd vdd 0 vring vco_open
[join $sources \n]

* loads as in the oscillator bench, the serializer gate beyond outbuf left out
xoutbuf o1 clk_out vdd 0 outbuf
cload   clk_out 0 8f
Npre_p  pre o2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=2.68e-7 pdej=2.68e-7
Npre_n  pre o2 0   0   nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=2.68e-7 pdej=2.68e-7
cpre    pre 0 0.15f

.ic [join $ic]
.option method=trap
.control
tran [format %.6g [expr {$maxstep / 2}]] $stop 0 $maxstep uic
[blocks::reached $stop]
set wr_singlescale
option numdgt=12
wrdata wave.dat [join $vectors]
[blocks::complete]
.endc
"
}
set started [cpu_seconds]
blocks::run_deck isf [isf_deck]
blocks::say "kicked ring: [expr {[cpu_seconds] - $started}] s of CPU for [format %.4g [expr {$stop * 1e9}]] ns"

set isf_found [blocks::values [exec $blocks::state(python) -m mazclk.noise isf \
    --wave [file join $dir wave.dat] --columns [file join $dir columns.txt] \
    --kicks [file join $dir kicks.txt] --kicks-end $kicks_end --level [expr {$vdd / 2}] \
    --settle 2 --phases $kicks --out [file join $dir isf.dat] --bias [file join $dir bias.dat] \
    --pushing [expr {$low_start + $supply_wait}] $low_stop \
              [expr {$high_start + $supply_wait}] $stop $supply_step \
    2>@ $blocks::state(log)]]
set pushing [blocks::need $isf_found pushing_hz_per_v]
foreach node $kicked {
    blocks::say [format "isf of %s: peak %.4g s/C, mean %.4g s/C" $node \
                     [blocks::need $isf_found isf_${node}_peak] [blocks::need $isf_found isf_${node}_mean]]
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

proc bias_table {} {
    global dir recorded kicks
    set rows {}
    foreach line [split [blocks::read_text [file join $dir bias.dat]] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != [llength $recorded] + 1} { error "bias.dat: garbled line '$line'" }
        lappend rows $line
    }
    if {[llength $rows] != $kicks} { error "bias.dat has [llength $rows] phases, not $kicks" }
    return $rows
}

proc isf_node {node} {
    if {$node in {vdd vddr vss}} { return rail }
    if {$node in {o1 o2 o3 vring}} { return $node }
    if {[regexp {^(o[123])_c[0-3]$} $node -> ring]} { return $ring }
    return ""
}

proc noise_deck {} {
    global ring_devices recorded vdd vlock band noise_points
    set rows [bias_table]
    set levels [dict create vdd $vdd vddr $vdd vss 0 vctrl $vlock]
    foreach level [blocks::bits $band 4] bit {3 2 1 0} { dict set levels band$bit $level }

    set netlist ""
    set names {}
    set list ""
    foreach device $ring_devices {
        lassign $device name drain gate source bulk model rest
        set name [string tolower $name]
        set drain_isf [isf_node $drain]
        set source_isf [isf_node $source]
        if {$drain_isf eq "" || $source_isf eq ""} {
            blocks::say "noise: $name ($drain to $source) drives no ring node and is left out"
            continue
        }
        lappend names [list $name $drain $gate $source $bulk]
        append list "$name $drain_isf $source_isf\n"
        append netlist "vd_$name d_$name 0 0\nvg_$name g_$name 0 0 ac 1\nvs_$name s_$name 0 0\nvb_$name b_$name 0 0\n"
        append netlist "$name d_$name g_$name s_$name b_$name $model $rest\nh_$name sense_$name 0 vd_$name 1\n"
    }
    set handle [open [file join $blocks::state(dir) devices.txt] w]
    puts -nonewline $handle $list
    close $handle

    set control "set sqrnoise\nset appendwrite\n"
    foreach row $rows {
        set voltage $levels
        foreach node $recorded value [lrange $row 1 end] { dict set voltage $node $value }
        foreach device $names {
            lassign $device name drain gate source bulk
            foreach terminal {d g s b} node [list $drain $gate $source $bulk] {
                if {![dict exists $voltage $node]} { error "noise: no voltage for node $node of $name" }
                append control "alter v${terminal}_$name dc = [format %.6g [dict get $voltage $node]]\n"
            }
        }
        foreach device $names {
            set name [lindex $device 0]
            append control "noise v(sense_$name) vg_$name dec 1 1e3 1e10\nsetplot noise1\nwrdata spectra.dat onoise_spectrum\ndestroy all\n"
        }
    }
    return "$netlist.control\n$control[blocks::complete]\n.endc\n"
}
file delete [file join $dir spectra.dat]
set started [cpu_seconds]
blocks::run_deck device_noise [noise_deck]
sparse_only device_noise
blocks::say "device noise: [expr {[cpu_seconds] - $started}] s of CPU"

# ============================================================================
# Pump and bias noise in and out of the reset pulse
# ============================================================================
# The pump's output and C1's node are held at the lock vctrl, so the filter's
# own resistors are out of the reading and enter the budget on their own.
proc pump_noise_deck {} {
    global trim vlock vdd
    set body "
vsupply vdd 0 {vdd} ac 1
vpump   out 0 $vlock
vc1     c1  0 $vlock
vup     up  0 0
vupb    upb 0 {vdd}
vdn     dn  0 0
vdnb    dnb 0 {vdd}
"
    foreach level [blocks::bits $trim 5] bit {4 3 2 1 0} { append body "vtrim$bit trim$bit 0 $level\n" }
    append body "xbias   vdd iref vcal_lo vcal_mid vcal_hi vdd 0 cpbias
xcp     up upb dn dnb trim4 trim3 trim2 trim1 trim0 0 0 iref vcal_lo vcal_mid vcal_hi out c1 vdd 0 cp cwire=0.30f
hsense  sense 0 vpump 1
.nodeset v(iref)=0.3 v(xbias.ag)=0.45
.option rshunt=1e10
.control
set sqrnoise
set appendwrite
noise v(sense) vsupply dec 5 1e3 1e11
setplot noise1
wrdata pump_spectra.dat onoise_spectrum
destroy all
"
    foreach source {vup vupb vdn vdnb} level [list $vdd 0 $vdd 0] { append body "alter $source dc = $level\n" }
    append body "noise v(sense) vsupply dec 5 1e3 1e11
setplot noise1
wrdata pump_spectra.dat onoise_spectrum
[blocks::complete]
.endc
"
    return $body
}
file delete [file join $dir pump_spectra.dat]
blocks::run_deck pump_noise [pump_noise_deck]
sparse_only pump_noise

# ============================================================================
# Budget
# ============================================================================
set c3 [expr {[dict get $filter c3] + $cin}]
set report [exec $blocks::state(python) -m mazclk.noise budget \
    --isf [file join $dir isf.dat] --devices [file join $dir devices.txt] \
    --spectra [file join $dir spectra.dat] --points $noise_points \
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
blocks::figure isf_sign_spread_pct [blocks::need $isf_found isf_sign_spread_pct]
blocks::figure period_spread_ppm [blocks::need $isf_found period_spread_ppm]
blocks::figure band     $band
blocks::figure trim     $trim
blocks::figure vlock_v  $vlock
blocks::figure kvco_ghz_per_v [expr {$kvco / 1e9}]
blocks::figure icp_ua   [expr {$icp * 1e6}]
blocks::figure pd_gain  $pd_gain
blocks::figure cpu_s    [cpu_seconds]
