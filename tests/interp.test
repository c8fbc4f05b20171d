package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval interp_test {
    proc rounded {values} {
        lmap value $values {format %.6g $value}
    }

    # f = 1 + 2x + 3y + 5xy on uneven axes. Bilinear lookup is exact inside
    # every cell, and the unequal coefficients catch swapped axes.
    variable xaxis {0.0 0.1 0.3 0.7}
    variable yaxis {-0.1 0.05 0.2 0.6}
    variable plane [lmap x $xaxis {
        lmap y $yaxis {expr {1 + 2 * $x + 3 * $y + 5 * $x * $y}}
    }]

    # f = 1 + 2x + 3y + 4z + 5xy + 6xz + 7yz + 8xyz, exact under trilinear lookup
    variable zaxis {0.0 0.2 0.5 0.8}
    variable cube [lmap x $xaxis {
        lmap y $yaxis {
            lmap z $zaxis {
                expr {1 + 2 * $x + 3 * $y + 4 * $z + 5 * $x * $y + 6 * $x * $z + 7 * $y * $z + 8 * $x * $y * $z}
            }
        }
    }]

    # g(x) + h(y) with a kink on each axis, g = {0 1 5} on {0 1 3} (slopes 1
    # and 2) and h = {0 2 5} on {0 2 3} (slopes 1 and 3)
    variable kinked {{0 2 5} {1 3 6} {5 7 10}}
}

# locate

test interp-locate-1 {a point inside an interval gives its left index, fraction and width} -body {
    interp_test::rounded [igwave::interp::locate {0.0 0.1 0.3 0.7} 0.2]
} -result {1 0.5 0.2}

test interp-locate-2 {the last point falls at the end of the last interval} -body {
    interp_test::rounded [igwave::interp::locate {0.0 0.1 0.3 0.7} 0.7]
} -result {2 1 0.4}

test interp-locate-3 {past the last point the last interval is used with a fraction above 1} -body {
    interp_test::rounded [igwave::interp::locate {0.0 0.1 0.3 0.7} 0.9]
} -result {2 1.5 0.4}

test interp-locate-4 {an axis of one point fails} -body {
    igwave::interp::locate {0.5} 0.5
} -returnCodes error -result {axis has 1 points, at least 2 are needed}

test interp-locate-5 {an empty axis fails} -body {
    igwave::interp::locate {} 0.5
} -returnCodes error -result {axis has 0 points, at least 2 are needed}

test interp-locate-6 {a point that is not a number fails} -body {
    igwave::interp::locate {0.0 0.1 0.3 0.7} NaN
} -returnCodes error -match glob -result {*non-numeric*}

test interp-locate-7 {an axis in descending order fails} -body {
    igwave::interp::locate {0.7 0.3 0.1 0.0} 0.2
} -returnCodes error -match glob -result {*axis*}

# bilinear

test interp-bilinear-1 {off the grid on both axes: f(0.2, 0.1) = 1 + 0.4 + 0.3 + 0.1 = 1.8} -body {
    interp_test::rounded [igwave::interp::bilinear $interp_test::xaxis $interp_test::yaxis \
        $interp_test::plane 0.2 0.1]
} -result 1.8

test interp-bilinear-2 {in the last interval of both axes: f(0.5, 0.4) = 1 + 1 + 1.2 + 1 = 4.2} -body {
    interp_test::rounded [igwave::interp::bilinear $interp_test::xaxis $interp_test::yaxis \
        $interp_test::plane 0.5 0.4]
} -result 4.2

test interp-bilinear-3 {rows are the first axis: f(0.1, 0.2) = 1.9, not f(0.2, 0.1)} -body {
    interp_test::rounded [igwave::interp::bilinear $interp_test::xaxis $interp_test::yaxis \
        $interp_test::plane 0.1 0.2]
} -result 1.9

test interp-bilinear-4 {a 2 by 2 table at u = 0.25, v = 0.5: 0.75 * 2.5 + 0.25 * 5 = 3.125} -body {
    interp_test::rounded [igwave::interp::bilinear {1.0 3.0} {10.0 20.0} {{1 4} {2 8}} 1.5 15.0]
} -result 3.125

test interp-bilinear-5 {past the last point on both axes: g(4) = 5 + 2 = 7, h(4) = 5 + 3 = 8, sum 15} -body {
    interp_test::rounded [igwave::interp::bilinear {0 1 3} {0 2 3} $interp_test::kinked 4.0 4.0]
} -result 15

test interp-bilinear-6 {before the first point on both axes: g(-1) = -1, h(-1) = -1, sum -2} -body {
    interp_test::rounded [igwave::interp::bilinear {0 1 3} {0 2 3} $interp_test::kinked -1.0 -1.0]
} -result -2

test interp-bilinear-7 {a table row shorter than its axis fails} -body {
    igwave::interp::bilinear {0 1} {0 1 2} {{0 1 2} {3 4}} 0.5 1.5
} -returnCodes error -match glob -result {*empty string*}

test interp-bilinear-8 {an axis of one point fails} -body {
    igwave::interp::bilinear {0.0} {0 1} {{1 2}} 0.0 0.5
} -returnCodes error -result {axis has 1 points, at least 2 are needed}

# bilinear_slope

test interp-slope-1 {off the grid: df/dx = 2 + 5y = 2.5 and df/dy = 3 + 5x = 4 at (0.2, 0.1)} -body {
    interp_test::rounded [igwave::interp::bilinear_slope $interp_test::xaxis $interp_test::yaxis \
        $interp_test::plane 0.2 0.1]
} -result {1.8 2.5 4}

test interp-slope-2 {last interval: df/dx = 4 and df/dy = 5.5 at (0.5, 0.4)} -body {
    interp_test::rounded [igwave::interp::bilinear_slope $interp_test::xaxis $interp_test::yaxis \
        $interp_test::plane 0.5 0.4]
} -result {4.2 4 5.5}

test interp-slope-3 {past the last point the slopes are those of the last interval, 2 and 3} -body {
    interp_test::rounded [igwave::interp::bilinear_slope {0 1 3} {0 2 3} $interp_test::kinked 4.0 4.0]
} -result {15 2 3}

# bilinear_flat

test interp-flat-1 {off the grid on both axes it is the bilinear lookup: 1.8, slopes 2.5 and 4 at (0.2, 0.1)} -body {
    interp_test::rounded [igwave::interp::bilinear_flat $interp_test::xaxis $interp_test::yaxis \
        $interp_test::plane 0.2 0.1]
} -result {1.8 2.5 4}

test interp-flat-2 {in the last interval of both axes: 4.2, slopes 4 and 5.5 at (0.5, 0.4)} -body {
    interp_test::rounded [igwave::interp::bilinear_flat $interp_test::xaxis $interp_test::yaxis \
        $interp_test::plane 0.5 0.4]
} -result {4.2 4 5.5}

test interp-flat-3 {past the last point on both axes the table holds its corner, g(3) + h(3) = 10, with no slope} -body {
    interp_test::rounded [igwave::interp::bilinear_flat {0 1 3} {0 2 3} $interp_test::kinked 4.0 4.0]
} -result {10 0 0}

test interp-flat-4 {before the first point on both axes the table holds its first corner, 0, with no slope} -body {
    interp_test::rounded [igwave::interp::bilinear_flat {0 1 3} {0 2 3} $interp_test::kinked -1.0 -1.0]
} -result {0 0 0}

test interp-flat-5 {past the first axis alone: g(3) + h(2.5) = 5 + 3.5 = 8.5, the slope of y kept at 3} -body {
    interp_test::rounded [igwave::interp::bilinear_flat {0 1 3} {0 2 3} $interp_test::kinked 4.0 2.5]
} -result {8.5 0 3}

test interp-flat-6 {before the second axis alone: g(0.5) + h(0) = 0.5, the slope of x kept at 1} -body {
    interp_test::rounded [igwave::interp::bilinear_flat {0 1 3} {0 2 3} $interp_test::kinked 0.5 -1.0]
} -result {0.5 1 0}

test interp-flat-7 {an axis of one point fails} -body {
    igwave::interp::bilinear_flat {0.0} {0 1} {{1 2}} 0.0 0.5
} -returnCodes error -result {axis has 1 points, at least 2 are needed}

# trilinear_slope

test interp-trilinear-1 {off the grid on all axes at (0.2, 0.1, 0.3): 3.618, slopes 4.54, 6.58, 6.06} -body {
    interp_test::rounded [igwave::interp::trilinear_slope $interp_test::xaxis $interp_test::yaxis \
        $interp_test::zaxis $interp_test::cube 0.2 0.1 0.3]
} -result {3.618 4.54 6.58 6.06}

test interp-trilinear-2 {last interval of all axes at (0.5, 0.4, 0.65): 11.61, slopes 9.98, 12.65, 11.4} -body {
    interp_test::rounded [igwave::interp::trilinear_slope $interp_test::xaxis $interp_test::yaxis \
        $interp_test::zaxis $interp_test::cube 0.5 0.4 0.65]
} -result {11.61 9.98 12.65 11.4}

test interp-trilinear-4 {axes of 3, 4 and 5 points, as stack-node spans give, in the last interval of each at (0.5, 0.4, 0.85): 13.89, slopes 11.82, 14.85, 11.4} -body {
    set xaxis {0.0 0.3 0.7}
    set zaxis {0.0 0.2 0.5 0.8 0.9}
    set cube [lmap x $xaxis {
        lmap y $interp_test::yaxis {
            lmap z $zaxis {
                expr {1 + 2 * $x + 3 * $y + 4 * $z + 5 * $x * $y + 6 * $x * $z + 7 * $y * $z + 8 * $x * $y * $z}
            }
        }
    }]
    interp_test::rounded [igwave::interp::trilinear_slope $xaxis $interp_test::yaxis $zaxis $cube 0.5 0.4 0.85]
} -result {13.89 11.82 14.85 11.4}

test interp-trilinear-3 {an axis of one point fails} -body {
    igwave::interp::trilinear_slope {0 1} {0 1} {0.5} {{{1} {2}} {{3} {4}}} 0.5 0.5 0.5
} -returnCodes error -result {axis has 1 points, at least 2 are needed}

# quadrilinear_slope

namespace eval interp_test {
    # f = 1 + 2x + 3y + 4z + 5w + 6xy + 7zw + 8xyzw, exact under quadrilinear
    # lookup, with a slope of its own on each axis
    variable waxis {0.0 0.15 0.35 0.6}
    variable block [lmap x $xaxis {
        lmap y $yaxis {
            lmap z $zaxis {
                lmap w $waxis {
                    expr {1 + 2 * $x + 3 * $y + 4 * $z + 5 * $w + 6 * $x * $y + 7 * $z * $w + 8 * $x * $y * $z * $w}
                }
            }
        }
    }]

    # the same axes with squares and a cube added, so no cell is multilinear
    variable curved [lmap x $xaxis {
        lmap y $yaxis {
            lmap z $zaxis {
                lmap w $waxis {
                    expr {1 + 2 * $x + 3 * $y ** 2 + 4 * $z * $w + 5 * $w ** 3 + 6 * $x ** 2 * $z + 7 * $x * $y * $w}
                }
            }
        }
    }]

    proc quadrilinear {values point} {
        variable xaxis
        variable yaxis
        variable zaxis
        variable waxis
        igwave::interp::quadrilinear_slope $xaxis $yaxis $zaxis $waxis $values {*}$point
    }
}

test interp-quadrilinear-1 {off the grid on all axes at (0.2, 0.1, 0.3, 0.25): 4.807, slopes 2.66, 4.32, 5.79, 7.148} -body {
    interp_test::rounded [interp_test::quadrilinear $interp_test::block {0.2 0.1 0.3 0.25}]
} -result {4.807 2.66 4.32 5.79 7.148}

test interp-quadrilinear-2 {last interval of all axes at (0.5, 0.4, 0.65, 0.5): 12.295, slopes 5.44, 7.3, 8.3, 10.59} -body {
    interp_test::rounded [interp_test::quadrilinear $interp_test::block {0.5 0.4 0.65 0.5}]
} -result {12.295 5.44 7.3 8.3 10.59}

test interp-quadrilinear-3 {on a table with no multilinear cell the value is the mean of its neighbours 0.1 mV away on each axis, and each slope their central difference} -body {
    # the lookup is linear along each axis inside a cell, so both hold to rounding
    set point {0.2 0.1 0.3 0.25}
    set step 1e-4
    set slopes [lassign [interp_test::quadrilinear $interp_test::curved $point] value]
    set checks {}
    foreach k {0 1 2 3} slope $slopes {
        set above [lindex [interp_test::quadrilinear $interp_test::curved \
            [lreplace $point $k $k [expr {[lindex $point $k] + $step}]]] 0]
        set below [lindex [interp_test::quadrilinear $interp_test::curved \
            [lreplace $point $k $k [expr {[lindex $point $k] - $step}]]] 0]
        lappend checks [expr {abs(0.5 * ($above + $below) - $value) < 1e-12 * abs($value)}] \
            [expr {abs(($above - $below) / (2 * $step) - $slope) < 1e-9 * abs($slope)}]
    }
    set checks
} -result {1 1 1 1 1 1 1 1}

test interp-quadrilinear-4 {an axis of one point fails} -body {
    igwave::interp::quadrilinear_slope {0 1} {0 1} {0 1} {0.5} {{{{1} {2}} {{3} {4}}} {{{5} {6}} {{7} {8}}}} 0.5 0.5 0.5 0.5
} -returnCodes error -result {axis has 1 points, at least 2 are needed}

namespace delete interp_test
cleanupTests
