package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval stage_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch [file join $project build test stage]
    file delete -force $scratch
    file mkdir $scratch
    variable kit [igwave::kit::open]
    variable vdd [dict get $kit vdd]

    # the three-axis sweep at a 100 mV step, ten points an axis, to keep the
    # test short; the step is put back when the file ends
    variable step3 [dict get $igwave::extract::settings dc_step3]
    dict set igwave::extract::settings dc_step3 0.1

    variable prepared [dict create]
    foreach cell {BUFx8_ASAP7_75t_SL XOR2xp5_ASAP7_75t_SL} {
        dict set prepared $cell [igwave::characterize::prepare $kit $cell $scratch]
    }

    proc arc {cell id} {
        variable prepared
        foreach arc [dict get $prepared $cell arcs] {
            if {[dict get $arc id] eq $id} {
                return $arc
            }
        }
        error "$cell has no arc $id"
    }

    proc context {cell} {
        variable prepared
        dict get $prepared $cell context
    }

    proc dest {cell id} {
        variable scratch
        file join $scratch runs $cell $id
    }

    # capacitance ramps of both cells' A to Y arcs, the three-axis output
    # sweep of XOR2 A_Y_Bl and a separate operating point inside it
    variable xor2_op
    apply {{} {
        variable cases
        variable kit
        variable scratch
        variable xor2_op
        set cell XOR2xp5_ASAP7_75t_SL
        set netlist [dict get [context $cell] netlist]
        set circuit [igwave::netlist::read $netlist $cell xcell]
        set fields [dict create models [dict get $kit models] netlist $netlist temp [dict get $kit temp] \
            force [igwave::netlist::force_node $circuit 5] output op.dat]
        set xor2_op [dict create name xor2_op deck [igwave::spice::render [file join $cases stage_xor2_op.sp] $fields] \
            outputs {op.dat 2} dest [file join $scratch op]]
    } stage_test}
    variable runs [list \
        [igwave::extract::cap_run [context BUFx8_ASAP7_75t_SL] [arc BUFx8_ASAP7_75t_SL A_Y] \
            [igwave::characterize::model_nodes [arc BUFx8_ASAP7_75t_SL A_Y]] [dest BUFx8_ASAP7_75t_SL A_Y]] \
        [igwave::extract::cap_run [context XOR2xp5_ASAP7_75t_SL] [arc XOR2xp5_ASAP7_75t_SL A_Y_Bl] \
            [igwave::characterize::model_nodes [arc XOR2xp5_ASAP7_75t_SL A_Y_Bl]] [dest XOR2xp5_ASAP7_75t_SL A_Y_Bl]] \
        [igwave::extract::dc_run [context XOR2xp5_ASAP7_75t_SL] [arc XOR2xp5_ASAP7_75t_SL A_Y_Bl] \
            [igwave::characterize::model_nodes [arc XOR2xp5_ASAP7_75t_SL A_Y_Bl]] out {pin n out} \
            [dest XOR2xp5_ASAP7_75t_SL A_Y_Bl]] \
        $xor2_op]
    variable results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run] \
        -spiceinit [dict get $kit spiceinit] -label stage]

    proc result {name} {
        variable results
        set result [dict get $results $name]
        if {![dict get $result ok]} {
            error "run $name failed: [dict get $result reason]"
        }
        return $result
    }

    # whether the larger mean pin to output reading of an arc, of the two
    # ways, is above 0.001 fF and under 0.05 fF, and the couplings that capacitances writes for them
    proc pin_out {cell id} {
        variable vdd
        result cap_${cell}_$id
        set nodes [igwave::characterize::model_nodes [arc $cell $id]]
        set readings [igwave::extract::cap_readings [file join [dest $cell $id] cap.txt] $nodes $vdd]
        set caps [igwave::extract::capacitances $readings]
        set largest 0.0
        foreach pair {{pin out} {out pin}} {
            set mean [igwave::extract::mean [dict get $readings coupling $pair]]
            set largest [expr {max($largest, abs($mean))}]
        }
        list [expr {$largest > 1e-18 && $largest < 5e-17}] [dict get $caps coupling {pin out}] [dict get $caps coupling {out pin}] \
            [expr {[dict get $caps coupling {n out}] > 1e-16}]
    }
}

# stage chain of the two-stage arcs

test stage-arcs-1 {BUFx8 A to Y is forced at its internal net, high before the pin rises} -body {
    set arc [stage_test::arc BUFx8_ASAP7_75t_SL A_Y]
    list [dict get $arc stage kind] [igwave::characterize::model_nodes $arc] \
        [igwave::characterize::levels $arc]
} -result {two {pin A n xdut.N_M0_d out Y} {rise {pin 0 out 0 n 1} fall {pin 1 out 1 n 0}}}

test stage-arcs-2 {XOR2xp5 side-0 arcs have three-axis output tables, side-1 arcs one two-axis table} -body {
    lmap arc [dict get $stage_test::prepared XOR2xp5_ASAP7_75t_SL arcs] {
        list [dict get $arc id] [dict get $arc stage kind] [igwave::extract::sweeps [dict get $arc stage kind]]
    }
} -result {{A_Y_Bl two3 {n {pin n} out {pin n out}}} {A_Y_Bh single {out {pin out}}} {B_Y_Al two3 {n {pin n} out {pin n out}}} {B_Y_Ah single {out {pin out}}}}

test stage-arcs-3 {an arc kind with no tables fails} -body {
    igwave::extract::sweeps three
} -returnCodes error -result {arc kind three has no current tables}

# capacitance floor on pairs with no layout capacitance between them

test stage-floor-1 {BUFx8 A to Y reads under 0.05 fF both ways and is written as zero, n to Y is kept} -body {
    stage_test::pin_out BUFx8_ASAP7_75t_SL A_Y
} -result {1 0.0 0.0 1}

test stage-floor-2 {XOR2xp5 A to Y with B at 0 reads under 0.05 fF both ways and is written as zero, n to Y is kept} -body {
    stage_test::pin_out XOR2xp5_ASAP7_75t_SL A_Y_Bl
} -result {1 0.0 0.0 1}

# three-axis sweep against a separate operating point

test stage-sweep-1 {the XOR2 output current at A 0.3 V, n 0.4 V, Y 0.2 V is within 1% of a separate operating point, and the pin and n axes swapped miss} -body {
    set dest [stage_test::dest XOR2xp5_ASAP7_75t_SL A_Y_Bl]
    stage_test::result dc_out_XOR2xp5_ASAP7_75t_SL_A_Y_Bl
    stage_test::result xor2_op
    set table [igwave::extract::dc_table [file join $dest dc_out.txt] {pin n out}]
    set lookup {{pin n out} {
        upvar table table
        lindex [igwave::interp::trilinear_slope {*}[dict get $table grids] [dict get $table values] $pin $n $out] 0
    }}
    set entry [apply $lookup 0.3 0.4 0.2]
    set swapped [apply $lookup 0.4 0.3 0.2]
    set point [lindex [igwave::spice::read_vectors [file join $stage_test::scratch op op.dat] 2] 0 1]
    list [expr {abs($point) > 1e-6}] [expr {abs($entry - $point) < 0.01 * abs($point)}] \
        [expr {abs($swapped - $point) > 0.01 * abs($point)}] [llength [dict get $table values]]
} -result {1 1 1 10}

dict set igwave::extract::settings dc_step3 $stage_test::step3
namespace delete stage_test
cleanupTests
