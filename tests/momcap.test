# The drawn MOM's figures (lib/usrail/momcap.tcl): the tech file's coupling figures, the
# paper's two estimates by hand, and the capacitance between two nets of a netlist.

usrail::kit::paths

test momcap-coef-1 {the nominal coupling figures are the tech file's: metal1 sidewall 44 aF/um at 0.25 um offset, metal2 over metal1 133.86 aF/um2} -body {
    set c [usrail::momcap::coefficients [usrail::kit::get magic_tech]]
    list [dict get $c sidewall 1] [dict get $c sidewall 2] [dict get $c overlap {2 1}] [dict get $c overlap {4 3}]
} -result {{44 0.25} {50 0.3} 133.86 84.03}

test momcap-coef-2 {a tech file without them is a nokit error naming it} -body {
    set f [file join [tcltest::temporaryDirectory] empty.tech]
    usrail::write_text $f "tech\n  format 35\nend\n"
    list [catch {usrail::momcap::coefficients $f} msg] [string match "nokit: no nominal metal coupling figures*empty.tech" $msg]
} -result {1 1}

# The figures by hand: lateral K / (s + offset) aF/um per gap and layer; vertical the
# overlap figure times the finger width per um of finger; the ends w K / (gap + offset).
proc momcap_hand {fx l my w s gap} {
    set side {1 {44 0.25} 2 {50 0.3}}
    set lat 0.0; set edge 0.0
    for {set n 1} {$n <= $my} {incr n} {
        lassign [dict get $side $n] k off
        set lat [expr {$lat + $l * ($fx - 1) * $k / ($s + $off)}]
        set edge [expr {$edge + $fx * $w * $k / ($gap + $off)}]
    }
    set vert [expr {$my > 1 ? $l * $fx * 133.86 * $w : 0.0}]
    return [list [expr {($lat + $vert) * 1e-18}] [expr {($lat + $vert + $edge) * 1e-18}]]
}

foreach {name g} {
    two_lines {fx 2 l 100 my 1 w 0.14 s 0.14 gap 0.14}
    two_layers {fx 3 l 10 my 2 w 0.14 s 0.2 gap 0.3}
    the_cell {fx 168 l 47.5 my 2 w 0.14 s 0.14 gap 0.14}
} {
    test momcap-estimate-$name "the paper's eq. (1) and (2) against the hand figures: $g" -body {
        set c [usrail::momcap::coefficients [usrail::kit::get magic_tech]]
        set e [usrail::momcap::estimate $c $g]
        lassign [momcap_hand {*}[dict values $g]] eq1 eq2
        list [expr {abs([dict get $e eq1] / $eq1 - 1) < 1e-9}] [expr {abs([dict get $e eq2] / $eq2 - 1) < 1e-9}] \
            [expr {[dict get $e eq2] > [dict get $e eq1]}]
    } -result {1 1 1}
}

test momcap-two-lines {two 100 um metal1 lines 0.14 um apart: 11.28 fF, as Magic extracts them (toolchain measurement)} -body {
    set e [usrail::momcap::estimate [usrail::momcap::coefficients [usrail::kit::get magic_tech]] {fx 2 l 100 my 1 w 0.14 s 0.14 gap 0.14}]
    format %.4g [expr {[dict get $e lateral] * 1e15}]
} -result 11.28

test momcap-geometry {the MOM's parameters: positive, at least two fingers, whole layers} -body {
    set bad {}
    foreach {name value} {mom_fx 1 mom_my 1.5 mom_l -3 mom_w 0} {
        set info [dict create name x params [dict merge {mom_fx 4 mom_l 10 mom_my 2 mom_w 0.14 mom_s 0.14 mom_gap 0.14} [list $name $value]]]
        catch {usrail::momcap::geometry $info} m
        lappend bad [string match "usrail: cell x: the MOM needs*" $m]
    }
    set bad
} -result {1 1 1 1}

# between: capacitors from a net (or its pieces NET.suffix) to the other nets named, the
# substrate among them where it is the ground net
test momcap-between {the capacitance between two nets, their pieces summed, others left out, scale letters read} -body {
    set text "* x\nC0 VX VSS 1.5p\nC1 VX.n3 VSS.t2 200f\nC2 VSS VX 0.25p **FLOATING\nC3 VX VSUBS 30f\nC4 VX VDD 9f\nC5 VXX VSS 1p\nC6 A VSS 1p\n"
    list [format %.4g [lindex [usrail::momcap::between $text VX VSS] 0]] [lindex [usrail::momcap::between $text VX VSS] 1] \
        [format %.4g [lindex [usrail::momcap::between $text VX {VSS VSUBS}] 0]]
} -result {1.95e-12 3 1.98e-12}

test momcap-si {capacitor values with their scale letters} -body {
    lmap v {3.2f 0.1p 1e-15 2.5P 7meg 12} { format %.6g [usrail::momcap::si $v] }
} -result {3.2e-15 1e-13 1e-15 2.5e-12 7e+06 12}
