namespace eval igwave::bench {
    # cell and arc of each benchmark integration: a stack-node arc, a
    # two-stage arc with its three-node model, the largest cell, and a stack
    # node of the largest netlist
    variable arcs {
        NAND2xp5_ASAP7_75t_R A_Y_Bh
        XOR2xp5_ASAP7_75t_SL A_Y_Bl
        BUFx8_ASAP7_75t_SL A_Y
        FAx1_ASAP7_75t_L A_SN_Bl_CIl
    }

    # the commit of the stack-node landing, whose integrator the speed-up
    # is measured against
    variable landing f47a463

    # passes over each grid; the least speed-up of the passes is the figure
    variable passes 3
}

# Script of one benchmark job. Each pass loads the model into a fresh child
# interpreter of each library, which uses only procs that the landing's
# library has as well, and integrates the grid a slew row at a time, the
# two integrators taking turns to go first. The job times each row by the
# runner's own CPU reading of the present library, so that both integrators
# see the same load on the machine and model loading stays out of the
# figure. Every pass must give the same rows. cpu.txt holds a line a pass:
# the pass, the seconds of each library in the order given, and the points.
proc igwave::bench::script {runner libraries model thresholds slews loads passes} {
    return [string map [list @runner [list $runner] @libraries [list $libraries] @model [list $model] \
        @thresholds [list $thresholds] @slews [list $slews] @loads [list $loads] @passes $passes] {
        lappend auto_path @runner
        package require igwave

        set names [dict keys @libraries]
        set lines {}
        for {set pass 1} {$pass <= @passes} {incr pass} {
            foreach {name library} @libraries {
                interp create $name
                $name eval [list lappend auto_path $library]
                $name eval [list set thresholds @thresholds]
                $name eval [list set model_file @model]
                $name eval {
                    package require igwave
                    set model [igwave::csm::load $model_file]
                    proc row {pin_edge edge slew loads} {
                        global model thresholds
                        set rows {}
                        foreach load $loads {
                            set figures [igwave::csm::ramp_point $model $thresholds $pin_edge [expr {$slew * 1e-12}] \
                                [dict create kind C farads [expr {$load * 1e-15}]]]
                            lappend rows [format "%d %.9g %.9g %.12g %.12g" $edge $slew $load \
                                [expr {[dict get $figures delay] * 1e12}] [expr {[dict get $figures slew] * 1e12}]]
                        }
                        return $rows
                    }
                }
                dict set seconds $name 0.0
                dict set rows $name {}
            }
            set turn 0
            foreach pin_edge {rise fall} edge {0 1} {
                foreach slew @slews {
                    foreach name [expr {[incr turn] % 2 ? $names : [lreverse $names]}] {
                        set start [igwave::spice::own_cpu]
                        set row [$name eval [list row $pin_edge $edge $slew @loads]]
                        dict set seconds $name [expr {[dict get $seconds $name] + [igwave::spice::own_cpu] - $start}]
                        dict lappend rows $name {*}$row
                    }
                }
            }
            foreach name $names {
                interp delete $name
                if {$pass == 1} {
                    dict set first $name [dict get $rows $name]
                } elseif {[dict get $rows $name] ne [dict get $first $name]} {
                    error "pass $pass of $name gave other rows than pass 1"
                }
            }
            lappend lines [format "%d %.3f %.3f %d" $pass [dict get $seconds [lindex $names 0]] \
                [dict get $seconds [lindex $names 1]] [llength [dict get $rows [lindex $names 0]]]]
        }

        foreach name $names {
            set channel [open rows_$name.txt w]
            puts $channel [join [dict get $first $name] \n]
            close $channel
        }
        set channel [open cpu.txt w]
        puts $channel [join $lines \n]
        close $channel
    }]
}

# the library of the landing, taken from the project's history
proc igwave::bench::landing_library {dest} {
    variable landing
    file delete -force $dest
    file mkdir $dest
    if {[catch {exec git -C $igwave::root archive --format=tar $landing lib | tar -x -C $dest} message]} {
        error "the integrator of the stack-node landing ($landing) is not in the project's history: $message"
    }
    return [file join $dest lib]
}

# largest absolute difference between two row lists of equal points
proc igwave::bench::difference {rows reference} {
    if {[llength $rows] != [llength $reference]} {
        error "[llength $rows] rows against [llength $reference]"
    }
    set delay 0.0
    set slew 0.0
    foreach row $rows other $reference {
        if {[lrange $row 0 2] ne [lrange $other 0 2]} {
            error "row [list $row] is not at the point of [list $other]"
        }
        set delay [expr {max($delay, abs([lindex $row 3] - [lindex $other 3]))}]
        set slew [expr {max($slew, abs([lindex $row 4] - [lindex $other 4]))}]
    }
    return [list $delay $slew]
}

# the rows of an arc's written tables in the Liberty file, in the order a job
# writes them
proc igwave::bench::written_rows {liberty cell arc sense} {
    foreach group [igwave::header::cell_tables $liberty $cell] {
        if {[dict get $group related_pin] ne [dict get $arc related]
                || [dict get $group output] ne [dict get $arc output]
                || [dict get $group when] ne [dict get $arc when]} {
            continue
        }
        set rows {}
        foreach edge {0 1} {
            set out_edge [expr {($edge == 0) == ($sense eq "positive_unate") ? "rise" : "fall"}]
            set delays [dict get $group cell_$out_edge]
            set slews [dict get $group ${out_edge}_transition]
            set a 0
            foreach slew [dict get $delays index_1] {
                set b 0
                foreach load [dict get $delays index_2] {
                    lappend rows [list $edge [format %.9g $slew] [format %.9g $load] \
                        [lindex [dict get $delays values] $a $b] [lindex [dict get $slews values] $a $b]]
                    incr b
                }
                incr a
            }
        }
        return [dict create rows $rows slews [dict get $delays index_1] loads [dict get $delays index_2]]
    }
    error "$cell arc [dict get $arc id] is not in $liberty"
}

proc igwave::bench::run {args} {
    variable arcs
    variable passes
    set options [dict merge {-kit asap7 -corner tt -build build -jobs 0} $args]
    set kit [igwave::kit::open [dict get $options -kit] [dict get $options -corner]]
    set corner [dict get $options -corner]
    set build_name [dict get $options -build]
    set build [file normalize $build_name]
    set liberty [file join $igwave::root liberty igwave_[dict get $options -kit]_$corner.lib]
    set jobs [igwave::spice::job_count [dict get $options -jobs]]
    set dest [file join $build bench $corner]
    set libraries [dict create present [file join $igwave::root lib] \
        landing [landing_library [file join $dest landing]]]

    set runs {}
    set written {}
    foreach {cell id} $arcs {
        set folder [igwave::characterize::cell_folder $build $corner $cell]
        set model_file [file join $folder $id.csm]
        if {![file exists $model_file]} {
            error "$model_file is missing; characterize $cell first"
        }
        set model [igwave::csm::load $model_file]
        set thresholds [igwave::header::read [dict get [igwave::study::cell $kit $build $cell] reference]]
        set table [written_rows $liberty $cell [dict get $model arc] [dict get $model arc sense]]
        dict set written $cell $id $table
        lappend runs [dict create name bench_${cell}_$id program tclsh \
            deck [script [file join $igwave::root lib] $libraries $model_file $thresholds \
                [dict get $table slews] [dict get $table loads] $passes] \
            outputs {rows_present.txt 5 rows_landing.txt 5 cpu.txt 4} \
            dest [file join $dest $cell $id]]
    }
    set results [igwave::spice::run $runs -jobs $jobs -root [file join $build run] \
        -spiceinit [dict get $kit spiceinit] -label bench]
    dict for {name result} $results {
        if {![dict get $result ok]} {
            error "benchmark run $name failed: [dict get $result reason]"
        }
    }

    set measured {}
    foreach {cell id} $arcs {
        set figures [job_figures [file join $dest $cell $id] [llength [dict get $written $cell $id rows]] $passes]
        dict set figures written [dict get $written $cell $id rows]
        dict set measured $cell $id $figures
    }
    set channel [open /proc/loadavg r]
    set load [lindex [read $channel] 0]
    close $channel
    set made "bin/igwave-cellmodel bench on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]\
        from the models in $build_name, on [exec nproc] processors with $jobs jobs and a load average of $load\
        at its end"
    set text [report $measured $corner $made [file tail $liberty]]
    igwave::write_file [file join $build reports $corner bench.txt] $text
    return $text
}

# The figures of one job's folder: timings, a {present landing} pair of CPU
# seconds a pass, and the rows of each integrator. A pass missing, a count of
# points or rows other than expected, or a garbled line fails.
proc igwave::bench::job_figures {folder expected passes} {
    set cpu [igwave::spice::read_vectors [file join $folder cpu.txt] 4]
    if {[llength $cpu] != $passes} {
        error "$folder: [llength $cpu] passes timed of $passes"
    }
    set timings {}
    foreach line $cpu {
        lassign $line pass present landing count
        if {$count != $expected} {
            error "$folder: [expr {int($count)}] points of $expected in pass [expr {int($pass)}]"
        }
        lappend timings [list $present $landing]
    }
    set figures [dict create timings $timings]
    foreach name {present landing} {
        set rows [lmap row [igwave::spice::read_vectors [file join $folder rows_$name.txt] 5] {
            list [expr {int([lindex $row 0])}] [format %.9g [lindex $row 1]] [format %.9g [lindex $row 2]] \
                [lindex $row 3] [lindex $row 4]
        }]
        if {[llength $rows] != $expected} {
            error "$folder: [llength $rows] rows of $name of $expected"
        }
        dict set figures $name $rows
    }
    return $figures
}

# The report of measured runs, a dict cell -> arc -> present and landing
# (rows), timings (a list of {present landing} CPU seconds, one a pass)
# and written (rows of the committed tables). The speed-up of an arc is the
# least of its passes.
proc igwave::bench::report {measured corner made liberty} {
    variable landing
    set table {}
    set passes {}
    dict for {cell ids} $measured {
        dict for {id figures} $ids {
            set rows [dict get $figures present]
            set points [llength $rows]
            if {$points == 0} {
                error "benchmark of $cell $id has no points"
            }
            set timings [dict get $figures timings]
            if {![llength $timings]} {
                error "benchmark of $cell $id has no timed pass"
            }
            lappend passes [llength $timings]
            set speeds {}
            set present 0.0
            set old 0.0
            foreach timing $timings {
                lassign $timing seconds landing_seconds
                if {!($seconds > 0)} {
                    error "benchmark run of $cell $id took no measurable CPU time"
                }
                lappend speeds [expr {$landing_seconds / $seconds}]
                set present [expr {$present + $seconds}]
                set old [expr {$old + $landing_seconds}]
            }
            set scale [expr {1e3 / ($points * [llength $timings])}]
            lassign [difference $rows [dict get $figures landing]] delay slew
            lassign [difference $rows [dict get $figures written]] written_delay written_slew
            lappend table [format "%-22s %-14s %6d %11.2f %11.2f %9.2f %9.2f %10.5f %10.5f %10.5f %10.5f" \
                $cell $id $points [expr {$old * $scale}] [expr {$present * $scale}] \
                [tcl::mathfunc::min {*}$speeds] [tcl::mathfunc::max {*}$speeds] \
                $delay $slew $written_delay $written_slew]
        }
    }

    set lines {}
    lappend lines "Integrator benchmark at $corner" ""
    lappend lines "Made by $made."
    lappend lines "Each arc is integrated over its written grid, both pin edges, by the present integrator and\
        by that of the stack-node landing ($landing) on the same models, in one process, a slew row at a\
        time with the two taking turns to go first, in [join [lsort -unique -integer $passes] { or }] passes."
    lappend lines "CPU seconds are the user and system time of the integrations, from /proc, without process start\
        and model loading; the milliseconds a point are the mean over the passes, and the speed-up is the\
        least and the greatest of the passes. Differences are the largest over every point, against the\
        landing's integrator and against the committed Liberty tables in $liberty."
    lappend lines ""
    lappend lines [format "%-22s %-14s %6s %11s %11s %9s %9s %10s %10s %10s %10s" cell arc points \
        "landing ms" "present ms" speed-up greatest "delay ps" "slew ps" "Liberty d" "Liberty s"]
    lappend lines {*}$table
    return [join $lines \n]
}
