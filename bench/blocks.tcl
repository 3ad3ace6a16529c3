# ----------------------------------------------------------------------------
# blocks.tcl  block runs and the loop fit at one corner
# ----------------------------------------------------------------------------
# Sourced by the command benches. Only "name = value" lines go to stdout;
# everything else is logged in SIGNOFF_DIR.

source [file join [file dirname [info script]] cpu.tcl]

namespace eval blocks {
    variable fref       250e6
    variable vcal_lo    0.25
    variable vcal_mid   0.325
    variable vcal_hi    0.40
    variable trim_base  12

    # ring windows
    variable window       6
    variable settle       5e-9
    variable settle_start 1e-9
    variable settle_step  0.5e-9
    variable settle_max   8e-9
    variable ramp         100e-12
    variable agree      5e-4
    variable max_step   2e-12
    variable slope_step 0.015

    # detector and pump
    variable offsets_ps {-40 -20 -10 0 10 20 40}
    variable ref_cycles 2
    variable pump_step  5e-12

    variable state
    array set state {}
    variable rings {}
    variable couplings {}
    variable runs {}
}

# ============================================================================
# Environment and runs
# ============================================================================
proc blocks::init {name} {
    variable state
    global env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD
                      SIGNOFF_RSCALE SIGNOFF_CSCALE} {
        if {![info exists env($variable)] || $env($variable) eq ""} { error "$variable is not set" }
    }
    set state(root)    [pwd]
    set state(header)  $env(SIGNOFF_HEADER)
    set state(netlist) $env(SIGNOFF_NETLIST)
    set state(dir)     $env(SIGNOFF_DIR)
    set state(corner)  $env(SIGNOFF_CORNER)
    set state(vdd)     [number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set state(rscale)  [number $env(SIGNOFF_RSCALE) SIGNOFF_RSCALE]
    set state(cscale)  [number $env(SIGNOFF_CSCALE) SIGNOFF_CSCALE]
    set state(python)  [file join $state(root) build venv bin python]
    set env(PYTHONPATH) [file join $state(root) model]
    foreach path [list $state(header) $state(netlist) [file join $state(root) spice mazclk.sp]] {
        if {![file readable $path]} { error "cannot read $path" }
    }
    if {![file executable $state(python)]} { error "no Python environment at $state(python); run make setup" }
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
    set state(log) [open [file join $state(dir) $name.log] w]
    say "$name at $state(corner): vdd $state(vdd) V, rscale $state(rscale), cscale $state(cscale)"
}

proc blocks::say {text} {
    variable state
    puts $state(log) $text
    flush $state(log)
}

proc blocks::figure {name value} {
    if {![string is double -strict $value]} { error "figure $name is not a number: '$value'" }
    puts [format "%s = %.6g" $name $value]
    say "figure $name = $value"
}

proc blocks::number {text what} {
    if {![string is double -strict $text]} { error "$what is not a number: '$text'" }
    return [expr {double($text)}]
}

proc blocks::bits {code width} {
    variable state
    set levels {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($code >> $bit) & 1 ? $state(vdd) : 0}]
    }
    return $levels
}

proc blocks::rails {code width} {
    set nodes {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend nodes [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    return $nodes
}

proc blocks::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The last line of every control section, so that a control script that
# stopped early is caught.
proc blocks::complete {} { return {echo "@ deck_complete = 1"} }

# ngspice can abort an ASAP7 transient early and still exit with 0
proc blocks::reached {stop} {
    return "if time\[length(time) - 1\] < $stop * 0.9999
  echo \"Error: transient stopped short of $stop\"
  quit 1
end"
}

# The deck of a block run, in the run folder
proc blocks::write_deck {name body} {
    variable state
    set deck [file join $state(dir) $name.sp]
    set handle [open $deck w]
    puts $handle "* mazclk block run $name"
    puts $handle ".include $state(header)"
    puts $handle ".include $state(netlist)"
    puts $handle [read_text [file join $state(root) spice mazclk.sp]]
    puts $handle $body
    puts $handle ".end"
    close $handle
    return $deck
}

# The log of a finished run: every error line fails it, and its control
# script must have reached its last line.
proc blocks::check_deck {name tolerate} {
    variable state
    set log [file join $state(dir) $name.log]
    set text [read_text $log]
    foreach line [split $text \n] {
        if {$tolerate ne "" && [regexp -nocase $tolerate $line]} continue
        if {[regexp -nocase {^\s*error|fatal|aborted|timestep too small|non-existent node|upper limit|lower limit|singular matrix} $line]} {
            error "ngspice $name: $line; see $log"
        }
    }
    set found [values $text "@ "]
    if {[need $found deck_complete] != 1} { error "ngspice $name did not finish its control script; see $log" }
    return $found
}

# A deck that starts from a DC operating point with a shunt on every node
# passes tolerate = {^warning: singular matrix}, because gmin stepping warns on
# the way to the source stepping that converges; a failed transient still shows
# as a step too small or a run that stopped short.
proc blocks::run_deck {name body {tolerate {}}} {
    variable state
    variable runs
    set deck [write_deck $name $body]
    set log [file join $state(dir) $name.log]
    if {[info coroutine] ne ""} {
        set seconds [run_beside $name $deck $log]
    } else {
        set started [cpu_seconds]
        set here [pwd]
        cd $state(dir)
        set status [catch {exec ngspice -b $deck >& $log} message]
        cd $here
        set seconds [expr {[cpu_seconds] - $started}]
        if {$status} { set seconds "failed ($message)" }
    }
    if {![string is double -strict $seconds]} { error "ngspice $name $seconds; see $log" }
    lappend runs $name $seconds
    say [format "run %s: %.1f s of CPU" $name $seconds]
    return [check_deck $name $tolerate]
}

# ============================================================================
# Runs side by side
# ============================================================================
# blocks::parallel runs each of its scripts at the global level in a
# coroutine of its own. A block run inside one starts ngspice and yields until
# the run ends, so the scripts' runs go side by side, one ngspice process (and
# one core) each, while Python and Tcl work in between stays in turn. The
# scripts must not depend on each other's results. The first error stops every
# run still going and is raised once all scripts have ended.
namespace eval blocks {
    variable tasks 0
    variable failure {}
    variable running {}
}

proc blocks::parallel {args} {
    variable tasks
    variable failure
    variable running
    if {[info coroutine] ne ""} { error "blocks::parallel cannot be nested" }
    set failure {}
    set index 0
    foreach script $args {
        incr tasks
        coroutine [namespace current]::task[incr index] [namespace current]::task_body $script
    }
    while {$tasks > 0} { vwait [namespace current]::tasks }
    if {[llength $failure]} {
        lassign $failure message options
        return -options $options $message
    }
}

proc blocks::task_body {script} {
    variable tasks
    variable failure
    variable running
    set status [catch {uplevel #0 $script} message options]
    if {$status == 1 && ![llength $failure]} {
        set failure [list $message $options]
        dict for {process -} $running { catch {exec kill $process} }
    }
    incr tasks -1
}

# One run inside a task: its CPU seconds, from the ended process's own /proc
# entry before it is reaped, since other runs end in between; or a reason.
proc blocks::run_beside {name deck log} {
    variable state
    variable running
    variable failure
    if {[llength $failure]} { return "not started: another run failed" }
    set here [pwd]
    cd $state(dir)
    set status [catch {open |[list ngspice -b $deck 2>@1] r} channel]
    cd $here
    if {$status} { return "did not start: $channel" }
    set process [pid $channel]
    dict set running $process $name
    set output [open $log w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [info coroutine]]
    while {1} {
        yield
        puts -nonewline $output [read $channel]
        if {[eof $channel]} break
    }
    fileevent $channel readable {}
    close $output
    while {[set seconds [ended_cpu $process]] eq ""} { after 20 }
    dict unset running $process
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { return "failed ($message)" }
    return $seconds
}

# CPU seconds of a child that has ended and is not yet reaped, or "" while
# it still runs
proc blocks::ended_cpu {process} {
    set path /proc/$process/stat
    if {[catch {open $path} handle]} { error "no process $process to wait for" }
    set text [read $handle]
    close $handle
    set fields [split [lindex [split $text ")"] end]]
    if {[lindex $fields 1] ne "Z"} { return "" }
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
}

# "name = value" lines, all of them (Python) or those behind a prefix (ngspice)
proc blocks::values {text {prefix ""}} {
    set found {}
    foreach line [split $text \n] {
        if {$prefix ne ""} {
            if {[string first $prefix $line] != 0} continue
            set line [string range $line [string length $prefix] end]
        } elseif {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$} $line -> name value]
            || ![string is double -strict $value]} {
            error "garbled value line: '$line'"
        }
        if {[dict exists $found $name]} { error "value $name was printed twice" }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

proc blocks::need {found name} {
    if {![dict exists $found $name]} { error "no value of $name was printed" }
    return [dict get $found $name]
}

proc blocks::python {args} {
    variable state
    set status [catch {exec $state(python) {*}$args 2>@ $state(log)} text]
    if {$status} { error "python $args failed: $text" }
    return [values $text]
}

# One Python process for many calls of a command of the model, because
# importing the loop model costs about 3 s of CPU a call. Each request is the
# argument list of `python -m mazclk.MODULE COMMAND`, and its figures come
# back numbered in request order (name_0, name_1 and so on).
proc blocks::numbered {module command requests} {
    set script [string map [list @MODULE@ $module @COMMAND@ $command] {
import contextlib, io, shlex, sys
from mazclk import @MODULE@ as module
for index, line in enumerate(sys.stdin):
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        status = module.main(["@COMMAND@"] + shlex.split(line))
    if status:
        sys.exit(status)
    for row in text.getvalue().splitlines():
        name, value = row.split(" = ")
        print(f"{name}_{index} = {value}")
}]
    return [python -c $script << [join $requests \n]]
}

# The ports, parameters and lines of one subcircuit of the corner's netlist,
# up to and without its .ends line
proc blocks::subckt_lines {cell} {
    variable state
    set inside 0
    set lines {}
    foreach line [split [read_text $state(netlist)] \n] {
        if {!$inside && [regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set ports {}
            set parameters {}
            foreach word $rest {
                if {[string first = $word] >= 0} { lappend parameters $word } else { lappend ports $word }
            }
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp {^\s*\+} $line]} { error "$cell: continuation lines are not read: '$line'" }
        if {[regexp -nocase {^\s*\.ends} $line]} { return [list $ports $parameters $lines] }
        lappend lines $line
    }
    error "no complete $cell subcircuit in $state(netlist)"
}

# ============================================================================
# Ring frequency
# ============================================================================
# The ring is loaded as in the loop: outbuf into one kit INVx8 and 8 fF on o1,
# the prescaler on o2. The points of one band are read in one transient from
# a uic start, with vctrl stepped up through them over 100 ps each. Every
# point is read in two windows of `window` periods at the end of its
# segment, `settle_start` after the start or `settle_step` after its step,
# and the run fails unless the two windows agree within `agree`. A band whose
# windows disagree is run again with both waits doubled, up to `settle_max`,
# and one whose segments are too short for both windows is run again longer.
#
# The off band plates start at their running level (plate_level below) and
# not at 0 V, so that the ring settles in about a nanosecond at ss instead of
# five.
#
# The 2 ps step reads the ring 0.05% slower than a 1 ps step at 7.3 GHz (the
# lock run of the loop steps 2.5 ps) and halves the cost.
proc blocks::ring_key {code vctrl} { return [format "%d %.4f" $code $vctrl] }

# Rough tuning curve at tt, only for sizing the reading windows
proc blocks::ring_prior {code vctrl} {
    return [expr {12.2e9 * 0.944 ** $code * (1.0 - 0.6 * ($vctrl - 0.20))}]
}

# Low guess of the frequency at a point from the nearest point known, on the
# same band if there is one, since a run too short for its windows is repeated
proc blocks::ring_guess {code vctrl} {
    variable rings
    set best {}
    dict for {key frequency} $rings {
        lassign $key known_code known_vctrl
        set distance [expr {abs($known_vctrl - $vctrl) + ($known_code == $code ? 0 : 1 + abs($known_code - $code))}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set scaled [expr {$frequency * [ring_prior $code $vctrl] / [ring_prior $known_code $known_vctrl]}]
            set best [list $distance $scaled [expr {$known_code == $code}]]
        }
    }
    if {$best eq ""} { return 0 }
    return [expr {([lindex $best 2] ? 0.95 : 0.9) * [lindex $best 1]}]
}

# Off plates run about 0.42 vdd above 0.95 of their ring node (0.28 to
# 0.30 V at 0.20 V of vctrl in ss and tt scratch runs)
proc blocks::plate_level {node_level} {
    variable state
    return [format %.4g [expr {0.42 * $state(vdd) + 0.95 * $node_level}]]
}

proc blocks::ring_body {points} {
    variable state
    variable window
    variable settle_start
    variable settle_step
    variable settle_max
    variable agree
    variable max_step
    variable ramp
    set half [expr {$state(vdd) / 2.0}]
    set twice [expr {2 * $window}]
    set ic [list "v(o1)=0" "v(o2)={vdd}" "v(o3)=0"]
    foreach node {o1 o2 o3} level [list 0 $state(vdd) 0] {
        foreach bit {0 1 2 3} { lappend ic "v(xvco.${node}_c$bit)=[plate_level $level]" }
    }
    set body "
vsupply vdd    0 {vdd}
vbench  vbench 0 {vdd}
vtune   vctrl  0 pwl(0 0.325 1n 0.325)
vband3  band3  0 0
vband2  band2  0 0
vband1  band1  0 0
vband0  band0  0 0
xvco    vctrl band3 band2 band1 band0 o1 o2 o3 vdd vdd 0 vco
xoutbuf o1 clk_out vdd 0 outbuf
xload   0 vbench clk_out load_out INVx8_ASAP7_75t_R
cload   clk_out 0 8f
xpre    o2 0 pre_out vdd 0 prescaler
cpre    pre_out 0 1f
.ic [join $ic]
.option method=trap
.control
"
    # points by band, vctrl ascending
    set bands {}
    set index 0
    set most 0
    foreach point $points {
        lassign $point code vctrl guess
        dict lappend bands $code [list $vctrl $guess $index]
        set most [expr {max($most, [llength [dict get $bands $code]])}]
        incr index
    }

    # Every vector that must outlive a transient is made before the first
    # one, because `destroy all` removes those made in its plot.
    append body "let half = $half\nlet scale = 1.45\n"
    foreach name {newscale unsettled done retried maxstep wait_start wait_step stop minstep} {
        append body "let $name = 0\n"
    }
    for {set j 0} {$j < $most} {incr j} { append body "let ramp_$j = 0\nlet hold_$j = 0\n" }
    for {set j 0} {$j < $index} {incr j} { append body "let freq_$j = 0\nlet spread_$j = 0\nlet coupling_$j = 0\n" }
    foreach code [lsort -integer [dict keys $bands]] {
        set group [lsort -real -index 0 [dict get $bands $code]]
        set count [llength $group]
        set where "code $code"
        foreach level [bits $code 4] bit {3 2 1 0} {
            append body "alter vband$bit dc = $level\n"
        }
        # one element more, since a vector of one is a scalar that cannot be indexed
        set size [expr {$count + 1}]
        append body "let bound = vector($size)\nlet prior = vector($size)\nlet opening = vector($size)\nlet closing = vector($size)\n"
        set j 0
        foreach entry $group {
            lassign $entry vctrl guess
            append body "let prior\[$j\] = [expr {1.0 / [ring_prior $code $vctrl]}]\n"
            if {$guess > 0} {
                append body "let bound\[$j\] = [expr {1.0 / $guess}]\n"
            } else {
                append body "let bound\[$j\] = prior\[$j\] * scale\n"
            }
            incr j
        }

        # the schedule: segment j holds its vctrl from opening[j] less its
        # wait to closing[j], and the ramp to the next level follows
        set pwl "0 [lindex $group 0 0]"
        set schedule ""
        set j 0
        foreach entry $group {
            set vctrl [lindex $entry 0]
            if {$j == 0} {
                append schedule "  let opening\[0\] = wait_start\n"
            } else {
                append schedule "  let opening\[$j\] = closing\[[expr {$j - 1}]\] + $ramp + wait_step\n"
                append schedule "  let ramp_$j = closing\[[expr {$j - 1}]\] + $ramp\n"
                append pwl " \$&ramp_$j $vctrl"
            }
            append schedule "  let closing\[$j\] = opening\[$j\] + [expr {$twice + 2}] * bound\[$j\]\n  let hold_$j = closing\[$j\]\n"
            append pwl " \$&hold_$j $vctrl"
            incr j
        }
        append body "let wait_start = $settle_start
let wait_step = $settle_step
let maxstep = $max_step
let retried = 0
let done = 0
while done = 0
$schedule  let stop = closing\[[expr {$count - 1}]\]
  alter @vtune\[pwl\] = \[ $pwl \]
  let minstep = maxstep / 2
  tran \$&minstep \$&stop 0 \$&maxstep uic
  let last = time\[length(time) - 1\]
  if last < stop * 0.9999
    if retried > 0
      echo \"Error: transient stopped short at \$&last s of \$&stop s at $where\"
      quit 1
    end
    echo \"$where: transient stopped at \$&last s, run again with a 1 ps step\"
    let retried = 1
    let maxstep = 1e-12
    destroy all
    continue
  end
  let done = 1
  let unsettled = 0
  let newscale = 0
"
        set j 0
        foreach entry $group {
            lassign $entry vctrl guess index
            set where "code $code, vctrl $vctrl V"
            append body "  let limit = closing\[$j\]
  let tb2 = -1
  meas tran tb2 when v(o1)=\$&half rise=LAST to=\$&limit
  if tb2 < opening\[$j\]
    echo \"Error: no oscillation at $where\"
    quit 1
  end
  let limit = tb2 - 1e-12
  let tpen = -1
  meas tran tpen when v(o1)=\$&half rise=LAST to=\$&limit
  let period = tb2 - tpen
  if period * 1.04 / prior\[$j\] > newscale
    let newscale = period * 1.04 / prior\[$j\]
  end
  if tb2 - [expr {$twice + 0.5}] * period < opening\[$j\]
    let bound\[$j\] = period * 1.05
    let done = 0
  else
    let limit = tb2 - [expr {$window - 0.5}] * period
    let tb1 = -1
    meas tran tb1 when v(o1)=\$&half rise=LAST to=\$&limit
    let limit = tb1 - [expr {$window - 0.5}] * period
    let ta1 = -1
    meas tran ta1 when v(o1)=\$&half rise=LAST to=\$&limit
    let fa = $window / (tb1 - ta1)
    let freq_$index = $window / (tb2 - tb1)
    let spread_$index = abs(fa - freq_$index) / freq_$index
    meas tran mean_a avg v(xoutbuf.a) from=\$&tb1 to=\$&tb2
    meas tran mean_o1 avg v(o1) from=\$&tb1 to=\$&tb2
    let coupling_$index = mean_a - mean_o1
    if spread_$index > $agree
      let unsettled = 1
    end
  end
"
            incr j
        }
        append body "  destroy all
  if done = 1
    if unsettled = 1
      let done = 0
      let wait_start = wait_start * 2
      let wait_step = wait_step * 2
      if wait_step > $settle_max
        echo \"Error: ring not settled at code $code after waits of \$&wait_start and \$&wait_step s\"
        quit 1
      end
    end
  end
end
let scale = newscale
"
        foreach entry $group {
            set index [lindex $entry 2]
            append body "echo \"@ freq_$index = \$&freq_$index\"\necho \"@ spread_$index = \$&spread_$index\"\n"
            append body "echo \"@ coupling_$index = \$&coupling_$index\"\n"
            append body "echo \"@ wait_$index = \$&wait_step\"\necho \"@ stop_$index = \$&stop\"\n"
        }
    }
    # A transient that ngspice aborts on a step too small at its very stop time
    # has all its data (the checks above read the time reached), but ngspice,
    # left to the end of its batch run, then reports an incomplete netlist and
    # exits with 1 (the band of code 15 at ss, doc/notes/model-bands-deck-exit.md).
    # The deck therefore ends with its own quit after the last line.
    append body "[complete]\nquit\n.endc\n"
    return $body
}
# Frequencies of a list of {code vctrl} points, measured in one run; points
# already known are not run again.
proc blocks::ring {name points} {
    variable rings
    variable couplings
    variable state
    set wanted {}
    set seen {}
    foreach point $points {
        lassign $point code vctrl
        if {![string is integer -strict $code] || $code < 0 || $code > 15} { error "band code '$code' is not 0 to 15" }
        number $vctrl "vctrl of band $code"
        if {$vctrl <= 0 || $vctrl >= $state(vdd)} { error "vctrl $vctrl V is outside the supply" }
        set key [ring_key $code $vctrl]
        if {[dict exists $rings $key] || [dict exists $seen $key]} continue
        dict set seen $key 1
        lappend wanted [list $code $vctrl [ring_guess $code $vctrl]]
    }
    # A transient that stops on a step too small exactly at its stop time has
    # all its data; the deck checks the time reached after every run and runs
    # again with a finer step, or fails, when it stopped short.
    if {[llength $wanted]} {
        set found [run_deck $name [ring_body $wanted] {timestep too small|tran simulation\(s\) aborted}]
        set index 0
        foreach point $wanted {
            lassign $point code vctrl
            set frequency [need $found freq_$index]
            if {$frequency <= 0} { error "ring at code $code, vctrl $vctrl V gave $frequency Hz" }
            dict set rings [ring_key $code $vctrl] $frequency
            dict set couplings [ring_key $code $vctrl] [need $found coupling_$index]
            say [format "ring code %2d at %.4f V: %.6g GHz (windows %.2g apart, %.3g ns wait, %.3g ns run)" \
                     $code $vctrl [expr {$frequency / 1e9}] [need $found spread_$index] \
                     [expr {[need $found wait_$index] * 1e9}] [expr {[need $found stop_$index] * 1e9}]]
            incr index
        }
    }
    set result {}
    foreach point $points {
        lassign $point code vctrl
        lappend result [dict get $rings [ring_key $code $vctrl]]
    }
    return $result
}

# Mean voltage across the output buffer's coupling capacitor (its slicer node
# less o1) at the measured point of the band nearest vctrl, so that a deck
# can start the capacitor at its running charge
proc blocks::coupling {code vctrl} {
    variable couplings
    set best {}
    dict for {key value} $couplings {
        lassign $key known_code known_vctrl
        if {$known_code != $code} continue
        set distance [expr {abs($known_vctrl - $vctrl)}]
        if {$best eq "" || $distance < [lindex $best 0]} { set best [list $distance $value] }
    }
    if {$best eq ""} { error "no ring run on band $code gave the buffer's coupling" }
    return [lindex $best 1]
}

proc blocks::frequency {code vctrl} {
    variable rings
    set key [ring_key $code $vctrl]
    if {![dict exists $rings $key]} { error "ring at code $code, vctrl $vctrl V was not measured" }
    return [dict get $rings $key]
}

# ============================================================================
# Band search, trim and lock point
# ============================================================================
proc blocks::target {channel} {
    variable fref
    return [expr {(28 + $channel) * $fref}]
}

# Band search as the controller makes it, on predicted counts: the channels
# are searched side by side, so each step is one ring run of the codes that
# any channel still needs.
proc blocks::band_search {channels} {
    variable vcal_mid
    variable rings
    variable fref
    set ratios {}
    foreach channel $channels { lappend ratios --n [expr {28 + $channel}] }
    for {set step 0} {$step < 8} {incr step} {
        set points {}
        dict for {key frequency} $rings {
            lassign $key code vctrl
            if {abs($vctrl - $vcal_mid) < 1e-6} { lappend points "$code:$frequency" }
        }
        set found [python -m mazclk.calib --fref $fref search {*}$ratios {*}$points]
        set wanted {}
        foreach channel $channels {
            set name next_[expr {28 + $channel}]
            if {[dict exists $found $name]} { lappend wanted [list [expr {int([dict get $found $name])}] $vcal_mid] }
        }
        if {![llength $wanted]} break
        ring search$step $wanted
    }
    if {[llength $wanted]} { error "band search did not end" }
    set result {}
    foreach channel $channels {
        set n [expr {28 + $channel}]
        set band [expr {int([need $found band_$n])}]
        dict set result $channel band $band
        dict set result $channel count_mid [expr {int([need $found count_${n}_$band])}]
        say "channel $channel: band $band, 32-cycle count [dict get $result $channel count_mid] at $vcal_mid V"
    }
    return $result
}

# Trim law on the counts that the ring predicts at vcal_lo and vcal_hi
proc blocks::trim {calibration} {
    variable vcal_lo
    variable vcal_hi
    variable fref
    set points {}
    dict for {channel entry} $calibration {
        set band [dict get $entry band]
        lappend points [list $band $vcal_lo] [list $band $vcal_hi]
    }
    ring trim $points
    set requests {}
    dict for {channel entry} $calibration {
        set band [dict get $entry band]
        lappend requests "[expr {28 + $channel}]:[frequency $band $vcal_lo]:[frequency $band $vcal_hi]"
    }
    set found [python -m mazclk.calib --fref $fref trim {*}$requests]
    dict for {channel entry} $calibration {
        set n [expr {28 + $channel}]
        foreach name {count_lo count_hi delta code reach_lo reach_hi trim_ok} {
            dict set calibration $channel $name [expr {int([need $found ${name}_$n])}]
        }
        set entry [dict get $calibration $channel]
        say [format "channel %d: counts %d at %.4f V and %d at %.4f V, difference %d, trim code %d, reach %d to %d, %s" \
                 $channel [dict get $entry count_lo] $vcal_lo [dict get $entry count_hi] $vcal_hi \
                 [dict get $entry delta] [dict get $entry code] [dict get $entry reach_lo] \
                 [dict get $entry reach_hi] [expr {[dict get $entry trim_ok] ? "passes" : "fails"}]]
    }
    return $calibration
}

# vctrl at which a band reaches f, from the points known on that band
proc blocks::interpolate {band f} {
    variable rings
    set curve {}
    dict for {key frequency} $rings {
        lassign $key code vctrl
        if {$code == $band} { lappend curve [list $vctrl $frequency] }
    }
    set curve [lsort -real -index 0 $curve]
    if {[llength $curve] < 2} { error "band $band has fewer than two points" }
    set last [expr {[llength $curve] - 2}]
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $curve $index] v0 f0
        lassign [lindex $curve [expr {$index + 1}]] v1 f1
        if {$f1 >= $f0} { error "band $band does not fall from $v0 to $v1 V ($f0, $f1 Hz)" }
        if {($f0 - $f) * ($f1 - $f) <= 0 || ($index == 0 && $f > $f0) || ($index == $last && $f < $f1)} {
            return [expr {$v0 + ($f - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        }
    }
    error "no segment of band $band brackets [expr {$f / 1e9}] GHz"
}

# Ring frequency of a band at vctrl from its nearest known points, for sizing runs
proc blocks::estimate {band vctrl} {
    variable rings
    set curve {}
    dict for {key frequency} $rings {
        lassign $key code known
        if {$code == $band} { lappend curve [list [expr {abs($known - $vctrl)}] $known $frequency] }
    }
    if {[llength $curve] == 0} { return [lindex [ring estimate [list [list $band $vctrl]]] 0] }
    if {[llength $curve] == 1} { return [lindex $curve 0 2] }
    lassign [lsort -real -index 0 $curve] near far
    lassign $near - v0 f0
    lassign $far - v1 f1
    return [expr {$f0 + ($vctrl - $v0) * ($f1 - $f0) / ($v1 - $v0)}]
}

# Lock vctrl and Kvco of {band channel} pairs: the slope of a pair of points
# that brackets the target, placed from the band's points known so far, with
# every pair of a round in one ring run named prefix0, prefix1 and so on
proc blocks::slope_locks {pairs prefix} {
    variable slope_step
    variable state
    set step $slope_step
    set result {}
    set open $pairs
    for {set round 0} {$round < 3 && [llength $open]} {incr round} {
        set centres {}
        set points {}
        foreach pair $open {
            lassign $pair band channel
            set centre [interpolate $band [target $channel]]
            set centre [expr {round($centre / 0.0005) * 0.0005}]
            set centre [expr {min(max($centre, $step + 0.01), $state(vdd) - $step - 0.01)}]
            dict set centres $pair $centre
            lappend points [list $band [expr {$centre - $step}]] [list $band [expr {$centre + $step}]]
        }
        ring $prefix$round $points

        set still {}
        foreach pair $open {
            lassign $pair band channel
            set centre [dict get $centres $pair]
            set v0 [expr {$centre - $step}]
            set v1 [expr {$centre + $step}]
            set f0 [frequency $band $v0]
            set f1 [frequency $band $v1]
            set f [target $channel]
            if {($f0 - $f) * ($f1 - $f) > 0} { lappend still $pair; continue }
            set kvco [expr {($f1 - $f0) / ($v1 - $v0)}]
            if {$kvco >= 0} { error "Kvco of band $band at $centre V is not negative ($kvco Hz/V)" }
            dict set result $pair [dict create vlock [expr {$v0 + ($f - $f0) / $kvco}] kvco $kvco]
        }
        set open $still
    }
    if {[llength $open]} { error "no lock point found for band and channel [join $open {, }]" }
    return $result
}

# Lock vctrl and Kvco of each channel on its calibrated band
proc blocks::lock_points {calibration} {
    set pairs {}
    dict for {channel entry} $calibration { lappend pairs [list [dict get $entry band] $channel] }
    set found [slope_locks $pairs slope]
    foreach pair $pairs {
        lassign $pair band channel
        set lock [dict get $found $pair]
        dict set calibration $channel vlock [dict get $lock vlock]
        dict set calibration $channel kvco [dict get $lock kvco]
        say [format "channel %d: lock vctrl %.4f V on band %d, Kvco %.4g GHz/V" \
                 $channel [dict get $lock vlock] $band [expr {[dict get $lock kvco] / 1e9}]]
    }
    return $calibration
}

# Band, trim code, lock vctrl and Kvco of each channel
proc blocks::calibrate {channels} {
    ladder
    set calibration [band_search $channels]
    set calibration [trim $calibration]
    return [lock_points $calibration]
}

# ============================================================================
# Pump
# ============================================================================
# ============================================================================
# Lock points in reach
# ============================================================================
# Every {band channel code} that calibration or a channel write can set. A
# write keeps the band while the target lies in the reach of the kept counts
# scaled to the new divide ratio, and sets the law's code on them, clamped. A
# flagged channel is never released, so no write starts from it. Each point
# holds written (1 if no cold calibration sets it) and from (the channels
# whose writes reach it).
proc blocks::reach {calibration channels} {
    variable fref
    set points {}
    foreach channel $channels {
        set entry [dict get $calibration $channel]
        dict set points [list [dict get $entry band] $channel [dict get $entry code]] [dict create written 0 from {}]
    }
    set writes {}
    set requests {}
    foreach channel $channels {
        set entry [dict get $calibration $channel]
        if {![dict get $entry trim_ok]} continue
        foreach other $channels {
            if {$other == $channel} continue
            lappend writes [list [dict get $entry band] $channel $other]
            lappend requests [join [list [expr {28 + $channel}] [expr {28 + $other}] \
                                        [dict get $entry count_lo] [dict get $entry count_hi]] :]
        }
    }
    set found {}
    if {[llength $requests]} {
        set found [python -m mazclk.calib --fref $fref rescale {*}$requests]
    }
    set index 0
    foreach write $writes {
        lassign $write band source destination
        set kept [expr {int([need $found kept_$index])}]
        set code [expr {int([need $found code_$index])}]
        set raw [expr {[dict exists $found code_raw_$index] ? int([dict get $found code_raw_$index]) : "none"}]
        say [format "write on band %d from channel %d to %d: counts %d and %d, code %d (law %s), reach %d to %d, %s" \
                 $band $source $destination [expr {int([need $found count_lo_$index])}] \
                 [expr {int([need $found count_hi_$index])}] $code $raw \
                 [expr {int([need $found reach_lo_$index])}] \
                 [expr {int([need $found reach_hi_$index])}] \
                 [expr {$kept ? "band kept" : "calibration restarts"}]]
        if {$kept} {
            set key [list $band $destination $code]
            if {![dict exists $points $key]} { dict set points $key [dict create written 1 from {}] }
            dict set points $key from [concat [dict get $points $key from] $source]
        }
        incr index
    }
    return $points
}

# {band channel} pairs of the points that no cold channel shares
proc blocks::written_pairs {points calibration channels} {
    set cold {}
    foreach channel $channels {
        dict set cold [list [dict get $calibration $channel band] $channel] $channel
    }
    set pairs {}
    foreach key [dict keys $points] {
        set pair [lrange $key 0 1]
        if {![dict exists $cold $pair] && $pair ni $pairs} { lappend pairs $pair }
    }
    return $pairs
}

# Lock vctrl and Kvco of written {band channel} pairs, from their own ring runs
proc blocks::pair_locks {pairs} {
    set result [slope_locks $pairs reach]
    foreach pair $pairs {
        lassign $pair band channel
        set lock [dict get $result $pair]
        say [format "band %d at channel %d: lock vctrl %.4f V, Kvco %.4g GHz/V" \
                 $band $channel [dict get $lock vlock] [expr {[dict get $lock kvco] / 1e9}]]
    }
    return $result
}

# Lock vctrl and Kvco of every {band channel} pair of the points: the cold
# channels' from calibration, the written pairs' from their own ring runs
proc blocks::reach_locks {points calibration channels} {
    set locks [pair_locks [written_pairs $points $calibration $channels]]
    foreach channel $channels {
        set entry [dict get $calibration $channel]
        dict set locks [list [dict get $entry band] $channel] \
            [dict create vlock [dict get $entry vlock] kvco [dict get $entry kvco]]
    }
    return $locks
}

proc blocks::pump_body {} {
    return "
vsupply vdd 0 {vdd}
vpump   out 0 0.325
vup     up  0 0
vupb    upb 0 {vdd}
vdn     dn  0 0
vdnb    dnb 0 {vdd}
vtrim4  trim4 0 0
vtrim3  trim3 0 0
vtrim2  trim2 0 0
vtrim1  trim1 0 0
vtrim0  trim0 0 0
xbias   vdd iref vcal_lo vcal_mid vcal_hi tap_lo tap_hi vdd 0 cpbias
xcp     up upb dn dnb trim4 trim3 trim2 trim1 trim0 0 0 iref vcal_lo vcal_mid vcal_hi out c1 vdd 0 cp cwire=0.30f
xlpf    out c1 lpf_out 0 lpf
.nodeset v(iref)=0.3 v(xbias.ag)=0.45
.option rshunt=1e12
"
}

# Calibration ladder of cpbias at the corner, from the pump's idle operating
# point. The forced levels take its values to 0.1 mV, so that the ring points
# read at them keep their keys.
proc blocks::ladder {} {
    variable state
    variable vcal_lo
    variable vcal_mid
    variable vcal_hi
    if {[info exists state(ladder)]} { return $state(ladder) }
    set body "[pump_body].option rshunt=1e10\n.control\n[pump_switch idle]op\n"
    foreach node {vcal_lo vcal_mid vcal_hi} {
        append body "let level = v($node)\necho \"@ $node = \$&level\"\n"
    }
    append body "[complete]\n.endc\n"
    set found [run_deck ladder $body]
    set levels {}
    foreach node {vcal_lo vcal_mid vcal_hi} {
        lappend levels [expr {round([need $found $node] * 1e4) / 1e4}]
    }
    lassign $levels lo mid hi
    if {!(0 < $lo && $lo < $mid && $mid < $hi && $hi < $state(vdd))} {
        error "calibration ladder $levels V is not ordered inside the supply"
    }
    lassign $levels vcal_lo vcal_mid vcal_hi
    set state(ladder) $levels
    say [format "calibration ladder: %.4f, %.4f and %.4f V (%.2f, %.2f and %.2f of vdd in 28ths)" $lo $mid $hi \
             [expr {28 * $lo / $state(vdd)}] [expr {28 * $mid / $state(vdd)}] [expr {28 * $hi / $state(vdd)}]]
    return $levels
}

proc blocks::pump_switch {mode} {
    variable state
    set high $state(vdd)
    switch -- $mode {
        idle   { set levels [list 0 $high 0 $high] }
        sink   { set levels [list $high 0 0 $high] }
        source { set levels [list 0 $high $high 0] }
    }
    set text ""
    foreach source {vup vupb vdn vdnb} level $levels { append text "alter $source dc = $level\n" }
    return $text
}

# DC pump currents at {code vctrl} points: up (sink), down (source) and idle
# The shunt lets the operating point of code 16 converge as a source at
# 0.305 V, where gmin and source stepping both fail without it at tt.
proc blocks::pump {name points} {
    set body "[pump_body].option rshunt=1e10\n.control\n"
    set index 0
    foreach point $points {
        lassign $point code vctrl
        foreach level [bits $code 5] bit {4 3 2 1 0} { append body "alter vtrim$bit dc = $level\n" }
        append body "alter vpump dc = $vctrl\n"
        foreach mode {idle sink source} sign {-1 -1 1} {
            append body "[pump_switch $mode]op\nlet current = $sign * i(vpump)\necho \"@ ${mode}_$index = \$&current\"\n"
        }
        incr index
    }
    append body "[complete]\n.endc\n"
    # a deck with a shunt on every node: gmin stepping can warn on its way to
    # an operating point that converges (ss_cold and ff_passive_high)
    set found [run_deck $name $body {^warning: singular matrix}]

    set result {}
    set index 0
    foreach point $points {
        lassign $point code vctrl
        set idle [need $found idle_$index]
        set up [expr {[need $found sink_$index] - $idle}]
        set down [expr {[need $found source_$index] + $idle}]
        if {$up <= 0 || $down <= 0} { error "pump at code $code, $vctrl V has the wrong sign: up $up, down $down" }
        dict set result $point [dict create up $up down $down idle $idle icp [expr {($up + $down) / 2.0}]]
        say [format "pump code %2d at %.4f V: up %.4g uA, down %.4g uA, idle %.3g nA" $code $vctrl \
                 [expr {$up * 1e6}] [expr {$down * 1e6}] [expr {$idle * 1e9}]]
        incr index
    }
    return $result
}

# Output compliance: the output voltages toward each rail at which the up
# and down currents have fallen to half of their value at vcal_mid.
proc blocks::compliance {code} {
    variable state
    variable vcal_mid
    set step 0.005
    set body "[pump_body].option rshunt=1e10\n.control\n"
    foreach level [bits $code 5] bit {4 3 2 1 0} { append body "alter vtrim$bit dc = $level\n" }
    foreach mode {idle sink source} {
        append body "[pump_switch $mode]dc vpump 0 $state(vdd) $step\nlet $mode = i(vpump)\n"
    }
    append body "let sinking = dc1.idle - dc2.sink
let sourcing = dc3.source - dc1.idle
set wr_singlescale
option numdgt=10
wrdata compliance.dat sinking sourcing
[complete]
.endc
"
    # At ff the operating point of the second sweep warns of a singular matrix
    # on its way through gmin stepping; every point of the sweep is checked.
    run_deck compliance $body {^warning: singular matrix}
    set table {}
    foreach line [split [read_text [file join $state(dir) compliance.dat]] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3} { error "compliance.dat: garbled line '$line'" }
        foreach value $line { number $value "compliance.dat" }
        lappend table $line
    }
    set expected [expr {int(round($state(vdd) / $step)) + 1}]
    if {[llength $table] < $expected} { error "compliance sweep has [llength $table] of $expected points" }

    set mid [expr {int(round($vcal_mid / $step))}]
    set result {}
    foreach column {1 2} name {vrail_lo vrail_hi} direction {-1 1} {
        set level [expr {[lindex $table $mid $column] / 2.0}]
        if {$level <= 0} { error "pump current at $vcal_mid V is not positive" }
        set rail ""
        for {set index $mid} {$index > 0 && $index < [llength $table] - 1} {incr index $direction} {
            set next [expr {$index + $direction}]
            set i0 [lindex $table $index $column]
            set i1 [lindex $table $next $column]
            if {$i1 < $level} {
                set v0 [lindex $table $index 0]
                set v1 [lindex $table $next 0]
                set rail [expr {$v0 + ($level - $i0) * ($v1 - $v0) / ($i1 - $i0)}]
                break
            }
        }
        if {$rail eq ""} { error "pump current at code $code never falls to half toward the [expr {$direction < 0 ? "ground" : "supply"}] rail" }
        dict set result $name $rail
    }
    say [format "pump code %d compliance: half current at %.4f V and %.4f V" $code \
             [dict get $result vrail_lo] [dict get $result vrail_hi]]
    return $result
}

# Idle operating point of one pump, bias and filter at a code and vctrl, as
# "node value" pairs named as in pump_body
proc blocks::pump_state {code vctrl} {
    variable state
    set body "[pump_body].control\n"
    foreach level [bits $code 5] bit {4 3 2 1 0} { append body "alter vtrim$bit dc = $level\n" }
    append body "alter vpump dc = $vctrl\n[pump_switch idle]op\nwrnodev pump_nodes.ic\n[complete]\n.endc\n"
    run_deck pump_state $body
    set nodes {}
    foreach line [split [read_text [file join $state(dir) pump_nodes.ic]] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
        if {![regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value]} { error "pump_nodes.ic: garbled line '$line'" }
        lappend nodes $node [number $value "pump_nodes.ic"]
    }
    if {[llength $nodes] < 40} { error "the pump operating point gave only [expr {[llength $nodes] / 2}] nodes" }
    return $nodes
}

# ============================================================================
# Detector and pump together
# ============================================================================
# Every offset is one copy of pfd, cp and cpbias, driven through kit-inverter
# buffers, with its output free on the lpf and the vco input capacitance, as
# the loop has it. The charge of the last reference cycle is read from the
# voltages of the filter's capacitors, wire loads included. The offset is the
# delay of the feedback edge after the reference edge, so a positive offset
# asserts UP, which sinks and lowers vctrl.
#
# With held set, each offset also gets a copy whose output is held at vctrl by
# an ideal source, whose charge is the source's. The held output keeps the
# switch-side node of the on current source still, so it reads about a fifth
# more charge than the filter takes (doc/notes/cp-switch-node-charge.md). Only
# the free slope is the loop's gain.
#
# Every node of every copy starts where one copy stands after its own initial
# operating point (detector reset, pump at its idle point), because the
# operating point of all copies from a partial .ic took 60 s of gmin stepping
# at tt. Steps above 5 ps stop the run at the first edge with a time step too
# small inside the kit inverter.
proc blocks::detector_copy {index offset vctrl cin held} {
    variable fref
    set period [expr {1.0 / $fref}]
    set first 0.5e-9
    set width [expr {$period / 2 - 20e-12}]
    set delay [expr {$first + $offset * 1e-12}]
    set text "
vref$index refsrc$index 0 pulse(0 {vdd} $first 20p 20p $width $period)
xrefa$index 0 vbench refsrc$index refb$index INVx2_ASAP7_75t_R
xrefb$index 0 vbench refb$index ref$index INVx2_ASAP7_75t_R
vfb$index fbsrc$index 0 pulse(0 {vdd} $delay 20p 20p $width $period)
xfba$index 0 vbench fbsrc$index fbb$index INVx2_ASAP7_75t_R
xfbb$index 0 vbench fbb$index fb$index INVx2_ASAP7_75t_R
xpfd$index ref$index fb$index up$index upb$index dn$index dnb$index vdd 0 pfd cwire=0.30f
xbias$index vdd iref$index lo$index mid$index hi$index tlo$index thi$index vdd 0 cpbias
xcp$index up$index upb$index dn$index dnb$index trim4 trim3 trim2 trim1 trim0 0 0
+ iref$index lo$index mid$index hi$index out$index c1$index vdd 0 cp cwire=0.30f
xlpf$index out$index c1$index filt$index 0 lpf
"
    if {$held} {
        append text "vhold$index out$index 0 $vctrl\n"
    } else {
        append text "cvco$index filt$index 0 [format %.6g $cin]\n"
    }
    return $text
}

# least-squares slope of charge against offset, and the charge at zero offset
proc blocks::charge_slope {offsets charges} {
    set count [llength $offsets]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set zero ""
    foreach offset $offsets y $charges {
        set x [expr {$offset * 1e-12}]
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
        if {$offset == 0} { set zero $y }
    }
    if {$zero eq ""} { error "the detector offsets hold no zero" }
    return [list [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}] $zero]
}

# slope of the chord between the charges at +span and -span
proc blocks::chord_slope {offsets charges span} {
    set plus [lsearch -exact $offsets $span]
    set minus [lsearch -exact $offsets [expr {-$span}]]
    if {$plus < 0 || $minus < 0} { error "the detector offsets hold no pair at +/-$span ps" }
    return [expr {([lindex $charges $plus] - [lindex $charges $minus]) / (2 * $span * 1e-12)}]
}

proc blocks::detector {code vctrl cin {held 0}} {
    variable offsets_ps
    variable ref_cycles
    variable pump_step
    variable state
    if {!($cin > 0 && $cin < 1e-12)} { error "vco input capacitance $cin F is not between 0 and 1 pF" }
    set period [expr {1.0 / $blocks::fref}]
    set first 0.5e-9
    set stop [expr {$first + ($ref_cycles - 0.5) * $period}]
    set from [expr {$stop - $period}]
    set last_edge [expr {$first + ($ref_cycles - 1) * $period}]
    set trims [bits $code 5]
    set filter [filter]
    set count [llength $offsets_ps]

    set body "
vsupply vdd    0 {vdd}
vbench  vbench 0 {vdd}
vtrim4  trim4  0 [lindex $trims 0]
vtrim3  trim3  0 [lindex $trims 1]
vtrim2  trim2  0 [lindex $trims 2]
vtrim1  trim1  0 [lindex $trims 3]
vtrim0  trim0  0 [lindex $trims 4]
"
    # free copies take 0 to count-1, held copies count to 2 count-1
    set copies ""
    set index 0
    foreach offset $offsets_ps {
        append copies [detector_copy $index $offset $vctrl $cin 0]
        if {$index == 0} { set single "$body$copies" }
        incr index
    }
    if {$held} {
        foreach offset $offsets_ps {
            append copies [detector_copy $index $offset $vctrl $cin 1]
            incr index
        }
    }
    append body $copies

    # The state of one free copy just after its initial operating point, with
    # the detector reset, the pump at its own operating point and the filter
    # at vctrl, is the start of every copy, so that the run's own operating
    # point holds every node.
    set guess {}
    foreach node {up_x up_y dn_x dn_y} { lappend guess "v(xpfd0.$node)={vdd}" }
    foreach node {up_a dn_a rst} { lappend guess "v(xpfd0.$node)=0" }
    foreach {node value} [pump_state $code $vctrl] {
        switch -glob -- $node {
            xcp.* - xbias.* - xlpf.* {
                set parts [split $node .]
                set node [join [lreplace $parts 0 0 "[lindex $parts 0]0"] .]
            }
            iref - c1 - out { set node ${node}0 }
            vcal_lo  { set node lo0 }
            vcal_mid { set node mid0 }
            vcal_hi  { set node hi0 }
            lpf_out  { set node filt0 }
            default  { continue }
        }
        lappend guess "v($node)=$value"
    }
    set half [expr {$state(vdd) / 2.0}]
    append single ".ic [join $guess]\n.option method=trap rshunt=1e10\n.control\ntran 0.01p 0.02p\nwrnodev detector_nodes.ic\n"
    append single "let level = v(up0)\[0\]\necho \"@ up = \$&level\"\nlet level = v(dn0)\[0\]\necho \"@ dn = \$&level\"\n[complete]\n.endc\n"
    # rshunt's gmin stepping can warn of a singular matrix on its way to an
    # operating point that converges (doc/notes/pfd-output-drivers.md)
    set found [run_deck detector_state $single {^warning: singular matrix}]
    if {[need $found up] > $half || [need $found dn] > $half} { error "the detector's operating point is not reset" }

    # every node of every copy starts there
    set names {refsrc refb ref fbsrc fbb fb up upb dn dnb iref lo mid hi out c1 filt
               xrefa xrefb xfba xfbb xpfd xbias xcp xlpf}
    set nodes {}
    foreach line [split [read_text [file join $state(dir) detector_nodes.ic]] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
        if {![regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value]} { error "detector_nodes.ic: garbled line '$line'" }
        set top [lindex [split $node .] 0]
        if {[string index $top end] ne "0" || [string range $top 0 end-1] ni $names} continue
        lappend nodes [string range $top 0 end-1] [string range $node [string length $top] end] [number $value "detector_nodes.ic"]
    }
    if {[llength $nodes] < 3 * 100} { error "the detector operating point gave only [expr {[llength $nodes] / 3}] nodes" }
    set lines {}
    for {set index 0} {$index < ($held ? 2 : 1) * $count} {incr index} {
        foreach {base rest value} $nodes { lappend lines "+ v($base$index$rest)=$value" }
    }
    append body ".ic\n[join $lines \n]\n"
    append body ".option method=trap rshunt=1e10\n.control\ntran 1p $stop 0 $pump_step\n[reached $stop]\n"

    # The loop's phase error is read between the ref and fdiv nodes at half
    # the supply, so each free copy's offset is read there too. The pfd's two
    # inputs load their buffers unequally, which puts the fb node a few ps
    # late at a zero offset of the sources.
    for {set index 0} {$index < $count} {incr index} {
        foreach signal {ref fb} {
            append body "meas tran t$signal$index when v($signal$index)=$half rise=1 from=[expr {$from - 100e-12}]
echo \"@ t${signal}_$index = \$&t$signal$index\"\n"
        }
    }

    # free copies: capacitor voltages at both ends of the cycle
    for {set index 0} {$index < $count} {incr index} {
        foreach node {out c1 filt} {
            foreach {end at} [list from $from stop $stop] {
                append body "meas tran $node${index}_$end find v($node$index) at=$at\necho \"@ ${node}_${index}_$end = \$&$node${index}_$end\"\n"
            }
        }
    }
    if {$held} {
        for {set index $count} {$index < 2 * $count} {incr index} {
            append body "meas tran charge$index integ i(vhold$index) from=$from to=$stop\necho \"@ charge_$index = \$&charge$index\"\n"
        }
    }
    set zero [lsearch -exact $offsets_ps 0]
    foreach signal {up dn} {
        foreach edge {rise fall} {
            append body "meas tran $signal$edge when v($signal$zero)=$half $edge=1 from=$from
echo \"@ ${signal}_$edge = \$&$signal$edge\"\n"
        }
    }
    append body "[complete]\n.endc\n"
    set found [run_deck detector $body]

    # charge into the filter: C2 on the pump output, C1, C3 with the vco input
    set c2 [dict get $filter c2]
    set c1 [dict get $filter c1]
    set c3 [expr {[dict get $filter c3] + $cin}]
    set charges {}
    set nodes_ps {}
    for {set index 0} {$index < $count} {incr index} {
        set charge 0.0
        foreach node {out c1 filt} capacitance [list $c2 $c1 $c3] {
            set change [expr {[need $found ${node}_${index}_stop] - [need $found ${node}_${index}_from]}]
            set charge [expr {$charge + $capacitance * $change}]
        }
        lappend charges $charge
        set skew [expr {([need $found tfb_$index] - [need $found tref_$index]) * 1e12}]
        if {abs($skew - [lindex $offsets_ps $index]) > 10} {
            error "detector copy $index: the fb node lags the ref node by $skew ps for a set offset of [lindex $offsets_ps $index] ps"
        }
        lappend nodes_ps $skew
    }
    lassign [charge_slope $offsets_ps $charges] slope -

    # charge at a zero phase error between the nodes, from the zero copy
    # along the chord of the nearest offsets
    set zero [lsearch -exact $offsets_ps 0]
    set skew [lindex $nodes_ps $zero]
    set offset [expr {[lindex $charges $zero] - [chord_slope $offsets_ps $charges 10] * $skew * 1e-12}]
    set reset [expr {min([need $found up_fall], [need $found dn_fall]) - max([need $found up_rise], [need $found dn_rise])}]
    foreach edge {up_rise up_fall dn_rise dn_fall} {
        if {[need $found $edge] < $last_edge} { error "detector $edge at [need $found $edge] s precedes the last reference edge" }
    }
    if {$reset <= 0} { error "detector reset overlap is not positive ($reset s)" }
    if {$slope >= 0} { error "the free detector slope $slope A is not negative: UP does not sink" }
    set result [dict create slope $slope offset $offset reset $reset charges $charges offsets $offsets_ps cin $cin \
                    skew [expr {$skew * 1e-12}] charge_zero [lindex $charges $zero]]
    set spans {}
    foreach span $offsets_ps {
        if {$span > 0 && [lsearch -exact $offsets_ps [expr {-$span}]] >= 0} { lappend spans $span }
    }
    foreach span $spans { dict set result chord_$span [chord_slope $offsets_ps $charges $span] }
    say "detector and pump at code $code, $vctrl V, free on the filter with [format %.4g [expr {$cin * 1e15}]] fF of vco input: charge [join [lmap q $charges {format %.4g $q}] " "] C at $offsets_ps ps"
    say "fb node after the ref node: [join [lmap x $nodes_ps {format %.2f $x}] " "] ps"
    say [format "detector slope %.4g A (charge per second of offset), offset charge %.4g C at equal nodes (%.4g C at equal sources, fb %.2f ps late), reset %.3g ps" \
             $slope $offset [lindex $charges $zero] $skew [expr {$reset * 1e12}]]
    if {$held} {
        set charges {}
        for {set index $count} {$index < 2 * $count} {incr index} { lappend charges [need $found charge_$index] }
        lassign [charge_slope $offsets_ps $charges] slope_held -
        set offset_held [expr {[lindex $charges $zero] - [chord_slope $offsets_ps $charges 10] * $skew * 1e-12}]
        dict set result slope_held $slope_held
        dict set result offset_held $offset_held
        dict set result charges_held $charges
        foreach span $spans { dict set result chord_held_$span [chord_slope $offsets_ps $charges $span] }
        say "held output: charge [join [lmap q $charges {format %.4g $q}] " "] C at $offsets_ps ps"
        say [format "held slope %.4g A, offset charge %.4g C, free over held %.3f" $slope_held $offset_held \
                 [expr {$slope / $slope_held}]]
    }
    foreach span $spans {
        set text [format "chord at +/-%d ps: free %.4g uA" $span [expr {-[dict get $result chord_$span] * 1e6}]]
        if {$held} { append text [format ", held %.4g uA" [expr {-[dict get $result chord_held_$span] * 1e6}]] }
        say $text
    }
    return $result
}

# ============================================================================
# Divider, filter and vco input
# ============================================================================
# The fdiv edge is counted back to the ring edge that caused it from two runs
# at different ring frequencies: the right edge gives the same delay in both.
proc blocks::divider {band vctrls channel} {
    variable state
    set half [expr {$state(vdd) / 2.0}]

    # the second fdiv edge comes about N + 20 ring periods after the start
    set slowest inf
    foreach vctrl $vctrls { set slowest [expr {min($slowest, [estimate $band $vctrl])}] }
    set stop [format %.4g [expr {min(10e-9, (28 + $channel + 26) / $slowest + 0.3e-9)}]]
    set body "
vsupply vdd    0 {vdd}
vbench  vbench 0 {vdd}
vtune   vctrl  0 [lindex $vctrls 0]
xvco    vctrl [rails $band 4] o1 o2 o3 vdd vdd 0 vco
xoutbuf o1 clk_out vdd 0 outbuf
xload   0 vbench clk_out load_out INVx8_ASAP7_75t_R
cload   clk_out 0 8f
xpre    o2 mc pre_out vdd 0 prescaler
xcount  pre_out [rails $channel 3] mc fdiv cal_clk vdd 0 counters
.ic v(o1)=0 v(o2)={vdd} v(o3)=0 v(fdiv)={vdd} v(pre_out)={vdd} v(xcount.ck)={vdd}
.option method=trap
.control
let k = 0
let edge = 0
"
    set run 0
    foreach vctrl $vctrls {
        append body "alter vtune dc = $vctrl
tran 1p $stop 0 2p uic
[reached $stop]
let fdiv$run = -1
meas tran fdiv$run when v(fdiv)=$half rise=2
if fdiv$run < 0
  echo \"Error: no second fdiv edge in divider run $run\"
  quit 1
end
echo \"@ fdiv_$run = \$&fdiv$run\"
let k = 0
let edge = 0
while edge < fdiv$run
  let k = k + 1
  let edge = -1
  meas tran edge when v(o2)=$half rise=\$&k
  if edge < 0
    echo \"Error: no ring edge \$&k in divider run $run\"
    quit 1
  end
  echo \"@ edge_${run}_\$&k = \$&edge\"
end
destroy all
"
        incr run
    }
    append body "[complete]\n.endc\n"
    set found [run_deck divider $body]

    # the same edge index, counted from the start, in both runs
    set best {}
    for {set k 1} {[dict exists $found edge_0_$k] && [dict exists $found edge_1_$k]} {incr k} {
        set delays {}
        foreach run {0 1} {
            lappend delays [expr {[need $found fdiv_$run] - [need $found edge_${run}_$k]}]
        }
        lassign $delays d0 d1
        if {$d0 <= 0 || $d1 <= 0} break
        set miss [expr {abs($d0 - $d1)}]
        if {$best eq "" || $miss < [lindex $best 0]} { set best [list $miss $k $d0 $d1] }
    }
    if {$best eq ""} { error "no ring edge precedes the fdiv edge" }
    lassign $best miss k d0 d1
    if {$miss > 3e-12} { error "divider delay differs by [expr {$miss * 1e12}] ps between the two runs" }
    set delay [expr {($d0 + $d1) / 2}]
    say [format "divider: fdiv follows ring edge %d by %.4g ps (runs differ by %.2g ps)" $k [expr {$delay * 1e12}] [expr {$miss * 1e12}]]
    return $delay
}

# R1, C1, C2, R3 and C3 of the lpf subcircuit, with the wire capacitors added
# to the node they load and every value evaluated at the corner.
proc blocks::spice_number {text} {
    set suffixes {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a SPICE number: '$text'"
    }
    set scale 1.0
    set suffix [string tolower $suffix]
    if {$suffix ne ""} {
        set known 0
        foreach {name factor} $suffixes {
            if {[string first $name $suffix] == 0} { set scale $factor; set known 1; break }
        }
        if {!$known} { error "unknown SPICE suffix in '$text'" }
    }
    return [expr {double($mantissa) * $scale}]
}

proc blocks::evaluate {expression parameters} {
    set text [string trim $expression]
    if {[regexp {^\{(.*)\}$} $text -> inner]} { set text $inner }
    set result ""
    while {[string length [set text [string trimleft $text]]]} {
        if {[regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?[A-Za-z]*)(.*)$} $text -> token text]} {
            append result "([spice_number $token])"
        } elseif {[regexp {^([A-Za-z_][A-Za-z_0-9]*)(.*)$} $text -> token text]} {
            set key [string tolower $token]
            if {![dict exists $parameters $key]} { error "unknown parameter '$token' in '$expression'" }
            append result "([dict get $parameters $key])"
        } elseif {[regexp {^([-+*/()])(.*)$} $text -> token text]} {
            append result $token
        } else {
            error "cannot read '$expression' near '$text'"
        }
    }
    if {$result eq ""} { error "empty value" }
    return [expr "double($result)"]
}

proc blocks::filter {} {
    variable state
    set lines {}
    set inside 0
    set ports {}
    set parameters [dict create rscale $state(rscale) cscale $state(cscale)]
    foreach line [split [read_text $state(netlist)] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+lpf\s+(.*)$} $line -> rest]} {
            set inside 1
            foreach word $rest {
                if {[regexp {^([A-Za-z_][A-Za-z_0-9]*)=(.+)$} $word -> key value]} {
                    dict set parameters [string tolower $key] [spice_number $value]
                } else {
                    lappend ports [string tolower $word]
                }
            }
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\s*\.ends} $line]} { set inside 2; break }
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[regexp {^\s*\+} $line]} { error "lpf: continuation lines are not read: '$line'" }
        lappend lines $line
    }
    if {$inside != 2} { error "no complete lpf subcircuit in $state(netlist)" }
    if {$ports ne {in c1 out vss}} { error "lpf ports are '$ports', not 'in c1 out vss'" }

    set values [dict create r1 {} r3 {} c1 0.0 c2 0.0 c3 0.0]
    foreach line $lines {
        if {![regexp {^\s*([RrCc])(\S*)\s+(\S+)\s+(\S+)\s+(.+?)\s*$} $line -> kind label a b value]} {
            error "lpf: cannot read '$line'"
        }
        set nodes [lsort [list [string tolower $a] [string tolower $b]]]
        set amount [evaluate $value $parameters]
        switch -- "[string tolower $kind] $nodes" {
            "r c1 in"   { set key r1 }
            "r in out"  { set key r3 }
            "c c1 vss"  { set key c1 }
            "c in vss"  { set key c2 }
            "c out vss" { set key c3 }
            default     { error "lpf: element '$line' is not part of the known network" }
        }
        if {[string match r* $key]} {
            if {[dict get $values $key] ne ""} { error "lpf: a second resistor for $key in '$line'" }
            dict set values $key $amount
        } else {
            dict set values $key [expr {[dict get $values $key] + $amount}]
        }
    }
    foreach key {r1 c1 c2 r3 c3} {
        set amount [dict get $values $key]
        if {$amount eq "" || $amount <= 0} { error "lpf: no $key in the netlist" }
    }
    say [format "filter at the corner: R1 %.4g k, C1 %.4g p, C2 %.4g p, R3 %.4g k, C3 %.4g f" \
             [expr {[dict get $values r1] / 1e3}] [expr {[dict get $values c1] * 1e12}] \
             [expr {[dict get $values c2] * 1e12}] [expr {[dict get $values r3] / 1e3}] \
             [expr {[dict get $values c3] * 1e15}]]
    return $values
}

# Input capacitance at vctrl with the ring running: the charge that a small
# step of vctrl draws, over whole ring cycles, less the leakage before it.
proc blocks::input_capacitance {band vctrl} {
    variable state
    variable settle
    set half [expr {$state(vdd) / 2.0}]
    set step 0.005
    set cycles 12
    set period [expr {1.0 / [estimate $band $vctrl]}]
    set at [expr {$settle + ($cycles + 2) * $period}]
    set stop [expr {$at + ($cycles + 2) * $period}]
    set body "
vsupply vdd    0 {vdd}
vbench  vbench 0 {vdd}
vtune   vctrl  0 pwl(0 $vctrl $at $vctrl [expr {$at + 20e-12}] [expr {$vctrl + $step}])
xvco    vctrl [rails $band 4] o1 o2 o3 vdd vdd 0 vco
xoutbuf o1 clk_out vdd 0 outbuf
xload   0 vbench clk_out load_out INVx8_ASAP7_75t_R
cload   clk_out 0 8f
xpre    o2 0 pre_out vdd 0 prescaler
cpre    pre_out 0 1f
.ic v(o1)=0 v(o2)={vdd} v(o3)=0
.option method=trap
.control
tran [expr {$blocks::max_step / 2}] $stop 0 $blocks::max_step uic
[reached $stop]
meas tran before when v(o1)=$half rise=LAST to=$at
let limit = before - [expr {($cycles - 0.5) * $period}]
meas tran start when v(o1)=$half rise=LAST to=\$&limit
meas tran finish when v(o1)=$half rise=LAST
meas tran leak avg i(vtune) from=\$&start to=\$&before
meas tran drawn integ i(vtune) from=\$&before to=\$&finish
let charge = leak * (finish - before) - drawn
echo \"@ charge = \$&charge\"
echo \"@ leak = \$&leak\"
[complete]
.endc
"
    set found [run_deck input $body]
    set capacitance [expr {[need $found charge] / $step}]
    if {$capacitance <= 0} { error "vco input capacitance is not positive ($capacitance F)" }
    say [format "vco input at band %d, %.4f V: %.4g fF (leakage %.3g nA)" $band $vctrl \
             [expr {$capacitance * 1e15}] [expr {[need $found leak] * 1e9}]]
    return $capacitance
}

# ============================================================================
# Fit of the behavioural loop
# ============================================================================
# CPU time of each part of the fit
proc blocks::fit_lap {part} {
    variable fit_cpu
    variable fit_clock
    set now [cpu_seconds]
    set before [expr {[dict exists $fit_cpu $part] ? [dict get $fit_cpu $part] : 0.0}]
    dict set fit_cpu $part [expr {$before + $now - $fit_clock}]
    set fit_clock $now
}

proc blocks::fit {} {
    variable state
    variable fref
    variable vcal_lo
    variable vcal_mid
    variable vcal_hi
    variable fit_cpu
    variable fit_clock
    set channel 2
    set fit_cpu {}
    set fit_clock [cpu_seconds]

    # every band at 0.20, 0.325 and 0.45 V; band search reads the codes it
    # visits at vcal_mid
    set vcal [ladder]
    fit_lap ladder
    set fit [dict create corner $state(corner) vdd $state(vdd) fref $fref f_offset 0.0 vcal $vcal]
    set grid {0.20 0.325 0.45}
    set points {}
    for {set code 0} {$code < 16} {incr code} {
        foreach vctrl $grid { lappend points [list $code $vctrl] }
    }
    ring bands $points
    fit_lap bands

    set calibration [calibrate [list $channel]]
    fit_lap calibration
    set lock [dict get $calibration $channel]
    set band [dict get $lock band]
    set code [dict get $lock code]
    set vlock [dict get $lock vlock]

    # pump and compliance
    set pump_points {}
    foreach trim [lsort -integer -unique [list 0 16 31 $code]] { lappend pump_points [list $trim $vlock] }
    set pump [pump pump $pump_points]
    set icp {}
    foreach point $pump_points { lappend icp [list [lindex $point 0] [dict get $pump $point icp]] }
    dict set fit icp $icp
    fit_lap pump
    set rails [compliance $code]
    set low [dict get $rails vrail_lo]
    set high [dict get $rails vrail_hi]
    dict set fit vrail_lo $low
    dict set fit vrail_hi $high
    fit_lap compliance

    # the lock band down to the rails, every 50 mV where no point lies within 20 mV
    variable rings
    set known {}
    dict for {key frequency} $rings {
        lassign $key code_key vctrl
        if {$code_key == $band} { lappend known $vctrl }
    }
    set extra {}
    foreach vctrl [list $low 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 $high] {
        set vctrl [expr {round($vctrl * 1e4) / 1e4}]
        if {$vctrl < $low - 1e-9 || $vctrl > $high + 1e-9} continue
        set near 0
        foreach other [concat $known $extra] {
            if {abs($other - $vctrl) < 0.02 && !($vctrl in [list $low $high])} { set near 1 }
        }
        if {!$near} { lappend extra $vctrl }
    }
    ring rails [lmap vctrl $extra {list $band $vctrl}]
    fit_lap rails

    # A point within 5 mV of one already kept is left out of the curve, so
    # that vcal_mid 0.2 mV from 0.325 V at tt does not turn the reading
    # noise of two points into a slope.
    set table {}
    dict for {key frequency} $rings {
        lassign $key code_key vctrl
        dict lappend table $code_key [list $vctrl $frequency]
    }
    set ring {}
    foreach code_key [lsort -integer [dict keys $table]] {
        set kept {}
        set others {}
        foreach pair [lsort -real -index 0 [dict get $table $code_key]] {
            if {[lsearch -real $grid [lindex $pair 0]] >= 0} { lappend kept $pair } else { lappend others $pair }
        }
        foreach pair $others {
            set near 0
            foreach other $kept {
                if {abs([lindex $other 0] - [lindex $pair 0]) < 0.005} { set near 1 }
            }
            if {!$near} { lappend kept $pair }
        }
        dict set ring $code_key [lsort -real -index 0 $kept]
    }
    dict set fit ring $ring

    # vco input, detector, divider and filter
    set cin [input_capacitance $band $vlock]
    dict set fit cin $cin
    fit_lap input
    set detector [detector $code $vlock $cin]
    set dc [dict get $pump [list $code $vlock] icp]
    dict set fit pd_gain [expr {-[dict get $detector slope] / $dc}]
    dict set fit pd_code $code
    dict set fit pd_offset [dict get $detector offset]
    dict set fit reset_s [dict get $detector reset]
    fit_lap detector
    dict set fit divider_s [divider $band [list $vlock [expr {$vlock + 0.05}]] $channel]
    fit_lap divider
    set filter [filter]
    foreach key {r1 c1 c2 r3 c3} { dict set fit $key [dict get $filter $key] }
    say "fit at $state(corner): [dict remove $fit ring]"
    dict for {part seconds} $fit_cpu { say [format "fit CPU, %s: %.1f s" $part $seconds] }
    return $fit
}

proc blocks::write_fit {fit path command} {
    set keys {corner vdd fref vcal ring vrail_lo vrail_hi icp pd_gain pd_code pd_offset reset_s
              divider_s r1 c1 c2 r3 c3 cin f_offset}
    set lines [list "# generated by $command, do not edit" {set fit [dict create]}]
    foreach key $keys {
        if {![dict exists $fit $key]} { error "fit has no $key" }
        lappend lines [list dict set fit $key [dict get $fit $key]]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# ============================================================================
# Sweep tables
# ============================================================================
# One row a key in the global dict rows, which a sweep rewrites after every step
proc blocks::row_put {key column value} {
    upvar #0 rows rows
    dict set rows $key $column $value
}

proc blocks::row_note {kind key text} {
    upvar #0 rows rows
    set old [expr {[dict exists $rows $key note] ? [dict get $rows $key note] : ""}]
    dict set rows $key note [string trim "$old; $text" "; "]
    say "$kind $key: $text"
}

# Tab-separated rows of a sweep, "# key = value" lines for the corner and the
# conditions first; a bench that stopped puts its reason in every row's note.
proc blocks::write_rows {path columns rows stopped conditions} {
    variable state
    global env
    set handle [open $path w]
    puts $handle "# corner = $state(corner)"
    puts $handle "# vdd = $state(vdd)"
    puts $handle "# temp = $env(SIGNOFF_TEMP)"
    puts $handle "# rscale = $state(rscale)"
    puts $handle "# cscale = $state(cscale)"
    foreach key [lsort [dict keys $conditions]] { puts $handle "# $key = [dict get $conditions $key]" }
    puts $handle [join $columns \t]
    dict for {key row} $rows {
        if {$stopped ne ""} { dict set row note [string trim "[expr {[dict exists $row note] ? [dict get $row note] : ""}]; $stopped" "; "] }
        set fields {}
        foreach column $columns {
            set value [expr {[dict exists $row $column] && [dict get $row $column] ne "" ? [dict get $row $column] : "-"}]
            lappend fields [string map [list \t " " \n " "] $value]
        }
        puts $handle [join $fields \t]
    }
    close $handle
}
