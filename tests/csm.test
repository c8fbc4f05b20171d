package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval csm_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] csm]
    file delete -force $scratch
    file mkdir $scratch
    variable kit [igwave::kit::open]
    variable vdd [dict get $kit vdd]

    variable cell NAND2xp5_ASAP7_75t_R
    variable netlist [igwave::kit::cell_netlist $kit $cell [file join $scratch $cell.sp]]
    variable ports [igwave::kit::cell_ports $kit $cell]
    variable context [dict create kit $kit cell $cell netlist $netlist ports $ports inputs {A B} outputs Y]
    variable arc {id A_Y_Bh related A output Y side {B 1} sense negative_unate stage {kind single nodes {A Y}}}
    variable header [igwave::header::read [igwave::kit::reference_liberty $kit $cell]]

    # pi load: 1 fF at the output, 2000 ohm to 4 fF
    variable pi_load {kind RC near 1e-15 segments {{2000 4e-15}}}
    variable pi_lines "cnear out 0 1e-15\nrwire out far 2000\ncfar far 0 4e-15"
    variable lumped_load {kind C farads 5e-15}
    variable lumped_lines "cload out 0 5e-15"

    # direct transient of the cell with the ramp ramp_point uses and any load lines
    proc transient {name pin_edge slew lines} {
        variable kit
        variable vdd
        variable netlist
        variable ports
        variable cell
        variable header
        variable scratch
        set duration [igwave::waveform::ramp_duration $slew $header $pin_edge]
        if {$pin_edge eq "rise"} {
            set waveform [igwave::waveform::ramp 1e-12 $duration 0.0 $vdd]
        } else {
            set waveform [igwave::waveform::ramp 1e-12 $duration $vdd 0.0]
        }
        set connections [dict create VSS vss VDD vdd A pin B high Y out]
        set fields [dict create title "$cell A to Y $pin_edge $name" \
            models [dict get $kit models] netlist $netlist temp [dict get $kit temp] vdd $vdd \
            sources "vpin pin 0 [igwave::waveform::pwl $waveform]" \
            instances "xdut [lmap port $ports {dict get $connections $port}] $cell" \
            load $lines step 1e-13 stop [format %g [expr {2 * $duration + 2e-10}]] \
            output $name.dat vectors "v(pin) v(out)"]
        dict create name $name deck [igwave::spice::render [file join $::igwave::root decks transient.sp] $fields] \
            outputs [list $name.dat 4] rows 100 dest [file join $scratch tran]
    }

    # characterization and direct runs together
    variable runs [list \
        {*}[igwave::characterize::arc_runs $context $arc [file join $scratch runs]] \
        [transient pi_20_rise rise 20e-12 $pi_lines] \
        [transient pi_20_fall fall 20e-12 $pi_lines] \
        [transient pi_80_rise rise 80e-12 $pi_lines] \
        [transient pi_80_fall fall 80e-12 $pi_lines] \
        [transient lumped_20_rise rise 20e-12 $lumped_lines]]
    variable results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run] \
        -spiceinit [dict get $kit spiceinit] -label csm]

    proc result {name} {
        variable results
        set result [dict get $results $name]
        if {![dict get $result ok]} {
            error "run $name failed: [dict get $result reason]"
        }
        return $result
    }

    # the model of the arc, built as the characterizer builds it
    proc model {} {
        variable model
        variable runs
        variable scratch
        variable cell
        variable arc
        variable vdd
        if {[info exists model]} {
            return $model
        }
        result [dict get [lindex $runs 0] name]
        result [dict get [lindex $runs 1] name]
        set model [igwave::characterize::build_model $cell $arc $vdd [file join $scratch runs]]
        return $model
    }

    # delay and slew of a direct run, measured by the same procedure
    proc spice_figures {name pin_edge} {
        variable scratch
        variable vdd
        variable header
        result $name
        set times {}
        set vin {}
        set vout {}
        foreach row [igwave::spice::read_vectors [file join $scratch tran $name.dat] 4] {
            lappend times [lindex $row 0]
            lappend vin [lindex $row 1]
            lappend vout [lindex $row 3]
        }
        set out_edge [expr {$pin_edge eq "rise" ? "fall" : "rise"}]
        igwave::measure::arc $times $vin $vout $vdd $pin_edge $out_edge $header
    }

    proc bound {reference} {
        expr {max(0.05 * abs($reference), 2e-12)}
    }

    # delay and slew of the model each within the bound of the direct run
    proc compare {name pin_edge slew load} {
        variable header
        set direct [spice_figures $name $pin_edge]
        set figures [igwave::csm::ramp_point [model] $header $pin_edge $slew $load]
        set verdict [list [dict get $figures edge]]
        foreach key {delay slew} {
            set miss [expr {[dict get $figures $key] - [dict get $direct $key]}]
            lappend verdict [expr {abs($miss) <= [bound [dict get $direct $key]]}]
        }
        return $verdict
    }

    # hand-made model for the pin capacitance: pin total 0.4 fF, a coupling
    # of 0.1 fF read in the direction of pair
    proc pin_model {sense pair} {
        set arc [dict create id A_Y related A output Y side {} sense $sense]
        dict create vdd 0.7 arc $arc levels [igwave::characterize::levels $arc] \
            caps [dict create total {pin 4e-16 out 3e-16} coupling [dict create $pair 1e-16]]
    }
}

# CSM against the transistor netlist with a pi load

test csm-pi-1 {pin rise at 20 ps slew: delay and slew within 5% or 2 ps} -body {
    csm_test::compare pi_20_rise rise 20e-12 $csm_test::pi_load
} -result {fall 1 1}

test csm-pi-2 {pin fall at 20 ps slew: delay and slew within 5% or 2 ps} -body {
    csm_test::compare pi_20_fall fall 20e-12 $csm_test::pi_load
} -result {rise 1 1}

test csm-pi-3 {pin rise at 80 ps slew: delay and slew within 5% or 2 ps} -body {
    csm_test::compare pi_80_rise rise 80e-12 $csm_test::pi_load
} -result {fall 1 1}

test csm-pi-4 {pin fall at 80 ps slew: delay and slew within 5% or 2 ps} -body {
    csm_test::compare pi_80_fall fall 80e-12 $csm_test::pi_load
} -result {rise 1 1}

test csm-pi-5 {with the far capacitor moved to the driver the delay moves by more than the bound} -body {
    set direct [dict get [csm_test::spice_figures pi_20_rise rise] delay]
    set model [csm_test::model]
    set resistive [dict get [igwave::csm::ramp_point $model $csm_test::header rise 20e-12 $csm_test::pi_load] delay]
    set lumped [dict get [igwave::csm::ramp_point $model $csm_test::header rise 20e-12 $csm_test::lumped_load] delay]
    list [expr {abs($lumped - $resistive) > [csm_test::bound $direct]}] \
        [expr {abs($lumped - $direct) > [csm_test::bound $direct]}]
} -result {1 1}

test csm-lumped-1 {a 5 fF capacitor load at 20 ps pin rise: delay and slew within 5% or 2 ps} -body {
    csm_test::compare lumped_20_rise rise 20e-12 $csm_test::lumped_load
} -result {fall 1 1}

# load network

test csm-circuit-1 {a pi load puts the near capacitor at the output and the resistor to the far node} -body {
    set circuit [igwave::csm::circuit [csm_test::model] $csm_test::pi_load]
    list [dict get $circuit nodes] [dict get $circuit source] [lrange [dict get $circuit caps] end-1 end] \
        [dict get $circuit res]
} -result {{out load0} pin {{out 0 1e-15} {load0 0 4e-15}} {{out load0 2000}}}

test csm-circuit-2 {a load of unknown kind fails} -body {
    igwave::csm::circuit [csm_test::model] {kind L henry 1e-9}
} -returnCodes error -result {load kind L}

test csm-circuit-3 {each coupling is stamped in the row of the node it was read at, the pin's as the source column} -body {
    set model [dict create nodes {pin A n xdut.N_M0_d out Y} tables {} \
        caps [dict create total {pin 6e-16 n 3.9e-15 out 1.5e-15} \
            coupling {{pin n} 3e-16 {n out} 2.3e-15 {out n} 1.2e-15 {n pin} 2e-16 {pin out} 0.0}]]
    set circuit [igwave::csm::circuit $model {kind C farads 1e-15}]
    lmap element [dict get $circuit charges] {
        lassign $element node by farads
        list $node $by [format %.2g [expr {$farads * 1e15}]]
    }
} -result {{n n 3.9} {out out 1.5} {n pin -0.3} {out n -2.3} {n out -1.2}}

test csm-circuit-7 {another output given its own capacitance by port takes it, the rest the load's total} -body {
    set model [dict create nodes {pin B n xdut.N_M2_d out SN} tables {} loaded n \
        arc {stage {kind two3 nodes {B CON SN}}} \
        caps [dict create total {pin 6e-16 n 1.2e-15 out 1.5e-15} coupling {}]]
    list [lindex [dict get [igwave::csm::circuit $model {kind C farads 2e-15} {kind ideal} {CON 9e-15}] caps] end] \
        [lindex [dict get [igwave::csm::circuit $model {kind C farads 2e-15} {kind ideal} {SN 9e-15}] caps] end] \
        [igwave::csm::role_port $model n] [igwave::csm::role_port $model out]
} -result {{n 0 9e-15} {n 0 2e-15} CON SN}

test csm-circuit-4 {another output that is a model node carries the same capacitor load as the timed output} -body {
    set model [dict create nodes {pin B n xdut.N_M2_d out SN} tables {} loaded n \
        caps [dict create total {pin 6e-16 n 1.2e-15 out 1.5e-15} coupling {}]]
    set circuit [igwave::csm::circuit $model {kind C farads 23.04e-15}]
    dict get $circuit caps
} -result {{out 0 23.04e-15} {n 0 23.04e-15}}

test csm-circuit-5 {with a pi load the other output carries the load's whole capacitance, lumped} -body {
    set model [dict create nodes {pin B n xdut.N_M2_d out SN} tables {} loaded n \
        caps [dict create total {pin 6e-16 n 1.2e-15 out 1.5e-15} coupling {}]]
    set circuit [igwave::csm::circuit $model $csm_test::pi_load]
    lmap element [dict get $circuit caps] {
        lassign $element node ground farads
        list $node $ground [format %.3g $farads]
    }
} -result {{out 0 1e-15} {load0 0 4e-15} {n 0 5e-15}}

test csm-table-1 {an arc whose output gates another stage gets the output's total as a table over the pin and the output, 3 rows of 33, whose middle row's mean is within 10% of the constant total, and the circuit reads it from the source} -body {
    set arc $csm_test::arc
    dict set arc stage output_gates 1
    set model [igwave::characterize::build_model $csm_test::cell $arc $csm_test::vdd [file join $csm_test::scratch runs]]
    set table [dict get $model caps table out]
    set circuit [igwave::csm::circuit $model {kind C farads 1e-15}]
    lassign [lindex [dict get $circuit varying] 0] node gate gate_grid node_grid values constant
    list [dict keys [dict get $model caps table]] [dict get $table axes] [llength [dict get $table values]] \
        [lsort -unique [lmap row [dict get $table values] {llength $row}]] \
        [expr {abs([igwave::extract::mean [lindex $values 1]] / $constant - 1) < 0.1}] \
        $node $gate [expr {$constant == [dict get $model caps total out]}] [llength [dict get $circuit varying]]
} -result {out {pin out} 3 33 1 out pin 1 1}

test csm-table-4 {an arc whose output is not marked as gating another stage keeps the constant total alone, and its circuit has no capacitance table} -body {
    set model [csm_test::model]
    list [dict exists $model caps table] [dict exists [igwave::csm::circuit $model {kind C farads 1e-15}] varying] \
        [igwave::characterize::output_table $csm_test::arc] [igwave::characterize::output_table [dict replace $csm_test::arc stage [dict replace [dict get $csm_test::arc stage] output_gates 0]]]
} -result {0 0 0 0}

test csm-table-3 {a table over another node than its own, or over a gate that is not a model node, fails} -body {
    set arc $csm_test::arc
    dict set arc stage output_gates 1
    set model [igwave::characterize::build_model $csm_test::cell $arc $csm_test::vdd [file join $csm_test::scratch runs]]
    set lines {}
    foreach axes {{pin x} {x out}} {
        set bad $model
        dict set bad caps table out axes $axes
        catch {igwave::csm::circuit $bad {kind C farads 1e-15}} message
        lappend lines $message
    }
    set lines
} -result {{capacitance table of out over pin, x is not over a gate and its own node} {capacitance table of out over x, out is not over a gate and its own node}}

test csm-circuit-6 {a model without another output adds no capacitor, and a stack-node model marks x slow against the output} -body {
    set model [dict create nodes {pin A x xdut.N_M0_d out Y} tables {} slow x \
        caps [dict create total {pin 4e-16 x 1.3e-16 out 2.9e-16} coupling {}]]
    set circuit [igwave::csm::circuit $model {kind C farads 1e-15}]
    list [dict get $circuit caps] [dict get $circuit slow] [dict get $circuit output]
} -result {{{out 0 1e-15}} x out}

# pin capacitance by hand

test csm-pin-1 {negative unate: the output ramp's coupling into the pin adds, 0.4 + 0.1 = 0.5 fF on both edges} -body {
    set model [csm_test::pin_model negative_unate {out pin}]
    lmap edge {rise fall} {format %.4f [expr {[igwave::csm::pin_capacitance $model $edge] * 1e15}]}
} -result {0.5000 0.5000}

test csm-pin-2 {positive unate: the output moves with the pin, 0.4 - 0.1 = 0.3 fF on both edges} -body {
    set model [csm_test::pin_model positive_unate {out pin}]
    lmap edge {rise fall} {format %.4f [expr {[igwave::csm::pin_capacitance $model $edge] * 1e15}]}
} -result {0.3000 0.3000}

test csm-pin-3 {a coupling read from the pin's own ramp does not load the pin, 0.4 fF} -body {
    set model [csm_test::pin_model negative_unate {pin out}]
    lmap edge {rise fall} {format %.4f [expr {[igwave::csm::pin_capacitance $model $edge] * 1e15}]}
} -result {0.4000 0.4000}

test csm-pin-4 {a stack node read into the pin counts by its DC swing, against the pin like the output: 0.4 + 0.1 + 0.2 x 0.95 = 0.69 fF} -body {
    set model [dict create vdd 0.7 \
        levels {rise {pin 0 out 1 x 0.95} fall {pin 1 out 0 x 0.0}} \
        caps [dict create total {pin 4e-16 x 1.3e-16 out 2.9e-16} coupling {{out pin} 1e-16 {x pin} 2e-16}]]
    lmap edge {rise fall} {format %.4f [expr {[igwave::csm::pin_capacitance $model $edge] * 1e15}]}
} -result {0.6900 0.6900}

# model files

test csm-file-1 {a saved model loads back unchanged} -body {
    set file [file join $csm_test::scratch models A_Y_Bh.csm]
    igwave::csm::save [csm_test::model] $file
    set loaded [igwave::csm::load $file]
    set model [csm_test::model]
    list [expr {[dict keys $loaded] eq [dict keys $model]}] \
        [lsort -unique [lmap key [dict keys $model] {expr {[dict get $loaded $key] eq [dict get $model $key]}}]]
} -result {1 1}

test csm-file-2 {a garbled model file fails} -body {
    set file [file join $csm_test::scratch models garbled.csm]
    set channel [open $file w]
    puts $channel "cell NAND2xp5_ASAP7_75t_R tables \{out"
    close $channel
    igwave::csm::load $file
} -returnCodes error -match glob -result {*garbled.csm is not a model file}

# table integrations in a child tclsh on the worker pool

test csm-pool-1 {one arc's table rows come out the same from a pool job and in process} -body {
    set folder [file join $csm_test::scratch pool]
    igwave::csm::save [csm_test::model] [file join $folder A_Y_Bh.csm]
    set cell_data [dict create folder $folder context [dict create cell $csm_test::cell]]
    set grid {slews {10 80} loads {0.72 5.76}}
    set run [igwave::characterize::table_run $cell_data $csm_test::arc $csm_test::header $grid]
    set result [dict get [igwave::spice::run [list $run] -jobs 1 -root [file join $folder run] \
        -spiceinit [dict get $csm_test::kit spiceinit] -label pool] [dict get $run name]]
    set pooled [igwave::spice::read_vectors [file join $folder runs A_Y_Bh tables.txt] 5]
    set direct [igwave::csm::grid_rows [csm_test::model] $csm_test::header {10 45 80} {0.72 3.24 5.76}]
    list [dict get $result ok] [llength $pooled] \
        [expr {[lmap row $pooled {lmap value $row {format %.12g $value}}]
            eq [lmap row $direct {lmap value $row {format %.12g $value}}]}]
} -result {1 18 1}

test csm-rows-1 {grid rows read back as reals give the tables, each output edge in its own pair} -body {
    set model {arc {sense negative_unate}}
    set rows {{0.0 0.0 0.0 10.0 11.0} {0.0 0.0 1.0 20.0 21.0} {1.0 0.0 0.0 30.0 31.0} {1.0 0.0 1.0 40.0 41.0}}
    set tables [igwave::csm::rows_tables $model $rows {5} {1 2}]
    lmap kind {cell_fall fall_transition cell_rise rise_transition} {dict get $tables $kind}
} -result {{{10.0 20.0}} {{11.0 21.0}} {{30.0 40.0}} {{31.0 41.0}}}

test csm-rows-2 {grid rows out of order fail} -body {
    set rows {{0 0 1 20 21} {0 0 0 10 11} {1 0 0 30 31} {1 0 1 40 41}}
    igwave::csm::rows_tables {arc {sense negative_unate}} $rows {5} {1 2}
} -returnCodes error -result {grid row 0 is {0 0 1 20 21}, expected edge 0, slew 0 and load 0}

test csm-rows-3 {a garbled grid row index fails} -body {
    set rows {{0 0 x 10 11} {0 0 1 20 21} {1 0 0 30 31} {1 0 1 40 41}}
    igwave::csm::rows_tables {arc {sense negative_unate}} $rows {5} {1 2}
} -returnCodes error -result {grid row 0 is {0 0 x 10 11}, expected edge 0, slew 0 and load 0}

namespace delete csm_test
cleanupTests
