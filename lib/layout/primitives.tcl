# primitives.tcl -- shared Magic layout primitives for sky130A cells.
#
# Loaded by `package require layout` inside a batch Magic session (the usrail build
# wrapper puts lib/layout on auto_path and sets ::layout_lib).  Coordinates are um in
# the edit cell; every design-rule number comes from sky130_rules.tcl by name.
#
#   rule NAME                      a named design rule (um)
#   snap V / um V                  grid snapping, Magic distance strings
#   rect / hwire / vwire           paint
#   via KIND x1 y1 x2 y2           a via array filling a metal overlap region
#   via_at KIND x y                one minimum via (both metals) centred on a point
#   via_column KIND x y1 y2 SIDE   a one-cut-wide via column on a narrow strip
#   via_stack FROM TO x1 y1 x2 y2  via arrays between any two metals over one region
#   strap LAYERS x1 y1 x2 y2       a rectangle on several metals, via-stacked over its area
#   (momcap.tcl) momcap ...        an interdigitated MOM finger capacitor
#   ptap_ring xl yb xr yt MODE ..  contacted p-tap guard ring (closed, open, none)
#   area_port NAME INDEX LAYERS .. a port labelled on a whole rectangle on each metal
#   net_label NAME LAYER x y       an internal net name
#   make / make_prefixed / probe / cellbox / place
#                                  generated cells: create (named for their layout),
#                                  measure, instance
#   open_top NAME                  an empty in-memory edit cell

namespace eval ::layout {
    namespace export rule snap um rect hwire vwire via via_at via_stack strap \
        via_column via_column_width ptap_ring ptap_ring_hw area_port net_label make make_prefixed \
        probe cellbox place open_top metals snap_up strap_kinds
    # Contact kinds: the metal below, the metal above, and the rule-name prefix.
    variable vias {
        mcon {li m1 mcon}
        via1 {m1 m2 via1}
        via2 {m2 m3 via2}
        via3 {m3 m4 via3}
        via4 {m4 m5 via4}
    }
    variable metals {li m1 m2 m3 m4 m5}
}

proc ::layout::rule {name} {
    return [::layout::rules::get $name]
}

proc ::layout::snap {v} {
    set g [rule grid]
    return [expr {round($v / $g) * $g}]
}

# Snapped up to the grid: for a size that must reach at least v.
proc ::layout::snap_up {v} {
    set g [rule grid]
    return [expr {ceil($v / $g - 1e-6) * $g}]
}

proc ::layout::um {v} {
    return [format %.3fum [snap $v]]
}

proc ::layout::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc ::layout::hwire {layer x1 x2 y hw} {
    rect $layer [expr {min($x1, $x2) - $hw}] [expr {$y - $hw}] [expr {max($x1, $x2) + $hw}] [expr {$y + $hw}]
}

proc ::layout::vwire {layer x y1 y2 hw} {
    rect $layer [expr {$x - $hw}] [expr {min($y1, $y2) - $hw}] [expr {$x + $hw}] [expr {max($y1, $y2) + $hw}]
}

proc ::layout::metals {} {
    variable metals
    return $metals
}

# ---------------------------------------------------------------- contacts

# Geometry of one contact kind from the rule table.  Magic draws a contact as the cut
# grown by the lower metal's minimum enclosure (its cifoutput `squares` border), so
#   drawn minimum = cut + 2 border, drawn spacing = cut spacing - 2 border,
# and `inset` is how far the drawn area must stay inside the metal overlap so that
# both metals also meet their one-sided and upper enclosures on every side.
proc ::layout::via_geom {kind} {
    variable vias
    if {![dict exists $vias $kind]} { error "layout: unknown contact kind '$kind'" }
    lassign [dict get $vias $kind] lo hi p
    if {$kind eq "mcon"} {
        # mcon is drawn as the bare cut (li1 covers it exactly, ct.3 on li1)
        set border [rule mcon.li.enc]
        set encs [list [rule mcon.m1.enc] [rule mcon.m1.enc1]]
    } else {
        set border [rule $p.$lo.enc]
        set encs [list [rule $p.$lo.enc1] [rule $p.$hi.enc] [rule $p.$hi.enc1]]
    }
    set inset 0.0
    foreach e $encs { set inset [expr {max($inset, $e - $border)}] }
    set cut [rule $p.cut]
    set space [rule $p.space]
    # per-metal growth beyond the drawn contact: on all sides, and on the one-sided axis
    if {$kind eq "mcon"} {
        set grow [dict create $lo {0.0 0.0} \
            $hi [list [expr {[rule mcon.m1.enc] - $border}] [expr {[rule mcon.m1.enc1] - $border}]]]
    } else {
        set grow [dict create \
            $lo [list [expr {[rule $p.$lo.enc] - $border}] [expr {[rule $p.$lo.enc1] - $border}]] \
            $hi [list [expr {[rule $p.$hi.enc] - $border}] [expr {[rule $p.$hi.enc1] - $border}]]]
    }
    return [dict create lo $lo hi $hi cut $cut space $space border $border inset $inset \
        min [expr {$cut + 2 * $border}] grow $grow]
}

# A column of minimum drawn width centred on x, drawn contact from y1 to y2, for
# contacts on narrow strips.  `onesided` says which axis takes the one-sided
# enclosure (via.5a, met2.5, via2.4a, ...): across (x, the strip must be that wide) or
# along (y, the strip may be as narrow as the contact).  Returns the cut count.
proc ::layout::via_column {kind x y1 y2 {onesided across}} {
    set g [via_geom $kind]
    set hw [expr {[dict get $g min] / 2.0}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    foreach l [list [dict get $g lo] [dict get $g hi]] {
        lassign [dict get $g grow $l] all one
        if {$onesided eq "across"} {
            set gx $one; set gy $all
        } elseif {$onesided eq "along"} {
            set gx $all; set gy $one
        } else {
            error "layout: via_column side '$onesided' (across, along)"
        }
        rect $l [expr {$x - $hw - $gx}] [expr {$ya - $gy}] [expr {$x + $hw + $gx}] [expr {$yb + $gy}]
    }
    rect $kind [expr {$x - $hw}] $ya [expr {$x + $hw}] $yb
    return [cuts_along $g [expr {$yb - $ya}]]
}

# Metal width across a via_column (the wider of its two metals).
proc ::layout::via_column_width {kind onesided} {
    set g [via_geom $kind]
    set w 0.0
    foreach l [list [dict get $g lo] [dict get $g hi]] {
        lassign [dict get $g grow $l] all one
        set w [expr {max($w, $onesided eq "across" ? $one : $all)}]
    }
    return [expr {[dict get $g min] + 2 * $w}]
}

# Cuts Magic fits along a drawn contact length d.
proc ::layout::cuts_along {g d} {
    set n [expr {int(floor(($d - 2 * [dict get $g border] + [dict get $g space] + 1e-6) / \
        ([dict get $g cut] + [dict get $g space])))}]
    return [expr {max($n, 0)}]
}

# A via array filling the overlap region of its two metals: both metals cover the
# region, the contact is drawn inset by the enclosure rules.  Returns the cut count.
proc ::layout::via {kind x1 y1 x2 y2} {
    set g [via_geom $kind]
    set in [dict get $g inset]
    set cx1 [snap [expr {min($x1, $x2) + $in}]]
    set cy1 [snap [expr {min($y1, $y2) + $in}]]
    set cx2 [snap [expr {max($x1, $x2) - $in}]]
    set cy2 [snap [expr {max($y1, $y2) - $in}]]
    set dx [expr {$cx2 - $cx1}]
    set dy [expr {$cy2 - $cy1}]
    if {$dx < [dict get $g min] - 1e-6 || $dy < [dict get $g min] - 1e-6} {
        error "layout: $kind region [format {%.3f x %.3f} [expr {$dx + 2 * $in}] [expr {$dy + 2 * $in}]] um is below one cut"
    }
    rect [dict get $g lo] $x1 $y1 $x2 $y2
    rect [dict get $g hi] $x1 $y1 $x2 $y2
    rect $kind $cx1 $cy1 $cx2 $cy2
    return [expr {[cuts_along $g $dx] * [cuts_along $g $dy]}]
}

# Smallest metal region that holds one cut of this kind.
proc ::layout::via_min_region {kind} {
    set g [via_geom $kind]
    return [expr {[dict get $g min] + 2 * [dict get $g inset]}]
}

proc ::layout::via_at {kind x y} {
    set h [expr {[via_min_region $kind] / 2.0}]
    return [via $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# Via arrays on every level from metal `from` up to metal `to` over one region
# (li m1 m2 m3 m4 m5).  Returns {kind cuts ...}.
proc ::layout::via_stack {from to x1 y1 x2 y2} {
    variable vias
    variable metals
    set i [lsearch -exact $metals $from]
    set j [lsearch -exact $metals $to]
    if {$i < 0 || $j < 0 || $i >= $j} { error "layout: no via stack from $from to $to" }
    set out {}
    dict for {kind spec} $vias {
        set k [lsearch -exact $metals [lindex $spec 0]]
        if {$k >= $i && $k < $j} {
            lappend out $kind [via $kind $x1 $y1 $x2 $y2]
        }
    }
    return $out
}

# A rectangle on a contiguous run of metals joined by via arrays (rails and straps),
# layers low to high, e.g. {m1 m2 m3 m4}.  Adjacent via levels never overlap: the
# rectangle is cut into segments along its long side, and via1/via3 sit in the even
# segments, via2/via4 in the odd ones.  Overlapping contacts become Magic's stacked
# contact types, and a port label on a metal over them is shrunk away from the
# rectangle.  Each array keeps half its drawn spacing from the rectangle's edge, so
# two straps may abut.  `seg` is the segment length (at least one via4 array).
# Returns {kind cuts ...}.
proc ::layout::strap {layers x1 y1 x2 y2 {seg 2.5}} {
    variable vias
    variable metals
    foreach l $layers { rect $l $x1 $y1 $x2 $y2 }
    set kinds [strap_kinds $layers]
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    set horiz [expr {$xb - $xa >= $yb - $ya}]
    set len [expr {$horiz ? $xb - $xa : $yb - $ya}]
    set n [expr {[llength $kinds] > 1 ? max(2, int(floor($len / $seg))) : 1}]
    set step [expr {$len / double($n)}]
    set out [dict create]
    foreach kind $kinds { dict set out $kind 0 }
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {($horiz ? $xa : $ya) + $i * $step}]
        set b [expr {$a + $step}]
        foreach kind $kinds {
            set level [lsearch -exact $metals [lindex [dict get $vias $kind] 0]]
            # odd levels (via1, via3) in odd segments, even ones (mcon, via2, via4) in
            # even segments: neighbours on the level list share a metal
            if {($level % 2) != ($i % 2) && $n > 1} { continue }
            set g [via_geom $kind]
            set m [expr {([dict get $g space] - 2 * [dict get $g border]) / 2.0}]
            if {$horiz} {
                set r [list [expr {$a + $m}] [expr {$ya + $m}] [expr {$b - $m}] [expr {$yb - $m}]]
            } else {
                set r [list [expr {$xa + $m}] [expr {$a + $m}] [expr {$xb - $m}] [expr {$b - $m}]]
            }
            dict incr out $kind [via $kind {*}$r]
        }
    }
    return $out
}

# Contact kinds a strap over these metals stacks: each pair of neighbouring metals.
proc ::layout::strap_kinds {layers} {
    variable vias
    set kinds {}
    dict for {kind spec} $vias {
        if {[lindex $spec 0] in $layers && [lindex $spec 1] in $layers} { lappend kinds $kind }
    }
    return $kinds
}

# ---------------------------------------------------------------- guard ring

# Contacted p-tap ring (tap, psdm via Magic's psubdiff, licon, li1, mcon, metal1) on the
# centre line (xl yb)-(xr yt).  mode: closed; open leaves a 1 um gap in the top side
# (the substrate stays tapped, so latch-up and LVS see no change, but there is no closed
# ring, a fault only a ring check sees); none draws nothing.  Contact rows stop short of
# the corners so the ring's li1 and metal1 corners stay plain.
#   ptap_ring xl yb xr yt MODE ?GAP? ?-implant p|n? ?-mcon 1|0?
# The options exist for planted faults that only a ring check should see: -implant n
# draws the same ring as an n-tap (nsdm, Magic's nsubdiff), -mcon 0 leaves out every
# mcon (tap, licon, li1 and metal1 kept), so the ring is tied to nothing by metal.
# Half widths of the ring's layers: tap holds a licon with licon.7 on both sides; li1
# and metal1 hold the contacts with li.5 / met1.5 margins.
proc ::layout::ptap_ring_hw {} {
    set hc [expr {[rule licon.cut] / 2.0}]
    return [dict create \
        psd [expr {[rule tap.ring.width] / 2.0}] \
        li [expr {$hc + [rule li.licon.enc1] / 2.0}] \
        m1 [expr {$hc + [rule mcon.m1.enc1] + [rule mcon.m1.enc]}]]
}

proc ::layout::ptap_ring {xl yb xr yt mode args} {
    set gap 1.0
    if {[llength $args] % 2} { set args [lassign $args gap] }
    set opts [dict merge {-implant p -mcon 1} $args]
    if {[dict size $opts] != 2} { error "layout: ptap_ring options -implant p|n, -mcon 1|0" }
    if {$mode eq "none"} { return }
    if {$mode ni {closed open}} { error "layout: ring mode '$mode' (closed, open, none)" }
    # tap and its licon as Magic names them for the implant
    switch [dict get $opts -implant] {
        p { set tap psd; set tapc psc }
        n { set tap nsd; set tapc nsc }
        default { error "layout: ring implant '[dict get $opts -implant]' (p, n)" }
    }
    set conts [expr {[dict get $opts -mcon] ? [list $tapc mcon] : [list $tapc]}]
    set closed [expr {$mode eq "closed"}]
    set xm [expr {($xl + $xr) / 2.0}]
    set g [expr {$gap / 2.0}]
    set hc [expr {[rule licon.cut] / 2.0}]
    set widths [ptap_ring_hw]
    dict for {layer hw} $widths {
        if {$layer eq "psd"} { set layer $tap }
        rect $layer [expr {$xl - $hw}] [expr {$yb - $hw}] [expr {$xr + $hw}] [expr {$yb + $hw}]
        rect $layer [expr {$xl - $hw}] [expr {$yb - $hw}] [expr {$xl + $hw}] [expr {$yt + $hw}]
        rect $layer [expr {$xr - $hw}] [expr {$yb - $hw}] [expr {$xr + $hw}] [expr {$yt + $hw}]
        if {$closed} {
            rect $layer [expr {$xl - $hw}] [expr {$yt - $hw}] [expr {$xr + $hw}] [expr {$yt + $hw}]
        } else {
            rect $layer [expr {$xl - $hw}] [expr {$yt - $hw}] [expr {$xm - $g}] [expr {$yt + $hw}]
            rect $layer [expr {$xm + $g}] [expr {$yt - $hw}] [expr {$xr + $hw}] [expr {$yt + $hw}]
        }
    }
    # contacts keep a tap-width margin from each corner and gap end
    set c [rule tap.ring.width]
    foreach t $conts {
        rect $t [expr {$xl + $c}] [expr {$yb - $hc}] [expr {$xr - $c}] [expr {$yb + $hc}]
        rect $t [expr {$xl - $hc}] [expr {$yb + $c}] [expr {$xl + $hc}] [expr {$yt - $c}]
        rect $t [expr {$xr - $hc}] [expr {$yb + $c}] [expr {$xr + $hc}] [expr {$yt - $c}]
        if {$closed} {
            rect $t [expr {$xl + $c}] [expr {$yt - $hc}] [expr {$xr - $c}] [expr {$yt + $hc}]
        } else {
            rect $t [expr {$xl + $c}] [expr {$yt - $hc}] [expr {$xm - $g - $c}] [expr {$yt + $hc}]
            rect $t [expr {$xm + $g + $c}] [expr {$yt - $hc}] [expr {$xr - $c}] [expr {$yt + $hc}]
        }
    }
    return [dict get $widths psd]
}

# ---------------------------------------------------------------- labels and ports

# A port labelled on a whole rectangle on each given metal, so the GDS carries a pin
# shape per metal.  Magic keeps one label per text and rectangle (a second label on
# the same rectangle replaces the first), so each further metal's label starts one grid
# step further in from the left edge.  `port make` needs the box on the label
# (`port NAME makeall` hangs in batch).
proc ::layout::area_port {name index layers x1 y1 x2 y2} {
    set g [rule grid]
    set i 0
    foreach layer $layers {
        box values [um [expr {$x1 + $i * $g}]] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make $index
        incr i
    }
}

# An internal net name as the schematic has it, so the extracted view keeps it.
proc ::layout::net_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# ---------------------------------------------------------------- generated cells

proc ::layout::make {dev args} {
    return [magic::gencell_makecell sky130::$dev {*}$args]
}

# A generated device renamed PREFIX_NAME, so that cells built by different layouts (each
# with its own prefix) can share one GDS.  The generator names a cell after a hash of
# its parameters, so a second call with the same parameters and prefix would make the
# same PREFIX_NAME: the fresh copy is dropped and the existing cell returned.
proc ::layout::make_prefixed {prefix dev args} {
    set c [make $dev {*}$args]
    set name ${prefix}_$c
    # `cellname list exists` answers the name, or 0
    if {[cellname list exists $name] eq $name} {
        cellname delete $c
    } else {
        cellname rename $c $name
    }
    return $name
}

# Bounding box (um, cell coordinates) of the given layers inside a generated cell,
# optionally only inside a window {x1 y1 x2 y2}: generator geometry is measured,
# never re-derived.
proc ::layout::probe {cell types {window {}}} {
    load $cell
    select top cell
    if {$window ne {}} {
        box values {*}[lmap v $window {um $v}]
    }
    select area $types
    set bb [select bbox]
    select clear
    return [lmap v $bb {magic::i2u $v}]
}

proc ::layout::cellbox {cell} {
    load $cell
    select top cell
    set bb [box values]
    select clear
    return [lmap v $bb {magic::i2u $v}]
}

# Instance of a cell with its origin at (x, y); returns the instance name.
proc ::layout::place {cell x y {orient {}}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq {}} {
        return [getcell $cell child 0 0]
    }
    return [getcell $cell $orient child 0 0]
}

# An empty in-memory edit cell: `load` alone would read a stale NAME.mag from the
# working directory and draw over it.
proc ::layout::open_top {name} {
    if {[cellname list exists $name] ne $name} {
        cellname create $name
    }
    load $name
    select top cell
    select clear
    foreach inst [cellname list childinst $name] {
        select cell $inst
        delete
    }
    select top cell
    erase *
    select clear
}

package provide layout 1.0
