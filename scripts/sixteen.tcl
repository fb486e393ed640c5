# sixteen.tcl --
#
#	Issue 12's acceptance run: characterise sixteen cells outside the
#	mission sample on both netlists, write the spice view, have OpenSTA
#	read it (docap::sta::check_liberty: no warning, no error), and scan
#	every number of the Liberty for a placeholder (|value| >= 1e29) or a
#	non-finite value; then check that docap::arcs refuses the
#	combinational arcs of the four cells that hold state or have no
#	signal pin, with their messages. Prints one line per
#	finding and a summary; exits 1 when anything is wrong.
#
#	tclsh scripts/sixteen.tcl ?-out out/sixteen? ?-netlists {spice magic}?
#	?-cells {...}? ?-jobs N?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs sixteen.tcl {
    out out/sixteen netlists {spice magic} jobs 0
    cells {a21oi_1 a222oi_1 maj3_1 xor3_1 mux4_1 and4b_1 o2bb2ai_1 einvp_1
        einvn_1 clkbuf_16 inv_16 nand4bb_1 a21boi_0 dlygate4sd3_1 bufinv_8 o22ai_1}
    refused {dfxtp_1 dlxtp_1 tapvpwrvgnd_1 decap_4}} $argv]

# scanlib --
#
#	Every number of a Liberty file that is a placeholder or not finite,
#	as {where value} with where = cell/pin/related_pin/timing_type/group.
#
# Arguments:
#	path	the Liberty file
#
# Results:
#	A list of {where value}.

proc scanlib {path} {
    set f [open $path]; set text [read $f]; close $f
    # comments hold no measured value ("1/2 C Vdd^2")
    regsub -all {/\*.*?\*/} $text "" text
    set bad {}
    set cell ""; set pin ""; set rel ""; set type ""; set group ""
    foreach line [split $text \n] {
        regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> cell
        if {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> pin]} { set rel ""; set type "" }
        regexp {related_pin\s*:\s*"([^"]+)"} $line -> rel
        regexp {timing_type\s*:\s*"?([a-z_]+)"?} $line -> type
        regexp {^\s*([a-z_]+)\s*\(\s*"?[A-Za-z0-9_]*"?\s*\)\s*\{} $line -> group
        # Boolean strings hold no measured value (sdf_cond "B==1'b0")
        if {[regexp {^\s*(when|sdf_cond|function|three_state)\s*:} $line]} continue
        # every number not part of a name, and nan/inf words
        set nums [regexp -all -inline {(?:^|[^\w.])[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?![\w.])} $line]
        foreach w [regexp -all -inline -nocase {\m(?:nan|inf|infinity)\M} $line] { lappend nums $w }
        foreach w $nums {
            set w [string trimleft $w " \t\"(,:"]
            if {![string is double -strict $w] || [regexp -nocase {nan|inf} $w] || abs(double($w)) >= 1e29} {
                lappend bad [list "$cell/$pin/$rel/$type/$group" $w]
            }
        }
    }
    return $bad
}

set problems 0
set t0 [clock seconds]
foreach nl [dict get $o netlists] {
    docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $nl -jobs [dict get $o jobs]
    set t1 [clock seconds]
    if {[catch {
        docap::cells [dict get $o cells]
        docap::write_liberty -view spice -out [file join [dict get $o out] $nl]
    } p]} {
        puts "FAIL $nl characterise/write: $p"
        incr problems
        continue
    }
    puts "$nl: wrote $p in [expr {[clock seconds] - $t1}] s"
    if {[catch {docap::sta::check_liberty $p} e]} {
        puts "FAIL $nl OpenSTA: $e"
        incr problems
    } else {
        puts "$nl: OpenSTA reads it with no warning"
    }
    set bad [scanlib $p]
    foreach b $bad { puts "FAIL $nl value [lindex $b 1] at [lindex $b 0]" }
    incr problems [llength $bad]
    puts "$nl: [llength $bad] placeholder or non-finite values"
    # docap::arcs refuses both kinds (combinational arcs of a cell that
    # holds state, or of one with no signal pin); since issue 15,
    # docap::cells takes a sequential cell for docap::seq
    foreach c [dict get $o refused] {
        if {[catch {docap::arcs $c} e]} {
            puts "$nl: $c refused by docap::arcs: $e"
        } else {
            puts "FAIL $nl: docap::arcs $c accepted"
            incr problems
        }
        if {[catch {docap::cells [list $c]} e]} {
            puts "$nl: $c refused by docap::cells: $e"
        } else {
            puts "$nl: $c selected by docap::cells (sequential: [docap::seq::is [docap::kit::current] [docap::kit::fullname [docap::kit::current] $c]])"
        }
    }
}
puts "sixteen: $problems problems, [expr {[clock seconds] - $t0}] s"
exit [expr {$problems > 0}]
