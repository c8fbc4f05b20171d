# cells for the Liberty writer tests; the table values are arbitrary

proc liberty_case_table {slews loads base slope} {
    lmap slew $slews {
        lmap load $loads {
            expr {$base + 0.1 * $slew + $slope * $load}
        }
    }
}

proc liberty_case_arc {id related when sdf sense slews loads} {
    dict create id $id related $related output Y when $when sdf_cond $sdf sense $sense \
        slews $slews loads $loads \
        cell_rise [liberty_case_table $slews $loads 6.5 4.25] \
        rise_transition [liberty_case_table $slews $loads 9.0 8.5] \
        cell_fall [liberty_case_table $slews $loads 5.5 3.75] \
        fall_transition [liberty_case_table $slews $loads 7.0 6.25]
}

proc liberty_case_cells {} {
    set slews {5 10 20 40 80 160 320}
    set loads {0.36 0.72 1.44 2.88 5.76 11.52 23.04}
    set fine_slews {5 7.5 10 15 20 30 40 60 80 120 160 240 320}
    set nand [dict create name NAND2xp5_ASAP7_75t_R area 0.05832 \
        pg_pins {VDD primary_power VSS primary_ground} \
        inputs {A B} outputs {Y} function {Y "(!A) + (!B)"} \
        capacitance {A {rise 0.52 fall 0.49} B {rise 0.51 fall 0.53}} \
        max_capacitance {Y 23.04} \
        arcs [list \
            [liberty_case_arc A_Y_0 A B "B == 1'b1" negative_unate $slews $loads] \
            [liberty_case_arc B_Y_0 B A "A == 1'b1" negative_unate $fine_slews $loads]]]
    set inverter [dict create name INVx1_ASAP7_75t_R area 0.04374 \
        pg_pins {VDD primary_power VSS primary_ground} \
        inputs {A} outputs {Y} function {Y "(!A)"} \
        capacitance {A {rise 0.61 fall 0.64}} \
        max_capacitance {Y 46.08} \
        arcs [list [liberty_case_arc A_Y "A" "" "" negative_unate \
            $slews {0.72 1.44 2.88 5.76 11.52 23.04 46.08}]]]
    return [list $nand $inverter]
}

# a two-output cell shaped like FAx1, every table value distinct across the cell

proc liberty_case_distinct {slews loads first} {
    set rows {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        set line {}
        for {set column 0} {$column < [llength $loads]} {incr column} {
            lappend line [expr {$first + 4 * $row + 0.5 * $column}]
        }
        lappend rows $line
    }
    return $rows
}

proc liberty_case_adder_arc {number id related output when sdf sense slews loads} {
    set arc [dict create id $id related $related output $output when $when sdf_cond $sdf \
        sense $sense slews $slews loads $loads]
    foreach table {cell_rise rise_transition cell_fall fall_transition} kind {0 1 2 3} {
        dict set arc $table [liberty_case_distinct $slews $loads [expr {100 * $number + 20 * $kind + 1}]]
    }
    return $arc
}

proc liberty_case_adder {} {
    set slews {5 20 80 320}
    set fine_slews {5 10 20 80 320}
    set loads {0.36 1.44 5.76}
    dict create name FAx1_ASAP7_75t_L area 0.2187 \
        pg_pins {VDD primary_power VSS primary_ground} \
        inputs {A B CI} outputs {CON SN} \
        function {
            CON "(!A * !B) + (!A * !CI) + (!B * !CI)"
            SN "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)"
        } \
        capacitance {A {rise 0.62 fall 0.65} B {rise 0.71 fall 0.68} CI {rise 0.55 fall 0.57}} \
        max_capacitance {CON 23.04 SN 11.52} \
        arcs [list \
            [liberty_case_adder_arc 1 A_CON_Bh_CIl A CON "(B * !CI)" "B == 1'b1 && CI == 1'b0" \
                negative_unate $slews $loads] \
            [liberty_case_adder_arc 2 A_SN_Bh_CIl A SN "(B * !CI)" "B == 1'b1 && CI == 1'b0" \
                positive_unate $slews $loads] \
            [liberty_case_adder_arc 3 A_CON_Bl_CIh A CON "(!B * CI)" "B == 1'b0 && CI == 1'b1" \
                negative_unate $slews $loads] \
            [liberty_case_adder_arc 4 A_SN_Bh_CIh A SN "(B * CI)" "B == 1'b1 && CI == 1'b1" \
                negative_unate $fine_slews $loads] \
            [liberty_case_adder_arc 5 CI_SN_Al_Bl CI SN "(!A * !B)" "A == 1'b0 && B == 1'b0" \
                negative_unate $slews $loads] \
            [liberty_case_adder_arc 6 CI_CON_Ah_Bl CI CON "(A * !B)" "A == 1'b1 && B == 1'b0" \
                negative_unate $fine_slews $loads]]
}
