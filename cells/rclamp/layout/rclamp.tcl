# rclamp.tcl -- Magic layout generator for the RC-triggered rail clamp `rclamp`.
#
# Sourced by the usrail wrapper inside a batch Magic session on the sky130A kit.
# The wrapper has set ::layout_param (discharge_w, discharge_nf, discharge_l, fault);
# this script draws `rclamp` in memory and leaves it as the edit cell.  The wrapper
# writes and extracts it, so nothing here writes a file or quits.
#
# Floorplan (y grows upward), all rails metal1+metal2 with via1 arrays:
#   MIM caps C1 C2 (metal3/metal4), bottom plates via2-strapped to VSS2
#   VSS2 rail
#   nfet row: XN1 XN2 XN3 XR (each in its generator p-tap ring)
#   channel: metal2 signal tracks, metal3 VX track
#   pfet row: XP1 XP2 XP3 (merged n-well, n-tap rings on VDD), then the small
#   MIM cap XCB (B to VDD) in the free space right of XP3, on the VDD rail
#   VDD rail
#   discharge nfet: rows of fingers inside a drawn p-tap guard ring
#   VSS rail
# A VSS column at the right edge ties VSS and VSS2; the discharge block grows by
# adding finger rows, so W only changes the block height.

namespace eval rclamp {
    # Rail widths are sized for a 1 A ESD pulse (about 125 mA/um per metal layer).
    variable rail_w 4.0
    variable rail2_w 3.0
    variable col_w 4.0
    variable spine_w 2.0
    # Longest finger row (um): every n-diff must stay within 15 um of the ring's
    # p-tap (latch-up rule LU.2), so rows stop well short of 30 um.
    variable max_row 26.0
    variable grid 0.005
}

# ---------------------------------------------------------------- primitives

proc rclamp::param {key} {
    return [dict get $::layout_param $key]
}

proc rclamp::snap {v} {
    variable grid
    return [expr {round($v / $grid) * $grid}]
}

proc rclamp::um {v} {
    return [format %.3fum [snap $v]]
}

proc rclamp::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Contact area with both metals grown around it; Magic cuts the array on output.
proc rclamp::via {kind x1 y1 x2 y2} {
    set layers [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $kind]
    foreach l $layers {
        rect $l [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $kind $x1 $y1 $x2 $y2
}

# Square via of minimum drawn size centred on a point.
proc rclamp::via_at {kind x y} {
    set h [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    via $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack from metal1 up to metal3 at one point (signal crossings of the rails).
proc rclamp::stack13 {x y} {
    foreach l {m1 m2 m3} {
        rect $l [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Stack from metal1 up to metal4 at one point (B from XN3's gate pad to XCB).
proc rclamp::stack14 {x y} {
    stack13 $x $y
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via_at via3 $x $y
}

proc rclamp::hwire {layer x1 x2 y hw} {
    rect $layer [expr {min($x1, $x2) - $hw}] [expr {$y - $hw}] [expr {max($x1, $x2) + $hw}] [expr {$y + $hw}]
}

proc rclamp::vwire {layer x y1 y2 hw} {
    rect $layer [expr {$x - $hw}] [expr {min($y1, $y2) - $hw}] [expr {$x + $hw}] [expr {max($y1, $y2) + $hw}]
}

# ---------------------------------------------------------------- devices

proc rclamp::make {dev args} {
    return [magic::gencell_makecell sky130::$dev {*}$args]
}

# Bounding box (um, cell coordinates) of the given layers inside a generated cell,
# optionally only inside a window; generator geometry is measured, not re-derived.
proc rclamp::probe {cell types {window {}}} {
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

proc rclamp::cellbox {cell} {
    load $cell
    select top cell
    set bb [box values]
    select clear
    return [lmap v $bb {magic::i2u $v}]
}

# Place a generated cell with its origin at (x, y); returns the instance name.
proc rclamp::place {cell x y {orient {}}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq {}} {
        return [getcell $cell child 0 0]
    }
    return [getcell $cell $orient child 0 0]
}

# Measured pin geometry of a single-finger MOS: strip centres, pad centre, ring box.
proc rclamp::mos_info {cell diffc tapc} {
    set d [probe $cell $diffc]
    set p [probe $cell pc]
    set r [probe $cell $tapc]
    set b [cellbox $cell]
    return [dict create \
        sl [expr {[lindex $d 0] + 0.085}] sr [expr {[lindex $d 2] - 0.085}] \
        sy [expr {([lindex $d 1] + [lindex $d 3]) / 2.0}] \
        sh [expr {[lindex $d 3] - [lindex $d 1]}] \
        px [expr {([lindex $p 0] + [lindex $p 2]) / 2.0}] \
        ph [expr {([lindex $p 2] - [lindex $p 0]) / 2.0}] \
        py [expr {([lindex $p 1] + [lindex $p 3]) / 2.0}] \
        rb [expr {[lindex $r 1] + 0.085}] rt [expr {[lindex $r 3] - 0.085}] \
        bb $b]
}

# Multi-finger MOS: first/last strip, pitch, strip span and pad rows.
proc rclamp::fingers_info {cell diffc nf} {
    set d [probe $cell $diffc]
    set p [probe $cell pc]
    set xs [expr {[lindex $d 0] + 0.085}]
    set xe [expr {[lindex $d 2] - 0.085}]
    return [dict create xs $xs xe $xe pitch [expr {($xe - $xs) / $nf}] \
        yb [lindex $d 1] yt [lindex $d 3] \
        pb [expr {[lindex $p 1] + 0.085}] pt [expr {[lindex $p 3] - 0.085}] \
        bb [cellbox $cell]]
}

# ---------------------------------------------------------------- finger rows

# Via1 columns from the S/D strips of one finger row to the metal2 bands: odd
# strips to the upper half when odd_up, even strips to the other half.  Strips are
# widened under the via because the generator strip (0.23) is narrower than via1.
proc rclamp::strap_row {x0 pitch n yc half odd_up} {
    set lo [expr {$yc - $half + 0.10}]
    set hi [expr {$yc + $half - 0.10}]
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$x0 + $j * $pitch}]
        set up [expr {($j % 2 == 1) == $odd_up}]
        if {$up} {
            set y1 [expr {$yc + 0.30}]; set y2 $hi
        } else {
            set y1 $lo; set y2 [expr {$yc - 0.30}]
        }
        rect m1 [expr {$x - 0.16}] [expr {$y1 - 0.06}] [expr {$x + 0.16}] [expr {$y2 + 0.06}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# Gate bus on metal1 over a row of pads (pads alternate top/bottom for short L).
proc rclamp::gate_bus {x1 x2 yp} {
    rect m1 $x1 [expr {$yp - 0.115}] $x2 [expr {$yp + 0.185}]
}

proc rclamp::gate_bus_bot {x1 x2 yp} {
    rect m1 $x1 [expr {$yp - 0.185}] $x2 [expr {$yp + 0.115}]
}

# Contacted p-tap ring (tap, psdm via psubdiff, licon, li1, mcon, metal1); (xl yb
# xr yt) is the ring centre line.  Contacts stop short of the corners.  mode is
# closed, open or none. open leaves a 1 um gap in the top side: the substrate stays
# tapped (no latch-up or LVS change) but there is no closed ring, a fault only the
# ring check can see. none draws nothing (the brief's "guard ring deleted").
proc rclamp::ptap_ring {xl yb xr yt mode} {
    if {$mode eq "none"} { return }
    set closed [expr {$mode eq "closed"}]
    set xm [expr {($xl + $xr) / 2.0}]
    foreach {layer hw} {psd 0.205 li 0.125 m1 0.20} {
        rect $layer [expr {$xl - $hw}] [expr {$yb - $hw}] [expr {$xr + $hw}] [expr {$yb + $hw}]
        rect $layer [expr {$xl - $hw}] [expr {$yb - $hw}] [expr {$xl + $hw}] [expr {$yt + $hw}]
        rect $layer [expr {$xr - $hw}] [expr {$yb - $hw}] [expr {$xr + $hw}] [expr {$yt + $hw}]
        if {$closed} {
            rect $layer [expr {$xl - $hw}] [expr {$yt - $hw}] [expr {$xr + $hw}] [expr {$yt + $hw}]
        } else {
            rect $layer [expr {$xl - $hw}] [expr {$yt - $hw}] [expr {$xm - 0.5}] [expr {$yt + $hw}]
            rect $layer [expr {$xm + 0.5}] [expr {$yt - $hw}] [expr {$xr + $hw}] [expr {$yt + $hw}]
        }
    }
    set c 0.45
    foreach t {psc mcon} {
        rect $t [expr {$xl + $c}] [expr {$yb - 0.085}] [expr {$xr - $c}] [expr {$yb + 0.085}]
        rect $t [expr {$xl - 0.085}] [expr {$yb + $c}] [expr {$xl + 0.085}] [expr {$yt - $c}]
        rect $t [expr {$xr - 0.085}] [expr {$yb + $c}] [expr {$xr + 0.085}] [expr {$yt - $c}]
        if {$closed} {
            rect $t [expr {$xl + $c}] [expr {$yt - 0.085}] [expr {$xr - $c}] [expr {$yt + 0.085}]
        } else {
            rect $t [expr {$xl + $c}] [expr {$yt - 0.085}] [expr {$xm - 0.5 - $c}] [expr {$yt + 0.085}]
            rect $t [expr {$xm + 0.5 + $c}] [expr {$yt - 0.085}] [expr {$xr - $c}] [expr {$yt + 0.085}]
        }
    }
}

# ---------------------------------------------------------------- discharge block

# Splits nf fingers into rows of at most max_fpr, as even as possible.
proc rclamp::row_split {nf max_fpr} {
    set rows [expr {($nf + $max_fpr - 1) / $max_fpr}]
    set base [expr {$nf / $rows}]
    set extra [expr {$nf % $rows}]
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend out [expr {$base + ($r < $extra ? 1 : 0)}]
    }
    return $out
}

# Generates one finger-row cell per distinct finger count and measures it.
proc rclamp::discharge_cells {w nf l fault} {
    set wf [expr {$w / double($nf)}]
    if {$wf < 1.4} {
        error "rclamp: finger width $wf um too small for the strap via columns"
    }
    # The width fault drops one finger: same topology, smaller total W.
    set ndraw [expr {$fault eq "width" ? $nf - 1 : $nf}]
    # Finger pitch estimate (gate + contacted S/D) only sets the row length.
    variable max_row
    set fpr [expr {max(1, int($max_row / (max($l, 0.185) + 0.30)))}]
    set split [row_split $ndraw $fpr]
    set info [dict create split $split]
    foreach k [lsort -unique -integer $split] {
        set c [make sky130_fd_pr__nfet_01v8 w $wf l $l nf $k guard 0]
        dict set info $k [dict merge [fingers_info $c ndc $k] [dict create cell $c]]
    }
    return $info
}

# Draws the discharge rows, ring, bands and spines above y0 with the VDD spine at
# x0.  Returns a dict of the points the rest of the cell connects to.
proc rclamp::discharge_draw {info x0 y0 ring} {
    variable spine_w
    variable rail_w
    set split [dict get $info split]
    set f0 [dict get $info [lindex $split 0]]
    set pitch [dict get $f0 pitch]
    set half [expr {([dict get $f0 yt] - [dict get $f0 yb]) / 2.0}]
    set ymid [expr {([dict get $f0 yt] + [dict get $f0 yb]) / 2.0}]
    set pad_t [expr {[dict get $f0 pt] - $ymid}]
    set pad_b [expr {[dict get $f0 pb] - $ymid}]
    # Row pitch: both gate buses plus metal1 spacing between neighbouring rows.
    set rpitch [expr {$pad_t - $pad_b + 0.185 * 2 + 0.40}]

    set xl [expr {$x0 + $spine_w + 0.5}]
    set xs [expr {$xl + 1.75}]
    set yb [expr {$y0 + $rail_w - 0.2}]
    set yc0 [expr {$yb + 0.505 + 0.185 - $pad_b}]

    set xe $xs
    set ycs {}
    for {set r 0} {$r < [llength $split]} {incr r} {
        set k [lindex $split $r]
        set d [dict get $info $k]
        set yc [expr {$yc0 + $r * $rpitch}]
        lappend ycs $yc
        place [dict get $d cell] [expr {$xs - [dict get $d xs]}] [expr {$yc - $ymid}]
        set xr_row [expr {$xs + $k * $pitch}]
        set xe [expr {max($xe, $xr_row)}]
        strap_row $xs $pitch $k $yc $half [expr {$r % 2 == 0}]
        gate_bus [expr {$xs - 0.6}] $xr_row [expr {$yc + $pad_t}]
        gate_bus_bot [expr {$xs - 0.6}] $xr_row [expr {$yc + $pad_b}]
    }
    set yctop [lindex $ycs end]
    set rows [llength $ycs]

    # Gate spine inside the ring, and the metal3 exit at the top-left corner
    # (metal3 because metal1/metal2 are taken by the ring and the rails).
    set spine_b [expr {$yc0 + $pad_b - 0.185}]
    set spine_t [expr {$yctop + $pad_t + 0.185}]
    rect m1 [expr {$xs - 0.6}] $spine_b [expr {$xs - 0.3}] $spine_t
    set vgx [expr {$xs - 1.05}]
    set vgy [expr {$yctop + $pad_t - 0.115 + 0.3}]
    rect m1 [expr {$xs - 1.35}] [expr {$yctop + $pad_t - 0.115}] [expr {$xs - 0.3}] $spine_t
    stack13 $vgx $vgy

    set xr [expr {$xe + 0.65}]
    set yt [expr {$vgy + 0.3 + 0.3 + 0.205}]
    ptap_ring $xl $yb $xr $yt $ring
    set vdd_y [expr {$yt + 0.2 + 0.3}]

    # Metal2 bands: VSS below row 0, then alternating between rows; inner VDD
    # bands leave to the left spine, inner VSS bands to the right spine.
    set bx1 [expr {$xs - 0.25}]
    set bx2 [expr {$xe + 0.25}]
    set vss_x2 [expr {$xr + 0.5 + $spine_w}]
    set vss_top {}
    set vdd_bot {}
    rect m2 $bx1 [expr {$y0 + 1.0}] $bx2 [expr {[lindex $ycs 0] - 0.15}]
    for {set r 0} {$r < $rows - 1} {incr r} {
        set y1 [expr {[lindex $ycs $r] + 0.15}]
        set y2 [expr {[lindex $ycs [expr {$r + 1}]] - 0.15}]
        if {$r % 2 == 0} {
            rect m2 $x0 $y1 $bx2 $y2
            if {$vdd_bot eq {}} { set vdd_bot $y1 }
        } else {
            rect m2 $bx1 $y1 $vss_x2 $y2
            set vss_top $y2
        }
    }
    set y1 [expr {$yctop + 0.15}]
    if {($rows - 1) % 2 == 0} {
        rect m2 $bx1 $y1 $bx2 [expr {$vdd_y + 1.0}]
    } else {
        set vss_top [expr {$yctop + $half}]
        rect m2 $bx1 $y1 $vss_x2 $vss_top
    }
    if {$vdd_bot ne {}} {
        rect m2 $x0 $vdd_bot [expr {$x0 + $spine_w}] [expr {$vdd_y + 1.0}]
    }
    if {$vss_top ne {}} {
        rect m2 [expr {$xr + 0.5}] [expr {$y0 + 1.0}] $vss_x2 $vss_top
    }
    return [dict create vdd_y $vdd_y vgx $vgx vgy $vgy xl $xl yb $yb xright $vss_x2]
}

# ---------------------------------------------------------------- rails

proc rclamp::rail {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# ---------------------------------------------------------------- logic row

# Creates the small devices and measures them before anything is placed.
proc rclamp::make_logic {} {
    set n {nfet_01v8 topc 0 botc 1 viagt 100}
    set p {pfet_01v8 topc 1 botc 0 viagb 100}
    set d [dict create]
    foreach {name kind w l} {XP1 p 2 0.25  XP2 p 0.42 4  XN1 n 2 0.15  XN2 n 2 0.15  XN3 n 0.42 8} {
        set spec [set $kind]
        set c [make sky130_fd_pr__[lindex $spec 0] w $w l $l nf 1 guard 1 {*}[lrange $spec 1 end]]
        set i [mos_info $c [expr {$kind eq "n" ? "ndc" : "pdc"}] [expr {$kind eq "n" ? "psc" : "nsc"}]]
        dict set d $name [dict merge $i [dict create cell $c]]
    }
    # XP3: w is per finger in the generator (netgen compares the summed width).
    set c [make sky130_fd_pr__pfet_01v8 w 5 l 0.25 nf 4 guard 1 viagb 100]
    set i [fingers_info $c pdc 4]
    set r [probe $c nsc]
    dict set i rb [expr {[lindex $r 1] + 0.085}]
    dict set i rt [expr {[lindex $r 3] - 0.085}]
    dict set i rr [expr {[lindex $r 2] - 0.085}]
    dict set d XP3 [dict merge $i [dict create cell $c]]
    # Resistor: head contacts measured in the upper half, drawn rotated later.
    set c [make sky130_fd_pr__res_xhigh_po_0p35 l 13.6 guard 1 viagl 100 viagr 100]
    set b [cellbox $c]
    set h [probe $c xpc [list [lindex $b 0] 0 [lindex $b 2] [lindex $b 3]]]
    dict set d XR [dict create cell $c bb $b \
        hc [expr {([lindex $h 1] + [lindex $h 3]) / 2.0}]]
    set c [make sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]
    dict set d C [dict create cell $c bb [cellbox $c] cm [probe $c mimcap] m4 [probe $c m4]]
    # XCB: the top plate (capm) is contacted to metal4 over the plate, the bottom
    # plate's metal3 is the whole cell.
    set c [make sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
    dict set d CB [dict create cell $c bb [cellbox $c] cm [probe $c mimcap]]
    return $d
}

proc rclamp::half_w {i} {
    set b [dict get $i bb]
    return [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
}

# Via1 landing on a generator S/D strip (strip is narrower than via1).
proc rclamp::strip_via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc rclamp::via12_at {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Gate wire between two pad centres, exactly as wide as the generator's pad metal1
# so it leaves no sub-minimum notch at the pads.
proc rclamp::gate_wire {x y1 y2} {
    rect m1 [expr {$x - 0.145}] [expr {min($y1, $y2)}] [expr {$x + 0.145}] [expr {max($y1, $y2)}]
}

# One inverter column: pfet below the channel, nfet above, gate on metal1 at the
# pfet centre, output drains joined on metal2 at track y_out.
proc rclamp::inverter {pi px py ni nx ny y_out} {
    set pp [expr {$py + [dict get $pi py]}]
    set np [expr {$ny + [dict get $ni py]}]
    gate_wire $px $pp $np
    # sources: metal1 from the strip to the ring's metal1 side (supply)
    set psx [expr {$px + [dict get $pi sl]}]
    set nsx [expr {$nx + [dict get $ni sl]}]
    rect m1 [expr {$psx - 0.115}] [expr {$py + [dict get $pi rb]}] [expr {$psx + 0.115}] [expr {$py + [dict get $pi sy]}]
    rect m1 [expr {$nsx - 0.115}] [expr {$ny + [dict get $ni sy]}] [expr {$nsx + 0.115}] [expr {$ny + [dict get $ni rt]}]
    # drains
    set pdx [expr {$px + [dict get $pi sr]}]
    set pdy [expr {$py + [dict get $pi sy]}]
    set ndx [expr {$nx + [dict get $ni sr]}]
    set ndy [expr {$ny + [dict get $ni sy]}]
    strip_via $pdx $pdy
    strip_via $ndx $ndy
    vwire m2 $pdx $pdy $y_out 0.15
    vwire m2 $ndx $ndy $y_out 0.15
    hwire m2 $pdx $ndx $y_out 0.15
    return [list $pdx $ndx]
}

# ---------------------------------------------------------------- top level

# Label a metal point as a port; the box must sit on the label for `port make`.
proc rclamp::port_at {name index layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# Name an internal net as the schematic does, so the extracted view keeps VX, A, B, VG
# for the benches that probe them.
proc rclamp::net_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Start from an empty in-memory cell; `load` alone would read a stale rclamp.mag
# from the working directory and draw over it.
proc rclamp::open_top {name} {
    if {![cellname list exists $name]} {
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

# Floorplan of everything above the discharge block; returns a flat dict of
# positions (um).  Pfets abut (one merged n-well); each nfet sits above the pfet
# of its inverter so the gate is one straight metal1 wire.
proc rclamp::plan {dev blk} {
    variable rail_w
    variable rail2_w
    variable col_w
    set P1 [dict get $dev XP1]; set P2 [dict get $dev XP2]; set P3 [dict get $dev XP3]
    set N1 [dict get $dev XN1]; set N2 [dict get $dev XN2]; set N3 [dict get $dev XN3]
    set R [dict get $dev XR]; set C [dict get $dev C]
    set g [dict create vdd_y [dict get $blk vdd_y]]
    dict set g vdd_top [expr {[dict get $blk vdd_y] + $rail_w}]

    set px1 [expr {max(1.4, [half_w $P1])}]
    set px2 [expr {$px1 + [half_w $P1] + [half_w $P2]}]
    set px3 [expr {$px2 + [half_w $P2] + [half_w $P3]}]
    set nx2 [expr {$px2 + [dict get $P2 px] - [dict get $N2 px]}]
    # XN3's long gate pad (measured) must still cover the straight gate wire at
    # px3, 0.9 um inside its left end.
    set nx3 [expr {max($px3 + [dict get $N3 ph] - 0.9, $nx2 + [half_w $N2] + 0.3 + [half_w $N3])}]
    set rb [dict get $R bb]
    set r_len [expr {([lindex $rb 3] - [lindex $rb 1]) / 2.0}]
    set r_thk [expr {([lindex $rb 2] - [lindex $rb 0]) / 2.0}]
    set rx [expr {$nx3 + [half_w $N3] + 0.3 + $r_len}]
    dict set g px1 $px1; dict set g px2 $px2; dict set g px3 $px3
    dict set g nx1 [expr {$px1 + [dict get $P1 px] - [dict get $N1 px]}]
    dict set g nx2 $nx2; dict set g nx3 $nx3; dict set g rx $rx

    # Pfet rings sit 0.45 um above the VDD rail on narrow ties: metal1 wider than
    # 3 um needs 0.28 um to other metal1, which XP3's bottom gate bus would lack.
    set ch 0
    foreach k {1 2 3} {
        set i [set P$k]
        set y [expr {[dict get $g vdd_top] + 0.45 - [dict get $i rb]}]
        dict set g py$k $y
        set ch [expr {max($ch, $y + [lindex [dict get $i bb] 3])}]
    }
    # Channel: two metal2 track heights (outputs alternate) and the VX metal3.
    set y_lo [expr {$ch + 0.45}]
    set y_hi [expr {$y_lo + 0.7}]
    set nb [expr {$y_hi + 0.45}]
    set yt_n [expr {$nb + 2 * $r_thk}]
    foreach i [list $N1 $N2 $N3] {
        set yt_n [expr {max($yt_n, $nb - [lindex [dict get $i bb] 1] + [dict get $i rt])}]
    }
    foreach k {1 2 3} {
        dict set g ny$k [expr {$yt_n - [dict get [set N$k] rt]}]
    }
    dict set g y_lo $y_lo
    dict set g y_hi $y_hi
    # XCB right of XP3, its metal3 (VDD plate) starting at the VDD rail's top edge;
    # the capm must stay 1.34 um (capm.11) below the VX metal3 track.
    set CB [dict get $dev CB]
    set cbb [dict get $CB bb]
    dict set g cbx [expr {$px3 + [lindex [dict get $P3 bb] 2] + 0.3 - [lindex $cbb 0]}]
    dict set g cby [expr {[dict get $g vdd_top] - [lindex $cbb 1]}]
    if {[dict get $g cby] + [lindex [dict get $CB cm] 3] > $y_lo - 0.3 - 1.34} {
        error "rclamp: XCB too tall for the space under the channel"
    }
    dict set g ry [expr {$yt_n - $r_thk + 0.21}]
    dict set g vss2_bot [expr {$yt_n - 0.05}]
    dict set g vss2_top [expr {$yt_n - 0.05 + $rail2_w}]

    # C1 is mirrored so both top plates face the gap; capm spacing 0.84 um.
    set cb [dict get $C bb]
    set c1x [expr {-[lindex $cb 0]}]
    set c2x [expr {$c1x - 2 * [lindex [dict get $C cm] 0] + 0.86}]
    dict set g c1x $c1x
    dict set g c2x $c2x
    dict set g cy [expr {[dict get $g vss2_top] - [lindex $cb 1]}]
    dict set g xc [expr {max($c2x + [lindex $cb 2], $rx + $r_len + 0.5 + $col_w, \
        [dict get $blk xright] + 0.5 + $col_w)}]
    return $g
}

# VSS and VDD rails, the VSS2 rail under the caps and the VSS column joining them.
proc rclamp::draw_rails {g} {
    variable rail_w
    variable col_w
    set xc [dict get $g xc]
    rail 0 0 $xc $rail_w
    rail 0 [dict get $g vdd_y] [expr {$xc - $col_w - 0.5}] [dict get $g vdd_top]
    rail 0 [dict get $g vss2_bot] $xc [dict get $g vss2_top]
    rail [expr {$xc - $col_w}] 0 $xc [dict get $g vss2_top]
}

proc rclamp::place_devices {dev g} {
    foreach k {1 2 3} {
        place [dict get $dev XP$k cell] [dict get $g px$k] [dict get $g py$k]
        place [dict get $dev XN$k cell] [dict get $g nx$k] [dict get $g ny$k]
        # tie from the pfet ring's metal1 side down to the VDD rail
        set x [dict get $g px$k]
        rect m1 [expr {$x - 1.0}] [expr {[dict get $g vdd_top] - 0.1}] [expr {$x + 1.0}] \
            [expr {[dict get $g py$k] + [dict get $dev XP$k rb]}]
    }
    place [dict get $dev XR cell] [dict get $g rx] [dict get $g ry] 90
    place [dict get $dev C cell] [dict get $g c1x] [dict get $g cy] h
    place [dict get $dev C cell] [dict get $g c2x] [dict get $g cy]
    place [dict get $dev CB cell] [dict get $g cbx] [dict get $g cby]
}

# Inverters 1 and 2: A leaves on the low track, B on the high track, so each
# output run never crosses the next column's drain stubs.
proc rclamp::draw_inv12 {dev g} {
    set P1 [dict get $dev XP1]; set P2 [dict get $dev XP2]
    set y_lo [dict get $g y_lo]
    set y_hi [dict get $g y_hi]
    set d1 [inverter $P1 [dict get $g px1] [dict get $g py1] [dict get $dev XN1] \
        [dict get $g nx1] [dict get $g ny1] $y_lo]
    set d2 [inverter $P2 [dict get $g px2] [dict get $g py2] [dict get $dev XN2] \
        [dict get $g nx2] [dict get $g ny2] $y_hi]
    set xg2 [expr {[dict get $g px2] + [dict get $P2 px]}]
    hwire m2 [tcl::mathfunc::min {*}$d1] $xg2 $y_lo 0.15
    via12_at $xg2 $y_lo
    net_label A m2 [expr {$xg2 - 0.6}] $y_lo
    hwire m2 [tcl::mathfunc::min {*}$d2] [dict get $g px3] $y_hi 0.15
    via12_at [dict get $g px3] $y_hi
    net_label B m2 [expr {[dict get $g px3] - 0.6}] $y_hi
}

# Inverter 3: XP3's fingers are strapped like the discharge rows (VG band above,
# VDD band below); its interleaved gate pads are joined by a metal1 loop.
proc rclamp::draw_inv3 {dev g blk} {
    set P3 [dict get $dev XP3]; set N3 [dict get $dev XN3]
    set px3 [dict get $g px3]; set py3 [dict get $g py3]
    set nx3 [dict get $g nx3]; set ny3 [dict get $g ny3]
    set y_lo [dict get $g y_lo]
    set x3 [expr {$px3 + [dict get $P3 xs]}]
    set x3e [expr {$px3 + [dict get $P3 xe]}]
    set yc3 [expr {$py3 + ([dict get $P3 yt] + [dict get $P3 yb]) / 2.0}]
    set h3 [expr {([dict get $P3 yt] - [dict get $P3 yb]) / 2.0}]
    strap_row $x3 [dict get $P3 pitch] 4 $yc3 $h3 1
    rect m2 [expr {$x3 - 0.25}] [expr {$yc3 + 0.15}] [expr {$x3e + 0.25}] [expr {$yc3 + $h3}]
    rect m2 [expr {$x3 - 0.25}] [expr {[dict get $g vdd_top] - 1.0}] [expr {$x3e + 0.25}] [expr {$yc3 - 0.15}]
    set pt3 [expr {$py3 + [dict get $P3 pt]}]
    set pb3 [expr {$py3 + [dict get $P3 pb]}]
    gate_bus $x3 [expr {$x3e + 0.51}] $pt3
    gate_bus_bot $x3 [expr {$x3e + 0.51}] $pb3
    rect m1 [expr {$x3e + 0.31}] [expr {$pb3 - 0.185}] [expr {$x3e + 0.51}] [expr {$pt3 + 0.185}]
    gate_wire $px3 $pt3 [expr {$ny3 + [dict get $N3 py]}]
    # XN3: source up to its ring (VSS), drain down to the VG track
    set s3 [expr {$nx3 + [dict get $N3 sl]}]
    rect m1 [expr {$s3 - 0.115}] [expr {$ny3 + [dict get $N3 sy]}] [expr {$s3 + 0.115}] \
        [expr {$ny3 + [dict get $N3 rt]}]
    set dn3 [expr {$nx3 + [dict get $N3 sr]}]
    set dny [expr {$ny3 + [dict get $N3 sy]}]
    strip_via $dn3 $dny
    vwire m2 $dn3 $dny $y_lo 0.15
    set vgx3 [expr {$px3 + 0.65}]
    vwire m2 $vgx3 [expr {$yc3 + 0.5}] $y_lo 0.15
    hwire m2 $vgx3 $dn3 $y_lo 0.15
    # VG from the discharge gate on metal3, landing on XP3's VG band
    set vg3y [expr {$yc3 + 1.2}]
    vwire m3 [dict get $blk vgx] [dict get $blk vgy] $vg3y 0.3
    hwire m3 [dict get $blk vgx] [expr {$px3 - 0.5}] $vg3y 0.3
    via_at via2 [expr {$px3 - 0.5}] $vg3y
    net_label VG m3 [expr {$px3 - 1.5}] $vg3y
}

# VX: a metal3 track in the channel joins inv1's gate, the resistor and the caps;
# the resistor's other head drops on metal2 to the VDD rail.
proc rclamp::draw_rc {dev g} {
    set y_lo [dict get $g y_lo]
    set xg1 [expr {[dict get $g px1] + [dict get $dev XP1 px]}]
    set vxs [expr {$xg1 - 1.0}]
    stack13 $vxs $y_lo
    hwire m1 $vxs $xg1 $y_lo 0.15
    set hc [dict get $dev XR hc]
    set rx [dict get $g rx]
    set ry [dict get $g ry]
    set xmid [expr {([dict get $g c1x] + [dict get $g c2x]) / 2.0}]
    stack13 [expr {$rx - $hc}] $ry
    vwire m3 [expr {$rx - $hc}] $ry $y_lo 0.3
    hwire m3 $vxs [expr {max($rx - $hc, $xmid)}] $y_lo 0.3
    net_label VX m3 [expr {$vxs + 1.0}] $y_lo
    via12_at [expr {$rx + $hc}] $ry
    vwire m2 [expr {$rx + $hc}] $ry [expr {[dict get $g vdd_top] - 1.0}] 0.3
    draw_caps $dev $g $xmid
}

# Top plates joined on metal4 in the gap between the caps and tapped down to the
# VX track; bottom plates strapped to VSS2 with via2 below the capm edge.
proc rclamp::draw_caps {dev g xmid} {
    set cb [dict get $dev C bb]
    set half [lindex $cb 2]
    set c1x [dict get $g c1x]
    set c2x [dict get $g c2x]
    set cy [dict get $g cy]
    set y_lo [dict get $g y_lo]
    rect m4 [expr {$c1x + $half - 0.75}] [expr {$y_lo - 0.5}] [expr {$c2x - $half + 0.75}] [expr {$cy + 10.0}]
    via_at via3 $xmid $y_lo
    # One metal3 region for both plates: otherwise each plate is "unrelated
    # metal3" within 1.34 um of the other cap's capm (capm.11).
    rect m3 [expr {$c1x + $half - 0.1}] [expr {$cy + [lindex $cb 1]}] \
        [expr {$c2x - $half + 0.1}] [expr {$cy + [lindex $cb 3]}]
    set v1 [dict get $g vss2_bot]
    set v2 [dict get $g vss2_top]
    foreach x [list $c1x $c2x] {
        rect m3 [expr {$x - $half + 0.53}] [expr {$v1 + 0.1}] [expr {$x + $half - 0.53}] [expr {$v2 + 0.2}]
        rect via2 [expr {$x - $half + 0.73}] [expr {$v1 + 0.3}] [expr {$x + $half - 0.73}] [expr {$v2 - 0.3}]
    }
}

# XCB: bottom plate (metal3) straight onto the VDD rail with a via2 array; top
# plate up on metal4 over the channel to XN3's gate pad, which is B (the metal4
# stays left of the C1/C2 metal4 strip at xmid).
proc rclamp::draw_cb {dev g} {
    set cbb [dict get $dev CB bb]
    set cm [dict get $dev CB cm]
    set x [dict get $g cbx]
    set y [dict get $g cby]
    set x1 [expr {$x + [lindex $cbb 0]}]
    set x2 [expr {$x + [lindex $cbb 2]}]
    rect m3 $x1 [expr {[dict get $g vdd_y] + 0.3}] $x2 [expr {$y + [lindex $cbb 1] + 0.1}]
    rect via2 [expr {$x1 + 0.3}] [expr {[dict get $g vdd_y] + 0.5}] [expr {$x2 - 0.3}] \
        [expr {[dict get $g vdd_top] - 0.3}]
    # Over the plate centre, but no further right than XN3's gate pad reaches.
    set bx [expr {min($x + ([lindex $cm 0] + [lindex $cm 2]) / 2.0, \
        [dict get $g nx3] + [dict get $dev XN3 ph] - 0.4)}]
    set by [expr {[dict get $g ny3] + [dict get $dev XN3 py]}]
    stack14 $bx $by
    vwire m4 $bx [expr {$y + ([lindex $cm 1] + [lindex $cm 3]) / 2.0}] $by 0.3
}

proc rclamp::draw {} {
    variable rail_w
    set fault [param fault]
    if {$fault ni {none spacing width guardring ringgap}} {
        error "rclamp: unknown fault '$fault'"
    }
    # All generation and measuring first: both load other cells.
    set dev [make_logic]
    set dis [discharge_cells [param discharge_w] [param discharge_nf] [param discharge_l] $fault]
    open_top rclamp
    set ring [dict get {none closed spacing closed width closed guardring none ringgap open} $fault]
    set blk [discharge_draw $dis 0 0 $ring]
    set g [plan $dev $blk]
    draw_rails $g
    place_devices $dev $g
    draw_inv12 $dev $g
    draw_inv3 $dev $g $blk
    draw_rc $dev $g
    draw_cb $dev $g
    if {$fault eq "spacing"} {
        # A VSS stub 0.1 um from the guard ring's metal1: a notch, no new net.
        set xl [dict get $blk xl]
        rect m1 [expr {$xl - 0.6}] [expr {$rail_w - 0.1}] [expr {$xl - 0.3}] [expr {$rail_w + 1.0}]
    }
    port_at VDD 1 m1 0.1 [expr {[dict get $g vdd_y] + $rail_w / 2.0}]
    port_at VSS 2 m1 0.1 [expr {$rail_w / 2.0}]
    select top cell
    select clear
}

rclamp::draw
