#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# netlist.tcl  xschem leaf cell to a parameterised SPICE subcircuit
# ----------------------------------------------------------------------------
# usage: tclsh flow/netlist.tcl CELL.sch OUTDIR

lassign $argv schematic outdir
set cell [file rootname [file tail $schematic]]
set symbol [file rootname $schematic].sym
set rcfile [file join [file dirname $schematic] xschemrc]
file mkdir $outdir
set netlist [file join $outdir $cell.spice]
file delete -force $netlist

# xschem writes no subcircuit parameters, so they are taken from the symbol template
exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
    -o $outdir -N $cell.spice $schematic 2>@1

if {![file exists $netlist]} { error "xschem wrote no netlist for $cell" }
set handle [open $netlist]
set text [read $handle]
close $handle
if {[string match "*IS MISSING*" $text]} { error "$cell: a symbol is missing" }
# xschem folds a long port list onto continuation lines; the ports are put
# back on one line, ahead of the parameters, which the benches read as one
while {[regexp -line "^(\\.subckt $cell\\M.*)\n\\+(.*)\$" $text whole first rest]} {
    set text [string map [list $whole "$first$rest"] $text]
}
if {![regexp -line "^\\.subckt $cell\\M.*\$" $text header]} { error "$cell: no .subckt line" }

set params {}
if {[file exists $symbol]} {
    set handle [open $symbol]
    set symtext [read $handle]
    close $handle
    if {[regexp {template="([^"]*)"} $symtext -> template]} {
        foreach pair [regexp -all -inline {\S+=\S+} $template] {
            if {![string match name=* $pair]} { lappend params $pair }
        }
    }
}

set handle [open $netlist w]
puts -nonewline $handle [string map [list $header "$header [join $params]"] $text]
close $handle
