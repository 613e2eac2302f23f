# Corners built from the kit: the FET section with its R/C set swapped in, the xhigh_po
# temperature coefficient through the length, the extraction style; cell parameters,
# overrides and the diffusion geometry of the schematic.

test corner-section-1 {ss with the ll set: the FET section of ss, low R and low C files, nothing nominal left} -body {
    set t [usrail::corner::model_section {fet ss rc ll temp 85 rcx hrlc} 0]
    list [regexp {parameters_fet_ss\.spice} $t] [regexp {parameters_res_low\.spice} $t] \
        [regexp {parameters_cap_low\.spice} $t] [regexp {rescap/res_low__cap_low\.spice} $t] \
        [regexp {_nom\.spice|res_typical} $t] [regexp {MC_MM_SWITCH=0} $t]
} -result {1 1 1 1 0 1}

test corner-section-2 {mismatch takes the _mm section; hl swaps resistors high, capacitors low} -body {
    set t [usrail::corner::model_section {fet ff rc hl temp 85 rcx hrhc} 1]
    list [regexp {MC_MM_SWITCH=1} $t] [regexp {parameters_fet_ff\.spice} $t] \
        [regexp {parameters_res_high\.spice} $t] [regexp {parameters_cap_low\.spice} $t]
} -result {1 1 1 1}

test corner-section-3 {every include is an absolute path into the kit} -body {
    set t [usrail::corner::model_section {fet tt rc tt temp 27 rcx nom} 0]
    set bad {}
    foreach {- path} [regexp -all -inline -line {^\.include\s+(\S+)} $t] {
        if {[file pathtype $path] ne "absolute" || ![file exists $path]} { lappend bad $path }
    }
    list [expr {[regexp -all -line {^\.include} $t] > 5}] $bad
} -result {1 {}}

test corner-tempco-1 {xhigh_po body coefficients as the kit states them, per R set} -body {
    set n [usrail::corner::xhigh_tempco tt]
    set l [usrail::corner::xhigh_tempco ll]
    list [dict get $n rs] [format %.3e [dict get $n tc1]] [dict get $n tc2] [dict get $n tnom] \
        [dict get $l rs] [format %.3e [dict get $l tc1]] [dict get $n doff]
} -result {2000.0 -2.470e-03 2.7e-6 25 1700.0 -2.320e-03 0.0592}

test corner-tempco-2 {R(T)/R(25 C): 14 % lower at 85 C, 17 % higher at -40 C} -body {
    list [format %.4f [usrail::corner::xhigh_factor {rc tt temp 85}]] \
         [format %.4f [usrail::corner::xhigh_factor {rc tt temp -40}]] \
         [format %.4f [usrail::corner::xhigh_factor {rc tt temp 25}]]
} -result {0.8615 1.1720 1.0000}

test corner-tempco-3 {only xhigh_po lengths move, by the body factor on l - doff} -body {
    set text "XR VDD VX VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.6\nXM a b c d sky130_fd_pr__nfet_01v8 w=2 l=0.15"
    set out [split [usrail::corner::apply_tempco $text {rc tt temp 85}] \n]
    regexp {l=([0-9.]+)} [lindex $out 0] -> l
    list [format %.4f $l] [format %.4f [expr {0.0592 + (13.6 - 0.0592) * 0.86152}]] [lindex $out 1]
} -result {11.7249 11.7249 {XM a b c d sky130_fd_pr__nfet_01v8 w=2 l=0.15}}

# The length method is right only while ngspice drops the card's coefficient: if a later
# ngspice honours it, this fails and the method must go (it would count it twice).
test corner-tempco-4 {ngspice still drops the xhigh_po temperature coefficient} -body {
    set dir [file join [tcltest::temporaryDirectory] xhigh_tc]
    set r {}
    foreach t {25 85} {
        set d [usrail::fresh_dir [file join $dir t$t]]
        usrail::write_text [file join $d corner.lib] [usrail::corner::model_section {fet tt rc tt temp 25 rcx nom} 0]
        usrail::write_text [file join $d deck.spice] [join [list "* xhigh_po at $t C" \
            ".include corner.lib" ".temp $t" "V1 a 0 dc 1" \
            "XR a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.6" \
            ".control" "op" "let r_ohm = -1/i(v1)" "print r_ohm" ".endc" ".end"] \n]\n
        lassign [usrail::jobs::run_one tc$t $d [list ngspice -b deck.spice]] code out
        lappend r [dict get [usrail::ngspice::parse $out r_ohm] figures r_ohm]
    }
    list [expr {abs([lindex $r 1] / [lindex $r 0] - 1) < 1e-3}] [expr {[lindex $r 0] > 9e4 && [lindex $r 0] < 1.1e5}]
} -result {1 1}

test corner-rcx-1 {extraction styles by name} -body {
    list [usrail::corner::extract_style nom] [usrail::corner::extract_style hrlc]
} -result {ngspice() ngspice(hrlc)}

test cell-params-1 {every clamp variant: full size, nf derived from W and the finger width, its own name and detector} -body {
    lmap cell {rclamp_mim rclamp_mos rclamp_mom} {
        set p [dict get [usrail::cell::load $cell] params]
        lmap k {discharge_w discharge_wf discharge_l discharge_nf cell detector} {dict get $p $k}
    }
} -result {{2400 5 0.25 480 rclamp_mim mim} {2400 5 0.25 480 rclamp_mos mos} {2400 5 0.25 480 rclamp_mom mom}}

test cell-params-2 {an override moves W, and nf follows it} -body {
    set p [dict get [usrail::cell::load rclamp_mim {discharge_w 1000}] params]
    list [dict get $p discharge_w] [dict get $p discharge_nf]
} -result {1000 200}

test cell-params-3 {an override of an unknown parameter is a one-line error} -body {
    catch {usrail::cell::load rclamp_mim {discharge_x 3}} msg
    set msg
} -match glob -result {usrail: cell rclamp_mim has no parameter 'discharge_x' (known: detector, detector_c, mim_w, *, discharge_w, discharge_wf, discharge_l, discharge_nf, fast_w, *, bleed_l)}

test cell-params-4 {the cell's name is not a parameter to change} -body {
    list [catch {usrail::cell::load rclamp_mim {cell rclamp_x}} msg] $msg
} -result {1 {usrail: cell rclamp_mim: 'cell' is its name, not a parameter to change}}

test cell-variants-1 {a folder's variants are its cells; a folder without variants is one cell} -body {
    list [usrail::cell::of_folder rclamp] [usrail::cell::of_folder sram8t] [usrail::cell::of_folder nosuch] \
        [file tail [usrail::cell::dir rclamp_mos]] [dict get [usrail::cell::load rclamp_mos] folder] \
        [expr {"rclamp" in [usrail::cell::known]}]
} -result {{rclamp_mim rclamp_mom rclamp_mos} sram8t {} rclamp rclamp 0}

test cell-variants-2 {the variants differ in their detector and its faults only} -body {
    set a [usrail::cell::load rclamp_mim]
    set c [usrail::cell::load rclamp_mom]
    set diff {}
    dict for {k v} [dict get $a params] { if {[dict get $c params $k] ne $v} { lappend diff $k } }
    list $diff [lsort [dict keys [dict get $c faults]]] [expr {"mom_float" in [dict keys [dict get $a faults]]}]
} -result {{detector cell} {capopen guardring mom_float ring_far ring_float ring_ntap ringgap spacing w10 width} 0}

test cell-wires-1 {the clamp declares its two wiring figures} -body {
    dict get [usrail::cell::load rclamp_mos] wires
} -result {wire_r_vdd {port VDD gate VG} wire_r_vss {port VSS gate VG}}

test cell-sd-1 {diffusion geometry from W and nf, 0.29 um per contacted S/D} -body {
    usrail::cell::sd_geometry "XMD VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=2000 l=0.18 nf=400"
} -result {XMD VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=2000 l=0.18 nf=400 ad=290 as=291.45 pd=2116 ps=2126.58}

test cell-sd-2 {single finger; written geometry and non-MOS lines are kept} -body {
    list [usrail::cell::sd_geometry "XP1 A VX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25"] \
         [usrail::cell::sd_geometry "XP1 A VX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=1 as=1 pd=1 ps=1"] \
         [usrail::cell::sd_geometry "XR VDD VX VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.6"]
} -result {{XP1 A VX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58} {XP1 A VX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=1 as=1 pd=1 ps=1} {XR VDD VX VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.6}}

test cell-schematic-1 {every MOS of the rendered schematics has its diffusion geometry, the MOS detector's too} -body {
    set dir [file join [tcltest::temporaryDirectory] schem]
    lmap cell {rclamp_mim rclamp_mos} {
        set text [usrail::read_text [usrail::cell::schematic [usrail::cell::load $cell] $dir]]
        set mos [regexp -all -line {^X\S+\s.*sky130_fd_pr__[np]fet_01v8} $text]
        set geo [regexp -all -line {^X\S+\s.*sky130_fd_pr__[np]fet_01v8.* ad=\S+ as=\S+ pd=\S+ ps=\S+$} $text]
        list $mos [expr {$mos == $geo}] [regexp {@[A-Za-z0-9_]+@|^\*@} $text]
    }
} -result {{9 1 0} {11 1 0}}

# The template's directives: each variant renders its own detector, in place and as the
# subcircuit CELL_detector, and the drawn MOM's model stays out of the LVS schematic.
proc detector_lines {cell purpose} {
    set text [usrail::cell::schematic_text [usrail::cell::load $cell] $purpose]
    return [lmap l [split $text \n] {expr {[regexp {^(XC\S*|CF|\.subckt|\.ends)\M} $l] ? [lrange $l 0 1] : [continue]}}]
}

test cell-directives-1 {the MIM variant: both MIM caps in the clamp and in its detector subcircuit} -body {
    list [detector_lines rclamp_mim sim] [detector_lines rclamp_mim lvs]
} -result {{{.subckt rclamp_mim} {XC1 VX} {XC2 VX} {XCB B} {.ends rclamp_mim} {.subckt rclamp_mim_detector} {XC1 VX} {XC2 VX} {.ends rclamp_mim_detector}} {{.subckt rclamp_mim} {XC1 VX} {XC2 VX} {XCB B} {.ends rclamp_mim}}}

test cell-directives-2 {the MOS variant: the nfet cap, gate on VX, in both views} -body {
    set lvs [usrail::cell::schematic_text [usrail::cell::load rclamp_mos] lvs]
    list [detector_lines rclamp_mos lvs] [regexp -line {^XCM\s+VSS\s+VX\s+VSS\s+VSS\s+sky130_fd_pr__nfet_01v8\s} $lvs]
} -result {{{.subckt rclamp_mos} {XCM VSS} {XCB B} {.ends rclamp_mos}} 1}

test cell-directives-3 {the MOM variant: its model simulated at the design value, absent from the LVS schematic} -body {
    set sim [usrail::cell::schematic_text [usrail::cell::load rclamp_mom] sim]
    list [detector_lines rclamp_mom sim] [detector_lines rclamp_mom lvs] [regexp -line {^CF\s+VX\s+VSS\s+2e-12$} $sim]
} -result {{{.subckt rclamp_mom} {XCF VX} {XCB B} {.ends rclamp_mom} {.subckt rclamp_mom_momcap} {CF VX} {.ends rclamp_mom_momcap} {.subckt rclamp_mom_detector} {XCF VX} {.ends rclamp_mom_detector}} {{.subckt rclamp_mom} {XCB B} {.ends rclamp_mom}} 1}

test cell-directives-bad {a directive left open, an unknown one, an *@if on no parameter: one-line errors naming the line} -body {
    set params {cell x detector mim}
    lmap text [list "*@if detector mim\nX1 a b" "*@maybe\n*@end" "*@if nosuch 1\n*@end" "*@end" "*@block det\n*@end"] {
        catch {usrail::cell::directives $text $params sim t.spice} m
        set m
    }
} -result {{usrail: netlist t.spice: a '*@if' is not closed by '*@end'} {usrail: netlist t.spice line 1: unknown directive '*@maybe' (if, wiring, block, end)} {usrail: netlist t.spice line 1: '*@if PARAM VALUE ...' needs a cell parameter and values} {usrail: netlist t.spice line 1: '*@end' closes nothing} {usrail: netlist t.spice line 1: '*@block NAME PORT ...' needs a name and ports}}
