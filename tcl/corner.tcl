# Corner headers for hand runs of the benches, the same corners as the signoff limits

namespace eval corner {
    variable table {
        tt   {process tt vdd 1.2  temp 27 res typ cap typ hbt typ dio tt vstore 2.5}
        slow {process ss vdd 1.14 temp 0  res wcs cap wcs hbt wcs dio ss vstore 1.4}
        fast {process ff vdd 1.26 temp 70 res bcs cap bcs hbt bcs dio ff vstore 3.0}
    }
    # Crossings inside the specification's ranges (storage 1.4 to 3.0 V, 0 to 70 C) that the three
    # corners above do not reach; hand runs only (make crossed), never a sign-off corner
    variable crossed {
        ss_cold_3v0 {process ss vdd 1.14 temp 0  res wcs cap wcs hbt wcs dio ss vstore 3.0}
        ff_hot_1v4  {process ff vdd 1.14 temp 70 res bcs cap bcs hbt bcs dio ff vstore 1.4}
        ss_bcs      {process ss vdd 1.2  temp 0  res bcs cap bcs hbt bcs dio ss vstore 2.5}
        ff_wcs      {process ff vdd 1.2  temp 70 res wcs cap wcs hbt wcs dio ff vstore 2.5}
        sf          {process sf vdd 1.2  temp 27 res typ cap typ hbt typ dio tt vstore 2.5}
        fs          {process fs vdd 1.2  temp 27 res typ cap typ hbt typ dio tt vstore 2.5}
    }
}

proc corner::names {} {
    variable table
    return [dict keys $table]
}

proc corner::crossed_names {} {
    variable crossed
    return [dict keys $crossed]
}

proc corner::get {name} {
    variable table
    variable crossed
    if {[dict exists $table $name]} { return [dict get $table $name] }
    if {[dict exists $crossed $name]} { return [dict get $crossed $name] }
    error "unknown corner '$name' (known: [join [concat [names] [crossed_names]] {, }])"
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
