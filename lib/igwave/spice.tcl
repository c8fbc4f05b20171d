namespace eval igwave::spice {
    variable pool
    variable serial 0
    # the last pool: its label, run and job counts, wall seconds, and the
    # CPU seconds of this process while it ran
    variable last {}
    variable clock_ticks {}
}

proc igwave::spice::render {template fields} {
    set channel [open $template r]
    set text [read $channel]
    close $channel

    set used {}
    foreach {match name} [regexp -all -inline {\{\{([^{}]*)\}\}} $text] {
        if {![dict exists $fields $name]} {
            error "template $template: placeholder $match has no field"
        }
        dict set used $name 1
    }
    foreach name [dict keys $fields] {
        if {![dict exists $used $name]} {
            error "template $template: field $name is not used"
        }
    }

    # string map makes one pass, so a value holding braces is not expanded again
    set mapping {}
    dict for {name value} $fields {
        lappend mapping "{{$name}}" $value
    }
    return [string map $mapping $text]
}

proc igwave::spice::read_vectors {file {ncolumns {}}} {
    set text [Text $file]
    set columns $ncolumns
    if {$columns eq ""} {
        set columns [regexp -all {\S+} [string range $text 0 [string first \n $text]]]
    }
    if {[Wrdata_rows $text $columns]} {
        set format [string repeat "%e " $columns]
        return [lmap line [split [string range $text 0 end-1] \n] {scan $line $format}]
    }
    return [Parse $file $text $ncolumns]
}

# rows of an output file, checked as read_vectors checks them, without
# reading the values
proc igwave::spice::count_rows {file ncolumns} {
    set text [Text $file]
    set rows [Wrdata_rows $text $ncolumns]
    if {$rows} {
        return $rows
    }
    return [llength [Parse $file $text $ncolumns]]
}

proc igwave::spice::Text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Row count of a text in the exact shape of ngspice's wrdata, or 0. Each
# value is a sign column, a digit, eight decimals and a two-digit exponent,
# then a space, so it is a finite number by its shape alone and one regexp
# checks a whole sweep file. Any other text goes through Parse, which
# names the line that fails.
proc igwave::spice::Wrdata_rows {text ncolumns} {
    # 255 is the largest count a regexp bound takes
    if {![string is integer -strict $ncolumns] || $ncolumns < 1 || $ncolumns > 255} {
        return 0
    }
    set field {[-+ ][0-9]\.[0-9]{8}e[-+][0-9]{2} }
    if {[catch {regexp "^(?:(?:$field){$ncolumns}\n)+\$" $text} matched] || !$matched} {
        return 0
    }
    return [expr {[string length $text] / (16 * $ncolumns + 1)}]
}

# rows of numbers word by word, failing on the first line that is not
proc igwave::spice::Parse {file text ncolumns} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set row {}
        foreach word [regexp -all -inline {\S+} $line] {
            if {![regexp $number $word]} {
                error "$file line $line_number: not a finite number: $word"
            }
            set value [expr {double($word)}]
            if {abs($value) > 1.7976931348623157e308} {
                error "$file line $line_number: not a finite number: $word"
            }
            lappend row $value
        }
        if {$ncolumns eq ""} {
            set ncolumns [llength $row]
        }
        if {[llength $row] != $ncolumns} {
            error "$file line $line_number: [llength $row] columns, expected $ncolumns"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$file holds no rows"
    }
    return $rows
}

proc igwave::spice::check_spiceinit {lines} {
    foreach line $lines {
        if {[regexp {^\s*set\s+num_threads\s*=\s*1\s*$} $line]} {
            return
        }
    }
    error "spiceinit lines must hold set num_threads=1"
}

# ngspice runs at once: the processor count where none is given
proc igwave::spice::job_count {jobs} {
    if {$jobs <= 0} {
        return [exec nproc]
    }
    return $jobs
}

proc igwave::spice::command {program} {
    return [dict get {ngspice {ngspice -b} tclsh tclsh} $program]
}

proc igwave::spice::script {run} {
    return [dict get $run name].[dict get {ngspice sp tclsh tcl} [program $run]]
}

# the program of a run: ngspice by default, or tclsh for a script of the project
proc igwave::spice::program {run} {
    if {![dict exists $run program]} {
        return ngspice
    }
    set program [dict get $run program]
    if {$program ni {ngspice tclsh}} {
        error "run [dict get $run name]: program [list $program] is not ngspice or tclsh"
    }
    return $program
}

proc igwave::spice::check_runs {runs} {
    set names {}
    foreach run $runs {
        foreach key {name deck outputs dest} {
            if {![dict exists $run $key]} {
                error "run [list $run] has no $key"
            }
        }
        set name [dict get $run name]
        if {$name eq "" || [file tail $name] ne $name || ![regexp {^[-\w.]+$} $name]} {
            error "run name [list $name] is not a plain file name"
        }
        if {[dict exists $names $name]} {
            error "run name $name is used twice"
        }
        dict set names $name 1
        program $run
        if {[llength [dict get $run outputs]] % 2} {
            error "run $name: outputs must be pairs of file and column count"
        }
        foreach {file ncolumns} [dict get $run outputs] {
            if {[file tail $file] ne $file || $file in {. ..}} {
                error "run $name: output $file is not a plain file name"
            }
            if {![string is integer -strict $ncolumns] || $ncolumns < 1} {
                error "run $name: output $file has column count [list $ncolumns]"
            }
        }
        if {[dict exists $run rows]} {
            set rows [dict get $run rows]
            if {![string is integer -strict $rows] || $rows < 1} {
                error "run $name: rows [list $rows] is not a positive count"
            }
        }
    }
}

proc igwave::spice::run {runs args} {
    variable pool
    variable serial
    variable last

    set options [dict create -jobs {} -root build/run -spiceinit {} -label spice]
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $option $value
    }
    set jobs [dict get $options -jobs]
    if {$jobs eq ""} {
        set jobs [exec nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive count, got [list $jobs]"
    }
    check_spiceinit [dict get $options -spiceinit]
    check_runs $runs

    # worker folders
    set root [file normalize [dict get $options -root]]
    set workers {}
    for {set index 1} {$index <= min($jobs, max(1, [llength $runs]))} {incr index} {
        set folder [file join $root w$index]
        file mkdir $folder
        set channel [open [file join $folder .spiceinit] w]
        puts $channel [join [dict get $options -spiceinit] \n]
        close $channel
        lappend workers $folder
    }

    set started [clock milliseconds]
    set own [own_cpu]
    set id [incr serial]
    set pool($id) [dict create queue $runs free $workers active 0 \
        done 0 total [llength $runs] label [dict get $options -label] \
        results {}]
    progress $id
    foreach folder $workers {
        after 0 [list igwave::spice::launch $id]
    }
    while {[dict get $pool($id) done] < [dict get $pool($id) total]} {
        vwait igwave::spice::pool($id)
    }
    puts stderr ""
    set last [dict create label [dict get $options -label] runs [llength $runs] jobs [llength $workers] \
        wall [expr {([clock milliseconds] - $started) / 1000.0}] parent [expr {[own_cpu] - $own}]]

    set results {}
    foreach run $runs {
        set name [dict get $run name]
        dict set results $name [dict get $pool($id) results $name]
    }
    unset pool($id)
    return $results
}

# user and system CPU seconds of this process so far
proc igwave::spice::own_cpu {{file /proc/self/stat}} {
    variable clock_ticks
    if {$clock_ticks eq ""} {
        set clock_ticks [exec getconf CLK_TCK]
    }
    if {[catch {Text $file} text]} {
        error "no CPU time of this process: $text"
    }
    # the fields after the command name, which may itself hold spaces
    set end [string last ) $text]
    if {$end < 0} {
        error "$file holds no user and system times"
    }
    set fields [regexp -all -inline {\S+} [string range $text $end+1 end]]
    lassign [lrange $fields 11 12] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "$file holds no user and system times"
    }
    return [expr {($user + $system) / double($clock_ticks)}]
}

proc igwave::spice::progress {id} {
    variable pool
    puts -nonewline stderr "\r[dict get $pool($id) label]: [dict get $pool($id) done]/[dict get $pool($id) total] runs"
    flush stderr
}

proc igwave::spice::launch {id} {
    variable pool

    if {![info exists pool($id)]} {
        return
    }
    set queue [dict get $pool($id) queue]
    set free [dict get $pool($id) free]
    if {![llength $queue] || ![llength $free]} {
        return
    }
    set run [lindex $queue 0]
    dict set pool($id) queue [lrange $queue 1 end]
    set folder [lindex $free 0]
    dict set pool($id) free [lrange $free 1 end]
    dict incr pool($id) active

    set name [dict get $run name]
    set job [dict create run $run folder $folder start [clock milliseconds] \
        launched [clock seconds] log [file join $folder $name.log]]
    try {
        # stale outputs
        foreach {file ncolumns} [dict get $run outputs] {
            file delete -force [file join $folder $file] [file join [dict get $run dest] $file]
        }

        set program [program $run]
        set script [script $run]
        set channel [open [file join $folder $script] w]
        puts -nonewline $channel [dict get $run deck]
        close $channel
        file delete -force [file join $folder $name.cpu]
        dict set job out [open [file join $folder $name.out] w]

        # ngspice reads .spiceinit and writes wrdata files in its working
        # folder; bash times the run, because Tcl cannot read a child's CPU time
        set here [pwd]
        cd $folder
        try {
            set pipe [open |[list bash -c {TIMEFORMAT='%3U %3S'; { time "${@:3}" < /dev/null 2> "$1"; } 2> "$2"} \
                igwave $name.log $name.cpu {*}[command $program] $script] r]
        } finally {
            cd $here
        }
    } on error message {
        if {[dict exists $job out]} {
            close [dict get $job out]
        }
        finish $id $job 0 "start failed: $message"
        return
    }

    dict set job pipe $pipe
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure [dict get $job out] -translation binary
    fileevent $pipe readable [list igwave::spice::readable $id $job]
}

proc igwave::spice::readable {id job} {
    set pipe [dict get $job pipe]
    puts -nonewline [dict get $job out] [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fileevent $pipe readable {}
    close [dict get $job out]

    # a non-blocking close does not return the exit status
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status $message}
        }
    }

    try {
        set reason [judge $job $status]
    } on error message {
        set reason "check failed: $message"
    }
    finish $id $job [expr {$reason eq ""}] $reason
}

proc igwave::spice::judge {job status} {
    set run [dict get $job run]
    set folder [dict get $job folder]
    set name [dict get $run name]

    set channel [open [dict get $job log] r]
    set log [read $channel]
    close $channel

    if {$status ne "0" && [program $run] eq "tclsh"} {
        foreach line [split $log \n] {
            if {[string trim $line] ne ""} {
                return "tclsh exit status $status: [string trim $line]"
            }
        }
        return "tclsh exit status $status"
    }
    if {$status ne "0"} {
        foreach line [split $log \n] {
            if {[string match -nocase *error* $line]} {
                return "ngspice exit status $status, log holds: [string trim $line]"
            }
        }
        return "ngspice exit status $status"
    }
    foreach pattern {error {singular matrix} {timestep too small} {transient op started}} {
        foreach line [split $log \n] {
            if {[string match -nocase "*$pattern*" $line]} {
                return "log holds: [string trim $line]"
            }
        }
    }

    set rows 1
    if {[dict exists $run rows]} {
        set rows [dict get $run rows]
    }
    foreach {file ncolumns} [dict get $run outputs] {
        set path [file join $folder $file]
        if {![file exists $path]} {
            return "output $file was not written"
        }
        if {[file mtime $path] < [dict get $job launched]} {
            return "output $file is older than the run"
        }
        if {[catch {count_rows $path $ncolumns} count]} {
            return $count
        }
        if {$count < $rows} {
            return "output $file has $count rows, expected at least $rows"
        }
    }
    return ""
}

proc igwave::spice::finish {id job ok reason} {
    variable pool

    set run [dict get $job run]
    set name [dict get $run name]
    set folder [dict get $job folder]
    if {$ok} {
        try {
            file mkdir [dict get $run dest]
            foreach {file ncolumns} [dict get $run outputs] {
                file rename -force [file join $folder $file] [file join [dict get $run dest] $file]
            }
        } on error message {
            set ok 0
            set reason "move failed: $message"
        }
    }

    # user and system seconds of the run, empty where bash wrote none
    set cpu {}
    set out [file join $folder $name.out]
    set times [file join $folder $name.cpu]
    if {[file exists $times]} {
        set channel [open $times r]
        set text [string trim [read $channel]]
        close $channel
        if {[regexp {^([0-9.]+) ([0-9.]+)$} $text -> user system]} {
            set cpu [expr {$user + $system}]
        }
    }

    set seconds [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]
    dict set pool($id) results $name [dict create ok $ok reason $reason \
        log [dict get $job log] out $out seconds $seconds cpu $cpu]
    dict incr pool($id) done
    dict incr pool($id) active -1
    dict lappend pool($id) free $folder
    progress $id

    if {[llength [dict get $pool($id) queue]]} {
        after 0 [list igwave::spice::launch $id]
    }
}

proc igwave::spice::command_file {runs root file args} {
    set spiceinit {}
    foreach {option value} $args {
        if {$option ne "-spiceinit"} {
            error "unknown option $option, expected -spiceinit"
        }
        check_spiceinit $value
        set spiceinit $value
    }
    check_runs $runs

    set root [file normalize $root]
    file mkdir $root
    if {[llength $spiceinit]} {
        set channel [open [file join $root .spiceinit] w]
        puts $channel [join $spiceinit \n]
        close $channel
    }

    set lines {}
    foreach run $runs {
        set name [dict get $run name]
        set program [program $run]
        set script [script $run]
        set channel [open [file join $root $script] w]
        puts -nonewline $channel [dict get $run deck]
        close $channel
        lappend lines "cd [shell_quote $root] && [command $program] $script 2>$name.log >$name.out"
    }

    file mkdir [file dirname [file normalize $file]]
    set channel [open $file w]
    puts -nonewline $channel [join $lines \n]
    if {[llength $lines]} {
        puts $channel ""
    }
    close $channel
    return $file
}

proc igwave::spice::shell_quote {text} {
    if {[regexp {^[-\w./+=:,@]+$} $text]} {
        return $text
    }
    return '[string map {' '\\''} $text]'
}
