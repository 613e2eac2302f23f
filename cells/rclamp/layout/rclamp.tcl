# rclamp.tcl -- Magic layout generator for the RC-triggered rail clamp `rclamp`.
#
# Sourced by the usrail wrapper inside a batch Magic session on the sky130A kit.
# The wrapper has set ::layout_param (discharge_w, discharge_nf, discharge_l, fast_wf,
# fast_nf, fast_l, bleed_w, bleed_l, fault, and optionally cell, detector and the
# detector's sizes: mim_w; mos_wf, mos_nf, mos_l; mom_fx, mom_l, mom_my, mom_w, mom_s,
# mom_gap);
# this script draws the top cell `cell` (default rclamp) in memory and leaves it as the
# edit cell; every cell it generates carries that name as a prefix, so variants can
# share one GDS.  The wrapper writes and extracts it, so nothing here writes a file or
# quits.  Geometry helpers and every design-rule number come from lib/layout
# (`package require layout`).  ::layout_detector_box {x0 y0 x1 y1} (um) is left set to
# the detector's own drawn area.
#
# Floorplan (y grows upward):
#   the detector capacitor between VX and VSS (`detector`, default mim):
#     mim  MIM caps C1 C2 (metal3/metal4), bottom plates via2-strapped to VSS2
#     mos  an nfet_01v8 MOS cap XCM in its p-tap ring (gate VX; drain, source and
#          body VSS), its ring and S/D strips on the VSS2 rail's top edge
#     mom  a metal finger (MOM) cap, cell <cell>_mom (lib/layout/momcap.tcl), its VSS
#          bus bar strapped to VSS2
#     each reaches the VX track through one metal4 strip and one via3
#   VSS2 rail (m1+m2)
#   nfet row: XN1 XN2 XN3 XNB XR (each in its generator p-tap ring); XNB, the gate
#     bleed (VG diode-connected to VSS), drops its gate and drain onto the VG track
#   channel: metal2 signal tracks, metal3 VX track
#   pfet row: XP1 XP2 XP3 (merged n-well, n-tap rings on VDD), XCB right of XP3,
#     XPF (the fast path, VX -> VG) right of XCB, its drains tied to XP3's on metal2
#   VDD rail (m1+m2) for the logic
#   discharge block, the 1 A path:
#     VDD rail (m1..m5) | p-tap ring around finger rows | VSS rail (m1..m5)
#     VSS rail (m1..m4) along the bottom
# Inside the ring the fingers sit in rows; metal2 bands between the rows alternate
# VDD (drains) and VSS (sources).  Every S/D strip carries a full-length via1 column
# to its own metal2 strip, which runs into its band; in the half-row next to its band
# the strip also has a via2 column up to the metal3 stripe of its net.  Metal3 and
# metal4 (via3 arrays) stripes, one per band, run straight into the side rails: VDD
# to the left, VSS to the right.  A larger discharge_w adds rows (LU.2 caps the row
# length), so W changes only the block height.

# The usrail wrapper names lib/layout in ::layout_lib; run by hand, find it from here.
if {![info exists ::layout_lib]} {
    set ::layout_lib [file normalize [file join [file dirname [info script]] .. .. .. lib layout]]
}
if {$::layout_lib ni $::auto_path} { lappend ::auto_path $::layout_lib }
package require layout

namespace eval rclamp {
    namespace import ::layout::*

    # Design choices (not rules).
    # Logic rails: they carry the logic's current only.
    variable rail_w 4.0
    variable rail2_w 3.0
    # Metals of VSS2, the logic's VSS rail under the detector.
    variable rail2_layers {m1 m2}
    # MOM detector: its VSS bar meets VSS2 through links mom_tie_w wide, one per
    # mom_tie_pitch of bar.  A full-width strap made bar, strap and rail one metal
    # wider than 3 um, and met1.3a/met2.3a then ask 0.28 um of the fingers next to the
    # bar; a link under met1.wide (3 um) keeps the bar narrow metal.  The bar carries
    # only the capacitor's charge: the links just spread it.
    variable mom_tie_w 2.0
    variable mom_tie_pitch 10.0
    variable col_w 4.0
    # Side power rails of the discharge block: at least this wide; they widen to
    # the logic's width.
    variable prail_min 6.0
    # Metals of the 1 A side rails and of the bottom VSS rail (the bottom rail has no
    # metal5 so the VDD side rail's metal5 needs no met5.2 gap above it).
    variable prail_layers {m1 m2 m3 m4 m5}
    variable brail_layers {m1 m2 m3 m4}
    # Clear space between the VDD side rail and the ring: holds the spacing fault's
    # stub with met1.3b to the wide rail.
    variable ring_gap 1.0
    # Ring to first finger: room for the gate spine and the VG via stack.
    variable ring_in_left 1.75
    variable ring_in_right 0.65
    # Margin kept below LU.2 for the farthest n-diffusion.
    variable lu_margin 1.0
    # Gate bus (metal1 over the pad rows) and via-stack pad sizes.
    variable bus_w 0.3
    variable stack_w 0.6
    # Signal wire half width (metal2 tracks) and metal3 track half width.
    variable sig_hw 0.15
    variable m3_hw 0.3
    # Planted faults (choices of the faults, not rules).  The spacing fault's VSS stub:
    # its gap to the ring's metal1, below met1.2 on purpose, its width and its reach
    # above the bottom rail.
    variable stub_gap 0.1
    variable stub_w 0.3
    variable stub_h 1.0
    # ring_far: the far ring's tap lies this far outside the cell's bounding box, and
    # its metal1 strap to the bottom VSS rail is this wide.
    variable far_gap 2.0
    variable far_strap_w 1.0
    # The fault switches, in step with the `fault` lines of cells/rclamp/cell.tcl;
    # mom_float is the MOM detector's alone.
    variable faults {none spacing width guardring ringgap ring_float ring_far ring_ntap w10 capopen mom_float}
    variable detectors {mim mos mom}
    # Parameters the cell may leave out, and what they mean then: the cell as it was
    # before the detector became a choice (two 22.2 um MIM caps, 2.0 pF: tau = 200 ns
    # with the 100 kOhm resistor).
    variable defaults {cell rclamp detector mim mim_w 22.2}
}

# ---------------------------------------------------------------- small helpers

proc rclamp::param {key} {
    variable defaults
    if {[dict exists $::layout_param $key]} { return [dict get $::layout_param $key] }
    if {[dict exists $defaults $key]} { return [dict get $defaults $key] }
    error "rclamp: parameter $key missing (detector [param detector])"
}

# A generated device, named with the top cell's name as its prefix.
proc rclamp::gen {dev args} {
    return [make_prefixed [param cell] $dev {*}$args]
}

proc rclamp::stack {from to x y} {
    variable stack_w
    set h [expr {$stack_w / 2.0}]
    via_stack $from $to [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal width across a via1/via2 column whose one-sided enclosure lies across it.
proc rclamp::col_metal_w {kind} {
    return [via_column_width $kind across]
}

# ---------------------------------------------------------------- devices

# Measured pin geometry of a single-finger MOS: strip centres, pad centre, ring box.
proc rclamp::mos_info {cell diffc tapc} {
    set hc [expr {[rule licon.cut] / 2.0}]
    set d [probe $cell $diffc]
    set p [probe $cell pc]
    set r [probe $cell $tapc]
    set b [cellbox $cell]
    return [dict create \
        sl [expr {[lindex $d 0] + $hc}] sr [expr {[lindex $d 2] - $hc}] \
        sy [expr {([lindex $d 1] + [lindex $d 3]) / 2.0}] \
        sh [expr {[lindex $d 3] - [lindex $d 1]}] \
        px [expr {([lindex $p 0] + [lindex $p 2]) / 2.0}] \
        ph [expr {([lindex $p 2] - [lindex $p 0]) / 2.0}] \
        py [expr {([lindex $p 1] + [lindex $p 3]) / 2.0}] \
        rb [expr {[lindex $r 1] + $hc}] rt [expr {[lindex $r 3] - $hc}] \
        bb $b]
}

# Multi-finger MOS: first/last strip, pitch, contact span, pad rows (pc centres) and
# the pads' metal1 rows (measured, so buses fit the generator's pads).
proc rclamp::fingers_info {cell diffc nf} {
    set hc [expr {[rule licon.cut] / 2.0}]
    set d [probe $cell $diffc]
    set p [probe $cell pc]
    set b [cellbox $cell]
    set xs [expr {[lindex $d 0] + $hc}]
    set xe [expr {[lindex $d 2] - $hc}]
    set poly [probe $cell poly]
    set pb [expr {[lindex $p 1] + $hc}]
    set pt [expr {[lindex $p 3] - $hc}]
    # a pad's metal1 holds its mcon with ct.4 across the row direction
    set hm [expr {[rule mcon.cut] / 2.0 + [rule mcon.m1.enc]}]
    return [dict create xs $xs xe $xe pitch [expr {($xe - $xs) / $nf}] nf $nf \
        yb [lindex $d 1] yt [lindex $d 3] pb $pb pt $pt \
        padt_lo [expr {$pt - $hm}] padt_hi [expr {$pt + $hm}] \
        padb_lo [expr {$pb - $hm}] padb_hi [expr {$pb + $hm}] \
        poly_lo [lindex $poly 1] poly_hi [lindex $poly 3] \
        bb $b]
}

# Gate buses on metal1 over the top and bottom pad rows (pads alternate for short
# L), exactly as tall as the pads' metal1.
proc rclamp::gate_bus_top {i x1 x2 yoff} {
    rect m1 $x1 [expr {$yoff + [dict get $i padt_lo]}] $x2 [expr {$yoff + [dict get $i padt_hi]}]
}

proc rclamp::gate_bus_bot {i x1 x2 yoff} {
    rect m1 $x1 [expr {$yoff + [dict get $i padb_lo]}] $x2 [expr {$yoff + [dict get $i padb_hi]}]
}

# Half-length straps of a small multi-finger device (not on the 1 A path) placed at
# (ox, oy): via1 columns from the strips to metal2, odd strips in the upper half when
# odd_up, even strips in the other half, and a metal2 band over each half. The upper
# band reaches up to top, the lower one down to bot ("" = the strip ends), where they
# meet their rails. Returns the device's frame {x0 x1 yc half} (finger_frame).
proc rclamp::strap_halves {info ox oy odd_up {top ""} {bot ""}} {
    lassign [finger_frame $info $ox $oy] x0 x1 yc half
    # the halves' metal2 bands may join a wide rail: met2.3b between them
    set gap [expr {[col_metal_w via1] / 2.0 + [rule met2.wide.space] / 2.0}]
    set in [dict get [::layout::via_geom via1] inset]
    for {set j 0} {$j <= [dict get $info nf]} {incr j} {
        set x [expr {$x0 + $j * [dict get $info pitch]}]
        if {($j % 2 == 1) == $odd_up} {
            via_column via1 $x [expr {$yc + $gap}] [expr {$yc + $half - $in}]
        } else {
            via_column via1 $x [expr {$yc - $half + $in}] [expr {$yc - $gap}]
        }
    }
    if {$top eq ""} { set top [expr {$yc + $half}] }
    if {$bot eq ""} { set bot [expr {$yc - $half}] }
    set mw [expr {[col_metal_w via1] / 2.0}]
    rect m2 [expr {$x0 - $mw}] [expr {$yc + $gap - $mw}] [expr {$x1 + $mw}] $top
    rect m2 [expr {$x0 - $mw}] $bot [expr {$x1 + $mw}] [expr {$yc - $gap + $mw}]
    return [list $x0 $x1 $yc $half]
}

# Gate pads that alternate top and bottom: a metal1 bus over each pad row from x1 to
# x2, joined by a metal1 loop from loop_x1 to loop_x2.
proc rclamp::gate_loop {i x1 x2 yoff loop_x1 loop_x2} {
    gate_bus_top $i $x1 $x2 $yoff
    gate_bus_bot $i $x1 $x2 $yoff
    rect m1 $loop_x1 [expr {$yoff + [dict get $i padb_lo]}] $loop_x2 [expr {$yoff + [dict get $i padt_hi]}]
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

# Discharge fingers the layout draws, each of the schematic's finger width.  width
# drops a tenth of them, at least one (same topology, W past netgen's 1 % tolerance at
# any size); w10 draws a tenth of them, so the layout's clamp is a tenth as strong as
# the schematic's (rail_peak_v must fail on the extracted fault).
proc rclamp::fingers_drawn {nf fault} {
    switch $fault {
        width { return [expr {$nf - int(ceil($nf / 10.0))}] }
        w10 { return [expr {max(1, int(round($nf / 10.0)))}] }
        default { return $nf }
    }
}

# Generates one finger-row cell per distinct finger count and measures it.
proc rclamp::discharge_cells {w nf l fault} {
    variable ring_in_left
    variable ring_in_right
    variable lu_margin
    set wf [expr {$w / double($nf)}]
    set ndraw [fingers_drawn $nf $fault]
    # Fingers per row from a two-finger probe: the farthest n-diffusion, mid-row,
    # stays lu_margin inside LU.2 of the ring's side taps.
    set c2 [gen sky130_fd_pr__nfet_01v8 w $wf l $l nf 2 guard 0]
    set p2 [dict get [fingers_info $c2 ndc 2] pitch]
    set span [expr {2 * ([rule lu.ptap.dist] - $lu_margin) - $ring_in_left - $ring_in_right}]
    set fpr [expr {max(1, int(floor($span / $p2)))}]
    set split [row_split $ndraw $fpr]
    set info [dict create split $split wf $wf]
    foreach k [lsort -unique -integer $split] {
        set c [gen sky130_fd_pr__nfet_01v8 w $wf l $l nf $k guard 0]
        dict set info $k [dict merge [fingers_info $c ndc $k] [dict create cell $c]]
    }
    if {[dict get [dict get $info [lindex $split 0]] yt] - [dict get [dict get $info [lindex $split 0]] yb] \
            < 2 * [rclamp::col_metal_w via2]} {
        error "rclamp: finger width $wf um too small for the strap via columns"
    }
    return $info
}

# Horizontal plan of the block: ring, rows and the side rails filling to xc_min.
proc rclamp::discharge_plan_x {info xc_min} {
    variable prail_min
    variable ring_gap
    variable ring_in_left
    variable ring_in_right
    set split [dict get $info split]
    set f0 [dict get $info [lindex $split 0]]
    set pitch [dict get $f0 pitch]
    set kmax [tcl::mathfunc::max {*}$split]
    set hw [dict get [ptap_ring_hw] m1]
    # inner: from the VDD rail's right edge to the VSS rail's left edge
    set inner [expr {$ring_gap + 2 * $hw + $ring_in_left + $kmax * $pitch + $ring_in_right}]
    set w [expr {max($prail_min, ($xc_min - $inner) / 2.0)}]
    set xl [expr {$w + $ring_gap + $hw}]
    set xs [expr {$xl + $ring_in_left}]
    set xe [expr {$xs + $kmax * $pitch}]
    set xr [expr {$xe + $ring_in_right}]
    return [dict create wv $w xl $xl xs $xs xe $xe xr $xr ring_hw $hw \
        vss_x1 [expr {$xr + $hw}] xc [expr {$xr + $hw + $w}]]
}

# Draws the discharge block above the bottom VSS rail (top edge y0); ring is the
# ptap_ring mode and options (ring_spec).  Returns the points the rest of the cell
# connects to.
proc rclamp::discharge_draw {info px y0 ring} {
    variable bus_w
    variable stack_w
    variable prail_layers
    set split [dict get $info split]
    set rows [llength $split]
    set f0 [dict get $info [lindex $split 0]]
    set pitch [dict get $f0 pitch]
    set xs [dict get $px xs]
    set xl [dict get $px xl]
    set xr [dict get $px xr]
    set wv [dict get $px wv]
    set xc [dict get $px xc]
    set vss_x1 [dict get $px vss_x1]
    set ymid [expr {([dict get $f0 yt] + [dict get $f0 yb]) / 2.0}]
    # strip contact half length (the generator's diffusion contact column)
    set hs [expr {([dict get $f0 yt] - [dict get $f0 yb]) / 2.0}]
    set sp2 [rule met2.space]
    set s3h [expr {[rule met3.wide.space] / 2.0}]
    # Row pitch: poly-to-poly (poly.2) or bus-to-bus (met1.2), whichever is larger.
    set ph [expr {max([dict get $f0 poly_hi] - $ymid, $ymid - [dict get $f0 poly_lo])}]
    set bh [expr {max([dict get $f0 padt_hi] - $ymid, $ymid - [dict get $f0 padb_lo])}]
    set rp [expr {max(2 * $ph + [rule poly.space], 2 * $bh + [rule met1.space])}]
    set band_h [expr {$rp - 2 * ($hs + $sp2)}]
    set vmw [col_metal_w via1]
    set v2in [dict get [::layout::via_geom via2] inset]

    # Rows from the top: the top row's sources face up, so the top band is VSS and
    # the VDD stripes never reach the VG exit at the top-left corner.
    set bottom_gap [expr {2 * [dict get [ptap_ring_hw] m1] + [rule met3.wide.space] + $s3h}]
    set yc0 [expr {$y0 + $bottom_gap + $band_h + $sp2 + $hs}]
    set ycs {}
    for {set r 0} {$r < $rows} {incr r} { lappend ycs [expr {$yc0 + $r * $rp}] }
    set yctop [lindex $ycs end]
    set drain_up {}
    for {set r 0} {$r < $rows} {incr r} { lappend drain_up [expr {($rows - 1 - $r) % 2 == 1}] }

    # Bands: index b lies below row b (b = rows: above the top row); net and y range.
    set bands {}
    for {set b 0} {$b <= $rows} {incr b} {
        if {$b == 0} {
            set net [expr {[lindex $drain_up 0] ? "VSS" : "VDD"}]
            set y1 [expr {$yc0 - $hs - $sp2 - $band_h}]
            set y2 [expr {$yc0 - $hs - $sp2}]
        } elseif {$b == $rows} {
            set net VSS
            set y1 [expr {$yctop + $hs + $sp2}]
            set y2 [expr {$y1 + $band_h}]
        } else {
            set net [expr {[lindex $drain_up [expr {$b - 1}]] ? "VDD" : "VSS"}]
            set y1 [expr {[lindex $ycs [expr {$b - 1}]] + $hs + $sp2}]
            set y2 [expr {[lindex $ycs $b] - $hs - $sp2}]
        }
        lappend bands [list $net $y1 $y2]
    }

    # Gate spine and VG exit (metal1 up to metal3 at the top-left corner).
    set spine_x2 [expr {$xs - $vmw / 2.0 - [rule met1.space]}]
    set spine_x1 [expr {$spine_x2 - $bus_w}]
    set vgx [expr {$spine_x1 - $stack_w / 2.0}]
    set vgy [expr {$yctop - $ymid + ([dict get $f0 padt_lo] + [dict get $f0 padt_hi]) / 2.0}]

    set xe_max $xs
    set cuts [dict create via1 0 via2 0]
    for {set r 0} {$r < $rows} {incr r} {
        set k [lindex $split $r]
        set d [dict get $info $k]
        set yc [lindex $ycs $r]
        set up [lindex $drain_up $r]
        place [dict get $d cell] [expr {$xs - [dict get $d xs]}] [expr {$yc - $ymid}]
        set xe [expr {$xs + $k * $pitch}]
        set xe_max [expr {max($xe_max, $xe)}]
        set band_lo [lindex $bands $r]
        set band_hi [lindex $bands [expr {$r + 1}]]
        for {set j 0} {$j <= $k} {incr j} {
            set x [expr {$xs + $j * $pitch}]
            set net [expr {$j % 2 ? "VDD" : "VSS"}]
            # strips of the net whose band is above go up
            set goes_up [expr {$net eq [lindex $band_hi 0]}]
            # full-length via1 column: strip to its own metal2 strip
            dict incr cuts via1 [via_column via1 $x [expr {$yc - $hs}] [expr {$yc + $hs}] across]
            if {$goes_up} {
                rect m2 [expr {$x - $vmw / 2.0}] $yc [expr {$x + $vmw / 2.0}] [lindex $band_hi 2]
                dict incr cuts via2 [via_column via2 $x [expr {$yc + $s3h + $v2in}] \
                    [expr {[lindex $band_hi 2] - $v2in}] along]
            } else {
                rect m2 [expr {$x - $vmw / 2.0}] [lindex $band_lo 1] [expr {$x + $vmw / 2.0}] $yc
                dict incr cuts via2 [via_column via2 $x [expr {[lindex $band_lo 1] + $v2in}] \
                    [expr {$yc - $s3h - $v2in}] along]
            }
        }
        gate_bus_top $d $spine_x1 $xe [expr {$yc - $ymid}]
        gate_bus_bot $d $spine_x1 $xe [expr {$yc - $ymid}]
    }
    set xe $xe_max
    set spine_b [expr {[lindex $ycs 0] - $ymid + [dict get $f0 padb_lo]}]
    rect m1 $spine_x1 $spine_b $spine_x2 [expr {$yctop - $ymid + [dict get $f0 padt_hi]}]
    rect m1 [expr {$vgx - $stack_w / 2.0}] [expr {$vgy - $stack_w / 2.0}] $spine_x2 [expr {$vgy + $stack_w / 2.0}]
    stack m1 m3 $vgx $vgy

    # Ring: around the bands, and clear of the VG stack by met1.2.
    set rhw [dict get $px ring_hw]
    # The ring's metal1 abuts the bottom and right rails (no overlap: its contacts
    # would stack under the rails' port labels).
    set yb [expr {$y0 + $rhw}]
    set yt [expr {max([lindex $bands end 2], $vgy + $stack_w / 2.0 + [rule met1.space]) + $rhw}]
    ptap_ring $xl $yb $xr $yt {*}$ring

    # Metal2 bands: VDD to the left rail, VSS to the right rail.
    set x_first [expr {$xs - $vmw / 2.0}]
    set x_last [expr {$xe + $vmw / 2.0}]
    foreach band $bands {
        lassign $band net y1 y2
        if {$net eq "VDD"} {
            rect m2 0 $y1 $x_last $y2
        } else {
            rect m2 $x_first $y1 $xc $y2
        }
    }

    # Metal3/metal4 stripes, one per band, split along the row centres.
    set sw3 [rule met3.wide.space]
    set vdd_x2 [expr {$vss_x1 - $sw3}]
    set vss_x1s [expr {$wv + $sw3}]
    set vg_clear [expr {$vgx + $stack_w / 2.0 + $sw3}]
    for {set b 0} {$b <= $rows} {incr b} {
        set net [lindex $bands $b 0]
        set y1 [expr {$b == 0 ? ($net eq "VSS" ? 0 : $y0 + $sw3) : [lindex $ycs [expr {$b - 1}]] + $s3h}]
        set y2 [expr {$b == $rows ? [lindex $bands end 2] : [lindex $ycs $b] - $s3h}]
        if {$net eq "VDD"} {
            set x1 0; set x2 $vdd_x2; set xa $wv; set xb $x2
        } else {
            set x1 [expr {$b == $rows ? $vg_clear : $vss_x1s}]
            set x2 $xc; set xa $x1; set xb $vss_x1
        }
        rect m3 $x1 $y1 $x2 $y2
        rect m4 $x1 $y1 $x2 $y2
        # via3 only over the stripe's own length, clear of the rail's own arrays
        set ya [expr {$b == 0 && $net eq "VSS" ? $y0 : $y1}]
        dict incr cuts via3 [via via3 $xa $ya $xb $y2]
    }

    # Side rails: VDD on the left up to the logic rail, VSS on the right.
    set vdd_y [expr {$yt + $rhw + [rule met2.wide.space] + [rule met2.space]}]
    set top [expr {$yt + $rhw}]
    dict set cuts vdd_rail [strap $prail_layers 0 [expr {$y0 + $sw3}] $wv $vdd_y]
    dict set cuts vss_rail [strap $prail_layers $vss_x1 $y0 $xc $top]
    return [dict create vdd_y $vdd_y vgx $vgx vgy $vgy xl $xl yb $yb xright $xc \
        vss_x1 $vss_x1 top $top wv $wv y0 $y0 cuts $cuts rows $rows pitch $rp \
        bands $bands ycs $ycs]
}

# ---------------------------------------------------------------- logic row

# Creates the small devices and measures them before anything is placed.
proc rclamp::make_logic {} {
    set n {nfet_01v8 topc 0 botc 1 viagt 100}
    set p {pfet_01v8 topc 1 botc 0 viagb 100}
    set d [dict create]
    foreach {name kind w l} {XP1 p 2 0.25  XP2 p 0.42 4  XN1 n 2 0.15  XN3 n 0.42 3} {
        set spec [set $kind]
        set c [gen sky130_fd_pr__[lindex $spec 0] w $w l $l nf 1 guard 1 {*}[lrange $spec 1 end]]
        set i [mos_info $c [expr {$kind eq "n" ? "ndc" : "pdc"}] [expr {$kind eq "n" ? "psc" : "nsc"}]]
        dict set d $name [dict merge $i [dict create cell $c]]
    }
    # XNB, the gate bleed: one finger, gate pad at the bottom (towards the channel).
    set c [gen sky130_fd_pr__nfet_01v8 w [param bleed_w] l [param bleed_l] nf 1 guard 1 \
        topc 0 botc 1 viagt 100]
    dict set d XNB [dict merge [mos_info $c ndc psc] [dict create cell $c]]
    # XN2: 4 fingers of 2 um (w is per finger in the generator; netgen sums them).
    set c [gen sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 4 guard 1 topc 0 botc 1 viagt 100]
    set i [fingers_info $c ndc 4]
    set r [probe $c psc]
    set hc [expr {[rule licon.cut] / 2.0}]
    dict set i rb [expr {[lindex $r 1] + $hc}]
    dict set i rt [expr {[lindex $r 3] - $hc}]
    dict set d XN2 [dict merge $i [dict create cell $c]]
    # XP3: 16 fingers of 5 um.
    set c [gen sky130_fd_pr__pfet_01v8 w 5 l 0.25 nf 16 guard 1 viagb 100]
    set i [fingers_info $c pdc 16]
    set r [probe $c nsc]
    dict set i rb [expr {[lindex $r 1] + $hc}]
    dict set i rt [expr {[lindex $r 3] - $hc}]
    dict set i rr [expr {[lindex $r 2] - $hc}]
    dict set d XP3 [dict merge $i [dict create cell $c]]
    # XPF, the fast path: fast_nf fingers of fast_wf um, drawn as XP3 is.
    set nf [param fast_nf]
    set c [gen sky130_fd_pr__pfet_01v8 w [param fast_wf] l [param fast_l] nf $nf guard 1 viagb 100]
    set i [fingers_info $c pdc $nf]
    set r [probe $c nsc]
    dict set i rb [expr {[lindex $r 1] + $hc}]
    dict set i rt [expr {[lindex $r 3] - $hc}]
    dict set d XPF [dict merge $i [dict create cell $c]]
    # Resistor: head contacts measured in the upper half, drawn rotated later.
    set c [gen sky130_fd_pr__res_xhigh_po_0p35 l 13.6 guard 1 viagl 100 viagr 100]
    set b [cellbox $c]
    set h [probe $c xpc [list [lindex $b 0] 0 [lindex $b 2] [lindex $b 3]]]
    dict set d XR [dict create cell $c bb $b \
        hc [expr {([lindex $h 1] + [lindex $h 3]) / 2.0}]]
    # XCB: the top plate (capm) is contacted to metal4 over the plate, the bottom
    # plate's metal3 is the whole cell.
    set c [gen sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
    dict set d CB [dict create cell $c bb [cellbox $c] cm [probe $c mimcap]]
    return [make_detector $d]
}

proc rclamp::half_w {i} {
    set b [dict get $i bb]
    return [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
}

# Via1 landing on a generator S/D strip (the strip is narrower than via1's metal).
proc rclamp::strip_via {x y} {
    via_at via1 $x $y
}

# Gate wire between two pad centres, exactly as wide as the pad's polycontact
# metal1 so it leaves no sub-minimum notch at the pads.
proc rclamp::gate_wire {x y1 y2 hw} {
    rect m1 [expr {$x - $hw}] [expr {min($y1, $y2)}] [expr {$x + $hw}] [expr {max($y1, $y2)}]
}

# Half width of a generator pad's metal1 across the gate (polycontact plus met1.5).
proc rclamp::pad_hw {} {
    return [expr {[rule licon.cut] / 2.0 + [rule mcon.m1.enc1]}]
}

# Source strip of a single-finger device to its ring's metal1 side.
proc rclamp::source_tie {x y1 y2} {
    set hw [expr {[rule met1.width] / 2.0 + [rule mcon.m1.enc]}]
    rect m1 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
}

# One inverter column: pfet below the channel, nfet above, gate on metal1 at the
# pfet centre, output drains joined on metal2 at track y_out.
proc rclamp::inverter {pi px py ni nx ny y_out} {
    variable sig_hw
    set pp [expr {$py + [dict get $pi py]}]
    set np [expr {$ny + [dict get $ni py]}]
    gate_wire $px $pp $np [pad_hw]
    set psx [expr {$px + [dict get $pi sl]}]
    set nsx [expr {$nx + [dict get $ni sl]}]
    source_tie $psx [expr {$py + [dict get $pi rb]}] [expr {$py + [dict get $pi sy]}]
    source_tie $nsx [expr {$ny + [dict get $ni sy]}] [expr {$ny + [dict get $ni rt]}]
    set pdx [expr {$px + [dict get $pi sr]}]
    set pdy [expr {$py + [dict get $pi sy]}]
    set ndx [expr {$nx + [dict get $ni sr]}]
    set ndy [expr {$ny + [dict get $ni sy]}]
    strip_via $pdx $pdy
    strip_via $ndx $ndy
    vwire m2 $pdx $pdy $y_out $sig_hw
    vwire m2 $ndx $ndy $y_out $sig_hw
    hwire m2 $pdx $ndx $y_out $sig_hw
    return [list $pdx $ndx]
}

# ---------------------------------------------------------------- floorplan

# Horizontal plan of the logic (independent of the discharge block): its width sets
# how wide the block's side rails can be.
proc rclamp::plan_x {dev} {
    variable col_w
    set P1 [dict get $dev XP1]; set P2 [dict get $dev XP2]; set P3 [dict get $dev XP3]
    set N1 [dict get $dev XN1]; set N2 [dict get $dev XN2]; set N3 [dict get $dev XN3]
    set R [dict get $dev XR]
    set g [dict create]
    set px1 [expr {max(1.4, [half_w $P1])}]
    set px2 [expr {$px1 + [half_w $P1] + [half_w $P2]}]
    set px3 [expr {$px2 + [half_w $P2] + [half_w $P3]}]
    # XN2's gate loop sits on XP2's straight gate wire.
    set xg2 [expr {$px2 + [dict get $P2 px]}]
    set nx2 [expr {$xg2 - [n2_loop_x $N2]}]
    # XN3's long gate pad (measured) must still cover the straight gate wire at
    # px3, 0.9 um inside its left end.
    set sp [rule diff.space]
    set nx3 [expr {max($px3 + [dict get $N3 ph] - 0.9, $nx2 + [half_w $N2] + $sp + [half_w $N3])}]
    set nx1 [expr {$px1 + [dict get $P1 px] - [dict get $N1 px]}]
    if {$nx1 + [half_w $N1] + $sp > $nx2 - [half_w $N2]} {
        error "rclamp: XN1 and XN2 overlap"
    }
    # XNB right of XN3, the resistor right of XNB
    set NB [dict get $dev XNB]
    set nxB [expr {$nx3 + [half_w $N3] + $sp + [half_w $NB]}]
    set rb [dict get $R bb]
    set r_len [expr {([lindex $rb 3] - [lindex $rb 1]) / 2.0}]
    set rx [expr {$nxB + [half_w $NB] + $sp + $r_len}]
    dict set g px1 $px1; dict set g px2 $px2; dict set g px3 $px3; dict set g nxB $nxB
    dict set g nx1 $nx1; dict set g nx2 $nx2; dict set g nx3 $nx3; dict set g rx $rx
    # the resistor's ring metal1 reaches about 0.27 um past r_len; 0.6 keeps met1.3b's
    # 0.28 to the VSS column's wide metal1 (0.5 left 0.27 once XNB pushed XR right)
    return [detector_plan_x $dev $g [expr {$rx + $r_len + 0.6 + $col_w}]]
}

# XN2's gate loop x (cell coordinates): left of the first strip's via metal, met1.2.
proc rclamp::n2_loop_x {i} {
    variable bus_w
    return [expr {[dict get $i xs] - [col_metal_w via1] / 2.0 - [rule met1.space] - $bus_w / 2.0}]
}

# Vertical plan of the logic above the block's VDD rail.
proc rclamp::plan_y {dev g blk} {
    variable rail_w
    variable rail2_w
    variable sig_hw
    set P1 [dict get $dev XP1]; set P2 [dict get $dev XP2]; set P3 [dict get $dev XP3]
    set N1 [dict get $dev XN1]; set N2 [dict get $dev XN2]; set N3 [dict get $dev XN3]
    set R [dict get $dev XR]
    dict set g vdd_y [dict get $blk vdd_y]
    dict set g vdd_top [expr {[dict get $blk vdd_y] + $rail_w}]
    set rb [dict get $R bb]
    set r_thk [expr {([lindex $rb 2] - [lindex $rb 0]) / 2.0}]
    # Pfet rings sit 0.45 um above the VDD rail on narrow ties: metal1 wider than
    # 3 um needs met1.3b to other metal1, which XP3's bottom gate bus would lack.
    set ch 0
    foreach k {1 2 3 F} {
        set i [dict get $dev XP$k]
        set y [expr {[dict get $g vdd_top] + 0.45 - [dict get $i rb]}]
        dict set g py$k $y
        set ch [expr {max($ch, $y + [lindex [dict get $i bb] 3])}]
    }
    # Channel: two metal2 track heights (outputs alternate) and the VX metal3.
    set y_lo [expr {$ch + 0.45}]
    set y_hi [expr {$y_lo + 0.7}]
    set nb [expr {$y_hi + 0.45}]
    set yt_n [expr {$nb + 2 * $r_thk}]
    set NB [dict get $dev XNB]
    foreach i [list $N1 $N2 $N3 $NB] {
        set yt_n [expr {max($yt_n, $nb - [lindex [dict get $i bb] 1] + [dict get $i rt])}]
    }
    foreach k {1 2 3 B} {
        dict set g ny$k [expr {$yt_n - [dict get [set N$k] rt]}]
    }
    dict set g y_lo $y_lo
    dict set g y_hi $y_hi
    # XCB right of XP3, its metal3 (VDD plate) starting at the VDD rail's top edge;
    # the capm must stay capm.11 below the VX metal3 track.
    set CB [dict get $dev CB]
    set cbb [dict get $CB bb]
    dict set g cbx [expr {[dict get $g px3] + [lindex [dict get $P3 bb] 2] + 0.3 - [lindex $cbb 0]}]
    dict set g cby [expr {[dict get $g vdd_top] - [lindex $cbb 1]}]
    dict set g cb_bb $cbb
    if {[dict get $g cby] + [lindex [dict get $CB cm] 3] > $y_lo - 0.3 - [rule capm.m3.space]} {
        error "rclamp: XCB too tall for the space under the channel"
    }
    # XPF right of XCB (XCB is metal3 to metal4 only: nothing of XPF's below metal2
    # meets it; its VX stack sits in the channel, above XCB's capm).
    set PF [dict get $dev XPF]
    dict set g pxF [expr {[dict get $g cbx] + [lindex $cbb 2] + 0.5 - [lindex [dict get $PF bb] 0]}]
    dict set g ry [expr {$yt_n - $r_thk + 0.21}]
    dict set g vss2_bot [expr {$yt_n - 0.05}]
    dict set g vss2_top [expr {$yt_n - 0.05 + $rail2_w}]
    if {[param detector] eq "mim"} {
        set cb [dict get $dev C bb]
        dict set g cy [expr {[dict get $g vss2_top] - [lindex $cb 1]}]
    }
    return $g
}

# Logic rails: VDD above the block (meets the block's VDD side rail), VSS2 under the
# caps, and the VSS column from the block's VSS rail up to VSS2.
proc rclamp::draw_rails {g blk} {
    variable rail_w
    variable col_w
    variable rail2_layers
    set xc [dict get $g xc]
    set vx2 [expr {$xc - $col_w - [rule met2.wide.space] - [rule met2.space]}]
    # via1 stays clear of XCB's via2 array on this rail (no stacked contacts under
    # the rail's port label)
    set y1 [dict get $g vdd_y]; set y2 [dict get $g vdd_top]
    lassign [cb_span $g] c1 c2
    strap {m1 m2} 0 $y1 [expr {$c1 - [rule via2.space]}] $y2
    strap {m1 m2} [expr {$c2 + [rule via2.space]}] $y1 $vx2 $y2
    rect m1 0 $y1 $vx2 $y2
    rect m2 0 $y1 $vx2 $y2
    strap $rail2_layers 0 [dict get $g vss2_bot] $xc [dict get $g vss2_top]
    strap {m1 m2} [expr {$xc - $col_w}] [dict get $blk top] $xc [dict get $g vss2_top]
    dict set g vdd_x2 $vx2
    return $g
}

# x span of XCB's cell (its via2 array onto the VDD rail lies inside it).
proc rclamp::cb_span {g} {
    set cbb [dict get $g cb_bb]
    return [list [expr {[dict get $g cbx] + [lindex $cbb 0]}] [expr {[dict get $g cbx] + [lindex $cbb 2]}]]
}

proc rclamp::place_devices {dev g} {
    foreach k {1 2 3 F} {
        place [dict get $dev XP$k cell] [dict get $g px$k] [dict get $g py$k]
        if {$k ne "F"} {
            place [dict get $dev XN$k cell] [dict get $g nx$k] [dict get $g ny$k]
        }
        # tie from the pfet ring's metal1 side down to the VDD rail
        set x [dict get $g px$k]
        rect m1 [expr {$x - 1.0}] [expr {[dict get $g vdd_top] - 0.1}] [expr {$x + 1.0}] \
            [expr {[dict get $g py$k] + [dict get $dev XP$k rb]}]
    }
    place [dict get $dev XNB cell] [dict get $g nxB] [dict get $g nyB]
    place [dict get $dev XR cell] [dict get $g rx] [dict get $g ry] 90
    if {[param detector] eq "mim"} {
        place [dict get $dev C cell] [dict get $g c1x] [dict get $g cy] h
        place [dict get $dev C cell] [dict get $g c2x] [dict get $g cy]
    }
    place [dict get $dev CB cell] [dict get $g cbx] [dict get $g cby]
}

# Inverter 1 (single fingers) and inverter 2 (XP2 single, XN2 four fingers): A leaves
# on the low track, B on the high track, so each output run never crosses the next
# column's drain stubs.
proc rclamp::draw_inv12 {dev g} {
    variable sig_hw
    variable bus_w
    set P1 [dict get $dev XP1]; set P2 [dict get $dev XP2]; set N2 [dict get $dev XN2]
    set y_lo [dict get $g y_lo]
    set y_hi [dict get $g y_hi]
    set d1 [inverter $P1 [dict get $g px1] [dict get $g py1] [dict get $dev XN1] \
        [dict get $g nx1] [dict get $g ny1] $y_lo]
    # XP2: source to its ring, drain down to the B track
    set px2 [dict get $g px2]; set py2 [dict get $g py2]
    set xg2 [expr {$px2 + [dict get $P2 px]}]
    set s2 [expr {$px2 + [dict get $P2 sl]}]
    source_tie $s2 [expr {$py2 + [dict get $P2 rb]}] [expr {$py2 + [dict get $P2 sy]}]
    set pdx [expr {$px2 + [dict get $P2 sr]}]
    set pdy [expr {$py2 + [dict get $P2 sy]}]
    strip_via $pdx $pdy
    vwire m2 $pdx $pdy $y_hi $sig_hw
    # XN2: drains (odd strips) to the lower half and down to the B track, sources
    # to the upper half and up into the VSS2 rail's metal2; gate pads alternate, so
    # top and bottom buses are joined by a loop on XP2's gate line.
    set nx2 [dict get $g nx2]; set ny2 [dict get $g ny2]
    lassign [strap_halves $N2 $nx2 $ny2 0 [dict get $g vss2_top]] x0 x1 yc half
    set dx [expr {$x0 + [dict get $N2 pitch]}]
    vwire m2 $dx [expr {$yc - $half}] $y_hi $sig_hw
    hwire m2 [expr {min($pdx, $dx)}] [dict get $g px3] $y_hi $sig_hw
    set lx [expr {$nx2 + [n2_loop_x $N2]}]
    set lx1 [expr {$lx - $bus_w / 2.0}]
    gate_loop $N2 $lx1 $x1 $ny2 $lx1 [expr {$lx + $bus_w / 2.0}]
    gate_wire $xg2 [expr {$py2 + [dict get $P2 py]}] [expr {$ny2 + [dict get $N2 padb_hi]}] [pad_hw]
    # A: inverter 1's output to XP2/XN2's gate line
    hwire m2 [tcl::mathfunc::min {*}$d1] $xg2 $y_lo $sig_hw
    via_at via1 $xg2 $y_lo
    net_label A m2 [expr {$xg2 - 0.6}] $y_lo
    via_at via1 [dict get $g px3] $y_hi
    net_label B m2 [expr {[dict get $g px3] - 0.6}] $y_hi
}

# A placed multi-finger device's strap frame: first and last strip, strip centre line
# and half the strip height, in cell coordinates.
proc rclamp::finger_frame {info ox oy} {
    return [list [expr {$ox + [dict get $info xs]}] [expr {$ox + [dict get $info xe]}] \
        [expr {$oy + ([dict get $info yt] + [dict get $info yb]) / 2.0}] \
        [expr {([dict get $info yt] - [dict get $info yb]) / 2.0}]]
}

# Inverter 3: XP3's fingers are strapped in halves (VG band above, VDD band below);
# its interleaved gate pads are joined by a metal1 loop.
proc rclamp::draw_inv3 {dev g blk} {
    variable sig_hw
    variable m3_hw
    variable bus_w
    set P3 [dict get $dev XP3]; set N3 [dict get $dev XN3]
    set px3 [dict get $g px3]; set py3 [dict get $g py3]
    set nx3 [dict get $g nx3]; set ny3 [dict get $g ny3]
    set y_lo [dict get $g y_lo]
    lassign [strap_halves $P3 $px3 $py3 1 "" [expr {[dict get $g vdd_top] - 1.0}]] x3 x3e yc3 h3
    set lx2 [expr {$x3e + [col_metal_w via1] / 2.0 + [rule met1.space] + $bus_w}]
    gate_loop $P3 $x3 $lx2 $py3 [expr {$lx2 - $bus_w}] $lx2
    gate_wire $px3 [expr {$py3 + [dict get $P3 padt_lo]}] [expr {$ny3 + [dict get $N3 py]}] [pad_hw]
    # XN3: source up to its ring (VSS), drain down to the VG track
    set s3 [expr {$nx3 + [dict get $N3 sl]}]
    source_tie $s3 [expr {$ny3 + [dict get $N3 sy]}] [expr {$ny3 + [dict get $N3 rt]}]
    set dn3 [expr {$nx3 + [dict get $N3 sr]}]
    set dny [expr {$ny3 + [dict get $N3 sy]}]
    strip_via $dn3 $dny
    vwire m2 $dn3 $dny $y_lo $sig_hw
    set vgx3 [expr {$px3 + 0.65}]
    vwire m2 $vgx3 [expr {$yc3 + 0.5}] $y_lo $sig_hw
    hwire m2 $vgx3 $dn3 $y_lo $sig_hw
    draw_bleed $dev $g $dn3
    # VG from the discharge gate on metal3, landing on XP3's VG band
    set vg3y [expr {$yc3 + 1.2}]
    vwire m3 [dict get $blk vgx] [dict get $blk vgy] $vg3y $m3_hw
    hwire m3 [dict get $blk vgx] [expr {$px3 - 0.5}] $vg3y $m3_hw
    via_at via2 [expr {$px3 - 0.5}] $vg3y
    net_label VG m3 [expr {([dict get $blk vgx] + $px3 - 0.5) / 2.0}] $vg3y
    dict set g vg_band [list $x3e $yc3 $h3]
    return $g
}

# XNB, the gate bleed (VG diode-connected to VSS): source up to its ring (VSS); drain
# (via1, metal2) and gate pad (metal1, via1) each down to the VG track, which runs on
# from XN3's drain at x_from.
proc rclamp::draw_bleed {dev g x_from} {
    variable sig_hw
    set NB [dict get $dev XNB]
    set nx [dict get $g nxB]; set ny [dict get $g nyB]
    set y_lo [dict get $g y_lo]
    source_tie [expr {$nx + [dict get $NB sl]}] [expr {$ny + [dict get $NB sy]}] \
        [expr {$ny + [dict get $NB rt]}]
    set dx [expr {$nx + [dict get $NB sr]}]
    set dy [expr {$ny + [dict get $NB sy]}]
    strip_via $dx $dy
    vwire m2 $dx $dy $y_lo $sig_hw
    set gx [expr {$nx + [dict get $NB px]}]
    gate_wire $gx [expr {$ny + [dict get $NB py]}] $y_lo [pad_hw]
    via_at via1 $gx $y_lo
    hwire m2 $x_from [expr {max($dx, $gx)}] $y_lo $sig_hw
    # one metal2 patch over the gate's via1 and the drain wire: a short L leaves them
    # closer than met2.2 with a notch between
    set hp [expr {[col_metal_w via1] / 2.0}]
    rect m2 [expr {min($gx, $dx) - $hp}] [expr {$y_lo - $hp}] [expr {max($gx, $dx) + $hp}] \
        [expr {$y_lo + $hp}]
}

# XPF, the fast path (a pfet from VDD to VG gated by VX): strapped in halves as XP3
# (VG band above, VDD band below into the rail), its VG band joined to XP3's on metal2
# under XCB, its gate loop tied up on metal1 to a metal3 stub off the VX track.
proc rclamp::draw_fast {dev g} {
    variable bus_w
    variable m3_hw
    set PF [dict get $dev XPF]
    set pxF [dict get $g pxF]; set pyF [dict get $g pyF]
    set y_lo [dict get $g y_lo]
    lassign [strap_halves $PF $pxF $pyF 1 "" [expr {[dict get $g vdd_top] - 1.0}]] x0 x1 yc h
    set lx2 [expr {$x1 + [col_metal_w via1] / 2.0 + [rule met1.space] + $bus_w}]
    gate_loop $PF $x0 $lx2 $pyF [expr {$lx2 - $bus_w}] $lx2
    # the resistor's VDD drop (metal2) and the logic VDD rail's end bound it on the right
    set r2 [expr {[dict get $g rx] + [dict get $dev XR hc]}]
    set right [expr {max($lx2, $x1 + [col_metal_w via1] / 2.0)}]
    if {$right + [rule met2.space] > $r2 - $m3_hw || $right > [dict get $g vdd_x2]} {
        error "rclamp: XPF does not fit between XCB and the resistor's VDD drop"
    }
    # VG: XP3's upper band to XPF's, the bands' own height
    lassign [dict get $g vg_band] x3e yc3 h3
    if {abs($yc3 - $yc) > 1e-6} { error "rclamp: XP3 and XPF bands not aligned" }
    set gap [expr {[col_metal_w via1] / 2.0 + [rule met2.wide.space] / 2.0}]
    set mw [expr {[col_metal_w via1] / 2.0}]
    rect m2 $x3e [expr {$yc + $gap - $mw}] $x0 [expr {$yc + $h}]
    # gate: metal1 from the top pad row up into the channel, stacked to the VX track
    set gx [expr {$pxF + [dict get $PF xs] + [dict get $PF pitch] / 2.0}]
    gate_wire $gx [expr {$pyF + [dict get $PF padt_lo]}] $y_lo [pad_hw]
    stack m1 m3 $gx $y_lo
    return $gx
}

# VX: a metal3 track in the channel joins inv1's gate, the resistor and the detector
# (tapped at vx_tap); the resistor's other head drops on metal2 to the VDD rail.
proc rclamp::draw_rc {dev g} {
    variable m3_hw
    variable sig_hw
    set y_lo [dict get $g y_lo]
    set xg1 [expr {[dict get $g px1] + [dict get $dev XP1 px]}]
    set vxs [expr {$xg1 - 1.0}]
    stack m1 m3 $vxs $y_lo
    hwire m1 $vxs $xg1 $y_lo $sig_hw
    set hc [dict get $dev XR hc]
    set rx [dict get $g rx]
    set ry [dict get $g ry]
    set xmid [dict get $g vx_tap]
    stack m1 m3 [expr {$rx - $hc}] $ry
    vwire m3 [expr {$rx - $hc}] $ry $y_lo $m3_hw
    hwire m3 $vxs [expr {max($rx - $hc, $xmid, [dict get $g vx_end])}] $y_lo $m3_hw
    net_label VX m3 [expr {$vxs + 1.0}] $y_lo
    set r2 [expr {$rx + $hc}]
    via_at via1 $r2 $ry
    vwire m2 $r2 $ry [expr {[dict get $g vdd_top] - 1.0}] $m3_hw
    if {$r2 + $m3_hw > [dict get $g vdd_x2]} {
        error "rclamp: resistor head beyond the logic VDD rail"
    }
    draw_detector $dev $g $xmid
}

# ---------------------------------------------------------------- detector

# Generates the detector and adds it to the device dict: C (mim: one cap_mim_m3_1,
# placed twice), CM (mos) or MOM (mom).  Generating loads other cells, so it comes
# before anything is placed.
proc rclamp::make_detector {d} {
    switch [param detector] {
        mim {
            set c [gen sky130_fd_pr__cap_mim_m3_1 w [param mim_w] l [param mim_w]]
            dict set d C [dict create cell $c bb [cellbox $c] cm [probe $c mimcap] m4 [probe $c m4]]
        }
        mos { dict set d CM [make_mos] }
        mom { dict set d MOM [make_mom] }
    }
    return $d
}

# XCM, the MOS detector: mos_nf fingers of mos_wf um (the generator's w is per
# finger).  Gate pads along the top only (topc), so the space under the diffusion is
# free for the ring's metal1, which the generator draws on that side alone (viagb),
# and for the S/D strips to run down into it: drain, source and body are all VSS.
proc rclamp::make_mos {} {
    set nf [param mos_nf]
    set c [gen sky130_fd_pr__nfet_01v8 w [param mos_wf] l [param mos_l] nf $nf guard 1 \
        topc 1 botc 0 viagb 100]
    set i [fingers_info $c ndc $nf]
    lassign [dict get $i bb] bx0 by0 bx1 by1
    set gr [rule grid]
    set ym [expr {([dict get $i yb] + [dict get $i yt]) / 2.0}]
    set xs [dict get $i xs]
    set hp [expr {[dict get $i pitch] / 2.0}]
    # measured: the ring's metal1 (below mid height, mid-finger, nothing else is
    # metal1), one S/D strip's metal1 across the strip at mid height, and the pads'
    # metal1 row
    set xg [expr {$xs + $hp}]
    dict set i ring_m1 [probe $c m1 [list [expr {$xg - $gr}] $by0 [expr {$xg + $gr}] $ym]]
    dict set i strip_m1 [probe $c m1 [list [expr {$xs - $hp}] [expr {$ym - $gr}] \
        [expr {$xs + $hp}] [expr {$ym + $gr}]]]
    dict set i pads_m1 [probe $c m1 [list $bx0 [dict get $i padt_lo] $bx1 [dict get $i padt_hi]]]
    dict set i ym $ym
    dict set i cell $c
    return $i
}

# The MOM detector as its own cell <cell>_mom: VX owns the top bus bar and VSS the
# bottom one (momcap's nets a and b), each a port on every metal the bar stacks.
proc rclamp::make_mom {} {
    set my [param mom_my]
    # its tie to the VX track is a metal4 strip down over it
    if {$my > 3} {
        error "rclamp: mom_my $my: the MOM's VX tie runs on metal4 over it, so it may use metal1-metal3 only"
    }
    set name [param cell]_mom
    open_top $name
    set d [momcap 0 0 [param mom_fx] [param mom_l] $my [param mom_w] [param mom_s] [param mom_gap]]
    area_port VX 1 [dict get $d layers] {*}[dict get $d bus_a]
    area_port VSS 2 [dict get $d layers] {*}[dict get $d bus_b]
    lassign [dict get $d box] x0 y0 x1 y1
    return [dict merge $d [dict create cell $name width [expr {$x1 - $x0}]]]
}

# Horizontal plan of the detector over the logic, which needs xc_logic: the detector may
# widen the cell.  Sets xc, the detector's x (det_x: mos, mom; c1x, c2x: mim) and
# vx_tap, where its metal4 strip meets the VX track.
proc rclamp::detector_plan_x {dev g xc_logic} {
    switch [param detector] {
        mim {
            # C1 is mirrored so both top plates face the gap, capm.2a apart (plus a
            # grid step either side).
            set C [dict get $dev C]
            set cb [dict get $C bb]
            set c1x [expr {-[lindex $cb 0]}]
            set c2x [expr {$c1x - 2 * [lindex [dict get $C cm] 0] + [rule capm.space] + 4 * [rule grid]}]
            dict set g c1x $c1x
            dict set g c2x $c2x
            dict set g xc [expr {max($c2x + [lindex $cb 2], $xc_logic)}]
            dict set g vx_tap [expr {($c1x + $c2x) / 2.0}]
        }
        mos {
            # centred on the cell; tapped over the middle of the finger nearest the
            # centre line, as far from the S/D strips as a finger allows
            set M [dict get $dev CM]
            lassign [dict get $M bb] bx0 - bx1
            set xc [expr {max($xc_logic, $bx1 - $bx0)}]
            set ox [snap [expr {$xc / 2.0 - ($bx0 + $bx1) / 2.0}]]
            set best {}
            for {set k 0} {$k < [dict get $M nf]} {incr k} {
                set x [expr {$ox + [dict get $M xs] + ($k + 0.5) * [dict get $M pitch]}]
                if {$best eq {} || abs($x - $xc / 2.0) < abs($best - $xc / 2.0)} { set best $x }
            }
            dict set g xc $xc
            dict set g det_x $ox
            dict set g vx_tap [snap $best]
        }
        mom {
            set w [dict get $dev MOM width]
            set xc [expr {max($xc_logic, $w)}]
            dict set g xc $xc
            dict set g det_x [snap [expr {($xc - $w) / 2.0}]]
            dict set g vx_tap [snap [expr {$xc / 2.0}]]
        }
    }
    return $g
}

# Draws the detector and its tie to the VX track at xmid; the MOS and MOM strips
# cross the nfet row where XCB's metal4 (B) does too, so they keep met4.2 from it.
proc rclamp::draw_detector {dev g xmid} {
    variable m3_hw
    variable stack_w
    set det [param detector]
    if {$det ne "mim"} {
        set bx [cb_strip_x $dev $g]
        if {abs($xmid - $bx) - $m3_hw - $stack_w / 2.0 < [rule met4.space] - 1e-6} {
            error "rclamp: the $det detector's VX strip at x = $xmid meets XCB's metal4 at $bx"
        }
    }
    switch $det {
        mim { draw_caps $dev $g $xmid }
        mos { draw_mos $dev $g $xmid }
        mom { draw_mom $dev $g $xmid }
    }
}

# The detector's only tie to VX: one via3 from its metal4 onto the VX track.  The
# capopen fault leaves it out, so the detector floats and VX keeps only its wiring
# capacitance.
proc rclamp::vx_tie {x y} {
    if {[param fault] ne "capopen"} {
        via_at via3 $x $y
    }
}

# A metal4 strip from y_top down over the VSS2 rail and the nfet row to the VX track,
# tied there (vx_tie).
proc rclamp::vx_strip {g x y_top} {
    variable m3_hw
    set y_lo [dict get $g y_lo]
    rect m4 [expr {$x - $m3_hw}] [expr {$y_lo - $m3_hw}] [expr {$x + $m3_hw}] $y_top
    vx_tie $x $y_lo
}

# ::layout_detector_box, for the tool's detector-area figure.
proc rclamp::detector_box {x0 y0 x1 y1} {
    set ::layout_detector_box [lmap v [list $x0 $y0 $x1 $y1] {format %.3f [snap $v]}]
}

# XCM on the VSS2 rail: the ring's metal1 sits on the rail's top edge and every S/D
# strip runs down on its own metal1 width into it; the gate pads are joined by a
# metal1 bus, stacked up to metal4 at the tap.
proc rclamp::draw_mos {dev g xmid} {
    set M [dict get $dev CM]
    set ox [dict get $g det_x]
    lassign [dict get $M ring_m1] - ry0 - ry1
    set oy [expr {[dict get $g vss2_top] - $ry0}]
    place [dict get $M cell] $ox $oy
    lassign [dict get $M strip_m1] sx0 - sx1
    set hw [expr {($sx1 - $sx0) / 2.0}]
    for {set j 0} {$j <= [dict get $M nf]} {incr j} {
        set x [expr {$ox + [dict get $M xs] + $j * [dict get $M pitch]}]
        rect m1 [expr {$x - $hw}] [expr {$oy + $ry1}] [expr {$x + $hw}] [expr {$oy + [dict get $M ym]}]
    }
    lassign [dict get $M pads_m1] px0 - px1
    gate_bus_top $M [expr {$ox + $px0}] [expr {$ox + $px1}] $oy
    set pady [expr {$oy + ([dict get $M padt_lo] + [dict get $M padt_hi]) / 2.0}]
    stack m1 m4 $xmid $pady
    vx_strip $g $xmid $pady
    lassign [dict get $M bb] bx0 by0 bx1 by1
    detector_box [expr {$ox + $bx0}] [expr {$oy + $by0}] [expr {$ox + $bx1}] [expr {$oy + $by1}]
}

# mom_float leaves this gap between the MOM's VSS bar and the 3 um VSS2 rail open:
# met1.3b/met2.3b (spacing to wide metal), so that fault is DRC-clean as drawn.
proc rclamp::mom_tie_gap {} {
    return [expr {max([rule met1.wide.space], [rule met2.wide.space])}]
}

# The MOM cell mom_tie_gap above the VSS2 rail.  VSS: its bottom bar tied to the
# rail's top edge by links on the metals both have (mom_float leaves them out: the VSS
# fingers float).  VX: its top bar stacked up to metal4 at the tap, within the bar's
# height where the vias fit, and the metal4 strip down to the VX track.
proc rclamp::draw_mom {dev g xmid} {
    variable rail2_layers
    variable stack_w
    variable mom_tie_w
    variable mom_tie_pitch
    set M [dict get $dev MOM]
    set x0 [dict get $g det_x]
    set y0 [expr {[dict get $g vss2_top] + [mom_tie_gap]}]
    set w [dict get $M width]
    place [dict get $M cell] $x0 $y0
    if {[param fault] ne "mom_float"} {
        set n [expr {max(1, int(ceil($w / $mom_tie_pitch)))}]
        set lw [expr {min($mom_tie_w, $w)}]
        for {set i 0} {$i < $n} {incr i} {
            set xl [expr {$x0 + ($n > 1 ? $i * ($w - $lw) / ($n - 1) : ($w - $lw) / 2.0)}]
            foreach m [dict get $M layers] {
                if {$m in $rail2_layers} {
                    rect $m $xl [dict get $g vss2_top] [expr {$xl + $lw}] $y0
                }
            }
        }
    }
    # VX: the stack's pads on the metals between the bar and metal4 meet their
    # minimum area (met2.6, met3.6) within the bar's height
    set top [lindex [dict get $M layers] end]
    set ms [metals]
    set up [lrange $ms [lsearch $ms $top] [lsearch $ms m4]]
    lassign [dict get $M bus_a] - ay0 - ay1
    set h [expr {$ay1 - $ay0}]
    foreach k [strap_kinds $up] { set h [expr {max($h, [::layout::via_min_region $k])}] }
    set sw $stack_w
    foreach m [lrange $up 1 end-1] {
        set sw [expr {max($sw, [snap_up [expr {[rule [string map {m met} $m].area] / $h}]])}]
    }
    set ya [expr {$y0 + $ay0}]
    via_stack $top m4 [expr {$xmid - $sw / 2.0}] $ya [expr {$xmid + $sw / 2.0}] [expr {$ya + $h}]
    vx_strip $g $xmid [expr {$ya + $h}]
    lassign [dict get $M box] bx0 by0 bx1 by1
    detector_box [expr {$x0 + $bx0}] [expr {$y0 + $by0}] [expr {$x0 + $bx1}] [expr {$y0 + $by1}]
}

# Top plates joined on metal4 in the gap between the caps and tapped down to the
# VX track (vx_tie); bottom plates strapped to VSS2 with via2 below the capm edge.
proc rclamp::draw_caps {dev g xmid} {
    set cb [dict get $dev C bb]
    set half [lindex $cb 2]
    set c1x [dict get $g c1x]
    set c2x [dict get $g c2x]
    set cy [dict get $g cy]
    set y_lo [dict get $g y_lo]
    rect m4 [expr {$c1x + $half - 0.75}] [expr {$y_lo - 0.5}] [expr {$c2x - $half + 0.75}] [expr {$cy + 10.0}]
    vx_tie $xmid $y_lo
    # One metal3 region for both plates: otherwise each plate is "unrelated
    # metal3" within capm.11 of the other cap's capm.
    rect m3 [expr {$c1x + $half - 0.1}] [expr {$cy + [lindex $cb 1]}] \
        [expr {$c2x - $half + 0.1}] [expr {$cy + [lindex $cb 3]}]
    set v1 [dict get $g vss2_bot]
    set v2 [dict get $g vss2_top]
    foreach x [list $c1x $c2x] {
        rect m3 [expr {$x - $half + 0.53}] [expr {$v1 + 0.1}] [expr {$x + $half - 0.53}] [expr {$v2 + 0.2}]
        via via2 [expr {$x - $half + 0.53}] [expr {$v1 + 0.1}] [expr {$x + $half - 0.53}] [expr {$v2 - 0.2}]
    }
    # the pair and its plate straps (down into the rail)
    detector_box [expr {$c1x - $half}] [expr {$v1 + 0.1}] [expr {$c2x + $half}] [expr {$cy + [lindex $cb 3]}]
}

# XCB: bottom plate (metal3) straight onto the VDD rail with a via2 array; top
# plate up on metal4 over the channel to XN3's gate pad, which is B (the metal4
# stays left of the C1/C2 metal4 strip at xmid).
proc rclamp::draw_cb {dev g} {
    variable m3_hw
    set cbb [dict get $dev CB bb]
    set cm [dict get $dev CB cm]
    set x [dict get $g cbx]
    set y [dict get $g cby]
    set x1 [expr {$x + [lindex $cbb 0]}]
    set x2 [expr {$x + [lindex $cbb 2]}]
    if {$x2 > [dict get $g vdd_x2]} {
        error "rclamp: XCB beyond the logic VDD rail"
    }
    rect m3 $x1 [expr {[dict get $g vdd_y] + 0.3}] $x2 [expr {$y + [lindex $cbb 1] + 0.1}]
    via via2 [expr {$x1 + 0.2}] [expr {[dict get $g vdd_y] + 0.3}] [expr {$x2 - 0.2}] \
        [expr {[dict get $g vdd_top] - 0.2}]
    set bx [cb_strip_x $dev $g]
    set by [expr {[dict get $g ny3] + [dict get $dev XN3 py]}]
    stack m1 m4 $bx $by
    set cx [expr {$x + ([lindex $cm 0] + [lindex $cm 2]) / 2.0}]
    set cy [expr {$y + ([lindex $cm 1] + [lindex $cm 3]) / 2.0}]
    vwire m4 $bx $cy $by $m3_hw
    # a short XN3 (L = 3) leaves its pad left of the plate: metal4 across to the centre
    if {$bx < $cx} { hwire m4 [expr {$bx - $m3_hw}] $cx $cy $m3_hw }
}

# x of XCB's metal4 strip up to XN3's gate pad (B): over the plate centre, but no
# further right than XN3's gate pad reaches.
proc rclamp::cb_strip_x {dev g} {
    set cm [dict get $dev CB cm]
    return [expr {min([dict get $g cbx] + ([lindex $cm 0] + [lindex $cm 2]) / 2.0, \
        [dict get $g nx3] + [dict get $dev XN3 ph] - 0.4)}]
}

# ---------------------------------------------------------------- planted faults

# The discharge ring as ptap_ring draws it for each fault: guardring and ring_far
# delete it, ringgap opens it, ring_float keeps it without a single mcon (its tap,
# licon and li1 then meet no metal: the ring's metal1 still abuts the VSS rails, but
# no li1 or diffusion of the ring touches anything else), ring_ntap swaps its implant.
proc rclamp::ring_spec {fault} {
    switch $fault {
        guardring - ring_far { return none }
        ringgap { return open }
        ring_float { return {closed -mcon 0} }
        ring_ntap { return {closed -implant n} }
        default { return closed }
    }
}

# spacing: a VSS metal1 stub reaching 0.1 um down into the bottom rail, stub_gap left
# of the ring's metal1 (met1.2 needs more): a spacing error, no new net.  Where it was
# planted is left in ::layout_fault_mark {x0 y0 x1 y1} (um): the gap between stub and
# ring, grown across by met1.2 on both sides, because Magic draws a spacing error as
# bands inside the two metal edges, which only touch the bare gap.
proc rclamp::spacing_stub {blk} {
    variable rail_w
    variable stub_gap
    variable stub_w
    variable stub_h
    set ring_x [expr {[dict get $blk xl] - [dict get [ptap_ring_hw] m1]}]
    set x2 [expr {$ring_x - $stub_gap}]
    set top [expr {$rail_w + $stub_h}]
    rect m1 [expr {$x2 - $stub_w}] [expr {$rail_w - 0.1}] $x2 $top
    # the ring's metal1 starts on the rail's top edge
    set s [rule met1.space]
    set mark [list [expr {$x2 - $s}] $rail_w [expr {$ring_x + $s}] $top]
    set ::layout_fault_mark [lmap v $mark {format %.3f [snap $v]}]
}

# ring_far: one closed, contacted p-tap ring far_gap outside the whole cell's bounding
# box, its metal1 strapped to the bottom VSS rail (the cell's lower edge) at the rail's
# middle: tied and closed around every gate, so only a check of the ring's distance
# to the devices can catch it (the ring check's latch-up distance, and LU.2 of Magic's
# full DRC deck: no drawing of this fault can hide from that one).
proc rclamp::far_ring {} {
    variable far_gap
    variable far_strap_w
    lassign [cellbox [param cell]] x0 y0 x1 y1
    set hw [ptap_ring_hw]
    set d [expr {$far_gap + [dict get $hw psd]}]
    set yb [expr {$y0 - $d}]
    ptap_ring [expr {$x0 - $d}] $yb [expr {$x1 + $d}] [expr {$y1 + $d}] closed
    # abuts both metal1 edges (painting over the ring's mcon row would change it)
    set xm [expr {($x0 + $x1) / 2.0}]
    rect m1 [expr {$xm - $far_strap_w / 2.0}] [expr {$yb + [dict get $hw m1]}] \
        [expr {$xm + $far_strap_w / 2.0}] $y0
}

# ---------------------------------------------------------------- top level

proc rclamp::draw {} {
    variable brail_layers
    variable prail_layers
    variable ring_gap
    variable rail_w
    variable faults
    variable detectors
    set fault [param fault]
    if {$fault ni $faults} {
        error "rclamp: unknown fault '$fault' (known: [join $faults {, }])"
    }
    set det [param detector]
    if {$det ni $detectors} {
        error "rclamp: unknown detector '$det' (known: [join $detectors {, }])"
    }
    if {$fault eq "mom_float" && $det ne "mom"} {
        error "rclamp: fault mom_float needs detector mom, not $det"
    }
    # only the spacing fault marks where it was planted
    unset -nocomplain ::layout_fault_mark ::layout_detector_box
    # lib/layout measures generated cells with `box values` in Magic's default units,
    # and the generators draw in them: under a caller's `units microns` (one drawing a
    # second variant in the same session) both came out a thousandfold off
    set units [units]
    units default
    # All generation and measuring first: both load other cells.
    set dev [make_logic]
    set dis [discharge_cells [param discharge_w] [param discharge_nf] [param discharge_l] $fault]
    open_top [param cell]
    set ring [ring_spec $fault]
    set g [plan_x $dev]
    set px [discharge_plan_x $dis [dict get $g xc]]
    set xc [dict get $px xc]
    dict set g xc $xc
    # bottom VSS rail under the whole block
    strap $brail_layers 0 0 $xc $rail_w
    set blk [discharge_draw $dis $px $rail_w $ring]
    set g [plan_y $dev $g $blk]
    set g [draw_rails $g $blk]
    place_devices $dev $g
    draw_inv12 $dev $g
    set g [draw_inv3 $dev $g $blk]
    dict set g vx_end [draw_fast $dev $g]
    draw_rc $dev $g
    draw_cb $dev $g
    switch $fault {
        spacing { spacing_stub $blk }
        ring_far { far_ring }
    }
    # Ports on the whole rails, every metal they carry.
    set wv [dict get $blk wv]
    area_port VDD 1 $prail_layers 0 [expr {$rail_w + [rule met3.wide.space]}] $wv [dict get $blk vdd_y]
    area_port VDD 1 {m1 m2} 0 [dict get $g vdd_y] [dict get $g vdd_x2] [dict get $g vdd_top]
    area_port VSS 2 $prail_layers [dict get $blk vss_x1] $rail_w $xc [dict get $blk top]
    area_port VSS 2 $brail_layers 0 0 $xc $rail_w
    select top cell
    select clear
    units {*}$units
    set ::rclamp_report [dict create blk $blk px $px g $g]
}

rclamp::draw
