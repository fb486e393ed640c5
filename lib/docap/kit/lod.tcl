# lod.tcl --
#
#	The devices' length of diffusion (LOD) from the layout: for each
#	transistor of a Magic extraction, the distance from its gate to the
#	end of its diffusion on either side (sa, sb) and to the neighbouring
#	gate where the diffusion is shared with another finger (sd), written
#	into the device lines of Magic's .ext file before ext2spice, which
#	passes name=value parameters of a device line through to the SPICE
#	instance. The sky130 device models carry the BSIM4 stress terms that
#	these values drive (saref, sbref, ku0, kvth0 ...), which do nothing
#	on an instance without sa/sb.
#
#	The diffusion is the active region as the layout draws it: every
#	diffusion layer (ndiff, pdiff, their contacts, the butted substrate
#	taps nsubdiff/psubdiff and their contacts) and the transistor layers
#	themselves (a channel is active under its gate), so a finger's sa
#	runs across the fingers beside it to the end of the shared
#	diffusion, as BSIM4 defines it. Where the diffusion's end is not the
#	same along the gate's width, the width is cut in strips at every edge
#	of the layout and sa is the one of BSIM4's irregular diffusion (BSIM4
#	manual, stress effect model, effective SA and SB of an irregular
#	LOD): 1/(sa + L/2) = sum over strips of (w_i / W) / (sa_i + L/2), the
#	same for sb. sd is the distance to the neighbouring gate, the
#	width-weighted mean over the strips and sides where the diffusion is
#	shared with another gate, 0 where it is shared with none (BSIM4's
#	default; BSIM4 reads sd only for nf > 1, and Magic's devices are one
#	finger each). sa is the side of lower x (or y), sb the other: the
#	model's terms are symmetric in the two.
#
#	This file is read by docap and also sourced into Magic's own Tcl
#	interpreter by the extraction script (templates/magic_extract.tcl,
#	docap::magic::script): it uses nothing but Tcl 8.6.

namespace eval ::docap::lod {
    namespace export rects device patch
    # Magic's transistor layers (sky130A.tech) and its diffusion layers
    variable transistor {^(sc)?[np]mos(hvt|lvt|mvt)?$|^(npd|npass|ppu|nsonos)$|^mv[np]mos$}
    variable diffusion {diff|subdiff}
}

# docap::lod::rects --
#
#	The rectangles of a Magic .mag file by layer.
#
# Arguments:
#	text	the .mag file's text
#
# Results:
#	A dict layer -> list of {x1 y1 x2 y2} in Magic's internal units;
#	an error when the text holds no rectangle.

proc ::docap::lod::rects {text} {
    set out [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$layer eq ""} {
                return -code error "docap::lod: a rect line before any layer: \"$line\""
            }
            dict lappend out $layer [list $a $b $c $d]
        }
    }
    if {![dict size $out]} {
        return -code error "docap::lod: no rect in the layout"
    }
    return $out
}

# docap::lod::Layers --
#
#	The transistor rectangles (each with its layer) and the active
#	rectangles (diffusion and transistor) of a layout.

proc ::docap::lod::Layers {rects} {
    variable transistor
    variable diffusion
    set fets {}; set active {}
    dict for {layer rs} $rects {
        if {[regexp $transistor $layer]} {
            foreach r $rs { lappend fets [list $layer {*}$r]; lappend active $r }
        } elseif {[regexp $diffusion $layer]} {
            lappend active {*}$rs
        }
    }
    return [list $fets $active]
}

# docap::lod::Region --
#
#	The rectangles of one transistor: those of the transistor layer
#	that holds a point and the ones joined to them edge to edge.

proc ::docap::lod::Region {fets x y} {
    set seed ""
    foreach f $fets {
        lassign $f layer x1 y1 x2 y2
        if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} { set seed $f; break }
    }
    if {$seed eq ""} { return {} }
    set layer [lindex $seed 0]
    set region [list $seed]
    set rest [lmap f $fets { expr {$f ne $seed && [lindex $f 0] eq $layer ? $f : [continue]} }]
    set grew 1
    while {$grew} {
        set grew 0
        set left {}
        foreach f $rest {
            set touch 0
            foreach g $region {
                if {[Touch [lrange $f 1 4] [lrange $g 1 4]]} { set touch 1; break }
            }
            if {$touch} { lappend region $f; set grew 1 } else { lappend left $f }
        }
        set rest $left
    }
    return $region
}

# docap::lod::Touch --
#
#	1 when two rectangles share a stretch of edge (or overlap).

proc ::docap::lod::Touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)}]
}

# docap::lod::device --
#
#	The length of diffusion of the transistor at a point of a layout.
#
# Arguments:
#	rects	the layout (docap::lod::rects)
#	x y	a point of the transistor (the corner an .ext device line
#		gives)
#	l w	its gate length and width as the .ext file states them, in
#		the same units
#
# Results:
#	A dict: layer, axis (x: the channel runs along x, the gate is a
#	vertical stripe; y: the other way), sa, sb, sd (internal units, real
#	numbers), strips (the number of strips of the width), shared ({a b}:
#	1 where the diffusion on the sa or sb side is shared with another
#	gate in some strip, 0 where it ends with none between). An error
#	naming the point when no transistor holds it, when its gate is not
#	a rectangle of length l and width w, or when no diffusion reaches
#	it on either side.

proc ::docap::lod::device {rects x y l w} {
    lassign [Layers $rects] fets active
    set region [Region $fets [expr {$x + 0.5}] [expr {$y + 0.5}]]
    if {![llength $region]} {
        return -code error "docap::lod: no transistor layer at ($x, $y)"
    }
    set layer [lindex $region 0 0]
    set bx1 Inf; set by1 Inf; set bx2 -Inf; set by2 -Inf; set area 0
    foreach f $region {
        lassign $f - x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]; set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]; set by2 [expr {max($by2, $y2)}]
        incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    set dx [expr {$bx2 - $bx1}]; set dy [expr {$by2 - $by1}]
    if {$area != $dx * $dy} {
        return -code error "docap::lod: the $layer transistor at ($x, $y) is not a rectangle (a bent gate), its sa/sb are not computed"
    }
    # the channel's axis: the gate's length runs along it
    if {$dx == $l && $dy == $w && $dx != $dy} {
        set axis x
    } elseif {$dy == $l && $dx == $w && $dx != $dy} {
        set axis y
    } elseif {$dx == $dy && $dx == $l && $l == $w} {
        set axis [SquareAxis $active $bx1 $by1 $bx2 $by2]
    } else {
        return -code error "docap::lod: the $layer transistor at ($x, $y) is $dx by $dy, the .ext file states l=$l w=$w"
    }
    # work in (along, across) coordinates: along the channel, across it
    if {$axis eq "x"} {
        set g [list $bx1 $bx2 $by1 $by2]
        set act $active
        set others [lmap f $fets { expr {$f in $region ? [continue] : [lrange $f 1 4]} }]
    } else {
        set g [list $by1 $by2 $bx1 $bx2]
        set act [lmap r $active { lassign $r a b c d; list $b $a $d $c }]
        set others [lmap f $fets { expr {$f in $region ? [continue] : [list [lindex $f 2] [lindex $f 1] [lindex $f 4] [lindex $f 3]]} }]
    }
    lassign $g g1 g2 c1 c2
    set len [expr {double($g2 - $g1)}]
    # strip edges across the width: every edge of an active rectangle
    set cuts [list $c1 $c2]
    foreach r $act {
        foreach v [list [lindex $r 1] [lindex $r 3]] {
            if {$v > $c1 && $v < $c2} { lappend cuts $v }
        }
    }
    set cuts [lsort -integer -unique $cuts]
    set inva 0.0; set invb 0.0; set sdsum 0.0; set sdw 0.0; set n 0; set sha 0; set shb 0
    foreach ca [lrange $cuts 0 end-1] cb [lrange $cuts 1 end] {
        set m [expr {($ca + $cb) / 2.0}]
        set h [expr {double($cb - $ca)}]
        lassign [Span $act $m $g1 $g2] a1 a2
        if {$a1 eq ""} {
            return -code error "docap::lod: the $layer transistor at ($x, $y) has no diffusion at its gate"
        }
        set sa [expr {$g1 - $a1}]; set sb [expr {$a2 - $g2}]
        if {$sa <= 0 || $sb <= 0} {
            return -code error "docap::lod: the $layer transistor at ($x, $y) has no diffusion on one side of its gate"
        }
        set inva [expr {$inva + $h / ($sa + $len / 2.0)}]
        set invb [expr {$invb + $h / ($sb + $len / 2.0)}]
        # the neighbouring gates on the same diffusion, either side
        set left -Inf; set right Inf
        foreach o $others {
            lassign $o o1 oc1 o2 oc2
            if {$m <= $oc1 || $m >= $oc2} continue
            if {$o2 <= $g1 && $o1 >= $a1} { set left [expr {max($left, $o2)}] }
            if {$o1 >= $g2 && $o2 <= $a2} { set right [expr {min($right, $o1)}] }
        }
        if {$left > -Inf} { set sdsum [expr {$sdsum + $h * ($g1 - $left)}]; set sdw [expr {$sdw + $h}]; set sha 1 }
        if {$right < Inf} { set sdsum [expr {$sdsum + $h * ($right - $g2)}]; set sdw [expr {$sdw + $h}]; set shb 1 }
        incr n
    }
    set wd [expr {double($c2 - $c1)}]
    return [dict create layer $layer axis $axis \
        sa [expr {$wd / $inva - $len / 2.0}] sb [expr {$wd / $invb - $len / 2.0}] \
        sd [expr {$sdw > 0 ? $sdsum / $sdw : 0.0}] strips $n shared [list $sha $shb]]
}

# docap::lod::Span --
#
#	The stretch of active area along the channel, on the line across
#	position m, that holds the gate [g1, g2]: {a1 a2}, or {} when none.

proc ::docap::lod::Span {act m g1 g2} {
    set iv {}
    foreach r $act {
        lassign $r x1 y1 x2 y2
        if {$m > $y1 && $m < $y2} { lappend iv [list $x1 $x2] }
    }
    set cur {}
    foreach i [lsort -integer -index 0 $iv] {
        lassign $i a b
        if {[llength $cur] && $a <= [lindex $cur 1]} {
            lset cur 1 [expr {max([lindex $cur 1], $b)}]
            continue
        }
        if {[llength $cur] && [lindex $cur 0] <= $g1 && [lindex $cur 1] >= $g2} { return $cur }
        set cur [list $a $b]
    }
    if {[llength $cur] && [lindex $cur 0] <= $g1 && [lindex $cur 1] >= $g2} { return $cur }
    return {}
}

# docap::lod::SquareAxis --
#
#	The channel's axis of a square gate: the one whose two ends the
#	diffusion touches.

proc ::docap::lod::SquareAxis {active x1 y1 x2 y2} {
    set tx 0; set ty 0
    foreach r $active {
        lassign $r a b c d
        if {($c == $x1 || $a == $x2) && min($d, $y2) > max($b, $y1)} { incr tx }
        if {($d == $y1 || $b == $y2) && min($c, $x2) > max($a, $x1)} { incr ty }
    }
    return [expr {$tx >= $ty ? "x" : "y"}]
}

# docap::lod::patch --
#
#	Write sa, sb and sd (microns) into the transistor lines of a Magic
#	.ext file, after the device's position, where ext2spice passes
#	them through to the SPICE instance.
#
# Arguments:
#	ext	the .ext file (rewritten through a temporary file)
#	mag	the .mag file of the same cell as Magic holds it
#	unit	microns per internal unit (Magic's "cif scale out")
#
# Results:
#	The number of devices given values; an error naming the device when
#	a transistor's values cannot be computed, when a MOS device line
#	(msubckt, fet, mosfet, asymmetric) lies on no transistor layer, or
#	when a line carries sa/sb already.

proc ::docap::lod::patch {ext mag unit} {
    set f [open $mag]; set rects [rects [read $f]]; close $f
    set f [open $ext]; set lines [split [read $f] \n]; close $f
    lassign [Layers $rects] fets
    set out {}; set n 0
    foreach line $lines {
        # a MOS device line (Magic's device classes of a transistor);
        # resistors (devres), diodes and capacitors are left as they are
        if {![regexp {^(device (msubckt|fet|mosfet|asymmetric) (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+)( .*)$} $line -> head - model x y rest]} {
            lappend out $line
            continue
        }
        if {![llength [Region $fets [expr {$x + 0.5}] [expr {$y + 0.5}]]]} {
            return -code error "docap::lod: device $model at ($x, $y) in $ext lies on no transistor layer"
        }
        if {[regexp {\s(sa|sb|sd)=} $rest]} {
            return -code error "docap::lod: device $model at ($x, $y) in $ext carries sa/sb/sd already"
        }
        if {![regexp {\sl=(\d+)} $rest -> l] || ![regexp {\sw=(\d+)} $rest -> w]} {
            return -code error "docap::lod: device $model at ($x, $y) in $ext has no l= and w="
        }
        if {[catch {device $rects $x $y $l $w} d]} {
            return -code error "$d (device $model in $ext)"
        }
        set v {}
        foreach k {sa sb sd} { lappend v "$k=[Micron [expr {[dict get $d $k] * $unit}]]" }
        lappend out "$head [join $v { }]$rest"
        incr n
    }
    set tmp $ext.lod
    set f [open $tmp w]; puts -nonewline $f [join $out \n]; close $f
    file rename -force $tmp $ext
    return $n
}

# docap::lod::Micron --
#
#	A length in microns as written: 0.1 nm resolution, no trailing
#	zeros.

proc ::docap::lod::Micron {v} {
    set s [format %.4f $v]
    set s [string trimright [string trimright $s 0] .]
    return [expr {$s eq "" || $s eq "-0" ? "0" : $s}]
}
