# The chain of the timed path in OpenSTA. The caller sets library, spef and
# sdf (files to read, or empty), stages ({instance pin output {side value
# ...}} each), calculator (empty for OpenSTA's default), enabled (1 keeps
# every edge), slews (ps), folder, and decks, cells and models (the folder
# and files of write_path_spice, or decks empty for none).

read_liberty $library
read_verilog [file join [file dirname [info script]] chain.v]
link_design chain
if {$spef ne ""} {
    read_spef $spef
}

foreach {instance pin output sides} $stages {
    foreach {side value} $sides {
        set_case_analysis $value [get_ports ${instance}_$side]
    }
}

# Case analysis leaves every edge into a stage output in the slew, so each
# edge that is not the stage's own arc is disabled: an edge from a side pin,
# or from the stage pin under a when that the side values make false.
set disabled 0
if {!$enabled} {
    foreach {instance pin output sides} $stages {
        foreach edge [join [get_timing_edges -to [get_pins $instance/$output]]] {
            set from [get_name [$edge from_pin]]
            set in_force [expr {$from eq $pin}]
            set when [$edge cond]
            if {$in_force && $when ne ""} {
                set condition [string map {* " && " + " || "} $when]
                foreach {side value} $sides {
                    regsub -all "\\m$side\\M" $condition $value condition
                }
                set in_force [expr $condition]
            }
            if {!$in_force} {
                set_disable_timing $edge
                incr disabled
            }
        }
    }
}
puts "disabled edges: $disabled"

if {$sdf ne ""} {
    read_sdf $sdf
}
if {$calculator ne ""} {
    set_delay_calculator $calculator
}

foreach slew $slews {
    set_input_transition $slew [get_ports in]
    foreach edge {rise fall} {
        set name ${edge}_$slew
        report_checks -${edge}_from [get_ports in] -to [get_ports out] -unconstrained -format full \
            -fields {slew capacitance input_pin} -digits 3 > [file join $folder $name.rpt]
        if {$decks ne ""} {
            foreach {instance pin output sides} $stages {
                report_dcalc -from $instance/$pin -to $instance/$output -digits 4 \
                    > [file join $folder ${name}_$instance.dcalc]
            }
            write_path_spice -path_args [list -${edge}_from in -to out -unconstrained] \
                -spice_file [file join $decks $name.sp] -lib_subckt_file $cells -model_file $models \
                -power VDD -ground VSS -simulator ngspice
        }
    }
    if {$decks ne ""} {
        write_sdf -digits 4 -no_timestamp [file join $folder chain_$slew.sdf]
    }
}
