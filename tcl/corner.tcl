# Corner headers for hand runs of the benches, the same corners as the signoff limits

namespace eval corner {
    variable table {
        tt   {process tt vdd 1.2  temp 27 res typ cap typ hbt typ dio tt vstore 2.5}
        slow {process ss vdd 1.14 temp 0  res wcs cap wcs hbt wcs dio ss vstore 1.4}
        fast {process ff vdd 1.26 temp 70 res bcs cap bcs hbt bcs dio ff vstore 3.0}
    }
}

proc corner::names {} {
    variable table
    return [dict keys $table]
}

proc corner::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown corner '$name' (known: [join [names] {, }])"
    }
    return [dict get $table $name]
}

# The model and parameter lines that open a deck at this corner
proc corner::header {name} {
    set c [get $name]
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set mos mos_[dict get $c process]
    set lines [list "* $name corner"]
    lappend lines ".lib $models/cornerMOSlv.lib $mos"
    lappend lines ".lib $models/cornerMOShv.lib $mos"
    lappend lines ".lib $models/cornerRES.lib res_[dict get $c res]"
    lappend lines ".lib $models/cornerCAP.lib cap_[dict get $c cap]"
    lappend lines ".lib $models/cornerHBT.lib hbt_[dict get $c hbt]"
    lappend lines ".lib $models/cornerDIO.lib dio_[dict get $c dio]"
    lappend lines ".option seed=1"
    lappend lines ".temp [dict get $c temp]"
    return [join $lines \n]
}

# Corner parameters; they go after the deck so that they win over its defaults, as in sign-off
proc corner::params {name} {
    set c [get $name]
    return [dict create vdd [dict get $c vdd] vstore [dict get $c vstore]]
}
