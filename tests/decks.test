# The decks held against the spec (issue 7, part 3). A unit test: no sign-off before it,
# nothing simulated. The tool writes every deck of every simulated row, corner and view
# (usrail::flow::sim_jobs, Monte Carlo parts included) into a scratch build, with fake RC
# extractions at the paths the extracted view reads, and the Magic RC-extraction script
# of every extraction style (usrail::magic::rc_job). This file then reads what was
# written by its own regexps -- it never asks the tool what a deck should hold -- and
# holds each deck against the spec (usrail::spec::load) and the brief:
#   corner.lib   the kit's FET section of the corner (parameters_fet_F, corners/F), its
#                R/C set (parameters_res_*, parameters_cap_*, rescap/*), the mismatch
#                switch (1 only in a Monte Carlo part), every include a kit file
#   setup.spice  .temp = the corner's temperature, as its name says it (ttm40: -40 C);
#                corner.lib and dut.spice included; the extracted view's netlist taken
#                from pex/<the corner's extraction style>/
#   dut.spice    the extraction of the corner's style (extracted view); the xhigh_po
#                length moved against temperature (shorter above 25 C, longer below)
#   bench.spice  the brief's stimulus: 1.2 V; a 1 us ramp; 1 A rising in 10 ns with a
#                150 ns decay into the unpowered rail, the row's rail capacitance; the
#                10 ns step; the discharge gate's 0.6 V; the measurement against the
#                row's sense (rule below); a Monte Carlo part's seed and run count
#   pex/RCX/run.tcl  the extraction style Magic is asked for: ngspice() for nom,
#                ngspice(RCX) for the others
#   the spec     each corner's name against its FET section and temperature; the
#                conditions against the brief; every limit in force against the brief:
#                same comparison, within 2x, and the brief as the row's text states it
# Every mismatch is one line "FILE: FIELD: what was found, what was wanted".

usrail::kit::paths

# ---- the brief -------------------------------------------------------------------------

# The brief's figures (SI units), and where the spec's row texts state each, so they are
# the brief's and not made up here (decks-brief-1 holds them against the texts).
set ::deck_brief {vdd 1.2 ramp 1e-6 step 1e-8 esd_peak 1 esd_rise 1e-8 esd_decay 1.5e-7 vg_on 0.6}
set ::deck_brief_said {
    rail_peak_v      {under a 1 A pulse (0->1 A in 10 ns, 150 ns decay), unpowered, no added rail capacitance}
    rail_peak_v_10pf {with 10 pF of rail capacitance added}
    powerup_peak_i   {during a 1 us 0->1.2 V power-up ramp}
    on_time_ss       {discharge gate above 0.6 V after a 10 ns 0->1.2 V step}
}

# What each simulated row's bench must drive, by the brief:
#   supply {dc V}      a DC supply on vdd (the operating point)
#   supply {ramp T V}  a supply on vdd ramping 0 -> V in T
#   esd {P R D} crail C  a current 0 -> P in R, then decaying with D, into an unpowered
#                      vdd, with C of added rail capacitance
#   gate {NODE V}      the node and level an on-time is counted above
proc deck_row_brief {id} {
    set b $::deck_brief
    set esd [list [dict get $b esd_peak] [dict get $b esd_rise] [dict get $b esd_decay]]
    set rows [dict create \
        leak_standby     [dict create supply [list dc [dict get $b vdd]]] \
        rail_peak_v      [dict create esd $esd crail 0] \
        rail_peak_v_10pf [dict create esd $esd crail 1e-11] \
        powerup_peak_i   [dict create supply [list ramp [dict get $b ramp] [dict get $b vdd]]] \
        on_time_ss       [dict create supply [list ramp [dict get $b step] [dict get $b vdd]] \
                              gate [list v(xdut.vg) [dict get $b vg_on]]]]
    if {![dict exists $rows $id]} { return {} }
    return [dict get $rows $id]
}

# The measurement a row's sense asks for (the rule this file holds every bench to):
#   a level (V, A and their multiples) under a <= limit: its largest value over the
#     transient, `meas tran NAME max EXPR`, or a DC value printed after `op`; under a >=
#     limit: `min`, or the DC value. Any other kind (min for <=, max for >=, avg, rms, pp,
#     integ, trig/targ) is a mismatch: it does not bound the worst point. A row with no
#     limit (a stretch figure) is taken as <=: the table ranks it largest first.
#   a current is the current the clamp draws from the supply: -i(V) of the source on vdd
#     (ngspice's i(V) is the current into the source's + node: negative when it supplies).
#   the peak rail voltage is v(vdd).
#   a time (s, ms, us, ns, ps) is a duration the gate stays on: `integ` of the comparison
#     `v(GATE) gt LEVEL` from 0 to past the limit, or `trig v(GATE) val=LEVEL rise=N targ
#     v(GATE) val=LEVEL fall=N` (from its rising to its falling edge). max or min of a
#     time, an integ of anything but that comparison, or other edges are mismatches.

# ---- reading SPICE text ----------------------------------------------------------------

# A SPICE number with its scale suffix (10n, 1.5e-7, 2p, 1meg, 1.2V) -> double, or "".
proc deck_num {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?} $text -> n s]} { return "" }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $s]
    return [expr {double($n) * $scale}]
}

proc deck_same {a b} {
    if {$a eq "" || $b eq ""} { return 0 }
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}

# SI value for messages: 1e-08 -> 10n
proc deck_show {v} {
    if {$v eq ""} { return "(none)" }
    foreach {s f} {"" 0.1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($v) >= $f * 0.9999 || $v == 0} { return "[format %g [expr {$v / ($s eq "" ? 1 : $f)}]]$s" }
    }
    return [format %g $v]
}

# Lines with continuations joined, comments dropped.
proc deck_lines {text} {
    regsub -all {\n\+} $text { } text
    return [lmap l [split $text \n] {expr {[regexp {^\s*\*} $l] ? [continue] : [string trim $l]}}]
}

# The expected corner, by its name (the brief's FET corner and temperature) and the spec
# (its R/C set and extraction style): {fet F temp T rc RC rcx X}, or "" for a bad name.
proc deck_corner {spec cname} {
    if {![regexp {^(tt|ff|ss|sf|fs)(m?)([0-9]+)$} $cname -> fet minus t]} { return "" }
    set c [dict get $spec corners $cname]
    return [dict create fet $fet temp [expr {$minus eq "m" ? -$t : $t}] rc [dict get $c rc] rcx [dict get $c rcx]]
}

# An R/C set by the spec's naming (first letter resistors, second capacitors; tt nominal)
# as the kit's files: {resistor parameters, capacitor parameters, rescap stem}.
proc deck_rc_files {rc} {
    lassign [split $rc ""] r c
    set word {t nom l low h high}
    set stem [expr {$rc eq "tt" ? "res_typical__cap_typical" : "res_[dict get $word $r]__cap_[dict get $word $c]"}]
    return [list res_[dict get $word $r] cap_[dict get $word $c] $stem]
}

# ---- the checks, one file each; each returns "FILE: FIELD: ..." lines ---------------------

proc deck_check_setup {text cname want view} {
    set out {}
    set temps [regexp -all -inline -line -nocase {^\.temp\s+(\S+)} $text]
    set t [expr {[llength $temps] == 2 ? [deck_num [lindex $temps 1]] : ""}]
    if {[llength $temps] != 2} {
        lappend out "setup.spice: .temp: [expr {[llength $temps] / 2}] .temp lines, want one at [dict get $want temp]"
    } elseif {![deck_same $t [dict get $want temp]] && !($t == 0 && [dict get $want temp] == 0)} {
        lappend out "setup.spice: .temp: [lindex $temps 1], corner $cname is at [dict get $want temp] C"
    }
    foreach f {corner.lib dut.spice} {
        if {![regexp -line -nocase "^\\.include\\s+\"?$f\"?\\s*\$" $text]} {
            lappend out "setup.spice: .include $f: missing"
        }
    }
    regexp {\mfrom\s+(\S+)} $text -> from
    if {![info exists from]} { set from "(not said)" }
    if {$view eq "extracted"} {
        set rcx [dict get $want rcx]
        if {![string match "*/pex/$rcx/rclamp.pex.spice" $from]} {
            lappend out "setup.spice: extraction: netlist $from, corner $cname takes pex/$rcx/rclamp.pex.spice"
        }
    } elseif {[string match */pex/* $from]} {
        lappend out "setup.spice: view: netlist $from, the schematic view takes the schematic"
    }
    return $out
}

proc deck_check_corner_lib {text cname want mc} {
    set out {}
    set incs [lmap {- p} [regexp -all -inline -line -nocase {^\.include\s+"?([^"\s]+)"?} $text] {set p}]
    set fet [dict get $want fet]
    lassign [deck_rc_files [dict get $want rc]] res cap stem
    set got_fet [lsort -unique [lmap p $incs {expr {[regexp {parameters_fet_(\w+)\.spice$} $p -> f] ? $f : [continue]}}]]
    set got_legacy [lsort -unique [lmap p $incs {expr {[regexp {/corners/(\w+)\.spice$} $p -> f] ? $f : [continue]}}]]
    if {$got_fet ne $fet || $got_legacy ne $fet} {
        lappend out "corner.lib: FET section: loads parameters_fet_{[join $got_fet ,]} and corners/{[join $got_legacy ,]}, corner $cname is $fet"
    }
    set got_res [lsort -unique [lmap p $incs {expr {[regexp {parameters_(res_\w+)\.spice$} $p -> f] ? $f : [continue]}}]]
    set got_cap [lsort -unique [lmap p $incs {expr {[regexp {parameters_(cap_\w+)\.spice$} $p -> f] ? $f : [continue]}}]]
    set got_stem [lsort -unique [lmap p $incs {expr {[regexp {/rescap/(\w+?)(?:__lin)?\.spice$} $p -> f] ? $f : [continue]}}]]
    if {$got_res ne $res || $got_cap ne $cap || $got_stem ne $stem} {
        lappend out "corner.lib: R/C set: loads {[join $got_res ,]} {[join $got_cap ,]} rescap {[join $got_stem ,]}, corner $cname's set [dict get $want rc] is $res $cap rescap $stem"
    }
    set sw [regexp -all -inline -line -nocase {^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)} $text]
    set want_sw [expr {$mc ? 1 : 0}]
    if {[llength $sw] != 2 || [lindex $sw 1] ne $want_sw} {
        lappend out "corner.lib: mismatch switch: MC_MM_SWITCH=[join [lmap {- v} $sw {set v}] ,], a [expr {$mc ? {Monte Carlo part} : {corner run}}] takes $want_sw"
    }
    foreach p $incs {
        if {[file pathtype $p] ne "absolute" || ![file readable $p]} { lappend out "corner.lib: .include: no kit file $p" }
    }
    if {[llength $incs] < 5} { lappend out "corner.lib: .include: [llength $incs] files, a kit section loads the models too" }
    return $out
}

# l0: the xhigh_po length of the netlist the deck was made from.
proc deck_check_dut {text cname want view l0} {
    set out {}
    if {$view eq "extracted"} {
        if {![regexp {fake RC extraction, style (\S+)} $text -> rcx]} { set rcx "(not an extraction)" }
        if {$rcx ne [dict get $want rcx]} {
            lappend out "dut.spice: extraction: the $rcx extraction, corner $cname takes [dict get $want rcx]"
        }
    }
    set ls [lmap {- l} [regexp -all -inline -line {^[Xx]\S*\s.*\msky130_fd_pr__res_xhigh_po_\w+.*\ml=([0-9.eE+-]+)} $text] {set l}]
    if {![llength $ls]} { lappend out "dut.spice: xhigh_po l: no xhigh_po resistor" }
    # the kit's xhigh_po card: tnom 25 C, a negative temperature coefficient
    set t [dict get $want temp]
    foreach l $ls {
        if {($t > 25 && $l >= $l0) || ($t < 25 && $l <= $l0)} {
            lappend out "dut.spice: xhigh_po l: $l at $t C from $l0, the length must move against temperature (shorter above 25 C, longer below)"
        }
    }
    return $out
}

# The supply source on vdd: {NAME VALUE-TEXT} or "".
proc deck_supply {lines} {
    foreach l $lines {
        if {[regexp -nocase {^(v\S*)\s+vdd\s+0\s+(.*)$} $l -> name value]} { return [list $name $value] }
    }
    return ""
}

# Resolves `let` names in an expression (a few levels deep).
proc deck_resolve {expr lets} {
    for {set i 0} {$i < 4} {incr i} {
        set e [string trim $expr]
        if {[dict exists $lets $e]} { set expr [dict get $lets $e] } else { break }
    }
    return [string trim $expr]
}

# bench.spice of row `id` (its spec row `row`); mc is {} or {seed S runs N}.
proc deck_check_bench {text id row mc} {
    set out {}
    set lines [deck_lines $text]
    set m [dict get $row measure]
    set brief [deck_row_brief $id]
    if {![dict size $brief]} { return [list "bench.spice: stimulus: row $id has no brief stimulus in decks.test"] }
    if {![regexp -line {^\*\s*usrail measures:\s*(.*)$} $text -> have] || $m ni $have} {
        lappend out "bench.spice: measures: the header does not list $m"
    }
    if {![regexp -line -nocase {^\.include\s+"?setup\.spice"?\s*$} $text]} { lappend out "bench.spice: .include setup.spice: missing" }
    if {![regexp -line -nocase {^Xdut\s+vdd\s+0\s+rclamp\s*$} $text]} { lappend out "bench.spice: DUT: not Xdut vdd 0 rclamp" }
    if {[regexp {@\w+@} $text left]} { lappend out "bench.spice: conditions: $left left unfilled" }
    set lets {}
    foreach l $lines {
        if {[regexp -nocase {^let\s+(\w+)\s*=\s*(.*)$} $l -> n e]} { dict set lets $n [string trim $e] }
    }
    set tran ""
    foreach l $lines {
        if {[regexp -nocase {^\.?tran\s+(.*)$} $l -> targs]} { set tran $targs }
    }
    set tstop [expr {$tran eq "" ? "" : [deck_num [lindex $tran 1]]}]
    set supply [deck_supply $lines]

    # ---- the stimulus
    if {[dict exists $brief supply]} {
        lassign [dict get $brief supply] kind a b
        if {$supply eq ""} {
            lappend out "bench.spice: supply: no source on vdd"
        } elseif {$kind eq "dc"} {
            set v [lindex $supply 1]
            if {![regexp -nocase {^(?:dc\s+)?(\S+)$} $v -> dc] || ![deck_same [deck_num $dc] $a]} {
                lappend out "bench.spice: supply: [lindex $supply 0] $v, the brief's dc [deck_show $a]V"
            }
            if {![regexp -line -nocase {^\s*op\s*$} $text]} { lappend out "bench.spice: analysis: no op" }
        } else {
            set what [expr {$id eq "on_time_ss" ? "step" : "ramp"}]
            if {![regexp -nocase {^pwl\s*\(\s*0\s+0\s+(\S+)\s+(\S+)\s*\)$} [lindex $supply 1] -> t v]} {
                lappend out "bench.spice: supply: [lindex $supply 1], the brief's 0 -> [deck_show $b]V $what in [deck_show $a]s"
            } else {
                if {![deck_same [deck_num $t] $a]} { lappend out "bench.spice: $what time: $t, the brief's [deck_show $a]s" }
                if {![deck_same [deck_num $v] $b]} { lappend out "bench.spice: supply: 0 -> $v, the brief's [deck_show $b]V" }
            }
            if {$tstop eq "" || $tstop < $a} { lappend out "bench.spice: tran: stops at [deck_show $tstop]s, before the $what ends at [deck_show $a]s" }
        }
    }
    if {[dict exists $brief esd]} {
        lassign [dict get $brief esd] peak rise decay
        if {$supply ne ""} { lappend out "bench.spice: supply: [lindex $supply 0] on vdd, the pulse goes into an unpowered rail" }
        set src ""
        foreach l $lines { if {[regexp -nocase {^(b\S*)\s+(\S+)\s+(\S+)\s+i\s*=\s*(.*)$} $l -> name np nn e]} { set src [list $name $np $nn $e] } }
        if {$src eq ""} {
            lappend out "bench.spice: ESD source: no current source"
        } else {
            lassign $src name np nn e
            if {$np ne "0" || [string tolower $nn] ne "vdd"} {
                lappend out "bench.spice: ESD source: $name from $np to $nn, the pulse must flow from 0 into vdd"
            }
            set n {([^\s?:()*/]+)}
            if {![regexp -nocase "^\\(\\s*time\\s*<\\s*$n\\s*\\)\\s*\\?\\s*$n\\s*\\*\\s*time\\s*/\\s*$n\\s*:\\s*$n\\s*\\*\\s*exp\\(\\s*-\\s*\\(\\s*time\\s*-\\s*$n\\s*\\)\\s*/\\s*$n\\s*\\)\$" \
                    [string trim $e] -> r1 p1 r2 p2 r3 d]} {
                lappend out "bench.spice: ESD source: cannot read a 0 -> P in R, decay D pulse from '$e'"
            } else {
                set ps [lsort -unique [list $p1 $p2]]
                if {![deck_same [deck_num $p1] $peak] || ![deck_same [deck_num $p2] $peak]} {
                    lappend out "bench.spice: ESD peak: [join $ps ,] A, the brief's [deck_show $peak]A"
                }
                if {![deck_same [deck_num $r1] $rise] || ![deck_same [deck_num $r2] $rise] || ![deck_same [deck_num $r3] $rise]} {
                    lappend out "bench.spice: ESD rise: [join [lsort -unique [list $r1 $r2 $r3]] ,], the brief's [deck_show $rise]s"
                }
                if {![deck_same [deck_num $d] $decay]} { lappend out "bench.spice: ESD decay: $d, the brief's [deck_show $decay]s" }
            }
        }
        set crail 0
        foreach l $lines { if {[regexp -nocase {^c\S*\s+vdd\s+0\s+(\S+)$} $l -> c]} { set crail [deck_num $c] } }
        set want_c [dict get $brief crail]
        if {!([deck_same $crail $want_c] || ($crail == 0 && $want_c == 0))} {
            lappend out "bench.spice: rail capacitance: [deck_show $crail]F, row $id takes [deck_show $want_c]F"
        }
        if {$tstop eq "" || $tstop < $rise} { lappend out "bench.spice: tran: stops at [deck_show $tstop]s, before the pulse peaks at [deck_show $rise]s" }
        if {![string match -nocase *uic* $tran]} { lappend out "bench.spice: tran: no uic, the unpowered rail starts at 0 V" }
    }

    # ---- the measurement against the row's sense
    # a row without a limit (a stretch figure) is ranked largest first, as the table does
    set op [expr {[dict get $row limit] eq "none" ? "<=" : [lindex [dict get $row limit] 0]}]
    set unit [dict get $row unit]
    set meas ""
    foreach l $lines {
        if {[regexp -nocase "^\\.?meas\\s+(\\w+)\\s+$m\\s+(.*)\$" $l -> an rest]} { set meas [list [string tolower $an] $rest] }
    }
    set src_name [expr {$supply eq "" ? "" : [string tolower [lindex $supply 0]]}]
    if {$unit in {s ms us ns ps}} {
        lassign [dict get $brief gate] node level
        if {$meas eq ""} {
            lappend out "bench.spice: .meas $m: none, a time takes a duration (integ or trig/targ)"
        } elseif {[regexp -nocase {^integ\s+(\S+)(.*)$} [lindex $meas 1] -> e window]} {
            set r [deck_resolve $e $lets]
            if {![regexp -nocase {^(v\([^)]+\))\s+(?:gt|>)\s+(\S+)$} $r -> gnode th]} {
                lappend out "bench.spice: .meas $m: integ of $r, a duration takes integ of 'v(GATE) gt LEVEL'"
            } else {
                if {[string tolower $gnode] ne $node} { lappend out "bench.spice: gate node: $gnode, the discharge gate is $node" }
                if {![deck_same [deck_num $th] $level]} { lappend out "bench.spice: threshold: $th, the brief's [deck_show $level]V" }
            }
            set from [expr {[regexp -nocase {from\s*=\s*(\S+)} $window -> f] ? [deck_num $f] : ""}]
            set to [expr {[regexp -nocase {to\s*=\s*(\S+)} $window -> t] ? [deck_num $t] : ""}]
            set limit_s [expr {[dict get $row limit] eq "none" ? 0 : [lindex [dict get $row limit] 1] * [usrail::spec::unit_scale $unit]}]
            if {$from eq "" || $from != 0 || $to eq "" || $to <= $limit_s} {
                lappend out "bench.spice: .meas $m window: from [deck_show $from]s to [deck_show $to]s, a duration is counted from 0 to past the limit [deck_show $limit_s]s"
            }
        } elseif {[regexp -nocase {^trig\s+(\S+)\s+val\s*=\s*(\S+)\s+(rise|fall|cross)\s*=\s*\S+\s+targ\s+(\S+)\s+val\s*=\s*(\S+)\s+(rise|fall|cross)\s*=\s*\S+} [lindex $meas 1] -> te tv tedge ge gv gedge]} {
            if {[string tolower $tedge] ne "rise" || [string tolower $gedge] ne "fall"} {
                lappend out "bench.spice: .meas $m edges: trig [string tolower $tedge], targ [string tolower $gedge]; an on-time runs from the gate's rise to its fall"
            }
            foreach e [list $te $ge] v [list $tv $gv] {
                if {[string tolower [deck_resolve $e $lets]] ne $node} { lappend out "bench.spice: gate node: $e, the discharge gate is $node" }
                if {![deck_same [deck_num $v] $level]} { lappend out "bench.spice: threshold: $v, the brief's [deck_show $level]V" }
            }
        } else {
            lappend out "bench.spice: .meas $m: [lindex [lindex $meas 1] 0], a time takes a duration (integ or trig/targ)"
        }
    } else {
        set want_kind [expr {$op eq "<=" ? "max" : "min"}]
        if {$meas ne ""} {
            lassign [lindex $meas 1] kind e
            set kind [string tolower $kind]
            if {$kind ne $want_kind} {
                lappend out "bench.spice: .meas $m: $kind of $e, a $op row on a level takes $want_kind"
            }
        } else {
            set e [expr {[dict exists $lets $m] ? $m : ""}]
            if {$e eq "" || ![regexp -line -nocase "^\\s*print\\s+$m\\s*\$" $text] || ![regexp -line -nocase {^\s*op\s*$} $text]} {
                lappend out "bench.spice: .meas $m: no max/min .meas and no DC value printed after op"
            }
        }
        if {[info exists e] && $e ne ""} {
            set r [string tolower [string map {" " ""} [deck_resolve $e $lets]]]
            if {$unit in {A mA uA nA pA}} {
                if {$r ne "-i($src_name)"} {
                    lappend out "bench.spice: $m sign: $r, the current drawn from the supply is -i($src_name)"
                }
            } elseif {$unit in {V mV} && [dict exists $brief esd] && $r ne "v(vdd)"} {
                lappend out "bench.spice: $m node: $r, the rail is v(vdd)"
            }
        }
    }

    # ---- a Monte Carlo part
    if {[llength $mc]} {
        if {![regexp -line {^\s*setseed\s+(\S+)} $text -> seed] || $seed ne [dict get $mc seed]} {
            lappend out "bench.spice: setseed: [expr {[info exists seed] ? $seed : {none}}], this part takes [dict get $mc seed]"
        }
        if {![regexp -line {^\s*repeat\s+(\S+)} $text -> n]} { lappend out "bench.spice: repeat: none" }
    }
    return $out
}

proc deck_check_rc_script {text rcx} {
    set want [expr {$rcx eq "nom" ? "ngspice()" : "ngspice($rcx)"}]
    set got [lmap {- s} [regexp -all -inline -line {^\s*extract\s+style\s+(\S+)\s*$} $text] {set s}]
    if {$got ne [list $want]} {
        return [list "run.tcl: extraction style: [expr {[llength $got] ? [join $got ,] : {none}}], style $rcx is $want"]
    }
    return {}
}

# The spec against the brief: corner names, conditions, limits.
proc deck_check_spec {spec} {
    set out {}
    dict for {cname c} [dict get $spec corners] {
        set want [deck_corner $spec $cname]
        if {$want eq ""} { lappend out "usrail.spec: corner $cname: its name gives no FET corner and temperature"; continue }
        if {[dict get $c fet] ne [dict get $want fet]} {
            lappend out "usrail.spec: corner $cname: fet [dict get $c fet], its name says [dict get $want fet]"
        }
        if {![string is double -strict [dict get $c temp]] || [dict get $c temp] != [dict get $want temp]} {
            lappend out "usrail.spec: corner $cname: temp [dict get $c temp], its name says [dict get $want temp]"
        }
    }
    set cond [dict get $spec conditions]
    foreach k [dict keys $::deck_brief] {
        set v [expr {[dict exists $cond $k] ? [deck_num [dict get $cond $k]] : ""}]
        if {![deck_same $v [dict get $::deck_brief $k]]} {
            lappend out "usrail.spec: conditions: $k [expr {$v eq {} ? {missing} : [dict get $cond $k]}], the brief's [deck_show [dict get $::deck_brief $k]]"
        }
    }
    dict for {id row} [dict get $spec rows] {
        set b [dict get $row brief]; set l [dict get $row limit]
        if {$b eq "none" || $l eq "none"} { continue }
        lassign $b bop bv; lassign $l lop lv
        if {$bop ne $lop} { lappend out "usrail.spec: row $id: limit $l changes the brief's comparison $b" }
        if {$bv == 0 || $lv == 0} {
            if {$bv != $lv} { lappend out "usrail.spec: row $id: limit $l, the brief's $b" }
        } elseif {max($bv / double($lv), $lv / double($bv)) > 2.0} {
            lappend out [format "usrail.spec: row %s: limit %s is %.3gx the brief's %s" $id $l [expr {max($bv / double($lv), $lv / double($bv))}] $b]
        }
        if {[usrail::spec::is_sim_row $row] && [string first "$bop $bv [dict get $row unit]" [dict get $row text]] < 0} {
            lappend out "usrail.spec: row $id: brief $b [dict get $row unit] is not what its text states"
        }
    }
    return $out
}

# ---- the decks of one run folder, and of a whole scratch build ----------------------------

# The extraction each fake RC netlist stands for (read back from dut.spice).
proc deck_fake_pex {rcx} {
    return "* fake RC extraction, style $rcx (tests/decks.test)\n.subckt rclamp VDD VSS\nXR1 VDD VX VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.6\nXC1 VX VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2\n.ends rclamp\n"
}

proc deck_xhigh_l {text} {
    if {![regexp -line {^[Xx]\S*\s.*\msky130_fd_pr__res_xhigh_po_\w+.*\ml=([0-9.eE+-]+)} $text -> l]} { return "" }
    return $l
}

# Writes every deck into a scratch build DIR as the tool does; returns the cell's folder.
# The RC-extraction script of each style and a fake extracted netlist where the extracted
# view reads it; selection: corners ({} all); mc_runs: Monte Carlo runs.
proc deck_write {spec dir {selection {}} {mc_runs ""}} {
    if {$mc_runs eq ""} { set mc_runs [dict get $spec montecarlo runs] }
    file delete -force $dir
    set had [info exists ::env(USRAIL_BUILD)]
    if {$had} { set saved $::env(USRAIL_BUILD) }
    set ::env(USRAIL_BUILD) $dir
    try {
        set info [usrail::cell::load rclamp]
        set netlist [usrail::cell::schematic $info [file join $dir netlist]]
        foreach rcx [usrail::flow::rcx_styles $spec $selection] {
            set pex [usrail::cell::pex_netlist rclamp $rcx]
            set pdir [usrail::fresh_dir [file dirname $pex]]
            usrail::magic::rc_job rclamp [usrail::build_dir rclamp layout] $pdir [usrail::corner::extract_style $rcx]
            usrail::write_text $pex [deck_fake_pex $rcx]
        }
        set cell [usrail::build_dir rclamp]
        usrail::flow::sim_jobs $spec $info schematic $cell [list usrail::flow::same $netlist] $selection $mc_runs
        usrail::flow::sim_jobs $spec $info extracted $cell [list usrail::cell::extracted_netlist $info] $selection $mc_runs
    } finally {
        if {$had} { set ::env(USRAIL_BUILD) $saved } else { unset ::env(USRAIL_BUILD) }
    }
    return [file join $dir rclamp]
}

proc deck_read {dir f} {
    set p [file join $dir $f]
    return [expr {[file exists $p] ? [usrail::read_text $p] : ""}]
}

# Every file of one run folder; mc is {} or {seed S runs N}.
proc deck_check_run {spec id view cname dir mc l0} {
    set row [dict get $spec rows $id]
    set want [deck_corner $spec $cname]
    if {$want eq ""} { return [list "corner $cname: its name gives no FET corner and temperature"] }
    set out {}
    foreach f {setup.spice corner.lib dut.spice bench.spice} {
        if {![file exists [file join $dir $f]]} { lappend out "$f: missing" }
    }
    if {[llength $out]} { return $out }
    lappend out {*}[deck_check_setup [deck_read $dir setup.spice] $cname $want $view]
    lappend out {*}[deck_check_corner_lib [deck_read $dir corner.lib] $cname $want [llength $mc]]
    lappend out {*}[deck_check_dut [deck_read $dir dut.spice] $cname $want $view $l0]
    lappend out {*}[deck_check_bench [deck_read $dir bench.spice] $id $row $mc]
    return $out
}

# The folder of a row's run: sim/VIEW/KEY/CORNER, KEY the bench with the conditions the row
# changes appended (README: "build/CELL/sim/<view>/<bench run>/<corner>/").
proc deck_key {row} {
    set key [dict get $row bench]
    if {[dict exists $row conditions]} { foreach {n v} [dict get $row conditions] { append key .$n=$v } }
    return $key
}

# Every simulated row of rclamp, every view and corner (those in selection, {} all), its
# Monte Carlo parts, every extraction script, and the spec: the list of mismatches, each
# naming the deck (relative to the cell's build folder) and the field.
proc deck_check_all {spec cell {selection {}} {mc_runs ""}} {
    if {$mc_runs eq ""} { set mc_runs [dict get $spec montecarlo runs] }
    set out [deck_check_spec $spec]
    set l0 [deck_xhigh_l [deck_read [file join [file dirname $cell] netlist] rclamp.spice]]
    set seen {}
    set styles {}
    dict for {id row} [dict get $spec rows] {
        if {[dict get $row cell] ne "rclamp" || ![usrail::spec::is_sim_row $row]} { continue }
        set key [deck_key $row]
        foreach view [dict get $row views] {
            foreach c [dict get $row corners] {
                if {[llength $selection] && $c ni $selection} { continue }
                set rel sim/$view/$key/$c
                lappend seen $rel
                if {$view eq "extracted"} { lappend styles [dict get $spec corners $c rcx] }
                if {![file isdirectory [file join $cell $rel]]} { lappend out "$rel: no deck for row $id"; continue }
                set pl [expr {$view eq "extracted" ? 13.6 : $l0}]
                foreach m [deck_check_run $spec $id $view $c [file join $cell $rel] {} $pl] { lappend out "$rel/$m" }
            }
            if {!$mc_runs || ![dict exists $row mismatch]} { continue }
            foreach c [dict get $row mismatch] {
                if {[llength $selection] && $c ni $selection} { continue }
                set parts [lsort -dictionary [glob -nocomplain -directory [file join $cell mc $view $key $c] part*]]
                set total 0
                if {![llength $parts]} { lappend out "mc/$view/$key/$c: no Monte Carlo decks for row $id" }
                foreach p $parts {
                    set rel mc/$view/$key/$c/[file tail $p]
                    regexp {part([0-9]+)$} $p -> i
                    # README: "part i seeded with the spec's seed + i"
                    set mc [dict create seed [expr {[dict get $spec montecarlo seed] + $i}]]
                    set pl [expr {$view eq "extracted" ? 13.6 : $l0}]
                    foreach m [deck_check_run $spec $id $view $c $p $mc $pl] { lappend out "$rel/$m" }
                    if {[regexp -line {^\s*repeat\s+([0-9]+)} [deck_read $p bench.spice] -> n]} { incr total $n }
                }
                if {[llength $parts] && $total != $mc_runs} {
                    lappend out "mc/$view/$key/$c/bench.spice: repeat: $total runs over [llength $parts] parts, the spec's $mc_runs"
                }
            }
        }
    }
    foreach d [glob -nocomplain -directory [file join $cell sim] -type d */*/*] {
        set rel sim/[join [lrange [file split $d] end-2 end] /]
        if {$rel ni $seen} { lappend out "$rel: a deck no row asks for" }
    }
    foreach rcx [lsort -unique $styles] {
        set script [file join $cell pex $rcx run.tcl]
        if {![file exists $script]} { lappend out "pex/$rcx/run.tcl: missing: the extraction of style $rcx"; continue }
        foreach m [deck_check_rc_script [usrail::read_text $script] $rcx] { lappend out "pex/$rcx/$m" }
    }
    return $out
}

proc deck_base {name} { return [file join [tcltest::temporaryDirectory] decks $name] }

# The project's decks, written once (decks-write), or here when a test runs alone.
proc deck_good {} {
    if {![info exists ::deck_cell] || ![file isdirectory $::deck_cell]} {
        set ::deck_cell [deck_write [usrail::spec::load] [deck_base good]]
    }
    return $::deck_cell
}

# ---- the project's own decks -----------------------------------------------------------

test decks-brief-1 {the brief's figures this file holds decks to are what the spec's row texts state} -body {
    set spec [usrail::spec::load]
    set bad {}
    foreach {id phrase} $::deck_brief_said {
        if {[string first $phrase [dict get $spec rows $id text]] < 0} { lappend bad $id }
    }
    list $bad [regexp {Figures are at VDD = 1.2 V} [usrail::read_text [usrail::spec::default_file]]]
} -result {{} 1}

test decks-write {the tool writes a deck for every row, corner and view, Monte Carlo parts included} -body {
    set spec [usrail::spec::load]
    set ::deck_cell [deck_write $spec [deck_base good]]
    list [llength [glob -directory [file join $::deck_cell sim] -type d */*/*]] \
        [llength [glob -directory [file join $::deck_cell mc] -type d */*/*/*]] \
        [lsort [lmap d [glob -directory [file join $::deck_cell pex] -type d *] {file tail $d}]]
} -result {126 64 {hrhc hrlc nom}}

test decks-match {every deck the tool wrote matches the spec and the brief, field by field} -body {
    deck_check_all [usrail::spec::load] [deck_good]
} -result {}

test decks-counted {the check reads every field it claims: corners, views, rows and parts} -body {
    # each deck read gives one setup, corner, dut and bench check: a cut deck set is caught
    deck_good
    file delete -force [file join $::deck_cell sim extracted bench_on_time ss27]
    file delete -force [file join $::deck_cell mc schematic bench_powerup ff85 part3]
    set m [deck_check_all [usrail::spec::load] $::deck_cell]
    list [llength $m] {*}[lsort $m]
} -cleanup {
    set ::deck_cell [deck_write [usrail::spec::load] [deck_base good]]
} -result {2 {mc/schematic/bench_powerup/ff85/bench.spice: repeat: 35 runs over 7 parts, the spec's 40} {sim/extracted/bench_on_time/ss27: no deck for row on_time_ss}}

# ---- planted bad decks (tests/cases/decks/README): a good run folder with one file
# replaced; the checker must fail it, naming the file and the field.
proc deck_case {case file id view cname {mc {}}} {
    set spec [usrail::spec::load]
    set row [dict get $spec rows $id]
    set src [file join [deck_good] sim $view [deck_key $row] $cname]
    set dir [file join [deck_base cases] $case]
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy $src $dir
    set kit [file dirname [usrail::kit::get spice_lib]]
    usrail::write_text [file join $dir $file] [string map [list @KIT@ $kit] [case_text decks $case]]
    set l0 [expr {$view eq "extracted" ? 13.6 : [deck_xhigh_l [deck_read [file join [file dirname $::deck_cell] netlist] rclamp.spice]]}]
    return [deck_check_run $spec $id $view $cname $dir $mc $l0]
}

foreach {case file id view cname result} {
    powerup_min.spice   bench.spice powerup_peak_i schematic ff85
        {{bench.spice: .meas i_peak: min of i_clamp, a <= row on a level takes max}}
    esd_2A.spice        bench.spice rail_peak_v schematic ss85
        {{bench.spice: ESD peak: 2 A, the brief's 1A}}
    esd_decay100n.spice bench.spice rail_peak_v schematic ss85
        {{bench.spice: ESD decay: 100n, the brief's 150ns}}
    esd_powered.spice   bench.spice rail_peak_v extracted ff85
        {{bench.spice: supply: Vdd on vdd, the pulse goes into an unpowered rail}}
    esd_10pf.spice      bench.spice rail_peak_v schematic tt27
        {{bench.spice: rail capacitance: 10pF, row rail_peak_v takes 0F}}
    ramp_10us.spice     bench.spice powerup_peak_i extracted sf85
        {{bench.spice: ramp time: 10u, the brief's 1us}}
    leak_1v8.spice      bench.spice leak_standby schematic ff85
        {{bench.spice: supply: Vdd dc 1.8, the brief's dc 1.2V}}
    leak_sign.spice     bench.spice leak_standby schematic sf85
        {{bench.spice: i_supply sign: i(vdd), the current drawn from the supply is -i(vdd)}}
    step_100n.spice     bench.spice on_time_ss schematic ss85
        {{bench.spice: step time: 100n, the brief's 10ns}}
    ontime_max.spice    bench.spice on_time_ss schematic ssm40
        {{bench.spice: .meas t_on: max, a time takes a duration (integ or trig/targ)}}
    ontime_edges.spice  bench.spice on_time_ss extracted ss85
        {{bench.spice: .meas t_on edges: trig fall, targ rise; an on-time runs from the gate's rise to its fall}}
    ontime_level.spice  bench.spice on_time_ss schematic ss27
        {{bench.spice: threshold: 0.5, the brief's 0.6V}}
    ontime_trigtarg.spice bench.spice on_time_ss schematic ss85
        {}
    temp27_at85.spice   setup.spice leak_standby schematic ff85
        {{setup.spice: .temp: 27, corner ff85 is at 85 C}}
    pex_nom_at_ss.spice setup.spice rail_peak_v extracted ss85
        {{setup.spice: extraction: netlist BUILD/rclamp/pex/nom/rclamp.pex.spice, corner ss85 takes pex/hrlc/rclamp.pex.spice}}
    fet_tt_at_ss.lib    corner.lib rail_peak_v schematic ss85
        {{corner.lib: FET section: loads parameters_fet_{tt} and corners/{tt}, corner ss85 is ss}}
    rc_nom_at_ff.lib    corner.lib powerup_peak_i schematic ff85
        {{corner.lib: R/C set: loads {res_nom} {cap_nom} rescap {res_typical__cap_typical}, corner ff85's set hh is res_high cap_high rescap res_high__cap_high}}
    dut_hrhc_at_ss.spice dut.spice on_time_ss extracted ss85
        {{dut.spice: extraction: the hrhc extraction, corner ss85 takes hrlc}}
} {
    test decks-case-[file rootname $case] "planted deck $case ($id $view $cname): [expr {[llength $result] ? {fails, naming the file and field} : {a right deck in another form passes}}]" -body {
        deck_case $case $file $id $view $cname
    } -result $result
}

test decks-case-mc-seed {a Monte Carlo part with another part's seed, and a corner run's model switch} -body {
    set spec [usrail::spec::load]
    set row [dict get $spec rows powerup_peak_i]
    set src [file join [deck_good] mc schematic bench_powerup ff85 part2]
    set dir [file join [deck_base cases] mc_seed]
    file delete -force $dir
    file copy $src $dir
    set b [usrail::read_text [file join $dir bench.spice]]
    usrail::write_text [file join $dir bench.spice] [regsub -line {^setseed\s+\S+} $b "setseed [dict get $spec montecarlo seed]"]
    set l [usrail::read_text [file join $dir corner.lib]]
    usrail::write_text [file join $dir corner.lib] [regsub -line {^\.param MC_MM_SWITCH=1} $l ".param MC_MM_SWITCH=0"]
    set seed [expr {[dict get $spec montecarlo seed] + 2}]
    set l0 [deck_xhigh_l [deck_read [file join [file dirname $::deck_cell] netlist] rclamp.spice]]
    deck_check_run $spec powerup_peak_i schematic ff85 $dir [dict create seed $seed] $l0
} -result {{corner.lib: mismatch switch: MC_MM_SWITCH=0, a Monte Carlo part takes 1} {bench.spice: setseed: 20261216, this part takes 20261218}}

test decks-case-rc-style {an RC-extraction script asking for the nominal style where hrlc is wanted} -body {
    deck_check_rc_script [case_text decks rc_style_nom.tcl] hrlc
} -result {{run.tcl: extraction style: ngspice(), style hrlc is ngspice(hrlc)}}

test decks-case-limits {a limit moved 2.03x from the brief, or its comparison turned: named in the spec} -body {
    set spec [usrail::spec::load]
    dict set spec rows rail_peak_v limit {<= 7.3}
    dict set spec rows on_time_ss limit {<= 300}
    dict set spec conditions esd_peak 2
    deck_check_spec $spec
} -result {{usrail.spec: conditions: esd_peak 2, the brief's 1} {usrail.spec: row rail_peak_v: limit <= 7.3 is 2.03x the brief's <= 3.6} {usrail.spec: row on_time_ss: limit <= 300 changes the brief's comparison >= 300}}

# ---- mutations of the real tree, applied in this process and undone: each must fail
# the decks the tool then writes.

# Runs script with proc name's body changed by a literal string map (which must apply).
proc deck_mutated {name from to script} {
    set argspec {}
    foreach a [info args $name] {
        if {[info default $name $a d]} { lappend argspec [list $a $d] } else { lappend argspec $a }
    }
    set body [info body $name]
    if {[string first $from $body] < 0} { error "mutation does not apply: no '$from' in $name" }
    proc $name $argspec [string map [list $from $to] $body]
    try {
        return [uplevel 1 $script]
    } finally {
        proc $name $argspec $body
    }
}

test decks-mutant-temp27 {every corner simulated at 27 C (setup.spice's .temp from a constant): caught at -40 and 85 C} -body {
    set spec [usrail::spec::load]
    deck_mutated usrail::ngspice::prepare {".temp [dict get $corner temp]"} {".temp 27"} {
        set cell [deck_write $spec [deck_base temp27] {ttm40 tt27 tt85} 0]
    }
    set m [deck_check_all $spec $cell {ttm40 tt27 tt85} 0]
    list [llength $m] [lsort -unique [lmap x $m {regsub {^sim/\w+/[^/]+/} $x {}}]]
} -result {16 {{tt85/setup.spice: .temp: 27, corner tt85 is at 85 C} {ttm40/setup.spice: .temp: 27, corner ttm40 is at -40 C}}}

test decks-mutant-plus40 {the spec's -40 C corner turned to +40 C: caught in the spec and in every deck of that corner} -body {
    set dir [usrail::fresh_dir [deck_base plus40_spec]]
    foreach f [glob -directory [file dirname [usrail::spec::default_file]] *] { file copy $f $dir }
    set text [usrail::read_text [file join $dir usrail.spec]]
    if {[regsub -line {^(corner ttm40 .*temp )-40\M} $text {\140} text] != 1} { error "mutation does not apply" }
    usrail::write_text [file join $dir usrail.spec] $text
    set spec [usrail::spec::load [file join $dir usrail.spec]]
    set cell [deck_write $spec [deck_base plus40] {ttm40} 0]
    set m [deck_check_all $spec $cell {ttm40} 0]
    list [llength $m] [lsort -unique [lmap x $m {regsub {^sim/\w+/[^/]+/} $x {}}]]
} -result {17 {{ttm40/dut.spice: xhigh_po l: 13.1065 at -40 C from 13.6, the length must move against temperature (shorter above 25 C, longer below)} {ttm40/setup.spice: .temp: 40, corner ttm40 is at -40 C} {usrail.spec: corner ttm40: temp 40, its name says -40}}}

test decks-mutant-powerup-min {bench_powerup measuring min instead of max: caught in every powerup deck, Monte Carlo parts too} -body {
    set spec [usrail::spec::load]
    set tpl [usrail::read_text [usrail::ngspice::bench_file rclamp bench_powerup]]
    if {[regsub -line {^(meas tran i_peak )max } $tpl {\1min } bad] != 1} { error "mutation does not apply" }
    set copy [file join [usrail::fresh_dir [deck_base powerup_min_tpl]] bench_powerup.spice]
    usrail::write_text $copy $bad
    deck_mutated usrail::ngspice::bench_file {return $f} "if {\$bench eq {bench_powerup}} { return [list $copy] }; return \$f" {
        set cell [deck_write $spec [deck_base powerup_min] {ff85 tt27} 10]
    }
    set m [deck_check_all $spec $cell {ff85 tt27} 10]
    list [llength $m] [lsort -unique [lmap x $m {regsub {^(sim|mc)/\w+/[^/]+/[^/]+/(part\d+/)?} $x {}}]]
} -result {8 {{bench.spice: .meas i_peak: min of i_clamp, a <= row on a level takes max}}}
