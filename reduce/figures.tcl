namespace eval reduce {
    variable failures 0
}

proc reduce::fail {message} {
    return -code error -errorcode {REDUCE FAIL} $message
}

proc reduce::program {} {
    if {[info exists ::argv0]} {
        return [file rootname [file tail $::argv0]]
    }
    return reduce
}

proc reduce::finite {value} {
    expr {[string is double -strict $value] && $value == $value
          && abs($value) <= 1.7976931348623157e308}
}

# options
proc reduce::options {arguments defaults} {
    set options $defaults
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        dict set options dir $::env(SIGNOFF_DIR)
    }

    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        set name [string range $option 2 end]
        if {![string match --* $option] || ![dict exists $defaults $name]} {
            fail "unknown argument $option (options: [join [lmap key [dict keys $defaults] {string cat -- $key}]])"
        }
        if {![llength $arguments]} {
            fail "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }

    dict for {name value} $options {
        if {$value ne ""} {
            continue
        }
        if {$name eq "dir"} {
            fail "no run folder: SIGNOFF_DIR is not set and no --dir was given"
        }
        fail "option --$name is required"
    }
    if {![file isdirectory [dict get $options dir]]} {
        fail "run folder [dict get $options dir] does not exist"
    }
    return $options
}

proc reduce::positive {options name} {
    set value [dict get $options $name]
    if {![finite $value] || $value <= 0} {
        fail "--$name $value is not a positive number"
    }
    return [expr {double($value)}]
}

# figures
proc reduce::figure {name script} {
    variable failures
    set program [program]
    if {[catch {uplevel 1 $script} value]} {
        puts stderr "$program: $name not decided: $value"
        incr failures
        return
    }
    if {![finite $value]} {
        puts stderr "$program: $name not decided: the result '$value' is not a finite number"
        incr failures
        return
    }
    puts stdout [format "%s = %.6g" $name $value]
}

# curves for plots
# A file is written whole or not at all, so a plot never draws a stale or cut
# curve, and a failure counts as an undecided figure does.
proc reduce::curves {path columns script} {
    variable failures
    set program [program]
    file delete -force $path
    if {[catch {uplevel 1 $script} rows]} {
        puts stderr "$program: [file tail $path] not written: $rows"
        incr failures
        return
    }

    set lines [list "# [join $columns { }]"]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            puts stderr "$program: [file tail $path] not written: a row of [llength $row] values for [llength $columns] columns"
            incr failures
            return
        }
        foreach value $row {
            if {![finite $value]} {
                puts stderr "$program: [file tail $path] not written: '$value' is not a finite number"
                incr failures
                return
            }
        }
        lappend lines [join [lmap value $row {format %.6g $value}] { }]
    }

    if {[catch {
        set channel [open $path.part w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $path.part $path
    } message]} {
        puts stderr "$program: [file tail $path] not written: $message"
        file delete -force $path.part
        incr failures
    }
}

# Any error outside a figure, such as an unreadable input, ends the run with
# no further figure printed.
proc reduce::run {script} {
    variable failures
    set program [program]
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "$program: $message"
        exit 1
    }
    flush stdout
    exit [expr {$failures ? 1 : 0}]
}
