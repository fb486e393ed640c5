# corners_pool.tcl --
#
#	Several corners through one ngspice pool (namespace docap::corners,
#	see corners.tcl): each corner's characterisation runs in a coroutine
#	whose decks are handed to a scheduler that runs every waiting
#	corner's decks in one call of the pool. A corner that fails fails
#	alone, and so does a cell within a corner.

# docap::corners::characterise --
#
#	Characterise cells at several corners through one pool.
#
# Arguments:
#	kits	dict corner -> kit dict (docap::corners::kits)
#	cells	full cell names
#	grid	kit or dense (docap::characterise::cells)
#
# Results:
#	dict corner -> characterisation (docap::characterise::cells) of
#	every corner that finished. A corner whose characterisation fails
#	(a failed run or measure) ends there and the others go on: its
#	error is in docap::corners::failures. The ledger
#	(docap::corners::ledger) holds each corner's decks.

proc ::docap::corners::characterise {kits cells {grid kit}} {
    variable ledger
    variable failures
    variable serial
    if {[info commands ::docap::ngspice::CornersPool] ne ""} {
        return -code error "docap::corners::characterise: already running (not reentrant)"
    }
    variable cellfailures
    set ledger [dict create]
    set failures [dict create]
    set cellfailures [dict create]
    set res [dict create]
    set pending [dict create]
    set live {}
    rename ::docap::ngspice::run ::docap::ngspice::CornersPool
    proc ::docap::ngspice::run {decks {label decks}} {
        tailcall ::docap::corners::Interposed $decks $label
    }
    try {
        dict for {c k} $kits {
            set co ::docap::corners::co[incr serial]
            lappend live $co
            dict set ledger $c {}
            Step $co $c [coroutine $co ::docap::corners::Job $k $cells $grid] pending res
        }
        while {[dict size $pending]} {
            # every waiting corner's decks in one call of the pool
            set all {}; set labels {}
            dict for {co p} $pending {
                lassign $p c decks label
                lappend all {*}$decks
                lappend labels $c
            }
            set n [dict size $pending]
            set cur $pending
            set pending [dict create]
            if {[catch {::docap::ngspice::CornersPool $all "[expr {$n > 1 ? "$n corners" : [lindex $labels 0]}]: [lindex [dict values $cur] 0 2]"} out]} {
                # a deck that failed fails its own corner only: each
                # corner's decks again on their own (the others' runs
                # are in the cache), the error handed to the corner
                dict for {co p} $cur {
                    lassign $p c decks label
                    if {[catch {::docap::ngspice::CornersPool $decks "$c: $label"} slice]} {
                        Step $co $c [$co [list error $slice]] pending res
                        continue
                    }
                    foreach t $decks r $slice {
                        dict lappend ledger $c [list [sha2::sha256 -hex $t] [dict get $r log]]
                    }
                    Step $co $c [$co [list ok $slice]] pending res
                }
                continue
            }
            set off 0
            dict for {co p} $cur {
                lassign $p c decks
                set m [llength $decks]
                set slice [lrange $out $off [expr {$off + $m - 1}]]
                incr off $m
                foreach t $decks r $slice {
                    dict lappend ledger $c [list [sha2::sha256 -hex $t] [dict get $r log]]
                }
                Step $co $c [$co [list ok $slice]] pending res
            }
        }
    } finally {
        rename ::docap::ngspice::run {}
        rename ::docap::ngspice::CornersPool ::docap::ngspice::run
        foreach co $live {
            if {[info commands $co] ne ""} { rename $co {} }
        }
    }
    return $res
}

# docap::corners::Job --
#
#	The body of one corner's coroutine.

proc ::docap::corners::Job {kit cells grid} {
    # a cell that fails fails alone (docap::characterise::each)
    if {[catch {::docap::characterise::each $kit $cells $grid} r]} {
        return [list failed $r]
    }
    if {![dict size [dict get $r data]]} {
        return [list failed [::docap::FailedCells "every cell" [dict get $r failed] [llength $cells] ""]]
    }
    return [list done $r]
}

# docap::corners::Interposed --
#
#	docap::ngspice::run while corners run: inside a corner's coroutine,
#	yield the decks to the scheduler and return what the pool gave;
#	elsewhere, the pool itself.

proc ::docap::corners::Interposed {decks label} {
    set co [info coroutine]
    if {![string match ::docap::corners::co* $co]} {
        tailcall ::docap::ngspice::CornersPool $decks $label
    }
    lassign [yield [list run $decks $label]] status val
    if {$status eq "error"} { return -code error $val }
    return $val
}

# docap::corners::Step --
#
#	File what a corner's coroutine gave: decks to run or its result.

proc ::docap::corners::Step {co corner y pendingVar resVar} {
    upvar 1 $pendingVar pending $resVar res
    switch -- [lindex $y 0] {
        run { dict set pending $co [list $corner [lindex $y 1] [lindex $y 2]] }
        done {
            variable cellfailures
            dict set res $corner [dict get [lindex $y 1] data]
            dict set cellfailures $corner [dict get [lindex $y 1] failed]
        }
        failed {
            variable failures
            dict set failures $corner [lindex $y 1]
            ::docap::util::progress "corner $corner failed: [lindex $y 1]"
        }
        default { return -code error "docap::corners: corner $corner gave \"[string range $y 0 80]\"" }
    }
}

# docap::corners::ledger --
#
#	The decks of the last multi-corner run.
#
# Results:
#	dict corner -> list of {sha256-of-deck-text log-path}.

proc ::docap::corners::ledger {} {
    variable ledger
    return $ledger
}

# docap::corners::failures --
#
#	The corners the last multi-corner run could not characterise.
#
# Results:
#	dict corner -> error message.

proc ::docap::corners::failures {} {
    variable failures
    return $failures
}
