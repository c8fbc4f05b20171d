namespace eval igwave::interp {}

# interval of x on an ascending axis: the index of its left point, and the
# fraction within it; outside the axis the end interval extrapolates
proc igwave::interp::locate {axis x} {
    set count [llength $axis]
    if {$count < 2} {
        error "axis has [llength $axis] points, at least 2 are needed"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$x < [lindex $axis $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set left [lindex $axis $low]
    set right [lindex $axis $high]
    if {!($right > $left)} {
        error "axis is not ascending at point $low ($left, then $right)"
    }
    return [list $low [expr {($x - $left) / double($right - $left)}] [expr {$right - $left}]]
}

# bilinear lookup of values(i,j) on axes x (rows) and y (columns)
proc igwave::interp::bilinear {xaxis yaxis values x y} {
    return [lindex [bilinear_slope $xaxis $yaxis $values $x $y] 0]
}

# bilinear lookup with the partial derivatives in x and y
proc igwave::interp::bilinear_slope {xaxis yaxis values x y} {
    lassign [locate $xaxis $x] i u dx
    lassign [locate $yaxis $y] j v dy
    set row0 [lindex $values $i]
    set row1 [lindex $values [expr {$i + 1}]]
    set f00 [lindex $row0 $j]
    set f01 [lindex $row0 [expr {$j + 1}]]
    set f10 [lindex $row1 $j]
    set f11 [lindex $row1 [expr {$j + 1}]]
    set value [expr {(1 - $u) * ((1 - $v) * $f00 + $v * $f01) + $u * ((1 - $v) * $f10 + $v * $f11)}]
    set slope_x [expr {((1 - $v) * ($f10 - $f00) + $v * ($f11 - $f01)) / $dx}]
    set slope_y [expr {((1 - $u) * ($f01 - $f00) + $u * ($f11 - $f10)) / $dy}]
    return [list $value $slope_x $slope_y]
}

# bilinear lookup held flat past the ends of both axes, with the partial
# derivatives in x and y, each zero where its axis is held
proc igwave::interp::bilinear_flat {xaxis yaxis values x y} {
    set held_x [expr {$x < [lindex $xaxis 0] || $x > [lindex $xaxis end]}]
    set held_y [expr {$y < [lindex $yaxis 0] || $y > [lindex $yaxis end]}]
    set x [expr {min(max($x, [lindex $xaxis 0]), [lindex $xaxis end])}]
    set y [expr {min(max($y, [lindex $yaxis 0]), [lindex $yaxis end])}]
    lassign [bilinear_slope $xaxis $yaxis $values $x $y] value slope_x slope_y
    return [list $value [expr {$held_x ? 0.0 : $slope_x}] [expr {$held_y ? 0.0 : $slope_y}]]
}

# trilinear lookup of values(i,j,k) with the three partial derivatives
proc igwave::interp::trilinear_slope {xaxis yaxis zaxis values x y z} {
    lassign [locate $xaxis $x] i u dx
    lassign [locate $yaxis $y] j v dy
    lassign [locate $zaxis $z] k w dz
    foreach a {0 1} {
        foreach b {0 1} {
            foreach c {0 1} {
                set f$a$b$c [lindex $values [expr {$i + $a}] [expr {$j + $b}] [expr {$k + $c}]]
            }
        }
    }
    set value 0.0
    set slope_x 0.0
    set slope_y 0.0
    set slope_z 0.0
    foreach a {0 1} {
        set weight_x [expr {$a ? $u : 1 - $u}]
        set sign_x [expr {$a ? 1.0 : -1.0}]
        foreach b {0 1} {
            set weight_y [expr {$b ? $v : 1 - $v}]
            set sign_y [expr {$b ? 1.0 : -1.0}]
            foreach c {0 1} {
                set weight_z [expr {$c ? $w : 1 - $w}]
                set sign_z [expr {$c ? 1.0 : -1.0}]
                set f [set f$a$b$c]
                set value [expr {$value + $weight_x * $weight_y * $weight_z * $f}]
                set slope_x [expr {$slope_x + $sign_x * $weight_y * $weight_z * $f}]
                set slope_y [expr {$slope_y + $weight_x * $sign_y * $weight_z * $f}]
                set slope_z [expr {$slope_z + $weight_x * $weight_y * $sign_z * $f}]
            }
        }
    }
    return [list $value [expr {$slope_x / $dx}] [expr {$slope_y / $dy}] [expr {$slope_z / $dz}]]
}

# quadrilinear lookup of values(i,j,k,l) with the four partial derivatives
proc igwave::interp::quadrilinear_slope {xaxis yaxis zaxis waxis values x y z w} {
    lassign [locate $xaxis $x] i fraction_x dx
    lassign [locate $yaxis $y] j fraction_y dy
    lassign [locate $zaxis $z] k fraction_z dz
    lassign [locate $waxis $w] l fraction_w dw
    foreach a {0 1} {
        foreach b {0 1} {
            foreach c {0 1} {
                foreach d {0 1} {
                    set f$a$b$c$d [lindex $values [expr {$i + $a}] [expr {$j + $b}] [expr {$k + $c}] [expr {$l + $d}]]
                }
            }
        }
    }
    set value 0.0
    set slope_x 0.0
    set slope_y 0.0
    set slope_z 0.0
    set slope_w 0.0
    foreach a {0 1} {
        set weight_x [expr {$a ? $fraction_x : 1 - $fraction_x}]
        set sign_x [expr {$a ? 1.0 : -1.0}]
        foreach b {0 1} {
            set weight_y [expr {$b ? $fraction_y : 1 - $fraction_y}]
            set sign_y [expr {$b ? 1.0 : -1.0}]
            foreach c {0 1} {
                set weight_z [expr {$c ? $fraction_z : 1 - $fraction_z}]
                set sign_z [expr {$c ? 1.0 : -1.0}]
                foreach d {0 1} {
                    set weight_w [expr {$d ? $fraction_w : 1 - $fraction_w}]
                    set sign_w [expr {$d ? 1.0 : -1.0}]
                    set f [set f$a$b$c$d]
                    set value [expr {$value + $weight_x * $weight_y * $weight_z * $weight_w * $f}]
                    set slope_x [expr {$slope_x + $sign_x * $weight_y * $weight_z * $weight_w * $f}]
                    set slope_y [expr {$slope_y + $weight_x * $sign_y * $weight_z * $weight_w * $f}]
                    set slope_z [expr {$slope_z + $weight_x * $weight_y * $sign_z * $weight_w * $f}]
                    set slope_w [expr {$slope_w + $weight_x * $weight_y * $weight_z * $sign_w * $f}]
                }
            }
        }
    }
    return [list $value [expr {$slope_x / $dx}] [expr {$slope_y / $dy}] [expr {$slope_z / $dz}] [expr {$slope_w / $dw}]]
}
