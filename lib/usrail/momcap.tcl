# The drawn MOM finger capacitor of a cell (cell parameters mom_fx, mom_l, mom_my,
# mom_w, mom_s, mom_gap; the layout draws it as the cell CELL_mom, ports VX and VSS).
# Four figures, all at Magic's nominal extraction style:
#   mom_c_eq1   the reference paper's eq. (1) (000_f339bd3a81c155b3.txt): fingers facing
#               in a layer, L (FX - 1) C_LY summed over the MY layers, plus fingers
#               stacked on the opposite net, L FX C_AY summed over the MY - 1 layer pairs
#   mom_c_eq2   eq. (2): eq. (1) plus FX MY C_edge, each finger's end facing the other
#               net's bus bar across mom_gap (C_edge = w x the sidewall figure at the gap)
#   mom_c_term  what Magic extracts between the MOM cell's two terminals, the cell alone
#   mom_c_vx    the capacitance between VX and VSS of the whole cell, flattened and
#               extracted at the nominal style: the MOM as it sits, the substrate (VSS
#               through the p-taps) and VX's wiring counted. A capacitance extraction, not
#               the RC one: Magic's extresist spreads a node's capacitance over its
#               resistor network and, where VX couples 2 pF to a net that is not VSS (a
#               floating finger set), it wrote about 2 pF from VX to VSS as well
#               (measured on the mom_float fault: 2.17 pF, where the plain extraction
#               gives VX 0.07 pF to VSS and 1.95 pF to the floating set)
# C_LY and C_AY come from the Magic tech file's own figures, never typed in: a layer's
# sidewall coupling `defaultsidewall allmN metalN K OFFSET` is K / (s + OFFSET) aF/um
# between two facing edges (checked: two 100 um metal1 lines 0.14 um apart extract
# 11.28 fF = 100 x 44 / (0.14 + 0.25) aF); the overlap `defaultoverlap allmA metalA allmB
# metalB A` is A aF/um2, so C_AY = A x w per um of two stacked fingers.

namespace eval usrail::momcap {
    variable rows {mom_c_eq1 mom_c_eq2 mom_c_term mom_c_vx}
    variable params {mom_fx mom_l mom_my mom_w mom_s mom_gap}
}

# The nominal coupling figures of the tech file's ngspice extraction style:
# {sidewall {N {K OFFSET} ..} overlap {{UPPER LOWER} A ..}}, N the metal number.
proc usrail::momcap::coefficients {tech} {
    set in_style 0
    set nominal 0
    set sidewall {}
    set overlap {}
    foreach line [split [usrail::read_text $tech] \n] {
        set line [string trim $line]
        if {[regexp {^style\s+ngspice\M} $line]} { set in_style 1; continue }
        if {!$in_style} { continue }
        if {[regexp {^style\s} $line] || $line eq "end"} { break }
        if {[regexp {^variants\s+(.*)$} $line -> which]} {
            set nominal [expr {$which eq "*" || "()" in [split $which ,]}]
            continue
        }
        if {!$nominal} { continue }
        if {[regexp {^defaultsidewall\s+allm(\d)\s+metal\d\s+([0-9.]+)\s+([0-9.]+)$} $line -> n k off]} {
            dict set sidewall $n [list $k $off]
        } elseif {[regexp {^defaultoverlap\s+allm(\d)\s+metal\d\s+allm(\d)\s+metal\d\s+([0-9.]+)$} $line -> up lo a]} {
            dict set overlap [list $up $lo] $a
        }
    }
    if {![dict size $sidewall] || ![dict size $overlap]} {
        usrail::corner::nokit "no nominal metal coupling figures (defaultsidewall, defaultoverlap) in $tech"
    }
    return [dict create sidewall $sidewall overlap $overlap]
}

# Sidewall coupling of metal N at spacing s, aF per um of facing edge.
proc usrail::momcap::lateral {coef n s} {
    if {![dict exists $coef sidewall $n]} { usrail::fail "momcap: the tech file gives metal$n no sidewall coupling" }
    lassign [dict get $coef sidewall $n] k off
    return [expr {$k / ($s + $off)}]
}

# Overlap capacitance of metal n+1 over metal n, aF/um2.
proc usrail::momcap::vertical {coef n} {
    set key [list [expr {$n + 1}] $n]
    if {![dict exists $coef overlap $key]} { usrail::fail "momcap: the tech file gives no overlap of metal[expr {$n + 1}] over metal$n" }
    return [dict get $coef overlap $key]
}

# The cell's MOM geometry: {fx L my w s gap}, checked.
proc usrail::momcap::geometry {info} {
    variable params
    set p [dict get $info params]
    set g {}
    foreach name $params {
        if {![dict exists $p $name] || ![string is double -strict [dict get $p $name]] || [dict get $p $name] <= 0} {
            usrail::fail "cell [dict get $info name]: the MOM needs a positive parameter $name"
        }
        dict set g [string range $name 4 end] [dict get $p $name]
    }
    if {[dict get $g fx] < 2 || [dict get $g my] != int([dict get $g my])} {
        usrail::fail "cell [dict get $info name]: the MOM needs mom_fx >= 2 fingers and a whole number of layers mom_my"
    }
    return $g
}

# The paper's estimates, in farads: {eq1 C eq2 C lateral C vertical C edge C}.
proc usrail::momcap::estimate {coef g} {
    set lat 0.0; set vert 0.0; set edge 0.0
    for {set n 1} {$n <= [dict get $g my]} {incr n} {
        set lat [expr {$lat + [dict get $g l] * ([dict get $g fx] - 1) * [lateral $coef $n [dict get $g s]]}]
        set edge [expr {$edge + [dict get $g fx] * [dict get $g w] * [lateral $coef $n [dict get $g gap]]}]
        if {$n < [dict get $g my]} {
            set vert [expr {$vert + [dict get $g l] * [dict get $g fx] * [vertical $coef $n] * [dict get $g w]}]
        }
    }
    set aF 1e-18
    return [dict create lateral [expr {$lat * $aF}] vertical [expr {$vert * $aF}] edge [expr {$edge * $aF}] \
        eq1 [expr {($lat + $vert) * $aF}] eq2 [expr {($lat + $vert + $edge) * $aF}]]
}

# Capacitors of a SPICE netlist between two nets (a node NET or NET.suffix, as an RC
# extraction names the pieces of a net), in farads; other: the nets that count as the
# second one (the substrate, where it is the ground net).
proc usrail::momcap::between {text net others} {
    set total 0.0
    set n 0
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} { continue }
        if {!(([usrail::wire::on_net $a $net] && [on_any $b $others]) || ([usrail::wire::on_net $b $net] && [on_any $a $others]))} { continue }
        set total [expr {$total + [si $value]}]
        incr n
    }
    return [list $total $n]
}

proc usrail::momcap::on_any {node nets} {
    foreach net $nets { if {[usrail::wire::on_net $node $net]} { return 1 } }
    return 0
}

# A SPICE value with its scale letter (3.2f, 0.1p, 1e-15).
proc usrail::momcap::si {value} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?$} $value -> num scale]} {
        usrail::fail "momcap: cannot read the capacitance '$value'"
    }
    set f [dict get {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 "" 1} [string tolower $scale]]
    return [expr {$num * $f}]
}

# Magic's capacitance extractions at the nominal style, every capacitor kept, in one run
# in dir: the MOM cell alone (CELL_mom.spice) and the whole cell flattened
# (CELL_caps.spice).
proc usrail::momcap::job {cell layout dir} {
    return [usrail::magic::job "momcap $cell" $dir [string map [list @L@ [list $layout] @M@ ${cell}_mom @C@ $cell] {
addpath @L@
extract style ngspice()
extract path .
load @M@
select top cell
extract all
ext2spice cthresh 0
ext2spice -o @M@.spice
load @C@
flatten @C@_caps
load @C@_caps
select top cell
extract all
ext2spice cthresh 0
ext2spice -o @C@_caps.spice
}]]
}

# The capacitance between net and the nets of others in a netlist Magic wrote in dir.
proc usrail::momcap::read_between {cell dir file net others what} {
    set netlist [file join $dir $file]
    if {![file exists $netlist]} {
        usrail::fail "momcap $cell: Magic wrote no $file (no cell ${cell}_mom in the layout?) (see [file join $dir run.out])"
    }
    lassign [between [usrail::read_text $netlist] $net $others] c n
    if {!$n} { usrail::fail "momcap $cell: no capacitor between $what in $netlist" }
    return $c
}

# The four figures of a cell's MOM: {mom_c_eq1 F mom_c_eq2 F mom_c_term F mom_c_vx F}.
# layout: the folder of the cell's layout (its .mag files).
proc usrail::momcap::measure {info layout dir} {
    set cell [dict get $info name]
    set est [estimate [coefficients [usrail::kit::get magic_tech]] [geometry $info]]
    set j [job $cell $layout $dir]
    usrail::jobs::run_one [dict get $j name] $dir [dict get $j cmd]
    usrail::magic::finish "momcap $cell" $dir
    # the substrate is VSS in the cell (p-taps); the MOM alone: its two terminals only
    return [dict create mom_c_eq1 [dict get $est eq1] mom_c_eq2 [dict get $est eq2] \
        mom_c_term [read_between $cell $dir ${cell}_mom.spice VX VSS "the MOM's terminals VX and VSS"] \
        mom_c_vx [read_between $cell $dir ${cell}_caps.spice VX {VSS VSUBS} "VX and VSS"]]
}
