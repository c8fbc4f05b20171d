namespace eval igwave::liberty {
    variable units {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
    }
    variable attributes {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable cell_keys {
        name area pg_pins inputs outputs function capacitance max_capacitance arcs
    }
    variable arc_keys {
        id related output when sdf_cond sense slews loads
        cell_rise rise_transition cell_fall fall_transition
    }
    variable tables {cell_rise rise_transition cell_fall fall_transition}
}

proc igwave::liberty::Number {value what {least {}} {strict 0}} {
    if {![igwave::header::is_number $value]} {
        error "$what \"$value\" is not a number"
    }
    if {$least ne ""} {
        if {$strict && $value <= $least} {
            error "$what $value is not above $least"
        }
        if {!$strict && $value < $least} {
            error "$what $value is below $least"
        }
    }
    return [format %.7g $value]
}

proc igwave::liberty::Name {value what} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "$what \"$value\" is not a plain name"
    }
    return $value
}

proc igwave::liberty::Dict {value what} {
    if {[catch {dict size $value}]} {
        error "$what is not a dict"
    }
    return $value
}

proc igwave::liberty::Keys {value keys what} {
    Dict $value $what
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$what has no $key"
        }
    }
}

# an expression of the given pins in Liberty syntax
proc igwave::liberty::Expression {text pins what} {
    if {[string trim $text] eq "" || ![regexp {^[A-Za-z0-9_!*+^&|'() ]+$} $text]} {
        error "$what \"$text\" is not a Liberty expression"
    }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text] {
        if {$name ni $pins} {
            error "$what \"$text\" names $name, which is not one of {$pins}"
        }
    }
    return $text
}

proc igwave::liberty::Index {values what} {
    if {[llength $values] < 2} {
        error "$what has [llength $values] points, at least 2 are needed"
    }
    set written {}
    foreach value $values {
        set value [Number $value "$what point" 0 1]
        if {[llength $written] > 0 && $value <= [lindex $written end]} {
            error "$what {$values} does not rise strictly"
        }
        lappend written $value
    }
    return $written
}

proc igwave::liberty::Table {rows slews loads what positive} {
    if {[llength $rows] != [llength $slews]} {
        error "$what has [llength $rows] rows for [llength $slews] slews"
    }
    set written {}
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "$what has a row of [llength $row] values for [llength $loads] loads"
        }
        set line {}
        foreach value $row {
            if {$positive} {
                lappend line [Number $value "$what value" 0 1]
            } else {
                lappend line [Number $value "$what value"]
            }
        }
        lappend written $line
    }
    return $written
}

# one checked cell, with every number formatted as written
proc igwave::liberty::Cell {cell voltages} {
    variable cell_keys
    variable arc_keys
    variable tables
    Keys $cell $cell_keys "cell"
    set name [Name [dict get $cell name] "cell name"]
    set what "cell $name"
    set checked [dict create name $name]
    dict set checked area [Number [dict get $cell area] "$what area" 0 1]

    set pg_pins [Dict [dict get $cell pg_pins] "$what pg_pins"]
    set power {}
    set ground {}
    dict for {pin type} $pg_pins {
        Name $pin "$what pg_pin"
        if {![dict exists $voltages $pin]} {
            error "$what pg_pin $pin has no voltage_map entry"
        }
        switch -- $type {
            primary_power { lappend power $pin }
            primary_ground { lappend ground $pin }
            default { error "$what pg_pin $pin has pg_type \"$type\"" }
        }
    }
    if {[llength $power] != 1 || [llength $ground] != 1} {
        error "$what needs one primary_power and one primary_ground pg_pin"
    }
    dict set checked pg_pins $pg_pins
    dict set checked power [lindex $power 0]
    dict set checked ground [lindex $ground 0]

    set pins [dict keys $pg_pins]
    foreach group {inputs outputs} {
        set list [dict get $cell $group]
        if {[llength $list] == 0} {
            error "$what has no $group"
        }
        foreach pin $list {
            Name $pin "$what pin"
            if {$pin in $pins} {
                error "$what names pin $pin twice"
            }
            lappend pins $pin
        }
        dict set checked $group $list
    }
    set inputs [dict get $checked inputs]
    set outputs [dict get $checked outputs]

    set functions [Dict [dict get $cell function] "$what function"]
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            error "$what has no function for $output"
        }
        dict set checked function $output \
            [Expression [dict get $functions $output] $inputs "$what function of $output"]
    }
    if {[dict size $functions] != [llength $outputs]} {
        error "$what has a function for a pin that is not an output"
    }

    set capacitances [Dict [dict get $cell capacitance] "$what capacitance"]
    foreach input $inputs {
        if {![dict exists $capacitances $input]} {
            error "$what has no capacitance of $input"
        }
        set pin [dict get $capacitances $input]
        Keys $pin {rise fall} "$what capacitance of $input"
        foreach edge {rise fall} {
            dict set checked capacitance $input $edge \
                [Number [dict get $pin $edge] "$what $edge capacitance of $input" 0 1]
        }
    }
    if {[dict size $capacitances] != [llength $inputs]} {
        error "$what has a capacitance for a pin that is not an input"
    }

    set limits [Dict [dict get $cell max_capacitance] "$what max_capacitance"]
    foreach output $outputs {
        if {![dict exists $limits $output]} {
            error "$what has no max_capacitance of $output"
        }
        dict set checked max_capacitance $output \
            [Number [dict get $limits $output] "$what max_capacitance of $output" 0 1]
    }
    if {[dict size $limits] != [llength $outputs]} {
        error "$what has a max_capacitance for a pin that is not an output"
    }

    set arcs {}
    set ids {}
    set states {}
    foreach arc [dict get $cell arcs] {
        Keys $arc $arc_keys "$what arc"
        set id [dict get $arc id]
        set where "$what arc $id"
        if {$id eq "" || [dict exists $ids $id]} {
            error "$what has an empty or repeated arc id \"$id\""
        }
        dict set ids $id 1
        set related [dict get $arc related]
        set output [dict get $arc output]
        if {$related ni $inputs} {
            error "$where: related pin $related is not an input"
        }
        if {$output ni $outputs} {
            error "$where: output $output is not an output"
        }
        set sense [dict get $arc sense]
        if {$sense ni {positive_unate negative_unate non_unate}} {
            error "$where: timing sense \"$sense\""
        }
        set when [dict get $arc when]
        set sdf [dict get $arc sdf_cond]
        if {($when eq "") != ($sdf eq "")} {
            error "$where: when and sdf_cond must both be given or both be empty"
        }
        if {$when ne ""} {
            Expression $when [lsearch -all -inline -not -exact $inputs $related] "$where when"
            if {[regexp {["\\]} $sdf]} {
                error "$where: sdf_cond \"$sdf\" holds a quote or backslash"
            }
        }
        if {[dict exists $states [list $related $output $when]]} {
            error "$where repeats the arc [dict get $states [list $related $output $when]]"
        }
        dict set states [list $related $output $when] $id

        set slews [Index [dict get $arc slews] "$where slews"]
        set loads [Index [dict get $arc loads] "$where loads"]
        set written [dict create related $related output $output when $when sdf_cond $sdf \
            sense $sense slews $slews loads $loads]
        foreach table $tables {
            dict set written $table [Table [dict get $arc $table] $slews $loads "$where $table" \
                [string match *_transition $table]]
        }
        lappend arcs $written
    }
    dict set checked arcs $arcs
    return $checked
}

proc igwave::liberty::Quoted {values} {
    return "\"[join $values {, }]\""
}

proc igwave::liberty::write {header cells file args} {
    variable units
    variable attributes
    variable tables

    set name [file rootname [file tail $file]]
    set generator "igwave::liberty::write"
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -name { set name $value }
            -generator { set generator $value }
            default { error "unknown option $option, expected -name or -generator" }
        }
    }
    Name $name "library name"
    if {[regexp {\*/|\n} $generator]} {
        error "generator text \"$generator\" cannot go in a comment"
    }

    # header
    Keys $header [concat library delay_model capacitive_load_unit $units $attributes \
        voltage_map operating_conditions default_operating_conditions] "header"
    foreach unit $units {
        if {![regexp {^[0-9.]+[A-Za-z]+$} [dict get $header $unit]]} {
            error "header $unit \"[dict get $header $unit]\" is not a unit"
        }
    }
    lassign [dict get $header capacitive_load_unit] scale unit
    if {[llength [dict get $header capacitive_load_unit]] != 2 || ![regexp {^[a-z]+$} $unit]} {
        error "header capacitive_load_unit \"[dict get $header capacitive_load_unit]\" is not a number and a unit"
    }
    Number $scale "header capacitive_load_unit" 0 1
    set voltages [Dict [dict get $header voltage_map] "header voltage_map"]
    set conditions [Dict [dict get $header operating_conditions] "header operating_conditions"]
    set default [dict get $header default_operating_conditions]
    if {![dict exists $conditions $default]} {
        error "header default_operating_conditions $default is not defined"
    }

    # cells and grids
    if {[llength $cells] == 0} {
        error "no cells to write"
    }
    set checked {}
    set names {}
    set grids {}
    foreach cell $cells {
        set cell [Cell $cell $voltages]
        if {[dict get $cell name] in $names} {
            error "cell [dict get $cell name] is given twice"
        }
        lappend names [dict get $cell name]
        foreach arc [dict get $cell arcs] {
            set grid [list [dict get $arc slews] [dict get $arc loads]]
            if {![dict exists $grids $grid]} {
                set template [format "delay_template_%dx%d_%d" \
                    [llength [lindex $grid 0]] [llength [lindex $grid 1]] [expr {[dict size $grids] + 1}]]
                dict set grids $grid $template
            }
        }
        lappend checked $cell
    }

    set lines {}
    lappend lines "/* $generator */"
    lappend lines "library ($name) \{"
    lappend lines "  delay_model : [dict get $header delay_model];"
    foreach unit $units {
        lappend lines "  $unit : \"[dict get $header $unit]\";"
    }
    lappend lines "  capacitive_load_unit ([join [dict get $header capacitive_load_unit] {, }]);"
    dict for {supply voltage} $voltages {
        lappend lines "  voltage_map ($supply, [Number $voltage "header voltage_map $supply"]);"
    }
    foreach attribute $attributes {
        lappend lines "  $attribute : [Number [dict get $header $attribute] "header $attribute"];"
    }
    dict for {condition values} $conditions {
        Keys $values {process temperature voltage} "header operating_conditions $condition"
        lappend lines "  operating_conditions ($condition) \{"
        foreach item {process temperature voltage} {
            lappend lines "    $item : [Number [dict get $values $item] "header $condition $item"];"
        }
        lappend lines "  \}"
    }
    lappend lines "  default_operating_conditions : $default;"

    dict for {grid template} $grids {
        lappend lines "  lu_table_template ($template) \{"
        lappend lines "    variable_1 : input_net_transition;"
        lappend lines "    variable_2 : total_output_net_capacitance;"
        lappend lines "    index_1 ([Quoted [lindex $grid 0]]);"
        lappend lines "    index_2 ([Quoted [lindex $grid 1]]);"
        lappend lines "  \}"
    }

    foreach cell $checked {
        lappend lines "  cell ([dict get $cell name]) \{"
        lappend lines "    area : [dict get $cell area];"
        dict for {pin type} [dict get $cell pg_pins] {
            lappend lines "    pg_pin ($pin) \{"
            lappend lines "      pg_type : $type;"
            lappend lines "      voltage_name : \"$pin\";"
            lappend lines "    \}"
        }
        foreach pin [dict get $cell inputs] {
            set rise [dict get $cell capacitance $pin rise]
            set fall [dict get $cell capacitance $pin fall]
            lappend lines "    pin ($pin) \{"
            lappend lines "      direction : input;"
            lappend lines "      related_power_pin : [dict get $cell power];"
            lappend lines "      related_ground_pin : [dict get $cell ground];"
            lappend lines "      capacitance : [expr {$rise > $fall ? $rise : $fall}];"
            lappend lines "      rise_capacitance : $rise;"
            lappend lines "      fall_capacitance : $fall;"
            lappend lines "    \}"
        }
        foreach pin [dict get $cell outputs] {
            lappend lines "    pin ($pin) \{"
            lappend lines "      direction : output;"
            lappend lines "      function : \"[dict get $cell function $pin]\";"
            lappend lines "      max_capacitance : [dict get $cell max_capacitance $pin];"
            lappend lines "      related_power_pin : [dict get $cell power];"
            lappend lines "      related_ground_pin : [dict get $cell ground];"
            foreach arc [dict get $cell arcs] {
                if {[dict get $arc output] ne $pin} {
                    continue
                }
                set slews [dict get $arc slews]
                set loads [dict get $arc loads]
                set template [dict get $grids [list $slews $loads]]
                lappend lines "      timing () \{"
                lappend lines "        related_pin : \"[dict get $arc related]\";"
                lappend lines "        timing_sense : [dict get $arc sense];"
                lappend lines "        timing_type : combinational;"
                if {[dict get $arc when] ne ""} {
                    lappend lines "        when : \"[dict get $arc when]\";"
                    lappend lines "        sdf_cond : \"[dict get $arc sdf_cond]\";"
                }
                foreach table $tables {
                    lappend lines "        $table ($template) \{"
                    lappend lines "          index_1 ([Quoted $slews]);"
                    lappend lines "          index_2 ([Quoted $loads]);"
                    lappend lines "          values ( \\"
                    set rows {}
                    foreach row [dict get $arc $table] {
                        lappend rows "            [Quoted $row]"
                    }
                    lappend lines "[join $rows ", \\\n"] \\"
                    lappend lines "          );"
                    lappend lines "        \}"
                }
                lappend lines "      \}"
            }
            lappend lines "    \}"
        }
        lappend lines "  \}"
    }
    lappend lines "\}"

    # a failed write leaves no partial library behind
    file mkdir [file dirname $file]
    set temporary $file.[pid].tmp
    try {
        set channel [open $temporary w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $temporary $file
    } on error message {
        catch {close $channel}
        file delete -force $temporary
        error "Liberty file $file not written: $message"
    }
    return $file
}
