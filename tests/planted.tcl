# planted.tcl -- deliberate test bugs: a patch (tests/cases/faults/*.patch)
# applied to a copy of the code (lib/, templates/, GAPS.md) outside the
# checkout, and a script run against that copy in a child tclsh. The
# product holds no switch for a fault; the patch's first line must say
# that it is a deliberate test bug. The child inherits the environment
# (DOCAP_CACHE: the runs the patch leaves unchanged are cache hits).
# Sourced after common.tcl.

# planted_copy --
#
#	A copy of the code with one patch applied.
#
# Arguments:
#	patch	the patch file's name under tests/cases/faults (or a list
#		of them, applied in order)
#
# Results:
#	The copy's folder; an error when the patch does not say it is a
#	deliberate test bug or does not apply.

# the folder of this process's copies (removed by planted_cleanup)
proc planted_root {} {
    set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    return [file join $tmp docap-planted-[pid]]
}
proc planted_cleanup {} { file delete -force [planted_root] }

proc planted_copy {patch} {
    # several patches (a list) are applied in order to one copy
    foreach x $patch {
        set p [file join $::repo tests cases faults $x]
        set f [open $p]; set first [gets $f]; close $f
        if {![string match "# deliberate test bug*" $first]} {
            return -code error "planted: $x does not start with \"# deliberate test bug\""
        }
    }
    set dir [file join [planted_root] [join [lmap x $patch {file rootname $x}] +]]
    file delete -force $dir
    file mkdir $dir
    foreach d {lib templates GAPS.md} { file copy [file join $::repo $d] $dir }
    # git apply outside a repository is a plain patch; it refuses a patch
    # whose context does not match (the code moved: the test fails)
    foreach x $patch {
        exec git -C $dir apply --unsafe-paths -p1 [file join $::repo tests cases faults $x]
    }
    return $dir
}

# planted_run --
#
#	Run a script against a patched copy in a child tclsh.
#
# Arguments:
#	patch	the patch file's name under tests/cases/faults
#	script	Tcl run after `package require docap` from the copy; its
#		result is returned
#
# Results:
#	The script's result; an error carrying the child's output when it
#	fails.

proc planted_run {patch script} {
    set dir [planted_copy $patch]
    set f [file join $dir planted.tcl]
    set h [open $f w]
    puts $h [list set ::auto_path [linsert $::auto_path 0 [file join $dir lib]]]
    puts $h "package require docap"
    puts $h [list if "\$::docap::home ne \"[file normalize $dir]\"" [list error "planted: docap was not loaded from the copy"]]
    puts $h "set __r \[eval [list $script]\]"
    puts $h {puts "PLANTED_RESULT [list $__r]"}
    close $h
    if {[catch {exec [info nameofexecutable] $f 2>@1} out]} {
        return -code error "planted: the script under $patch failed: $out"
    }
    if {![regexp -line {^PLANTED_RESULT (.*)$} $out -> r]} {
        return -code error "planted: no result from the script under $patch: $out"
    }
    return [lindex $r 0]
}
