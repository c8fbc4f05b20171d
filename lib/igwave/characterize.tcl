namespace eval igwave::characterize {}

proc igwave::characterize::cell_folder {build corner cell} {
    return [file join $build models $corner $cell]
}

# netlist, ports, logic, grid and arcs of one cell
proc igwave::characterize::prepare {kit cell build} {
    set folder [cell_folder $build [dict get $kit corner] $cell]
    file mkdir $folder
    set netlist [file join $folder $cell.sp]
    igwave::kit::cell_netlist $kit $cell $netlist
    set ports [igwave::kit::cell_ports $kit $cell]
    set logic [igwave::arcs::logic $kit $cell $netlist [file join $build run logic $cell]]
    set context [dict create kit $kit cell $cell netlist $netlist ports $ports \
        inputs [dict get $logic inputs] outputs [dict get $logic outputs]]
    set functions {}
    foreach output [dict get $logic outputs] {
        dict set functions $output [igwave::arcs::function $logic $output]
    }
    set reference [igwave::kit::reference_liberty $kit $cell]
    set circuit [igwave::netlist::read $netlist $cell]
    set stages [igwave::netlist::stages $circuit]
    dict set context portnets [dict get $circuit portnets]
    dict set context stages [stage_cuts $circuit $stages $folder]

    # logic levels of every stage output, by net
    set keys {}
    foreach stage $stages {
        foreach net [dict get $stage outputs] {
            set port [output_port $circuit $logic $net]
            dict set keys $net [expr {$port ne "" ? $port : $net}]
        }
    }

    set arcs {}
    foreach arc [igwave::arcs::find $logic] {
        set stage [igwave::arcs::classify $circuit $arc $logic]
        lassign [igwave::arcs::rows $arc $logic] low high
        set volts_low [lindex [dict get $logic volts] [lsearch -exact [dict get $logic rows] $low]]
        set volts_high [lindex [dict get $logic volts] [lsearch -exact [dict get $logic rows] $high]]
        set outnet [dict get $circuit portnets [dict get $arc output]]
        if {[dict get $stage kind] ne "single"} {
            set net [lindex [dict get $stage nodes] 1]
            dict set stage force [igwave::netlist::force_node $circuit $net]
            dict set stage levels [list [dict get $low $net] [dict get $high $net]]
            if {[output_port $circuit $logic $net] ne ""} {
                dict set stage other n
            }
        } else {
            set candidates {}
            foreach driver $stages {
                if {$outnet ni [dict get $driver outputs]} continue
                foreach net [dict get $driver internal] {
                    dict set candidates $net [dict create node [igwave::netlist::stack_node $circuit $net] \
                        low [dict get $volts_low $net] high [dict get $volts_high $net]]
                }
            }
            dict set stage candidates $candidates
        }
        # the stages that the output gates
        set gates 0
        foreach driven $stages {
            if {$outnet in [dict get $driven inputs]} {
                set gates 1
                foreach net [dict get $driven outputs] {
                    set port [output_port $circuit $logic $net]
                    if {$port ne "" && $port ne [dict get $arc output]
                            && [dict get $low $port] != [dict get $high $port]} {
                        dict set stage next $port
                        dict set stage next_levels [list [dict get $low $port] [dict get $high $port]]
                        dict set stage next_probe [igwave::netlist::force_node $circuit $net]
                    }
                }
            }
        }
        dict set stage output_gates $gates
        dict set stage out_levels [list [dict get $volts_low [dict get $arc output]] \
            [dict get $volts_high [dict get $arc output]]]
        dict set stage net_levels [dict map {net key} $keys {
            list [dict get $low $key] [dict get $high $key] [dict get $volts_low $key] [dict get $volts_high $key]
        }]
        dict set arc stage $stage
        lappend arcs $arc
    }
    return [dict create context $context logic $logic functions $functions arcs $arcs folder $folder \
        reference $reference thresholds [igwave::header::read $reference] \
        grid [igwave::header::cell_grid $reference $cell]]
}

# the port on a net of the cell, or nothing
proc igwave::characterize::port_of {circuit net} {
    dict for {port portnet} [dict get $circuit portnets] {
        if {$portnet eq $net} {
            return $port
        }
    }
    return {}
}

# the output port on a net of the cell, or nothing
proc igwave::characterize::output_port {circuit logic net} {
    set port [port_of $circuit $net]
    return [expr {$port in [dict get $logic outputs] ? $port : {}}]
}

# Stage-only netlists of a cell of more than one stage, one a stage, each
# with the point where every gate net that another stage drives is held:
# its port where it is an output, else its forcing sub-node.
proc igwave::characterize::stage_cuts {circuit stages folder} {
    if {[llength $stages] < 2} {
        return {}
    }
    set cell [dict get $circuit cell]
    set channel {}
    foreach stage $stages {
        lappend channel {*}[dict get $stage outputs]
    }
    set cuts {}
    foreach stage $stages {
        set file [file join $folder ${cell}_stage_[join [dict get $stage outputs] _].sp]
        set cut [dict merge $stage [igwave::netlist::stage_netlist $circuit $stage $file]]
        set points {}
        set own [concat [dict get $stage outputs] [dict get $stage internal]]
        foreach net [dict get $stage inputs] {
            if {$net ni $channel || $net in $own} continue
            set point [port_of $circuit $net]
            if {$point eq ""} {
                set point [igwave::netlist::force_node $circuit $net]
            }
            dict set points $net $point
        }
        dict set cut points $points
        lappend cuts $cut
    }
    return $cuts
}

# The stage-only form of one sweep, or nothing for a sweep of the whole
# cell. The sweeps of a stack-node arc run on the stage that drives the
# output where both recorded nodes are on that stage's channel and every
# gate net of it is a pin or another stage's output that keeps its logic
# level between the arc's two states; such a net is held midway between its
# voltages in the two logic rows. In DC the other stages then draw only gate
# current at the forced nodes.
#
# Every other sweep stays on the whole cell. The CON tables of FAx1's
# two-stage SN arcs on the CON stage alone agree with the whole cell's
# within 0.1%, ngspice's reltol, yet moved those arcs' delays by up to
# 0.12 ps at 46 fF, where CON carries the whole load.
proc igwave::characterize::sweep_cut {context arc roles axes} {
    if {![dict exists $context stages] || ![llength [dict get $context stages]]} {
        return {}
    }
    if {[dict get $arc stage kind] ni {stack stack2}} {
        return {}
    }
    set portnets [dict get $context portnets]
    set stage [dict get $arc stage]
    set role_nets [dict create pin [dict get $portnets [dict get $arc related]] \
        out [dict get $portnets [dict get $arc output]]]
    foreach role [middle_roles $arc] net [lrange [dict get $stage nodes] 1 end-1] {
        dict set role_nets $role $net
    }
    if {[dict exists $stage next]} {
        dict set role_nets o [dict get $portnets [dict get $stage next]]
    }
    foreach role [concat $roles $axes] {
        if {![dict exists $role_nets $role]} {
            error "arc [dict get $arc id] has no model node $role"
        }
    }

    set fed [dict get $role_nets [lindex $roles end]]
    set found {}
    foreach cut [dict get $context stages] {
        if {$fed in [dict get $cut outputs] || $fed in [dict get $cut internal]} {
            set found $cut
        }
    }
    if {![llength $found]} {
        error "arc [dict get $arc id]: net $fed of [lindex $roles end] is on no stage's channel"
    }
    set channel [concat [dict get $found outputs] [dict get $found internal]]
    foreach role $roles {
        if {[dict get $role_nets $role] ni $channel} {
            return {}
        }
    }
    set swept [lmap axis $axes {dict get $role_nets $axis}]
    set held {}
    dict for {net point} [dict get $found points] {
        # in the whole cell the other stage's current would cross the net's
        # resistors to the forcing sub-node: with CON swept, the SN table of
        # A_SN_Bl_CIh on the SN stage alone is off by 0.5 uA at A -0.15 V,
        # CON 0.35 V, SN 0.15 V
        if {$net in $swept} {
            return {}
        }
        if {![dict exists $stage net_levels $net]} {
            error "arc [dict get $arc id] has no logic levels of net $net"
        }
        lassign [dict get $stage net_levels $net] bit_low bit_high volts_low volts_high
        if {$bit_low != $bit_high} {
            return {}
        }
        lappend held $point [expr {($volts_low + $volts_high) / 2.0}]
    }
    return [dict create name [dict get $found name] file [dict get $found file] \
        nodes [dict get $found nodes] held $held]
}

# role of the model node between pin and output, if the arc has one
proc igwave::characterize::middle_role {arc} {
    switch -- [dict get $arc stage kind] {
        single {return {}}
        stack - stack2 {return x}
    }
    return n
}

# roles of every model node between pin and output, in order
proc igwave::characterize::middle_roles {arc} {
    if {[dict get $arc stage kind] eq "stack2"} {
        return {x y}
    }
    return [middle_role $arc]
}

# model nodes of an arc from pin to output: ports by name, internal nodes
# by their forcing sub-nodes
proc igwave::characterize::model_nodes {arc} {
    set stage [dict get $arc stage]
    set nodes [dict create pin [dict get $arc related]]
    set role [middle_role $arc]
    if {$role ne ""} {
        dict set nodes $role [dict get $stage force]
    }
    if {[dict get $stage kind] eq "stack2"} {
        dict set nodes y [dict get $stage force_y]
    }
    dict set nodes out [dict get $arc output]
    if {[dict exists $stage next]} {
        dict set nodes o [dict get $stage next]
    }
    return $nodes
}

# levels of the model nodes before each pin edge, as shares of VDD: logic
# levels, and the DC level of a stack node
proc igwave::characterize::levels {arc} {
    set negative [expr {[dict get $arc sense] eq "negative_unate"}]
    set levels [dict create \
        rise [dict create pin 0 out [expr {$negative ? 1 : 0}]] \
        fall [dict create pin 1 out [expr {$negative ? 0 : 1}]]]
    if {[dict exists $arc stage levels]} {
        set role [middle_role $arc]
        lassign [dict get $arc stage levels] low high
        dict set levels rise $role $low
        dict set levels fall $role $high
    }
    if {[dict exists $arc stage levels_y]} {
        lassign [dict get $arc stage levels_y] low high
        dict set levels rise y $low
        dict set levels fall y $high
    }
    if {[dict exists $arc stage next_levels]} {
        lassign [dict get $arc stage next_levels] low high
        dict set levels rise o $low
        dict set levels fall o $high
    }
    return $levels
}

# the model of an arc from its finished runs in dest
proc igwave::characterize::build_model {cell arc vdd dest} {
    set nodes [model_nodes $arc]
    set kind [dict get $arc stage kind]
    set spans [expr {[dict exists $arc stage spans] ? [dict get $arc stage spans] : {}}]
    set tables {}
    foreach {roles axes} [sweeps $arc] {
        set grids [igwave::extract::sweep_grids $axes $spans]
        set slices [slices $axes $grids]
        if {![llength $slices]} {
            set tables [dict merge $tables [igwave::extract::dc_tables [file join $dest dc_[join $roles _].txt] \
                $axes $roles $grids]]
            continue
        }
        set parts {}
        foreach slice $slices {
            lassign $slice first last
            set sliced $grids
            lset sliced 0 [lrange [lindex $grids 0] $first $last]
            lappend parts [igwave::extract::dc_tables [file join $dest dc_[join $roles _]_$first.txt] \
                $axes $roles $sliced]
        }
        set tables [dict merge $tables [igwave::extract::join_slices $parts]]
    }
    set readings [igwave::extract::cap_readings [file join $dest cap.txt] $nodes $vdd]
    set caps [igwave::extract::capacitances $readings]
    if {[output_table $arc]} {
        dict set caps table out [igwave::extract::total_table $readings out pin $vdd]
    }
    set model [dict create cell $cell arc $arc kind $kind vdd $vdd \
        nodes $nodes tables $tables caps $caps levels [levels $arc]]
    if {[dict exists $arc stage other]} {
        dict lappend model loaded [dict get $arc stage other]
    }
    if {[dict exists $nodes o]} {
        dict lappend model loaded o
    }
    switch -- $kind {
        stack {dict set model slow x}
        stack2 {dict set model slow {x y}}
    }
    return $model
}

# Whether the model keeps the output's total as a table over the pin and
# the output: where the output gates another stage of the cell, as FAx1's
# CON gates the SN stage. Every other output keeps the constant total. The
# table on every arc moved seven FAx1 SN arcs past the unseen-point bound
# (up to CI_SN_Al_Bh at 2.058) and XOR2xp5 A_Y_Bh to 1.089, in a local
# characterization; on the output stages gated by pins alone (NAND2xp5,
# AOI22xp5, MAJIxp5 and INVx1) it grew MAJIxp5 C_Y_Al_Bh's rc slew in the
# non-ramp check to 1.869 of the bound, in the .ci/run of a39c98c, where
# the constant gives 1.585.
proc igwave::characterize::output_table {arc} {
    return [expr {[dict exists $arc stage output_gates] && [dict get $arc stage output_gates]}]
}

# The DC sweeps of an arc: those of its kind, and where the output gates
# the stage of another output of the cell that switches with it (FAx1's SN
# in the CON arcs), the current into that output, node o, over the pin,
# the output and itself, on the whole cell
proc igwave::characterize::sweeps {arc} {
    set sweeps [igwave::extract::sweeps [dict get $arc stage kind]]
    if {[dict exists $arc stage next]} {
        lappend sweeps o {pin out o}
    }
    return $sweeps
}

# Slices of the first axis of a four-axis sweep, {first last} indexes of
# dc_slice points each, or none for a sweep of fewer axes. A second stack
# node's sweep on FAx1 is about 1.4 million points at 0.49 ms, so as one
# run it would set the critical path of the pool.
proc igwave::characterize::slices {axes grids} {
    if {[llength $axes] < 4} {
        return {}
    }
    set size [dict get $igwave::extract::settings dc_slice]
    set count [llength [lindex $grids 0]]
    set slices {}
    for {set first 0} {$first < $count} {incr first $size} {
        lappend slices [list $first [expr {min($first + $size, $count) - 1}]]
    }

    # a serpentine sweep needs two points on every axis
    if {[llength $slices] > 1 && [lindex $slices end 0] == [lindex $slices end 1]} {
        set slices [lreplace $slices end-1 end [list [lindex $slices end-1 0] [lindex $slices end 1]]]
    }
    return $slices
}

# the ngspice runs of an arc model: a DC sweep per current table and the
# capacitance ramps
proc igwave::characterize::arc_runs {context arc dest} {
    set nodes [model_nodes $arc]
    set spans [expr {[dict exists $arc stage spans] ? [dict get $arc stage spans] : {}}]
    set runs {}
    foreach {roles axes} [sweeps $arc] {
        set cut [sweep_cut $context $arc $roles $axes]
        set slices [slices $axes [igwave::extract::sweep_grids $axes $spans]]
        if {![llength $slices]} {
            lappend runs [igwave::extract::dc_run $context $arc $nodes $roles $axes $dest $spans $cut]
            continue
        }
        foreach slice $slices {
            lappend runs [dict merge [igwave::extract::dc_run $context $arc $nodes $roles $axes $dest $spans $cut $slice] \
                {sweep four}]
        }
    }
    lappend runs [igwave::extract::cap_run $context $arc $nodes $dest]
    return $runs
}

# The runs that size an arc's model before its sweeps: a transistor run of
# each pin edge at the fastest slew and the smallest load of the grid, which
# records every model node and stack net for the span of each axis, and,
# for a single-stage arc with stack nets, the capacitance ramps of those
# nets for the charge rule of node x.
proc igwave::characterize::sizing_runs {cell_data arc dest} {
    set context [dict get $cell_data context]
    set grid [dict get $cell_data grid]
    set stage [dict get $arc stage]
    set probes {}
    set roles {pin out}
    if {[dict exists $stage force]} {
        lappend probes [dict get $stage force]
        lappend roles n
    }
    if {[dict exists $stage next_probe]} {
        lappend probes [dict get $stage next_probe]
        lappend roles o
    }
    set candidates [expr {[dict exists $stage candidates] ? [dict get $stage candidates] : {}}]
    dict for {net candidate} $candidates {
        lappend probes [dict get $candidate node]
        lappend roles net_$net
    }
    set runs {}
    set id [dict get $arc id]
    set cell [dict get $context cell]
    foreach pin_edge {rise fall} {
        set run [igwave::extract::transient_run $context $arc [dict get $cell_data thresholds] $pin_edge \
            [expr {[lindex [dict get $grid slews] 0] * 1e-12}] [expr {[lindex [dict get $grid loads] 0] * 1e-15}] \
            span_${pin_edge}_${cell}_$id [file join $dest span_$pin_edge] $probes]
        lappend runs [dict merge $run [dict create kind span analyses 1]]
    }
    dict for {role nodes} [charge_ramps $arc] {
        lappend runs [igwave::extract::cap_run $context $arc $nodes [file join $dest stack $role] [list $role]]
    }
    return [list $roles $runs]
}

# ramps of the charge rule by ramped node: the output with the pin held,
# and each stack net with the pin and the output held, the other nets free
proc igwave::characterize::charge_ramps {arc} {
    set stage [dict get $arc stage]
    if {![dict exists $stage candidates] || ![dict size [dict get $stage candidates]]} {
        return {}
    }
    set ports [dict create pin [dict get $arc related] out [dict get $arc output]]
    set ramps [dict create out $ports]
    dict for {net candidate} [dict get $stage candidates] {
        dict set ramps net_$net [dict merge $ports [dict create net_$net [dict get $candidate node]]]
    }
    return $ramps
}

# node x and the axis spans of an arc from its sizing runs
proc igwave::characterize::size_arc {cell_data arc roles dest} {
    set stage [dict get $arc stage]
    set vdd [dict get $cell_data context kit vdd]
    set files [lmap pin_edge {rise fall} {file join $dest span_$pin_edge tran.txt}]
    set excursions [igwave::stacks::excursions $files $roles]

    set candidates [expr {[dict exists $stage candidates] ? [dict get $stage candidates] : {}}]
    if {[dict size $candidates]} {
        set totals {}
        dict for {role nodes} [charge_ramps $arc] {
            set readings [igwave::extract::cap_readings [file join $dest stack $role cap.txt] $nodes $vdd [list $role]]
            dict set totals $role [igwave::extract::mean [dict get $readings total $role]]
        }
        dict for {net candidate} $candidates {
            dict set candidates $net capacitance [dict get $totals net_$net]
            dict set candidates $net excursion [dict get $excursions net_$net]
        }
        lassign [dict get $stage out_levels] out_low out_high
        set first_load [expr {[lindex [dict get $cell_data grid loads] 0] * 1e-15}]
        set output_charge [expr {([dict get $totals out] + $first_load) * abs($out_high - $out_low)}]
        set selection [igwave::stacks::select $candidates $output_charge]
        dict set selection capacitances [dict map {net candidate} $candidates {dict get $candidate capacitance}]
        dict set selection levels [dict map {net candidate} $candidates {
            list [dict get $candidate low] [dict get $candidate high]}]
        dict set selection excursions [dict map {net candidate} $candidates {dict get $candidate excursion}]
        dict set stage selection $selection
        set x [dict get $selection x]
        if {$x ne ""} {
            dict set stage kind stack
            dict set stage x $x
            dict set stage force [dict get $candidates $x node]
            dict set stage levels [list [expr {[dict get $candidates $x low] / $vdd}] \
                [expr {[dict get $candidates $x high] / $vdd}]]
            dict set stage nodes [list [dict get $arc related] $x [dict get $arc output]]
            dict set excursions x [dict get $excursions net_$x]
            set y [igwave::stacks::second_net [dict get $cell_data context cell] [dict get $arc id]]
            if {$y ne ""} {
                if {![dict exists $candidates $y] || $y eq $x} {
                    error "second stack node $y is not a stack net of the stage other than node x $x"
                }
                dict set stage kind stack2
                dict set stage y $y
                dict set stage force_y [dict get $candidates $y node]
                dict set stage levels_y [list [expr {[dict get $candidates $y low] / $vdd}] \
                    [expr {[dict get $candidates $y high] / $vdd}]]
                dict set stage nodes [list [dict get $arc related] $x $y [dict get $arc output]]
                dict set excursions y [dict get $excursions net_$y]
            }
        } elseif {[igwave::stacks::second_net [dict get $cell_data context cell] [dict get $arc id]] ne ""} {
            error "a second stack node is listed for an arc without node x"
        }
    }

    dict set arc stage $stage
    set spans {}
    foreach role [dict keys [model_nodes $arc]] {
        dict set spans $role [igwave::extract::span {*}[dict get $excursions $role]]
    }
    dict set arc stage spans $spans
    dict set arc stage excursions $excursions
    return $arc
}

# characterization runs of every arc of the cells, run together, then one
# model file per arc; an arc whose run or extraction fails is recorded as
# failed and gets no model
proc igwave::characterize::models {kit cells build jobs} {
    set prepared {}
    set runs {}
    foreach cell $cells {
        set cell_data [prepare $kit $cell $build]
        dict set cell_data cost [dict create logic [list [dict get $cell_data logic cost]] \
            span {} dc {} cap {} tables {}]
        foreach arc [dict get $cell_data arcs] {
            set id [dict get $arc id]
            set dest [file join [dict get $cell_data folder] runs $id]
            if {[catch {sizing_runs $cell_data $arc $dest} sizing]} {
                dict set cell_data failed $id $sizing
                continue
            }
            lassign $sizing roles arc_runs
            dict set cell_data roles $id $roles
            foreach run $arc_runs {
                dict set cell_data runs $id [dict get $run name] [list [dict get $run kind] 1]
            }
            lappend runs {*}$arc_runs
        }
        dict set prepared $cell $cell_data
    }
    set results [igwave::spice::run $runs -jobs $jobs -root [file join $build run] \
        -spiceinit [dict get $kit spiceinit] -label sizing]

    # node x, spans and the model runs
    set runs {}
    dict for {cell cell_data} $prepared {
        set context [dict get $cell_data context]
        set arcs {}
        foreach arc [dict get $cell_data arcs] {
            set id [dict get $arc id]
            set dest [file join [dict get $cell_data folder] runs $id]
            if {![dict exists $cell_data failed $id]} {
                set problems [Problems $results [dict get $cell_data runs $id]]
                if {[llength $problems]} {
                    dict set cell_data failed $id [join $problems "; "]
                } elseif {[catch {size_arc $cell_data $arc [dict get $cell_data roles $id] $dest} sized]} {
                    dict set cell_data failed $id "sizing: $sized"
                } else {
                    set arc $sized
                }
            }
            lappend arcs $arc
            if {[dict exists $cell_data failed $id]} continue
            if {[catch {arc_runs $context $arc $dest} arc_runs]} {
                dict set cell_data failed $id $arc_runs
                continue
            }
            foreach run $arc_runs {
                set analyses [expr {[dict exists $run analyses] ? [dict get $run analyses] : 1}]
                set sweep [expr {[dict exists $run sweep] ? [dict get $run sweep] : {}}]
                dict set cell_data runs $id [dict get $run name] [list [dict get $run kind] $analyses $sweep]
            }
            lappend runs {*}$arc_runs
        }
        dict set cell_data arcs $arcs
        dict set prepared $cell $cell_data
    }
    set results [dict merge $results [igwave::spice::run $runs -jobs $jobs -root [file join $build run] \
        -spiceinit [dict get $kit spiceinit] -label characterize]]

    dict for {cell cell_data} $prepared {
        foreach arc [dict get $cell_data arcs] {
            set id [dict get $arc id]
            if {![dict exists $cell_data runs $id]} continue
            dict for {name run} [dict get $cell_data runs $id] {
                lassign $run kind analyses sweep
                if {![dict exists $results $name]} continue
                set entry [Cost [dict get $results $name] $analyses]
                if {$sweep ne ""} {
                    dict set entry sweep $sweep
                }
                dict set cell_data cost $kind [linsert [dict get $cell_data cost $kind] end $entry]
            }
            if {[dict exists $cell_data failed $id]} continue
            set dest [file join [dict get $cell_data folder] runs $id]
            set problems [Problems $results [dict get $cell_data runs $id]]
            if {[llength $problems]} {
                dict set cell_data failed $id [join $problems "; "]
                continue
            }

            # a four-axis model is built in its table job, on the pool,
            # because reading its slices takes 30 to 60 s
            if {[dict get $arc stage kind] eq "stack2"} {
                dict set cell_data deferred $id [list $cell $arc [dict get $kit vdd] $dest]
                dict lappend cell_data models $id
                continue
            }
            if {[catch {build_model $cell $arc [dict get $kit vdd] $dest} model]} {
                dict set cell_data failed $id $model
                continue
            }
            igwave::csm::save $model [file join [dict get $cell_data folder] $id.csm]
            dict lappend cell_data models $id
        }
        dict set prepared $cell $cell_data
    }
    return $prepared
}

# reasons of the failed runs among the named runs that have results
proc igwave::characterize::Problems {results runs} {
    set problems {}
    dict for {name run} $runs {
        if {![dict exists $results $name]} continue
        if {![dict get $results $name ok]} {
            lappend problems "$name: [dict get $results $name reason]"
        }
    }
    return $problems
}

proc igwave::characterize::Cost {result analyses} {
    return [dict create runs 1 analyses $analyses cpu [dict get $result cpu] seconds [dict get $result seconds]]
}

# a child tclsh that integrates one arc's model on the doubled grid, after
# building the model where its building was deferred to the job
proc igwave::characterize::table_run {cell_data arc thresholds grid} {
    set id [dict get $arc id]
    set folder [dict get $cell_data folder]
    set slews [igwave::refine::doubled [dict get $grid slews]]
    set loads [igwave::refine::doubled [dict get $grid loads]]
    set model_file [file normalize [file join $folder $id.csm]]
    set lines [list [list lappend auto_path [file join $igwave::root lib]] [list package require igwave]]
    if {[dict exists $cell_data deferred $id]} {
        lassign [dict get $cell_data deferred $id] cell deferred_arc vdd dest
        lappend lines "igwave::csm::save \[[list igwave::characterize::build_model $cell $deferred_arc $vdd \
            [file normalize $dest]]\] [list $model_file]"
    }
    lappend lines [list igwave::characterize::table_job $model_file $thresholds $slews $loads tables.txt]
    set script [join $lines \n]
    return [dict create name tables_[dict get $cell_data context cell]_$id program tclsh deck $script \
        outputs {tables.txt 5} rows [expr {2 * [llength $slews] * [llength $loads]}] \
        dest [file normalize [file join $folder runs $id]]]
}

proc igwave::characterize::table_job {model_file thresholds slews loads output} {
    set model [igwave::csm::load $model_file]
    set channel [open $output.tmp w]
    foreach row [igwave::csm::grid_rows $model $thresholds $slews $loads] {
        puts $channel [join [lmap value $row {format %.12g $value}]]
    }
    close $channel
    file rename -force $output.tmp $output
}

# NLDM tables of one arc from its doubled-grid rows, on the refined grid
proc igwave::characterize::arc_tables {model rows grid} {
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set doubled [igwave::csm::rows_tables $model $rows \
        [igwave::refine::doubled $slews] [igwave::refine::doubled $loads]]
    return [igwave::refine::select $slews $loads $doubled]
}

# NLDM tables and pin capacitances of one cell from its models and its
# table runs, written as the cell's dict for the Liberty writer
proc igwave::characterize::cell_tables {kit cell_data grid results} {
    set context [dict get $cell_data context]
    set cell [dict get $context cell]
    set arcs {}
    set pin_caps {}
    set failed [expr {[dict exists $cell_data failed] ? [dict get $cell_data failed] : {}}]
    set cost [dict get $cell_data cost]
    foreach arc [dict get $cell_data arcs] {
        set id [dict get $arc id]
        if {[dict exists $failed $id]} continue
        set model [igwave::csm::load [file join [dict get $cell_data folder] $id.csm]]
        set result [dict get $results tables_${cell}_$id]
        set points [expr {2 * [llength [igwave::refine::doubled [dict get $grid slews]]]
            * [llength [igwave::refine::doubled [dict get $grid loads]]]}]
        dict lappend cost tables [Cost $result $points]
        if {![dict get $result ok]} {
            dict set failed $id "integration: [dict get $result reason]"
            continue
        }
        if {[catch {
            set rows [igwave::spice::read_vectors [file join [dict get $cell_data folder] runs $id tables.txt] 5]
            arc_tables $model $rows $grid
        } refined]} {
            dict set failed $id "integration: $refined"
            continue
        }
        set entry [dict create id $id related [dict get $arc related] output [dict get $arc output] \
            when [dict get $arc when] sdf_cond [dict get $arc sdf_cond] sense [dict get $arc sense] \
            slews [dict get $refined slews] loads [dict get $refined loads] \
            added [dict create slews [dict get $refined added_slews] loads [dict get $refined added_loads]]]
        foreach key {cell_rise rise_transition cell_fall fall_transition} {
            dict set entry $key [dict get $refined tables $key]
        }
        lappend arcs $entry
        set pin [dict get $arc related]
        foreach edge {rise fall} {
            set value [expr {[igwave::csm::pin_capacitance $model $edge] * 1e15}]
            if {![dict exists $pin_caps $pin $edge] || $value > [dict get $pin_caps $pin $edge]} {
                dict set pin_caps $pin $edge $value
            }
        }
    }
    set max_capacitance {}
    foreach output [dict get $context outputs] {
        dict set max_capacitance $output [lindex [dict get $grid loads] end]
    }
    return [dict create name $cell area [igwave::kit::cell_area $kit $cell] \
        pg_pins {VDD primary_power VSS primary_ground} \
        inputs [dict get $context inputs] outputs [dict get $context outputs] \
        function [dict get $cell_data functions] capacitance $pin_caps \
        max_capacitance $max_capacitance arcs $arcs failed $failed cost $cost \
        grid $grid]
}

# the whole characterization of a list of cells at one corner
proc igwave::characterize::run {cells args} {
    set options [dict merge {-kit asap7 -corner tt -build build -jobs 0} $args]
    set kit [igwave::kit::open [dict get $options -kit] [dict get $options -corner]]
    set build [dict get $options -build]
    set jobs [igwave::spice::job_count [dict get $options -jobs]]
    set started [clock milliseconds]
    set prepared [models $kit $cells $build $jobs]
    set spice_wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # table integrations of every arc on the same pool
    set runs {}
    dict for {cell cell_data} $prepared {
        set header [dict get $cell_data thresholds]
        set grid [dict get $cell_data grid]
        set failed [expr {[dict exists $cell_data failed] ? [dict get $cell_data failed] : {}}]
        foreach arc [dict get $cell_data arcs] {
            if {![dict exists $failed [dict get $arc id]]} {
                lappend runs [table_run $cell_data $arc $header $grid]
            }
        }
    }
    set tables_started [clock milliseconds]
    set results [igwave::spice::run $runs -jobs $jobs -root [file join $build run] \
        -spiceinit [dict get $kit spiceinit] -label tables]
    set tables_wall [expr {([clock milliseconds] - $tables_started) / 1000.0}]

    set summary {}
    dict for {cell cell_data} $prepared {
        set reference [dict get $cell_data reference]
        set cell_dict [cell_tables $kit $cell_data [dict get $cell_data grid] $results]
        igwave::write_file [file join [dict get $cell_data folder] cell.dict] \
            [dict create reference $reference cell $cell_dict]
        dict set summary $cell [dict get $cell_dict failed]
    }

    # wall time of this characterization, for the cost report
    igwave::write_file [file join $build models [dict get $kit corner] wall.dict] \
        [dict create cells $cells jobs $jobs spice $spice_wall tables $tables_wall \
            total [expr {([clock milliseconds] - $started) / 1000.0}] \
            date [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]]
    return $summary
}

# the library of a corner from the written cell dicts, less the listed arcs
proc igwave::characterize::liberty {cells args} {
    set options [dict merge {-kit asap7 -corner tt -build build -pending signoff/pending -output {}} $args]
    set corner [dict get $options -corner]
    set build [dict get $options -build]
    set output [dict get $options -output]
    if {$output eq ""} {
        set output [file join $build liberty $corner igwave_[dict get $options -kit]_$corner.lib]
    }
    set leave [igwave::pending::left_out [dict get $options -pending] $corner]
    set written {}
    set header {}
    foreach cell $cells {
        if {[dict exists $leave cells $cell]} continue
        set file [file join [cell_folder $build $corner $cell] cell.dict]
        if {![file exists $file]} {
            error "$cell has no characterization at $corner ($file is missing)"
        }
        set channel [open $file r]
        set stored [read $channel]
        close $channel
        set cell_header [igwave::header::read [dict get $stored reference]]
        if {$header eq ""} {
            set header $cell_header
        } else {
            foreach key [dict keys $header] {
                if {$key eq "library"} continue
                if {[dict get $header $key] ne [dict get $cell_header $key]} {
                    error "reference headers differ in $key: [dict get $header $key] and [dict get $cell_header $key]"
                }
            }
        }
        set cell_dict [dict get $stored cell]
        dict for {id reason} [dict get $cell_dict failed] {
            if {![dict exists $leave arcs $cell $id]} {
                error "$cell arc $id failed ($reason) and is not listed in [dict get $options -pending]"
            }
        }
        set kept {}
        foreach arc [dict get $cell_dict arcs] {
            if {![dict exists $leave arcs $cell [dict get $arc id]]} {
                lappend kept $arc
            }
        }
        if {[llength $kept] == 0} {
            error "every arc of $cell is listed in [dict get $options -pending], so the cell is listed\
                whole as cellmodel:liberty:$cell/$corner/present"
        }
        dict set cell_dict arcs $kept
        dict unset cell_dict failed
        lappend written $cell_dict
    }
    if {[llength $written] == 0} {
        error "no cell is left to write"
    }
    file mkdir [file dirname $output]
    igwave::liberty::write $header $written $output -name igwave_[dict get $options -kit]_$corner \
        -generator "generated by bin/igwave-cellmodel liberty from the models of bin/igwave-cellmodel characterize"
    return $output
}
