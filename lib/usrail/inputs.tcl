# Where a figure came from. Every result.tcl line carries `inputs {NAME FINGERPRINT ...}`:
# fingerprints of what its run read (netlist, layout, cell parameters, bench, corner)
# and the versions of the tools that ran. `check` recomputes each from the sources as
# they are now; a figure whose inputs moved is stale, and is never judged.
#
#   params      the cell's parameters (cells/CELL/cell.tcl, after overrides)
#   netlist     the netlist the run read: the rendered schematic, the RC extraction, or
#               the behavioural view's parameter file of the corner
#   model       the behavioural model's Verilog-A source (cells/FOLDER/veriloga/FOLDER.va)
#   layout_src  the cell's layout script and the shared layout library (lib/layout)
#   gds         the GDS the step built or checked (build/CELL/layout/CELL.gds)
#   bench       the bench as rendered from its template and the spec's conditions
#   corner      the corner's definition and the model text it loads
#   seed        a Monte Carlo part's seed (from the spec's seed and the part number)
#   faults      the planted faults the cell declares and what must catch each
#   catchers    the run plans of the rows that catch simulated faults
#   rules       the named rule numbers a check reads (the ring check's LU distance)
#   tech        the Magic tech file whose coupling figures the MOM estimates read
#   tool:NAME   the version of a tool that ran (ngspice, magic, netgen, klayout, openvaf)

namespace eval usrail::inputs {
    variable versions {}
    # the inputs every kind of step records, beyond the tools it runs
    variable kinds {
        sim_schematic {params netlist bench corner}
        sim_extracted {params netlist layout_src gds bench corner}
        sim_behavioural {params netlist model bench corner}
        layout        {params layout_src gds}
        drc           {params layout_src gds}
        lvs           {params layout_src gds netlist}
        guardring     {params layout_src gds rules}
        wire          {params layout_src gds netlist}
        momcap        {params layout_src gds tech}
        faults        {params layout_src netlist faults catchers}
    }
}

# A fingerprint of text or bytes: CRC-32, Adler-32 and length (Tcl's own zlib, fast on
# a 30 MB GDS). It tells a changed input from an unchanged one; it is not a signature.
proc usrail::inputs::fingerprint {data} {
    set bytes [encoding convertto utf-8 $data]
    return [format %08x%08x-%x [zlib crc32 $bytes] [zlib adler32 $bytes] [string length $bytes]]
}

proc usrail::inputs::file_print {path} {
    if {![file exists $path]} { return missing }
    set fd [open $path rb]
    set data [read $fd]
    close $fd
    return [format %08x%08x-%x [zlib crc32 $data] [zlib adler32 $data] [string length $data]]
}

# ---- the inputs as they are now ----------------------------------------------------------

proc usrail::inputs::params {info} {
    set p [dict get $info params]
    return [fingerprint [lsort -stride 2 -index 0 $p]]
}

proc usrail::inputs::layout_src {cell} {
    set files [lsort [concat \
        [glob -nocomplain -directory [file join [usrail::cell::dir $cell] layout] *] \
        [glob -nocomplain -directory [file join $usrail::root lib layout] *.tcl]]]
    return [fingerprint [join [lmap f $files {list [file tail $f] [file_print $f]}]]]
}

proc usrail::inputs::gds {cell} {
    return [file_print [usrail::build_dir $cell layout $cell.gds]]
}

proc usrail::inputs::schematic {info} {
    return [fingerprint [usrail::cell::schematic_text $info]]
}

# Everything the transistor view of a cell at a corner is made from, for the behavioural
# view's calibration (fitted_on): the schematic, the layout sources, the parameters, the
# corner and its model text, and Magic's version. Not the extracted netlist itself: Magic's
# RC extraction comes out with other node numbers from one run to the next.
proc usrail::inputs::transistor_print {info corner} {
    return [fingerprint [list [usrail::cell::schematic_text $info sim] \
        [layout_src [dict get $info name]] [params $info] [corner $corner 0] [version magic]]]
}

proc usrail::inputs::bench {cell bench conditions} {
    return [fingerprint [usrail::ngspice::render $cell $bench $conditions]]
}

proc usrail::inputs::corner {corner mm} {
    return [fingerprint [list $corner [usrail::corner::model_section $corner $mm]]]
}

proc usrail::inputs::faults {info} {
    return [fingerprint [dict get $info faults]]
}

proc usrail::inputs::catchers {spec info} {
    set cell [dict get $info name]
    set plans {}
    dict for {fault f} [dict get $info faults] {
        set c [dict get $f catcher]
        if {![dict exists $spec rows $cell $c]} { continue }
        set row [dict get $spec rows $cell $c]
        if {![usrail::spec::is_sim_row $row]} {
            # a row of the drawn MOM: its limit and calculation decide
            lappend plans $c [dict remove $row text reason]
            continue
        }
        set plan [usrail::spec::row_plan $spec $cell $c]
        lappend plans $c [bench $cell [dict get $plan bench] [dict get $plan conditions]] \
            [lmap n [dict get $plan corners] {list $n [usrail::spec::corner $spec $n]}]
    }
    return [fingerprint $plans]
}

# The Magic tech file whose coupling figures the MOM estimates read.
proc usrail::inputs::tech {} {
    return [file_print [usrail::kit::get magic_tech]]
}

proc usrail::inputs::rules {} {
    return [fingerprint [usrail::guardring::lu_distance]]
}

# A tool's version line, asked once per process.
proc usrail::inputs::version {tool} {
    variable versions
    if {[dict exists $versions $tool]} { return [dict get $versions $tool] }
    set v unknown
    switch $tool {
        ngspice { catch {exec ngspice -v 2>@1} out; regexp {ngspice-([0-9.]+\w*)} $out -> v }
        magic   { catch {exec magic --version 2>@1} out; regexp {^\s*([0-9][0-9.]*)} $out -> v }
        netgen  { catch {exec netgen -batch quit 2>@1 </dev/null} out; regexp {Netgen ([0-9.]+)} $out -> v }
        klayout {
            catch {exec [usrail::guardring::python] -c {import klayout; print(klayout.__version__)} 2>@1} out
            regexp {^\s*([0-9][0-9.]*)} $out -> v
        }
        openvaf {
            # OpenVAF-reloaded prints "OpenVAF-reloaded unknown": its whole first line
            if {![catch {exec openvaf --version 2>@1} out] && [string trim $out] ne ""} {
                set v [string trim [lindex [split [string trim $out] \n] 0]]
            }
        }
    }
    dict set versions $tool $v
    return $v
}

proc usrail::inputs::tools {names} {
    return [concat {*}[lmap t $names {list tool:$t [version $t]}]]
}

# ---- what a figure's record should hold now ------------------------------------------------

# The current value of one recorded input of a figure. ctx: {spec S info I row ID view V
# corner C mc N}.
# Worked out once per check: a memo keyed by the input and what it depends on.
namespace eval usrail::inputs { variable memo {} }

proc usrail::inputs::forget {} {
    variable memo {}
}

proc usrail::inputs::now {name ctx} {
    variable memo
    set key [list $name [dict get $ctx info name]]
    switch $name {
        netlist { lappend key [dict get $ctx row] [dict get $ctx view] [dict get $ctx corner] }
        bench   { lappend key [dict get $ctx row] }
        corner  { lappend key [dict get $ctx corner] [expr {[dict get $ctx mc] ne ""}] }
        seed    { lappend key [dict get $ctx mc] }
    }
    if {![dict exists $memo $key]} { dict set memo $key [work_out $name $ctx] }
    return [dict get $memo $key]
}

proc usrail::inputs::work_out {name ctx} {
    set info [dict get $ctx info]
    set cell [dict get $info name]
    set spec [dict get $ctx spec]
    if {[string match tool:* $name]} { return [version [string range $name 5 end]] }
    switch $name {
        params     { return [params $info] }
        layout_src { return [layout_src $cell] }
        gds        { return [gds $cell] }
        faults     { return [faults $info] }
        catchers   { return [catchers $spec $info] }
        rules      { return [rules] }
        tech       { return [tech] }
        model      { return [file_print [usrail::beh::source $cell]] }
    }
    set row [dict get $spec rows $cell [dict get $ctx row]]
    switch $name {
        netlist {
            if {[dict get $row bench] eq "wire"} {
                return [file_print [usrail::cell::pex_netlist $cell nom]]
            }
            if {[dict get $ctx view] eq "extracted"} {
                set rcx [dict get [usrail::spec::corner $spec [dict get $ctx corner]] rcx]
                return [file_print [usrail::cell::pex_netlist $cell $rcx]]
            }
            if {[dict get $ctx view] eq "behavioural"} {
                return [file_print [usrail::beh::param_file $cell [dict get $ctx corner]]]
            }
            return [schematic $info]
        }
        bench  { return [bench $cell [dict get $row bench] [usrail::spec::row_conditions $spec $row]] }
        corner { return [corner [usrail::spec::corner $spec [dict get $ctx corner]] [expr {[dict get $ctx mc] ne ""}]] }
        seed   { return [usrail::flow::mc_seed [dict get $spec montecarlo seed] [dict get $ctx mc]] }
    }
    error "unknown input '$name'"
}

# "" when every recorded input of fig is what it would be now; else what changed,
# e.g. "params, netlist".
proc usrail::inputs::changed {spec info fig} {
    if {![dict exists $fig inputs] || ![dict size [dict get $fig inputs]]} {
        return "no record of its inputs"
    }
    set row [dict get $fig row]
    if {![dict exists $spec rows [dict get $info name] $row]} { return "row $row is not in the spec" }
    set ctx [dict create spec $spec info $info row $row view [dict get $fig view] \
        corner [dict get $fig corner] mc [dict get $fig mc]]
    set moved {}
    dict for {name was} [dict get $fig inputs] {
        if {[catch {now $name $ctx} is]} { set is "unreadable: $is" }
        if {$is ne $was} {
            lappend moved [expr {[string match tool:* $name] ? "[string range $name 5 end] $was -> $is" : $name}]
        }
    }
    return [join $moved {, }]
}

# ---- what a step records ------------------------------------------------------------------

# What the cell's layout was built from, as its own record says (a check of the GDS
# inherits it: a GDS built from older sources is as stale as its checks).
proc usrail::inputs::of_layout {cell} {
    return [recorded [usrail::build_dir $cell layout result.tcl] {params layout_src}]
}

# The RC extraction's record (pex/RCX/inputs.tcl): what its GDS was built from.
proc usrail::inputs::of_pex {cell rcx} {
    return [recorded [file join [file dirname [usrail::cell::pex_netlist $cell $rcx]] inputs.tcl] \
        {params layout_src gds}]
}

# The named inputs of a record file (a result.tcl's first line, or a bare inputs dict);
# a name the file lacks is "unrecorded", which never matches.
proc usrail::inputs::recorded {path names} {
    set have {}
    if {[file exists $path]} {
        set line [lindex [split [string trim [usrail::read_text $path]] \n] 0]
        if {![catch {dict get $line inputs} got]} { set have $got } elseif {![catch {dict size $line}]} { set have $line }
    }
    set out {}
    foreach n $names {
        dict set out $n [expr {[dict exists $have $n] ? [dict get $have $n] : "unrecorded"}]
    }
    return $out
}
