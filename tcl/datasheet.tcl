#!/usr/bin/env tclsh
# Datasheet of gustharvest from the last sign-off run: doc/datasheet/datasheet.md and its plots
#   make datasheet            (reads build/signoff/gustharvest and build/model)
#   tclsh tcl/datasheet.tcl RUN_FOLDER MODEL_FOLDER ?OUT_FOLDER?

package require csv
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl run.tcl]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

set runDir [file join $root build signoff gustharvest]
set modelDir [file join $root build model]
if {[llength $argv] >= 1} { set runDir [file normalize [lindex $argv 0]] }
if {[llength $argv] >= 2} { set modelDir [file normalize [lindex $argv 1]] }
set outDir [file join $root doc datasheet]
if {[llength $argv] >= 3} { set outDir [file normalize [lindex $argv 2]] }
set workDir [file join $root build datasheet]

foreach tool {gnuplot git} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}

proc read_bytes {path} {
    set handle [open $path rb]
    set bytes [read $handle]
    close $handle
    return $bytes
}

proc read_file {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# the run: verdict, table and values
set reportPath [file join $runDir report.json]
set tablePath [file join $runDir spec table.md]
set valuesPath [file join $runDir spec values.csv]
foreach path [list $reportPath $tablePath $valuesPath] {
    if {![file exists $path]} { fail "the sign-off run left no [file tail $path] in [file dirname $path]" }
}
if {[catch {json::json2dict [read_file $reportPath]} report]} { fail "report.json does not parse: $report" }
foreach key {name verdict} {
    if {![dict exists $report $key]} { fail "report.json has no $key" }
}
set verdict [dict get $report verdict]
set runDate [clock format [file mtime $reportPath] -format %Y-%m-%d -gmt 1]

# the commit the run was made from, read in the run's own checkout
set checkout [file normalize [file join $runDir .. .. ..]]
if {[catch {exec git -C $checkout rev-parse --short HEAD} commit]} { fail "no git commit for $checkout" }
if {[catch {exec git -C $checkout status --porcelain --untracked-files=no} dirty]} { fail "git status failed in $checkout" }
set runName "the sign-off run of commit $commit ($runDate, `signoff run signoff/gustharvest.toml`, verdict SIGNOFF $verdict)"
if {$dirty ne ""} { append runName ", made with uncommitted changes" }

# rows of the configurations by their about text, in order; the mismatch rows share one text, and
# table.md lists them in the same order, so they are taken in turn
set rows [dict create]
set limitsPath [file join $root signoff gustharvest.limits.toml]
if {[catch {run::spec_rows [list $limitsPath [file join $root signoff gustharvest.toml]]} specRows]} {
    fail $specRows
}
foreach row $specRows {
    if {[dict exists $row about]} { dict lappend rows [dict get $row about] $row }
}
set corners [regexp -all -inline {\[\[corner\]\]\s*name\s*=\s*"([^"]+)"} [read_file $limitsPath]]
set corners [lmap {- name} $corners {set name}]
if {[llength $corners] == 0} { fail "the limits file names no corner" }

# the view each row was judged on, and its judged values, from values.csv
set views [dict create]
set entries [dict create]
set handle [open $valuesPath]
gets $handle header
if {$header ne "row,where,value,unit,netlist"} { close $handle; fail "values.csv has an unknown header: $header" }
while {[gets $handle line] >= 0} {
    if {$line eq ""} continue
    set fields [csv::split $line]
    if {[llength $fields] != 5} { close $handle; fail "values.csv line does not parse: $line" }
    lassign $fields name where value unit netlist
    dict set views $name $netlist
    if {[string is double -strict $value]} { dict lappend entries $name [list $where $value] }
}
close $handle

proc view_of {name figure views} {
    if {[string match model.* $figure]} { return model }
    if {[string match logic.* $figure]} { return "RTL and netlist" }
    if {[string match flow.* $figure]} { return "routed layout" }
    if {[dict exists $views $name]} {
        set view [dict get $views $name]
        if {$view eq "extracted"} { return "extracted core" }
        return $view
    }
    return "-"
}

# Status of a row that the run could not judge: per corner, the judged value, the figure that a
# failed run printed before it failed, or no figure; per sample for a mismatch row
proc within {row value} {
    expr {(![dict exists $row min] || $value >= [dict get $row min]) && (![dict exists $row max] || $value <= [dict get $row max])}
}

proc worse {row a b} {
    if {$a eq ""} { return $b }
    if {[dict exists $row min]} { return [expr {min($a, $b)}] }
    return [expr {max($a, $b)}]
}

proc series {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc number {value} { return [format %.4g $value] }

# what a run folder's command or deck printed
proc run_log {dir} {
    foreach name {command.log run.log} {
        if {[file exists [file join $dir $name]]} { return [read_file [file join $dir $name]] }
    }
    return ""
}

# the figure as the runs in the folders printed it, the worse where several did; "" where none did
proc printed {row dirs figure} {
    set value ""
    foreach dir $dirs {
        set figures [run::figures [run_log $dir]]
        if {[dict exists $figures $figure]} { set value [worse $row $value [dict get $figures $figure]] }
    }
    return $value
}

# whether a run in the folders reported a failure of its own: a bench names itself at the start of
# each line that says why it failed
proc reported_failure {dirs bench} {
    foreach dir $dirs {
        if {[regexp -line "^$bench: " [run_log $dir]]} { return 1 }
    }
    return 0
}

# the run folders of a row at a corner: the corner, then each of the row's parameters as _name_value,
# the names in alphabetical order
proc run_folders {row corner} {
    set sets [list [dict create]]
    if {[dict exists $row at]} {
        dict for {key values} [dict get $row at] {
            set next {}
            foreach partial $sets { foreach value $values { lappend next [dict merge $partial [dict create $key $value]] } }
            set sets $next
        }
    }
    set names {}
    foreach set $sets {
        set name $corner
        foreach key [lsort [dict keys $set]] { append name _${key}_[dict get $set $key] }
        lappend names $name
    }
    return $names
}

proc unjudged_status {row unit runDir corners entries} {
    lassign [split [dict get $row figure] .] bench figure
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    set benchDir [file join $runDir spec $bench]
    set judged [expr {[dict exists $entries [dict get $row name]] ? [dict get $entries [dict get $row name]] : {}}]

    if {[dict exists $row samples]} {
        set samples [dict create]
        foreach dir [glob -nocomplain -types d -directory $benchDir *_sample_*] {
            regexp {_sample_(\d+)$} $dir -> sample
            dict lappend samples $sample $dir
        }
        if {[dict size $samples] == 0} { return "no sample run was found" }
        set worst ""
        set missing {}
        foreach sample [lsort -integer [dict keys $samples]] {
            set dirs [dict get $samples $sample]
            set value [printed $row $dirs $figure]
            set complete 1
            foreach dir $dirs {
                if {[printed $row [list $dir] $figure] eq ""} { set complete 0 }
            }
            if {!$complete} { lappend missing $sample; continue }
            set worst [worse $row $worst $value]
        }
        set count [dict size $samples]
        set text "[expr {[llength $missing] == 1 ? "sample" : "samples"}] [series $missing] of $count gave no figure"
        if {$worst ne ""} {
            set others [expr {$count - [llength $missing]}]
            if {[within $row $worst]} {
                append text ", the other $others within the limit, at worst [number $worst]$suffix"
            } else {
                append text ", the other $others at worst [number $worst]$suffix, outside the limit"
            }
        }
        return $text
    }

    set met {}
    set missed {}
    set unjudged {}
    set failed {}
    set empty {}
    set absent {}
    foreach corner $corners {
        set value ""
        foreach entry $judged {
            lassign $entry where number
            if {[lindex $where 0] eq $corner} { set value [worse $row $value $number] }
        }
        if {$value ne ""} {
            if {[within $row $value]} { lappend met [list $corner $value] } else { lappend missed [list $corner $value] }
            continue
        }
        set dirs [lsearch -all -inline -not [lmap name [run_folders $row $corner] {file join $benchDir $name}] {}]
        set dirs [lmap dir $dirs {expr {[file isdirectory $dir] ? $dir : [continue]}}]
        if {[llength $dirs] == 0} { lappend absent $corner; continue }
        set value [printed $row $dirs $figure]
        if {$value eq ""} {
            lappend empty $corner
        } elseif {[reported_failure $dirs $bench]} {
            lappend failed [list $corner $value]
        } else {
            lappend unjudged [list $corner $value]
        }
    }
    set parts {}
    if {[llength $met]} {
        lappend parts "met at [series [lmap item $met {lindex $item 0}]] ([series [lmap item $met {number [lindex $item 1]}]]$suffix)"
    }
    if {[llength $missed]} {
        lappend parts "missed at [series [lmap item $missed {lindex $item 0}]] ([series [lmap item $missed {number [lindex $item 1]}]]$suffix)"
    }
    if {[llength $unjudged]} {
        set text "ran through at [series [lmap item $unjudged {lindex $item 0}]]"
        append text " ([series [lmap item $unjudged {number [lindex $item 1]}]]$suffix"
        set outside [lmap item $unjudged {expr {[within $row [lindex $item 1]] ? [continue] : [lindex $item 0]}}]
        if {[llength $outside]} {
            append text ", outside the limit at [series $outside])"
        } else {
            append text ", within the limit)"
        }
        lappend parts $text
    }
    if {[llength $failed]} {
        set text "its bench failed its checks at [series [lmap item $failed {lindex $item 0}]]"
        append text " after printing [series [lmap item $failed {number [lindex $item 1]}]]$suffix"
        set outside {}
        foreach item $failed {
            lassign $item corner value
            if {![within $row $value]} { lappend outside "[number $value]$suffix at $corner" }
        }
        if {[llength $failed] == 1 && [llength $outside] == 1} {
            append text ", outside the limit"
        } elseif {[llength $outside]} {
            append text ", [series $outside] outside the limit"
        }
        lappend parts $text
    }
    if {[llength $empty]} { lappend parts "no figure at [series $empty], where its bench ended without one" }
    if {[llength $absent]} { lappend parts "not run at [series $absent]" }
    return [join $parts "; "]
}

set table {}
lappend table "| Row | Limit | Figure | Unit | Worst case | View | Status |"
lappend table "|---|---|---|---|---|---|---|"
set count 0
foreach line [split [read_file $tablePath] \n] {
    if {![string match "|*" $line] || [string match "| Row |*" $line] || [string match "|---*" $line]} continue
    # an escaped bar inside a cell is not a column break
    set cells [lrange [split [string map [list "\\|" "\x01"] $line] |] 1 end-1]
    set cells [lmap cell $cells {string map [list "\x01" "|"] $cell}]
    if {[llength $cells] != 8} { fail "table.md row does not parse: $line" }
    lassign [lmap cell $cells {string trim $cell}] about limit worst unit where least greatest status
    if {![dict exists $rows $about] || [llength [dict get $rows $about]] == 0} { fail "table.md row '$about' is in no configuration" }
    set row [lindex [dict get $rows $about] 0]
    dict set rows $about [lrange [dict get $rows $about] 1 end]
    set name [dict get $row name]
    set figure [dict get $row figure]
    if {[string match "not measured*" $status]} {
        set stretch [expr {[string match "*(stretch)" $status] ? " (stretch)" : ""}]
        set status "[unjudged_status $row $unit $runDir $corners $entries]$stretch"
    }
    lappend table "| $name | $limit | $worst | $unit | $where | [view_of $name $figure $views] | $status |"
    incr count
}
if {$count == 0} { fail "table.md holds no row" }

# plot helper: one gnuplot script, PNG into doc/datasheet
proc plot {name script} {
    global workDir outDir
    set path [file join $workDir $name.gp]
    set handle [open $path w]
    puts $handle "set terminal pngcairo size 640,400 font 'sans,10'"
    puts $handle "set output '[file join $outDir $name.png]'"
    puts $handle "set grid"
    puts $handle $script
    close $handle
    if {[catch {exec gnuplot $path} message]} { fail "gnuplot failed on $name: $message" }
}

proc write_columns {name columns} {
    global workDir
    set path [file join $workDir $name.dat]
    set handle [open $path w]
    set length [llength [lindex $columns 0]]
    set step [expr {max(1, $length / 2000)}]
    for {set i 0} {$i < $length} {incr i $step} {
        puts $handle [join [lmap column $columns {lindex $column $i}] " "]
    }
    close $handle
    return $path
}

file mkdir $outDir $workDir
set plots {}
set missing {}

# cold start at tt: VS, VDD and RDY, as the coldstart bench wrote them from its stitched record
proc read_csv {path} {
    set rows [lrange [split [string trim [read_file $path]] \n] 1 end]
    set columns {}
    foreach row $rows {
        set values [split $row ,]
        if {[llength $columns] == 0} { set columns [lrepeat [llength $values] {}] }
        if {[llength $values] != [llength $columns]} { fail "$path: '$row'" }
        set i 0
        foreach value $values {
            if {![string is double -strict $value]} { fail "$path: '$row'" }
            lset columns $i [concat [lindex $columns $i] [list $value]]
            incr i
        }
    }
    if {[llength $columns] == 0} { fail "$path holds no rows" }
    return $columns
}
set csv [file join $runDir spec coldstart tt coldstart.csv]
if {[file exists $csv]} {
    set data [write_columns coldstart [read_csv $csv]]
    plot coldstart "set xlabel 'time (s)'\nset ylabel 'V'\nset key top left\nset title 'Cold start at tt, V_OC = 1.2 V, whole IP (schematic and extracted core)'\nplot '$data' u 1:2 w l t 'VS', '' u 1:3 w l t 'VDD', '' u 1:4 w l t 'RDY'"
    lappend plots coldstart "Cold start at tt from zero charge at V_OC = 1.2 V (VS, VDD and RDY) to 20 ms after Rdy, from the coldstart bench of the run."
} else {
    lappend missing "cold start: the run left no coldstart.csv at tt"
}

# one flip and efficiency against code, from the trim search, whose folders carry the row's storage level
proc flip_dir {runDir corner} {
    foreach name [list ${corner}_vstore_2.5 $corner] {
        set dir [file join $runDir spec flip $name]
        if {[file isdirectory $dir]} { return $dir }
    }
    return [file join $runDir spec flip $corner]
}
set codeRows {}
foreach corner {tt slow fast} {
    set table_path [file join [flip_dir $runDir $corner] codes.csv]
    if {![file exists $table_path]} {
        lappend missing "flip efficiency against code at $corner: the trim search left no codes.csv"
        continue
    }
    foreach line [lrange [split [string trim [read_file $table_path]] \n] 1 end] {
        lassign [split $line ,] code efficiency
        if {![string is integer -strict $code] || ![string is double -strict $efficiency]} { fail "codes.csv at $corner: '$line'" }
        lappend codeRows [list $corner $code $efficiency]
    }
}
if {[llength $codeRows] > 0} {
    set series {}
    foreach corner {tt slow fast} {
        set handle [open [file join $workDir codes_$corner.dat] w]
        foreach row $codeRows {
            if {[lindex $row 0] eq $corner} { puts $handle "[lindex $row 1] [lindex $row 2]" }
        }
        close $handle
        lappend series "'[file join $workDir codes_$corner.dat]' w lp t '$corner'"
    }
    plot flip_codes "set xlabel 'code'\nset ylabel 'flip efficiency (%)'\nset yrange \[0:100\]\nset title 'Flip efficiency against code, VS = 2.5 V, extracted core'\nplot [join $series {, }], 70 w l dt 2 t 'limit'"
    lappend plots flip_codes "Flip efficiency against code at each corner, one flip from rest with VS held at 2.5 V, extracted core, from the trim search of the run."
}
set flipCsv [file join [flip_dir $runDir tt] code4 flip.csv]
if {[file exists $flipCsv]} {
    lassign [read_csv $flipCsv] times vpn current
    set times [lmap t $times {expr {$t * 1e6}}]
    set current [lmap i $current {expr {$i * 1e3}}]
    set data [write_columns flip [list $times $vpn $current]]
    plot flip "set xlabel 'time (us)'\nset ylabel 'VP - VN (V)'\nset y2label 'inductor current (mA)'\nset y2tics\nset ytics nomirror\nset title 'One flip at tt, code 4, VS = 2.5 V, extracted core'\nplot '$data' u 1:2 w l t 'VP - VN', '' u 1:3 axes x1y2 w l t 'I(L)'"
    lappend plots flip "One flip at tt, code 4, from rest with VS held at 2.5 V (VP - VN and the inductor current), extracted core, from the trim search of the run."
} else {
    lappend missing "one flip: the trim search left no flip.csv at tt, code 4"
}

# harvested power against V_OC and the start-up, from make model, which draws its own plots into the
# doc folder of its checkout; the pictures here must be those
set modelCheckout [file normalize [file join $modelDir .. ..]]
if {[catch {exec git -C $modelCheckout rev-parse --short HEAD} modelCommit]} { fail "no git commit for $modelCheckout" }
set modelPlots {}
foreach {csvName picture caption} {
    power_tt.csv model_power.png "Harvested power against V_OC at the best storage level, SSHI and a full bridge of the same devices, from the cycle-averaged model with its parameters from block runs at tt"
    startup_tt.csv model_startup.png "Cold start into 470 nF at V_OC = 1.2 V from the model at tt"
} {
    set drawn [file join $modelCheckout doc $picture]
    set shown [file join $root doc $picture]
    if {![file exists [file join $modelDir $csvName]] || ![file exists $drawn]} {
        lappend missing "[file rootname $picture]: make model left no [file join build model $csvName] or doc/$picture in $modelCheckout"
    } elseif {![file exists $shown] || [read_bytes $drawn] ne [read_bytes $shown]} {
        lappend missing "[file rootname $picture]: doc/$picture is not the picture that make model drew in $modelCheckout"
    } else {
        lappend modelPlots $picture "$caption (`make model CORNER=tt` in a checkout of commit $modelCommit)."
    }
}

# the datasheet
set text {}
lappend text "# gustharvest datasheet"
lappend text ""
lappend text "This file is generated by tcl/datasheet.tcl (make datasheet) from $runName. Do not edit it by hand."
lappend text ""
lappend text "gustharvest is a cold-start rectifier IP for a piezoelectric transducer on IHP SG13G2. From a transducer whose open-circuit amplitude V_OC is 1.2 V it builds its own 1.2 V supply. With every mode switch open, as it is while unpowered, the four bridge diodes and four off-chip 100 nF capacitors form a two-stage voltage multiplier. When the storage reaches 1.6 V the LDO raises RDY and level-shifted switches turn the same diodes into a full bridge, and a synchronized switch on an off-chip inductor (SSHI) flips the transducer voltage at every zero crossing of its current."
lappend text ""
lappend text "## Pins"
lappend text ""
lappend text "| Pin | Direction | Function |"
lappend text "|---|---|---|"
lappend text "| VP, VN | analog | transducer |"
lappend text "| LX | analog | inductor, between VP and LX |"
lappend text "| X, YB, M, R | analog | pump capacitors CA (VP-X), CB (X-YB), CC (M-VS), CD (R-GND) |"
lappend text "| VS | supply | storage |"
lappend text "| VDD | supply out | 1.2 V from the LDO, with 100 nF off chip |"
lappend text "| GND | supply | ground |"
lappend text "| CODE2..CODE0 | static input | flip pulse trim, eight codes over plus and minus 35 % of the half period at the typical corner |"
lappend text "| RDY | output | power good, VDD level |"
lappend text ""
lappend text "## Operating range"
lappend text ""
lappend text "| Quantity | Range |"
lappend text "|---|---|"
lappend text "| storage VS in operation | 1.4 to 3.0 V |"
lappend text "| storage VS at start | from zero, charged by the IP. A charged store switched onto VS leaves VDD above its window, with no load, for up to seconds, because the LDO cannot sink current |"
lappend text "| VDD | 1.2 V, load 0 to 10 uA |"
lappend text "| Rdy thresholds on VS | 1.6 V rising, 1.4 V falling |"
lappend text "| transducer | 200 Hz, C_P = 40 nF, V_OC from 1.2 V |"
lappend text "| inductor | 1 mH with a Q of 10, off chip |"
lappend text "| storage capacitor | 470 nF |"
lappend text "| temperature | 0 to 70 C |"
lappend text ""
lappend text "## Figures"
lappend text ""
lappend text "Every row of the specification and the project's own rows, as judged in $runName. The worst case is the corner and parameters of the worst figure. The view says whether the figure comes from the schematic, the extracted core, the model, or the controller's RTL and routed layout. In every bench that instantiates the bridge, the SSHI switch or a level shifter, those drawn blocks are simulated from their extracted layouts, and the other blocks from their schematics."
lappend text ""
lappend text {*}$table
lappend text ""
lappend text "## Curves"
lappend text ""
foreach {name caption} $plots {
    lappend text "!\[$name\]($name.png)"
    lappend text ""
    lappend text $caption
    lappend text ""
}
foreach {picture caption} $modelPlots {
    lappend text "!\[[file rootname $picture]\](../$picture)"
    lappend text ""
    lappend text $caption
    lappend text ""
}
lappend text "!\[layout\](../layout.png)"
lappend text ""
lappend text "The drawn core (bridge, SSHI switch and level shifter), from doc/layout_png.py."
lappend text ""
if {[llength $missing] > 0} {
    lappend text "Not plotted:"
    lappend text ""
    foreach item $missing { lappend text "- $item" }
    lappend text ""
}
set handle [open [file join $outDir datasheet.md] w]
puts -nonewline $handle [join $text \n]
close $handle
puts "datasheet: [file join $outDir datasheet.md], $count rows, [expr {[llength $plots] / 2}] plots, [llength $missing] not plotted"
