set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# the model eye's timing and folders, and the wrdata reader
source model/sweep.tcl

set config signoff/ardband_amp.toml
set out build/datasheet
set temperatures {-20 27 105}
set ranges {0 high 1 low}
set plots {s21 reflection noise_figure group_delay eye}
set jobs 3

# A sweep of temp replaces the corner's own temperature, so ss_hot and
# ss_cold would give the same runs. One corner a process, supply and resistor
# corner, the ones beyond the locked corners from the crossings' configuration.
set corners {tt tt_low_supply tt_high_supply ss_hot ss_high_supply ff_hot ff_high_supply_res_high ff_low_supply_res_low ff_cold}
set sweep_config crossings/ardband_amp.toml

# the most that S21 may move over temperature at one process, supply and
# resistor corner
set movement_limit 1.0

# model eye waveforms drawn, as corner.range.millivolts
set eyes {tt.hi.40 tt.hi.100 tt.lo.40 tt.lo.100}

# runs, figures and tables
set generator scripts/datasheet.tcl
source scripts/runs.tcl

options $argv

# Run folders by their conditions, read from the folder names and checked
# against each deck's .temp line. Every condition asked for must be there.
# The result maps {range temperature} to the folder.
proc swept_folders {folder bench corner temperatures} {
    global ranges
    set found [dict create]
    foreach run [glob -nocomplain -type d -directory [file join $folder spec $bench] *] {
        if {![regexp "^${corner}_range_lo_(\\d+)_temp_(-?\[0-9.\]+)\$" [file tail $run] -> range temp]} {
            fail "$run: a run folder that is not at a range and a temperature"
        }
        set deck [file join $run run.sp]
        if {![regexp -line {^\.temp\s+(\S+)} [slurp $deck] -> deck_temp] || $deck_temp != $temp} {
            fail "$deck: the deck's temperature is not the $temp C of its folder"
        }
        dict set found [list $range [expr {round($temp)}]] $run
    }
    set wanted {}
    foreach {range name} $ranges {
        foreach temp $temperatures {
            lappend wanted [list $range $temp]
            if {![dict exists $found [list $range $temp]]} {
                fail "$folder: no run at range_lo=$range and $temp C"
            }
        }
    }
    if {[dict size $found] != [llength $wanted]} {
        fail "$folder: [dict size $found] run folders, [llength $wanted] asked for"
    }
    return $found
}

# model eye
# The reduction's latency puts the best phase of every bit at
# data + (n + 1/2) UI + latency, since the source's edges sit on whole UI.
proc eye_latency {directory emf} {
    if {[catch {sweep::eye_figures $directory $emf} figures]} {
        fail $figures
    }
    list [expr {[dict get $figures latency_ps] * 1e-12}] [dict get $figures height_db]
}

# Phase of the zero crossings from --from on, in UI after a bit's start at
# the source, as a circular mean, and how tightly they gather (1 for all at
# one phase). The differential output is AC-coupled, so zero is its middle.
proc eye_crossings {times values} {
    set pi [expr {acos(-1)}]
    set sine 0.0
    set cosine 0.0
    set crossings 0
    set previous_t {}
    foreach t $times v $values {
        if {$t >= $sweep::from && $previous_t ne "" && ($previous_v < 0) != ($v < 0)} {
            set crossing [expr {$previous_t - $previous_v * ($t - $previous_t) / ($v - $previous_v)}]
            set angle [expr {2 * $pi * ($crossing - $sweep::data) / $sweep::ui}]
            set sine [expr {$sine + sin($angle)}]
            set cosine [expr {$cosine + cos($angle)}]
            incr crossings
        }
        set previous_t $t
        set previous_v $v
    }
    if {$crossings < 50} {
        return [list $crossings 0.0 0.0]
    }
    set phase [expr {atan2($sine, $cosine) / (2 * $pi)}]
    set gathered [expr {hypot($sine, $cosine) / $crossings}]
    list $crossings $phase $gathered
}

proc eye_sample {times values i t} {
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    expr {$v0 + ($t - $t0) / ([lindex $times $i+1] - $t0) * ([lindex $values $i+1] - $v0)}
}

# Fold the waveform from --from on over two UI, with the middle between
# crossings at 0, as one line a sweep in ps and mV and a blank line between
# sweeps. A sweep boundary between two samples gets an interpolated point
# on each side. The result is the best phase from the middle, the height
# and the number of whole sweeps.
proc eye_fold {directory emf path} {
    set wave [file join $directory eye.txt]
    if {![file exists $wave]} {
        fail "$wave: no such file, make eye makes it"
    }
    foreach source [list model/parameters/tt.spice $bench::osdi] {
        if {[file mtime $wave] < [file mtime $source]} {
            fail "$wave is older than $source, make eye runs it again"
        }
    }
    if {[catch {table::load $wave time {vout real}} data]} {
        fail $data
    }
    set times [dict get $data time]
    set values [dict get $data vout]
    lassign [eye_latency $directory $emf] latency height
    set ui $sweep::ui
    set period [expr {2 * $ui}]

    # Jitter from pattern tails spreads the crossings, but a spread near
    # a UI leaves no middle to draw around.
    lassign [eye_crossings $times $values] crossings phase gathered
    if {$crossings < 50 || $gathered < 0.9} {
        fail [format "%s: %d crossings of zero, gathered %.2f, too few or too spread to find the eye" \
            $wave $crossings $gathered]
    }
    set middle [expr {$sweep::data + ($phase + 0.5) * $ui}]

    # the best phase must lie in the middle half of the opening
    set best [expr {$sweep::data + 0.5 * $ui + $latency - $middle}]
    set best [expr {$best - $ui * round($best / $ui)}]
    if {abs($best) > 0.25 * $ui} {
        fail [format "%s: the best phase is %.0f ps from the middle between crossings" $wave [expr {$best * 1e12}]]
    }

    # first sweep start at or after --from
    set origin [expr {$middle - $ui}]
    set first [expr {int(ceil(($sweep::from - $origin) / $period - 1e-9))}]
    set start [expr {$origin + $first * $period}]
    if {$start < [lindex $times 0] || $start + $period > [lindex $times end]} {
        fail "$wave does not cover a whole sweep from [format %.4f [expr {$start * 1e6}]] us"
    }

    set lines [list "# time from the middle between crossings (ps), differential load voltage (mV)"]
    set sweep -1
    set sweeps 0
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t < $start} {
            continue
        }
        set index [expr {int(floor(($t - $start) / $period))}]

        # boundaries crossed since the previous sample
        while {$sweep >= 0 && $sweep < $index} {
            set edge [expr {$start + ($sweep + 1) * $period}]
            set v [expr {1e3 * [eye_sample $times $values [expr {$i - 1}] $edge]}]
            lappend lines [format "%.3f %.4f" [expr {1e12 * $ui}] $v] ""
            incr sweep
            incr sweeps
            lappend lines [format "%.3f %.4f" [expr {-1e12 * $ui}] $v]
        }
        if {$sweep < 0} {
            set sweep $index
            if {$t > $start && $i > 0} {
                set v [expr {1e3 * [eye_sample $times $values [expr {$i - 1}] $start]}]
                lappend lines [format "%.3f %.4f" [expr {-1e12 * $ui}] $v]
            }
        }
        set x [expr {1e12 * ($t - $start - $sweep * $period - $ui)}]
        lappend lines [format "%.3f %.4f" $x [expr {1e3 * [lindex $values $i]}]]
    }
    if {$sweeps < 100} {
        fail "$wave: $sweeps whole sweeps of two UI, at least 100 are needed"
    }
    spill $path [join $lines \n]\n
    list [expr {$best * 1e12}] $height $sweeps
}

# results of an earlier run feed no plot, unless -keep 1 reads them again
if {!$keep} {
    file delete -force $out
}

# model eye, folded first
# A missing or stale eye from make eye fails before the long runs.
set lines {}
foreach eye $eyes {
    lassign [split $eye .] corner range millivolts
    set directory [file join build model_runs eye $eye]
    set path [file join $out eye $eye.txt]
    lassign [eye_fold $directory [expr {$millivolts / 1e3}] $path] best height sweeps
    puts [format "datasheet: folded %s, %d sweeps, best phase %+.0f ps from the middle, height %.2f dB" \
        $directory $sweeps $best $height]
    lappend lines [format "best_%s_%s = %.1f" $range $millivolts $best]
    lappend lines [format "height_%s_%s = %.2f" $range $millivolts $height]
}
spill [file join $out eye marks.gp] [join $lines \n]\n

# sp at every corner and temperature
set sp_columns {
    s21_100m_db %.2f "S21 at 100 MHz (dB)"
    bw3db_ghz %.2f "-3 dB bandwidth (GHz)"
    s11_max_db %.1f "S11 max (dB)"
    s22_max_db %.1f "S22 max (dB)"
    nf_500m_db %.2f "NF at 500 MHz (dB)"
    nf_max_db %.2f "NF max (dB)"
    gd_mean_ps %.1f "mean group delay (ps)"
    gd_var_ps %.1f "group-delay variation (ps)"
}
set sp_runs {}
set labels [dict create]
foreach corner $corners {
    set name sp_$corner
    set folder [simulate $name sp [list --corner $corner --samples 0 --at temp=[join $temperatures ,]] $sweep_config]
    lappend sp_runs $name
    set found [swept_folders $folder sp $corner $temperatures]
    dict set sp_folders $corner $found
    dict for {condition run} $found {
        set label [conditions [file join $run run.sp]]
        if {[dict exists $labels $corner] && [dict get $labels $corner] ne $label} {
            fail "$folder: runs at [dict get $labels $corner] and at $label"
        }
        dict set labels $corner $label
    }
}

set tables {}
foreach {range range_name} $ranges {
    set rows {}
    foreach corner $corners {
        foreach temp $temperatures {
            set run [dict get $sp_folders $corner [list $range $temp]]
            set figures [figures $run {run.log post.log}]
            dict set sp_gains $corner $range $temp [figure $figures $run s21_100m_db]
            set row [list [dict get $labels $corner] $temp]
            foreach {figure format heading} $sp_columns {
                lappend row [format $format [figure $figures $run $figure]]
            }
            lappend rows $row

            # curves under names the plots use
            foreach {file kind} {sp_curves.txt curves sp_nf.txt nf} {
                set source [file join $run $file]
                if {![file exists $source] || [file size $source] == 0} {
                    fail "$source: missing or empty"
                }
                file mkdir [file join $out curves]
                file copy -force $source [file join $out curves ${corner}_${range_name}_${temp}_$kind.txt]
            }
        }
    }
    set header [list conditions "temperature (C)" {*}[lmap {figure format heading} $sp_columns {set heading}]]
    set title "Small-signal figures, $range_name range (range_lo [expr {$range ? "high" : "low"}]), extracted layout"
    lappend tables sp_$range_name [comment $sp_runs]\n\n[sweep::list_table $title $header $rows]
}

# S21 movement over temperature at each corner, which the gain's tracking of
# the bias must hold, from the gains of the tables above
set rows {}
set movement_worst 0.0
foreach corner $corners {
    foreach {range range_name} $ranges {
        set row [list [dict get $labels $corner] $range_name]
        set gains {}
        foreach temp $temperatures {
            set gain [dict get $sp_gains $corner $range $temp]
            lappend gains $gain
            lappend row [format %.2f $gain]
        }
        set movement [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
        set movement_worst [expr {max($movement_worst, $movement)}]
        lappend row [format %.2f $movement]
        lappend rows $row
    }
}
set header [list conditions range {*}[lmap temp $temperatures {string cat "S21 at $temp C (dB)"}] "movement (dB)"]
set title "S21 at 100 MHz over temperature, extracted layout, at most $movement_limit dB of movement"
lappend tables temperature [comment $sp_runs]\n\n[sweep::list_table $title $header $rows]

# the plots' key labels, from the same decks
set lines {}
foreach corner $corners {
    lappend lines "label_$corner = \"[dict get $labels $corner]\""
}
spill [file join $out labels.gp] [join $lines \n]\n

# power at tt, the power row's 27 C and a sweep over temperature
set supply [dict create]
set folder [simulate power_tt power {--corner tt --samples 0}]
foreach {range range_name} $ranges {
    dict set supply [list $range 27] [file join $folder spec power tt_range_lo_$range]
}
set swept {-20 105}
set folder [simulate power_tt_temperature power [list --corner tt --samples 0 --at temp=[join $swept ,]]]
dict for {condition run} [swept_folders $folder power tt $swept] {
    dict set supply $condition $run
}

# A bias that failed to start draws well under a milliampere.
set rows {}
foreach {range range_name} $ranges {
    foreach temp $temperatures {
        set run [dict get $supply [list $range $temp]]
        set deck [file join $run run.sp]
        set label [conditions $deck]
        if {$label ne [dict get $labels tt]} {
            fail "$run: simulated at $label, not at [dict get $labels tt]"
        }
        if {![regexp -line {^\.temp\s+(\S+)} [slurp $deck] -> deck_temp] || $deck_temp != $temp} {
            fail "$deck: the deck's temperature is not $temp C"
        }
        set figures [figures $run]
        set current [expr {-1e3 * [figure $figures $run idd_avg]}]
        if {$current < 1} {
            fail "$run: the supply current reads $current mA, so the bias is not up or idd_avg changed sign"
        }
        lappend rows [list $range_name $temp [format %.1f $current] [format %.1f [figure $figures $run power_mw]]]
    }
}
set title "Supply at tt, 1.8 V, extracted layout, at the specified 27 C and at -20 and 105 C"
set header {range "temperature (C)" "supply current (mA)" "supply power (mW)"}
lappend tables power [comment {power_tt power_tt_temperature}]\n\n[sweep::list_table $title $header $rows]

# output offset over mismatch at tt
set samples 16
set folder [simulate dc_tt dc [list --corner tt --samples $samples]]
set offsets {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set run [file join $folder spec dc tt_sample_$sample]
    lappend offsets [figure [figures $run] $run vos_mv]
}
set found [llength [glob -type d -directory [file join $folder spec dc] *]]
if {$found != $samples} {
    fail "$folder: $found run folders, $samples asked for"
}
set mean [expr {[tcl::mathop::+ {*}$offsets] / $samples}]
set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap value $offsets {expr {($value - $mean) ** 2}}]] / ($samples - 1))}]
set worst 0.0
foreach value $offsets {
    if {abs($value) > abs($worst)} {
        set worst $value
    }
}
set title "Output differential offset over $samples mismatch samples, high range, tt, 1.8 V, 27 C, extracted layout"
set header {"mean (mV)" "standard deviation (mV)" "largest magnitude (mV)"}
set rows [list [list [format %.2f $mean] [format %.2f $sigma] [format %.2f $worst]]]
lappend tables offset [comment dc_tt]\n\n[sweep::list_table $title $header $rows]

foreach {name text} $tables {
    write_table $name $text
}

# a miss is written to the tables first, so that it is on record
if {$movement_worst > $movement_limit} {
    fail [format "S21 moves %.2f dB over temperature at one corner, more than %g dB" $movement_worst $movement_limit]
}

# plots
draw $plots
report_times
