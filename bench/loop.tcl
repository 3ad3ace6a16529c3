#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop.tcl  transistor loop bench: lock point, lock run, figures
# ----------------------------------------------------------------------------
# Run by signoff from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set. Only "name = value" lines go to stdout; everything else is
# logged in SIGNOFF_DIR.

source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] behave.tcl]

set stop_ns 200
foreach {option value} $argv {
    switch -- $option {
        -stop   { set stop_ns $value }
        default { error "unknown option $option" }
    }
}
blocks::init loop
set vdd $blocks::state(vdd)
set dir $blocks::state(dir)

# ============================================================================
# Loop settings
# ============================================================================
set channel  2
set n_divide [expr {28 + $channel}]
set f_target [blocks::target $channel]
set step_ps  40.0
set rshunt   1e10
set agree    5e-4

# qen rises 22 reference cycles before the end, inside the last 25 that lock,
# static phase error and power are judged on
set qen_at [format %.6g [expr {($stop_ns - 22 * 4.0 - 2.0) * 1e-9}]]

# ============================================================================
# Lock point as calibration sets it
# ============================================================================
# Band search and the trim law run on the counts that the settled ring
# predicts, so the transistor loop runs where the controller would put it.
set filter      [blocks::filter]
set calibration [blocks::calibrate [list $channel]]
set lock        [dict get $calibration $channel]
set band        [dict get $lock band]
set trim        [dict get $lock code]
set preset      [dict get $lock vlock]
set kvco        [dict get $lock kvco]
if {![dict get $lock trim_ok]} { error "trim flags failure at channel $channel: the loop bench has no lock point" }

# Pump at the preset: currents, and the operating point that the lock deck
# starts from
proc pump_state_body {trim vctrl} {
    set body "[blocks::pump_body].control\n"
    foreach level [blocks::bits $trim 5] bit {4 3 2 1 0} { append body "alter vtrim$bit dc = $level\n" }
    append body "alter vpump dc = $vctrl
[blocks::pump_switch idle]op
wrnodev pump_nodes.ic
let current = -i(vpump)
echo \"@ idle = \$&current\"
[blocks::pump_switch sink]op
let current = -i(vpump)
echo \"@ sink = \$&current\"
[blocks::pump_switch source]op
let current = i(vpump)
echo \"@ source = \$&current\"
[blocks::complete]
.endc
"
    return $body
}
set found [blocks::run_deck pump [pump_state_body $trim $preset]]
set iup [expr {[blocks::need $found sink] - [blocks::need $found idle]}]
set idn [expr {[blocks::need $found source] + [blocks::need $found idle]}]
set icp_dc [expr {($iup + $idn) / 2.0}]
if {$iup <= 0 || $idn <= 0} { error "pump currents have the wrong sign: up $iup, down $idn" }
blocks::say [format "pump at %.4f V, code %d: up %.4g uA, down %.4g uA" $preset $trim [expr {$iup * 1e6}] [expr {$idn * 1e6}]]

# The idle operating point of the pump, bias and filter at the preset, taken
# into the lock deck's hierarchy
proc pump_state {} {
    global dir
    set lines {}
    foreach line [split [blocks::read_text [file join $dir pump_nodes.ic]] \n] {
        if {![regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value]} continue
        switch -glob -- $node {
            xcp.*   { set node "xdut.$node" }
            xbias.* { set node "xdut.xcpbias.[string range $node 6 end]" }
            iref - vcal_lo - vcal_mid - vcal_hi - upb - dnb - up - dn { set node "xdut.$node" }
            default { continue }
        }
        lappend lines "+ v($node)=$value"
    }
    if {[llength $lines] < 10} { error "the pump operating point gave only [llength $lines] nodes" }
    return [join $lines \n]
}
set pump_ic [pump_state]

# ============================================================================
# First feedback edge and the ring at the preset
# ============================================================================
# the 4:1 serializer's clock inputs
proc serializer_loads {} {
    set lines {}
    foreach phase {q0 q90 q180 q270} {
        lappend lines "xload_$phase 0 vbench $phase load_$phase INVx4_ASAP7_75t_R" "cload_$phase $phase 0 4f"
    }
    return [join $lines \n]
}

# The output buffer's coupling capacitor starts at its running charge, read
# from the ring runs of calibration, because from the operating point it
# takes a nanosecond and more to recharge, and the slicer's load on o1 moves
# the ring by 5e-4 meanwhile at ss.
set coupling [format %.4f [blocks::coupling $band $preset]]

# The chain after the slicer starts at the levels that the slicer node gives,
# since the operating point at tt failed with the slicer node held alone.
proc buffer_start {} {
    global coupling
    return "v(xdut.xoutbuf.a)=$coupling v(xdut.xoutbuf.x1)={vdd} v(xdut.xoutbuf.x2)=0 v(xdut.xoutbuf.x3)={vdd}"
}

# The detector and the dividers find a DC solution only with a shunt on every
# node and the pump held at its own idle operating point, so the lock deck
# runs with rshunt and those initial conditions. The shunt's 70 pA at most on
# a node is far below every bias current. Starting from uic instead leaves the
# device charges of the pump's large arrays at zero, and they kick its nodes by
# tens of mV.
#
# The detector's flip-flops start reset, because at DC their dynamic nodes are
# held only by the shunt, which left UP on for the 2.6 ns before the first
# feedback edge and pulled vctrl down by 0.1 V. Since fb starts high, dn_x
# starts low: with dn_x high the fb flip-flop evaluates at once and sets DN.
#
# fdiv, the prescaler output and the counters' clock start high, because from
# low they rise at once, the counters take that rise as a clock edge, and fdiv
# would rise within 100 ps and hold DN on until the first reference edge.
#
# The first feedback edge falls where nothing before it can move it, so the
# first deck runs with the reference held low and reads that edge, the
# reference buffer's delay, and the ring's frequency in the loop at the preset
# before the detector has acted. The lock deck then places the reference to
# lead the feedback edge by the set step.
proc lock_body {ref_delay stop extra} {
    global band channel trim rshunt pump_ic preset qen_at coupling
    set qen_edge [expr {$qen_at + 20e-12}]
    return "
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vref refsrc 0 pulse(0 {vdd} $ref_delay 20p 20p 1.98n 4n)
vqen qen 0 pwl(0 0 $qen_at 0 $qen_edge {vdd})
xref1 0 vbench refsrc refb INVx2_ASAP7_75t_R
xref2 0 vbench refb ref INVx2_ASAP7_75t_R
xdut ref vdd [blocks::rails $channel 3] [blocks::rails $band 4] [blocks::rails $trim 5] 0 0 qen
+ clk_out q0 q90 q180 q270 fdiv cal_clk above below vctrl vdd vdd 0 mazclk
xload 0 vbench clk_out load_out INVx8_ASAP7_75t_R
cload clk_out 0 8f
[serializer_loads]
.ic v(xdut.o1)=0 v(xdut.o2)={vdd} v(xdut.o3)=0
+ [buffer_start]
+ v(vctrl)=$preset v(xdut.cpout)=$preset v(xdut.c1)=$preset v(fdiv)={vdd}
+ v(xdut.pre_out)={vdd} v(xdut.xcount.ck)={vdd}
+ v(xdut.xpfd.up_x)={vdd} v(xdut.xpfd.up_y)={vdd} v(xdut.xpfd.up_a)=0
+ v(xdut.xpfd.dn_x)=0 v(xdut.xpfd.dn_y)={vdd} v(xdut.xpfd.dn_a)=0
+ v(xdut.xpfd.rst)=0
$pump_ic
.option method=trap rshunt=$rshunt
$extra
"
}

# The ring in the loop is read from the rising edges of o1 between the start
# and the first feedback edge, at the lock run's own time step, because the
# step moves the ring by a few hundred ppm. clk_out is not used, since the
# output buffer's coupling capacitor recharges over the first nanosecond and
# shifts its edges by a few ps. A line through the edges of each half
# gives two frequencies that must agree, and one through all of them gives
# the offset from the target.
set edge_count 20
proc first_edge_deck {{keep 0}} {
    global vdd edge_count
    # the transient's own operating point, for the lock deck, from a step of
    # 0.02 ps (op alone would ignore the .ic lines and solve another circuit)
    set record [expr {$keep ? "tran 0.01p 0.02p\nwrnodev first_edge_op.ic" : ""}]
    set stop 4e-9
    set half [expr {$vdd / 2}]
    set text "[lock_body 1 $stop {
vprobe probesrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
xprobe1 0 vbench probesrc probeb INVx2_ASAP7_75t_R
xprobe2 0 vbench probeb probe INVx2_ASAP7_75t_R
cprobe probe 0 0.5f
}]
.control
$record
tran 1p $stop 0 2.5p
[blocks::reached $stop]
meas tran tsource when v(probesrc)=$half rise=1
meas tran tprobe when v(probe)=$half rise=1
let refdelay = tprobe - tsource
echo \"@ refdelay = \$&refdelay\"
meas tran tfb1 when v(fdiv)=$half rise=1
echo \"@ tfb1 = \$&tfb1\"
"
    for {set rise 3} {$rise < 3 + $edge_count} {incr rise} {
        append text "meas tran out$rise when v(xdut.o1)=$half rise=$rise\necho \"@ out_$rise = \$&out$rise\"\n"
    }
    append text "[blocks::complete]\n.endc\n"
    return $text
}

proc line_frequency {times} {
    set count [llength $times]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    for {set k 0} {$k < $count} {incr k} {
        set y [lindex $times $k]
        set sx [expr {$sx + $k}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $k * $k}]; set sxy [expr {$sxy + $k * $y}]
    }
    return [expr {($count * $sxx - $sx * $sx) / ($count * $sxy - $sx * $sy)}]
}

proc ring_in_loop {name} {
    global edge_count f_target agree
    set found [blocks::run_deck $name [first_edge_deck [expr {$name eq "first_edge_corrected"}]] {^warning: singular matrix}]
    set fb_edge [blocks::need $found tfb1]
    set times {}
    for {set rise 3} {$rise < 3 + $edge_count} {incr rise} {
        set edge [blocks::need $found out_$rise]
        if {$edge >= $fb_edge - 50e-12} break
        lappend times $edge
    }
    if {[llength $times] < 12} { error "only [llength $times] output edges precede the first feedback edge at $fb_edge s" }
    set middle [expr {[llength $times] / 2}]
    set first  [line_frequency [lrange $times 0 [expr {$middle - 1}]]]
    set second [line_frequency [lrange $times $middle end]]
    if {abs($second / $first - 1) > $agree} {
        error [format "the ring at the preset has not settled: %.6g and %.6g GHz in two windows" \
                   [expr {$first / 1e9}] [expr {$second / 1e9}]]
    }
    set offset [expr {[line_frequency $times] / $f_target - 1}]
    blocks::say [format "%s: ring in the loop %.6g and %.6g GHz over %d edges, offset %.0f ppm" $name \
                     [expr {$first / 1e9}] [expr {$second / 1e9}] [llength $times] [expr {$offset * 1e6}]]
    return [dict create refdelay [blocks::need $found refdelay] fb_edge $fb_edge offset $offset]
}

# The lock deck's operating point starts from the one that the first-edge
# deck found, as a nodeset on every node. Without it the same circuit, less
# the probe, failed gmin and source stepping at tt, because the matrix order
# that the probe's few elements change decides whether the steps converge.
proc operating_point {} {
    global dir
    set lines {}
    foreach line [split [blocks::read_text [file join $dir first_edge_op.ic]] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
        if {![regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value]} { error "first_edge_op.ic: garbled line '$line'" }
        if {[string match *probe* $node] || [string first # $node] >= 0} continue
        lappend lines "+ v($node)=[blocks::number $value first_edge_op.ic]"
    }
    if {[llength $lines] < 100} { error "the first-edge operating point gave only [llength $lines] nodes" }
    return ".nodeset\n[join $lines \n]"
}

# One correction of the preset along the measured Kvco, with the pump's
# operating point taken again at the new preset
set first [ring_in_loop first_edge]
set offset_found [dict get $first offset]
set preset [expr {$preset - $offset_found * $f_target / $kvco}]
blocks::run_deck pump_corrected [pump_state_body $trim $preset]
set pump_ic [pump_state]
set second [ring_in_loop first_edge_corrected]
set nodeset [operating_point]
set offset  [dict get $second offset]
set refdelay [dict get $second refdelay]
set fb_edge  [dict get $second fb_edge]

# the source crosses mid-rail half its 20 ps edge after its delay
set ref_start [expr {$fb_edge - $step_ps * 1e-12 - $refdelay - 10e-12}]
if {$ref_start < 50e-12} { error "the first feedback edge at $fb_edge s is too early for the reference to lead it" }
blocks::say [format "preset %.5f V, first feedback edge %.5g ns, reference buffer %.3g ps, source delay %.5g ns" \
                 $preset [expr {$fb_edge * 1e9}] [expr {$refdelay * 1e12}] [expr {$ref_start * 1e9}]]

# The ring at the preset with the detector left out and the pump idle, for
# the models (below). The window comparators are latches at DC in either
# state of ref, so the deck starts from the first-edge deck's nodeset on the
# top's own nodes, less the detector's; without it no operating point is
# found.
proc open_loop_deck {} {
    global vdd preset pump_ic band channel trim coupling nodeset
    set guesses {.nodeset}
    foreach line [split $nodeset \n] {
        if {[string match "+ v(xdut.*" $line] && ![string match "*.xpfd.*" $line]} { lappend guesses $line }
    }
    set top [blocks::read_text [file join $blocks::state(root) spice mazclk.sp]]
    if {![regsub {\.subckt mazclk } $top {.subckt mazclk_open } top]} { error "no mazclk subcircuit in spice/mazclk.sp" }
    if {![regsub -line {^xpfd .*$} $top "vupi up vss 0\nvupbi upb vdd 0\nvdni dn vss 0\nvdnbi dnb vdd 0" top]} {
        error "no detector instance in spice/mazclk.sp"
    }
    set stop 12.5e-9
    set half [expr {$vdd / 2}]
    set text "$top
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
xdut 0 vdd [blocks::rails $channel 3] [blocks::rails $band 4] [blocks::rails $trim 5] 0 0 0
+ clk_out q0 q90 q180 q270 fdiv cal_clk above below vctrl vdd vdd 0 mazclk_open
xload 0 vbench clk_out load_out INVx8_ASAP7_75t_R
cload clk_out 0 8f
[serializer_loads]
.ic v(xdut.o1)=0 v(xdut.o2)={vdd} v(xdut.o3)=0
+ [buffer_start]
+ v(vctrl)=$preset v(xdut.cpout)=$preset v(xdut.c1)=$preset v(fdiv)={vdd}
+ v(xdut.pre_out)={vdd} v(xdut.xcount.ck)={vdd}
$pump_ic
[join $guesses \n]
.option method=trap rshunt=1e10
.control
tran 1p $stop 0 2.5p
[blocks::reached $stop]
meas tran first when v(xdut.o1)=$half rise=1 td=6n
meas tran middle when v(xdut.o1)=$half rise=23 td=6n
meas tran last when v(xdut.o1)=$half rise=45 td=6n
let early = 22 / (middle - first)
let late = 22 / (last - middle)
echo \"@ early = \$&early\"
echo \"@ late = \$&late\"
[blocks::complete]
.endc
"
    return $text
}

# ============================================================================
# Lock run
# ============================================================================
# The lock deck runs beside the block runs and the behavioural loop that the
# models need, which do not depend on it, so the bench takes about the lock
# deck's time, and one core more while they run. A failure of either side
# stops the other (blocks::parallel).
# The sparse solver KLU gave the same time points and vctrl within 2 nV over
# the first 15 to 20 ns at each corner, for 6 to 13% less CPU. It is kept to
# this deck, because it breaks .noise and stopped the ladder's DC deck on a
# singular-matrix warning (doc/notes/ci-time.md).
proc lock_deck {} {
    global ref_start stop_ns nodeset
    set stop [format %.6g [expr {$stop_ns * 1e-9}]]
    return "[lock_body $ref_start $stop ".save v(ref) v(fdiv) v(clk_out) v(vctrl) i(vsupply) v(qen) v(q0)\n.option klu\n$nodeset"]
.control
tran 1p $stop 0 2.5p
[blocks::reached $stop]
set wr_singlescale
option numdgt=12
wrdata lock.dat v(ref) v(fdiv) v(clk_out) v(vctrl) i(vsupply) v(qen) v(q0)
[blocks::complete]
.endc
"
}
blocks::parallel {
    blocks::run_deck lock [lock_deck] {^warning: singular matrix}
} {
    # Detector and pump together: the charge slope into the filter is the loop's
    # pump gain, and the held output's slope is printed beside it
    set cin [blocks::input_capacitance $band $preset]
    set detector [blocks::detector $trim $preset $cin 1]
    set pd_gain  [expr {-[dict get $detector slope] / $icp_dc}]
    if {$pd_gain <= 0} { error "detector gain $pd_gain is not positive: the pump works against the loop" }
    set icp [expr {$pd_gain * $icp_dc}]

    # ========================================================================
    # Linear model at the lock point
    # ========================================================================
    set filter_args {}
    foreach key {r1 c1 c2 r3} { lappend filter_args --$key [dict get $filter $key] }
    lappend filter_args --c3 [expr {[dict get $filter c3] + $cin}] --rscale 1 --cscale 1
    set found [blocks::python -m mazclk.cli pm --icp $icp --kvco [expr {abs($kvco)}] --n $n_divide \
                   --fref $blocks::fref {*}$filter_args]
    set crossover [blocks::need $found crossover_hz]
    set margin    [blocks::need $found pm_deg]
    blocks::say [format "model: crossover %.4g MHz, phase margin %.3g deg" [expr {$crossover / 1e6}] $margin]

    # ========================================================================
    # Ring at the preset with the detector left out
    # ========================================================================
    # The first-edge decks read the ring over its first 2.6 ns, before it has
    # settled, and the ring moves by 100 to 200 ppm after that. The models take
    # the ring's offset at the preset from the loop itself with the detector left
    # out and the pump idle, read in two windows after 6 ns at the lock run's own
    # step. The ring's block runs serve less well here: their 2 ps step reads the
    # ring 300 to 400 ppm faster, and their stiff vctrl source hides the ring's
    # own kickback into R3 and C3.
    set found [blocks::run_deck open_loop [open_loop_deck] {^warning: singular matrix}]
    set early [blocks::need $found early]
    set settled [blocks::need $found late]
    if {abs($settled / $early - 1) > $agree} {
        error [format "the ring with the detector left out has not settled: %.6g and %.6g GHz in two windows" \
                   [expr {$early / 1e9}] [expr {$settled / 1e9}]]
    }
    set offset_settled [expr {$settled / $f_target - 1}]
    blocks::say [format "ring at the preset with the pump idle: %.6g and %.6g GHz, offset %.0f ppm" \
                     [expr {$early / 1e9}] [expr {$settled / 1e9}] [expr {$offset_settled * 1e6}]]

    # ========================================================================
    # Behavioural loop on the same stimulus
    # ========================================================================
    # The controller's words are held at the lock point, the filter starts at the
    # preset, and the reference leads the first feedback edge by the step. The
    # model's tuning curve is shifted so that at the preset it runs where the
    # settled ring runs, because its cubic through the measured points lies up to
    # a few hundred ppm off the chord that the preset was placed on.
    set compliance [blocks::compliance $trim]
    set neighbour [expr {$trim < 31 ? $trim + 1 : $trim - 1}]
    set pump [blocks::pump pump_codes [lsort -index 0 -integer [list [list $trim $preset] [list $neighbour $preset]]]]
    set icp_codes {}
    dict for {point entry} $pump { lappend icp_codes [list [lindex $point 0] [dict get $entry icp]] }
    # The model's cubic takes its slopes from neighbouring points, so a point
    # within 10 mV of another (band search's vcal_mid next to a slope point) would
    # turn the read-out spread of the ring into a wrong Kvco. The points that
    # lie nearest the preset are kept first.
    set ring {}
    dict for {key frequency} $blocks::rings {
        lassign $key code vctrl
        if {$code == $band} { lappend ring [list [expr {abs($vctrl - $preset)}] $vctrl $frequency] }
    }
    set kept {}
    foreach point [lsort -real -index 0 $ring] {
        lassign $point - vctrl frequency
        set near 0
        foreach other $kept { if {abs([lindex $other 0] - $vctrl) < 0.010} { set near 1 } }
        if {!$near} { lappend kept [list $vctrl $frequency] }
    }
    set ring $kept
    set fit [dict create corner $blocks::state(corner) vdd $vdd fref $blocks::fref vcal [blocks::ladder] \
                 ring [dict create $band [lsort -real -index 0 $ring]] \
                 vrail_lo [dict get $compliance vrail_lo] vrail_hi [dict get $compliance vrail_hi] \
                 icp $icp_codes \
                 pd_gain $pd_gain pd_code $trim pd_offset [dict get $detector offset] \
                 reset_s [dict get $detector reset] \
                 divider_s [blocks::divider $band [list $preset [expr {$preset + 0.05}]] $channel] \
                 cin $cin f_offset 0.0]
    foreach key {r1 c1 c2 r3 c3} { dict set fit $key [dict get $filter $key] }
    # The behavioural pump is linear, so it takes the constant current whose
    # phase-step response on the linear loop is nearest that of the measured
    # charge curve, found from the block runs alone.
    set curve [join [lmap phase [dict get $detector offsets] charge [dict get $detector charges] {
        format "%g:%.6g" $phase $charge
    }] ,]
    set found [blocks::python -m mazclk.cli equivalent --icp $icp --kvco [expr {abs($kvco)}] --n $n_divide \
                   --fref $blocks::fref {*}$filter_args --charge-curve=$curve --step-ps $step_ps \
                   --offset-ppm=[expr {$offset_settled * 1e6}]]
    set icp_equivalent [blocks::need $found icp_equivalent]
    dict set fit pd_gain [expr {$icp_equivalent / $icp_dc}]
    blocks::say [format "behavioural pump: %.4g uA stands in for the charge curve (slope %.4g uA)" \
                     [expr {$icp_equivalent * 1e6}] [expr {$icp * 1e6}]]
    set f_model [behave::ring_frequency $fit $band $preset]
    dict set fit f_offset [expr {$f_target * (1 + $offset_settled) - $f_model}]
    blocks::say [format "behavioural ring at the preset %.6g GHz before its offset of %.4g MHz" \
                     [expr {$f_model / 1e9}] [expr {[dict get $fit f_offset] / 1e6}]]
    blocks::write_fit $fit [file join $dir behaviour_fit.tcl] "bench/loop.tcl at $blocks::state(corner)"
    set behaviour [behave::run $fit [dict create name behaviour controller held \
                       words [dict create band $band trim $trim s $channel force 0] \
                       vctrl $preset ref_phase [expr {$step_ps * 1e-12}] stop [expr {$stop_ns * 1e-9}]] \
                       [file join $dir behaviour]]
    blocks::say "behavioural run: $behave::last_cpu s of CPU"
}
set seconds [dict get $blocks::runs lock]
blocks::say "lock run: $seconds s of CPU for $stop_ns ns, [format %.3g [expr {$seconds / $stop_ns}]] s per simulated ns"

# ============================================================================
# Figures
# ============================================================================
set corner $blocks::state(corner)
set report [exec $blocks::state(python) -m mazclk.lockrun [file join $dir lock.dat] --vdd $vdd --fref $blocks::fref \
                --step-ps $step_ps --icp $icp --kvco [expr {abs($kvco)}] --n $n_divide {*}$filter_args \
                --offset-ppm=[expr {$offset_settled * 1e6}] --charge-curve=$curve \
                --behavioural $behaviour --qen-at $qen_at \
                --plot [file join $dir lock.png] --title "loop bench, $corner, schematic transistors against both models" \
                2>@ $blocks::state(log)]
set found [blocks::values $report]
foreach name {lock_error_ps spe_ps spur_dbc power_mw power_half_mw quarter_ghz quarter_ratio
              model_error_pct model_error_linear_pct model_error_behavioural_pct} {
    blocks::figure $name [blocks::need $found $name]
}
blocks::figure qen_at_ns       [expr {$qen_at * 1e9}]
blocks::figure offset_found_ppm [expr {$offset_found * 1e6}]
blocks::figure offset_ppm      [expr {$offset * 1e6}]
blocks::figure offset_settled_ppm [expr {$offset_settled * 1e6}]
blocks::figure crossover_mhz   [expr {$crossover / 1e6}]
blocks::figure pm_deg          $margin
blocks::figure kvco_ghz_per_v  [expr {$kvco / 1e9}]
blocks::figure icp_dc_ua       [expr {$icp_dc * 1e6}]
blocks::figure icp_ua          [expr {$icp * 1e6}]
blocks::figure pd_gain         $pd_gain
blocks::figure pd_slope_free_ua [expr {-[dict get $detector slope] * 1e6}]
blocks::figure pd_slope_held_ua [expr {-[dict get $detector slope_held] * 1e6}]
blocks::figure pd_free_over_held [expr {[dict get $detector slope] / [dict get $detector slope_held]}]
foreach span {10 20 40} {
    blocks::figure pd_chord_free_${span}_ua [expr {-[dict get $detector chord_$span] * 1e6}]
    blocks::figure pd_chord_held_${span}_ua [expr {-[dict get $detector chord_held_$span] * 1e6}]
}
blocks::figure icp_equivalent_ua [expr {$icp_equivalent * 1e6}]
blocks::figure pd_offset_free_ac [expr {[dict get $detector offset] * 1e18}]
blocks::figure pd_offset_held_ac [expr {[dict get $detector offset_held] * 1e18}]
blocks::figure band            $band
blocks::figure trim            $trim
blocks::figure count_mid       [dict get $lock count_mid]
blocks::figure count_lo        [dict get $lock count_lo]
blocks::figure count_hi        [dict get $lock count_hi]
blocks::figure preset_v        $preset
blocks::figure coupling_v      $coupling
blocks::figure cin_ff          [expr {$cin * 1e15}]
blocks::figure cpu_s_per_ns    [expr {$seconds / $stop_ns}]
blocks::figure cpu_s           [cpu_seconds]
