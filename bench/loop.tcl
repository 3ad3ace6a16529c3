#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop.tcl  transistor loop bench: presets, lock run, figures
# ----------------------------------------------------------------------------
# Run by signoff from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set. Only "name = value" lines go to stdout; everything else is
# logged in SIGNOFF_DIR.

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} { error "$name is not set" }
}
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir     $env(SIGNOFF_DIR)
set corner  $env(SIGNOFF_CORNER)
set vdd     $env(SIGNOFF_VDD)
set python  [file join $root build venv bin python]
set env(PYTHONPATH) [file join $root model]
if {![file executable $python]} { error "no Python environment at $python; run make setup" }

# Bring-up only: -aids {pfd cp vco divider} swaps blocks for bench/aids stand-ins
set aids {}
set stop_ns 200
foreach {option value} $argv {
    switch -- $option {
        -aids { set aids $value }
        -stop { set stop_ns $value }
        default { error "unknown option $option" }
    }
}

set logfile [open [file join $dir loop.log] w]
proc say {text} { puts $::logfile $text; flush $::logfile }
proc figure {name value} { puts [format "%s = %.6g" $name $value]; say "figure $name = $value" }

# ============================================================================
# Loop settings
# ============================================================================
set fref        250e6
set channel     2
set n_divide    [expr {28 + $channel}]
set f_target    [expr {$n_divide * $fref}]
set vcal_lo     0.25
set vcal_mid    0.325
set vcal_hi     0.40
set step_ps     40.0
set trim_unit   1.5e-6
# Loop gain held by trim, Icp |Kvco| / N, set by the filter's design point
set gain_target [expr {50e-6 * 3.5e9 / 30.0}]
set filter_args {--r1 8.6e3 --c1 14.6e-12 --c2 0.30e-12 --r3 15e3 --c3 60e-15}
set rshunt      1e10

# ============================================================================
# ngspice runs
# ============================================================================
proc swap_aids {text} {
    global aids
    set swaps {}
    foreach block $aids {
        switch -- $block {
            pfd     { lappend swaps pfd pfd_aid }
            cp      { lappend swaps cp cp_aid cpbias cpbias_aid lpf lpf_aid }
            vco     { lappend swaps vco vco_aid outbuf outbuf_aid }
            divider { lappend swaps prescaler prescaler_aid counters counters_aid }
            default { error "no stand-in for $block" }
        }
    }
    set lines {}
    foreach line [split $text \n] {
        foreach {from to} $swaps {
            if {[regexp -nocase {^[x+]} $line]} {
                regsub "\\s$from\\s*\$" $line " $to" line
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc top_text {} {
    global root
    set handle [open [file join $root spice mazclk.sp]]
    set text [read $handle]
    close $handle
    return $text
}

proc run_deck {name body} {
    global header netlist dir root aids
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle "* $name"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    if {[llength $aids]} { puts $handle ".include [file join $root bench aids aids.sp]" }
    puts $handle [swap_aids [top_text]]
    puts $handle [swap_aids $body]
    puts $handle ".end"
    close $handle
    set log [file join $dir $name.log]
    set started [clock milliseconds]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    say "run $name: $seconds s"
    if {$status} { error "ngspice $name failed ($message); see $log" }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|timestep too small|non-existent node|upper limit|lower limit} $line]} {
            error "ngspice $name: $line; see $log"
        }
    }
    return [list $text $seconds]
}

proc values {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc need {found name} {
    if {![dict exists $found $name]} { error "no value of $name was printed" }
    return [dict get $found $name]
}

proc bits {code width} {
    set nodes {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend nodes [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    return [join $nodes " "]
}

proc channel_bits {channel} { return [bits $channel 3] }

# ngspice can abort an ASAP7 transient early and still exit with 0
proc reached {stop} {
    set limit [format %.6g [expr {$stop * 0.9999}]]
    return "let tend = time\[length(time) - 1\]
if tend < $limit
  echo \"Error: transient stopped at \$&tend\"
  quit 1
end"
}

# ============================================================================
# Oscillator: lock band and preset
# ============================================================================
# The ring is loaded as in the loop: outbuf into the serializer load on o1 and
# the prescaler on o2. The counters behind the prescaler do not load the ring
# and are left out to save time.
# The ring is loaded as in the loop: outbuf into the serializer load, the
# prescaler and counters on o2.
proc vco_deck {code vctrl_list} {
    global vdd channel
    set tstop 5e-9
    set body "
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vtune vctrl 0 [lindex $vctrl_list 0]
xvco vctrl [bits $code 4] o1 o2 o3 vdd 0 vco
xoutbuf o1 clk_out vdd 0 outbuf
xload 0 vbench clk_out load_out INVx8_ASAP7_75t_R
cload clk_out 0 8f
xpre o2 0 pre_out vdd 0 prescaler
cpre pre_out 0 1f
.ic v(o1)=0 v(o2)={vdd} v(o3)=0
.option method=trap
.control
foreach tune $vctrl_list
  alter vtune dc = \$tune
  tran 0.5p $tstop 0 1p uic
[reached $tstop]
  meas tran tfirst when v(o1)=[expr {$vdd / 2}] rise=4
  meas tran tlast  when v(o1)=[expr {$vdd / 2}] rise=12
  let freq = 8 / (tlast - tfirst)
  echo \"freq = \$&freq\"
  destroy all
end
.endc
"
    return $body
}

proc vco_frequencies {code vctrl_list} {
    lassign [run_deck vco_$code [vco_deck $code $vctrl_list]] text
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^freq = ([-+0-9.eE]+)} $line -> value]} { lappend result $value }
    }
    if {[llength $result] != [llength $vctrl_list]} { error "vco code $code gave [llength $result] of [llength $vctrl_list] frequencies" }
    return $result
}

# Band search as the controller makes it: a binary search at vcal_mid for the
# highest code that still reaches the target, then the neighbouring code, and
# the code whose frequency lies nearer the target is kept.
set code_frequency {}
proc frequency_at_mid {code} {
    global code_frequency vcal_mid
    if {![dict exists $code_frequency $code]} {
        set frequency [lindex [vco_frequencies $code [list $vcal_mid]] 0]
        dict set code_frequency $code $frequency
        say "vco code $code at $vcal_mid V: [format %.4g [expr {$frequency / 1e9}]] GHz"
    }
    return [dict get $code_frequency $code]
}
set code 0
foreach bit {8 4 2 1} {
    if {[frequency_at_mid [expr {$code | $bit}]] >= $f_target} { set code [expr {$code | $bit}] }
}
set best_code $code
set best_distance [expr {abs([frequency_at_mid $code] - $f_target)}]
if {$code < 15} {
    set neighbour [expr {$code + 1}]
    if {abs([frequency_at_mid $neighbour] - $f_target) < $best_distance} { set best_code $neighbour }
}
set band $best_code

# Tuning curve of the lock band
set tune_points {0.20 0.25 0.30 0.35 0.40 0.45}
set tune_freqs [vco_frequencies $band $tune_points]
set preset -1
for {set index 0} {$index < [llength $tune_points] - 1} {incr index} {
    set v0 [lindex $tune_points $index]
    set v1 [lindex $tune_points [expr {$index + 1}]]
    set f0 [lindex $tune_freqs $index]
    set f1 [lindex $tune_freqs [expr {$index + 1}]]
    if {($f0 - $f_target) * ($f1 - $f_target) <= 0 && $f0 != $f1} {
        set preset [expr {$v0 + ($f_target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        set kvco [expr {($f1 - $f0) / ($v1 - $v0)}]
        break
    }
}
if {$preset < 0} { error "band $band does not reach [expr {$f_target / 1e9}] GHz over 0.20 to 0.45 V: $tune_freqs" }
say "lock band $band, preset vctrl [format %.4f $preset] V, Kvco [format %.4g [expr {$kvco / 1e9}]] GHz/V"
if {$kvco >= 0} { error "Kvco is not negative ($kvco): the tuning sign is wrong" }

# ============================================================================
# Pump: trim code and currents at the preset
# ============================================================================
set icp_wanted [expr {$gain_target * $n_divide / abs($kvco)}]
set trim [expr {int(round($icp_wanted / $trim_unit)) - 16}]
set trim_clamped [expr {$trim < 0 || $trim > 31}]
set trim [expr {max(0, min(31, $trim))}]
say "trim code $trim (wanted [format %.3g [expr {$icp_wanted * 1e6}]] uA, clamped $trim_clamped)"

proc pump_deck {trim vctrl} {
    global vdd
    return "
vsupply vdd 0 {vdd}
vpump out 0 $vctrl
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xbias vdd iref vcal_lo vcal_mid vcal_hi vdd 0 cpbias
xcp up upb dn dnb [bits $trim 5] 0 0 iref vcal_lo vcal_mid vcal_hi out c1 vdd 0 cp
xlpf out c1 lpf_out 0 lpf
.control
op
wrnodev pump_nodes.ic
let current = -i(vpump)
echo \"idle = \$&current\"
alter vup dc = $vdd
alter vupb dc = 0
op
let current = -i(vpump)
echo \"sink = \$&current\"
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = $vdd
alter vdnb dc = 0
op
let current = i(vpump)
echo \"source = \$&current\"
.endc
"
}
lassign [run_deck pump [pump_deck $trim $preset]] text
set found [values $text]
set iup [expr {[need $found sink] - [need $found idle]}]
set idn [expr {[need $found source] + [need $found idle]}]
set icp [expr {($iup + $idn) / 2.0}]
say "pump at [format %.4f $preset] V: up [format %.4g [expr {$iup * 1e6}]] uA, down [format %.4g [expr {$idn * 1e6}]] uA"
if {$iup <= 0 || $idn <= 0} { error "pump currents have the wrong sign: up $iup, down $idn" }

# The idle operating point of the pump, bias and filter at the preset, taken
# into the lock deck's hierarchy. It is what lets the lock deck find its own
# operating point.
proc pump_state {} {
    global dir
    set handle [open [file join $dir pump_nodes.ic]]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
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
# Linear model at the measured point
# ============================================================================
set model [exec $python -m mazclk.cli pm --icp $icp --kvco [expr {abs($kvco)}] --n $n_divide --fref $fref {*}$filter_args \
               --rscale $env(SIGNOFF_RSCALE) --cscale $env(SIGNOFF_CSCALE) 2>@ $logfile]
set found [values $model]
set crossover [need $found crossover_hz]
set margin [need $found pm_deg]
say "model: crossover [format %.4g [expr {$crossover / 1e6}]] MHz, phase margin [format %.3g $margin] deg"

# ============================================================================
# First feedback edge
# ============================================================================
# The detector and the dividers find a DC solution only with a shunt on every
# node and the pump held at its own idle operating point, so the lock deck
# runs with rshunt and those initial conditions. The shunt's 70 pA at most on
# a node is far below every bias current. Starting from uic instead leaves the
# device charges of the pump's large arrays at zero, and they kick its nodes by
# tens of mV. The operating point also holds the preset on the filter and a
# kick on the ring.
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
# lock deck itself is run with the reference held low until that edge, and the
# reference is then placed to lead it by the set step. A second buffer chain
# measures the reference delay.
proc lock_body {ref_delay stop extra} {
    global band preset channel trim rshunt pump_ic
    return "
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vref refsrc 0 pulse(0 {vdd} $ref_delay 20p 20p 1.98n 4n)
xref1 0 vbench refsrc refb INVx2_ASAP7_75t_R
xref2 0 vbench refb ref INVx2_ASAP7_75t_R
xdut ref vdd [channel_bits $channel] [bits $band 4] [bits $trim 5] 0 0 clk_out fdiv cal_clk vctrl vdd 0 mazclk
xload 0 vbench clk_out load_out INVx8_ASAP7_75t_R
cload clk_out 0 8f
.ic v(xdut.o1)=0 v(xdut.o2)={vdd} v(xdut.o3)=0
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

proc first_edge_deck {} {
    global vdd
    set stop 8e-9
    return "[lock_body 1 $stop {
vprobe probesrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
xprobe1 0 vbench probesrc probeb INVx2_ASAP7_75t_R
xprobe2 0 vbench probeb probe INVx2_ASAP7_75t_R
cprobe probe 0 0.5f
}]
.control
tran 0.5p $stop 0 1p
[reached $stop]
meas tran tsource when v(probesrc)=[expr {$vdd / 2}] rise=1
meas tran tprobe when v(probe)=[expr {$vdd / 2}] rise=1
let refdelay = tprobe - tsource
echo \"refdelay = \$&refdelay\"
meas tran tfb1 when v(fdiv)=[expr {$vdd / 2}] rise=1
echo \"tfb1 = \$&tfb1\"
.endc
"
}
lassign [run_deck first_edge [first_edge_deck]] text
set found [values $text]
set refdelay [need $found refdelay]
set fb_edge [need $found tfb1]
# the source crosses mid-rail half its 20 ps edge after its delay
set ref_start [expr {$fb_edge - $step_ps * 1e-12 - $refdelay - 10e-12}]
if {$ref_start < 50e-12} { error "the first feedback edge at $fb_edge s is too early for the reference to lead it" }
say "first feedback edge [format %.5g [expr {$fb_edge * 1e9}]] ns, reference buffer [format %.3g [expr {$refdelay * 1e12}]] ps, source delay [format %.5g [expr {$ref_start * 1e9}]] ns"

# ============================================================================
# Lock run
# ============================================================================
proc lock_deck {} {
    global ref_start stop_ns
    set stop [format %.6g [expr {$stop_ns * 1e-9}]]
    return "[lock_body $ref_start $stop {.save v(ref) v(fdiv) v(clk_out) v(vctrl) i(vsupply)}]
.control
tran 1p $stop 0 2.5p
[reached $stop]
set wr_singlescale
option numdgt=12
wrdata lock.dat v(ref) v(fdiv) v(clk_out) v(vctrl) i(vsupply)
.endc
"
}
lassign [run_deck lock [lock_deck]] text seconds
say "lock run: $seconds s of CPU for $stop_ns ns, [format %.3g [expr {$seconds / $stop_ns}]] s per simulated ns"

# ============================================================================
# Figures
# ============================================================================
set report [exec $python -m mazclk.lockrun [file join $dir lock.dat] --vdd $vdd --fref $fref \
                --step-ps $step_ps --icp $icp --kvco [expr {abs($kvco)}] --n $n_divide {*}$filter_args \
                --rscale $env(SIGNOFF_RSCALE) --cscale $env(SIGNOFF_CSCALE) \
                --plot [file join $dir lock.png] 2>@ $logfile]
set found [values $report]
foreach name {lock_error_ps spe_ps spur_dbc power_mw model_error_pct} {
    figure $name [need $found $name]
}
figure crossover_mhz [expr {$crossover / 1e6}]
figure pm_deg $margin
figure kvco_ghz_per_v [expr {$kvco / 1e9}]
figure icp_ua [expr {$icp * 1e6}]
figure band $band
figure trim $trim
figure preset_v $preset
figure cpu_s_per_ns [expr {$seconds / $stop_ns}]
close $logfile
