# -j cores, and -keep 1 to read the run folders of an earlier run again
set keep 0

proc options {arguments} {
    global jobs generator keep
    foreach {option value} $arguments {
        switch -- $option {
            -j {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "-j takes a number of cores, not '$value'"
                }
                set jobs $value
            }
            -keep {
                set keep [string is true -strict $value]
            }
            default {
                fail "unknown argument $option (usage: tclsh $generator ?-j cores? ?-keep 1?)"
            }
        }
    }
    if {[llength $arguments] % 2} {
        fail "-j needs a value"
    }
}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# runs
# A run outside the rows' own conditions may miss a limit, and signoff sim then
# exits 1. That is a figure for the datasheet, but a run that gave no value, or
# one simulated on a schematic, is not.
# A bench without rows, as a design run's may be, passes rows 0.
proc statuses {folder {rows 1}} {
    set path [file join $folder spec table.md]
    set lines [split [string trim [slurp $path]] \n]
    set found {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        lappend found [list [lindex $cells 0] [lindex $cells end]]
    }
    if {$rows && ![llength $found]} {
        fail "$path holds no row"
    }
    return $found
}

set commands {}
set times {}

# rows that a run may leave without a value, because they are asked at fewer corners
set unmeasured {}

proc simulate {name bench arguments {configuration {}} {rows 1}} {
    global config out jobs commands times unmeasured keep
    if {$configuration eq ""} {
        set configuration $config
    }
    set folder [file join $out $name]
    set command [list signoff sim $configuration $bench {*}$arguments --out $folder]
    lappend commands $name $command
    file mkdir $out
    puts "datasheet: $command"
    if {$keep && [file exists [file join $folder spec table.md]]} {
        puts "datasheet: $name kept from an earlier run"
        lappend times $name 0.0
        return [checked $name $folder $rows]
    }

    set log [open [file join $out $name.log] w]
    set start [clock milliseconds]
    set channel [open |[list {*}$command -j $jobs 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        puts $log $line
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "$name: $message"
        }
        set status [lindex $code 2]
    }
    close $log
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lappend times $name $seconds

    if {$status ni {0 1}} {
        fail "$name: signoff sim exited with $status, see [file join $out $name.log]"
    }
    puts [format "datasheet: %s took %.0f s" $name $seconds]
    checked $name $folder $rows
}

proc checked {name folder rows} {
    global out unmeasured
    foreach row [statuses $folder $rows] {
        lassign $row about status
        if {[lsearch -exact $unmeasured $about] >= 0 && $status eq "not measured"} {
            continue
        }
        if {![regexp {^(met|missed|measured)( \(stretch\))?$} $status]} {
            fail "$name: row '$about' is $status, see [file join $out $name.log]"
        }
    }
    return $folder
}

# figures
# every "name = number" line, meas lines included
# post.log is there only for a bench with a post script.
proc figures {folder {logs {run.log}}} {
    set figures [dict create]
    foreach log $logs {
        foreach line [split [slurp [file join $folder $log]] \n] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
                continue
            }
            if {![string is double -strict $value]} {
                continue
            }
            if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
                fail "$folder: $name is printed twice, as [dict get $figures $name] and $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures folder name} {
    if {![dict exists $figures $name]} {
        fail "$folder: no figure $name (found: [join [dict keys $figures] {, }])"
    }
    set value [dict get $figures $name]
    if {$value != $value || abs($value) > 1e300} {
        fail "$folder: $name is $value"
    }
    return $value
}

# Process, supply and resistor and capacitor corners as the deck simulated
# them, for a row's label. The last vdd given is the one ngspice uses.
proc conditions {deck} {
    set text [slurp $deck]
    if {![regexp -line {^\.include\s+\S*/corners/(\w+)\.spice$} $text -> process]} {
        fail "$deck: no process corner included"
    }
    if {![regexp -line {^\.include\s+\S*/rescap/res_(\w+)__cap_(\w+)\.spice$} $text -> res cap]} {
        fail "$deck: no resistor and capacitor corner included"
    }
    set supplies [regexp -all -inline -line {^\.param\M.*\mvdd=(\S+)} $text]
    if {![llength $supplies]} {
        fail "$deck: no vdd"
    }
    set vdd [lindex $supplies end]
    if {![string is double -strict $vdd]} {
        fail "$deck: vdd is '$vdd'"
    }
    set label "$process, [format %g $vdd] V"
    if {$res eq "typical" && $cap eq "typical"} {
        return $label
    }
    if {$res eq $cap} {
        return "$label, R and C $res"
    }
    return "$label, R $res, C $cap"
}

# tables
proc comment {names} {
    global commands
    global generator
    set lines [list ".. Generated by make datasheet from $generator, do not edit. Runs:"]
    foreach name $names {
        lappend lines "   [dict get $commands $name]"
    }
    join $lines \n
}

proc write_table {name text} {
    set path [file join doc tables $name.rst]
    spill $path $text\n
    puts "datasheet: wrote $path"
}


# gnuplot only warns about a missing or empty data file, so any word on its
# error output fails the plot.
proc draw {plots} {
    foreach plot $plots {
        set script [file join doc plots $plot.gp]
        set png [file join doc $plot.png]
        file delete -force $png
        if {[catch {exec gnuplot $script 2>@1} message] || $message ne ""} {
            file delete -force $png
            fail "$script: $message"
        }
        if {![file exists $png] || [file size $png] == 0} {
            fail "$script drew no $png"
        }
        puts [format "datasheet: drew %s (%.0f kB)" $png [expr {[file size $png] / 1024.0}]]
    }
}

proc report_times {} {
    global times
    foreach {name seconds} $times {
        puts [format "datasheet: %-20s %4.0f s" $name $seconds]
    }
}
