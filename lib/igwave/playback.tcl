namespace eval igwave::playback {
    # hat skirt past the grid ends (V), least coupling difference that gets
    # a correction source (F), deck line width
    variable skirt 1e-6
    variable least_difference 1e-18
    variable width 100
    # distance past the ends of a capacitance table's grid (V) at which an
    # added point repeats the end value, so that the table holds flat
    variable reach 10.0
}

proc igwave::playback::subcircuit_name {model} {
    return [dict get $model cell]__[dict get $model arc id]
}

proc igwave::playback::Number {value} {
    return [format %.9g $value]
}

proc igwave::playback::Check_grid {grid} {
    if {[llength $grid] < 2} {
        error "grid has [llength $grid] points, at least 2 are needed"
    }
    set previous {}
    set k 0
    foreach point $grid {
        if {![string is double -strict $point]} {
            error "grid point $k is not a number: [list $point]"
        }
        if {$previous ne "" && !($point > $previous)} {
            error "grid is not ascending at point $k ($previous, then $point)"
        }
        set previous $point
        incr k
    }
}

# The x y pairs of the hat of grid line index. With ends zero every hat is
# flat at zero past its neighbours, because ngspice extrapolates pwl()
# along its end segments, and the first and last lines fall to zero within
# the skirt outside the grid. With ends linear the hats of the two end
# lines on each side follow the end interval past the grid, as
# igwave::interp extrapolates, and the others are as with ends zero.
proc igwave::playback::hat_pwl {grid index {ends zero}} {
    variable skirt
    Check_grid $grid
    if {$ends ni {zero linear}} {
        error "hat ends are zero or linear, got [list $ends]"
    }
    set last [expr {[llength $grid] - 1}]
    if {![string is integer -strict $index] || $index < 0 || $index > $last} {
        error "grid line [list $index] is not one of 0 to $last"
    }
    set here [lindex $grid $index]
    set left [expr {$index == 0 ? $here - $skirt : [lindex $grid $index-1]}]
    set right [expr {$index == $last ? $here + $skirt : [lindex $grid $index+1]}]
    set points {}
    if {$ends eq "zero" || $index > 1} {
        lappend points [expr {$left - $skirt}] 0 $left 0
    } elseif {$index == 1} {
        lappend points $left 0
    }
    lappend points $here 1
    if {$ends eq "zero" || $index < $last - 1} {
        lappend points $right 0 [expr {$right + $skirt}] 0
    } elseif {$index == $last - 1} {
        lappend points $right 0
    }
    set formatted {}
    foreach {x y} $points {
        set x [Number $x]
        if {[llength $formatted] && !($x > [lindex $formatted end-1])} {
            error "hat of grid line $index: points [lindex $formatted end-1] and $x are not apart in %.9g"
        }
        lappend formatted $x $y
    }
    return $formatted
}

# The model with the first count axes of its three- and four-axis tables
# cut to the grid points a multiple of step from the axis' first point, and
# its last. The last axis of a table is never cut, so a table of count axes
# or fewer is left as it is, as is every two-axis table.
proc igwave::playback::thin {model step {count 1}} {
    if {![string is double -strict $step] || $step <= 0} {
        error "thinning step [list $step] is not a positive number"
    }
    if {$count ni {1 2 3}} {
        error "thinning axis count [list $count] is not 1, 2 or 3"
    }
    set tables [dict get $model tables]
    dict for {role table} $tables {
        set axis_count [llength [dict get $table axes]]
        if {$axis_count < 3 || $axis_count <= $count} continue
        for {set axis 0} {$axis < $count} {incr axis} {
            set grid [lindex [dict get $table grids] $axis]
            set first [lindex $grid 0]
            set last [expr {[llength $grid] - 1}]
            set kept {}
            set k 0
            foreach point $grid {
                set multiple [expr {($point - $first) / $step}]
                if {abs($multiple - round($multiple)) < 1e-6 || $k == $last} {
                    lappend kept $k
                }
                incr k
            }
            set grids [dict get $table grids]
            lset grids $axis [lmap k $kept {lindex $grid $k}]
            dict set table grids $grids
            dict set table values [Cut [dict get $table values] $axis $kept]
        }
        dict set tables $role $table
    }
    dict set model tables $tables
    return $model
}

# nested values with only the kept indices of the axis at depth
proc igwave::playback::Cut {values depth kept} {
    if {$depth == 0} {
        return [lmap k $kept {lindex $values $k}]
    }
    lmap part $values {Cut $part [expr {$depth - 1}] $kept}
}

# Deck node of each model role: a port by its own name or by the arc's
# stage net at the same place, else an internal node named by the role.
# An internal node whose role is also a port's name (y against the output
# Y) is named node_ROLE instead, because ngspice reads node names without
# case and would join the two.
proc igwave::playback::Node_names {model ports where} {
    set roles [dict keys [dict get $model nodes]]
    set at [lsearch -exact $roles out]
    if {[lindex $roles 0] ne "pin" || $at < 0 || [lrange $roles $at+1 end] ni {{} o} || "o" in [lrange $roles 0 $at]} {
        error "$where: model nodes run [join $roles {, }], not from pin to out and the other output o"
    }
    set nets {}
    if {[dict exists $model arc stage nodes]} {
        set nets [dict get $model arc stage nodes]
    }
    set names {}
    set k 0
    foreach role $roles {
        set node [dict get $model nodes $role]
        if {$node in $ports} {
            dict set names $role $node
        } elseif {$role ni {pin out o} && [llength $nets] == [llength $roles] && [lindex $nets $k] in $ports} {
            dict set names $role [lindex $nets $k]
        } elseif {$role ni {pin out} && [string match xdut.* $node]} {
            set name $role
            if {[Is_port $name $ports]} {
                set name node_$role
            }
            if {[Is_port $name $ports]} {
                error "$where: internal node $role has the name of a port, as has $name"
            }
            dict set names $role $name
        } else {
            error "$where: model node $role ($node) is not a port of [dict get $model cell] ([join $ports { }])"
        }
        if {[llength [lsearch -all -exact [dict values $names] [dict get $names $role]]] > 1} {
            error "$where: model nodes meet at [dict get $names $role]"
        }
        incr k
    }
    return $names
}

proc igwave::playback::Is_port {name ports} {
    foreach port $ports {
        if {[string equal -nocase $port $name]} {
            return 1
        }
    }
    return 0
}

proc igwave::playback::Supply {ports name where} {
    foreach port $ports {
        if {[string equal -nocase $port $name]} {
            return $port
        }
    }
    error "$where: the ports ([join $ports { }]) hold no $name"
}

# lines of text at most width wide from pieces, each continuation line
# starting with +
proc igwave::playback::Wrap {head pieces} {
    variable width
    set lines {}
    set line $head
    foreach piece $pieces {
        if {[string length $line] + [string length $piece] > $width && [string length $line] > 2} {
            lappend lines $line
            set line "+ "
        }
        append line $piece
    }
    lappend lines $line
    return $lines
}

proc igwave::playback::Check_table {role table roles where} {
    foreach key {axes grids values} {
        if {![dict exists $table $key]} {
            error "$where: table $role has no $key"
        }
    }
    set axes [dict get $table axes]
    set grids [dict get $table grids]
    if {[llength $axes] ni {2 3 4}} {
        error "$where: table $role has [llength $axes] axes, 2 to 4 are written"
    }
    if {$role ni $roles} {
        error "$where: table $role is not at a model node"
    }
    if {[llength $grids] != [llength $axes]} {
        error "$where: table $role has [llength $axes] axes and [llength $grids] grids"
    }
    foreach axis $axes grid $grids {
        if {$axis ni $roles} {
            error "$where: table $role has axis $axis, which is not a model node"
        }
        if {[catch {Check_grid $grid} message]} {
            error "$where: table $role axis $axis: $message"
        }
    }
    set values [dict get $table values]
    set shape [lmap grid $grids {llength $grid}]
    if {![Shaped $values $shape]} {
        error "$where: table $role values are not [join $shape x] numbers"
    }
}

proc igwave::playback::Shaped {values shape} {
    if {[llength $values] != [lindex $shape 0]} {
        return 0
    }
    if {[llength $shape] == 1} {
        foreach value $values {
            if {![string is double -strict $value]} {
                return 0
            }
        }
        return 1
    }
    foreach row $values {
        if {![Shaped $row [lrange $shape 1 end]]} {
            return 0
        }
    }
    return 1
}

# pieces of the pwl() over the last axis through one line of values
proc igwave::playback::Line_pieces {voltage grid values} {
    set pieces [list "pwl($voltage,"]
    set count [llength $grid]
    set k 0
    foreach point $grid value $values {
        incr k
        lappend pieces "[Number $point],[Number $value][expr {$k < $count ? "," : ")"}]"
    }
    return $pieces
}

proc igwave::playback::Hat_pieces {voltage grid ends} {
    set pieces {}
    for {set index 0} {$index < [llength $grid]} {incr index} {
        lappend pieces "pwl($voltage,[join [hat_pwl $grid $index $ends] ,])*"
    }
    return $pieces
}

# The B-source of one current table: a sum over the grid lines of every
# axis but the last of the product of their hats times a pwl() over the
# last axis. Lines whose values are all zero add nothing and are left out.
proc igwave::playback::Table_lines {role table names ground ends} {
    set axes [dict get $table axes]
    set grids [dict get $table grids]
    set voltages [lmap axis $axes {format "v(%s,%s)" [dict get $names $axis] $ground}]
    set hats [lmap voltage [lrange $voltages 0 end-1] grid [lrange $grids 0 end-1] {
        Hat_pieces $voltage $grid $ends
    }]
    set terms [Terms $hats [dict get $table values] [lindex $voltages end] [lindex $grids end]]

    set pieces 0
    if {[llength $terms]} {
        set pieces [lindex $terms 0]
        foreach term [lrange $terms 1 end] {
            lappend pieces " +" {*}$term
        }
    }
    set node [dict get $names $role]
    set lines [list "* current into $node over [join [lmap axis $axes {dict get $names $axis}] {, }]"]
    lappend lines {*}[Wrap "b$role $ground $node I=" $pieces]
    return $lines
}

# the terms of the nonzero lines of values, each its hats of the outer axes
# and the pieces of its pwl() over the last
proc igwave::playback::Terms {hats values voltage grid} {
    if {![llength $hats]} {
        if {[Zero $values]} {
            return {}
        }
        return [list [Line_pieces $voltage $grid $values]]
    }
    set terms {}
    foreach hat [lindex $hats 0] part $values {
        foreach term [Terms [lrange $hats 1 end] $part $voltage $grid] {
            lappend terms [list $hat {*}$term]
        }
    }
    return $terms
}

proc igwave::playback::Zero {values} {
    foreach value $values {
        if {$value != 0} {
            return 0
        }
    }
    return 1
}

# Capacitor lines. A coupling read both ways becomes one C element, valued
# by the reading into the node the option plain names (later or earlier in
# the model's node order), and a source of the difference times the other
# node's slope into the first node, so each node holds the charge that
# igwave::csm::circuit stamps. What is left of a node's total goes to ground.
proc igwave::playback::Capacitor_lines {model names ground plain where} {
    variable least_difference
    set roles [dict keys [dict get $model nodes]]
    foreach key {total coupling} {
        if {![dict exists $model caps $key]} {
            error "$where: caps hold no $key"
        }
    }
    set coupling [dict get $model caps coupling]
    set remaining {}
    foreach role $roles {
        if {![dict exists $model caps total $role]} {
            error "$where: caps hold no total of $role"
        }
        dict set remaining $role [dict get $model caps total $role]
    }
    dict for {pair value} $coupling {
        if {[llength $pair] != 2 || [lindex $pair 0] ni $roles || [lindex $pair 1] ni $roles
                || ![string is double -strict $value]} {
            error "$where: coupling [list $pair] [list $value] is not between two model nodes"
        }
    }

    set lines {}
    set count [llength $roles]
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set earlier [lindex $roles $a]
            set later [lindex $roles $b]
            set into_later 0.0
            set into_earlier 0.0
            if {[dict exists $coupling [list $earlier $later]]} {
                set into_later [dict get $coupling [list $earlier $later]]
            }
            if {[dict exists $coupling [list $later $earlier]]} {
                set into_earlier [dict get $coupling [list $later $earlier]]
            }
            if {$plain eq "later"} {
                set value $into_later
                set corrected $earlier
                set other $later
                set difference [expr {$into_earlier - $into_later}]
            } else {
                set value $into_earlier
                set corrected $later
                set other $earlier
                set difference [expr {$into_later - $into_earlier}]
            }
            if {$value != 0} {
                lappend lines "c${earlier}_$later [dict get $names $earlier] [dict get $names $later] [Number $value]"
                dict set remaining $earlier [expr {[dict get $remaining $earlier] - $value}]
                dict set remaining $later [expr {[dict get $remaining $later] - $value}]
            }
            if {abs($difference) > $least_difference} {
                lappend lines [format "b%s_%s %s %s I=%s*ddt(v(%s,%s))" $corrected $other $ground \
                    [dict get $names $corrected] [Number $difference] [dict get $names $other] $ground]
            }
        }
    }
    set tables [expr {[dict exists $model caps table] ? [dict get $model caps table] : {}}]
    dict for {role table} $tables {
        if {$role ni $roles} {
            error "$where: capacitance table of $role, which is not a model node"
        }
    }
    foreach role $roles {
        set left [dict get $remaining $role]
        if {$left < 0} {
            error [format "%s: ground capacitance of %s (%s) is negative: total %.4g fF less coupling capacitors %.4g fF leaves %.4g fF" \
                $where $role [dict get $names $role] [expr {[dict get $model caps total $role] * 1e15}] \
                [expr {([dict get $model caps total $role] - $left) * 1e15}] [expr {$left * 1e15}]]
        }
        if {$left > 0} {
            lappend lines "c$role [dict get $names $role] $ground [Number $left]"
        }
        if {[dict exists $tables $role]} {
            lappend lines {*}[Capacitance_lines $role [dict get $tables $role] [dict get $model caps total $role] \
                $names $ground $where]
        }
    }
    return $lines
}

# The B-source of a node's capacitance table: the table less the constant
# total that the capacitors of the node already place, times the node's
# slope, drawn from the node, as igwave::integrate adds it to the constant.
# The capacitors are integrated by ngspice's own method and ddt() by a
# difference over the last step. At the 1 ps step of the runs, FAx1
# CI_CON_Al_Bh at 280 ps and 0.9 fF came 0.37 ps before the integrator
# with the whole table in the source (0.04 ps at a 0.1 ps step), and
# 0.10 ps after it with the table less the constant. The table is held
# flat past its ends by a point at reach beyond each end that repeats the
# end value, as igwave::interp::bilinear_flat holds it.
proc igwave::playback::Capacitance_lines {role table constant names ground where} {
    variable reach
    foreach key {axes grids values} {
        if {![dict exists $table $key]} {
            error "$where: capacitance table of $role has no $key"
        }
    }
    lassign [dict get $table axes] gate node
    if {$node ne $role || ![dict exists $names $gate]} {
        error "$where: capacitance table of $role over [join [dict get $table axes] {, }] is not over a gate and its own node"
    }
    lassign [dict get $table grids] gate_grid node_grid
    set values [dict get $table values]
    Check_grid $gate_grid
    Check_grid $node_grid
    if {[llength $values] != [llength $gate_grid]} {
        error "$where: capacitance table of $role has [llength $values] rows for [llength $gate_grid] gate points"
    }
    set rows {}
    foreach row [list [lindex $values 0] {*}$values [lindex $values end]] {
        if {[llength $row] != [llength $node_grid]} {
            error "$where: capacitance table of $role has a row of [llength $row] values for [llength $node_grid] points"
        }
        foreach value $row {
            if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
                error "$where: capacitance table of $role holds [list $value], not a number"
            }
        }
        set shifted [lmap value $row {expr {$value - $constant}}]
        lappend rows [list [lindex $shifted 0] {*}$shifted [lindex $shifted end]]
    }
    set gate_grid [list [expr {[lindex $gate_grid 0] - $reach}] {*}$gate_grid [expr {[lindex $gate_grid end] + $reach}]]
    set node_grid [list [expr {[lindex $node_grid 0] - $reach}] {*}$node_grid [expr {[lindex $node_grid end] + $reach}]]
    set deck_node [dict get $names $role]
    set slope [format "v(%s,%s)" $deck_node $ground]
    set hats [list [Hat_pieces [format "v(%s,%s)" [dict get $names $gate] $ground] $gate_grid zero]]
    set terms [Terms $hats $rows $slope $node_grid]
    if {![llength $terms]} {
        return {}
    }
    set pieces [list "("]
    foreach term $terms {
        if {[llength $pieces] > 1} {
            lappend pieces " +"
        }
        lappend pieces {*}$term
    }
    lappend pieces ")*ddt($slope)"
    set lines [list "* capacitance of $deck_node to $ground over [dict get $names $gate], $deck_node, less its constant [Number $constant] F"]
    lappend lines {*}[Wrap "bc$role $deck_node $ground I=" $pieces]
    return $lines
}

# the text of a deck holding one subcircuit of the arc, with the cell's
# ports in the kit's order
proc igwave::playback::deck {model ports args} {
    set options [dict create -source {} -plain later -ends zero]
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $option $value
    }
    set source [dict get $options -source]
    set plain [dict get $options -plain]
    if {$plain ni {later earlier}} {
        error "-plain is later or earlier, got [list $plain]"
    }
    set ends [dict get $options -ends]
    if {$ends ni {zero linear}} {
        error "-ends is zero or linear, got [list $ends]"
    }
    set where [expr {$source ne "" ? $source : "model"}]
    if {[catch {dict size $model}]} {
        error "$where is not a model dict"
    }
    foreach key {cell arc nodes tables caps} {
        if {![dict exists $model $key]} {
            error "$where has no $key"
        }
    }
    foreach key {id related output side} {
        if {![dict exists $model arc $key]} {
            error "$where: arc has no $key"
        }
    }
    set where "$where ([dict get $model cell] [dict get $model arc id])"
    if {[llength $ports] != [llength [lsort -unique -nocase $ports]]} {
        error "$where: ports [join $ports { }] name a pin twice"
    }

    set ground [Supply $ports VSS $where]
    set names [Node_names $model $ports $where]
    set roles [dict keys [dict get $model nodes]]
    set side [dict get $model arc side]
    foreach pin [dict keys $side] {
        if {$pin ni $ports} {
            error "$where: side input $pin is not a port"
        }
        if {$pin in [dict values $names]} {
            error "$where: side input $pin is also a model node"
        }
    }
    dict for {role table} [dict get $model tables] {
        Check_table $role $table $roles $where
    }

    set name [subcircuit_name $model]
    set file [expr {$source ne "" ? $source : "a model given in memory"}]
    set lines [list "* igwave-cellmodel playback of [dict get $model cell] [dict get $model arc id] from $file"]
    lappend lines ".subckt $name [join $ports { }]"
    set when [expr {[dict exists $model arc when] ? [dict get $model arc when] : ""}]
    if {[dict size $side]} {
        lappend lines "* holds the state $when: side inputs [join [dict keys $side] { }] are held at it by 1 Gohm"
    }
    set open {}
    foreach port $ports {
        if {$port ni [dict values $names] && ![dict exists $side $port]
                && ![string equal -nocase $port VSS] && ![string equal -nocase $port VDD]} {
            lappend open $port
        }
    }
    if {[llength $open]} {
        lappend lines "* not in this arc: [join $open { }], held at VSS by 1 Gohm"
    }

    # A port with no element inside would float in DC wherever the deck
    # around it holds it by a capacitor alone, as the other output of FAx1
    # in its CON arcs, and the operating point then met a singular matrix.
    set supply [Supply $ports VDD $where]
    dict for {pin level} $side {
        lappend lines "rhold_$pin $pin [expr {$level ? $supply : $ground}] 1e9"
    }
    foreach port $open {
        lappend lines "rhold_$port $port $ground 1e9"
    }
    foreach role $roles {
        set node [dict get $model nodes $role]
        set deck_node [dict get $names $role]
        if {$deck_node eq $role} {
            lappend lines "* node $role: the cell's $node"
        } elseif {$deck_node ni $ports} {
            lappend lines "* node $role at $deck_node: the cell's $node"
        } elseif {$deck_node ne $node} {
            lappend lines "* node $role at port $deck_node: the cell's $node"
        }
    }
    dict for {role table} [dict get $model tables] {
        lappend lines {*}[Table_lines $role $table $names $ground $ends]
    }
    lappend lines "* capacitances"
    lappend lines {*}[Capacitor_lines $model $names $ground $plain $where]
    lappend lines ".ends $name"
    return [join $lines \n]\n
}
