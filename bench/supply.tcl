#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# supply.tcl  supply figures of every path at two lock points
# ----------------------------------------------------------------------------
# Sourced by noise.tcl, which writes supply_inputs.txt and calls supply::run.
# Run alone on a finished noise run folder as
#   tclsh bench/supply.tcl RUN_FOLDER
# from the project root; the decks then go to RUN_FOLDER/supply.

namespace eval supply {
    variable step   0.010
    # the detector's edges are printed in units of 10 ps and the rest
    variable unit   10e-12
    variable points {channel2 worst}
    variable suffix [dict create channel2 "" worst _worst]
    variable inputs
    variable source
    variable found
    array set found {}
}

# ============================================================================
# Inputs
# ============================================================================
# supply_inputs.txt holds one "name value" line for each setting of the
# corner and of each point (channel2_band, worst_vlock and so on).
proc supply::read_inputs {path} {
    set values [dict create]
    foreach line [split [blocks::read_text $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} { error "$path: garbled line '$line'" }
        dict set values {*}$line
    }
    return $values
}

proc supply::get {name} {
    variable inputs
    if {![dict exists $inputs $name]} { error "supply_inputs.txt gives no $name" }
    return [dict get $inputs $name]
}

proc supply::number {name} { return [blocks::number [get $name] $name] }

# ============================================================================
# Decks
# ============================================================================

# cpbias with the ladder's top device on a supply of its own (vddl)
proc supply::cpbias_open {} {
    lassign [blocks::subckt_lines cpbias] ports parameters devices
    if {$ports ne {en iref vcal_lo vcal_mid vcal_hi tap_lo tap_hi vdd vss}} { error "cpbias ports are '$ports'" }
    set text ".subckt cpbias_open $ports vddl $parameters\n"
    set resistors {}
    foreach line $devices {
        if {[regexp -nocase {^\s*r\S*\s+(\S+)\s+(\S+)} $line -> a b]} { lappend resistors [list $a $b] }
    }

    # the ladder's top: the node of the resistor from vcal_hi away from the
    # ladder below it (tap_hi, then vcal_mid)
    set top ""
    foreach pair $resistors {
        lassign $pair a b
        if {$a eq "vcal_hi" && $b ni {vcal_mid tap_hi}} { lappend top $b }
        if {$b eq "vcal_hi" && $a ni {vcal_mid tap_hi}} { lappend top $a }
    }
    if {[llength $top] != 1} { error "cpbias: no single resistor above vcal_hi ($top)" }
    set moved 0
    foreach line $devices {
        if {[regexp -nocase {^\s*(n\S+)\s+(\S+)\s+(\S+)\s+vdd\s+vdd\s+(.*)$} $line -> name drain gate rest]
                && $drain eq $top} {
            set line "$name $drain $gate vddl vddl $rest"
            incr moved
        }
        append text "$line\n"
    }
    if {$moved != 1} { error "cpbias: $moved devices feed the ladder's top $top from vdd, not one" }
    return "$text.ends cpbias_open\n"
}

# Pump and bias from vdd, then the ladder from vddl. The idle copy sits on the
# free filter and the vco input, its DC held at the lock vctrl through 1 GH as
# the loop holds it; the second copy has both switches on into a held pump
# node and C1 node.
proc supply::ac_deck {tag code vlock cin} {
    set trims [blocks::rails $code 5]
    return "
[cpbias_open]
vsupply vdd  0 {vdd} ac 1
vladder vddl 0 {vdd}
xbias   vdd iref vcal_lo vcal_mid vcal_hi tap_lo tap_hi vdd 0 vddl cpbias_open
xcp     0 vdd 0 vdd $trims 0 0 iref vcal_lo vcal_mid vcal_hi out c1 vdd 0 cp cwire=0.30f
xlpf    out c1 vctrl 0 lpf
cvco    vctrl 0 [format %.6g $cin]
lhold   vctrl hold 1e9
vhold   hold 0 $vlock
xbiasb  vdd irefb lob midb hib tlob thib vdd 0 vddl cpbias_open
xcpb    vdd 0 vdd 0 $trims 0 0 irefb lob midb hib outb c1b vdd 0 cp cwire=0.30f
voutb   outb 0 $vlock
vc1b    c1b  0 $vlock
.nodeset v(iref)=0.3 v(xbias.ag)=0.45 v(irefb)=0.3 v(xbiasb.ag)=0.45
.option rshunt=1e10
.control
set wr_singlescale
option numdgt=10
ac dec 20 1e3 1e9
wrdata supply_pump_$tag.dat v(vctrl) i(voutb) i(vc1b)
alter vsupply acmag = 0
alter vladder acmag = 1
ac dec 20 1e3 1e9
wrdata supply_ladder_$tag.dat v(vctrl) i(voutb) i(vc1b)
[blocks::complete]
.endc
"
}

# One settled cycle of a ring node from an ISF run, repeated, on every other
# phase of the table: a breakpoint every 2 ps of a 7.5 GHz cycle doubled the
# divider's run time for no change of its delay.
proc supply::ring_wave {reading period node cycles} {
    variable source
    set path [file join $source ${reading}_bias.dat]
    set rows {}
    set column -1
    foreach line [split [blocks::read_text $path] \n] {
        if {[string index $line 0] eq "#"} {
            set column [lsearch -exact [lrange $line 1 end] $node]
            continue
        }
        if {[string trim $line] eq ""} continue
        if {$column < 0} { error "$path names no column $node" }
        lappend rows [list [blocks::number [lindex $line 0] $path] [blocks::number [lindex $line $column] $path]]
    }
    if {[llength $rows] < 20} { error "$path holds only [llength $rows] phases" }
    set points {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        foreach {row -} $rows {
            lassign $row phase level
            lappend points [format "%.9g %.6g" [expr {($cycle + $phase) * $period}] $level]
        }
    }
    set text "pwl("
    for {set index 0} {$index < [llength $points]} {incr index 8} {
        append text "\n+ [join [lrange $points $index [expr {$index + 7}]]]"
    }
    return "$text)"
}

# echo gives six digits, so a time is printed as whole cycles and the rest
proc supply::split_time {vector name period} {
    return "let cycles = floor($vector / $period)
let rest = $vector - cycles * $period
echo \"@ ${name}_cycles = \$&cycles\"
echo \"@ ${name}_rest = \$&rest\"
"
}

proc supply::joined_time {found name period} {
    return [expr {[blocks::need $found ${name}_cycles] * $period + [blocks::need $found ${name}_rest]}]
}

# an edge after a given time, or a failed run
proc supply::edge {node level edge from name period what} {
    return "let edge = -1
meas tran edge when v($node)=$level $edge=1 from=[format %.9g $from]
if edge < 0
  echo \"Error: no $node $edge $what\"
  quit 1
end
[split_time edge $name $period]"
}

proc supply::levels {} {
    variable step
    set vdd $blocks::state(vdd)
    return [list low [expr {$vdd - $step}] high [expr {$vdd + $step}]]
}

# Prescaler and counters at the point's channel, driven by the ring's o2; the
# detector's fb input and the load stay on the nominal supply.
proc supply::divider_deck {channel reading period} {
    set half [expr {$blocks::state(vdd) / 2.0}]
    set cycles 24
    set stop [format %.6g [expr {$cycles * $period}]]
    set body "
vsupply vdd    0 {vdd}
vbench  vbench 0 {vdd}
vring   o2     0 [ring_wave $reading $period o2 $cycles]
xpre    o2 mc pre_out vdd 0 prescaler
xcount  pre_out [blocks::rails $channel 3] mc fdiv cal_clk vdd 0 counters
xpfd    0 fdiv up upb dn dnb vbench 0 pfd cwire=0.30f
.ic v(fdiv)={vdd} v(pre_out)={vdd} v(xcount.ck)={vdd}
.option method=trap
.control
"
    foreach {name level} [levels] {
        append body "alter vsupply dc = $level
tran 1p $stop 0 2p uic
[blocks::reached $stop]
[edge fdiv $half rise 0 fdiv_$name $period "at vdd $level"]destroy all
"
    }
    append body "[blocks::complete]\n.endc\n"
    return $body
}

# The output buffer, qclk and qdiv, each on a supply of its own, driven by
# the ring's o1 and loaded as the qdiv bench loads them, in one transient
# whose supplies step in turn (times in ring periods, from output_windows).
# The buffer's self-biased input settles over about 12 periods after its
# start and after a step, so it starts at its low level, steps to the high
# one and is read twice near the end of each level, 2 periods apart; the
# two reads must lie within 0.02 ps. It then stays high while qclk and qdiv
# step down and up in turn; they have no slow node, and their edges are read
# from the clk_out edge read at the same time, so the buffer's drift on its
# high level drops out. q0 and q90 rise and fall once in two periods, so each
# of qdiv's reads lies 3 periods or more before its level ends. The runs
# before this one took one transient of 36 periods for each level of the
# buffer and 19 for each of qclk and qdiv.
proc supply::output_windows {} {
    # source, level, start of the level, reads after these periods
    return {
        vbuffer low  0  {14 16}
        vbuffer high 17 {27 29}
        vqclk   low  30 {31 32}
        vqclk   high 33 {34 35}
        vqdiv   low  36 {37 39}
        vqdiv   high 42 {43 45}
    }
}

proc supply::output_deck {reading period} {
    variable step
    set vdd $blocks::state(vdd)
    set half [expr {$vdd / 2.0}]
    set stop [format %.6g [expr {48 * $period}]]
    set ramp 5e-12
    # each supply's steps as a pwl: the buffer from its low level, qclk and
    # qdiv nominal outside their own levels
    foreach source {vbuffer vqclk vqdiv} { set last($source) $vdd }
    set last(vbuffer) [expr {$vdd - $step}]
    set windows [concat [output_windows] {vqclk nominal 36 {}}]
    foreach source {vbuffer vqclk vqdiv} { set wave($source) [list 0 $last($source)] }
    foreach {source name start reads} $windows {
        set level [dict get [list low [expr {$vdd - $step}] high [expr {$vdd + $step}] nominal $vdd] $name]
        if {$level != $last($source)} {
            set at [expr {$start * $period}]
            lappend wave($source) [format %.9g $at] $last($source) [format %.9g [expr {$at + $ramp}]] $level
            set last($source) $level
        }
    }
    set body "
vbuffer vbuf   0 pwl([join $wave(vbuffer)])
vqclk   vqc    0 pwl([join $wave(vqclk)])
vqdiv   vqd    0 pwl([join $wave(vqdiv)])
vbench  vbench 0 {vdd}
vring   o1     0 [ring_wave $reading $period o1 48]
xoutbuf o1 clk_out vbuf 0 outbuf
xqclk   clk_out ck ckb vqc 0 qclk
xqdiv   ck ckb vbench q0 q90 q180 q270 vqd 0 qdiv
xserial 0 vbench clk_out serial INVx8_ASAP7_75t_R
cserial clk_out 0 8f
"
    foreach phase {0 90 180 270} {
        append body "xload$phase 0 vbench q$phase load$phase INVx4_ASAP7_75t_R\ncload$phase q$phase 0 4f\n"
    }
    append body ".ic v(xqdiv.qm)=0 v(xqdiv.qmb)={vdd} v(xqdiv.qs)=0 v(xqdiv.qsb)={vdd}
.option method=trap
.control
tran 0.5p $stop 0 1p
[blocks::reached $stop]
"
    foreach {source node} {vbuffer clk_out vqclk ck vqclk ckb vqdiv q0 vqdiv q90} { lappend nodes($source) $node }
    foreach {source name start reads} [output_windows] {
        foreach cycle $reads {
            set read [concat $nodes($source) [expr {$source eq "vbuffer" ? {} : {clk_out}}]]
            foreach node $read {
                foreach direction {rise fall} {
                    append body [edge $node $half $direction [expr {$cycle * $period}] \
                                     ${node}_${direction}_${cycle} $period "after period $cycle"]
                }
            }
        }
    }
    append body "[blocks::complete]\n.endc\n"
    return $body
}

# The vco cell with vddr held and vdd of its band inputs, its own vdd pin and
# its loads (output buffer, serializer gate, prescaler) 10 mV below and above,
# then vddr alone. The ring is read in two windows of 8 periods in each run,
# and the shift of each window between the runs must agree.
proc supply::ring_deck {band vlock period} {
    set half [expr {$blocks::state(vdd) / 2.0}]
    set wait 1.2e-9
    set stop [format %.6g [expr {$wait + 18 * $period}]]
    set ic [list "v(o1)=0" "v(o2)={vdd}" "v(o3)=0"]
    foreach node {o1 o2 o3} level [list 0 $blocks::state(vdd) 0] {
        foreach bit {0 1 2 3} { lappend ic "v(xvco.${node}_c$bit)=[blocks::plate_level $level]" }
    }
    set body "
vsupply vdd    0 {vdd}
vrail   vddr   0 {vdd}
vbench  vbench 0 {vdd}
vtune   vctrl  0 $vlock
xvco    vctrl [blocks::rails $band 4] o1 o2 o3 vddr vdd 0 vco
xoutbuf o1 clk_out vdd 0 outbuf
xserial 0 vbench clk_out serial INVx8_ASAP7_75t_R
cserial clk_out 0 8f
xpre    o2 0 pre_out vdd 0 prescaler
cpre    pre_out 0 1f
.ic [join $ic]
.option method=trap
.control
"
    foreach {source rail} {vsupply vdd vrail vddr} {
        foreach {name level} [levels] {
            append body "alter $source dc = $level
tran 1p $stop 0 2p uic
[blocks::reached $stop]
"
            foreach index {0 8 16} {
                append body "let edge = -1
meas tran edge when v(o1)=$half rise=[expr {$index + 1}] td=$wait
if edge < 0
  echo \"Error: the ring stopped before edge $index at $rail $level\"
  quit 1
end
[split_time edge ${rail}_${index}_$name $period]"
            }
            append body "destroy all\n"
        }
        append body "alter $source dc = $blocks::state(vdd)\n"
    }
    append body "[blocks::complete]\n.endc\n"
    return $body
}

# The detector on the supply that moves, its inputs through two kit inverters
# on the nominal supply; then the reference's two inverters on the supply
# that moves, the detector and the fb side nominal. The outputs carry the
# pump's switch-driver inputs as the pfd bench loads them.
proc supply::detector_deck {} {
    set half [expr {$blocks::state(vdd) / 2.0}]
    set body "
vsupply vdd    0 {vdd}
vbench  vbench 0 {vdd}
vref    rs     0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vfb     fs     0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
.subckt detector_load up upb dn dnb
cup     up  0 6.0f
cupb    upb 0 6.0f
cdn     dn  0 3.0f
cdnb    dnb 0 3.0f
.ends
xra1    0 vbench rs  ra1 INVx2_ASAP7_75t_R
xra2    0 vbench ra1 ra  INVx2_ASAP7_75t_R
xfa1    0 vbench fs  fa1 INVx2_ASAP7_75t_R
xfa2    0 vbench fa1 fa  INVx2_ASAP7_75t_R
xpfda   ra fa upa upba dna dnba vdd 0 pfd cwire=0.30f
xloada  upa upba dna dnba detector_load
xrb1    0 vdd    rs  rb1 INVx2_ASAP7_75t_R
xrb2    0 vdd    rb1 rb  INVx2_ASAP7_75t_R
xfb1    0 vbench fs  fb1 INVx2_ASAP7_75t_R
xfb2    0 vbench fb1 fb  INVx2_ASAP7_75t_R
xpfdb   rb fb upb0 upbb dnb0 dnbb vbench 0 pfd cwire=0.30f
xloadb  upb0 upbb dnb0 dnbb detector_load
.control
"
    variable unit
    foreach {name level} [levels] {
        append body "alter vsupply dc = $level\ntran 0.5p 5.4n 0 1p uic\n[blocks::reached 5.4e-9]\n"
        foreach {node direction} {upa rise dna rise upba fall dnba fall upb0 rise dnb0 rise} {
            append body [edge $node $half $direction 4.5e-9 ${node}_$name $unit "at vdd $level"]
        }
        append body "destroy all\n"
    }
    append body "[blocks::complete]\n.endc\n"
    return $body
}

# ============================================================================
# Readings
# ============================================================================
# delay per volt between the two levels, the same edge in both runs
proc supply::delay {what low high period} {
    variable step
    if {abs($high - $low) > $period / 4} {
        error [format "%s: the edges at the two levels lie %.3g ps apart, not the same edge" $what \
                   [expr {($high - $low) * 1e12}]]
    }
    return [expr {($high - $low) / (2 * $step)}]
}

proc supply::divider_delay {found period} {
    return [delay fdiv [joined_time $found fdiv_low $period] [joined_time $found fdiv_high $period] $period]
}

# An edge's time within the ring's period, read back from its two printed parts
proc supply::phase_time {found name period} {
    return [expr {fmod([joined_time $found $name $period], $period)}]
}

# a difference of two such times, taken into (-period/2, period/2]
proc supply::wrapped {value period} {
    return [expr {$value - $period * round($value / $period)}]
}

# Each block's own edges: the buffer's clk_out, qclk's ck and ckb, qdiv's q0
# and q90 (one of each latch), the largest of rising and falling. The
# buffer's edges are read against the ring's, and qclk's and qdiv's against
# the clk_out rise read after the same period; each reading comes from the
# first and from the second read of both levels, and the two must agree.
proc supply::output_delays {found period} {
    set delays [dict create]
    foreach {source name start reads} [output_windows] { dict set window $source $name $reads }
    foreach {block source nodes} {outbuf vbuffer clk_out qclk vqclk {ck ckb} qdiv vqdiv {q0 q90}} {
        set largest 0.0
        foreach node $nodes {
            foreach direction {rise fall} {
                set values {}
                foreach index {0 1} {
                    set times {}
                    foreach name {low high} {
                        set cycle [lindex [dict get $window $source $name] $index]
                        set time [phase_time $found ${node}_${direction}_$cycle $period]
                        if {$block ne "outbuf"} {
                            set time [wrapped [expr {$time - [phase_time $found clk_out_rise_$cycle $period]}] $period]
                        }
                        lappend times $time
                    }
                    lassign $times low high
                    lappend values [delay "$node $direction" $low [expr {$low + [wrapped [expr {$high - $low}] $period]}] $period]
                }
                if {$block eq "outbuf"} {
                    foreach name {low high} {
                        lassign [dict get $window $source $name] early late
                        set drift [wrapped [expr {[phase_time $found ${node}_${direction}_$late $period]
                                                  - [phase_time $found ${node}_${direction}_$early $period]}] $period]
                        if {abs($drift) > 0.02e-12} {
                            error [format "%s %s at %s has not settled: %.3g ps from period %d to %d" \
                                       $node $direction $name [expr {$drift * 1e12}] $early $late]
                        }
                    }
                }
                lassign $values first value
                if {abs($value - $first) > max(0.1 * abs($value), 0.05e-12 / 0.02)} {
                    error [format "%s %s: %.4g and %.4g ps/mV from the first and second reads" $node $direction \
                               [expr {$first * 1e9}] [expr {$value * 1e9}]]
                }
                blocks::say [format "%s %s edge on its own supply: %.4g ps/mV" $node $direction [expr {$value * 1e9}]]
                if {abs($value) > abs($largest)} { set largest $value }
            }
        }
        dict set delays $block $largest
    }
    return $delays
}

proc supply::detector_delays {found} {
    variable unit
    set values {}
    foreach pairs {{{upa dna} {upba dnba}} {{upb0 dnb0}}} {
        set largest 0.0
        foreach pair $pairs {
            lassign $pair up dn
            set low  [expr {[joined_time $found ${up}_low $unit] - [joined_time $found ${dn}_low $unit]}]
            set high [expr {[joined_time $found ${up}_high $unit] - [joined_time $found ${dn}_high $unit]}]
            set value [delay "$up against $dn" $low $high 4e-9]
            if {abs($value) > abs($largest)} { set largest $value }
        }
        lappend values $largest
    }
    return $values
}

# Ring frequency at each level in two windows; the shift of the two windows
# must agree within a tenth or within 20 ppm of the frequency, which is
# 8 kHz/mV at 7.5 GHz. The loads settle slowly, so with the band bits
# buffered on vddr the two windows of the small shift differ by up to 10 ppm.
proc supply::ring_pushing {found rail period} {
    variable step
    set shifts {}
    set frequency 0
    foreach window {0 1} {
        set start [expr {8 * $window}]
        set finish [expr {$start + 8}]
        set rates {}
        foreach name {low high} {
            set span [expr {[joined_time $found ${rail}_${finish}_$name $period] - [joined_time $found ${rail}_${start}_$name $period]}]
            if {$span <= 0} { error "ring window $window at $name has no length" }
            lappend rates [expr {8.0 / $span}]
        }
        lassign $rates low high
        set frequency $low
        lappend shifts [expr {$high - $low}]
    }
    lassign $shifts first second
    set spread [expr {abs($first - $second)}]
    if {$spread > max(0.1 * abs($first + $second) / 2, 20e-6 * $frequency)} {
        error [format "ring windows disagree on the %s shift: %.4g and %.4g Hz" $rail $first $second]
    }
    return [expr {($first + $second) / 2 / (2 * $step)}]
}

# ============================================================================
# Both points
# ============================================================================
proc supply::point_decks {tag} {
    variable found
    set band    [get ${tag}_band]
    set channel [get ${tag}_channel]
    set code    [get ${tag}_code]
    set vlock   [number ${tag}_vlock]
    set cin     [number ${tag}_cin]
    set reading [get ${tag}_reading]
    set period  [number ${tag}_period]
    blocks::run_deck supply_ac_$tag [ac_deck $tag $code $vlock $cin] {^warning: singular matrix}
    set found($tag,ring)    [blocks::run_deck supply_ring_$tag [ring_deck $band $vlock $period]]
    set found($tag,divider) [blocks::run_deck supply_divider_$tag [divider_deck $channel $reading $period]]
    set found($tag,output)  [blocks::run_deck supply_output_$tag [output_deck $reading $period]]
}

proc supply::run {dir inputs_path} {
    variable inputs
    variable source
    variable found
    variable points
    variable suffix
    set inputs [read_inputs $inputs_path]
    set source [file dirname $inputs_path]

    blocks::parallel {
        supply::point_decks channel2
        set supply::found(detector) [blocks::run_deck supply_detector [supply::detector_deck]]
    } {
        supply::point_decks worst
    }

    # the detector and its reference buffer do not depend on the lock point;
    # each is read as the time from the dn edge to the up edge
    lassign [detector_delays $found(detector)] detector reference
    blocks::say [format "detector: %.4g ps/mV, reference buffer: %.4g ps/mV" [expr {$detector * 1e9}] [expr {$reference * 1e9}]]

    set figures [dict create]
    foreach tag $points {
        set period [number ${tag}_period]
        set delays [output_delays $found($tag,output) $period]
        set ring [ring_pushing $found($tag,ring) vdd $period]
        set rail [ring_pushing $found($tag,ring) vddr $period]
        blocks::say [format "%s: ring %.4g MHz/mV on vdd with vddr held, %.4g MHz/mV on vddr alone, %.4g MHz/mV on both in the %s reading" \
                         $tag [expr {$ring / 1e9}] [expr {$rail / 1e9}] [expr {[number ${tag}_pushing] / 1e9}] [get ${tag}_reading]]
        set arguments [list --suffix [dict get $suffix $tag] --jitter [number ${tag}_jitter] \
            --icp [number ${tag}_icp] --kvco=[number ${tag}_kvco] --n [get ${tag}_n] \
            --reset [number reset] --fref [number fref] \
            --r1 [number r1] --c1 [number c1] --c2 [number c2] --r3 [number r3] --c3 [number c3] \
            --pushing-vddr=$rail --pushing-ring=$ring \
            --supply-pump [file join $dir supply_pump_$tag.dat] --supply-ladder [file join $dir supply_ladder_$tag.dat] \
            --div-delay=[divider_delay $found($tag,divider) $period] --pfd-delay=$detector --refbuf-delay=$reference \
            --outbuf-delay=[dict get $delays outbuf] --qclk-delay=[dict get $delays qclk] \
            --qdiv-delay=[dict get $delays qdiv]]
        set figures [dict merge $figures [blocks::python -m mazclk.supply {*}$arguments]]
    }
    set cpu 0.0
    foreach {name seconds} $blocks::runs {
        if {[string match supply_* $name]} { set cpu [expr {$cpu + $seconds}] }
    }
    dict set figures vdd_cpu_s $cpu
    return $figures
}

# ============================================================================
# Alone on a finished run folder
# ============================================================================
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { error "usage: tclsh bench/supply.tcl RUN_FOLDER" }
    set from [file normalize [lindex $argv 0]]
    source [file join [file dirname [info script]] blocks.tcl]
    set saved [supply::read_inputs [file join $from supply_inputs.txt]]
    set env(SIGNOFF_HEADER)  [file join $from header.spice]
    set env(SIGNOFF_NETLIST) [file join $from cells.spice]
    set env(SIGNOFF_DIR)     [file join $from supply]
    foreach {variable name} {SIGNOFF_CORNER corner SIGNOFF_VDD vdd SIGNOFF_RSCALE rscale SIGNOFF_CSCALE cscale} {
        if {![dict exists $saved $name]} { error "supply_inputs.txt gives no $name" }
        set env($variable) [dict get $saved $name]
    }
    # signoff's start-up file, which loads the device models, sits three
    # levels above a bench's run folder
    if {![info exists env(SPICE_USERINIT_DIR)]} {
        set env(SPICE_USERINIT_DIR) [file normalize [file join $from .. .. .. spice]]
    }
    if {![file readable [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "no .spiceinit in $env(SPICE_USERINIT_DIR)"
    }
    file mkdir $env(SIGNOFF_DIR)
    blocks::init supply
    dict for {name value} [supply::run $env(SIGNOFF_DIR) [file join $from supply_inputs.txt]] {
        blocks::figure $name $value
    }
}
