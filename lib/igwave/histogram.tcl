package require csv
package require json
package require sha256

namespace eval igwave::histogram {
    variable classes {cell_rise cell_fall rise_transition fall_transition}
    variable columns {cell arc table index own_ps kit_ps}

    # lower edges of the bins in percent; the first bin is everything below -50
    variable edges {-50 -20 -10 -5 -2 0 2 5 10 20 50}
    variable bar_width 50
}

# a decimal number as the csv writes it; nan, inf and hex are refused, and a
# leading zero reads as decimal, not octal
proc igwave::histogram::Number {text where column} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: $column [list $text] is not a number"
    }
    set value [scan $text %g]
    if {abs($value) == Inf} {
        error "$where: $column $text is out of range"
    }
    return $value
}

# signed error of the library against the kit in percent of the kit's value
proc igwave::histogram::error_percent {own kit} {
    return [expr {100.0 * ($own - $kit) / abs($kit)}]
}

# Entries of the reference csv, each with its line number and its error.
# Columns are found by their header names, so their order may change.
proc igwave::histogram::read_entries {file} {
    variable classes
    variable columns
    if {![file exists $file]} {
        error "$file is missing"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "$file line 1: the file is empty, with no header"
    }

    # header
    set header [csv::split [lindex $lines 0]]
    set position {}
    foreach name $header {
        if {[dict exists $position $name]} {
            error "$file line 1: column $name is named twice"
        }
        dict set position $name [dict size $position]
    }
    foreach name $columns {
        if {![dict exists $position $name]} {
            error "$file line 1: no column $name in the header"
        }
    }
    if {[llength $lines] == 1} {
        error "$file line 1: a header and no entries"
    }

    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$file line $number"
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            set count [llength $fields]
            error "$where: $count [expr {$count == 1 ? "field" : "fields"}] where the header has [llength $header]"
        }
        set row {}
        dict for {name index} $position {
            dict set row $name [lindex $fields $index]
        }
        set class [dict get $row table]
        if {$class ni $classes} {
            error "$where: unknown arc class [list $class]"
        }
        if {![regexp {^[0-9]+ [0-9]+$} [dict get $row index]]} {
            error "$where: index [list [dict get $row index]] is not a slew and a load position"
        }
        set own [Number [dict get $row own_ps] $where own_ps]
        set kit [Number [dict get $row kit_ps] $where kit_ps]
        if {$kit == 0.0} {
            error "$where: kit_ps is zero, so no percent error can be formed"
        }
        lappend entries [dict create line $number cell [dict get $row cell] arc [dict get $row arc] \
            class $class index [dict get $row index] own $own kit $kit error [error_percent $own $kit]]
    }
    return $entries
}

# middle of the sorted values, or the mean of the two middle ones for an even count
proc igwave::histogram::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values for a median"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# bin of an error: 0 below the first edge, k from edge k-1 up to, not including, edge k
proc igwave::histogram::bin {value} {
    variable edges
    set k 0
    foreach edge $edges {
        if {$value < $edge} {
            return $k
        }
        incr k
    }
    return $k
}

proc igwave::histogram::counts {values} {
    variable edges
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        set k [bin $value]
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }
    return $counts
}

proc igwave::histogram::labels {} {
    variable edges
    set labels [list "< [lindex $edges 0]"]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels ">= [lindex $edges end]"
    return $labels
}

# the longest bar is the full width; a bin with any entry shows at least one mark
proc igwave::histogram::bar {count largest} {
    variable bar_width
    if {$count == 0} {
        return ""
    }
    return [string repeat # [expr {int(ceil(double($count) * $bar_width / $largest))}]]
}

# the entry of the largest absolute error; the first of equal ones is kept
proc igwave::histogram::worst {entries} {
    set found {}
    foreach entry $entries {
        if {$found eq "" || abs([dict get $entry error]) > abs([dict get $found error])} {
            set found $entry
        }
    }
    return $found
}

# count, medians, bin counts and worst entry of one arc class
proc igwave::histogram::summary {entries class file} {
    set chosen {}
    foreach entry $entries {
        if {[dict get $entry class] eq $class} {
            lappend chosen $entry
        }
    }
    if {[llength $chosen] == 0} {
        error "$file: no $class entries"
    }
    set errors [lmap entry $chosen {dict get $entry error}]
    return [dict create count [llength $chosen] median [median $errors] \
        median_abs [median [lmap value $errors {expr {abs($value)}}]] \
        counts [counts $errors] worst [worst $chosen]]
}

# What report.json and the file system give to name the run. The run's
# report gives no time of its own, so the time of its last change is used.
proc igwave::histogram::run {folder} {
    if {![file isdirectory $folder]} {
        error "sign-off folder $folder is missing"
    }
    set file [file join $folder report.json]
    if {![file exists $file]} {
        error "$file is missing"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        error "$file is not a JSON object"
    }
    foreach key {version name verdict checks} {
        if {![dict exists $report $key]} {
            error "$file has no $key"
        }
    }
    if {![dict exists $report checks reference status]} {
        error "$file has no reference check, so its folder holds no reference csv of that run"
    }
    set inputs {}
    if {[dict exists $report inputs]} {
        dict for {path digest} [dict get $report inputs] {
            if {![file exists $path]} {
                set now "no longer there"
            } elseif {[sha2::sha256 -hex -file $path] eq $digest} {
                set now "the file there now"
            } else {
                set now "since changed"
            }
            lappend inputs [dict create path $path sha256 $digest now $now]
        }
    }
    return [dict create folder $folder version [dict get $report version] name [dict get $report name] \
        verdict [dict get $report verdict] reference [dict get $report checks reference status] \
        time [clock format [file mtime $file] -format "%Y-%m-%d %H:%M:%S UTC" -gmt 1] inputs $inputs]
}

proc igwave::histogram::describe {entry} {
    format "%s %s index %s, %.3f ps against the kit's %.3f ps, %+.3f %% (line %d)" \
        [dict get $entry cell] [dict get $entry arc] [dict get $entry index] \
        [dict get $entry own] [dict get $entry kit] [dict get $entry error] [dict get $entry line]
}

proc igwave::histogram::report {entries run file corner made} {
    variable classes
    variable bar_width
    set summaries {}
    foreach class $classes {
        dict set summaries $class [summary $entries $class $file]
    }

    set lines {}
    lappend lines "Kit histogram at $corner"
    lappend lines ""
    lappend lines "Made by $made."
    lappend lines "Sign-off run in [dict get $run folder]: signoff [dict get $run version],\
        configuration [dict get $run name], verdict [dict get $run verdict], reference check\
        [dict get $run reference], report.json last written [dict get $run time]."
    foreach input [dict get $run inputs] {
        lappend lines "That run read [dict get $input path] (sha256 [dict get $input sha256]),\
            [dict get $input now]."
    }
    lappend lines ""
    lappend lines "Each entry is one value of a written delay or slew table (own_ps) and the kit's value"
    lappend lines "at the same index (kit_ps), as the csv lists them. The error is"
    lappend lines "100 (own_ps - kit_ps) / |kit_ps| percent, so a positive error is a library value above"
    lappend lines "the kit's. The median is the middle of the sorted errors, or the mean of the two middle"
    lappend lines "ones for an even count, and is given of the signed error and of its magnitude. The worst"
    lappend lines "entry has the largest magnitude, the first in the file of equal ones. Its index is the"
    lappend lines "slew and the load position in the written table, counted from 0."
    lappend lines ""
    lappend lines [format "%-16s %7s %10s %11s  %s" class entries "median %" "median |%|" "worst entry"]
    dict for {class summary} $summaries {
        lappend lines [format "%-16s %7d %+10.3f %11.3f  %s" $class [dict get $summary count] \
            [dict get $summary median] [dict get $summary median_abs] [describe [dict get $summary worst]]]
    }
    lappend lines ""
    lappend lines "A bin holds the errors from its lower edge up to, not including, its upper edge, in"
    lappend lines "percent. The longest bar of a class is $bar_width marks, and a bin with any entry has at least one."
    set labels [labels]
    dict for {class summary} $summaries {
        set counts [dict get $summary counts]
        set largest [tcl::mathfunc::max {*}$counts]
        lappend lines ""
        lappend lines "$class, [dict get $summary count] entries"
        foreach label $labels count $counts {
            lappend lines [string trimright [format "  %-12s %6d  %s" $label $count [bar $count $largest]]]
        }
    }
    return [join $lines \n]
}

# the report of a sign-off run's reference csv at one corner
proc igwave::histogram::write {args} {
    set options [dict merge {-corner tt -build build -signoff {}} $args]
    set corner [dict get $options -corner]
    set build [dict get $options -build]
    set folder [dict get $options -signoff]
    if {$folder eq ""} {
        set folder [file join $build signoff cellmodel]
    }
    set run [run $folder]
    set csv [file join $folder models reference.$corner.csv]
    set entries [read_entries $csv]
    set made "bin/igwave-cellmodel histogram on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
        [llength $entries] entries of $csv"
    set text [report $entries $run $csv $corner $made]
    return [igwave::write_file [file join $build reports $corner kit_histogram.txt] $text]
}
