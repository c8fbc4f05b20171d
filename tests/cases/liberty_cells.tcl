# two hand-made cells for the Liberty writer tests; the table values are arbitrary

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
