namespace eval igwave::extract {
    variable settings {
        dc_low -0.15
        dc_high 0.85
        dc_step 0.01
        dc_step3 0.025
        dc_step3_pin_x 0.025
        dc_step4_y 0.05
        dc_slice 4
        dc_options {rshunt=1e10 abstol=1e-11 itl1=100 itl2=200}
        dc_options_float {abstol=1e-11 itl1=100 itl2=200}
        span_margin 0.05
        transient_step 1e-12
        ramp_time 2e-10
        ramp_step 1e-12
        bias_fractions {0.1 0.5 0.9}
        sample_low 0.1
        sample_high 0.9
        samples 33
        floor_farads 5e-17
        floor_fraction 0.01
    }
}

# The context of a cell is a dict: kit, cell, netlist (per-cell file),
# ports (ordered subcircuit ports), inputs, outputs.

proc igwave::extract::grid {low high step} {
    set count [expr {int(round(($high - $low) / $step)) + 1}]
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {double([format %.6f [expr {$low + $i * $step}]])}]
    }
    return $points
}

proc igwave::extract::dc_grid {} {
    variable settings
    return [axis_grid [list [dict get $settings dc_low] [dict get $settings dc_high]] [dict get $settings dc_step]]
}

# span of an axis from the lowest and highest voltage its node reached in
# the transistor runs, widened by the margin and never narrower than the
# default span
proc igwave::extract::span {lowest highest} {
    variable settings
    foreach value [list $lowest $highest] {
        if {![string is double -strict $value]} {
            error "excursion [list $value] is not a voltage"
        }
    }
    if {$lowest > $highest} {
        error "excursion from $lowest V to $highest V is not ascending"
    }
    set margin [dict get $settings span_margin]
    set low [expr {double([format %.6f [expr {$lowest - $margin}]])}]
    set high [expr {double([format %.6f [expr {$highest + $margin}]])}]
    return [list [expr {min([dict get $settings dc_low], $low)}] [expr {max([dict get $settings dc_high], $high)}]]
}

# grid of an axis at a step over a span, on the lattice of the default span
# and widened outward to whole steps
proc igwave::extract::axis_grid {span step} {
    variable settings
    lassign $span low high
    set base [dict get $settings dc_low]
    set top [dict get $settings dc_high]
    if {$low > $base + 1e-9 || $high < $top - 1e-9} {
        error "span $low to $high V is narrower than the default $base to $top V"
    }
    set below [expr {int(ceil(($base - $low) / $step - 1e-6))}]
    set above [expr {int(ceil(($high - $top) / $step - 1e-6))}]
    return [grid [expr {$base - $below * $step}] [expr {$top + $above * $step}] $step]
}

# instance line of the cell, with model nodes on their own nets, side pins
# on the high or low rail and other outputs left open
proc igwave::extract::instance {context arc nets suffix {subcircuit {}}} {
    set connections {}
    foreach port [dict get $context ports] {
        if {[dict exists $nets $port]} {
            lappend connections [dict get $nets $port]
        } elseif {[string toupper $port] eq "VDD"} {
            lappend connections vdd
        } elseif {[string toupper $port] eq "VSS"} {
            lappend connections vss
        } elseif {[dict exists $arc side $port]} {
            lappend connections [expr {[dict get $arc side $port] ? "high" : "low"}]
        } elseif {$port in [dict get $context outputs]} {
            lappend connections open_${port}_$suffix
        } else {
            error "port $port of [dict get $context cell] has no connection in arc [dict get $arc id]"
        }
    }
    if {$subcircuit eq ""} {
        set subcircuit [dict get $context cell]
    }
    return "xdut_$suffix [join $connections] $subcircuit"
}

proc igwave::extract::common_fields {context title} {
    set kit [dict get $context kit]
    return [dict create \
        title $title \
        models [dict get $kit models] \
        netlist [file normalize [dict get $context netlist]] \
        temp [dict get $kit temp] \
        vdd [dict get $kit vdd]]
}

# SPICE node of a model node in the instance of a suffix: a port gets a net
# of its own, an internal net is driven at its forcing sub-node
proc igwave::extract::node_point {name role suffix} {
    if {[string match xdut.* $name]} {
        return xdut_$suffix.[string range $name 5 end]
    }
    return ${role}_$suffix
}

# instance port nets of the model nodes that are ports
proc igwave::extract::port_nets {nodes suffix {roles {}}} {
    set nets {}
    dict for {role name} $nodes {
        if {[llength $roles] && $role ni $roles} continue
        if {![string match xdut.* $name]} {
            dict set nets $name ${role}_$suffix
        }
    }
    return $nets
}

# the DC sweeps of an arc kind: the nodes whose currents each records and
# the model nodes it steps, the fed node last
proc igwave::extract::sweeps {kind} {
    switch -- $kind {
        single {return {out {pin out}}}
        two {return {n {pin n} out {n out}}}
        two3 {return {n {pin n} out {pin n out}}}
        stack {return {{x out} {pin x out}}}
        stack2 {return {{x y out} {pin x y out}}}
    }
    error "arc kind [list $kind] has no current tables"
}

# step of one axis of a sweep: two-axis tables at dc_step; of a table of
# stack nodes, the pin and x at dc_step3_pin_x, a second stack node y at
# dc_step4_y and the output at dc_step3; every axis of another three-axis
# table at dc_step3
proc igwave::extract::sweep_step {axes axis} {
    variable settings
    if {$axis ni $axes} {
        error "axis $axis is not one of the sweep's axes [join $axes {, }]"
    }
    if {[llength $axes] ni {2 3 4}} {
        error "a sweep has 2 to 4 axes, not [llength $axes]"
    }
    if {[llength $axes] == 2} {
        return [dict get $settings dc_step]
    }
    if {$axis eq "y"} {
        return [dict get $settings dc_step4_y]
    }
    if {"x" in $axes && $axis in {pin x}} {
        return [dict get $settings dc_step3_pin_x]
    }
    return [dict get $settings dc_step3]
}

# grid of each axis of a sweep: the default span, or the span of its node
proc igwave::extract::sweep_grids {axes {spans {}}} {
    variable settings
    set grids {}
    foreach axis $axes {
        set step [sweep_step $axes $axis]
        if {[dict exists $spans $axis]} {
            lappend grids [axis_grid [dict get $spans $axis] $step]
        } else {
            lappend grids [axis_grid [list [dict get $settings dc_low] [dict get $settings dc_high]] $step]
        }
    }
    return $grids
}

# sources of a serpentine sweep over the axes: one .dc of vsweep counts
# through every grid point in reflected order, so that each point differs
# from the one before by one step on one axis and starts from its solution.
# A nested .dc starts every row from a fresh operating point, and on FAx1
# those restarts fell back to gmin stepping or a transient operating point.
# Each axis voltage is a function of the sweep count alone, never of another
# solved node, so that it is exact from the second Newton iteration on. A
# digit runs backward while the count of the axes above it is odd.
proc igwave::extract::serpentine_sources {axes grids suffix} {
    if {[llength $grids] != [llength $axes]} {
        error "a serpentine sweep of [llength $axes] axes has [llength $grids] grids"
    }
    set counts {}
    foreach axis $axes grid $grids {
        if {[llength $grid] < 2} {
            error "axis $axis of a serpentine sweep has [llength $grid] points"
        }
        lappend counts [llength $grid]
    }
    set count "(v(sweep_$suffix)+0.5)"
    set lines [list "vsweep sweep_$suffix 0 0"]
    set d 0
    foreach axis $axes grid $grids points $counts {
        set below 1
        foreach inner [lrange $counts [expr {$d + 1}] end] {
            set below [expr {$below * $inner}]
        }
        set above [expr {$below * $points}]
        set low [lindex $grid 0]
        set step [format %.6g [expr {([lindex $grid end] - $low) / ($points - 1)}]]
        set digit "(floor($count/$below) - $points*floor($count/$above))"
        set parity "(floor($count/$above) - 2*floor((floor($count/$above)+0.5)/2))"
        lappend lines "b$axis ${axis}_drive_$suffix 0 V = $low + $step*($digit + $parity*([expr {$points - 1}] - 2*$digit))"
        incr d
    }
    return $lines
}

# DC sweep of the currents into model nodes over the nodes that gate them,
# as one serpentine .dc. Model nodes off the axes are held at 0 V when they
# are inputs and left open otherwise. A cut, where given, runs the sweep on
# one stage alone: its netlist file and subcircuit, the nodes it holds, and
# the other stages' nets that gate it, each a port or a sub-node with the
# voltage it is held at.
proc igwave::extract::dc_run {context arc nodes roles axes dest {spans {}} {cut {}} {slice {}}} {
    set grids [sweep_grids $axes $spans]
    if {[llength $slice]} {
        lassign $slice first last
        set count [llength [lindex $grids 0]]
        if {![string is integer -strict $first] || ![string is integer -strict $last]
                || $first < 0 || $last < $first || $last >= $count} {
            error "slice [list $slice] is not a range of the $count points of axis [lindex $axes 0]"
        }
        lset grids 0 [lrange [lindex $grids 0] $first $last]
    }
    set suffix dc
    set sources [serpentine_sources $axes $grids $suffix]
    set vectors {}
    set forced {}
    foreach axis $axes {
        set point [node_point [dict get $nodes $axis] $axis $suffix]
        lappend sources "v$axis $point ${axis}_drive_$suffix 0"
        lappend vectors v($point)
        lappend forced [dict get $nodes $axis]
    }
    foreach role $roles {
        if {$role ni $axes} {
            error "sweep of [join $axes {, }] records the current of $role, which it does not force"
        }
        lappend vectors i(v$role)
    }
    set held {}
    dict for {other name} $nodes {
        if {$other ni $axes && $name in [dict get $context inputs]} {
            lappend sources "v$other [node_point $name $other $suffix] 0 0"
            lappend held $other
        }
    }
    set nets [port_nets $nodes $suffix [concat $axes $held]]
    set fields [common_fields $context "[dict get $context cell] [dict get $arc id] [join $roles { }]"]
    set subcircuit {}
    if {[llength $cut]} {
        set k 0
        foreach {name volts} [dict get $cut held] {
            if {![string is double -strict $volts]} {
                error "held net $name has no voltage: [list $volts]"
            }
            set role held$k
            lappend sources "v$role [node_point $name $role $suffix] 0 [format %.9g $volts]"
            if {![string match xdut.* $name]} {
                dict set nets $name ${role}_$suffix
            }
            lappend forced $name
            incr k
        }
        set known [lmap node [dict get $cut nodes] {string tolower $node}]
        foreach name $forced {
            if {[string match xdut.* $name] && [string tolower $name] ni $known} {
                error "sub-node $name is not in the netlist of [dict get $cut name]"
            }
        }
        dict set fields netlist [file normalize [dict get $cut file]]
        set subcircuit [dict get $cut name]
    }
    set output dc_[join $roles _][expr {[llength $slice] ? "_[lindex $slice 0]" : ""}].txt
    set rows 1
    foreach grid $grids {
        set rows [expr {$rows * [llength $grid]}]
    }
    dict set fields sources [join $sources \n]
    dict set fields instances [instance $context $arc $nets $suffix $subcircuit]
    dict set fields options [dc_options $axes]
    dict set fields last [expr {$rows - 1}]
    dict set fields output $output
    dict set fields vectors [join $vectors]
    set name dc_[join $roles _]_[dict get $context cell]_[dict get $arc id]
    if {[llength $slice]} {
        append name _[lindex $slice 0]
    }
    return [dict create name $name \
        deck [igwave::spice::render [file join $::igwave::root decks dcsweep.sp] $fields] \
        outputs [list $output [expr {2 * [llength $vectors]}]] \
        rows $rows dest $dest kind dc analyses 1 stage $subcircuit]
}

# table of the current into a model node from the cell, indexed by its axes
# in order, the last axis inner; ngspice gives the current into the positive
# terminal of the forcing source, which is the current the cell delivers
proc igwave::extract::dc_table {file axes {grids {}}} {
    return [dict get [dc_tables $file $axes [lindex $axes end] $grids] [lindex $axes end]]
}

# tables of the currents of each role from one sweep file, in the order the
# sweep recorded them
proc igwave::extract::dc_tables {file axes roles {grids {}}} {
    set dimensions [llength $axes]
    if {$dimensions ni {2 3 4}} {
        error "a current table has 2 to 4 axes, not [llength $axes]"
    }
    if {$grids eq ""} {
        set grids [sweep_grids $axes]
    }
    if {[llength $grids] != $dimensions} {
        error "$file: [llength $grids] grids for the [llength $axes] axes [join $axes {, }]"
    }
    set counts {}
    set lows {}
    set steps {}
    foreach grid $grids {
        lappend counts [llength $grid]
        lappend lows [lindex $grid 0]
        lappend steps [expr {([lindex $grid end] - [lindex $grid 0]) / ([llength $grid] - 1)}]
    }
    set rows [igwave::spice::read_vectors $file [expr {2 * ($dimensions + [llength $roles])}]]
    set expected 1
    foreach count $counts {
        set expected [expr {$expected * $count}]
    }
    if {[llength $rows] != $expected} {
        error "$file: [llength $rows] rows, expected $expected"
    }

    # each row by its voltages, whatever the order of the sweep
    set columns [lrange {1 3 5 7} 0 [expr {$dimensions - 1}]]
    set k 0
    foreach row $rows {
        set index {}
        foreach column $columns grid $grids low $lows step $steps count $counts {
            set value [lindex $row $column]
            set position [expr {int(round(($value - $low) / $step))}]
            if {$position < 0 || $position >= $count || abs($value - [lindex $grid $position]) > 1e-6} {
                set found [join [lmap name $axes column $columns {
                    string cat "$name " [lindex $row $column]}] {, }]
                error "$file: row $k at $found, off the grid of [join $axes {, }] in [format %g $step] V steps"
            }
            lappend index $position
        }
        if {[info exists seen($index)]} {
            set found [join [lmap name $axes grid $grids position $index {
                string cat "$name " [lindex $grid $position]}] {, }]
            error "$file: row $k repeats the point at $found"
        }
        set seen($index) $k
        incr k
    }

    # nested lists, the first axis outer
    set tables {}
    set r 0
    foreach role $roles {
        set column [expr {2 * ($dimensions + $r) + 1}]
        dict set tables $role [dict create axes $axes grids $grids \
            values [Nested $rows seen $column $counts {}]]
        incr r
    }
    return $tables
}

# values of one column nested by the axes' counts, the first axis outer,
# from the rows found by their index lists in the array named by seen
proc igwave::extract::Nested {rows seen column counts prefix} {
    upvar 1 $seen found
    set inner [lrange $counts 1 end]
    set values {}
    for {set i 0} {$i < [lindex $counts 0]} {incr i} {
        set index [concat $prefix $i]
        if {[llength $inner]} {
            lappend values [Nested $rows found $column $inner $index]
        } else {
            lappend values [lindex $rows $found($index) $column]
        }
    }
    return $values
}

# Options of a sweep deck. The shunt of 100 pS to ground on every node
# keeps the sweeps of the one-node models free of singular-matrix warnings
# at drains held off, but it sets the level of a net that only leakage
# holds. A second stack node is such a net (MAJIxp5 B_Y_Al_Ch net 10 sits
# at 0.671 V before the edge, and with the shunt its table put it 0.575 V
# lower and drove the model off its grid), so its sweep has no shunt.
proc igwave::extract::dc_options {axes} {
    variable settings
    if {"y" in $axes} {
        return [dict get $settings dc_options_float]
    }
    return [dict get $settings dc_options]
}

# the tables of the slices of a sweep joined along their first axis, each
# slice a dict of role -> table as dc_tables returns it, in axis order
proc igwave::extract::join_slices {slices} {
    if {![llength $slices]} {
        error "no slices to join"
    }
    set joined [lindex $slices 0]
    foreach slice [lrange $slices 1 end] {
        if {[lsort [dict keys $slice]] ne [lsort [dict keys $joined]]} {
            error "slices hold the tables of [join [dict keys $joined] {, }] and of [join [dict keys $slice] {, }]"
        }
        dict for {role table} $slice {
            set base [dict get $joined $role]
            if {[dict get $table axes] ne [dict get $base axes]
                    || [lrange [dict get $table grids] 1 end] ne [lrange [dict get $base grids] 1 end]} {
                error "slice of $role is not on the grid of the slices before it"
            }
            set first [lindex [dict get $base grids] 0]
            set next [lindex [dict get $table grids] 0]
            if {!([lindex $next 0] > [lindex $first end])} {
                error "slice of $role starts at [lindex $next 0] V, not past [lindex $first end] V"
            }
            set grids [dict get $base grids]
            lset grids 0 [concat $first $next]
            dict set base grids $grids
            dict set base values [concat [dict get $base values] [dict get $table values]]
            dict set joined $role $base
        }
    }
    return $joined
}

# Largest difference of a current table from a reference table of the same
# axes and grids, as a share of the reference's local current or of the
# floor, whichever is larger; of equal shares the first point is kept.
# Returns the share, the axis voltages of its point and both currents.
proc igwave::extract::table_difference {reference table floor} {
    if {![string is double -strict $floor] || $floor <= 0} {
        error "floor [list $floor] is not a positive current"
    }
    foreach key {axes grids values} {
        foreach which {reference table} {
            if {![dict exists [set $which] $key]} {
                error "$which table has no $key"
            }
        }
    }
    set axes [dict get $reference axes]
    if {[dict get $table axes] ne $axes} {
        error "tables of axes [join $axes {, }] and [join [dict get $table axes] {, }] differ"
    }
    set grids [dict get $reference grids]
    foreach axis $axes grid $grids other [dict get $table grids] {
        if {[llength $grid] != [llength $other]} {
            error "axis $axis has [llength $grid] points in the reference and [llength $other] in the table"
        }
        foreach a $grid b $other {
            if {abs($a - $b) > 1e-9} {
                error "axis $axis is at $a V in the reference and $b V in the table"
            }
        }
    }

    set counts [lmap grid $grids {llength $grid}]
    set worst [dict create share -1.0]
    set total 1
    foreach count $counts {
        set total [expr {$total * $count}]
    }
    for {set k 0} {$k < $total} {incr k} {
        set index {}
        set rest $k
        foreach count [lreverse $counts] {
            set index [linsert $index 0 [expr {$rest % $count}]]
            set rest [expr {$rest / $count}]
        }
        set expected [lindex [dict get $reference values] {*}$index]
        set found [lindex [dict get $table values] {*}$index]
        foreach value [list $expected $found] {
            if {![string is double -strict $value]} {
                error "table value [list $value] at [join $index {, }] is not a current"
            }
        }
        set share [expr {abs($found - $expected) / max(abs($expected), $floor)}]
        if {$share > [dict get $worst share]} {
            set point [lmap grid $grids position $index {lindex $grid $position}]
            set worst [dict create share $share point $point reference $expected table $found]
        }
    }
    return $worst
}

# Triangle ramp of each model node in turn, or of the ramped ones, the
# others held at each bias. Nodes of the cell that are not given are free.
# The charge rule ramps each stack net in a deck of its own: with one
# instance of FAx1 B_SN_Al_CIl that needs 10 s alone where the others take
# 0.4 s, the 21 instances of all its nets in one deck took over 4 minutes.
proc igwave::extract::cap_run {context arc nodes dest {ramped_roles {}}} {
    variable settings
    set kit [dict get $context kit]
    set vdd [dict get $kit vdd]
    set ramp [dict get $settings ramp_time]
    set sources {}
    set instances {}
    set vectors {}
    set columns 0
    if {![llength $ramped_roles]} {
        set ramped_roles [dict keys $nodes]
    }
    foreach ramped $ramped_roles {
        if {![dict exists $nodes $ramped]} {
            error "ramped node $ramped is not a node of the arc"
        }
        set b 0
        foreach fraction [dict get $settings bias_fractions] {
            set suffix ${ramped}_$b
            set point [node_point [dict get $nodes $ramped] $ramped $suffix]
            lappend sources [format "vramp_%s %s 0 pwl(0 0 %g %g %g 0)" \
                $suffix $point $ramp $vdd [expr {2 * $ramp}]]
            lappend vectors v($point) i(vramp_$suffix)
            incr columns 4
            dict for {role name} $nodes {
                if {$role ne $ramped} {
                    lappend sources [format "vhold_%s_%s %s 0 %g" \
                        $role $suffix [node_point $name $role $suffix] [expr {$fraction * $vdd}]]
                    lappend vectors i(vhold_${role}_$suffix)
                    incr columns 2
                }
            }
            lappend instances [instance $context $arc [port_nets $nodes $suffix] $suffix]
            incr b
        }
    }
    set name cap_[dict get $context cell]_[dict get $arc id]
    if {$ramped_roles ne [dict keys $nodes]} {
        set name cap_[join $ramped_roles _]_[dict get $context cell]_[dict get $arc id]
    }
    set fields [common_fields $context "[dict get $context cell] [dict get $arc id]"]
    dict set fields sources [join $sources \n]
    dict set fields instances [join $instances \n]
    dict set fields step [dict get $settings ramp_step]
    dict set fields stop [expr {2 * $ramp}]
    dict set fields output cap.txt
    dict set fields vectors [join $vectors]
    return [dict create name $name \
        deck [igwave::spice::render [file join $::igwave::root decks capramp.sp] $fields] \
        outputs [list cap.txt $columns] rows [expr {int(round(2 * $ramp / [dict get $settings ramp_step]))}] \
        dest $dest kind cap]
}

# value of column at a time, by linear interpolation on the time column
proc igwave::extract::at_time {times values time} {
    lassign [igwave::interp::locate $times $time] i u
    return [expr {(1 - $u) * [lindex $values $i] + $u * [lindex $values [expr {$i + 1}]]}]
}

# Up and down difference: at the same voltage the DC current is the same on
# both halves of the ramp, so it cancels. The ramped source reads the total
# (i_down - i_up) / (2 dV/dt); a held source reads its coupling as
# (i_up - i_down) / (2 dV/dt). The reading is the mean over the sample
# levels of the ramp.
proc igwave::extract::difference {times ramp currents vdd sense} {
    return [mean [level_readings $times $ramp $currents $vdd $sense]]
}

# the sample levels of the ramp, in volts: samples from sample_low to
# sample_high of VDD
proc igwave::extract::sample_levels {vdd} {
    variable settings
    set low [dict get $settings sample_low]
    set high [dict get $settings sample_high]
    set count [dict get $settings samples]
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        lappend levels [expr {$vdd * ($low + ($high - $low) * $k / double($count - 1))}]
    }
    return $levels
}

# the up and down difference at each sample level of the ramp
proc igwave::extract::level_readings {times ramp currents vdd sense} {
    variable settings
    set ramp_time [dict get $settings ramp_time]
    set slope [expr {$vdd / $ramp_time}]
    set readings {}
    foreach level [sample_levels $vdd] {
        set up [expr {$level / $slope}]
        set down [expr {2 * $ramp_time - $level / $slope}]
        set check [expr {abs([at_time $times $ramp $up] - $level) + abs([at_time $times $ramp $down] - $level)}]
        if {$check > 1e-3 * $vdd} {
            error "ramp does not reach [format %.3f $level] V at the expected times"
        }
        set i_up [at_time $times $currents $up]
        set i_down [at_time $times $currents $down]
        if {$sense eq "ramped"} {
            lappend readings [expr {($i_down - $i_up) / (2 * $slope)}]
        } else {
            lappend readings [expr {($i_up - $i_down) / (2 * $slope)}]
        }
    }
    return $readings
}

proc igwave::extract::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# per-bias readings of node totals and couplings from the ramp run
proc igwave::extract::cap_readings {file nodes vdd {ramped_roles {}}} {
    variable settings
    set roles [dict keys $nodes]
    if {![llength $ramped_roles]} {
        set ramped_roles $roles
    }
    set biases [llength [dict get $settings bias_fractions]]
    set columns 0
    foreach ramped $ramped_roles {
        incr columns [expr {4 + 2 * ([llength $roles] - 1)}]
    }
    set rows [igwave::spice::read_vectors $file [expr {$columns * $biases}]]
    set times {}
    foreach row $rows {
        lappend times [lindex $row 0]
    }
    set total {}
    set profile {}
    set coupling {}
    set column 0
    foreach ramped $ramped_roles {
        for {set b 0} {$b < $biases} {incr b} {
            set ramp {}
            set current {}
            foreach row $rows {
                lappend ramp [lindex $row [expr {$column + 1}]]
                lappend current [lindex $row [expr {$column + 3}]]
            }
            set levels [level_readings $times $ramp $current $vdd ramped]
            dict lappend total $ramped [mean $levels]
            dict lappend profile $ramped $levels
            set held_column [expr {$column + 4}]
            foreach role $roles {
                if {$role eq $ramped} continue
                set held {}
                foreach row $rows {
                    lappend held [lindex $row [expr {$held_column + 1}]]
                }
                dict lappend coupling [list $ramped $role] [difference $times $ramp $held $vdd held]
                incr held_column 2
            }
            set column $held_column
        }
    }
    return [dict create total $total coupling $coupling profile $profile]
}

# The total capacitance of a node as a table over the voltage of the gate
# of its stage and its own voltage: a row for each bias of the held nodes,
# at which the gate was held, and the reading at each sample level of the
# node's ramp
proc igwave::extract::total_table {readings role gate vdd} {
    variable settings
    if {![dict exists $readings profile $role]} {
        error "the ramp readings hold no levels of node $role"
    }
    set rows [dict get $readings profile $role]
    set biases [dict get $settings bias_fractions]
    if {[llength $rows] != [llength $biases]} {
        error "node $role has [llength $rows] rows of levels, one for each of the [llength $biases] biases is needed"
    }
    set levels [sample_levels $vdd]
    set b 0
    foreach row $rows {
        if {[llength $row] != [llength $levels]} {
            error "node $role has [llength $row] readings at bias $b, one for each of the [llength $levels] levels is needed"
        }
        set k 0
        foreach value $row {
            set where [format "at %.3f V with the gate at %.3f V" [lindex $levels $k] [expr {[lindex $biases $b] * $vdd}]]
            if {![string is double -strict $value] || [catch {expr {double($value) > 0}} positive]} {
                error "node $role reads [list $value] as a total capacitance $where, not a number"
            }
            if {!$positive} {
                error "node $role reads a total capacitance of [format %.4g [expr {$value * 1e15}]] fF $where"
            }
            incr k
        }
        incr b
    }
    return [dict create axes [list $gate $role] \
        grids [list [lmap fraction $biases {expr {$fraction * $vdd}}] $levels] values $rows]
}

# constant capacitances of an arc model from the ramp readings: the total
# of each node, and each coupling in the direction it was read, the current
# into the held node per volt a second of the ramped one. The two readings
# of a pair differ where the channel charge of a stage moves with its gate
# (BUFx8 n to Y reads about 2.3 fF from the n ramp, 1.2 fF from the Y ramp),
# so both are kept and the model uses each where it applies. A pair whose
# readings are both under the floor is written as zero.
proc igwave::extract::capacitances {readings} {
    variable settings
    set totals {}
    set spread {}
    dict for {role values} [dict get $readings total] {
        set value [mean $values]
        if {$value <= 0} {
            error "node $role reads a total capacitance of [format %.4g [expr {$value * 1e15}]] fF"
        }
        dict set totals $role $value
        dict set spread $role $values
    }
    set means {}
    dict for {pair values} [dict get $readings coupling] {
        lassign $pair ramped held
        foreach role $pair {
            if {![dict exists $totals $role]} {
                error "coupling $ramped to $held names node $role, which has no total"
            }
        }
        dict set spread $pair $values
        dict set means $pair [mean $values]
    }

    # a small reading is kept where the other reading of its pair shows
    # real capacitance, unless it is negative. A negative reading into the
    # pin is zero at any size: it enters only the pin capacitance, and on
    # FAx1 CI_CON_Al_Bh, where the open SN output moves against CON, keeping
    # it put the pin capacitance 5 to 6% under the charge of a direct run.
    # A pair of other nodes that reads negative both ways is the
    # transcapacitance of a channel between them (FAx1 CI_SN_Al_Bl, x and
    # SN at 90% of VDD with the pin held high), and is kept.
    set couplings {}
    dict for {pair value} $means {
        lassign $pair ramped held
        set floor [expr {max([dict get $settings floor_farads],
            [dict get $settings floor_fraction] * min([dict get $totals $ramped], [dict get $totals $held]))}]
        set reverse [list $held $ramped]
        set paired [expr {[dict exists $means $reverse] && abs([dict get $means $reverse]) >= $floor}]
        set channel [expr {$value < 0 && "pin" ni $pair && [dict exists $means $reverse]
            && [dict get $means $reverse] < 0}]
        if {(abs($value) < $floor && ($value < 0 || !$paired)) || ($value < 0 && $held eq "pin")} {
            set value 0.0
        } elseif {$value < 0 && !$channel} {
            error "coupling $ramped to $held reads [format %.4g [expr {$value * 1e15}]] fF, below zero and above the floor"
        }
        dict set couplings $pair $value
    }
    return [dict create total $totals coupling $couplings spread $spread]
}

# direct transistor transient of one arc edge: a ramp at the pin and a
# capacitor at the output and on every other output of the cell, as the
# kit's tables were made; probes are sub-nodes of the cell whose voltages
# are recorded after the pin and the output, and held are sources that hold
# sub-nodes to waveforms, {sub-node pwl-text} pairs
proc igwave::extract::transient_run {context arc thresholds pin_edge slew load name dest {probes {}} {held {}}} {
    variable settings
    set kit [dict get $context kit]
    set vdd [dict get $kit vdd]
    set pin [dict get $arc related]
    set out [dict get $arc output]
    set duration [igwave::waveform::ramp_duration $slew $thresholds $pin_edge]
    if {$pin_edge eq "rise"} {
        set waveform [igwave::waveform::ramp 1e-12 $duration 0.0 $vdd]
    } else {
        set waveform [igwave::waveform::ramp 1e-12 $duration $vdd 0.0]
    }
    # the stop lies half a step off the step grid. Near a multiple of the
    # step ngspice ended some runs with a step too small at the stop time,
    # as BUFx8 at 5 ps and 5.76 fF with a 0.1 ps step and at 280 ps and
    # 276.48 fF with a 1 ps step, and half a step off it ended every run
    # tried so.
    set step [dict get $settings transient_step]
    set stop [expr {(ceil((2 * $duration + 1e-10 + 4e-11 * $load * 1e15) / $step - 1e-6) + 0.5) * $step}]
    set loads [list [format "cload out 0 %g" $load]]
    foreach other [dict get $context outputs] {
        if {$other ne $out} {
            lappend loads [format "cload_%s open_%s_tran 0 %g" $other $other $load]
        }
    }
    set vectors [list v(pin) v(out)]
    foreach probe $probes {
        if {![string match xdut.* $probe]} {
            error "probe $probe is not a sub-node of the cell"
        }
        lappend vectors v([node_point $probe probe tran])
    }
    set sources [list "vpin pin 0 [igwave::waveform::pwl $waveform]"]
    set k 0
    foreach {node text} $held {
        if {![string match xdut.* $node]} {
            error "held node $node is not a sub-node of the cell"
        }
        lappend sources "vheld$k [node_point $node held tran] 0 $text"
        incr k
    }
    set fields [common_fields $context "[dict get $context cell] [dict get $arc id] $pin_edge"]
    dict set fields sources [join $sources \n]
    dict set fields instances [instance $context $arc [dict create $pin pin $out out] tran]
    dict set fields load [join $loads \n]
    dict set fields step $step
    dict set fields stop [format %.12g $stop]
    dict set fields output tran.txt
    dict set fields vectors [join $vectors]
    return [dict create name $name \
        deck [igwave::spice::render [file join $::igwave::root decks transient.sp] $fields] \
        outputs [list tran.txt [expr {2 * [llength $vectors]}]] rows 10 dest $dest]
}

# Direct transient of the cell under any input and load. The input is a dict
# of a waveform and its network: kind ideal drives the pin, kind rc drives
# net source through r1, c1 to ground and r2 into the pin, with extra farads
# at the pin where given. The load is a dict of igwave::load. The wrdata
# columns are v(pin), v(out) and, with an rc network, v(source). A context
# whose netlist is a playback deck names its subcircuit.
proc igwave::extract::stimulus_run {context arc pin_edge input load name dest {subcircuit {}}} {
    variable settings
    set pin [dict get $arc related]
    set out [dict get $arc output]
    set waveform [dict get $input waveform]
    set network [dict get $input network]
    igwave::load::check $load
    set farads [igwave::load::total $load]

    set step [dict get $settings transient_step]
    set settle [igwave::load::elmore $load]
    set sources {}
    set vectors [list v(pin) v(out)]
    switch -- [dict get $network kind] {
        ideal {
            lappend sources "vpin pin 0 [dict get $waveform spice]"
        }
        rc {
            lappend sources "vsource source 0 [dict get $waveform spice]" \
                [format "rinput1 source input %.6g" [dict get $network r1]] \
                [format "cinput input 0 %.6g" [dict get $network c1]] \
                [format "rinput2 input pin %.6g" [dict get $network r2]]
            if {[dict exists $network extra] && [dict get $network extra] != 0} {
                lappend sources [format "cextra pin 0 %.6g" [dict get $network extra]]
            }
            # Gmin stepping alone failed the first operating point of FAx1
            # CI_SN_Al_Bh with 0.37 fF added at the pin behind 30 kohm, and
            # found it with the network's nodes set at the source's level.
            set level [format %.6g [dict get $waveform from]]
            lappend sources ".nodeset v(input)=$level v(pin)=$level"
            lappend vectors v(source)
            set settle [expr {$settle + [dict get $network r1] * ([dict get $network c1] + 1e-15)
                + [dict get $network r2] * 1e-15}]
        }
        default {
            error "input network kind [dict get $network kind]"
        }
    }
    # the stop lies half a step off the step grid, as in transient_run
    set span [expr {2 * [dict get $waveform end] + 1e-10 + 4e-11 * $farads * 1e15 + 5 * $settle}]
    set stop [expr {(ceil($span / $step - 1e-6) + 0.5) * $step}]

    set loads [split [igwave::load::spice_lines $load] \n]
    foreach other [dict get $context outputs] {
        if {$other ne $out} {
            lappend loads [format "cload_%s open_%s_tran 0 %g" $other $other $farads]
        }
    }
    set fields [common_fields $context "[dict get $context cell] [dict get $arc id] $pin_edge $name"]
    dict set fields sources [join $sources \n]
    dict set fields instances [instance $context $arc [dict create $pin pin $out out] tran $subcircuit]
    dict set fields load [join $loads \n]
    dict set fields step $step
    dict set fields stop [format %.12g $stop]
    dict set fields output tran.txt
    dict set fields vectors [join $vectors]
    return [dict create name $name \
        deck [igwave::spice::render [file join $::igwave::root decks transient.sp] $fields] \
        outputs [list tran.txt [expr {2 * [llength $vectors]}]] rows 10 dest $dest]
}
