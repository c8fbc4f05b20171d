namespace eval igwave::integrate {
    variable serial 0
    variable compiled {}
    variable limits {
        dv_step 0.005
        steps 20000
        newton 20
        settle 0.0005
        slow_share 0.01
        extensions 12
        newton_tolerance 1e-7
        first_step 5e-14
        kernel_cache 64
        nodes 400
    }
}

# The circuit is a dict:
#   nodes     free node names, solved for
#   source    the node driven by the input waveform
#   charges   {node by farads}: the charge of free node node moves by farads
#             per volt of node by, a free node or the source (optional)
#   caps      {a b farads} between any two of nodes, source and 0
#   res       {a b ohms}
#   currents  {node table}, table a dict: axes (2 to 4 node names), grids,
#             values nested in axis order; the current flows into node from
#             the cell
#   guess     dict node -> starting voltage of the DC solution
#   final_guess  the same for the DC solution at the end of the input (optional)
#   slow      nodes that settle by charge, not by voltage (optional)
#   output    the node whose moved charge the slow nodes are judged against
#   forced    {node waveform}: free nodes held to a waveform of their own
#             instead of their charge balance (optional)
#   varying   {node gate gate_grid node_grid values constant}: the
#             capacitance of free node node to ground is the bilinear table
#             over the voltages of gate (a free node or the source) and of
#             node, held flat past its ends, where charges hold the
#             constant; each step takes it at the mean of the step's two
#             voltages of each (optional)
# The waveform is a dict made by igwave::waveform (value proc and breakpoints).

proc igwave::integrate::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best [expr {abs([lindex $matrix $column $column])}]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set value [expr {abs([lindex $matrix $row $column])}]
            if {$value > $best} {
                set best $value
                set pivot $row
            }
        }
        if {$best == 0.0} {
            error "singular node matrix"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        set diagonal [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $diagonal}]
            if {$factor == 0.0} continue
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# stamp the constant capacitance and conductance matrices of the free nodes,
# and their columns for the source node
proc igwave::integrate::stamp {circuit} {
    variable limits
    set nodes [dict get $circuit nodes]
    set source [dict get $circuit source]
    set size [llength $nodes]

    # the kernel's code grows with the square of the node count: 1,000
    # ladder segments took 13 s and 533 MB to build, 3,000 took 4.4 GB
    if {$size > [dict get $limits nodes]} {
        error "circuit of $size free nodes is past the [dict get $limits nodes] the integrator takes"
    }
    set index [dict create]
    set position 0
    foreach node $nodes {
        dict set index $node $position
        incr position
    }
    set zero [lrepeat $size 0.0]
    set cmatrix [lrepeat $size $zero]
    set gmatrix [lrepeat $size $zero]
    set csource $zero
    set gsource $zero
    foreach kind {caps res} {
        if {![dict exists $circuit $kind]} continue
        foreach element [dict get $circuit $kind] {
            lassign $element a b value
            if {$kind eq "caps"} {
                set admittance $value
            } else {
                if {$value <= 0} {
                    error "resistor $a-$b of $value ohm"
                }
                set admittance [expr {1.0 / $value}]
            }
            foreach {this other} [list $a $b $b $a] {
                if {![dict exists $index $this]} continue
                set i [dict get $index $this]
                if {$kind eq "caps"} {
                    lset cmatrix $i $i [expr {[lindex $cmatrix $i $i] + $admittance}]
                } else {
                    lset gmatrix $i $i [expr {[lindex $gmatrix $i $i] - $admittance}]
                }
                if {[dict exists $index $other]} {
                    set j [dict get $index $other]
                    if {$kind eq "caps"} {
                        lset cmatrix $i $j [expr {[lindex $cmatrix $i $j] - $admittance}]
                    } else {
                        lset gmatrix $i $j [expr {[lindex $gmatrix $i $j] + $admittance}]
                    }
                } elseif {$other eq $source} {
                    if {$kind eq "caps"} {
                        lset csource $i [expr {[lindex $csource $i] - $admittance}]
                    } else {
                        lset gsource $i [expr {[lindex $gsource $i] + $admittance}]
                    }
                } elseif {$other ne "0"} {
                    error "element $a-$b names unknown node $other"
                }
            }
        }
    }
    if {[dict exists $circuit charges]} {
        foreach element [dict get $circuit charges] {
            lassign $element node by value
            if {![dict exists $index $node]} {
                error "charge of unknown node $node"
            }
            set i [dict get $index $node]
            if {[dict exists $index $by]} {
                set j [dict get $index $by]
                lset cmatrix $i $j [expr {[lindex $cmatrix $i $j] + $value}]
            } elseif {$by eq $source} {
                lset csource $i [expr {[lindex $csource $i] + $value}]
            } else {
                error "charge of $node names unknown node $by"
            }
        }
    }
    set tables {}
    foreach {node table} [dict get $circuit currents] {
        if {![dict exists $index $node]} {
            error "current table drives unknown node $node"
        }
        set arguments {}
        foreach axis [dict get $table axes] {
            lappend arguments [Reader $index $source $axis "current table of $node"]
        }
        lappend tables [list [dict get $index $node] $arguments [dict get $table grids] [dict get $table values]]
    }
    set varying {}
    if {[dict exists $circuit varying]} {
        foreach element [dict get $circuit varying] {
            lassign $element node gate gate_grid node_grid values constant
            if {![dict exists $index $node]} {
                error "capacitance table of unknown node $node"
            }
            set by [Reader $index $source $gate "capacitance table of $node"]
            set shape "capacitance table of $node is not [llength $gate_grid] rows of [llength $node_grid] values"
            if {[llength $values] != [llength $gate_grid]} {
                error $shape
            }
            foreach row $values {
                if {[llength $row] != [llength $node_grid]} {
                    error $shape
                }
            }
            lappend varying [list [dict get $index $node] $by $gate_grid $node_grid $values $constant]
        }
    }
    return [list $index $cmatrix $gmatrix $csource $gsource $tables $varying]
}

# the index of the node a table reads, -1 for the source
proc igwave::integrate::Reader {index source node what} {
    if {$node eq $source} {
        return -1
    }
    if {[dict exists $index $node]} {
        return [dict get $index $node]
    }
    error "$what reads unknown node $node"
}

# The integration loop runs some thousand Newton iterations a table point,
# and generic list code spent most of its time in list access and proc calls.
# The loop is therefore written out per circuit and compiled once for the run,
# with every node a scalar, the constants of the charge and conductance
# matrices inline and each table lookup unrolled. A lookup keeps its interval
# and its cell's multilinear coefficients until a node leaves the interval.
# Above three nodes the Newton matrix holds only its structural non-zeros
# and is solved by straight-line sparse LU, so an RC ladder of a load costs
# a few lines a segment instead of a dense solve.
# A kernel is a dict:
#   forcing   proc of the node voltages, the source value and the forced
#             values giving the forcing F = I(V, s) + G V + Gs s and dF/dV
#             by rows, as one list; a forced row reads F = V - held instead
#   newton    proc of the same arguments giving the Newton correction d of
#             dF/dV d = -F, by the kernel's own solve
#   run       proc of the whole trapezoidal integration (see Run_code)
#   data      the axis and value lists the procs take after their own arguments
#   low high  per free node the span every table that reads it covers
proc igwave::integrate::kernel {stamps {forced {}}} {
    lassign $stamps index cmatrix gmatrix csource gsource tables varying
    set size [llength $cmatrix]
    foreach i $forced {
        if {![string is integer -strict $i] || $i < 0 || $i >= $size} {
            error "forced node index [list $i] is not one of the $size free nodes"
        }
    }

    # distinct axes, each located once for every table that reads it
    set axes {}
    set readers {}
    set data {}
    set parameters {}
    set low [lrepeat $size -Inf]
    set high [lrepeat $size Inf]
    set layouts {}
    set t 0
    foreach table $tables {
        lassign $table node arguments grids values
        if {[llength $arguments] ni {2 3 4}} {
            error "current table of [llength $arguments] axes, the integrator takes 2 to 4"
        }
        set refs {}
        foreach argument $arguments grid $grids {
            set key [list $argument $grid]
            if {![dict exists $axes $key]} {
                Check_axis $grid
                set a [dict size $axes]
                dict set axes $key $a
                lappend parameters axis$a
                lappend data $grid
            }
            set a [dict get $axes $key]
            lappend refs $a
            dict lappend readers $a $t
            if {$argument >= 0} {
                lset low $argument [expr {max([lindex $low $argument], [lindex $grid 0])}]
                lset high $argument [expr {min([lindex $high $argument], [lindex $grid end])}]
            }
        }
        lappend layouts [list $node $arguments $refs $t]
        lappend parameters values$t
        lappend data $values
        incr t
    }

    # lookups, the source's apart because it holds through a step
    set reset {}
    set source_lookups {}
    set node_lookups {}
    dict for {key a} $axes {
        lassign $key argument grid
        set value [expr {$argument < 0 ? {$s} : "\$g$argument"}]
        append reset "set low$a Inf\nset high$a -Inf\n"
        set fresh [join [lmap t [dict get $readers $a] {set _ "set fresh$t 1"}] \n]
        set code "if {!($value >= \$low$a && $value < \$high$a)} {\n[Locate_code $a $value $grid]\n$fresh\n}\n"
        append code "set u$a \[expr {($value - \$left$a) / \$w$a}\]\n"
        if {$argument < 0} {
            append source_lookups $code
        } else {
            append node_lookups $code
        }
    }

    # Table currents and their Jacobian as expressions of each table's value
    # and slopes. A slope on the source's axis is not needed.
    set sums {}
    set currents {}
    set jacobian {}
    for {set i 0} {$i < $size} {incr i} {
        set terms {}
        if {[lindex $gsource $i] != 0.0} {
            lappend terms "[Number [lindex $gsource $i]] * \$s"
        }
        for {set j 0} {$j < $size} {incr j} {
            if {[lindex $gmatrix $i $j] != 0.0} {
                lappend terms "[Number [lindex $gmatrix $i $j]] * \$g$j"
            }
            dict set jacobian $i,$j [expr {[lindex $gmatrix $i $j] != 0.0 ? [list [Number [lindex $gmatrix $i $j]]] : {}}]
        }
        dict set currents $i $terms
    }
    foreach layout $layouts {
        lassign $layout node arguments refs t
        append sums [Table_code $t $refs [lmap argument $arguments {expr {$argument >= 0}}]]
        dict lappend currents $node "\$value$t"
        foreach argument $arguments k [Range [llength $arguments]] {
            if {$argument >= 0} {
                dict lappend jacobian $node,$argument "\$slope${t}_$k"
            }
        }
    }
    dict for {i terms} $currents {
        dict set currents $i [expr {[llength $terms] ? "([join $terms { + }])" : 0.0}]
    }
    dict for {key terms} $jacobian {
        switch -- [llength $terms] {
            0 {dict set jacobian $key 0.0}
            1 {dict set jacobian $key [lindex $terms 0]}
            default {dict set jacobian $key "([join $terms { + }])"}
        }
    }

    # forced rows hold their node to its own waveform w
    set held_currents $currents
    set held_jacobian $jacobian
    set pattern_charges $cmatrix
    foreach i $forced {
        dict set held_currents $i "(\$g$i - \$held$i)"
        foreach j [Range $size] {
            dict set held_jacobian $i,$j [expr {$i == $j ? 1.0 : 0.0}]
        }
        lset pattern_charges $i [lrepeat $size 0.0]
    }
    # capacitance tables, each a lookup of the step's Newton iteration
    set capacitances {}
    set c 0
    foreach element $varying {
        lassign $element i by gate_grid node_grid values constant
        Check_axis $gate_grid
        Check_axis $node_grid
        lappend parameters capgate$c capnode$c capvalues$c
        lappend data $gate_grid $node_grid $values
        lappend capacitances [list $i $by $constant $c]
        incr c
    }

    set evaluate $node_lookups$sums
    set entries [Pattern $size $pattern_charges $held_jacobian]
    set solve [Solve_code $size $entries]
    set arguments [concat [lmap i [Range $size] {set _ g$i}] s [lmap i $forced {set _ held$i}] $parameters]

    set results [lmap i [Range $size] {set _ "\[expr {[dict get $held_currents $i]}\]"}]
    foreach i [Range $size] {
        foreach j [Range $size] {
            lappend results "\[expr {[dict get $held_jacobian $i,$j]}\]"
        }
    }
    set forcing [list $arguments "$reset$source_lookups$evaluate\nreturn \[list [join $results]\]"]

    # DC Newton correction
    set assembly {}
    foreach entry $entries {
        lassign $entry i j
        append assembly "set a${i}_$j \[expr {[dict get $held_jacobian $i,$j]}\]\n"
    }
    foreach i [Range $size] {
        append assembly "set r$i \[expr {-[dict get $held_currents $i]}\]\n"
    }
    set newton [list $arguments "$reset$source_lookups$evaluate\n$assembly$solve\nreturn \[list [join [lmap i [Range $size] {set _ \$d$i}]]\]"]

    set run [list [concat start final allowed value_proc forced_procs breakpoints input_end $parameters] \
        [Run_code $size $reset $source_lookups $evaluate $currents $jacobian $cmatrix $csource $low $high \
            $entries $solve $forced $capacitances]]
    return [dict create {*}[Compiled $forcing $newton $run] data $data low $low high $high]
}

# Entries i j of the Newton matrix C - h/2 dF/dV that can be non-zero: a
# constant charge, a conductance or a table slope, and every diagonal. Up to
# three nodes the closed forms read the whole matrix.
proc igwave::integrate::Pattern {size cmatrix jacobian} {
    set entries {}
    foreach i [Range $size] {
        foreach j [Range $size] {
            if {$size <= 3 || $i == $j || [lindex $cmatrix $i $j] != 0.0 || [dict get $jacobian $i,$j] ne "0.0"} {
                lappend entries [list $i $j]
            }
        }
    }
    return $entries
}

# minimum-degree elimination order on the symmetric pattern, ties to the
# lowest index
proc igwave::integrate::Order {size entries} {
    set adjacent [dict create]
    foreach i [Range $size] {
        dict set adjacent $i {}
    }
    foreach entry $entries {
        lassign $entry i j
        if {$i != $j} {
            dict set adjacent $i $j 1
            dict set adjacent $j $i 1
        }
    }
    set order {}
    set left [Range $size]
    while {[llength $left]} {
        set best [lindex $left 0]
        set least [dict size [dict get $adjacent $best]]
        foreach node [lrange $left 1 end] {
            set degree [dict size [dict get $adjacent $node]]
            if {$degree < $least} {
                set best $node
                set least $degree
            }
        }
        set around [dict keys [dict get $adjacent $best]]
        foreach a $around {
            dict unset adjacent $a $best
            foreach b $around {
                if {$a != $b} {
                    dict set adjacent $a $b 1
                }
            }
        }
        dict unset adjacent $best
        lappend order $best
        set left [lsearch -all -inline -exact -not -integer $left $best]
    }
    return $order
}

# LU elimination without pivoting in the given order and back substitution
# as straight-line code on a<i>_<j> and r<i>, giving d<i>. Returns the code
# and the fill entries the elimination creates. Without pivoting a zero
# pivot fails even where the matrix is regular. No pivot can vanish in a
# diagonally dominant matrix, as those of RC loads are, and a table row is
# dominant where its own node's slope outweighs its slopes on the others.
proc igwave::integrate::Elimination {size entries order} {
    set present [dict create]
    foreach entry $entries {
        lassign $entry i j
        dict set present $i,$j 1
    }
    if {[lsort -integer $order] ne [Range $size]} {
        error "elimination order [list $order] is not a permutation of $size nodes"
    }
    foreach k $order {
        if {![dict exists $present $k,$k]} {
            error "node matrix has no diagonal entry $k"
        }
    }

    # elimination
    set code {}
    set fill {}
    set uppers {}
    set left $order
    foreach k $order {
        set left [lrange $left 1 end]
        set rows {}
        set columns {}
        foreach i $left {
            if {[dict exists $present $i,$k]} {
                lappend rows $i
            }
            if {[dict exists $present $k,$i]} {
                lappend columns $i
            }
        }
        append code "if {\$a${k}_$k == 0.0} {\nerror \"singular node matrix\"\n}\n"
        foreach i $rows {
            append code "set factor \[expr {\$a${i}_$k / \$a${k}_$k}\]\n"
            foreach j $columns {
                if {[dict exists $present $i,$j]} {
                    append code "set a${i}_$j \[expr {\$a${i}_$j - \$factor * \$a${k}_$j}\]\n"
                } else {
                    dict set present $i,$j 1
                    lappend fill [list $i $j]
                    append code "set a${i}_$j \[expr {-\$factor * \$a${k}_$j}\]\n"
                }
            }
            append code "set r$i \[expr {\$r$i - \$factor * \$r$k}\]\n"
        }
        dict set uppers $k $columns
    }

    # back substitution
    foreach k [lreverse $order] {
        set sum "\$r$k"
        foreach j [dict get $uppers $k] {
            append sum " - \$a${k}_$j * \$d$j"
        }
        append code "set d$k \[expr {($sum) / \$a${k}_$k}\]\n"
    }
    return [list $code $fill]
}

# The procs of a kernel, compiled once for every circuit of the same code:
# both edges of an arc at one load share them. The cache is emptied when it
# holds more than kernel_cache circuits.
proc igwave::integrate::Compiled {forcing newton run} {
    variable compiled
    variable serial
    set key [list $forcing $newton $run]
    if {[dict exists $compiled $key]} {
        return [dict get $compiled $key]
    }
    if {[dict size $compiled] >= [dict get $igwave::integrate::limits kernel_cache]} {
        dict for {code procs} $compiled {
            rename [dict get $procs forcing] {}
            rename [dict get $procs newton] {}
            rename [dict get $procs run] {}
        }
        set compiled {}
    }
    set name ::igwave::integrate::kernel[incr serial]
    proc ${name}_forcing {*}$forcing
    proc ${name}_newton {*}$newton
    proc ${name}_run {*}$run
    set procs [dict create forcing ${name}_forcing newton ${name}_newton run ${name}_run]
    dict set compiled $key $procs
    return $procs
}

proc igwave::integrate::Range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

# A constant written back exactly, as a double. A whole number written as
# an integer made expr divide integers: an rc input of 1 ohm resistors put
# 1 / -2 = -1 into the DC elimination and a zero pivot after it.
proc igwave::integrate::Number {value} {
    set text [format %.17g $value]
    if {[string is integer -strict $text]} {
        append text .0
    }
    return $text
}

proc igwave::integrate::Check_axis {grid} {
    if {[llength $grid] < 2} {
        error "axis has [llength $grid] points, at least 2 are needed"
    }
    for {set k 1} {$k < [llength $grid]} {incr k} {
        set left [lindex $grid [expr {$k - 1}]]
        set right [lindex $grid $k]
        if {!($right > $left)} {
            error "axis is not ascending at point [expr {$k - 1}] ($left, then $right)"
        }
    }
}

# Interval of the value on axis a as igwave::interp::locate finds it: the
# left index i, the next index n, the left point and the width w, and the
# span low to high in which the interval holds, open at the ends of the axis
# where it extrapolates. The guess from even spacing is exact on the sweep
# lattices; the walks settle any other axis.
proc igwave::integrate::Locate_code {a value grid} {
    set last [expr {[llength $grid] - 1}]
    set top [expr {$last - 1}]
    set first [Number [lindex $grid 0]]
    set scale [Number [expr {$last / double([lindex $grid end] - [lindex $grid 0])}]]
    return [string map [list @a $a @x $value @first $first @scale $scale @top $top] {
        set t [expr {(@x - @first) * @scale}]
        if {$t <= 0} {
            set i@a 0
        } elseif {$t >= @top} {
            set i@a @top
        } else {
            set i@a [expr {int($t)}]
        }
        while {$i@a > 0 && @x < [lindex $axis@a $i@a]} {
            incr i@a -1
        }
        while {$i@a < @top && @x >= [lindex $axis@a [expr {$i@a + 1}]]} {
            incr i@a
        }
        set n@a [expr {$i@a + 1}]
        set left@a [lindex $axis@a $i@a]
        set right [lindex $axis@a $n@a]
        set w@a [expr {$right - $left@a}]
        set low@a [expr {$i@a > 0 ? $left@a : -Inf}]
        set high@a [expr {$i@a < @top ? $right : Inf}]
    }]
}

# Value and slopes of table t on located axes, the slopes only on the axes
# that need them. The coefficients of the cell's multilinear form are taken
# again only when an axis has moved to another interval.
proc igwave::integrate::Table_code {t refs needed} {
    if {[llength $refs] == 2} {
        lassign $refs a b
        set code [string map [list @t $t @a $a @b $b] {
            if {$fresh@t} {
                lassign [lrange [lindex $values@t $i@a] $i@b $n@b] f00 f01
                lassign [lrange [lindex $values@t $n@a] $i@b $n@b] f10 f11
                set c@t_0 $f00
                set c@t_1 [expr {$f10 - $f00}]
                set c@t_2 [expr {$f01 - $f00}]
                set c@t_3 [expr {$f11 - $f10 - $f01 + $f00}]
                set fresh@t 0
            }
            set along [expr {$c@t_1 + $c@t_3 * $u@b}]
            set value@t [expr {$c@t_0 + $u@a * $along + $c@t_2 * $u@b}]
        }]
        set slopes [list \
            "set slope@t_0 \[expr {\$along / \$w@a}\]" \
            "set slope@t_1 \[expr {(\$c@t_2 + \$c@t_3 * \$u@a) / \$w@b}\]"]
    } elseif {[llength $refs] == 3} {
        lassign $refs a b c
        set code [string map [list @t $t @a $a @b $b @c $c] {
            if {$fresh@t} {
                set plane0 [lindex $values@t $i@a]
                set plane1 [lindex $values@t $n@a]
                lassign [lrange [lindex $plane0 $i@b] $i@c $n@c] f000 f001
                lassign [lrange [lindex $plane0 $n@b] $i@c $n@c] f010 f011
                lassign [lrange [lindex $plane1 $i@b] $i@c $n@c] f100 f101
                lassign [lrange [lindex $plane1 $n@b] $i@c $n@c] f110 f111
                set c@t_0 $f000
                set c@t_1 [expr {$f100 - $f000}]
                set c@t_2 [expr {$f010 - $f000}]
                set c@t_3 [expr {$f001 - $f000}]
                set c@t_4 [expr {$f110 - $f100 - $f010 + $f000}]
                set c@t_5 [expr {$f101 - $f100 - $f001 + $f000}]
                set c@t_6 [expr {$f011 - $f010 - $f001 + $f000}]
                set c@t_7 [expr {$f111 - $f110 - $f101 - $f011 + $f100 + $f010 + $f001 - $f000}]
                set fresh@t 0
            }
            set both [expr {$u@b * $u@c}]
            set along [expr {$c@t_1 + $c@t_4 * $u@b + $c@t_5 * $u@c + $c@t_7 * $both}]
            set value@t [expr {$c@t_0 + $u@a * $along + $c@t_2 * $u@b + $c@t_3 * $u@c + $c@t_6 * $both}]
        }]
        set slopes [list \
            "set slope@t_0 \[expr {\$along / \$w@a}\]" \
            "set slope@t_1 \[expr {(\$c@t_2 + \$c@t_4 * \$u@a + (\$c@t_6 + \$c@t_7 * \$u@a) * \$u@c) / \$w@b}\]" \
            "set slope@t_2 \[expr {(\$c@t_3 + \$c@t_5 * \$u@a + (\$c@t_6 + \$c@t_7 * \$u@a) * \$u@b) / \$w@c}\]"]
    } else {
        lassign $refs a b c d
        set code [string map [list @t $t @a $a @b $b @c $c @d $d] {
            if {$fresh@t} {
                set cube0 [lindex $values@t $i@a]
                set cube1 [lindex $values@t $n@a]
                set plane00 [lindex $cube0 $i@b]
                set plane01 [lindex $cube0 $n@b]
                set plane10 [lindex $cube1 $i@b]
                set plane11 [lindex $cube1 $n@b]
                lassign [lrange [lindex $plane00 $i@c] $i@d $n@d] f0000 f0001
                lassign [lrange [lindex $plane00 $n@c] $i@d $n@d] f0010 f0011
                lassign [lrange [lindex $plane01 $i@c] $i@d $n@d] f0100 f0101
                lassign [lrange [lindex $plane01 $n@c] $i@d $n@d] f0110 f0111
                lassign [lrange [lindex $plane10 $i@c] $i@d $n@d] f1000 f1001
                lassign [lrange [lindex $plane10 $n@c] $i@d $n@d] f1010 f1011
                lassign [lrange [lindex $plane11 $i@c] $i@d $n@d] f1100 f1101
                lassign [lrange [lindex $plane11 $n@c] $i@d $n@d] f1110 f1111
                set c@t_0 $f0000
                set c@t_1 [expr {$f1000 - $f0000}]
                set c@t_2 [expr {$f0100 - $f0000}]
                set c@t_3 [expr {$f0010 - $f0000}]
                set c@t_4 [expr {$f0001 - $f0000}]
                set c@t_5 [expr {$f1100 - $f1000 - $f0100 + $f0000}]
                set c@t_6 [expr {$f1010 - $f1000 - $f0010 + $f0000}]
                set c@t_7 [expr {$f1001 - $f1000 - $f0001 + $f0000}]
                set c@t_8 [expr {$f0110 - $f0100 - $f0010 + $f0000}]
                set c@t_9 [expr {$f0101 - $f0100 - $f0001 + $f0000}]
                set c@t_10 [expr {$f0011 - $f0010 - $f0001 + $f0000}]
                set c@t_11 [expr {$f1110 - $f1100 - $f1010 - $f0110 + $f1000 + $f0100 + $f0010 - $f0000}]
                set c@t_12 [expr {$f1101 - $f1100 - $f1001 - $f0101 + $f1000 + $f0100 + $f0001 - $f0000}]
                set c@t_13 [expr {$f1011 - $f1010 - $f1001 - $f0011 + $f1000 + $f0010 + $f0001 - $f0000}]
                set c@t_14 [expr {$f0111 - $f0110 - $f0101 - $f0011 + $f0100 + $f0010 + $f0001 - $f0000}]
                set c@t_15 [expr {$f1111 - $f1110 - $f1101 - $f1011 - $f0111 + $f1100 + $f1010 + $f1001
                    + $f0110 + $f0101 + $f0011 - $f1000 - $f0100 - $f0010 - $f0001 + $f0000}]
                set fresh@t 0
            }
            set bc [expr {$u@b * $u@c}]
            set bd [expr {$u@b * $u@d}]
            set cd [expr {$u@c * $u@d}]
            set bcd [expr {$bc * $u@d}]
            set along [expr {$c@t_1 + $c@t_5 * $u@b + $c@t_6 * $u@c + $c@t_7 * $u@d
                + $c@t_11 * $bc + $c@t_12 * $bd + $c@t_13 * $cd + $c@t_15 * $bcd}]
            set value@t [expr {$c@t_0 + $u@a * $along + $c@t_2 * $u@b + $c@t_3 * $u@c + $c@t_4 * $u@d
                + $c@t_8 * $bc + $c@t_9 * $bd + $c@t_10 * $cd + $c@t_14 * $bcd}]
        }]
        set slopes [list \
            "set slope@t_0 \[expr {\$along / \$w@a}\]" \
            "set slope@t_1 \[expr {(\$c@t_2 + \$c@t_5 * \$u@a + (\$c@t_8 + \$c@t_11 * \$u@a) * \$u@c
                + (\$c@t_9 + \$c@t_12 * \$u@a) * \$u@d + (\$c@t_14 + \$c@t_15 * \$u@a) * \$cd) / \$w@b}\]" \
            "set slope@t_2 \[expr {(\$c@t_3 + \$c@t_6 * \$u@a + (\$c@t_8 + \$c@t_11 * \$u@a) * \$u@b
                + (\$c@t_10 + \$c@t_13 * \$u@a) * \$u@d + (\$c@t_14 + \$c@t_15 * \$u@a) * \$bd) / \$w@c}\]" \
            "set slope@t_3 \[expr {(\$c@t_4 + \$c@t_7 * \$u@a + (\$c@t_9 + \$c@t_12 * \$u@a) * \$u@b
                + (\$c@t_10 + \$c@t_13 * \$u@a) * \$u@c + (\$c@t_14 + \$c@t_15 * \$u@a) * \$bc) / \$w@d}\]"]
    }
    set map [list @t $t]
    foreach key {@a @b @c @d} ref $refs {
        lappend map $key $ref
    }
    foreach slope $slopes need $needed {
        if {$need} {
            append code [string map $map $slope] \n
        }
    }
    return $code
}

# The trapezoidal integration from the DC solution start to the settled
# solution final, with the step control, window and limits of run. The
# forcing of an accepted step comes from the last Newton iteration's
# Jacobian, which differs from a new lookup by the square of a correction
# under the Newton tolerance. Returns {done steps times sources trace...},
# or {range g...} at the first accepted solution off a table's grid.
proc igwave::integrate::Run_code {size reset source_lookups evaluate currents jacobian cmatrix csource low high entries solve {forced {}} {capacitances {}}} {
    variable limits
    set nodes [Range $size]
    set balanced [lmap i $nodes {expr {$i in $forced ? [continue] : $i}}]
    set v [join [lmap i $nodes {set _ v$i}]]
    set g_from_v [join [lmap i $nodes {set _ "set g$i \$v$i"}] \n]
    set predict [join [lmap i $nodes {set _ "set g$i \[expr {\$v$i + (\$v$i - \$last$i) * \$ratio}\]"}] \n]
    set force_from_sums [join [lmap i $balanced {set _ "set force$i \[expr {[dict get $currents $i]}\]"}] \n]
    set forced_at_time {}
    set forced_at_next {}
    set k 0
    foreach i $forced {
        append forced_at_time "set held$i \[{*}\[lindex \$forced_procs $k\] \$time\]\n"
        append forced_at_next "set held$i \[{*}\[lindex \$forced_procs $k\] \$next\]\n"
        incr k
    }

    # trapezoidal residual and its matrix
    set present [dict create]
    foreach entry $entries {
        dict set present [join $entry ,] 1
    }
    # A capacitance table adds its value less the constant that cmatrix
    # holds, at the mean of the step's voltages, to its node's charge, and
    # its slope in the node's own voltage to the Newton matrix.
    set newton {}
    set varying {}
    foreach capacitance $capacitances {
        lassign $capacitance i by constant c
        if {$i in $forced} continue
        set gate [expr {$by < 0 ? {0.5 * ($s + $source)} : "0.5 * (\$g$by + \$v$by)"}]
        append newton "lassign \[igwave::interp::bilinear_flat \$capgate$c \$capnode$c \$capvalues$c \[expr {$gate}\] \[expr {0.5 * (\$g$i + \$v$i)}\]\] cap$c - capslope$c\n"
        dict set varying $i [list " + (\$cap$c - [Number $constant]) * (\$g$i - \$v$i)" \
            " + \$cap$c - [Number $constant] + 0.5 * \$capslope$c * (\$g$i - \$v$i)"]
    }
    foreach i $forced {
        foreach j $nodes {
            if {[dict exists $present $i,$j]} {
                append newton "set a${i}_$j [expr {$i == $j ? 1.0 : 0.0}]\n"
            }
        }
        append newton "set r$i \[expr {\$held$i - \$g$i}\]\n"
    }
    foreach i $balanced {
        set sum "-0.5 * \$h * ([dict get $currents $i] + \$force$i)"
        if {[lindex $csource $i] != 0.0} {
            set sum "[Number [lindex $csource $i]] * \$ds $sum"
        }
        lassign [expr {[dict exists $varying $i] ? [dict get $varying $i] : {{} {}}}] charge slope
        append sum $charge
        foreach j $nodes {
            set c [lindex $cmatrix $i $j]
            if {$c != 0.0} {
                append sum " + [Number $c] * (\$g$j - \$v$j)"
            }
            if {![dict exists $present $i,$j]} continue
            set diagonal [expr {$i == $j ? $slope : ""}]
            if {[dict get $jacobian $i,$j] eq "0.0" && $diagonal eq ""} {
                append newton "set a${i}_$j [Number $c]\n"
            } elseif {[dict get $jacobian $i,$j] eq "0.0"} {
                append newton "set a${i}_$j \[expr {[Number $c]$diagonal}\]\n"
            } else {
                append newton "set a${i}_$j \[expr {[Number $c]$diagonal - 0.5 * \$h * [dict get $jacobian $i,$j]}\]\n"
            }
        }
        append newton "set r$i \[expr {-($sum)}\]\n"
    }
    append newton $solve
    append newton [join [lmap i $nodes {set _ "set g$i \[expr {\$g$i + \$d$i}\]"}] \n]
    set corrections [join [lmap i $nodes {set _ "abs(\$d$i)"}] {, }]
    set changes [join [lmap i $nodes {set _ "abs(\$g$i - \$v$i)"}] {, }]

    set settled [join [lmap i $nodes {set _ "abs(\$v$i - \$final$i) <= \$allowed$i"}] { && }]
    set off {}
    foreach i $nodes volts_low $low volts_high $high {
        if {$volts_low > -Inf} {
            lappend off "\$g$i < [Number $volts_low]"
        }
        if {$volts_high < Inf} {
            lappend off "\$g$i > [Number $volts_high]"
        }
    }
    if {![llength $off]} {
        set off 0
    }
    set force_update {}
    foreach i $balanced {
        set terms [list [dict get $currents $i]]
        foreach j $nodes {
            if {[dict get $jacobian $i,$j] ne "0.0"} {
                lappend terms "[dict get $jacobian $i,$j] * \$d$j"
            }
        }
        append force_update "set force$i \[expr {[join $terms { + }]}\]\n"
    }

    return [string map [list \
        @start_nodes $v \
        @finals [join [lmap i $nodes {set _ final$i}]] \
        @alloweds [join [lmap i $nodes {set _ allowed$i}]] \
        @trace_start [join [lmap i $nodes {set _ "set trace$i \[list \$v$i\]"}] \n] \
        @trace_append [join [lmap i $nodes {set _ "lappend trace$i \$v$i"}] \n] \
        @traces [join [lmap i $nodes {set _ "\$trace$i"}]] \
        @g_values [join [lmap i $nodes {set _ "\$g$i"}]] \
        @g_from_v $g_from_v \
        @predict $predict \
        @last_from_v [join [lmap i $nodes {set _ "set last$i \$v$i"}] \n] \
        @v_from_g [join [lmap i $nodes {set _ "set v$i \$g$i"}] \n] \
        @force_from_sums $force_from_sums \
        @force_update $force_update \
        @reset $reset \
        @forced_at_time $forced_at_time \
        @forced_at_next $forced_at_next \
        @source_lookups $source_lookups \
        @evaluate $evaluate \
        @newton_step $newton \
        @corrections [expr {$size > 1 ? "max($corrections)" : $corrections}] \
        @changes $changes \
        @settled $settled \
        @off [join $off { || }] \
        @dv_step [Number [dict get $limits dv_step]] \
        @step_limit [dict get $limits steps] \
        @newton_limit [dict get $limits newton] \
        @tolerance [Number [dict get $limits newton_tolerance]] \
        @extension_limit [dict get $limits extensions] \
        @first_step [Number [dict get $limits first_step]]] {
        lassign $start @start_nodes
        lassign $final @finals
        lassign $allowed @alloweds
        set time 0.0
        set source [{*}$value_proc $time]
        set times [list $time]
        set sources [list $source]
        @trace_start

        # forcing at the start
        @reset
        set s $source
        @forced_at_time
        @source_lookups
        @g_from_v
        @evaluate
        @force_from_sums

        set window [expr {2.0 * $input_end + 2e-11}]
        set extensions 0
        set step @first_step
        set steps 0
        set last_h 0.0
        @last_from_v
        while 1 {
            if {$time >= $input_end && @settled} {
                break
            }
            if {$time >= $window} {
                if {[incr extensions] > @extension_limit} {
                    error "waveform did not settle within @extension_limit window extensions"
                }
                set window [expr {2.0 * $window}]
            }
            if {[incr steps] > @step_limit} {
                error "integration took more than @step_limit steps"
            }

            # next step ends on a breakpoint it would cross
            set next [expr {$time + $step}]
            foreach point $breakpoints {
                if {$point > $time + 1e-18 && $point < $next} {
                    set next $point
                    break
                }
            }
            set h [expr {$next - $time}]
            set s [{*}$value_proc $next]
            set ds [expr {$s - $source}]
            @forced_at_next
            @source_lookups

            # Newton iterations on the trapezoidal residual from the
            # straight line through the last two solutions
            set ratio [expr {$last_h > 0 ? $h / $last_h : 0.0}]
            @predict
            set converged 0
            for {set iteration 0} {$iteration < @newton_limit} {incr iteration} {
                @evaluate
                @newton_step
                if {@corrections < @tolerance} {
                    set converged 1
                    break
                }
            }
            if {!$converged} {
                error "Newton iterations reached @newton_limit at [format %.4g $time] s"
            }

            # step control on the change of every node and of the source
            set change [expr {max(abs($ds), @changes)}]
            if {$change > @dv_step && $h > 1e-16} {
                set step [expr {0.5 * $h}]
                continue
            }

            set time $next
            if {@off} {
                return [list range @g_values]
            }
            @force_update
            @last_from_v
            set last_h $h
            @v_from_g
            set source $s
            lappend times $time
            lappend sources $source
            @trace_append
            set grow [expr {$change > 0 ? 0.8 * @dv_step / $change : 2.0}]
            set step [expr {$h * min(2.0, max(0.5, $grow))}]
        }
        return [list done $steps $times $sources @traces]
    }]
}

# The solution d of a d = r, closed form up to three nodes and sparse LU
# above, on the entries given (all of them by default).
proc igwave::integrate::Solve_code {size {entries {}}} {
    switch -- $size {
        1 {
            return {
                if {$a0_0 == 0.0} {
                    error "singular node matrix"
                }
                set d0 [expr {$r0 / $a0_0}]
            }
        }
        2 {
            return {
                set det [expr {$a0_0 * $a1_1 - $a0_1 * $a1_0}]
                if {$det == 0.0} {
                    error "singular node matrix"
                }
                set d0 [expr {($r0 * $a1_1 - $a0_1 * $r1) / $det}]
                set d1 [expr {($a0_0 * $r1 - $r0 * $a1_0) / $det}]
            }
        }
        3 {
            return {
                set c0 [expr {$a1_1 * $a2_2 - $a1_2 * $a2_1}]
                set c1 [expr {$a1_2 * $a2_0 - $a1_0 * $a2_2}]
                set c2 [expr {$a1_0 * $a2_1 - $a1_1 * $a2_0}]
                set det [expr {$a0_0 * $c0 + $a0_1 * $c1 + $a0_2 * $c2}]
                if {$det == 0.0} {
                    error "singular node matrix"
                }
                set d0 [expr {($c0 * $r0 + ($a0_2 * $a2_1 - $a0_1 * $a2_2) * $r1
                    + ($a0_1 * $a1_2 - $a0_2 * $a1_1) * $r2) / $det}]
                set d1 [expr {($c1 * $r0 + ($a0_0 * $a2_2 - $a0_2 * $a2_0) * $r1
                    + ($a0_2 * $a1_0 - $a0_0 * $a1_2) * $r2) / $det}]
                set d2 [expr {($c2 * $r0 + ($a0_1 * $a2_0 - $a0_0 * $a2_1) * $r1
                    + ($a0_0 * $a1_1 - $a0_1 * $a1_0) * $r2) / $det}]
            }
        }
    }
    if {![llength $entries]} {
        foreach i [Range $size] {
            foreach j [Range $size] {
                lappend entries [list $i $j]
            }
        }
    }
    return [lindex [Elimination $size $entries [Order $size $entries]] 0]
}

# Every free node a current table reads must lie on its grid. Past the grid
# the lookup extrapolates the last interval, so a node driven there (XOR2xp5
# with its internal table transposed puts n at -2 V) would give figures from
# currents no sweep measured. Newton iterates may pass the grid on their way.
proc igwave::integrate::check_range {stamps voltages names} {
    lassign $stamps index cmatrix gmatrix csource gsource tables
    foreach table $tables {
        lassign $table node arguments grids values
        foreach argument $arguments grid $grids {
            if {$argument < 0} continue
            set volts [lindex $voltages $argument]
            set low [lindex $grid 0]
            set high [lindex $grid end]
            if {$volts < $low || $volts > $high} {
                error [format "node %s at %.3f V is off the grid of the current table of %s (%g to %g V)" \
                    [lindex $names $argument] $volts [lindex $names $node] $low $high]
            }
        }
    }
}

# F = I(V, s) + G V + Gs s and dF/dV by rows
proc igwave::integrate::forcing {kernel voltages source_value {forced_values {}}} {
    set size [llength $voltages]
    set values [[dict get $kernel forcing] {*}$voltages $source_value {*}$forced_values {*}[dict get $kernel data]]
    set jacobian {}
    for {set i $size} {$i < ($size + 1) * $size} {incr i $size} {
        lappend jacobian [lrange $values $i [expr {$i + $size - 1}]]
    }
    return [list [lrange $values 0 [expr {$size - 1}]] $jacobian]
}

# DC solution at a fixed source value, damped Newton from a starting point
proc igwave::integrate::dc {kernel start source_value {forced_values {}}} {
    variable limits
    set voltages $start
    set size [llength $voltages]
    set newton [dict get $kernel newton]
    set data [dict get $kernel data]
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set delta [$newton {*}$voltages $source_value {*}$forced_values {*}$data]
        set largest 0.0
        foreach d $delta {
            set largest [expr {max($largest, abs($d))}]
        }
        set scale [expr {$largest > 0.05 ? 0.05 / $largest : 1.0}]
        for {set i 0} {$i < $size} {incr i} {
            lset voltages $i [expr {[lindex $voltages $i] + $scale * [lindex $delta $i]}]
        }
        if {$largest < [dict get $limits newton_tolerance]} {
            return $voltages
        }
    }
    error "DC solution did not converge in 200 iterations"
}

# the range check of a solution, by the spans of the kernel first
proc igwave::integrate::in_range {kernel stamps voltages names} {
    foreach volts $voltages low [dict get $kernel low] high [dict get $kernel high] {
        if {$volts < $low || $volts > $high} {
            check_range $stamps $voltages $names
        }
    }
}

# trapezoidal integration; returns dict times, source, and one voltage list
# per free node
proc igwave::integrate::run {circuit waveform} {
    variable limits
    set stamps [stamp $circuit]
    lassign $stamps index cmatrix gmatrix csource gsource tables
    set nodes [dict get $circuit nodes]
    set size [llength $nodes]
    set value_proc [dict get $waveform value]
    set input_end [dict get $waveform end]
    set breakpoints [dict get $waveform breakpoints]

    # forced nodes, in node order, and the end of the last waveform
    set held {}
    if {[dict exists $circuit forced]} {
        dict for {node held_waveform} [dict get $circuit forced] {
            if {![dict exists $index $node]} {
                error "forced node $node is not a free node"
            }
            dict set held [dict get $index $node] $held_waveform
        }
    }
    set forced [lsort -integer [dict keys $held]]
    set forced_procs [lmap i $forced {dict get $held $i value}]
    foreach i $forced {
        set input_end [expr {max($input_end, [dict get $held $i end])}]
        lappend breakpoints {*}[dict get $held $i breakpoints]
    }
    set kernel [kernel $stamps $forced]

    set start {}
    foreach node $nodes {
        lappend start [dict get $circuit guess $node]
    }
    set voltages [dc $kernel $start [{*}$value_proc 0.0] [lmap procedure $forced_procs {{*}$procedure 0.0}]]
    in_range $kernel $stamps $voltages $nodes
    set final_start $voltages
    if {[dict exists $circuit final_guess]} {
        set final_start [lmap node $nodes {dict get $circuit final_guess $node}]
    }
    set final [dc $kernel $final_start [{*}$value_proc $input_end] \
        [lmap procedure $forced_procs {{*}$procedure $input_end}]]
    in_range $kernel $stamps $final $nodes

    # A stack node settles through subthreshold current over nanoseconds, so
    # it is settled once the charge it has still to move is a small share of
    # the charge the output moved, while every other node settles by voltage.
    set allowed [lrepeat $size [dict get $limits settle]]
    if {[dict exists $circuit slow]} {
        set output [dict get $index [dict get $circuit output]]
        set moved [expr {abs([lindex $cmatrix $output $output] * ([lindex $final $output] - [lindex $voltages $output]))}]
        foreach node [dict get $circuit slow] {
            if {![dict exists $index $node]} {
                error "slow node $node is not a free node"
            }
            set i [dict get $index $node]
            lset allowed $i [expr {[dict get $limits slow_share] * $moved / abs([lindex $cmatrix $i $i])}]
        }
    }

    set outcome [[dict get $kernel run] $voltages $final $allowed $value_proc $forced_procs \
        [lsort -real -unique $breakpoints] $input_end {*}[dict get $kernel data]]
    if {[lindex $outcome 0] eq "range"} {
        check_range $stamps [lrange $outcome 1 end] $nodes
        error "a node left its table grid"
    }
    lassign $outcome status steps times sources
    set result [dict create times $times source $sources steps $steps]
    foreach node $nodes trace [lrange $outcome 4 end] {
        dict set result $node $trace
    }
    return $result
}
