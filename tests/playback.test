package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval playback_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] playback]
    file delete -force $scratch
    file mkdir $scratch

    # uneven grid of the hat runs
    variable grid {-0.1 0.0 0.05 0.2 0.45}

    # a hand-made model: nodes from role -> node pairs, tables, caps
    proc model {id nodes tables caps {side {}} {stage {}}} {
        set arc [dict create id $id related [dict get $nodes pin] output [dict get $nodes out] \
            side $side when [join [lmap {pin bit} $side {expr {$bit ? $pin : "!$pin"}}] " * "] \
            sense negative_unate]
        if {$stage ne ""} {
            dict set arc stage $stage
        }
        dict create cell TEST arc $arc kind single vdd 0.7 nodes $nodes tables $tables caps $caps
    }

    proc plain_caps {roles} {
        dict create total [dict create {*}[concat {*}[lmap role $roles {list $role 1e-16}]]] coupling {}
    }

    # two-axis table of corners that all differ and lie on no plane
    variable grid_a {-0.1 0.05 0.3 0.6}
    variable grid_b {0.0 0.2 0.35 0.7}
    variable values2 {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            lappend row [expr {(10 + 17 * $i + 3 * $j + 2 * $i * $j + $j * $j) * 1e-6}]
        }
        lappend values2 $row
    }

    # three-axis table the same way, on an uneven third axis
    variable grid_c {-0.05 0.1 0.4 0.55 0.8}
    variable values3 {}
    for {set i 0} {$i < 4} {incr i} {
        set plane {}
        for {set j 0} {$j < 4} {incr j} {
            set row {}
            for {set k 0} {$k < 5} {incr k} {
                lappend row [expr {(13 + 53 * $i - 19 * $j + 7 * $k + 4 * $i * $j + 2 * $j * $k + 3 * $i * $k + $i * $j * $k + $k * $k) * 1e-6}]
            }
            lappend plane $row
        }
        lappend values3 $plane
    }

    # four-axis table on three points an axis, all uneven
    variable grid_pin {-0.1 0.3 0.6}
    variable grid_x {0.0 0.2 0.7}
    variable grid_y {0.1 0.4 0.8}
    variable grid_out {-0.05 0.4 0.55}
    variable values4 {}
    for {set i 0} {$i < 3} {incr i} {
        set cube {}
        for {set j 0} {$j < 3} {incr j} {
            set plane {}
            for {set m 0} {$m < 3} {incr m} {
                set row {}
                for {set k 0} {$k < 3} {incr k} {
                    lappend row [expr {(31 + 41.3 * $i - 17.9 * $j + 11.7 * $m + 7.3 * $k + 3.1 * $i * $j + 2.3 * $j * $m
                        + 5.7 * $m * $k + 1.9 * $i * $k + 4.1 * $i * $m + 2.9 * $j * $k + 3.7 * $i * $j * $m * $k
                        + 0.6 * $m * $m + 1.3 * $k * $k) * 1e-6}]
                }
                lappend plane $row
            }
            lappend cube $plane
        }
        lappend values4 $cube
    }

    proc table_model {id axes} {
        variable grid_a
        variable grid_b
        variable grid_c
        variable values2
        variable values3
        variable grid_pin
        variable grid_x
        variable grid_y
        variable grid_out
        variable values4
        if {[llength $axes] == 2} {
            return [model $id {pin A out Y} \
                [dict create out [dict create axes $axes grids [list $grid_a $grid_b] values $values2]] \
                [plain_caps {pin out}]]
        }
        if {[llength $axes] == 4} {
            return [model $id {pin A x N y M out Y} \
                [dict create out [dict create axes $axes grids [list $grid_pin $grid_x $grid_y $grid_out] values $values4]] \
                [plain_caps {pin x y out}]]
        }
        model $id {pin A n N out Y} \
            [dict create out [dict create axes $axes grids [list $grid_a $grid_b $grid_c] values $values3]] \
            [plain_caps {pin n out}]
    }

    # off the grid in every axis, in the last interval of every axis, on a grid point
    variable points2 {{0.17 0.27} {0.5 0.6} {0.3 0.35}}
    variable points3 {{0.17 0.27 0.3} {0.5 0.6 0.7} {0.3 0.35 0.55}}
    # past both ends of every axis
    variable outside2 {{-0.2 -0.1} {0.7 0.8} {-0.2 0.8} {0.75 -0.05}}
    variable outside3 {{-0.2 -0.1 -0.1} {0.7 0.8 0.9} {-0.2 0.75 0.2} {0.75 -0.05 0.9}}
    variable points4 {{0.17 0.27 0.3 0.2} {0.5 0.6 0.7 0.5} {0.3 0.2 0.4 0.4}}
    variable outside4 {{-0.2 -0.1 0.0 -0.1} {0.7 0.8 0.9 0.65} {-0.2 0.75 0.5 0.1} {0.65 -0.05 0.0 0.7}}

    # multilinear lookup over any number of axes, from the corners of the cell
    proc multilinear {grids values point} {
        set located [lmap grid $grids x $point {igwave::interp::locate $grid $x}]
        set count [llength $grids]
        set value 0.0
        for {set corner 0} {$corner < (1 << $count)} {incr corner} {
            set weight 1.0
            set indices {}
            for {set axis 0} {$axis < $count} {incr axis} {
                lassign [lindex $located $axis] index fraction
                set bit [expr {($corner >> $axis) & 1}]
                lappend indices [expr {$index + $bit}]
                set weight [expr {$weight * ($bit ? $fraction : 1 - $fraction)}]
            }
            set value [expr {$value + $weight * [lindex $values {*}$indices]}]
        }
        return $value
    }

    proc expected {points} {
        variable grid_a
        variable grid_b
        variable grid_c
        variable values2
        variable values3
        variable grid_pin
        variable grid_x
        variable grid_y
        variable grid_out
        variable values4
        lmap point $points {
            if {[llength $point] == 2} {
                igwave::interp::bilinear $grid_a $grid_b $values2 {*}$point
            } elseif {[llength $point] == 4} {
                multilinear [list $grid_pin $grid_x $grid_y $grid_out] $values4 $point
            } else {
                lindex [igwave::interp::trilinear_slope $grid_a $grid_b $grid_c $values3 {*}$point] 0
            }
        }
    }

    # one ngspice .op of a subcircuit instance per point, each with its
    # axis nodes held by sources; the currents into Y, full precision
    proc table_run {name model ports points {ends zero}} {
        variable scratch
        set lines [list "* playback table $name" [igwave::playback::deck $model $ports -ends $ends]]
        set subcircuit [igwave::playback::subcircuit_name $model]
        set vectors {}
        set k 0
        foreach point $points {
            incr k
            if {[llength $point] == 2} {
                lassign $point pin out
                lappend lines "x$k 0 vdd a$k y$k $subcircuit" "va$k a$k 0 $pin" "vy$k y$k 0 $out"
            } elseif {[llength $point] == 4} {
                lassign $point pin middle second out
                lappend lines "x$k 0 vdd a$k n$k m$k y$k $subcircuit" "va$k a$k 0 $pin" "vn$k n$k 0 $middle" \
                    "vm$k m$k 0 $second" "vy$k y$k 0 $out"
            } else {
                lassign $point pin middle out
                lappend lines "x$k 0 vdd a$k n$k y$k $subcircuit" "va$k a$k 0 $pin" "vn$k n$k 0 $middle" \
                    "vy$k y$k 0 $out"
            }
            lappend vectors i(vy$k)
        }
        lappend lines "vdd vdd 0 0.7" ".control" "set numdgt=15" "set wr_singlescale" "op" \
            "wrdata $name.txt [join $vectors { }]" "quit" ".endc" ".end"
        dict create name $name deck [join $lines \n]\n outputs [list $name.txt [expr {1 + $k}]] \
            dest [file join $scratch out]
    }

    proc hat_run {} {
        variable grid
        variable scratch
        set lines [list "* playback hats" "vin a 0 0"]
        set sum {}
        set vectors {}
        for {set k 0} {$k < [llength $grid]} {incr k} {
            set hat "pwl(v(a),[join [igwave::playback::hat_pwl $grid $k] ,])"
            lappend lines "bh$k h$k 0 V=$hat"
            lappend sum $hat
            lappend vectors v(h$k)
        }
        lappend lines "bsum sum 0 V=[join $sum +]"
        set linear {}
        for {set k 0} {$k < [llength $grid]} {incr k} {
            lappend linear "pwl(v(a),[join [igwave::playback::hat_pwl $grid $k linear] ,])"
        }
        lappend lines "blinear linear 0 V=[join $linear +]"
        # the hat of line 2 written with three points
        lassign [lrange $grid 1 3] left here right
        lappend lines "bnaive naive 0 V=pwl(v(a),$left,0,$here,1,$right,0)"
        lappend lines ".control" "set numdgt=15" "set wr_singlescale" "dc vin -0.3 0.65 0.005" \
            "wrdata hats.txt v(sum) v(naive) [join $vectors { }] v(linear)" "quit" ".endc" ".end"
        dict create name hats deck [join $lines \n]\n outputs [list hats.txt [expr {4 + [llength $grid]}]] \
            rows 100 dest [file join $scratch out]
    }

    # Two inverting stages of steep tables on an even grid, every slope
    # nonzero. From zero Newton's first step carries n far past the grid,
    # where hats with zero ends leave the output table no current and no
    # slope.
    proc stages_model {} {
        set grid {-0.15 -0.05 0.05 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85}
        set values [lmap a $grid {
            lmap b $grid {format %.6g [expr {1e-4 * tanh((0.7 - $a - $b) / 0.02) + 1e-6 * (0.7 - $a - $b)}]}
        }]
        model STAGES {pin A n xdut.n out Y} \
            [dict create n [dict create axes {pin n} grids [list $grid $grid] values $values] \
                out [dict create axes {n out} grids [list $grid $grid] values $values]] \
            [plain_caps {pin n out}]
    }

    proc op_run {ends} {
        variable scratch
        set model [stages_model]
        set lines [list "* playback operating point, ends $ends" \
            [igwave::playback::deck $model {VSS VDD A Y} -ends $ends] \
            "x1 0 vdd a y [igwave::playback::subcircuit_name $model]" "va a 0 0" "vdd vdd 0 0.7" \
            ".control" "set wr_singlescale" "op" "wrdata op_$ends.txt v(y) v(x1.n)" "quit" ".endc" ".end"]
        dict create name op_$ends deck [join $lines \n]\n outputs [list op_$ends.txt 3] \
            dest [file join $scratch out]
    }

    # a constant 0.1 mA table into Y, a 1 kohm resistor from Y to ground
    proc sign_run {} {
        variable scratch
        set model [model SIGN {pin A out Y} \
            {out {axes {pin out} grids {{0 0.7} {0 0.7}} values {{1e-4 1e-4} {1e-4 1e-4}}}} \
            [plain_caps {pin out}]]
        set lines [list "* playback sign" [igwave::playback::deck $model {VSS VDD A Y}] \
            "x1 0 vdd a y [igwave::playback::subcircuit_name $model]" "va a 0 0.35" "vdd vdd 0 0.7" \
            "r1 y 0 1k" ".control" "set numdgt=15" "set wr_singlescale" "op" "wrdata sign.txt v(y)" \
            "quit" ".endc" ".end"]
        dict create name sign deck [join $lines \n]\n outputs {sign.txt 2} dest [file join $scratch out]
    }

    # asymmetric couplings every way between pin, n and out
    variable caps_model [model CAPS {pin A n N out Y} {} \
        [dict create total {pin 6e-16 n 3.9e-15 out 1.5e-15} \
            coupling {{pin n} 3e-16 {n pin} 2e-16 {n out} 1.1e-15 {out n} 2.3e-15 {pin out} 1e-16 {out pin} 1.6e-16}]]
    variable slope 7e9
    variable nodes {pin a n n out y}

    # a 100 ps ramp of 0.7 V on one node, the others held
    proc cap_run {ramped} {
        variable caps_model
        variable nodes
        variable scratch
        set lines [list "* playback caps $ramped" [igwave::playback::deck $caps_model {VSS VDD A N Y}] \
            "x1 0 vdd a n y [igwave::playback::subcircuit_name $caps_model]" "vdd vdd 0 0.7"]
        dict for {role node} $nodes {
            if {$role eq $ramped} {
                lappend lines "v$node $node 0 pwl(0 0 10p 0 110p 0.7)"
            } else {
                lappend lines "v$node $node 0 0.35"
            }
        }
        lappend lines ".tran 1p 150p 0 1p" ".control" "set wr_singlescale" "run" \
            "wrdata caps_$ramped.txt i(va) i(vn) i(vy)" "quit" ".endc" ".end"
        dict create name caps_$ramped deck [join $lines \n]\n outputs [list caps_$ramped.txt 4] rows 50 \
            dest [file join $scratch out]
    }

    # The output's capacitance as a table over the pin and the output, on
    # uneven axes with corners that all differ, over a constant total of
    # 3 fF of which 1 fF couples to the pin. The pin is held at 0.21 V,
    # half way between its first two rows, and the output ramps from 0 to
    # 0.7 V, past both ends of its axis.
    variable table_grids {{0.07 0.35 0.63} {0.07 0.2 0.45 0.63}}
    variable table_values {{2.1e-15 2.6e-15 3.4e-15 3.0e-15} {2.9e-15 3.6e-15 4.5e-15 3.2e-15} {3.3e-15 3.1e-15 2.7e-15 2.5e-15}}
    variable table_model [model TABLE {pin A out Y} {} \
        [dict create total {pin 2e-15 out 3e-15} coupling {{pin out} 1e-15} \
            table [dict create out [dict create axes {pin out} grids $table_grids values $table_values]]]]

    proc table_cap_run {} {
        variable table_model
        variable scratch
        set lines [list "* playback capacitance table" [igwave::playback::deck $table_model {VSS VDD A Y}] \
            "x1 0 vdd a y [igwave::playback::subcircuit_name $table_model]" "vdd vdd 0 0.7" \
            "va a 0 0.21" "vy y 0 pwl(0 0 10p 0 110p 0.7)" \
            ".tran 0.1p 150p 0 0.1p" ".control" "set wr_singlescale" "run" \
            "wrdata table_cap.txt v(y) i(vy)" "quit" ".endc" ".end"]
        dict create name table_cap deck [join $lines \n]\n outputs {table_cap.txt 3} rows 50 \
            dest [file join $scratch out]
    }

    variable runs [list [hat_run] [sign_run] [table_cap_run] \
        [table_run table2 [table_model TWO {pin out}] {VSS VDD A Y} $points2] \
        [table_run table2_swapped [table_model TWO {out pin}] {VSS VDD A Y} $points2] \
        [table_run table3 [table_model THREE {pin n out}] {VSS VDD A N Y} $points3] \
        [table_run table3_swapped [table_model THREE {pin out n}] {VSS VDD A N Y} $points3] \
        [table_run table2_linear [table_model TWO {pin out}] {VSS VDD A Y} [concat $points2 $outside2] linear] \
        [table_run table3_linear [table_model THREE {pin n out}] {VSS VDD A N Y} [concat $points3 $outside3] linear] \
        [table_run table3_outside [table_model THREE {pin n out}] {VSS VDD A N Y} $outside3] \
        [table_run table4 [table_model FOUR {pin x y out}] {VSS VDD A N M Y} $points4] \
        [table_run table4_swapped [table_model FOUR {pin y x out}] {VSS VDD A N M Y} $points4] \
        [table_run table4_linear [table_model FOUR {pin x y out}] {VSS VDD A N M Y} [concat $points4 $outside4] linear] \
        [op_run zero] [op_run linear] \
        [cap_run pin] [cap_run n] [cap_run out]]
    variable results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run] \
        -spiceinit {{set num_threads=1}} -label playback]

    proc rows {name} {
        variable results
        variable scratch
        set result [dict get $results $name]
        if {![dict get $result ok]} {
            error "run $name failed: [dict get $result reason]"
        }
        set file [file join $scratch out $name.txt]
        igwave::spice::read_vectors $file
    }

    # the largest relative miss of the deck's currents against the lookup
    proc table_miss {name points} {
        set row [lrange [lindex [rows $name] 0] 1 end]
        set miss 0.0
        foreach value $row reference [expected $points] {
            set miss [expr {max($miss, abs($value - $reference) / abs($reference))}]
        }
        return $miss
    }

    proc write {name text} {
        variable scratch
        set file [file join $scratch $name]
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
        return $file
    }

    # a model of the shape of FAx1 A_SN_Bh_CIl: n forced at an internal
    # sub-node of net CON, which is a port
    proc sn_model {} {
        set table {axes {pin n} grids {{0 0.7} {0 0.7}} values {{1e-5 2e-5} {3e-5 -4e-5}}}
        set table3 {axes {pin n out} grids {{0 0.35 0.7} {0 0.7} {0 0.7}}
            values {{{1e-5 2e-5} {3e-5 4e-5}} {{5e-5 6e-5} {7e-5 8e-5}} {{0 0} {0 0}}}}
        model A_SN_Bh_CIl {pin A n xdut.N_M2_d out SN} [dict create n $table out $table3] \
            [dict create total {pin 1.7e-15 n 1.1e-15 out 6.4e-16} coupling {{pin n} 3.3e-16 {n pin} 1.2e-16}] \
            {B 1 CI 0} {kind two3 nodes {A CON SN}}
    }
}

# hats

test playback-hat-1 {hats of the first, an inner and the last line of an uneven grid, flat at both ends} -body {
    lmap index {0 2 4} {igwave::playback::hat_pwl $playback_test::grid $index}
} -result {{-0.100002 0 -0.100001 0 -0.1 1 0 0 1e-06 0} {-1e-06 0 0 0 0.05 1 0.2 0 0.200001 0} {0.199999 0 0.2 0 0.45 1 0.450001 0 0.450002 0}}

test playback-hat-2 {the hats summed in ngspice are 1 on and between the grid lines and 0 past both ends} -body {
    set grid $playback_test::grid
    set inside 0
    set outside 0
    set on_lines 0
    set worst 0.0
    foreach row [playback_test::rows hats] {
        lassign $row volts sum
        if {$volts >= [lindex $grid 0] - 1e-12 && $volts <= [lindex $grid end] + 1e-12} {
            incr inside
            set worst [expr {max($worst, abs($sum - 1.0))}]
            foreach line $grid {
                if {abs($volts - $line) < 1e-12} {
                    incr on_lines
                }
            }
        } elseif {$volts < [lindex $grid 0] - 1e-6 || $volts > [lindex $grid end] + 1e-6} {
            incr outside
            set worst [expr {max($worst, abs($sum))}]
        }
    }
    list [expr {$inside > 100}] [expr {$outside > 50}] $on_lines [expr {$worst < 1e-12}]
} -result {1 1 5 1}

test playback-hat-3 {a three-point hat goes negative outside its support, the five-point hats nowhere past rounding} -body {
    set naive_least 0.0
    set hat_least 0.0
    set where {}
    foreach row [playback_test::rows hats] {
        set hats [lrange $row 3 end-1]
        set naive [lindex $row 2]
        if {$naive < $naive_least} {
            set naive_least $naive
            set where [lindex $row 0]
        }
        set hat_least [expr {min($hat_least, [tcl::mathfunc::min {*}$hats])}]
    }
    # a sweep point a few 1e-16 V past a grid line reads about -2e-15
    list [expr {$naive_least < -1.0}] [expr {$where < 0.0 || $where > 0.2}] [expr {$hat_least > -1e-12}]
} -result {1 1 1}

test playback-hat-5 {with linear ends the two end lines on each side follow the end interval past the grid} -body {
    lmap index {0 1 2 3 4} {igwave::playback::hat_pwl $playback_test::grid $index linear}
} -result {{-0.1 1 0 0 1e-06 0} {-0.1 0 0 1 0.05 0 0.050001 0} {-1e-06 0 0 0 0.05 1 0.2 0 0.200001 0} {0.049999 0 0.05 0 0.2 1 0.45 0} {0.199999 0 0.2 0 0.45 1}}

test playback-hat-6 {with linear ends the hats summed in ngspice are 1 inside the grid and past both ends} -body {
    set worst 0.0
    foreach row [playback_test::rows hats] {
        set worst [expr {max($worst, abs([lindex $row end] - 1.0))}]
    }
    expr {$worst < 1e-12}
} -result 1

test playback-hat-4 {a line past the grid, a grid of one point and a grid that turns back fail} -body {
    list [catch {igwave::playback::hat_pwl {0 0.1 0.2} 3} one] $one \
        [catch {igwave::playback::hat_pwl {0.1} 0} two] $two \
        [catch {igwave::playback::hat_pwl {0 0.2 0.1} 1} three] $three
} -result {1 {grid line 3 is not one of 0 to 2} 1 {grid has 1 points, at least 2 are needed} 1 {grid is not ascending at point 2 (0.2, then 0.1)}}

# tables against the Tcl lookup

test playback-table-1 {a two-axis table in ngspice equals the bilinear lookup within 1e-9 off the grid, in the last interval and on a grid point} -body {
    expr {[playback_test::table_miss table2 $playback_test::points2] < 1e-9}
} -result 1

test playback-table-2 {a three-axis table in ngspice equals the trilinear lookup within 1e-9 at the same kinds of point} -body {
    expr {[playback_test::table_miss table3 $playback_test::points3] < 1e-9}
} -result 1

test playback-table-3 {with the axes swapped in the deck both tables miss the lookup by more than 1%} -body {
    list [expr {[playback_test::table_miss table2_swapped $playback_test::points2] > 0.01}] \
        [expr {[playback_test::table_miss table3_swapped $playback_test::points3] > 0.01}]
} -result {1 1}

test playback-table-6 {with linear ends both tables in ngspice equal the lookup within 1e-9 past both ends of every axis as well} -body {
    list [expr {[playback_test::table_miss table2_linear [concat $playback_test::points2 $playback_test::outside2]] < 1e-9}] \
        [expr {[playback_test::table_miss table3_linear [concat $playback_test::points3 $playback_test::outside3]] < 1e-9}]
} -result {1 1}

test playback-table-7 {with zero ends a three-axis table past the grid of its first two axes misses the lookup} -body {
    expr {[playback_test::table_miss table3_outside $playback_test::outside3] > 0.01}
} -result 1

test playback-table-8 {a four-axis table in ngspice equals the quadrilinear lookup within 1e-9 off the grid, in the last interval and on a grid point} -body {
    expr {[playback_test::table_miss table4 $playback_test::points4] < 1e-9}
} -result 1

test playback-table-9 {with the axes x and y swapped in the deck the four-axis table misses the lookup by more than 1%} -body {
    expr {[playback_test::table_miss table4_swapped $playback_test::points4] > 0.01}
} -result 1

test playback-table-10 {with linear ends the four-axis table in ngspice equals the lookup within 1e-9 past both ends of every axis as well} -body {
    expr {[playback_test::table_miss table4_linear [concat $playback_test::points4 $playback_test::outside4]] < 1e-9}
} -result 1

test playback-table-11 {the test's multilinear lookup equals the trilinear one on the three-axis table} -body {
    set grids [list $playback_test::grid_a $playback_test::grid_b $playback_test::grid_c]
    set worst 0.0
    foreach point [concat $playback_test::points3 $playback_test::outside3] reference [playback_test::expected \
            [concat $playback_test::points3 $playback_test::outside3]] {
        set value [playback_test::multilinear $grids $playback_test::values3 $point]
        set worst [expr {max($worst, abs($value - $reference) / abs($reference))}]
    }
    expr {$worst < 1e-12}
} -result 1

test playback-table-12 {the 16 corners of every cell of the four-axis table differ, and every pair of axes twists in every cell} -body {
    set cells 0
    set good 0
    foreach i {0 1} {
        foreach j {0 1} {
            foreach m {0 1} {
                foreach k {0 1} {
                    set corners {}
                    for {set corner 0} {$corner < 16} {incr corner} {
                        set offsets [lmap axis {0 1 2 3} {expr {($corner >> $axis) & 1}}]
                        dict set corners $offsets [lindex $playback_test::values4 {*}[lmap base [list $i $j $m $k] \
                            offset $offsets {expr {$base + $offset}}]]
                    }
                    set twists 1
                    foreach {a b} {0 1 0 2 0 3 1 2 1 3 2 3} {
                        set sum 0.0
                        foreach {da db sign} {0 0 1 1 0 -1 0 1 -1 1 1 1} {
                            set offsets {0 0 0 0}
                            lset offsets $a $da
                            lset offsets $b $db
                            set sum [expr {$sum + $sign * [dict get $corners $offsets]}]
                        }
                        if {abs($sum) < 1e-12} {
                            set twists 0
                        }
                    }
                    incr cells
                    incr good [expr {[llength [lsort -unique -real [dict values $corners]]] == 16 && $twists}]
                }
            }
        }
    }
    list $cells $good
} -result {16 16}

test playback-table-4 {the corners of every cell of both tables differ, and no cell is a plane} -body {
    set v $playback_test::values2
    set cells 0
    set good 0
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set corners [lmap {a b} {0 0 0 1 1 0 1 1} {lindex $v [expr {$i + $a}] [expr {$j + $b}]}]
            lassign $corners f00 f01 f10 f11
            incr cells
            incr good [expr {[llength [lsort -unique -real $corners]] == 4 && $f00 + $f11 != $f01 + $f10}]
        }
    }
    set w $playback_test::values3
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            for {set k 0} {$k < 4} {incr k} {
                set corners [lmap {a b c} {0 0 0 0 0 1 0 1 0 0 1 1 1 0 0 1 0 1 1 1 0 1 1 1} {
                    lindex $w [expr {$i + $a}] [expr {$j + $b}] [expr {$k + $c}]
                }]
                lassign $corners f000 f001 f010 f011 f100 f101 f110 f111
                incr cells
                incr good [expr {[llength [lsort -unique -real $corners]] == 8 && $f000 + $f011 != $f001 + $f010
                    && $f000 + $f101 != $f001 + $f100 && $f000 + $f110 != $f010 + $f100}]
            }
        }
    }
    list $cells $good
} -result {45 45}

test playback-table-5 {a table of lines all zero is written as no current} -body {
    set model [playback_test::model ZERO {pin A out Y} \
        {out {axes {pin out} grids {{0 0.7} {0 0.7}} values {{0 0} {0 0.0}}}} [playback_test::plain_caps {pin out}]]
    lsearch -inline -all [split [igwave::playback::deck $model {VSS VDD A Y}] \n] bout*
} -result {{bout VSS Y I=0}}

# operating point

test playback-op-1 {with zero ends the two-stage deck whose free node n is the hat axis of the output table meets a singular matrix at its operating point, which the runner rejects} -body {
    dict get [dict get $playback_test::results op_zero] reason
} -match glob -result {*singular matrix*}

test playback-op-2 {with linear ends the same deck finds it cleanly, n high and the output low} -body {
    set result [dict get $playback_test::results op_linear]
    lassign [lindex [playback_test::rows op_linear] 0] scale out n
    list [dict get $result reason] [expr {abs($out) < 1e-3}] [expr {abs($n - 0.7) < 1e-3}]
} -result {{} 1 1}

# current sign

test playback-sign-1 {0.1 mA into Y with 1 kohm to VSS gives +0.1 V, the current flows into the node} -body {
    format %.6f [lindex [playback_test::rows sign] 0 1]
} -result 0.100000

# capacitances

test playback-caps-1 {a coupling read both ways is one C element and a correction into the earlier node, the rest to ground} -body {
    set text [igwave::playback::deck $playback_test::caps_model {VSS VDD A N Y}]
    lrange [split [string trim $text] \n] end-9 end-1
} -result {{cpin_n A N 3e-16} {bpin_n VSS A I=-1e-16*ddt(v(N,VSS))} {cpin_out A Y 1e-16} {bpin_out VSS A I=6e-17*ddt(v(Y,VSS))} {cn_out N Y 1.1e-15} {bn_out VSS N I=1.2e-15*ddt(v(Y,VSS))} {cpin A VSS 2e-16} {cn N VSS 2.5e-15} {cout Y VSS 3e-16}}

test playback-caps-2 {a ramp on each node with the others held: every source's current is the charge csm::circuit stamps, within 1%} -body {
    set circuit [igwave::csm::circuit $playback_test::caps_model {kind C farads 0.0} {kind rc r1 1 c1 1e-15 r2 1}]
    set stamped {}
    foreach element [dict get $circuit charges] {
        lassign $element node by farads
        dict set stamped $node $by $farads
    }
    set worst 0.0
    set count 0
    foreach ramped {pin n out} {
        foreach row [playback_test::rows caps_$ramped] {
            set time [lindex $row 0]
            if {$time < 40e-12 || $time > 90e-12} continue
            foreach held {pin n out} current [lrange $row 1 end] {
                set expected [expr {[dict get $stamped $held $ramped] * $playback_test::slope}]
                set worst [expr {max($worst, abs(-$current - $expected) / abs($expected))}]
                incr count
            }
        }
    }
    list [expr {$count > 100}] [expr {$worst < 0.01}]
} -result {1 1}

test playback-caps-5 {the output's capacitance table is a constant capacitor and a source of the table less the constant total, times the output's slope} -body {
    set text [string map [list "\n+ " ""] [igwave::playback::deck $playback_test::table_model {VSS VDD A Y}]]
    set lines [split [string trim $text] \n]
    set source [lsearch -inline $lines bcout*]
    list [lsearch -all -inline -regexp $lines {^c}] [string range $source 0 91] [string range $source end-51 end]
} -result {{{cpin_out A Y 1e-15} {cpin A VSS 1e-15} {cout Y VSS 2e-15}} {bcout Y VSS I=(pwl(v(A,VSS),-9.930002,0,-9.930001,0,-9.93,1,0.07,0,0.070001,0)*pwl(v(Y,VSS),} 0.45,-3e-16,0.63,-5e-16,10.63,-5e-16))*ddt(v(Y,VSS))}

test playback-caps-6 {ramped from 0 to 0.7 V with the pin half way between two rows, the output draws the table's bilinear value times its slope within 1%, held flat past both ends of the output's axis} -body {
    set worst 0.0
    set count 0
    set below 0
    set above 0
    foreach row [playback_test::rows table_cap] {
        lassign $row time volts current
        if {$time < 12e-12 || $time > 108e-12} continue
        set expected [expr {[lindex [igwave::interp::bilinear_flat {*}$playback_test::table_grids $playback_test::table_values \
            0.21 $volts] 0] * $playback_test::slope}]
        set worst [expr {max($worst, abs(-$current - $expected) / $expected)}]
        incr count
        incr below [expr {$volts < 0.07}]
        incr above [expr {$volts > 0.63}]
    }
    list [expr {$count > 500}] [expr {$below > 50}] [expr {$above > 50}] [expr {$worst < 0.01}]
} -result {1 1 1 1}

test playback-caps-7 {a capacitance table of a node that is not a model node, over another node, short of a row or with a value that is not a number fails} -body {
    set lines {}
    foreach change {{role x} {axes {pin x}} {rows 2} {value nan}} {
        lassign $change what value
        set model $playback_test::table_model
        set table [dict get $model caps table out]
        switch -- $what {
            role {dict set model caps table [dict create x $table]}
            axes {dict set model caps table out axes {pin A}}
            rows {dict set model caps table out values [lrange $playback_test::table_values 0 1]}
            value {dict set model caps table out values [lreplace $playback_test::table_values 1 1 {1e-15 nan 1e-15 1e-15}]}
        }
        catch {igwave::playback::deck $model {VSS VDD A Y}} message
        lappend lines $message
    }
    set lines
} -result {{model (TEST TABLE): capacitance table of x, which is not a model node} {model (TEST TABLE): capacitance table of out over pin, A is not over a gate and its own node} {model (TEST TABLE): capacitance table of out has 2 rows for 3 gate points} {model (TEST TABLE): capacitance table of out holds nan, not a number}}

test playback-caps-3 {a negative ground capacitance fails with the node and its values} -body {
    set model [playback_test::model NEG {pin A out Y} {} \
        [dict create total {pin 6e-16 out 1e-16} coupling {{pin out} 2e-16 {out pin} 2e-16}]]
    igwave::playback::deck $model {VSS VDD A Y}
} -returnCodes error -result {model (TEST NEG): ground capacitance of out (Y) is negative: total 0.1 fF less coupling capacitors 0.2 fF leaves -0.1 fF}

test playback-caps-4 {BUFx8 A_Y's couplings: valued into the later node the output's ground goes negative; valued into the earlier node it does not} -body {
    set caps [dict create total {pin 6.662600604098124e-16 n 3.8803972702098435e-15 out 1.5014900286883216e-15} \
        coupling {{pin n} 3.1711658274126674e-16 {pin out} 0.0 {n pin} 2.1661045864352096e-16 {n out} 2.2823107278337486e-15 {out pin} 0.0 {out n} 1.1916573497021648e-15}]
    set model [playback_test::model A_Y {pin A n xdut.N_M0_d out Y} {} $caps {} {kind two nodes {A 4 Y}}]
    set later [catch {igwave::playback::deck $model {VSS VDD A Y}} message]
    set text [igwave::playback::deck $model {VSS VDD A Y} -plain earlier]
    list $later $message [lsearch -inline -all [split $text \n] c*]
} -result {1 {model (TEST A_Y): ground capacitance of out (Y) is negative: total 1.501 fF less coupling capacitors 2.282 fF leaves -0.7808 fF} {{cpin_n A n 2.16610459e-16} {cn_out n Y 1.19165735e-15} {cpin A VSS 4.49649602e-16} {cn n VSS 2.47212946e-15} {cout Y VSS 3.09832679e-16}}}

# thinning

test playback-thin-1 {thin keeps every 50 mV point and the last, of the first axis of three-axis tables only} -body {
    set first {0 0.025 0.05 0.075 0.1 0.125 0.15 0.165}
    set values [lmap i {0 1 2 3 4 5 6 7} {list [list $i $i] [list $i $i]}]
    set model [playback_test::model THIN {pin A x xdut.x out Y} \
        [dict create x [dict create axes {pin x out} grids [list $first {0 0.7} {0 0.7}] values $values] \
            out [dict create axes {pin out} grids [list $first {0 0.7}] values [lmap i $values {lindex $i 0}]]] \
        [playback_test::plain_caps {pin x out}]]
    set thinned [igwave::playback::thin $model 0.05]
    list [dict get $thinned tables x grids] [lmap plane [dict get $thinned tables x values] {lindex $plane 0 0}] \
        [expr {[dict get $thinned tables out] eq [dict get $model tables out]}]
} -result {{{0 0.05 0.1 0.15 0.165} {0 0.7} {0 0.7}} {0 2 4 6 7} 1}

test playback-thin-2 {thinning two axes cuts the second the same way} -body {
    set grid {-0.15 -0.125 -0.1 -0.075 -0.05}
    set values [lmap i {0 1 2 3 4} {lmap j {0 1 2 3 4} {list [expr {10 * $i + $j}] 0}}]
    set model [playback_test::model THIN {pin A x xdut.x out Y} \
        [dict create x [dict create axes {pin x out} grids [list $grid $grid {0 0.7}] values $values]] \
        [playback_test::plain_caps {pin x out}]]
    set thinned [igwave::playback::thin $model 0.05 2]
    list [lrange [dict get $thinned tables x grids] 0 1] \
        [lmap plane [dict get $thinned tables x values] {lmap row $plane {lindex $row 0}}]
} -result {{{-0.15 -0.1 -0.05} {-0.15 -0.1 -0.05}} {{0 2 4} {20 22 24} {40 42 44}}}

test playback-thin-4 {thinning three axes cuts the first three of a four-axis table, keeping each axis' last point, and leaves tables of three and two axes} -body {
    set pin {0 0.025 0.05 0.075 0.1 0.11}
    set x {-0.15 -0.125 -0.1 -0.075}
    set y {0 0.05 0.1}
    set out {0 0.025 0.05}
    set values [lmap i {0 1 2 3 4 5} {lmap j {0 1 2 3} {lmap m {0 1 2} {lmap k {0 1 2} {
        expr {1000 * $i + 100 * $j + 10 * $m + $k}}}}}]
    set model [playback_test::model THIN {pin A x xdut.x y xdut.y out Y} \
        [dict create out [dict create axes {pin x y out} grids [list $pin $x $y $out] values $values] \
            x [dict create axes {pin x out} grids [list $pin $x $out] values [lmap cube $values {lmap plane $cube {lindex $plane 0}}]] \
            y [dict create axes {pin y} grids [list $pin $y] values [lmap cube $values {lindex $cube 0 0}]]] \
        [playback_test::plain_caps {pin x y out}]]
    set thinned [igwave::playback::thin $model 0.05 3]
    set cut [dict get $thinned tables out values]
    list [dict get $thinned tables out grids] \
        [lmap cube $cut {lmap plane $cube {lmap row $plane {lindex $row 0}}}] [lindex $cut end end end] \
        [expr {[dict get $thinned tables x] eq [dict get $model tables x]}] \
        [expr {[dict get $thinned tables y] eq [dict get $model tables y]}]
} -result {{{0 0.05 0.1 0.11} {-0.15 -0.1 -0.075} {0 0.05 0.1} {0 0.025 0.05}} {{{0 10 20} {200 210 220} {300 310 320}} {{2000 2010 2020} {2200 2210 2220} {2300 2310 2320}} {{4000 4010 4020} {4200 4210 4220} {4300 4310 4320}} {{5000 5010 5020} {5200 5210 5220} {5300 5310 5320}}} {5320 5321 5322} 1 1}

test playback-thin-5 {thinning two axes cuts the first two of a four-axis table and leaves its y axis} -body {
    set grid {0 0.025 0.05}
    set values [lmap i {0 1 2} {lmap j {0 1 2} {lmap m {0 1 2} {list [expr {100 * $i + 10 * $j + $m}] 0}}}]
    set model [playback_test::model THIN {pin A x xdut.x y xdut.y out Y} \
        [dict create out [dict create axes {pin x y out} grids [list $grid $grid $grid {0 0.7}] values $values]] \
        [playback_test::plain_caps {pin x y out}]]
    set thinned [igwave::playback::thin $model 0.05 2]
    list [dict get $thinned tables out grids] \
        [lmap cube [dict get $thinned tables out values] {lmap plane $cube {lmap row $plane {lindex $row 0}}}]
} -result {{{0 0.05} {0 0.05} {0 0.025 0.05} {0 0.7}} {{{0 1 2} {20 21 22}} {{200 201 202} {220 221 222}}}}

test playback-thin-6 {an axis count other than 1, 2 or 3 fails} -body {
    list [catch {igwave::playback::thin [playback_test::sn_model] 0.05 4} one] $one \
        [catch {igwave::playback::thin [playback_test::sn_model] 0.05 0} two] $two
} -result {1 {thinning axis count 4 is not 1, 2 or 3} 1 {thinning axis count 0 is not 1, 2 or 3}}

test playback-thin-3 {a step that is not a positive number fails} -body {
    list [catch {igwave::playback::thin [playback_test::sn_model] 0} one] $one \
        [catch {igwave::playback::thin [playback_test::sn_model] abc} two] $two
} -result {1 {thinning step 0 is not a positive number} 1 {thinning step abc is not a positive number}}

# deck text

test playback-deck-1 {title, ports in the kit's order, the state comment, the other output's node at its port} -body {
    set text [igwave::playback::deck [playback_test::sn_model] {VSS VDD A B CI CON SN} -source models/A_SN_Bh_CIl.csm]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lsearch -inline -all -regexp $lines {^b(n|out) }] \
        [lsearch -inline $lines .ends*]
} -result {{* igwave-cellmodel playback of TEST A_SN_Bh_CIl from models/A_SN_Bh_CIl.csm} {.subckt TEST__A_SN_Bh_CIl VSS VDD A B CI CON SN} {* holds the state B * !CI: side inputs B CI are held at it by 1 Gohm} {{bn VSS CON I=pwl(v(A,VSS),-2e-06,0,-1e-06,0,0,1,0.7,0,0.700001,0)*pwl(v(CON,VSS),0,1e-05,0.7,2e-05)} {bout VSS SN I=pwl(v(A,VSS),-2e-06,0,-1e-06,0,0,1,0.35,0,0.350001,0)*}} {.ends TEST__A_SN_Bh_CIl}}

test playback-deck-2 {every voltage is taken against VSS and the three-axis lines of zeros are left out} -body {
    set text [igwave::playback::deck [playback_test::sn_model] {VSS VDD A B CI CON SN}]
    set joined [string map {"\n+ " ""} $text]
    set voltages [lsort -unique [regexp -all -inline {v\([^)]*\)} $joined]]
    set out [lsearch -inline [split $joined \n] {bout *}]
    list $voltages [regexp -all {\*pwl\(v\(SN,VSS\)} $out]
} -result {{v(A,VSS) v(CON,VSS) v(SN,VSS)} 4}

test playback-deck-3 {an internal node is named by its role, and a lower-case vss is the ground} -body {
    set model [playback_test::model STACK {pin A x xdut.N_M1_s out Y} \
        {x {axes {pin x out} grids {{0 0.7} {0 0.7} {0 0.7}} values {{{1 2} {3 4}} {{5 6} {7 8}}}}} \
        [playback_test::plain_caps {pin x out}] {B 1}]
    set lines [split [igwave::playback::deck $model {vss vdd A B Y}] \n]
    list [lindex $lines 1] [lsearch -inline $lines {\* node*}] [string range [lsearch -inline $lines bx*] 0 40]
} -result {{.subckt TEST__STACK vss vdd A B Y} {* node x: the cell's xdut.N_M1_s} {bx vss x I=pwl(v(A,vss),-2e-06,0,-1e-06,0}}

test playback-deck-4 {ports without VSS, a pin that is no port and a node that is neither fail} -body {
    set model [playback_test::sn_model]
    list [catch {igwave::playback::deck $model {VDD A B CI CON SN}} one] $one \
        [catch {igwave::playback::deck $model {VSS VDD B CI CON SN}} two] $two \
        [catch {igwave::playback::deck [dict set model nodes n N_M2_d] {VSS VDD A B CI SN}} three] $three
} -result {1 {model (TEST A_SN_Bh_CIl): the ports (VDD A B CI CON SN) hold no VSS} 1 {model (TEST A_SN_Bh_CIl): model node pin (A) is not a port of TEST (VSS VDD B CI CON SN)} 1 {model (TEST A_SN_Bh_CIl): model node n (N_M2_d) is not a port of TEST (VSS VDD A B CI SN)}}

test playback-deck-5 {a table of five axes, an axis that is no node and values of the wrong shape fail} -body {
    set caps [playback_test::plain_caps {pin out}]
    set five [playback_test::model FIVE {pin A out Y} {out {axes {pin out pin out pin} grids {{0 1} {0 1} {0 1} {0 1} {0 1}} values {}}} $caps]
    set axis [playback_test::model AXIS {pin A out Y} {out {axes {pin z} grids {{0 1} {0 1}} values {{0 0} {0 0}}}} $caps]
    set shape [playback_test::model SHAPE {pin A out Y} {out {axes {pin out} grids {{0 1} {0 1}} values {{0 0} {0}}}} $caps]
    lmap model [list $five $axis $shape] {
        catch {igwave::playback::deck $model {VSS VDD A Y}} message
        set message
    }
} -result {{model (TEST FIVE): table out has 5 axes, 2 to 4 are written} {model (TEST AXIS): table out has axis z, which is not a model node} {model (TEST SHAPE): table out values are not 2x2 numbers}}

test playback-deck-6 {a model without caps, an unknown option and a bad -plain fail} -body {
    set model [playback_test::sn_model]
    list [catch {igwave::playback::deck [dict remove $model caps] {VSS VDD A B CI CON SN} -source m.csm} one] $one \
        [catch {igwave::playback::deck $model {VSS VDD A B CI CON SN} -title x} two] $two \
        [catch {igwave::playback::deck $model {VSS VDD A B CI CON SN} -plain both} three] $three
} -result {1 {m.csm has no caps} 1 {unknown option -title, expected one of -source, -plain, -ends} 1 {-plain is later or earlier, got both}}

test playback-deck-8 {two model nodes on one port and hat ends of another kind fail} -body {
    set model [playback_test::model MEET {pin A n Y out Y} {} [playback_test::plain_caps {pin n out}]]
    list [catch {igwave::playback::deck $model {VSS VDD A Y}} one] $one \
        [catch {igwave::playback::deck [playback_test::sn_model] {VSS VDD A B CI CON SN} -ends flat} two] $two \
        [catch {igwave::playback::hat_pwl {0 1} 0 flat} three] $three
} -result {1 {model (TEST MEET): model nodes meet at Y} 1 {-ends is zero or linear, got flat} 1 {hat ends are zero or linear, got flat}}

test playback-deck-9 {each term of a four-axis table is the hats of pin, x and y times a pwl() of the output, and lines of zeros are left out} -body {
    set model [playback_test::table_model FOUR {pin x y out}]
    set values [dict get $model tables out values]
    lset values 0 [lrepeat 3 [lrepeat 3 {0 0 0}]]
    lset values 1 2 1 {0 0.0 0}
    dict set model tables out values $values
    set joined [string map {"\n+ " ""} [igwave::playback::deck $model {VSS VDD A N M Y}]]
    set line [lsearch -inline [split $joined \n] {bout *}]
    set hat {pwl\(v\(%s,VSS\),[^()]*\)\*}
    set term [format "$hat$hat$hat%s" A N M {pwl\(v\(Y,VSS\),-0.05,[^()]*\)}]
    list [regexp -all {pwl\(v\(Y,VSS\)} $line] [regexp -all $term $line]
} -result {17 17}

test playback-deck-10 {a second internal node y is named node_y beside the output Y, and gets its couplings and ground capacitance as x does} -body {
    set table {axes {pin x y out} grids {{0 0.7} {0 0.7} {0 0.7} {0 0.7}}
        values {{{{1 2} {3 4}} {{5 6} {7 8}}} {{{9 10} {11 12}} {{13 14} {15 16}}}}}
    set model [playback_test::model STACK2 {pin A x xdut.N_M1_s y xdut.N_M2_s out Y} [dict create y $table] \
        [dict create total {pin 4e-16 x 3e-16 y 2e-16 out 5e-16} \
            coupling {{pin x} 1e-16 {x pin} 1e-16 {x y} 5e-17 {y x} 5e-17 {y out} 2e-17 {out y} 3e-17}] {B 1}]
    set lines [split [igwave::playback::deck $model {VSS VDD A B Y} -plain earlier] \n]
    list [lsearch -inline -all $lines {\* node*}] [lsearch -inline $lines {\* current*}] \
        [string range [lsearch -inline $lines {by *}] 0 36] [lsearch -inline -all -regexp $lines {^c|ddt}]
} -result {{{* node x: the cell's xdut.N_M1_s} {* node y at node_y: the cell's xdut.N_M2_s}} {* current into node_y over A, x, node_y, Y} {by VSS node_y I=pwl(v(A,VSS),-2e-06,0} {{cpin_x A x 1e-16} {cx_y x node_y 5e-17} {cy_out node_y Y 3e-17} {bout_y VSS Y I=-1e-17*ddt(v(node_y,VSS))} {cpin A VSS 3e-16} {cx x VSS 1.5e-16} {cy node_y VSS 1.2e-16} {cout Y VSS 4.7e-16}}}

test playback-deck-11 {an internal node whose role and node_ROLE both name ports fails} -body {
    set model [playback_test::model CLASH {pin A y xdut.N_M2_s out Z} {} [playback_test::plain_caps {pin y out}]]
    igwave::playback::deck $model {VSS VDD A Y NODE_Y Z}
} -returnCodes error -result {model (TEST CLASH): internal node y has the name of a port, as has node_y}

test playback-deck-12 {the other output o sits at its port after the output, with its current and its coupling to the output, and o before the output or another node after it fails} -body {
    set table {axes {pin out o} grids {{0 0.7} {0 0.7} {0 0.7}} values {{{1 2} {3 4}} {{5 6} {7 8}}}}
    set caps [dict create total {pin 4e-16 out 5e-16 o 3e-16} coupling {{out o} 1e-16 {o out} 1e-16}]
    set model [playback_test::model CON {pin A out CON o SN} [dict create o $table] $caps {B 1 CI 0}]
    set lines [split [igwave::playback::deck $model {VSS VDD A B CI CON SN}] \n]
    set before [playback_test::model BEFORE {pin A o SN out CON} {} $caps {B 1 CI 0}]
    set other [playback_test::model OTHER {pin A out CON z SN} {} $caps {B 1 CI 0}]
    list [string range [lsearch -inline $lines {bo *}] 0 28] [lsearch -inline -all -regexp $lines {^c}] \
        [catch {igwave::playback::deck $before {VSS VDD A B CI CON SN}} one] $one \
        [catch {igwave::playback::deck $other {VSS VDD A B CI CON SN}} two] $two
} -result {{bo VSS SN I=pwl(v(A,VSS),-2e-} {{cout_o CON SN 1e-16} {cpin A VSS 4e-16} {cout CON VSS 4e-16} {co SN VSS 2e-16}} 1 {model (TEST BEFORE): model nodes run pin, o, out, not from pin to out and the other output o} 1 {model (TEST OTHER): model nodes run pin, out, z, not from pin to out and the other output o}}

test playback-deck-7 {the subcircuit is named cell, two underscores, arc} -body {
    igwave::playback::subcircuit_name [playback_test::sn_model]
} -result TEST__A_SN_Bh_CIl

# model files

test playback-file-1 {a missing model file fails naming the file} -body {
    igwave::csm::load [file join $playback_test::scratch missing.csm]
} -returnCodes error -match glob -result {*missing.csm*}

test playback-file-2 {a garbled model file and files without tables or caps fail naming the file} -body {
    set garbled [playback_test::write garbled.csm "cell NAND2xp5_ASAP7_75t_R tables \{out"]
    set model [playback_test::sn_model]
    set untabled [playback_test::write untabled.csm [dict remove $model tables]]
    set uncapped [playback_test::write uncapped.csm [dict remove $model caps]]
    lmap file [list $garbled $untabled $uncapped] {
        catch {igwave::csm::load $file} message
        expr {$message eq "$file is not a model file"}
    }
} -result {1 1 1}

test playback-hold-1 {side inputs are held at their state by 1 Gohm} -body {
    set text [igwave::playback::deck [playback_test::sn_model] {VSS VDD A B CI CON SN}]
    lsearch -inline -all [split $text \n] rhold_*
} -result {{rhold_B B VDD 1e9} {rhold_CI CI VSS 1e9}}

test playback-hold-2 {the other output of a CON arc, not a node of its model, is held at VSS by 1 Gohm} -body {
    set table {axes {pin out} grids {{0 0.7} {0 0.7}} values {{1e-5 2e-5} {3e-5 -4e-5}}}
    set model [playback_test::model A_CON_Bh_CIl {pin A out CON} [dict create out $table] \
        [playback_test::plain_caps {pin out}] {B 1 CI 0}]
    lsearch -inline -all [split [igwave::playback::deck $model {VSS VDD A B CI CON SN}] \n] rhold_*
} -result {{rhold_B B VDD 1e9} {rhold_CI CI VSS 1e9} {rhold_SN SN VSS 1e9}}

namespace delete playback_test
