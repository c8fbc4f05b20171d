package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval arcs_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch [file join $project build test [pid] arcs]
    file delete -force $scratch
    file mkdir $scratch
    variable kit [igwave::kit::open]
    variable runs {}

    proc cell_file {cell} {
        variable kit
        variable scratch
        set file [file join $scratch $cell.sp]
        if {![file exists $file]} {
            igwave::kit::cell_netlist $kit $cell $file
        }
        return $file
    }

    proc circuit {cell} {
        igwave::netlist::read [cell_file $cell] $cell
    }

    # one logic run per cell for the whole file
    proc levels {cell} {
        variable kit
        variable scratch
        variable runs
        if {![dict exists $runs $cell]} {
            dict set runs $cell [igwave::arcs::logic $kit $cell [cell_file $cell] \
                [file join $scratch logic $cell]]
        }
        return [dict get $runs $cell]
    }

    # pin columns of the logic rows
    proc pins {levels} {
        set pins [concat [dict get $levels inputs] [dict get $levels outputs]]
        lmap row [dict get $levels rows] {
            set values {}
            foreach pin $pins {
                lappend values [dict get $row $pin]
            }
            set values
        }
    }

    proc table {inputs outputs rows} {
        set pins [concat $inputs $outputs]
        dict create inputs $inputs outputs $outputs rows [lmap values $rows {
            set row {}
            foreach pin $pins value $values {
                dict set row $pin $value
            }
            set row
        }]
    }

    proc summary {arcs} {
        lmap arc $arcs {list [dict get $arc id] [dict get $arc when] [dict get $arc sense]}
    }

    proc kinds {cell} {
        set circuit [circuit $cell]
        set levels [levels $cell]
        lmap arc [igwave::arcs::find $levels] {
            list [dict get $arc id] {*}[igwave::arcs::classify $circuit $arc $levels]
        }
    }

    variable nand2 [table {A B} Y {
        {0 0 1}
        {0 1 1}
        {1 0 1}
        {1 1 0}
    }]

    variable aoi22 [table {A1 A2 B1 B2} Y {
        {0 0 0 0 1}
        {0 0 0 1 1}
        {0 0 1 0 1}
        {0 0 1 1 0}
        {0 1 0 0 1}
        {0 1 0 1 1}
        {0 1 1 0 1}
        {0 1 1 1 0}
        {1 0 0 0 1}
        {1 0 0 1 1}
        {1 0 1 0 1}
        {1 0 1 1 0}
        {1 1 0 0 0}
        {1 1 0 1 0}
        {1 1 1 0 0}
        {1 1 1 1 0}
    }]

    variable aoi22_function {(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)}

    variable aoi22_arcs {
        {A1_Y_A2h_B1l_B2l {(A2 * !B1 * !B2)} negative_unate}
        {A1_Y_A2h_B1l_B2h {(A2 * !B1 * B2)} negative_unate}
        {A1_Y_A2h_B1h_B2l {(A2 * B1 * !B2)} negative_unate}
        {A2_Y_A1h_B1l_B2l {(A1 * !B1 * !B2)} negative_unate}
        {A2_Y_A1h_B1l_B2h {(A1 * !B1 * B2)} negative_unate}
        {A2_Y_A1h_B1h_B2l {(A1 * B1 * !B2)} negative_unate}
        {B1_Y_A1l_A2l_B2h {(!A1 * !A2 * B2)} negative_unate}
        {B1_Y_A1l_A2h_B2h {(!A1 * A2 * B2)} negative_unate}
        {B1_Y_A1h_A2l_B2h {(A1 * !A2 * B2)} negative_unate}
        {B2_Y_A1l_A2l_B1h {(!A1 * !A2 * B1)} negative_unate}
        {B2_Y_A1l_A2h_B1h {(!A1 * A2 * B1)} negative_unate}
        {B2_Y_A1h_A2l_B1h {(A1 * !A2 * B1)} negative_unate}
    }

    variable maji [table {A B C} Y {
        {0 0 0 1}
        {0 0 1 1}
        {0 1 0 1}
        {0 1 1 0}
        {1 0 0 1}
        {1 0 1 0}
        {1 1 0 0}
        {1 1 1 0}
    }]

    variable maji_function {(!A * !B) + (!A * !C) + (!B * !C)}

    variable maji_arcs {
        {id A_Y_Bl_Ch related A output Y side {B 0 C 1} when {(!B * C)} sdf_cond {B == 1'b0 && C == 1'b1} sense negative_unate}
        {id A_Y_Bh_Cl related A output Y side {B 1 C 0} when {(B * !C)} sdf_cond {B == 1'b1 && C == 1'b0} sense negative_unate}
        {id B_Y_Al_Ch related B output Y side {A 0 C 1} when {(!A * C)} sdf_cond {A == 1'b0 && C == 1'b1} sense negative_unate}
        {id B_Y_Ah_Cl related B output Y side {A 1 C 0} when {(A * !C)} sdf_cond {A == 1'b1 && C == 1'b0} sense negative_unate}
        {id C_Y_Al_Bh related C output Y side {A 0 B 1} when {(!A * B)} sdf_cond {A == 1'b0 && B == 1'b1} sense negative_unate}
        {id C_Y_Ah_Bl related C output Y side {A 1 B 0} when {(A * !B)} sdf_cond {A == 1'b1 && B == 1'b0} sense negative_unate}
    }

    variable inverter [table A Y {
        {0 1}
        {1 0}
    }]
}

# logic levels

test arcs-level-1 {levels just outside the band of VDD read as 0 and 1} -body {
    list [igwave::arcs::level 0.0699 0.7] [igwave::arcs::level 0.6301 0.7] \
        [igwave::arcs::level -0.001 0.7] [igwave::arcs::level 0.701 0.7]
} -result {0 1 0 1}

test arcs-level-2 {a level just inside the band from below fails} -body {
    igwave::arcs::level 0.0701 0.7
} -returnCodes error -result {0.0701 V is no logic level at VDD 0.7 V}

test arcs-level-3 {a level just inside the band from above fails} -body {
    igwave::arcs::level 0.6299 0.7
} -returnCodes error -result {0.6299 V is no logic level at VDD 0.7 V}

test arcs-level-4 {a level that is no number fails} -body {
    igwave::arcs::level nan 0.7
} -returnCodes error -result {level of nan against VDD 0.7}

# logic runs against hand-written tables

test arcs-logic-1 {NAND2xp5 logic run gives the NAND table} -body {
    set levels [arcs_test::levels NAND2xp5_ASAP7_75t_R]
    list [dict get $levels inputs] [dict get $levels outputs] [dict get $levels internal] \
        [expr {[arcs_test::pins $levels] eq [arcs_test::pins $arcs_test::nand2]}]
} -result {{A B} Y {} 1}

test arcs-logic-2 {AOI22xp5 logic run gives the AOI22 table} -body {
    set levels [arcs_test::levels AOI22xp5_ASAP7_75t_L]
    list [dict get $levels inputs] [dict get $levels outputs] [dict get $levels internal] \
        [expr {[arcs_test::pins $levels] eq [arcs_test::pins $arcs_test::aoi22]}]
} -result {{A1 A2 B1 B2} Y {} 1}

test arcs-logic-3 {BUFx8 logic run keeps its internal stage output} -body {
    set levels [arcs_test::levels BUFx8_ASAP7_75t_SL]
    list [dict get $levels internal] [dict get $levels rows]
} -result {4 {{A 0 Y 0 4 1} {A 1 Y 1 4 0}}}

test arcs-logic-4 {a missing netlist file fails} -body {
    igwave::arcs::logic $arcs_test::kit NAND2xp5_ASAP7_75t_R \
        [file join $arcs_test::scratch none.sp] [file join $arcs_test::scratch none]
} -returnCodes error -match glob -result {netlist * does not exist}

test arcs-logic-5 {a logic run that ngspice fails is an error} -body {
    set kit [dict replace $arcs_test::kit models [file join $arcs_test::scratch none.pm]]
    igwave::arcs::logic $kit INVx1_ASAP7_75t_R [arcs_test::cell_file INVx1_ASAP7_75t_R] \
        [file join $arcs_test::scratch broken]
} -returnCodes error -match glob -result {logic run of INVx1_ASAP7_75t_R failed: *}

test arcs-logic-6 {MAJIxp5 logic run gives the inverting majority table} -body {
    set levels [arcs_test::levels MAJIxp5_ASAP7_75t_R]
    list [dict get $levels inputs] [dict get $levels outputs] [dict get $levels internal] \
        [expr {[arcs_test::pins $levels] eq [arcs_test::pins $arcs_test::maji]}]
} -result {{A B C} Y {} 1}

test arcs-logic-7 {INVx1 logic run gives the inverter table} -body {
    set levels [arcs_test::levels INVx1_ASAP7_75t_R]
    list [dict get $levels inputs] [dict get $levels outputs] [dict get $levels internal] \
        [arcs_test::pins $levels]
} -result {A Y {} {{0 1} {1 0}}}

# function strings

test arcs-function-1 {NAND2xp5 function from the logic run and from the table} -body {
    list [igwave::arcs::function [arcs_test::levels NAND2xp5_ASAP7_75t_R] Y] \
        [igwave::arcs::function $arcs_test::nand2 Y]
} -result {{(!A) + (!B)} {(!A) + (!B)}}

test arcs-function-2 {AOI22xp5 function from the logic run and from the table} -body {
    list [expr {[igwave::arcs::function [arcs_test::levels AOI22xp5_ASAP7_75t_L] Y] eq $arcs_test::aoi22_function}] \
        [expr {[igwave::arcs::function $arcs_test::aoi22 Y] eq $arcs_test::aoi22_function}]
} -result {1 1}

test arcs-function-3 {row order does not change the function} -body {
    set reversed [dict replace $arcs_test::aoi22 rows [lreverse [dict get $arcs_test::aoi22 rows]]]
    expr {[igwave::arcs::function $reversed Y] eq $arcs_test::aoi22_function}
} -result 1

test arcs-function-4 {a consensus term is left out} -body {
    igwave::arcs::function [arcs_test::table {A B C} Y {
        {0 0 0 0} {0 0 1 0} {0 1 0 1} {0 1 1 1}
        {1 0 0 0} {1 0 1 1} {1 1 0 0} {1 1 1 1}
    }] Y
} -result {(!A * B) + (A * C)}

test arcs-function-5 {a cyclic table gets three terms, not four} -body {
    set function [igwave::arcs::function [arcs_test::table {A B C} Y {
        {0 0 0 1} {0 0 1 1} {0 1 0 1} {0 1 1 0}
        {1 0 0 0} {1 0 1 1} {1 1 0 1} {1 1 1 1}
    }] Y]
    llength [regexp -all -inline {\(} $function]
} -result 3

test arcs-function-6 {six inputs are supported} -body {
    set rows {}
    for {set index 0} {$index < 64} {incr index} {
        set bits [igwave::arcs::vector_bits $index 6]
        lappend rows [concat $bits [expr {$index == 63}]]
    }
    igwave::arcs::function [arcs_test::table {A B C D E F} Y $rows] Y
} -result {(A * B * C * D * E * F)}

test arcs-function-7 {seven inputs fail} -body {
    set rows {}
    for {set index 0} {$index < 128} {incr index} {
        set bits [igwave::arcs::vector_bits $index 7]
        lappend rows [concat $bits [expr {$index == 127}]]
    }
    igwave::arcs::function [arcs_test::table {A B C D E F G} Y $rows] Y
} -returnCodes error -result {truth table has 7 inputs, at most 6 are supported}

test arcs-function-8 {a table missing a row fails} -body {
    set garbled [dict replace $arcs_test::aoi22 rows [lreplace [dict get $arcs_test::aoi22 rows] 5 5]]
    igwave::arcs::function $garbled Y
} -returnCodes error -result {truth table has no row for input vector 0 1 0 1 of A1 A2 B1 B2}

test arcs-function-9 {a table with a repeated row fails} -body {
    set rows [dict get $arcs_test::nand2 rows]
    igwave::arcs::function [dict replace $arcs_test::nand2 rows [lreplace $rows 3 3 [lindex $rows 2]]] Y
} -returnCodes error -result {truth table holds input vector 1 0 twice}

test arcs-function-10 {a table with a level other than 0 or 1 fails} -body {
    igwave::arcs::function [arcs_test::table {A B} Y {{0 0 1} {0 1 1} {1 0 1} {1 1 x}}] Y
} -returnCodes error -result {truth table row {A 1 B 1 Y x}: Y is not 0 or 1}

test arcs-function-11 {a constant output fails} -body {
    igwave::arcs::function [arcs_test::table {A B} Y {{0 0 1} {0 1 1} {1 0 1} {1 1 1}}] Y
} -returnCodes error -result {output Y is 1 for every input vector}

test arcs-function-12 {an output the table does not hold fails} -body {
    igwave::arcs::function $arcs_test::nand2 Z
} -returnCodes error -result {truth table has no output Z}

test arcs-function-13 {MAJIxp5 function from the logic run and from the table} -body {
    list [igwave::arcs::function [arcs_test::levels MAJIxp5_ASAP7_75t_R] Y] \
        [igwave::arcs::function $arcs_test::maji Y]
} -result {{(!A * !B) + (!A * !C) + (!B * !C)} {(!A * !B) + (!A * !C) + (!B * !C)}}

test arcs-function-14 {INVx1 function from the logic run and from the table} -body {
    list [igwave::arcs::function [arcs_test::levels INVx1_ASAP7_75t_R] Y] \
        [igwave::arcs::function $arcs_test::inverter Y]
} -result {(!A) (!A)}

# arcs

test arcs-find-1 {NAND2xp5 arcs from the logic run} -body {
    igwave::arcs::find [arcs_test::levels NAND2xp5_ASAP7_75t_R]
} -result {{id A_Y_Bh related A output Y side {B 1} when (B) sdf_cond {B == 1'b1} sense negative_unate} {id B_Y_Ah related B output Y side {A 1} when (A) sdf_cond {A == 1'b1} sense negative_unate}}

test arcs-find-2 {NAND2xp5 arcs from the table equal those of the logic run} -body {
    expr {[igwave::arcs::find $arcs_test::nand2] eq [igwave::arcs::find [arcs_test::levels NAND2xp5_ASAP7_75t_R]]}
} -result 1

test arcs-find-3 {AOI22xp5 has twelve arcs, each with its when and sense} -body {
    expr {[arcs_test::summary [igwave::arcs::find [arcs_test::levels AOI22xp5_ASAP7_75t_L]]] eq [lrange $arcs_test::aoi22_arcs 0 end]}
} -result 1

test arcs-find-4 {AOI22xp5 arcs from the table equal those of the logic run} -body {
    expr {[igwave::arcs::find $arcs_test::aoi22] eq [igwave::arcs::find [arcs_test::levels AOI22xp5_ASAP7_75t_L]]}
} -result 1

test arcs-find-5 {AOI22xp5 sdf_cond names the whole side state} -body {
    dict get [lindex [igwave::arcs::find $arcs_test::aoi22] 0] sdf_cond
} -result {A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0}

test arcs-find-6 {a positive unate arc follows its pin} -body {
    arcs_test::summary [igwave::arcs::find [arcs_test::table {A B} Y {{0 0 0} {0 1 0} {1 0 0} {1 1 1}}]]
} -result {{A_Y_Bh (B) positive_unate} {B_Y_Ah (A) positive_unate}}

test arcs-find-7 {arcs of a table missing a row fail} -body {
    igwave::arcs::find [dict replace $arcs_test::nand2 rows [lrange [dict get $arcs_test::nand2 rows] 0 2]]
} -returnCodes error -result {truth table has no row for input vector 1 1 of A B}

test arcs-find-8 {MAJIxp5 has six arcs, each with its related pin, when, sdf_cond and sense} -body {
    expr {[igwave::arcs::find [arcs_test::levels MAJIxp5_ASAP7_75t_R]] eq [lrange $arcs_test::maji_arcs 0 end]}
} -result 1

test arcs-find-9 {MAJIxp5 arcs are all negative unate with a two-pin when} -body {
    arcs_test::summary [igwave::arcs::find [arcs_test::levels MAJIxp5_ASAP7_75t_R]]
} -result {{A_Y_Bl_Ch {(!B * C)} negative_unate} {A_Y_Bh_Cl {(B * !C)} negative_unate} {B_Y_Al_Ch {(!A * C)} negative_unate} {B_Y_Ah_Cl {(A * !C)} negative_unate} {C_Y_Al_Bh {(!A * B)} negative_unate} {C_Y_Ah_Bl {(A * !B)} negative_unate}}

test arcs-find-10 {MAJIxp5 sdf_cond names the whole side state} -body {
    lmap arc [igwave::arcs::find [arcs_test::levels MAJIxp5_ASAP7_75t_R]] {dict get $arc sdf_cond}
} -result {{B == 1'b0 && C == 1'b1} {B == 1'b1 && C == 1'b0} {A == 1'b0 && C == 1'b1} {A == 1'b1 && C == 1'b0} {A == 1'b0 && B == 1'b1} {A == 1'b1 && B == 1'b0}}

test arcs-find-11 {MAJIxp5 arcs from the table equal those of the logic run} -body {
    list [expr {[igwave::arcs::find $arcs_test::maji] eq [igwave::arcs::find [arcs_test::levels MAJIxp5_ASAP7_75t_R]]}] \
        [expr {[igwave::arcs::find $arcs_test::maji] eq [lrange $arcs_test::maji_arcs 0 end]}]
} -result {1 1}

test arcs-find-12 {INVx1 has one arc with no when and no sdf_cond} -body {
    igwave::arcs::find [arcs_test::levels INVx1_ASAP7_75t_R]
} -result {{id A_Y related A output Y side {} when {} sdf_cond {} sense negative_unate}}

test arcs-find-13 {INVx1 arcs from the table equal those of the logic run} -body {
    expr {[igwave::arcs::find $arcs_test::inverter] eq [igwave::arcs::find [arcs_test::levels INVx1_ASAP7_75t_R]]}
} -result 1

# stage classification

test arcs-classify-1 {NAND2xp5 arcs are single stage} -body {
    arcs_test::kinds NAND2xp5_ASAP7_75t_R
} -result {{A_Y_Bh kind single nodes {A Y}} {B_Y_Ah kind single nodes {B Y}}}

test arcs-classify-2 {AOI22xp5 arcs are single stage} -body {
    set kinds [arcs_test::kinds AOI22xp5_ASAP7_75t_L]
    list [llength $kinds] [lsort -unique [lmap kind $kinds {dict get [lrange $kind 1 end] kind}]] \
        [lsort -unique [lmap kind $kinds {llength [dict get [lrange $kind 1 end] nodes]}]]
} -result {12 single 2}

test arcs-classify-3 {MAJIxp5 arcs are single stage} -body {
    set kinds [arcs_test::kinds MAJIxp5_ASAP7_75t_R]
    list [llength $kinds] [lsort -unique [lmap kind $kinds {dict get [lrange $kind 1 end] kind}]]
} -result {6 single}

test arcs-classify-4 {INVx1 has one single-stage arc} -body {
    list [arcs_test::summary [igwave::arcs::find [arcs_test::levels INVx1_ASAP7_75t_R]]] \
        [arcs_test::kinds INVx1_ASAP7_75t_R]
} -result {{{A_Y {} negative_unate}} {{A_Y kind single nodes {A Y}}}}

test arcs-classify-5 {BUFx8 has one two-stage arc through its internal net} -body {
    list [arcs_test::summary [igwave::arcs::find [arcs_test::levels BUFx8_ASAP7_75t_SL]]] \
        [arcs_test::kinds BUFx8_ASAP7_75t_SL]
} -result {{{A_Y {} positive_unate}} {{A_Y kind two nodes {A 4 Y}}}}

test arcs-classify-6 {XOR2xp5 is two-stage with the side input at 0 and single with it at 1} -body {
    arcs_test::kinds XOR2xp5_ASAP7_75t_SL
} -result {{A_Y_Bl kind two3 nodes {A 5 Y}} {A_Y_Bh kind single nodes {A Y}} {B_Y_Al kind two3 nodes {B 5 Y}} {B_Y_Ah kind single nodes {B Y}}}

test arcs-classify-7 {FAx1 carry arcs are single stage, sum arcs are two-stage where the carry switches} -body {
    set counts {}
    foreach kind [arcs_test::kinds FAx1_ASAP7_75t_L] {
        set id [lindex $kind 0]
        set output [lindex [split $id _] 1]
        set class [dict get [lrange $kind 1 end] kind]
        if {$class ne "single"} {
            append class " [lindex [dict get [lrange $kind 1 end] nodes] 1]"
        }
        dict incr counts "$output $class"
    }
    lsort -stride 2 -index 0 $counts
} -result {{CON single} 6 {SN single} 6 {SN two3 CON} 6}

test arcs-classify-8 {FAx1 functions} -body {
    set levels [arcs_test::levels FAx1_ASAP7_75t_L]
    list [igwave::arcs::function $levels CON] [igwave::arcs::function $levels SN]
} -result {{(!A * !B) + (!A * !CI) + (!B * !CI)} {(!A * !B * !CI) + (!A * B * CI) + (A * !B * CI) + (A * B * !CI)}}

test arcs-classify-9 {three switching stages fail} -body {
    set circuit [igwave::netlist::read [file join $arcs_test::cases netlist_chain3.sp] CHAIN3]
    set levels [dict create inputs A outputs Y internal {n1 n2} \
        rows {{A 0 Y 1 n1 1 n2 0} {A 1 Y 0 n1 0 n2 1}}]
    igwave::arcs::classify $circuit [lindex [igwave::arcs::find $levels] 0] $levels
} -returnCodes error -result {arc A_Y: 2 internal stage outputs switch (n1, n2), at most one is modelled}

test arcs-classify-10 {an output that does not switch with the pin fails} -body {
    set circuit [arcs_test::circuit NAND2xp5_ASAP7_75t_R]
    set levels [arcs_test::table {A B} Y {{0 0 1} {0 1 1} {1 0 1} {1 1 1}}]
    igwave::arcs::classify $circuit [dict create id A_Y_Bh related A output Y side {B 1}] $levels
} -returnCodes error -result {arc A_Y_Bh: output Y does not switch with A}

test arcs-classify-11 {levels missing the side state fail} -body {
    set circuit [arcs_test::circuit NAND2xp5_ASAP7_75t_R]
    set levels [arcs_test::table {A B} Y {{0 0 1} {1 0 1}}]
    igwave::arcs::classify $circuit [dict create id A_Y_Bh related A output Y side {B 1}] $levels
} -returnCodes error -result {arc A_Y_Bh: 0 logic rows with A at 0 and its side state}

test arcs-classify-12 {levels missing an internal stage output fail} -body {
    set circuit [arcs_test::circuit BUFx8_ASAP7_75t_SL]
    set levels [arcs_test::table A Y {{0 0} {1 1}}]
    igwave::arcs::classify $circuit [dict create id A_Y related A output Y side {}] $levels
} -returnCodes error -result {arc A_Y: logic levels hold no value for stage output 4}

namespace delete arcs_test
cleanupTests
