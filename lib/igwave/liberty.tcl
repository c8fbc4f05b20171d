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

proc igwave::liberty::PgPins {pg_pins voltages what} {
    Dict $pg_pins "$what pg_pins"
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
    return [dict create pg_pins $pg_pins power [lindex $power 0] ground [lindex $ground 0]]
}

# input and output names, none repeated and none a pg_pin
proc igwave::liberty::PinNames {cell taken what} {
    set names {}
    foreach group {inputs outputs} {
        set list [dict get $cell $group]
        if {[llength $list] == 0} {
            error "$what has no $group"
        }
        foreach pin $list {
            Name $pin "$what pin"
            if {$pin in $taken} {
                error "$what names pin $pin twice"
            }
            lappend taken $pin
        }
        dict set names $group $list
    }
    return $names
}

proc igwave::liberty::InputPins {inputs capacitances what} {
    Dict $capacitances "$what capacitance"
    set checked {}
    foreach input $inputs {
        if {![dict exists $capacitances $input]} {
            error "$what has no capacitance of $input"
        }
        set pin [dict get $capacitances $input]
        Keys $pin {rise fall} "$what capacitance of $input"
        foreach edge {rise fall} {
            dict set checked $input $edge \
                [Number [dict get $pin $edge] "$what $edge capacitance of $input" 0 1]
        }
    }
    if {[dict size $capacitances] != [llength $inputs]} {
        error "$what has a capacitance for a pin that is not an input"
    }
    return $checked
}

proc igwave::liberty::OutputPins {outputs inputs functions limits what} {
    Dict $functions "$what function"
    set checked {}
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

    Dict $limits "$what max_capacitance"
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
    return $checked
}

# the arcs of every output in the order given, keyed by output
proc igwave::liberty::Timing {arcs inputs outputs what} {
    variable arc_keys
    set groups {}
    foreach output $outputs {
        dict set groups $output {}
    }
    set ids {}
    set states {}
    foreach arc $arcs {
        Keys $arc $arc_keys "$what arc"
        set id [dict get $arc id]
        if {$id eq "" || [dict exists $ids $id]} {
            error "$what has an empty or repeated arc id \"$id\""
        }
        dict set ids $id 1
        set where "$what arc $id"

        set group [TimingGroup $arc $inputs $outputs $where]
        set state [list [dict get $group related] [dict get $group output] [dict get $group when]]
        if {[dict exists $states $state]} {
            error "$where repeats the arc [dict get $states $state]"
        }
        dict set states $state $id

        dict lappend groups [dict get $group output] [dict merge $group [Tables $arc $where]]
    }
    return $groups
}

proc igwave::liberty::TimingGroup {arc inputs outputs where} {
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
    return [dict create related $related output $output when $when sdf_cond $sdf sense $sense]
}

# both indexes and the four tables on them
proc igwave::liberty::Tables {arc where} {
    variable tables
    set slews [Index [dict get $arc slews] "$where slews"]
    set loads [Index [dict get $arc loads] "$where loads"]
    set checked [dict create slews $slews loads $loads]
    foreach table $tables {
        dict set checked $table [Table [dict get $arc $table] $slews $loads "$where $table" \
            [string match *_transition $table]]
    }
    return $checked
}

# one checked cell, with every number formatted as written and the arcs under their outputs
proc igwave::liberty::Cell {cell voltages} {
    variable cell_keys
    Keys $cell $cell_keys "cell"
    set name [Name [dict get $cell name] "cell name"]
    set what "cell $name"
    set checked [dict create name $name area [Number [dict get $cell area] "$what area" 0 1]]

    set checked [dict merge $checked [PgPins [dict get $cell pg_pins] $voltages $what]]
    set checked [dict merge $checked [PinNames $cell [dict keys [dict get $checked pg_pins]] $what]]
    set inputs [dict get $checked inputs]
    set outputs [dict get $checked outputs]
    dict set checked capacitance [InputPins $inputs [dict get $cell capacitance] $what]
    set checked [dict merge $checked [OutputPins $outputs $inputs [dict get $cell function] \
        [dict get $cell max_capacitance] $what]]

    dict set checked timing [Timing [dict get $cell arcs] $inputs $outputs $what]
    return $checked
}

proc igwave::liberty::Quoted {values} {
    return "\"[join $values {, }]\""
}

# library text by group, each at its fixed indent
proc igwave::liberty::TableText {table template slews loads rows} {
    set lines {}
    lappend lines "        $table ($template) \{"
    lappend lines "          index_1 ([Quoted $slews]);"
    lappend lines "          index_2 ([Quoted $loads]);"
    lappend lines "          values ( \\"
    set written {}
    foreach row $rows {
        lappend written "            [Quoted $row]"
    }
    lappend lines "[join $written ", \\\n"] \\"
    lappend lines "          );"
    lappend lines "        \}"
    return $lines
}

proc igwave::liberty::TimingText {group templates} {
    variable tables
    set slews [dict get $group slews]
    set loads [dict get $group loads]
    set template [dict get $templates [list $slews $loads]]
    set lines {}
    lappend lines "      timing () \{"
    lappend lines "        related_pin : \"[dict get $group related]\";"
    lappend lines "        timing_sense : [dict get $group sense];"
    lappend lines "        timing_type : combinational;"
    if {[dict get $group when] ne ""} {
        lappend lines "        when : \"[dict get $group when]\";"
        lappend lines "        sdf_cond : \"[dict get $group sdf_cond]\";"
    }
    foreach table $tables {
        lappend lines {*}[TableText $table $template $slews $loads [dict get $group $table]]
    }
    lappend lines "      \}"
    return $lines
}

proc igwave::liberty::PgPinText {pin type} {
    set lines {}
    lappend lines "    pg_pin ($pin) \{"
    lappend lines "      pg_type : $type;"
    lappend lines "      voltage_name : \"$pin\";"
    lappend lines "    \}"
    return $lines
}

proc igwave::liberty::InputText {cell pin} {
    set rise [dict get $cell capacitance $pin rise]
    set fall [dict get $cell capacitance $pin fall]
    set lines {}
    lappend lines "    pin ($pin) \{"
    lappend lines "      direction : input;"
    lappend lines "      related_power_pin : [dict get $cell power];"
    lappend lines "      related_ground_pin : [dict get $cell ground];"
    lappend lines "      capacitance : [expr {$rise > $fall ? $rise : $fall}];"
    lappend lines "      rise_capacitance : $rise;"
    lappend lines "      fall_capacitance : $fall;"
    lappend lines "    \}"
    return $lines
}

proc igwave::liberty::OutputText {cell pin templates} {
    set lines {}
    lappend lines "    pin ($pin) \{"
    lappend lines "      direction : output;"
    lappend lines "      function : \"[dict get $cell function $pin]\";"
    lappend lines "      max_capacitance : [dict get $cell max_capacitance $pin];"
    lappend lines "      related_power_pin : [dict get $cell power];"
    lappend lines "      related_ground_pin : [dict get $cell ground];"
    foreach group [dict get $cell timing $pin] {
        lappend lines {*}[TimingText $group $templates]
    }
    lappend lines "    \}"
    return $lines
}

proc igwave::liberty::CellText {cell templates} {
    set lines {}
    lappend lines "  cell ([dict get $cell name]) \{"
    lappend lines "    area : [dict get $cell area];"
    dict for {pin type} [dict get $cell pg_pins] {
        lappend lines {*}[PgPinText $pin $type]
    }
    foreach pin [dict get $cell inputs] {
        lappend lines {*}[InputText $cell $pin]
    }
    foreach pin [dict get $cell outputs] {
        lappend lines {*}[OutputText $cell $pin $templates]
    }
    lappend lines "  \}"
    return $lines
}

proc igwave::liberty::write {header cells file args} {
    variable units
    variable attributes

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
        foreach groups [dict values [dict get $cell timing]] {
            foreach group $groups {
                set grid [list [dict get $group slews] [dict get $group loads]]
                if {![dict exists $grids $grid]} {
                    set template [format "delay_template_%dx%d_%d" \
                        [llength [lindex $grid 0]] [llength [lindex $grid 1]] [expr {[dict size $grids] + 1}]]
                    dict set grids $grid $template
                }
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
        lappend lines {*}[CellText $cell $grids]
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
