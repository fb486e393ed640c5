# cells.test -- issue 12 items 8 and 9: sixteen cells outside the mission
# sample get the kit's arc set and functions from our DC truth runs on both
# netlists (the kit's Liberty read here as the reference only); sequential
# and physical-only cells are refused with a clear message, decided from
# the netlist and our own runs (docap::topology).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] kitref.tcl]

set sixteen {a21oi_1 a222oi_1 maj3_1 xor3_1 mux4_1 and4b_1 o2bb2ai_1 einvp_1
    einvn_1 clkbuf_16 inv_16 nand4bb_1 a21boi_0 dlygate4sd3_1 bufinv_8 o22ai_1}

foreach netlist {spice magic} {
    set k [kit_tt $netlist]
    # all truth decks of the cells (and the magic extractions) at once
    docap::characterise::Truths $k [lmap c $sixteen {docap::kit::fullname $k $c}]
    foreach c $sixteen {
        test cells-1.$netlist.$c "$c ($netlist): arc set equals the kit's" -body {
            samearcs $k $c
        } -result equal
        test cells-2.$netlist.$c "$c ($netlist): functions equal the kit's" -body {
            samefunctions $k $c
        } -result equal
    }

    test cells-3.$netlist.0 "dlxtp_1 ($netlist): detected as sequential, routed to docap::seq, not refused" -body {
        list [docap::cells {inv_1 dlxtp_1}] [catch {docap::topology::check $k [docap::kit::fullname $k dlxtp_1]} e] $e
    } -match glob -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dlxtp_1} 1 {docap: dlxtp_1: sequential cell (output holds state): not supported yet (Q is * as before at *GATE=0*}}

    test cells-3.$netlist.1 "dfxtp_1 ($netlist): combinational arcs of a sequential cell are refused by docap::arcs" -body {
        list [catch {docap::arcs dfxtp_1} e2] $e2
    } -match glob -result {1 {docap: dfxtp_1: sequential cell (output holds state): not supported yet*}}

    test cells-3.$netlist.2 "tapvpwrvgnd_1 and decap_4 ($netlist): physical-only" -body {
        lmap c {tapvpwrvgnd_1 decap_4} {catch {docap::cells $c} e; set e}
    } -result {{docap: tapvpwrvgnd_1: physical-only cell (no signal pins): not simulated} {docap: decap_4: physical-only cell (no signal pins): not simulated}}

    test cells-3.$netlist.3 "characterise sends a sequential cell to docap::seq, a combinational one not" -body {
        lmap c {dlxtp_1 inv_1} {docap::seq::is $k [docap::kit::fullname $k $c]}
    } -result {1 0}
}

test cells-4.0 {a feedback loop alone is not state: xor3_1 has one and forgets it} -body {
    set k [kit_tt spice]
    set full [docap::kit::fullname $k xor3_1]
    list [expr {[llength [docap::topology::loops [docap::netlist::get $k $full]]] > 0}] \
        [docap::topology::holds $k $full [docap::topology::loops [docap::netlist::get $k $full]]]
} -result {1 {}}

test cells-4.1 {no loop in mux4_1 and einvp_1; one in dlxtp_1} -body {
    set k [kit_tt spice]
    lmap c {mux4_1 einvp_1 dlxtp_1} {llength [docap::topology::loops [docap::netlist::get $k [docap::kit::fullname $k $c]]]}
} -result {0 0 1}

test cells-5.0 {einvp_1 (active-high TE) and einvn_1 (active-low TE_B): both three-state arcs, senses of each polarity} -body {
    set k [kit_tt spice]
    lmap c {einvp_1 einvn_1} {
        lmap a [docap::arcs $c] {
            if {[dict get $a timing_type] eq "combinational"} continue
            list [dict get $a timing_type] [dict get $a timing_sense]
        }
    }
} -result {{{three_state_enable positive_unate} {three_state_disable negative_unate}} {{three_state_disable positive_unate} {three_state_enable negative_unate}}}

cleanupTests
