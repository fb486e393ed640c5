# liberty.test -- the Liberty writer's conditional timing groups: for a
# pin pair whose timing depends on the side inputs (several sensitising
# vectors over its groups), one group per vector under `when` and
# `sdf_cond`, with that vector's own tables, next to the plain group of
# the entry-wise worst. OpenSTA reads it with no warning, Yosys maps with
# it, and OpenSTA's write_sdf of tests/cases/path5s.v reads back with no
# warning. The cells are those of path.test (same decks, shared cache)
# and the two ABC needs.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set outdir [makeDirectory liberty]
set k [kit_tt]
# nand2_1 and buf_1: ABC's liberty mapper needs a NAND2 and a buffer
set sample {clkinv_8 xnor2_1 mux2i_1 nor3_4 ebufn_2 nand2_1 buf_1}
docap::cells $sample
set data [docap::characterise]
set lib [studylib $outdir]
set libg [lindex [docap::liberty::parse [docap::liberty::readtext $lib]] 0]

# the timing groups of a cell's output pin as dicts: related_pin sense
# type when sdf_cond tables (name -> rows)
proc timings {cell out} {
    global libg
    foreach c [docap::liberty::groups $libg cell] {
        if {[lindex [dict get $c name] 0] ne "sky130_fd_sc_hd__$cell"} continue
        foreach p [docap::liberty::groups $c pin] {
            if {[lindex [dict get $p name] 0] ne $out} continue
            set res {}
            foreach t [docap::liberty::groups $p timing] {
                set d [dict create related_pin [docap::liberty::attr $t related_pin] \
                    sense [docap::liberty::attr $t timing_sense] type [docap::liberty::attr $t timing_type] \
                    when [docap::liberty::attr $t when ""] sdf_cond [docap::liberty::attr $t sdf_cond ""] tables {}]
                foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                    foreach g [docap::liberty::groups $t $tab] {
                        if {[lindex [dict get $g name] 0] eq "scalar"} continue
                        dict set d tables $tab [docap::compare::Rows $g]
                    }
                }
                lappend res $d
            }
            return $res
        }
    }
    error "no pin $out of $cell in $lib"
}

# {sense type when} of the groups from one related pin, in file order
proc conds {cell out rel} {
    set r {}
    foreach t [timings $cell $out] {
        if {[dict get $t related_pin] eq $rel} {
            lappend r [list [dict get $t sense] [dict get $t type] [dict get $t when]]
        }
    }
    return $r
}

test liberty-1.0 {when and sdf_cond of a side vector: Liberty boolean and SDF condition} -body {
    list [docap::liberty::when {A0 1 A1 0}] [docap::liberty::sdf_cond {A0 1 A1 0}] \
        [docap::liberty::when {B 0}] [docap::liberty::sdf_cond {B 0}]
} -result {A0&!A1 {A0==1'b1 & A1==1'b0} !B B==1'b0}

test liberty-1.1 {a level other than 0 or 1 in a condition is an error naming it} -body {
    docap::liberty::when {A Z}
} -returnCodes error -match glob -result {*level of A*must be 0 or 1*"Z"*}

test liberty-2.0 {xnor2_1: each condition in the group of its sense (A->Y positive when B, negative when !B)} -body {
    list [conds xnor2_1 Y A] [conds xnor2_1 Y B]
} -result {{{negative_unate combinational {}} {negative_unate combinational !B} {positive_unate combinational {}} {positive_unate combinational B}} {{negative_unate combinational {}} {negative_unate combinational !A} {positive_unate combinational {}} {positive_unate combinational A}}}

test liberty-2.1 {mux2i_1: two vectors for each data pin, one for each sense of S} -body {
    list [conds mux2i_1 Y A0] [conds mux2i_1 Y S]
} -result {{{negative_unate combinational {}} {negative_unate combinational !A1&!S} {negative_unate combinational A1&!S}} {{negative_unate combinational {}} {negative_unate combinational !A0&A1} {positive_unate combinational {}} {positive_unate combinational A0&!A1}}}

test liberty-2.2 {ebufn_2: three-state groups split by A, each with the output edge of its vector only} -body {
    set r {}
    foreach t [timings ebufn_2 Z] {
        if {[dict get $t related_pin] ne "TE_B"} continue
        lappend r [list [dict get $t type] [dict get $t when] [lsort [dict keys [dict get $t tables]]]]
    }
    set r
} -result {{three_state_disable {} {cell_fall cell_rise}} {three_state_disable !A cell_rise} {three_state_disable A cell_fall} {three_state_enable {} {cell_fall cell_rise fall_transition rise_transition}} {three_state_enable !A {cell_fall fall_transition}} {three_state_enable A {cell_rise rise_transition}}}

test liberty-2.3 {single-vector pin pairs (nor3_4, clkinv_8, ebufn_2 A) have no conditional group} -body {
    set n 0
    foreach {c o} {nor3_4 Y clkinv_8 Y} {
        foreach t [timings $c $o] { if {[dict get $t when] ne ""} { incr n } }
    }
    foreach t [timings ebufn_2 Z] {
        if {[dict get $t related_pin] eq "A" && [dict get $t when] ne ""} { incr n }
    }
    set n
} -result 0

test liberty-3.0 {every conditional group: sdf_cond the same vector as when; the related pin moves the output in the group's sense under it; its tables those of its vector; the plain group the entry-wise worst of them} -body {
    set bad {}; set ngroups 0
    foreach cell $sample {
        set cd [dict get $data sky130_fd_sc_hd__$cell]
        dict for {o od} [dict get $cd outputs] {
            set fn [dict get $od function]
            set lt [timings $cell $o]
            foreach t [dict get $od timings] {
                set rel [dict get $t related_pin]
                set mine [lmap g $lt {
                    if {[dict get $g related_pin] ne $rel || [dict get $g sense] ne [dict get $t timing_sense]
                        || [dict get $g type] ne [dict get $t timing_type]} continue
                    set g
                }]
                set plain [lindex $mine 0]
                set conds [lrange $mine 1 end]
                if {![llength $conds]} continue
                if {[llength $conds] != [llength [dict get $t vectors]]} {
                    lappend bad "$cell $rel->$o: [llength $conds] groups for [llength [dict get $t vectors]] vectors"
                }
                set worst {}
                foreach g $conds v [dict get $t vectors] {
                    incr ngroups
                    set side [dict get $v side]
                    set w [dict get $g when]
                    if {$w ne [docap::liberty::when $side] || [dict get $g sdf_cond] ne [docap::liberty::sdf_cond $side]} {
                        lappend bad "$cell $rel->$o: when \"$w\" sdf_cond \"[dict get $g sdf_cond]\" for $side"
                    }
                    if {[dict get $t timing_type] eq "combinational"} {
                        set y0 [libfunc $fn [dict merge $side [list $rel 0]]]
                        set y1 [libfunc $fn [dict merge $side [list $rel 1]]]
                        set sense [expr {$y1 > $y0 ? "positive_unate" : ($y1 < $y0 ? "negative_unate" : "none")}]
                        if {$sense ne [dict get $t timing_sense]} {
                            lappend bad "$cell $rel->$o when $w: the function gives $sense"
                        }
                    }
                    dict for {tab rows} [dict get $v tables] {
                        if {[dict get $t timing_type] eq "three_state_disable" && [string match *transition $tab]} continue
                        set got [dict get $g tables $tab]
                        foreach ra $rows rb $got {
                            foreach a $ra b $rb {
                                if {abs($a - $b) > 1e-5 * abs($a)} { lappend bad "$cell $rel->$o when $w $tab: $a written $b" }
                            }
                        }
                        if {![dict exists $worst $tab]} { dict set worst $tab $got; continue }
                        dict set worst $tab [lmap ra [dict get $worst $tab] rb $got {
                            lmap a $ra b $rb {expr {max($a, $b)}}
                        }]
                    }
                }
                dict for {tab rows} $worst {
                    if {$rows ne [dict get $plain tables $tab]} {
                        lappend bad "$cell $rel->$o [dict get $t timing_sense] $tab: plain group is not the worst of the conditional ones"
                    }
                }
            }
        }
    }
    puts "  $ngroups conditional groups checked"
    set bad
} -result {}

test liberty-4.0 {OpenSTA reads the Liberty with no warning; Yosys maps with it} -body {
    docap::sta::check_liberty $lib
    expr {[docap::sta::yosys_map $lib] > 0}
} -result 1

test liberty-4.1 {OpenSTA's write_sdf of path5s writes a COND per conditional group, and read_sdf takes it back with no warning} -body {
    set design [docap::path::design [file join $repo tests cases path5s.v] path5s]
    set sdf [file join $outdir path5s_opensta.sdf]
    set base [docap::path::sta $lib $design -after "write_sdf -digits 6 -no_timestamp $sdf"]
    set f [open $sdf]; set text [read $f]; close $f
    # the COND strings of each instance's cell, against the Liberty's sdf_cond
    set missing {}
    foreach {inst cell out} {u2 xnor2_1 Y u3 mux2i_1 Y u5 ebufn_2 Z} {
        set i [string first "(INSTANCE $inst)" $text]
        set j [string first "(CELL" $text $i]
        set block [string range $text $i [expr {$j < 0 ? "end" : $j}]]
        set written [lsort -unique [regexp -all -inline {\(COND [^(]*} $block]]
        set written [lmap c $written {string trim [string range $c 6 end]}]
        foreach t [timings $cell $out] {
            set c [dict get $t sdf_cond]
            if {$c ne "" && $c ni $written} { lappend missing "$inst $c" }
        }
    }
    # read back: run_sta fails on any Warning or Error line
    set r [docap::path::sta $lib $design -sdf $sdf -after "report_annotated_delay -report_unannotated"]
    regexp -line {^\s*cell arcs\s+(\d+)\s+(\d+)} [dict get $r report] -> tot an
    # not annotated: only three-state arcs of u5 (OpenSTA's writer puts
    # the enable and disable groups of one COND into one IOPATH; the same
    # with the plain Liberty)
    set other [lmap l [regexp -all -inline -line {^\s*delay\s+\S+ -> \S+.*$} [dict get $r report]] {
        if {[string match "*u5/TE_B -> u5/Z*" $l]} continue
        set l
    }]
    puts "  OpenSTA's SDF: [regexp -all {\(COND } $text] COND lines; read back: $an of $tot cell arcs annotated"
    set a0 [lmap p [dict get $base paths] {dict get $p arrival}]
    set a1 [lmap p [dict get $r paths] {dict get $p arrival}]
    puts "  arrivals computed: $a0"
    puts "  arrivals from SDF: $a1"
    list $missing $other [expr {$tot > 15}]
} -result {{} {} 1}

removeDirectory liberty
cleanupTests
