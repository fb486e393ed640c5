# deck.tcl --
#
#	SPICE decks from the templates under templates/: placeholders written
#	{{NAME}} are replaced by values computed here; no circuit text is
#	built elsewhere.

namespace eval ::docap::deck {
    namespace export template fill head models
    variable templates [dict create]
    # model text a deck loads: "reduced" (the kit's section, its includes
    # inlined, only the subcircuits and models the netlist uses), "section"
    # (inlined, not reduced) or "kit" (the kit's library file itself).
    # ngspice reads every section's includes of a .lib file it is given:
    # the kit's sky130.lib.spice costs 4.5-5 s CPU a process against
    # 0.2-0.4 s for the tt section alone. tests/perf.test checks that
    # "reduced" and "kit" measure the same values.
    variable models reduced
    # the version of Flatten and Reduce: part of the key of the index of
    # generated files under the cache (change it when either changes)
    variable reducer 2
    # generated files found through the index: key -> path
    variable modelhits [dict create]
    # generated model files: key -> {name text}
    variable modeltexts [dict create]
}

# docap::deck::template --
#
#	The text of a template, read once.
#
# Arguments:
#	name	template name without .sp
#
# Results:
#	The text.

proc ::docap::deck::template {name} {
    variable templates
    if {![dict exists $templates $name]} {
        set p [file join $::docap::home templates $name.sp]
        if {![file exists $p]} {
            return -code error "docap: no deck template $p"
        }
        set f [open $p]; dict set templates $name [read $f]; close $f
    }
    return [dict get $templates $name]
}

# docap::deck::fill --
#
#	Fill a template.
#
# Arguments:
#	name	template name
#	map	dict of placeholder (without braces) -> text
#
# Results:
#	The deck text; an error if a placeholder is left unfilled.

proc ::docap::deck::fill {name map} {
    set m {}
    dict for {k v} $map { lappend m "{{$k}}" $v }
    set text [string map $m [template $name]]
    if {[regexp {\{\{([A-Z_0-9]+)\}\}} $text -> left]} {
        return -code error "docap: template $name: placeholder {{$left}} not filled"
    }
    return $text
}

# docap::deck::head --
#
#	The placeholders every deck shares: models, netlist, temperature,
#	supplies and the cell instance.
#
# Arguments:
#	kit	a kit dict
#	nl	a netlist dict
#	title	a title line
#
# Results:
#	A dict for fill.

proc ::docap::deck::head {kit nl title} {
    set vdd [dict get $kit vdd]
    set sup {}
    foreach p [concat [dict get $nl power] [dict get $nl ground] [dict get $nl wells]] {
        set v [expr {$p in {VGND VSS VNB} ? 0.0 : $vdd}]
        lappend sup "V$p $p 0 $v"
    }
    return [dict create TITLE $title MODEL_LIB [models $kit [dict get $nl file]] \
        SECTION [dict get $kit model_section] NETLIST [dict get $nl file] \
        TEMP [dict get $kit temp] SCALE [dict get $nl scale] \
        SUPPLIES [join $sup \n] \
        DUT "Xdut [join [dict get $nl ports]] [dict get $nl cell]"]
}

# docap::deck::fill_file --
#
#	Fill a template of any kind (Tcl for OpenSTA, Yosys script) named
#	with its extension.
#
# Arguments:
#	name	file name under templates/
#	map	dict of placeholder -> text
#
# Results:
#	The filled text.

proc ::docap::deck::fill_file {name map} {
    set p [file join $::docap::home templates $name]
    if {![file exists $p]} { return -code error "docap: no template $p" }
    set f [open $p]; set t [read $f]; close $f
    set m {}
    dict for {k v} $map { lappend m "{{$k}}" $v }
    return [string map $m $t]
}

# docap::deck::models --
#
#	The model library file a deck loads with .lib: the kit's own, or one
#	generated from it under the cache folder (models/<sha256>.lib, the
#	hash of its text, so that the deck text, the cache key of its run,
#	changes with any model text it loads).
#
# Arguments:
#	kit	a kit dict
#	netlist	the netlist file the deck includes: its device names choose
#		what "reduced" keeps
#
# Results:
#	The path of a library file holding the kit's model_section.

proc ::docap::deck::models {kit netlist} {
    variable models
    variable modeltexts
    variable modelhits
    variable reducer
    set lib [dict get $kit model_lib]
    set section [dict get $kit model_section]
    switch -- $models {
        kit { return $lib }
        section { set key [list $models $lib $section] }
        reduced {
            if {![file readable $netlist]} {
                return -code error "docap: netlist file not found: $netlist"
            }
            set key [list $models $lib $section $netlist [file mtime $netlist] [file size $netlist]]
        }
        default {
            return -code error "docap::deck: unknown models \"$models\", must be reduced, section or kit"
        }
    }
    # a generated file found through an index under the cache, keyed by
    # the contents of the library and the netlist: a warm run neither
    # flattens nor reduces
    set ikey [list $models $section [::docap::ngspice::FileHash $lib] $reducer]
    if {$models eq "reduced"} { lappend ikey [::docap::ngspice::FileHash $netlist] }
    set index [file join [::docap::ngspice::cachedir] models index [sha2::sha256 -hex $ikey]]
    if {[dict exists $modelhits $key]} { return [dict get $modelhits $key] }
    if {![dict exists $modeltexts $key] && [file exists $index]} {
        # the index holds the file's name and every file flattened into
        # it with its size and mtime: a changed include misses
        lassign [split [::docap::ngspice::Read $index] \n] name files
        set path [file join [::docap::ngspice::cachedir] models $name]
        set same [expr {$name ne "" && [file exists $path] && [llength $files]}]
        foreach f $files {
            lassign $f fp fs fm
            if {![file exists $fp] || [file size $fp] != $fs || [file mtime $fp] != $fm} { set same 0; break }
        }
        if {$same} {
            # found: this process asks the index no more
            dict set modelhits $key $path
            return $path
        }
    }
    if {![dict exists $modeltexts $key]} {
        variable flattened {}
        set lines [Flatten $lib $section 0]
        set what "inlined"
        if {$models eq "reduced"} {
            set f [open $netlist]; set t [read $f]; close $f
            lassign [Reduce $lines $t] lines kept
            set what "inlined, reduced to [join $kept {, }] (the devices of [file tail $netlist])"
        }
        set text "* docap: section $section of $lib, $what;\n* generated by docap::deck::models from the kit's files\n"
        append text ".lib $section\n[join $lines \n]\n.endl $section\n"
        dict set modeltexts $key [list [sha2::sha256 -hex $text].lib $text $flattened]
    }
    lassign [dict get $modeltexts $key] name text files
    set path [file join [::docap::ngspice::cachedir] models $name]
    if {![file exists $path]} {
        file mkdir [file dirname $path]
        ::docap::util::write_atomic $path $text
    }
    ::docap::util::write_atomic $index $name\n[list {*}$files]\n
    return $path
}

# docap::deck::Flatten --
#
#	The lines of a library section (or of a whole file) with every
#	.include and .lib call replaced by the lines it loads, relative paths
#	taken from the including file's folder as ngspice does.
#
# Arguments:
#	path	a SPICE file
#	section	the .lib section to take, or "" for the whole file
#	depth	include depth (a loop is an error)
#
# Results:
#	A list of lines.

proc ::docap::deck::Flatten {path section depth} {
    if {$depth > 20} {
        return -code error "docap: includes nested deeper than 20 at $path"
    }
    if {![file readable $path]} {
        return -code error "docap: model file not found: $path"
    }
    variable flattened
    lappend flattened [list $path [file size $path] [file mtime $path]]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    if {$section ne ""} {
        set in 0; set body {}
        foreach l $lines {
            set w [regexp -all -inline {\S+} [string tolower $l]]
            if {!$in} {
                if {[lindex $w 0] eq ".lib" && [llength $w] == 2 && [lindex $w 1] eq [string tolower $section]} {
                    set in 1
                }
            } elseif {[lindex $w 0] eq ".endl"} {
                set in 2; break
            } else {
                lappend body $l
            }
        }
        if {$in != 2} {
            return -code error "docap: no section \"$section\" (.lib $section ... .endl) in $path"
        }
        set lines $body
    }
    set dir [file dirname $path]
    set out {}
    foreach l $lines {
        if {[regexp -nocase {^\s*\.(include|inc|lib)\s+("[^"]*"|'[^']*'|\S+)\s*(\S*)} $l -> kw p sec]} {
            set p [string trim $p {"'}]
            if {[string tolower $kw] eq "lib" && $sec eq ""} {
                return -code error "docap: nested section \"$l\" in $path"
            }
            if {[string tolower $kw] ne "lib"} { set sec "" }
            set p [file join $dir $p]
            lappend out "* docap: from $p[expr {$sec ne "" ? " section $sec" : ""}]"
            lappend out {*}[Flatten $p $sec [expr {$depth + 1}]]
        } else {
            lappend out $l
        }
    }
    return $out
}

# docap::deck::Reduce --
#
#	Keep, of flattened model lines, every statement but the top-level
#	subcircuits and models no device of a netlist reaches (all bins of a
#	model are kept), and the top-level .param statements none of whose
#	names the kept text or the netlist uses, directly or through another
#	kept parameter. Options and comments stay, in order. Dropping an
#	unused parameter changes no value (a name still missing would be
#	ngspice's error, not a default); it is what makes the discrete
#	model set load in 0.17 s, not 3.2 s: of its ss section's 381 .param
#	statements (some 11,800 names, most of other devices) a standard
#	cell's devices name 26 (README, Model sets).
#
# Arguments:
#	lines	flattened lines
#	netlist	the text of the netlist file
#
# Results:
#	{kept-lines kept-names}: the names are the subcircuits and models kept.

proc ::docap::deck::Reduce {lines netlist} {
    # statements: {kind name lines}; kind subckt, model or other
    set blocks {}
    set cur {}
    set depth 0
    foreach l $lines {
        set w [string tolower [lindex [regexp -inline {\S+} $l] 0]]
        if {$depth > 0} {
            lset cur 2 end+1 $l
            if {$w eq ".subckt"} { incr depth }
            if {$w eq ".ends"} {
                incr depth -1
                if {$depth == 0} { lappend blocks $cur; set cur {} }
            }
            continue
        }
        if {[string index $w 0] eq "+" || [string index $w 0] eq "*" || $w eq ""} {
            # a continuation, a comment or a blank line belongs to the
            # statement before it
            if {$cur eq ""} { set cur [list other "" {}] }
            lset cur 2 end+1 $l
            continue
        }
        if {$cur ne ""} { lappend blocks $cur }
        set name [string tolower [lindex [regexp -all -inline {\S+} $l] 1]]
        switch -- $w {
            .subckt {
                set cur [list subckt $name [list $l]]
                set depth 1
            }
            .model {
                regsub {\.[0-9]+$} $name {} name
                set cur [list model $name [list $l]]
            }
            .param { set cur [list param "" [list $l]] }
            default { set cur [list other "" [list $l]] }
        }
    }
    if {$depth > 0} {
        return -code error "docap: model text ends inside subckt [lindex $cur 1]"
    }
    if {$cur ne ""} { lappend blocks $cur }
    set defined [dict create]
    set i 0
    foreach b $blocks {
        lassign $b kind name
        if {$kind in {subckt model}} { dict lappend defined $name $i }
        incr i
    }
    # names reached from the netlist's words and, through them, from the
    # kept statements' words (comments left out)
    set todo {}
    foreach t [Words $netlist] { if {[dict exists $defined $t]} { lappend todo $t } }
    foreach b $blocks {
        if {[lindex $b 0] in {other param}} {
            foreach t [Words [join [lindex $b 2] \n]] { if {[dict exists $defined $t]} { lappend todo $t } }
        }
    }
    set reached [Reach $todo $defined $blocks]
    set keep [KeptParams $blocks $reached $netlist]
    set out {}
    set i 0
    foreach b $blocks {
        lassign $b kind name ls
        if {$kind eq "other" || [dict exists $reached $name] || ($kind eq "param" && [dict exists $keep $i])} {
            lappend out {*}$ls
        }
        incr i
    }
    return [list $out [lsort [dict keys $reached]]]
}

# docap::deck::KeptParams --
#
#	The top-level .param statements that Reduce keeps: those that name
#	a parameter the kept statements or the netlist use, then those that
#	name one a kept .param uses, until none is added. A statement whose
#	names cannot be read is kept.
#
# Arguments:
#	blocks	Reduce's statements {kind name lines}
#	reached	dict of the subcircuit and model names kept
#	netlist	the netlist's text
#
# Results:
#	A dict: index of each kept .param statement in blocks -> 1.

proc ::docap::deck::KeptParams {blocks reached netlist} {
    # the names each .param statement defines, and where each is defined
    set defs [dict create]
    set byname [dict create]
    set used [dict create]
    foreach t [Words $netlist] { dict set used $t 1 }
    set i 0
    foreach b $blocks {
        lassign $b kind name ls
        if {$kind eq "param"} {
            set text [string tolower [join [lmap l $ls {expr {[string match {\**} [string trimleft $l]] ? "" : [string trimleft $l +]}}] " "]]
            regsub {^\s*\.param} $text "" text
            set names [lmap {- n} [regexp -all -inline {(?:^|[\s,])([a-z_][a-z0-9_]*)\s*=} $text] {set n}]
            if {![llength $names]} {
                foreach t [Words $text] { dict set used $t 1 }
                dict set defs $i {}
            } else {
                dict set defs $i $names
                foreach n $names { dict lappend byname $n $i }
            }
        } elseif {$kind eq "other" || [dict exists $reached $name]} {
            foreach t [Words [join $ls \n]] { dict set used $t 1 }
        }
        incr i
    }
    set keep [dict create]
    dict for {i names} $defs { if {![llength $names]} { dict set keep $i 1 } }
    set todo [lmap n [dict keys $byname] {expr {[dict exists $used $n] ? $n : [continue]}}]
    dict for {n -} [Reach $todo $byname $blocks] {
        foreach i [dict get $byname $n] { dict set keep $i 1 }
    }
    return $keep
}

# docap::deck::Reach --
#
#	The names reached from some names through the statements that
#	define them: each statement's words that name another defined
#	statement.
#
# Arguments:
#	todo	the names to start from
#	index	dict name -> indices of the statements defining it
#	blocks	the statements {kind name lines}
#
# Results:
#	A dict of the names reached -> 1.

proc ::docap::deck::Reach {todo index blocks} {
    set reached [dict create]
    while {[llength $todo]} {
        set todo [lassign $todo n]
        if {[dict exists $reached $n]} continue
        dict set reached $n 1
        foreach i [dict get $index $n] {
            foreach t [Words [join [lindex $blocks $i 2] \n]] {
                if {[dict exists $index $t] && ![dict exists $reached $t]} { lappend todo $t }
            }
        }
    }
    return $reached
}

# docap::deck::Words --
#
#	The distinct lower-case words of SPICE text outside comment lines.
#
# Arguments:
#	text	SPICE text
#
# Results:
#	A sorted list of words (letters, digits, underscores).

proc ::docap::deck::Words {text} {
    regsub -all -line {^\s*\*.*$} $text {} text
    return [lsort -unique [regexp -all -inline {[a-z0-9_]+} [string tolower $text]]]
}
