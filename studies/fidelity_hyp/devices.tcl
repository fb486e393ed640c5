# devices.tcl --
#
#	For the hypothesis files of this folder (each a -setup file of
#	scripts/fidelity.tcl): a Magic netlist's device lines rewritten by a
#	command, the rewritten file written beside docap's cache as
#	<cell>.<variant>.spice and put in place of the extraction
#	(docap::netlist::put). Only the instance lines of kit devices
#	(X... sky130_fd_pr__...) change; resistors and capacitors stay.

namespace eval ::fidelity {
    variable dir [file join [docap::ngspice::cachedir] fidelity_hyp]
}

# ::fidelity::rewrite --
#
#	The netlist dict whose file has each device line's parameters
#	given by cmd.
#
# Arguments:
#	kit	kit dict
#	nl	netlist dict of docap::netlist::get
#	variant	name for the file
#	cmd	command prefix: called with a dict of the line's parameters
#		(w l ad as pd ps sa sb sd ..., values as written, in um or
#		um^2 under the netlist's scale) and the model name; returns
#		the dict to write
#
# Results:
#	The netlist dict with file (and text) the rewritten file's; its
#	other keys (devices, ports, caps) stay the extraction's.

proc ::fidelity::rewrite {kit nl variant cmd} {
    variable dir
    file mkdir $dir
    set f [open [dict get $nl file]]; set text [read $f]; close $f
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^(X\S+(?:\s+\S+){4}\s+(sky130_fd_pr__\S+))((?:\s+\S+=\S+)+)\s*$} $line -> head model params]} {
            set p [dict create]
            foreach kv $params { lassign [split $kv =] k v; dict set p $k $v }
            set p [{*}$cmd $p $model]
            set line $head
            dict for {k v} $p { append line " $k=$v" }
            incr n
        }
        lappend out $line
    }
    if {!$n} {
        return -code error "fidelity: no device line rewritten in [dict get $nl file]"
    }
    set cell [dict get $nl cell]
    set path [file join $dir $cell.[dict get $kit netlist].$variant.spice]
    set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
    dict set nl file $path
    dict set nl text [join $out \n]
    return $nl
}
