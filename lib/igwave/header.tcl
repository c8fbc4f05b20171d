namespace eval igwave::header {
    variable texts {}
    variable units {
        time_unit leakage_power_unit voltage_unit current_unit pulling_resistance_unit
    }
    variable numbers {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable tables {cell_rise rise_transition cell_fall fall_transition}
}

proc igwave::header::is_number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) <= 1.7976931348623157e308}]
}

# text of a plain or gzip Liberty file, whole or up to the first cell group
proc igwave::header::Text {file {header_only 0}} {
    if {![file isfile $file]} {
        error "Liberty file $file not found"
    }
    set key [list $file [file size $file] [file mtime $file] $header_only]
    variable texts
    if {[dict exists $texts $key]} {
        return [dict get $texts $key]
    }

    set channel [open $file rb]
    try {
        if {[string match *.gz $file]} {
            zlib push gunzip $channel
        }
        fconfigure $channel -translation auto -encoding iso8859-1
        if {$header_only} {
            set text ""
            set found 0
            while {[gets $channel line] >= 0} {
                if {[regexp {^\s*cell\s*\(} $line]} {
                    set found 1
                    break
                }
                append text $line \n
            }
            if {!$found} {
                error "no cell group, the file ends inside the library header"
            }
        } else {
            set text [::read $channel]
        }
    } on error message {
        error "Liberty file $file is not readable: $message"
    } finally {
        close $channel
    }

    # keep the last whole file only, because each is several megabytes
    if {!$header_only} {
        dict for {other value} $texts {
            if {![lindex $other 3]} {
                dict unset texts $other
            }
        }
    }
    dict set texts $key $text
    return $text
}

proc igwave::header::Tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    if {[string first /* $text] >= 0} {
        error "unterminated comment"
    }
    regsub -all {\\\r?\n} $text " " text
    return [regexp -all -inline {"[^"]*"|"|\n|[(){}:;,]|[^\s(){}:;,"]+} $text]
}

proc igwave::header::Unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# statements are {attr NAME VALUE}, {complex NAME ARGS} and {group NAME ARGS BODY}
# a line end closes a statement like a semicolon, as Liberty allows
proc igwave::header::Body {tokens indexName {top 0}} {
    upvar 1 $indexName index
    set body {}
    set count [llength $tokens]
    while {1} {
        while {[lindex $tokens $index] eq "\n"} {
            incr index
        }
        if {$index >= $count} {
            if {$top} {
                return $body
            }
            error "unexpected end of text inside a group"
        }
        set name [lindex $tokens $index]
        incr index
        if {$name eq "\}"} {
            if {$top} {
                error "unbalanced braces"
            }
            return $body
        }
        if {[regexp {^[(){}:;,"]} $name]} {
            error "unexpected \"$name\""
        }
        set next [lindex $tokens $index]
        incr index
        if {$next eq ":"} {
            set value {}
            while {$index < $count && [lindex $tokens $index] ni {; \n \{ \}}} {
                lappend value [Unquote [lindex $tokens $index]]
                incr index
            }
            if {[llength $value] == 0} {
                error "attribute $name has no value"
            }
            if {[lindex $tokens $index] in {; \n}} {
                incr index
            }
            lappend body [list attr $name [join $value]]
        } elseif {$next eq "("} {
            set arguments {}
            set expect_value 1
            while {1} {
                if {$index >= $count} {
                    error "unexpected end of text in $name ("
                }
                set token [lindex $tokens $index]
                incr index
                if {$token eq ")"} {
                    break
                } elseif {$token eq "\n"} {
                    continue
                } elseif {$token eq ","} {
                    if {$expect_value} {
                        error "empty argument in $name ("
                    }
                    set expect_value 1
                } elseif {[regexp {^[(){}:;"]$} $token]} {
                    error "unexpected \"$token\" in $name ("
                } else {
                    lappend arguments [Unquote $token]
                    set expect_value 0
                }
            }
            while {[lindex $tokens $index] eq "\n"} {
                incr index
            }
            set token [lindex $tokens $index]
            if {$token eq "\{"} {
                incr index
                lappend body [list group $name $arguments [Body $tokens index]]
            } else {
                if {$token eq ";"} {
                    incr index
                }
                lappend body [list complex $name $arguments]
            }
        } else {
            error "statement $name is followed by \"$next\""
        }
    }
}

# a header text stops inside the library group, which is closed here
proc igwave::header::Parse {text {open_library 0}} {
    set tokens [Tokens $text]
    if {$open_library} {
        lappend tokens "\}"
    }
    set index 0
    return [Body $tokens index 1]
}

proc igwave::header::Attr {body name} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq "attr" && [lindex $statement 1] eq $name} {
            lappend found [lindex $statement 2]
        }
    }
    return $found
}

proc igwave::header::Groups {body name} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

proc igwave::header::One {body name where} {
    set values [Attr $body $name]
    if {[llength $values] == 0} {
        error "$where has no $name"
    }
    if {[llength $values] > 1} {
        error "$where has $name [llength $values] times"
    }
    return [lindex $values 0]
}

proc igwave::header::Number {body name where} {
    set value [One $body $name $where]
    if {![is_number $value]} {
        error "$where has $name \"$value\", not a number"
    }
    return $value
}

proc igwave::header::Library {file} {
    set text [Text $file 1]
    if {[catch {Parse $text 1} top]} {
        error "Liberty file $file is garbled: $top"
    }
    set libraries [Groups $top library]
    if {[llength $top] != 1 || [llength $libraries] != 1} {
        error "Liberty file $file does not hold exactly one library group before its first cell"
    }
    return [lindex $libraries 0]
}

proc igwave::header::Load_unit {body where} {
    set loads {}
    foreach statement $body {
        if {[lrange $statement 0 1] eq {complex capacitive_load_unit}} {
            lappend loads [lindex $statement 2]
        }
    }
    if {[llength $loads] != 1} {
        error "$where needs one capacitive_load_unit, has [llength $loads]"
    }
    set load [lindex $loads 0]
    if {[llength $load] != 2 || ![is_number [lindex $load 0]]
            || [string tolower [lindex $load 1]] ni {ff pf}} {
        error "$where has capacitive_load_unit ($load), not a number and ff or pf"
    }
    return $load
}

proc igwave::header::read {file} {
    variable units
    variable numbers
    set library [Library $file]
    lassign $library kind - arguments body
    if {[llength $arguments] != 1} {
        error "Liberty file $file: library group has [llength $arguments] names"
    }
    set where "Liberty file $file"
    try {
        set header [dict create library [lindex $arguments 0]]

        set model [One $body delay_model $where]
        if {$model ne "table_lookup"} {
            error "$where has delay_model $model, not table_lookup"
        }
        dict set header delay_model $model

        foreach name $units {
            set value [One $body $name $where]
            if {![regexp {^(1|10|100)(\.0*)?[a-zA-Z]+$} $value]} {
                error "$where has $name \"$value\", not a unit"
            }
            dict set header $name $value
        }

        dict set header capacitive_load_unit [Load_unit $body $where]

        foreach name $numbers {
            dict set header $name [Number $body $name $where]
        }
        foreach name [lsearch -all -inline $numbers *_pct_*] {
            set value [dict get $header $name]
            if {$value < 0 || $value > 100} {
                error "$where has $name $value, outside 0 to 100"
            }
        }

        set map {}
        foreach statement $body {
            if {[lrange $statement 0 1] ne {complex voltage_map}} {
                continue
            }
            set pair [lindex $statement 2]
            if {[llength $pair] != 2 || ![is_number [lindex $pair 1]]} {
                error "$where has voltage_map ($pair), not a name and a number"
            }
            if {[dict exists $map [lindex $pair 0]]} {
                error "$where maps [lindex $pair 0] twice"
            }
            dict set map {*}$pair
        }
        if {[dict size $map] == 0} {
            error "$where has no voltage_map"
        }
        dict set header voltage_map $map

        set conditions {}
        foreach group [Groups $body operating_conditions] {
            lassign $group - - names group_body
            if {[llength $names] != 1} {
                error "$where has an operating_conditions group with [llength $names] names"
            }
            set name [lindex $names 0]
            set values {}
            foreach item {process temperature voltage} {
                dict set values $item [Number $group_body $item "$where operating_conditions ($name)"]
            }
            dict set conditions $name $values
        }
        if {[dict size $conditions] == 0} {
            error "$where has no operating_conditions"
        }
        dict set header operating_conditions $conditions

        set default [One $body default_operating_conditions $where]
        if {![dict exists $conditions $default]} {
            error "$where has default_operating_conditions $default, which is not defined"
        }
        dict set header default_operating_conditions $default
    } on error message {
        if {[string first $file $message] < 0} {
            set message "$where: $message"
        }
        error $message
    }
    return $header
}

# the cell group and the header's table templates
proc igwave::header::Cell {file cell} {
    set library [Library $file]
    set templates {}
    foreach group [Groups [lindex $library 3] lu_table_template] {
        dict set templates [lindex $group 2 0] [lindex $group 3]
    }

    set text [Text $file]
    set pattern "^\\s*cell\\s*\\(\\s*\"?[regsub -all {\W} $cell {\\&}]\"?\\s*\\)\\s*"
    if {![regexp -indices -line $pattern $text found]} {
        error "cell $cell not found in Liberty file $file"
    }
    set start [lindex $found 0]
    set position [lindex $found 1]
    if {[string index $text [incr position]] ne "\{"} {
        error "Liberty file $file is garbled: cell $cell has no group"
    }
    set depth 1
    while {$depth > 0} {
        if {![regexp -indices -start [expr {$position + 1}] {[{}]} $text brace]} {
            error "Liberty file $file is garbled: cell $cell is not closed"
        }
        set position [lindex $brace 0]
        if {[string index $text $position] eq "\{"} {
            incr depth
        } else {
            incr depth -1
        }
    }
    if {[catch {Parse [string range $text $start $position]} top]} {
        error "Liberty file $file is garbled in cell $cell: $top"
    }
    return [list $templates [lindex $top 0 3]]
}

proc igwave::header::Values {text} {
    set values {}
    foreach item [split [string map {, " "} $text]] {
        if {$item eq ""} {
            continue
        }
        if {![is_number $item]} {
            error "\"$item\" is not a number"
        }
        lappend values $item
    }
    return $values
}

proc igwave::header::Complex {body name} {
    foreach statement $body {
        if {[lrange $statement 0 1] eq [list complex $name]} {
            return [lindex $statement 2]
        }
    }
    return {}
}

# index_1, index_2 and values rows of one table, indexes taken from the template where absent
proc igwave::header::Table {templates group where} {
    lassign $group - kind arguments body
    set template [lindex $arguments 0]
    set indexes {}
    foreach axis {1 2} variable {input_net_transition total_output_net_capacitance} {
        set index [Complex $body index_$axis]
        if {[llength $index] == 0 && [dict exists $templates $template]} {
            set template_body [dict get $templates $template]
            set declared [Attr $template_body variable_$axis]
            if {$declared ne $variable} {
                error "$where: $kind template $template has variable_$axis \"$declared\", not $variable"
            }
            set index [Complex $template_body index_$axis]
        }
        if {[llength $index] != 1} {
            error "$where: $kind has no single index_$axis"
        }
        set index [Values [lindex $index 0]]
        if {[llength $index] == 0} {
            error "$where: $kind has an empty index_$axis"
        }
        lappend indexes $index
    }
    set rows {}
    foreach row [Complex $body values] {
        set row [Values $row]
        if {[llength $row] != [llength [lindex $indexes 1]]} {
            error "$where: $kind row has [llength $row] values for [llength [lindex $indexes 1]] loads"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength [lindex $indexes 0]]} {
        error "$where: $kind has [llength $rows] rows for [llength [lindex $indexes 0]] slews"
    }
    return [list index_1 [lindex $indexes 0] index_2 [lindex $indexes 1] values $rows]
}

proc igwave::header::cell_tables {file cell} {
    variable tables
    lassign [Cell $file $cell] templates body
    set result {}
    foreach pin [Groups $body pin] {
        set output [lindex $pin 2 0]
        foreach timing [Groups [lindex $pin 3] timing] {
            set timing_body [lindex $timing 3]
            set where "Liberty file $file cell $cell pin $output"
            set related [Attr $timing_body related_pin]
            if {[llength $related] != 1} {
                error "$where: timing group without a single related_pin"
            }
            set arc [dict create related_pin [lindex $related 0] output $output \
                when [join [Attr $timing_body when]] \
                timing_sense [join [Attr $timing_body timing_sense]] \
                timing_type [join [Attr $timing_body timing_type]]]
            set count 0
            foreach kind $tables {
                set groups [Groups $timing_body $kind]
                if {[llength $groups] > 1} {
                    error "$where related_pin [lindex $related 0]: [llength $groups] $kind tables"
                }
                if {[llength $groups] == 1} {
                    dict set arc $kind [Table $templates [lindex $groups 0] $where]
                    incr count
                }
            }
            # constraint groups hold none of the delay tables
            if {$count == 0} {
                continue
            }
            lappend result $arc
        }
    }
    if {[llength $result] == 0} {
        error "Liberty file $file cell $cell has no timing tables"
    }
    return $result
}

proc igwave::header::cell_grid {file cell} {
    set grid {}
    foreach arc [cell_tables $file $cell] {
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            if {![dict exists $arc $kind]} {
                continue
            }
            set table [dict get $arc $kind]
            set this [list slews [dict get $table index_1] loads [dict get $table index_2]]
            if {$grid eq ""} {
                set grid $this
            } elseif {$grid ne $this} {
                error "Liberty file $file cell $cell: $kind of\
                    [dict get $arc related_pin] to [dict get $arc output] has grid\
                    {$this}, others have {$grid}"
            }
        }
    }
    return $grid
}

# input pin capacitances of a cell in farads, from capacitance or from
# rise_capacitance or fall_capacitance
proc igwave::header::pin_capacitances {file cell {attribute capacitance}} {
    if {$attribute ni {capacitance rise_capacitance fall_capacitance}} {
        error "pin attribute [list $attribute] is not a capacitance"
    }
    set where "Liberty file $file"
    set load [Load_unit [lindex [Library $file] 3] $where]
    set unit [expr {[lindex $load 0] * ([string tolower [lindex $load 1]] eq "pf" ? 1e-12 : 1e-15)}]
    lassign [Cell $file $cell] templates body
    set capacitances {}
    foreach group [Groups $body pin] {
        lassign $group - - names pin_body
        if {[One $pin_body direction "$where cell $cell pin [join $names {, }]"] ne "input"} continue
        foreach pin $names {
            set value [Number $pin_body $attribute "$where cell $cell pin $pin"]
            if {$value < 0} {
                error "$where cell $cell pin $pin has capacitance $value, below zero"
            }
            dict set capacitances $pin [expr {$value * $unit}]
        }
    }
    return $capacitances
}
