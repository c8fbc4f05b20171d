namespace eval igwave::faults {
    # the planted faults of the design, each a patch and the cell it breaks
    variable planted {
        xor2_transposed_axes {patch tests/faults/xor2_transposed_axes.patch cell XOR2xp5_ASAP7_75t_SL}
        bufx8_zero_miller {patch tests/faults/bufx8_zero_miller.patch cell BUFx8_ASAP7_75t_SL}
    }
}

proc igwave::faults::read_study {file} {
    if {![file exists $file]} {
        error "study figures $file are missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {[catch {dict get $text records} records] || [catch {dict get $text verdicts} verdicts]} {
        error "$file is not a study file"
    }
    return [dict create records $records verdicts $verdicts]
}

# Shift of each prediction at each unseen point of a cell, faulty against
# clean, as a share of the bound of the transistor figure. The points of
# the two studies must be the same.
proc igwave::faults::shifts {clean faulty cell} {
    set by_point {}
    foreach record $clean {
        if {[dict get $record cell] ne $cell} continue
        set key [list [dict get $record arc] [dict get $record edge] [dict get $record slew] [dict get $record load]]
        dict set by_point $key $record
    }
    set arcs {}
    set matched 0
    foreach record $faulty {
        if {[dict get $record cell] ne $cell} continue
        set key [list [dict get $record arc] [dict get $record edge] [dict get $record slew] [dict get $record load]]
        if {![dict exists $by_point $key]} {
            error "$cell [join $key { }]: the faulty study has a point the clean study has not"
        }
        set before [dict get $by_point $key]
        incr matched
        set id [dict get $record arc]
        foreach figure {delay slew} {
            set reference [dict get $before spice_$figure]
            set bound [igwave::refine::bound $reference]
            foreach prediction {csm table} {
                set shift [expr {[dict get $record ${prediction}_$figure] - [dict get $before ${prediction}_$figure]}]
                set share [expr {abs($shift) / $bound}]
                if {![dict exists $arcs $id $prediction] || $share > [dict get $arcs $id $prediction share]} {
                    dict set arcs $id $prediction [dict create share $share shift $shift figure $figure \
                        edge [dict get $record edge] slew [dict get $record slew] load [dict get $record load]]
                }
            }
        }
    }
    if {$matched == 0 || $matched != [dict size $by_point]} {
        error "$cell: the faulty study has $matched of the clean study's [dict size $by_point] points"
    }
    return $arcs
}

proc igwave::faults::describe {shift} {
    format "%+.3f ps (%.3f) in %s of output %s at %g ps and %g fF" [dict get $shift shift] \
        [dict get $shift share] [dict get $shift figure] [dict get $shift edge] \
        [dict get $shift slew] [dict get $shift load]
}

# the lines of one fault in the report
proc igwave::faults::lines {name cell arcs verdicts} {
    set lines {}
    dict for {id predictions} $arcs {
        set key [list $cell $id]
        set verdict [expr {[dict exists $verdicts $key] ? [dict get $verdicts $key verdict] : "no figures"}]
        foreach prediction {csm table} {
            lappend lines [format "%-22s %-22s %-9s %-6s %-14s %s" $name $cell $id $prediction $verdict \
                [describe [dict get $predictions $prediction]]]
        }
    }
    return $lines
}

# copy of the project with a fault's patch applied
proc igwave::faults::plant {project patch copy} {
    file delete -force $copy
    file mkdir $copy
    set files [split [string trim [exec git -C $project ls-files -co --exclude-standard]] \n]
    foreach file $files {
        if {[string match build/* $file] || ![file isfile [file join $project $file]]} continue
        file mkdir [file dirname [file join $copy $file]]
        file copy [file join $project $file] [file join $copy $file]
    }
    exec patch -p1 -d $copy -i [file join $project $patch]
}

# predictions of a faulty copy at the clean study's points of a cell: its
# models integrated and its written tables looked up
proc igwave::faults::predict {kit build liberty cell clean} {
    set cell_data [igwave::study::cell $kit $build $cell]
    set thresholds [igwave::header::read [dict get $cell_data reference]]
    set tables [igwave::study::written_tables $liberty $cell_data {}]
    set records {}
    foreach record $clean {
        if {[dict get $record cell] ne $cell} continue
        set id [dict get $record arc]
        if {![dict exists $cell_data models $id]} {
            error "$cell $id has no model in the faulty copy"
        }
        set model [dict get $cell_data models $id]
        set pin_edge [expr {[igwave::csm::out_edge $model rise] eq [dict get $record edge] ? "rise" : "fall"}]
        lappend records [dict merge $record [igwave::study::predictions $model $tables $id $thresholds \
            $pin_edge [dict get $record slew] [dict get $record load]]]
    }
    return $records
}

# Each planted fault in its own copy: the cell characterized and written
# there, its predictions compared with the clean study at the same points,
# and the copy's own unseen-point check run on the cell.
proc igwave::faults::measure {args} {
    variable planted
    set options [dict merge {-kit asap7 -corner tt -build build -jobs 0} $args]
    set kit [igwave::kit::open [dict get $options -kit] [dict get $options -corner]]
    set project [file normalize $igwave::root]
    set build [file normalize [dict get $options -build]]
    set corner [dict get $options -corner]
    set clean [dict get [read_study [file join $build study $corner unseen_points.dict]] records]
    set rows {}
    dict for {name fault} $planted {
        set cell [dict get $fault cell]
        set copy [file join $build faults $name]
        plant $project [dict get $fault patch] $copy
        set command [file join $copy bin igwave-cellmodel]
        set copy_build [file join $copy build]
        set common [list -kit [dict get $options -kit] -corner $corner -build $copy_build]
        set row [dict create name $name cell $cell]
        if {[catch {exec $command characterize {*}$common -jobs [dict get $options -jobs] $cell 2>@1} output]} {
            set printed [split [string trim $output] \n]
            set failed [lsearch -all -inline -glob $printed "$cell * failed*"]
            if {![llength $failed]} {
                error "$name: characterization in the faulty copy stopped with no failed arc: $output"
            }
            dict set row stopped [concat $failed [lsearch -all -inline -glob $printed "igwave-cellmodel: *"]]
            lappend rows $row
            continue
        }
        set liberty [file join $copy_build liberty $corner faulty.lib]
        exec $command liberty {*}$common -output $liberty $cell
        set faulty [predict $kit $copy_build $liberty $cell $clean]
        dict set row arcs [shifts $clean $faulty $cell]
        dict set row study [expr {[catch {
            exec $command study {*}$common -jobs [dict get $options -jobs] -output $liberty \
                -pending [file join $copy signoff pending] $cell 2>@1
        }] ? "fails" : "passes"}]
        dict set row verdicts [dict get [read_study [file join $copy_build study $corner unseen_points.dict]] verdicts]
        lappend rows $row
    }
    return $rows
}

proc igwave::faults::report {rows corner made} {
    set lines {}
    lappend lines "Planted faults at $corner"
    lappend lines ""
    lappend lines "Made by $made."
    lappend lines "The patch of each \[\[fault\]\] entry is applied to a copy of the project, where its cell is"
    lappend lines "characterized and written. The shift is the faulty copy's prediction less the clean"
    lappend lines "one at each unseen point of the clean study, in ps and, in parentheses, as a share of"
    lappend lines "the bound (5% or 2 ps) of the transistor figure there; the largest shift of each arc"
    lappend lines "and prediction is given. The verdict is that of the unseen-point check run in the"
    lappend lines "faulty copy on its own grid."
    lappend lines ""
    lappend lines [format "%-22s %-22s %-9s %-6s %-14s %s" fault cell arc model verdict "largest shift"]
    set summary {}
    foreach row $rows {
        set name [dict get $row name]
        set cell [dict get $row cell]
        if {[dict exists $row stopped]} {
            lappend summary "$name: the characterization of $cell stops in the faulty copy, so no table is"
            lappend summary "written and no shift can be measured:"
            foreach line [dict get $row stopped] {
                lappend summary "  $line"
            }
            continue
        }
        lappend lines {*}[lines $name $cell [dict get $row arcs] [dict get $row verdicts]]
        lappend summary "$name: the unseen-point check [dict get $row study] on the faulty copy."
    }
    lappend lines ""
    lappend lines {*}$summary
    return [join $lines \n]
}
