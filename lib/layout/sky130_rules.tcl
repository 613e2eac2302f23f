# sky130_rules.tcl -- named sky130A design rules for the layout primitives.
#
# Every number a layout script needs comes from here by name: `layout::rule met1.space`.
# Values are in um and cite the rule of the sky130 periodic rule table they come from.
# Contacts are given as the foundry states them (cut, cut spacing, metal enclosures);
# layout::via turns them into Magic's drawn contact areas (cut grown by the enclosure),
# so a via array here and the one Magic cuts on output are the same array.

namespace eval ::layout::rules {
    variable table [dict create]
    variable why [dict create]
}

# Loads one table of {name value reason} triples; a name may not be defined twice, so a
# second rule file cannot silently change a number.
proc ::layout::rules::define {triples} {
    variable table
    variable why
    foreach {name value reason} $triples {
        if {[dict exists $table $name]} {
            error "layout: rule $name defined twice"
        }
        dict set table $name $value
        dict set why $name $reason
    }
}

::layout::rules::define {
    grid            0.005   {manufacturing grid: every drawn edge on 5 nm}

    poly.space      0.21    {poly.2: poly to poly}
    diff.space      0.27    {difftap.3: diff to diff}

    li.width        0.17    {li.1}
    li.space        0.17    {li.3}
    li.licon.enc1   0.08    {li.5: li1 beyond licon on one of two adjacent sides}

    licon.cut       0.17    {licon.1: contact size}
    licon.space     0.17    {licon.2: contact to contact}
    tap.licon.enc1  0.12    {licon.7: tap beyond licon on one of two adjacent sides}
    psdm.tap.enc    0.125   {psd.5a: psdm beyond tap}
    tap.ring.width  0.41    {tap wide enough for licon plus licon.7 on both sides}

    mcon.cut        0.17    {ct.1: mcon size}
    mcon.space      0.19    {ct.2: mcon to mcon}
    mcon.li.enc     0.0     {ct.3 is on li1: li1 covers mcon, no margin}
    mcon.m1.enc     0.03    {ct.4: met1 beyond mcon}
    mcon.m1.enc1    0.06    {met1.5: met1 beyond mcon on one of two adjacent sides}

    met1.width      0.14    {met1.1}
    met1.space      0.14    {met1.2}
    met1.wide       3.0     {met1.3b applies to metal1 wider than 3 um}
    met1.wide.space 0.28    {met1.3b: spacing to metal1 wider than 3 um}

    via1.cut        0.15    {via.1a: via1 size}
    via1.space      0.17    {via.2: via1 to via1}
    via1.m1.enc     0.055   {via.4a: met1 beyond via1}
    via1.m1.enc1    0.085   {via.5a: met1 beyond via1 on one of two adjacent sides}
    via1.m2.enc     0.055   {met2.4: met2 beyond via1}
    via1.m2.enc1    0.085   {met2.5: met2 beyond via1 on one of two adjacent sides}

    met2.width      0.14    {met2.1}
    met2.space      0.14    {met2.2}
    met2.wide       3.0     {met2.3b applies to metal2 wider than 3 um}
    met2.wide.space 0.28    {met2.3b: spacing to metal2 wider than 3 um}
    met2.area       0.0676  {met2.6: minimum area (um2)}

    via2.cut        0.20    {via2.1a: via2 size}
    via2.space      0.20    {via2.2: via2 to via2}
    via2.m2.enc     0.04    {via2.4: met2 beyond via2}
    via2.m2.enc1    0.085   {via2.4a: met2 beyond via2 on one of two adjacent sides}
    via2.m3.enc     0.065   {met3.4: met3 beyond via2}
    via2.m3.enc1    0.065   {met3.4 has no one-sided extra}

    met3.width      0.30    {met3.1}
    met3.space      0.30    {met3.2}
    met3.wide       3.0     {met3.3d applies to metal3 wider than 3 um}
    met3.wide.space 0.40    {met3.3d: spacing to metal3 wider than 3 um}
    met3.area       0.24    {met3.6: minimum area (um2)}

    via3.cut        0.20    {via3.1: via3 size}
    via3.space      0.20    {via3.2: via3 to via3}
    via3.m3.enc     0.06    {via3.4: met3 beyond via3}
    via3.m3.enc1    0.09    {via3.5: met3 beyond via3 on one of two adjacent sides}
    via3.m4.enc     0.065   {met4.3: met4 beyond via3}
    via3.m4.enc1    0.065   {met4.3 has no one-sided extra}

    met4.width      0.30    {met4.1}
    met4.space      0.30    {met4.2}
    met4.wide       3.0     {met4.5b applies to metal4 wider than 3 um}
    met4.wide.space 0.40    {met4.5b: spacing to metal4 wider than 3 um}

    via4.cut        0.80    {via4.1: via4 size}
    via4.space      0.80    {via4.2: via4 to via4}
    via4.m4.enc     0.19    {via4.4: met4 beyond via4}
    via4.m4.enc1    0.19    {via4.4 has no one-sided extra}
    via4.m5.enc     0.31    {met5.3: met5 beyond via4}
    via4.m5.enc1    0.31    {met5.3 has no one-sided extra}

    met5.width      1.60    {met5.1}
    met5.space      1.60    {met5.2}

    capm.space      0.84    {capm.2a: capm to capm}
    capm.m3.space   1.34    {capm.11 as Magic checks it: capm to unrelated metal3}
    lu.ptap.dist    15.0    {LU.2: every n-diffusion within 15 um of a p-tap}
}

# Value of a named rule; an unknown name is a bug in the calling script.
proc ::layout::rules::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "layout: no rule named '$name'"
    }
    return [dict get $table $name]
}

proc ::layout::rules::reason {name} {
    variable why
    get $name
    return [dict get $why $name]
}
