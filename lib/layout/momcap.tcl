# momcap.tcl -- a drawn interdigitated metal-oxide-metal (MOM) finger capacitor.
#
# Loaded with primitives.tcl by `package require layout`.  Structure as in Chiu and Ker,
# Microelectronics Reliability 54 (2014) 64-70, Fig. 7 and eq. 1-2: on each metal the
# fingers alternate between the two nets (lateral coupling, L (FX - 1) C_LY per layer),
# and one metal up the same positions carry the other net (vertical coupling between the
# layers, L FX C_AY).  Magic extracts no device from it: it is wiring of its two nets, and
# its value is the coupling capacitance the extraction finds between them.
#
#   momcap_check FX L MY W S GAP   refuses a size the layers' rules do not allow
#   momcap_size FX L MY W S GAP    {width height bus}: the drawn box, the bus bar height
#   momcap x0 y0 FX L MY W S GAP   draws it; returns the bus bars and the box
#
# Geometry, lower-left corner at (x0, y0), fingers vertical:
#   net b's bus bar along the bottom, net a's along the top, both on metal1..metal MY,
#   stacked with `strap` (via arrays between every pair of neighbouring metals);
#   FX finger positions of pitch W + S between them; on metal1 position 0 (the left one)
#   is net a's, and every position swaps nets from one metal to the next;
#   a finger joins its own bus and stops GAP short of the other one, so neighbours face
#   each other over L = the bars' inner distance - 2 GAP.

namespace eval ::layout {
    namespace export momcap momcap_check momcap_size
}

# Metals used by an MY-layer MOM: metal1 up.
proc ::layout::momcap_layers {my} {
    set layers [lrange [lsearch -all -inline -glob [metals] m*] 0 [expr {$my - 1}]]
    if {$my < 1 || [llength $layers] != $my} {
        error "layout: momcap needs 1 to [llength [lsearch -all -glob [metals] m*]] metals, not $my"
    }
    return $layers
}

proc ::layout::momcap_check {fx l my w s gap} {
    set layers [momcap_layers $my]
    if {$fx < 2 || $fx != int($fx)} { error "layout: momcap needs at least 2 fingers, not $fx" }
    if {$l <= 0} { error "layout: momcap finger overlap $l must be positive" }
    foreach m $layers {
        set n [string map {m met} $m]
        if {$w < [rule $n.width] - 1e-9} {
            error "layout: momcap finger width $w below [rule $n.width] ($n.width)"
        }
        if {$s < [rule $n.space] - 1e-9} {
            error "layout: momcap finger spacing $s below [rule $n.space] ($n.space)"
        }
        if {$gap < [rule $n.space] - 1e-9} {
            error "layout: momcap end gap $gap below [rule $n.space] ($n.space)"
        }
    }
    foreach v [list $w $s $gap $l] {
        if {abs([snap $v] - $v) > 1e-9} { error "layout: momcap size $v off the [rule grid] um grid" }
    }
    return $layers
}

# Bus bar height: the bar is a `strap` over metal1..MY, so it must hold strap's via array
# of every level it stacks (drawn via region plus the half spacing strap keeps inside
# each edge), and be at least as wide as each of its metals.
proc ::layout::momcap_bus {my} {
    set layers [momcap_layers $my]
    set h 0.0
    foreach m $layers { set h [expr {max($h, [rule [string map {m met} $m].width])}] }
    foreach kind [strap_kinds $layers] {
        set g [via_geom $kind]
        set h [expr {max($h, [via_min_region $kind] + [dict get $g space] - 2 * [dict get $g border])}]
    }
    return [snap_up $h]
}

proc ::layout::momcap_size {fx l my w s gap} {
    momcap_check $fx $l $my $w $s $gap
    set bus [momcap_bus $my]
    return [dict create width [expr {$fx * $w + ($fx - 1) * $s}] \
        height [expr {2 * $bus + 2 * $gap + $l}] bus $bus]
}

proc ::layout::momcap {x0 y0 fx l my w s gap} {
    set layers [momcap_check $fx $l $my $w $s $gap]
    set sz [momcap_size $fx $l $my $w $s $gap]
    set bus [dict get $sz bus]
    set x1 [expr {$x0 + [dict get $sz width]}]
    set y1 [expr {$y0 + [dict get $sz height]}]
    # inner edges of the bottom (net b) and top (net a) bars
    set yb [expr {$y0 + $bus}]
    set ya [expr {$y1 - $bus}]
    strap $layers $x0 $y0 $x1 $yb
    strap $layers $x0 $ya $x1 $y1
    set k 0
    foreach m $layers {
        for {set i 0} {$i < $fx} {incr i} {
            set x [expr {$x0 + $i * ($w + $s)}]
            if {($i + $k) % 2 == 0} {
                rect $m $x [expr {$yb + $gap}] [expr {$x + $w}] $ya
            } else {
                rect $m $x $yb [expr {$x + $w}] [expr {$ya - $gap}]
            }
        }
        incr k
    }
    return [dict create layers $layers box [list $x0 $y0 $x1 $y1] \
        bus_a [list $x0 $ya $x1 $y1] bus_b [list $x0 $y0 $x1 $yb]]
}
