# magic.tcl --
#
#	Cell netlists extracted by Magic from the kit's mag/ layout views, or
#	for a library that ships none (sky130_fd_sc_hdll) from its GDS with
#	the cell's labels made ports, with parasitic capacitors and no
#	resistors (-netlist magic), the same extraction settings either way. Magic runs in
#	batch in a work folder of docap's cache, keyed by the sha256 of the
#	Magic script and the .mag file, so an extraction is done once. Nothing
#	is written into the kit: Magic's working directory is the work folder
#	and the script names only relative output paths there.
#
#	Magic writes sizes in microns with no unit suffix (w=0.42 l=0.15,
#	ad=0.0567 in square microns) when "ext2spice scale off" is set; with
#	.option scale=1e-6 these are the same sizes as the kit's netlists
#	(w=420000u under scale 1e-6), so the extracted netlist's scale is 1e-6.

namespace eval ::docap::magic {
    namespace export extract binary
    variable scale 1e-6
    variable template ""
    # sha256 of GDS files: path -> {mtime size hash}
    variable gdshash [dict create]
    # the version of Rewrite and RcCaps, part of an extraction's key (a
    # folder rewritten by an older one is not reused); 7: RcCaps puts
    # the capacitors of a net inside the cell on its heaviest piece
    variable rewrite 7
}

# docap::magic::binary --
#
#	The Magic executable: $DOCAP_MAGIC, else magic on PATH.
#
# Arguments:
#	None.
#
# Results:
#	The path; an error when there is none.

proc ::docap::magic::binary {} {
    return [::docap::util::tool DOCAP_MAGIC magic {install magic 8.3 or use -netlist spice}]
}

# docap::magic::Template --
#
#	The text of templates/magic_extract.tcl, read once.
#
# Arguments:
#	None.
#
# Results:
#	The template text.

proc ::docap::magic::Template {} {
    variable template
    if {$template eq ""} {
        set p [file join $::docap::home templates magic_extract.tcl]
        if {![file exists $p]} {
            return -code error "docap: no Magic script template $p"
        }
        set f [open $p]; set template [read $f]; close $f
    }
    return $template
}

# docap::magic::Lod --
#
#	The text of lib/docap/kit/lod.tcl, read once: the extraction script
#	carries it (Magic's Tcl computes sa/sb/sd), so it is part of an
#	extraction's cache key.

proc ::docap::magic::Lod {} {
    variable lodtext
    if {![info exists lodtext]} {
        set p [file join $::docap::home lib docap kit lod.tcl]
        if {![file readable $p]} {
            return -code error "docap: no length-of-diffusion code $p"
        }
        set f [open $p]; set lodtext [read $f]; close $f
    }
    return $lodtext
}

# docap::magic::script --
#
#	The Magic script that extracts one cell.
#
# Arguments:
#	mag	the .mag file, or {gds PATH} for a cell read from a GDS
#	cell	full cell name
#	out	the SPICE file Magic writes, relative to its working directory
#	rc	1: with wiring resistance (extresist), for -netlist magic_rc
#
# Results:
#	The script text; an error if a placeholder is left unfilled.

proc ::docap::magic::script {mag cell out {rc 0}} {
    set text [string map [list "{{LOAD}}" [LoadLines $mag $cell] "{{CELL}}" $cell "{{OUT}}" $out "{{LOD}}" [Lod]] [Template]]
    if {$rc} {
        # with wiring resistance: Magic's extresist between the
        # extraction and ext2spice, on every net (all), tolerance 10 for
        # its simplification of each network. extresist finds the cell
        # through the box: without "select top cell" it runs on nothing
        # in a Magic with no window, and only the port nets get
        # resistors (from extract's own pass, "extract do resistance"),
        # the nets inside the cell none (reports/fidelity.md, section 11)
        set text [string map [list "with C-only parasitics (no resistance)" "with parasitic capacitors and wiring resistance" \
            "extract no resistance" "extract do resistance" \
            "    ext2spice lvs" "    ext2sim labels on\n    ext2sim\n    select top cell\n    extresist tolerance 10\n    extresist all\n    ext2spice lvs" \
            "ext2spice -o" "ext2spice extresist on\n    ext2spice -o"] $text]
    }
    if {[regexp {\{\{([A-Z_0-9]+)\}\}} $text -> left]} {
        return -code error "docap: template magic_extract.tcl: placeholder {{$left}} not filled"
    }
    return $text
}

# docap::magic::LoadLines --
#
#	The lines of the Magic script that load the cell: "load" of its .mag
#	file, or the GDS read (read-only: Magic keeps the GDS geometry), a
#	check that the GDS holds the cell, its load, and every label of the
#	cell made a port (the hdll GDS marks some pins, A of nand2_1 for one,
#	by a text label only). Rewrite then checks that the ports are exactly
#	the kit netlist's.
#
# Arguments:
#	mag	the .mag file, or {gds PATH}
#	cell	full cell name
#
# Results:
#	The text for {{LOAD}}.

proc ::docap::magic::LoadLines {mag cell} {
    if {[llength $mag] == 2 && [lindex $mag 0] eq "gds"} {
        set g [lindex $mag 1]
        return [join [list "gds readonly true" "gds read $g" \
            "if \{\[lsearch -exact \[cellname list allcells\] $cell\] < 0\} \{ error \"no cell $cell in $g\" \}" \
            "load $cell" "select top cell" "port makeall"] "\n    "]
    }
    return "load $mag"
}

# docap::magic::GdsHash --
#
#	The sha256 of a GDS file, computed once per file version.

proc ::docap::magic::GdsHash {path} {
    variable gdshash
    set stamp [list [file mtime $path] [file size $path]]
    if {![dict exists $gdshash $path] || [lrange [dict get $gdshash $path] 0 1] ne $stamp} {
        dict set gdshash $path [list {*}$stamp [sha2::sha256 -hex -filename $path]]
    }
    return [lindex [dict get $gdshash $path] 2]
}

# docap::magic::extract --
#
#	Extract a cell from the kit's layout with parasitic capacitors, or
#	take the extraction from the cache.
#
# Arguments:
#	kit	a kit dict (mag_dir, gds, magicrc, cell_spice, pdk_root): the
#		cell's .mag in mag_dir, else the kit's GDS when it has one
#	cell	full cell name
#
# Results:
#	The netlist dict of docap::netlist::parse on the extracted file: file
#	is the extracted SPICE file, whose subckt has the ports in the order
#	of the kit's SPICE netlist, scale is 1e-6. A Magic failure is an
#	error naming the cell and Magic's message.

proc ::docap::magic::extract {kit cell} {
    variable scale
    set mag [file join [dict get $kit mag_dir] $cell.mag]
    set gds [expr {[dict exists $kit gds] ? [dict get $kit gds] : ""}]
    if {![file readable $mag] && ($gds eq "" || [file isdirectory [dict get $kit mag_dir]])} {
        return -code error "docap: no layout for cell \"$cell\": $mag not found"
    }
    set rc [dict get $kit magicrc]
    if {![file readable $rc]} {
        return -code error "docap: Magic startup file not found: $rc"
    }
    set raw $cell.magic.spice
    set rc [expr {[dict get $kit netlist] eq "magic_rc"}]
    if {[file readable $mag]} {
        set text [script $mag $cell $raw $rc]
        set f [open $mag rb]; set magtext [read $f]; close $f
        set key [sha2::sha256 -hex "$text$magtext\nrewrite $::docap::magic::rewrite"]
    } else {
        # no mag/ view: the cell from the kit's GDS
        if {![file readable $gds]} {
            return -code error "docap: no layout for cell \"$cell\": no $mag and the GDS $gds is not readable"
        }
        set text [script [list gds $gds] $cell $raw $rc]
        set key [sha2::sha256 -hex "$text\ngds sha256 [GdsHash $gds]\nrewrite $::docap::magic::rewrite"]
    }
    set root [file join [::docap::ngspice::cachedir] magic]
    set dir [file join $root $key]
    set out [file join $dir $cell.spice]
    set done [file join $dir done]
    if {![file exists $done]} {
        # Work in a private folder and rename it into place when complete,
        # so concurrent docap processes never see half an extraction.
        set tmp $dir.tmp[pid]
        file delete -force $tmp
        file mkdir $tmp
        if {[catch {
            Run $kit $cell $tmp $text $raw
            set plain [::docap::netlist::parse [dict get $kit cell_spice] $cell]
            Rewrite $cell [file join $tmp $raw] [file join $tmp $cell.spice] [dict get $plain ports]
            if {$rc} {
                # the resistors of extresist, the capacitors of the C-only
                # extraction (see RcCaps)
                set conly [extract [dict replace $kit netlist magic] $cell]
                RcCaps [file join $tmp $cell.spice] [dict get $conly file]
            }
            close [open [file join $tmp done] w]
        } err opts]} {
            # keep the failed run's files for inspection, out of the cache
            file delete -force $dir.failed
            if {[catch {file rename $tmp $dir.failed}]} {
                file delete -force $tmp
            } else {
                set err [string map [list $tmp $dir.failed] $err]
            }
            return -options $opts $err
        }
        if {[catch {file rename $tmp $dir}]} {
            # another process finished first: use its result
            file delete -force $tmp
            if {![file exists $done]} {
                return -code error "docap: cannot store the Magic extraction of $cell in $dir"
            }
        }
    }
    set nl [::docap::netlist::parse $out $cell $scale $rc]
    Check $kit $cell $nl
    if {$rc} { CheckRc $cell $nl }
    return $nl
}

# docap::magic::Run --
#
#	Run Magic in batch on a script, in a folder.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name, for messages
#	dir	the working directory
#	text	the script text
#	raw	the SPICE file the script writes (relative to dir)
#
# Results:
#	None; an error naming the cell and Magic's message on failure.

proc ::docap::magic::Run {kit cell dir text raw} {
    set bin [binary]
    # Magic locks a .mag file it loads: a second Magic loading the cell
    # meanwhile (another docap process, any other Magic on the machine)
    # opened it read-only and read no cell ("loaded cell is \"\"", 15 of
    # some 300 cells when two docap processes extracted the same library).
    # The extraction only reads the layout: locking is disabled. Not part
    # of the cache key (extract's text): the extraction does not depend
    # on it.
    ::docap::util::write_atomic [file join $dir extract.tcl] "catch {locking disable}\n$text"
    set log [file join $dir magic.log]
    # The kit's magicrc finds the technology through PDK_ROOT.
    set cmd [list env PDK_ROOT=[dict get $kit pdk_root] MAGTYPE=mag sh -c \
        {cd "$1" && exec "$2" -dnull -noconsole -rcfile "$3" <extract.tcl >magic.log 2>&1} \
        docap $dir $bin [dict get $kit magicrc]]
    set rc [catch {exec {*}$cmd} err]
    set lt ""
    if {[file exists $log]} { set f [open $log]; set lt [read $f]; close $f }
    set msg ""
    if {[regexp -line {^DOCAP-ERROR: (.*)$} $lt -> m]} {
        set msg $m
    } elseif {$rc} {
        set msg "magic exited with an error: $err"
    } elseif {![regexp -line {^DOCAP-OK$} $lt]} {
        set msg "magic stopped before the end of its script"
    } elseif {![file exists [file join $dir $raw]]} {
        set msg "magic wrote no $raw"
    }
    if {$msg ne ""} {
        set more [regexp -all -inline -line {^.*(?:[Ee]rror|[Ww]arning|couldn't|not found|[Ff]ailed|Creating new cell).*$} $lt]
        set more [lsearch -all -inline -not -glob $more DOCAP-ERROR:*]
        if {[llength $more]} { append msg " ([join [lrange $more 0 3] {; }])" }
        return -code error "docap: Magic extraction of $cell failed: $msg (log $log)"
    }
}

# docap::magic::Rewrite --
#
#	Copy Magic's SPICE file, with the cell's subckt header listing the
#	ports in the kit's order. Nodes are referenced by name in the body,
#	so reordering the header is a pure port reorder.
#
# Arguments:
#	cell	full cell name
#	in	Magic's SPICE file
#	out	the file to write
#	ports	the port order of the kit's SPICE netlist
#
# Results:
#	None; an error when the port sets differ.

proc ::docap::magic::Rewrite {cell in out ports} {
    set f [open $in]; set t [read $f]; close $f
    # join continuation lines so the header is one line
    regsub -all {\n\+} $t { } t
    set lines [split $t \n]
    set re "^\\.subckt\\s+[string map {. \\.} $cell](\\s|\$)"
    set i [lsearch -regexp -nocase $lines $re]
    if {$i < 0} {
        return -code error "docap: Magic extraction of $cell failed: no subckt \"$cell\" in $in"
    }
    set words [regexp -all -inline {\S+} [lindex $lines $i]]
    set mports {}; set params {}
    foreach w [lrange $words 2 end] {
        if {[string first = $w] >= 0} { lappend params $w } else { lappend mports $w }
    }
    if {[lsort $mports] ne [lsort $ports]} {
        return -code error "docap: Magic extraction of $cell has ports \{$mports\}, the kit's netlist \{$ports\}"
    }
    lset lines $i [join [concat [lrange $words 0 1] $ports $params]]
    # a node that only zero-valued capacitors touch (the probe cells'
    # metal-5 pad, m5_250_389# of probe_p_8) is no node: it carries no
    # current, and left in it makes the DC matrix singular (the
    # leakage runs of probe_p_8 and probec_p_8 found no operating point)
    set elems [dict create]; set zero [dict create]
    foreach l $lines {
        set w [Words $l]
        if {![llength $w] || [string index [lindex $w 0] 0] in {* . +}} continue
        set iscap [expr {[string toupper [string index [lindex $w 0] 0]] eq "C" && [llength $w] == 4 && [lindex $w 3] in {0 0f 0.0}}]
        set nodes [expr {[string toupper [string index [lindex $w 0] 0]] eq "C" ? [lrange $w 1 2] : [lrange $w 1 end-1]}]
        foreach n $nodes {
            dict incr elems $n
            if {$iscap} { dict incr zero $n }
        }
    }
    set float [lmap n [dict keys $zero] {
        if {[dict get $zero $n] != [dict get $elems $n] || $n in $ports} continue; set n }]
    # and a resistor or capacitor whose two ends are one node (probe_p_8's
    # "R0 X X sky130_fd_pr__res_generic_m5 w=3.02 l=5m") carries nothing;
    # ngspice's model of that resistor let 5.86 pA out of the circuit
    # (the operating point's currents did not sum to zero)
    set kept {}; set loops {}
    foreach l $lines {
        set w [Words $l]
        set kind [string toupper [string index [lindex $w 0] 0]]
        if {$kind in {C R} && [llength $w] >= 4} {
            if {[lindex $w 1] in $float || [lindex $w 2] in $float} continue
            if {[lindex $w 1] eq [lindex $w 2]} { lappend loops [lindex $w 0]; continue }
        }
        lappend kept $l
    }
    set lines $kept
    if {[llength $loops]} { set lines [linsert $lines $i "* docap: elements with both ends on one node dropped: $loops"] }
    if {[llength $float]} { set lines [linsert $lines $i "* docap: capacitors of value 0 on nodes with nothing else dropped: $float"] }
    if {$mports ne $ports} {
        set lines [linsert $lines $i "* docap: ports reordered from Magic's order: $mports"]
    }
    ::docap::util::write_atomic $out [join $lines \n]
}

# docap::magic::Words --
#
#	The words of a netlist line before an inline comment ("$ **FLOATING").

proc ::docap::magic::Words {line} {
    return [regexp -all -inline {\S+} [regsub {\s\$.*$} $line ""]]
}

# docap::magic::Check --
#
#	Compare an extracted netlist with the kit's SPICE netlist: the same
#	ports in the same order and the same transistors (model, W, L), each
#	with its sa and sb from the layout.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	nl	the extracted netlist dict
#
# Results:
#	None; an error describing the first difference.

proc ::docap::magic::Check {kit cell nl} {
    set plain [::docap::netlist::parse [dict get $kit cell_spice] $cell]
    if {[dict get $nl ports] ne [dict get $plain ports]} {
        return -code error "docap: Magic extraction of $cell ([dict get $nl file]) has ports \{[dict get $nl ports]\}, the kit's netlist \{[dict get $plain ports]\}"
    }
    set a [Sizes $nl]; set b [Sizes $plain]
    if {$a ne $b} {
        return -code error "docap: Magic extraction of $cell ([dict get $nl file]) has transistors \{$a\}, the kit's netlist \{$b\} (model W/um L/um)"
    }
    # every transistor carries its length of diffusion from the layout
    # (docap::lod): sa and sb past its gate, between 0.1 um and 100 um
    # (a value in other units, or none, is refused)
    foreach d [dict get $nl devices] {
        foreach k {sa sb} {
            set v [dict get $d $k]
            if {!($v > 1e-7 && $v < 1e-4)} {
                return -code error "docap: Magic extraction of $cell ([dict get $nl file]): transistor [dict get $d name] has $k = $v m, not a length of diffusion from the layout"
            }
        }
    }
}

# docap::magic::Sizes --
#
#	The sorted list of {model W L} (microns, rounded to 1 nm) of a netlist.
#
# Arguments:
#	nl	a netlist dict
#
# Results:
#	A list.

proc ::docap::magic::Sizes {nl} {
    set s {}
    foreach d [dict get $nl devices] {
        lappend s [list [dict get $d model] \
            [format %.3f [expr {[dict get $d w]*1e6}]] \
            [format %.3f [expr {[dict get $d l]*1e6}]]]
    }
    return [lsort $s]
}
