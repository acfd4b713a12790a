set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# list tables
source model/sweep.tcl

set config signoff/ardband_amp.toml
set sweep_config crossings/ardband_amp.toml
set out build/integration
set jobs 3
set corners {tt ss_hot ss_cold ff_cold ff_hot}

# input pad capacitances swept, and where
set pads {0 100f 200f 300f 500f}
set pad_corners {tt ss_hot}

# mismatch samples of the rejection runs
set samples 16

# runs, figures and tables
set generator scripts/integration.tcl
source scripts/runs.tcl

# pd_idd is asked at tt only, so the other corners' runs leave it unjudged.
# Every figure is still read from each run's log, where a missing one fails.
set unmeasured {"supply current over the last 10 us of a 300 us power-down"}

options $argv

# results of an earlier run feed no plot, unless -keep 1 reads them again
if {!$keep} {
    file delete -force $out
}

# a run folder's corner, from its name
proc corner_of {run} {
    global corners
    set tail [file tail $run]
    foreach corner $corners {
        if {$tail eq $corner || [string match ${corner}_* $tail]} {
            return $corner
        }
    }
    fail "$run: a run folder at no known corner"
}

# The run folders of one bench in a signoff sim folder, by the values of
# the given parameters as each deck was simulated. The last .param line of
# a name is the one ngspice uses.
proc runs_by {folder bench keys} {
    set found [dict create]
    foreach run [glob -nocomplain -type d -directory [file join $folder spec $bench] *] {
        set text [slurp [file join $run run.sp]]
        set values {}
        foreach key $keys {
            if {$key eq "corner"} {
                lappend values [corner_of $run]
                continue
            }
            set given [regexp -all -inline -line "^\\.param\\s+$key=(\\S+)\\s*\$" $text]
            if {![llength $given]} {
                fail "$run: the deck sets no $key"
            }
            lappend values [normal [lindex $given end]]
        }
        if {[dict exists $found $values]} {
            fail "$folder: two runs at $keys = $values"
        }
        dict set found $values $run
    }
    if {![dict size $found]} {
        fail "$folder: no run of $bench"
    }
    return $found
}

proc normal {value} {
    if {[string is double -strict $value]} {
        return [format %g $value]
    }
    return $value
}

proc run_at {runs values} {
    set values [lmap value $values {normal $value}]
    if {![dict exists $runs $values]} {
        fail "no run at $values (found: [join [dict keys $runs] {; }])"
    }
    dict get $runs $values
}

# a pad value as written for signoff, 100f, in fF
proc femtofarads {pad} {
    format %g [expr {[string map {f e-15} $pad] * 1e15}]
}

proc copy_curve {source target} {
    global out
    if {![file exists $source] || [file size $source] == 0} {
        fail "$source: missing or empty"
    }
    file mkdir [file join $out curves]
    file copy -force $source [file join $out curves $target]
}

set tables {}
set labels [dict create]

# wake from a 300 us power-down at every corner
set folder [simulate wake wake {--samples 0}]
set runs [runs_by $folder wake {corner}]
set rows {}
foreach corner $corners {
    set run [run_at $runs [list $corner]]
    set deck [file join $run run.sp]
    if {![regexp -line {^\.temp\s+(\S+)} [slurp $deck] -> temp]} {
        fail "$deck: no temperature"
    }
    dict set labels $corner "[conditions $deck], [format %g $temp] C"
    set figures [figures $run]
    lappend rows [list [dict get $labels $corner] \
        [format %.3g [figure $figures $run pd_idd_ua]] \
        [format %.2f [figure $figures $run wake_us]] \
        [format %.1f [figure $figures $run idd_ma]] \
        [format %.2f [figure $figures $run input_asleep_v]] \
        [format %.2f [figure $figures $run output_asleep_v]]]
    copy_curve [file join $run wake_envelope.txt] wake_$corner.txt
}
set header {conditions "supply current in pd (uA)" "wake (us)" "supply current 300 us after the wake (mA)" \
    "input pins in pd (V)" "output pins in pd (V)"}
set title "Power-down for 300 us and wake with a 100 MHz tone at -40 dBm, high range, extracted layout"
lappend tables power_down [comment wake]\n\n[sweep::list_table $title $header $rows]

# mode changes, each with its own wake
set modes {
    "pd high 1 us" {1u 0} "pd high 50 us" {50u 0} "pd high 300 us" {300u 0}
    "range_lo raised in pd" {300u 1} "pd high from power-up, 300 us past the ramp" {400u held}
}
set folder [simulate modes wake {--samples 0 --at hold=1u,50u,300u --at toggle=0,1}]
set runs [runs_by $folder wake {corner hold toggle}]
set folder [simulate held wake {--samples 0 --at sleep=1n --at hold=400u}]
set held [runs_by $folder wake {corner hold sleep}]
set rows {}
foreach corner $corners {
    set row [list [dict get $labels $corner]]
    foreach {mode setting} $modes {
        lassign $setting hold toggle
        if {$toggle eq "held"} {
            set run [run_at $held [list $corner $hold 1n]]
        } else {
            set run [run_at $runs [list $corner $hold $toggle]]
        }
        lappend row [format %.2f [figure [figures $run] $run wake_us]]
    }
    lappend rows $row
}

set folder [simulate long wake [list --corner tt --samples 0 --at hold=10m]]
set run [lindex [dict values [runs_by $folder wake {hold}]] 0]
set long [format %.2f [figure [figures $run] $run wake_us]]
set header [list conditions {*}[lmap {mode setting} $modes {string cat $mode " (us)"}]]
set title "Wake after each mode change, extracted layout (10 ms in pd at tt: $long us)"
lappend tables wake_modes [comment {modes held long}]\n\n[sweep::list_table $title $header $rows]

# Input pad capacitance. A pad value holds when every binding row of the
# runs is met at both corners, as signoff judged it.
set names {}
set rows {}
set holds [dict create]
foreach corner $pad_corners {
    foreach pad $pads {
        set name pad_${corner}_$pad
        lappend names $name
        # each row keeps its own range, so that signoff judges it where the specification does
        set folder [simulate $name sp [list --corner $corner --samples 0 --at input_pad=$pad]]
        set met 1
        foreach row [statuses $folder] {
            lassign $row about status
            if {![string match "*stretch*" $status] && ![string match met* $status]} {
                set met 0
            }
        }
        dict set holds $pad [expr {$met && (![dict exists $holds $pad] || [dict get $holds $pad])}]
        set runs [runs_by $folder sp {range_lo}]
        foreach {range range_name} {0 high 1 low} {
            set run [run_at $runs [list $range]]
            set figures [figures $run {run.log post.log}]
            set s11 [figure $figures $run s11_max_db]
            set bandwidth [figure $figures $run bw3db_ghz]
            set noise [figure $figures $run nf_500m_db]
            lappend rows [list [conditions [file join $run run.sp]] $range_name [femtofarads $pad] \
                [format %.1f $s11] [format %.2f $bandwidth] [format %.2f $noise] [expr {$met ? "yes" : "no"}]]
            lappend curve_lines($corner.$range_name) [format "%s %g %g %g" [femtofarads $pad] $s11 $bandwidth $noise]
        }
    }
}
set largest none
foreach pad $pads {
    if {![dict get $holds $pad]} {
        break
    }
    set largest $pad
}
foreach key [array names curve_lines] {
    spill [file join $out curves pad_$key.txt] \
        "# pad (fF), S11 max (dB), bandwidth (GHz), NF at 500 MHz (dB)\n[join $curve_lines($key) \n]\n"
}
set header {conditions range "pad on each input (fF)" "S11 max (dB)" "-3 dB bandwidth (GHz)" \
    "NF at 500 MHz (dB)" "every binding row met"}
if {$largest eq "none"} {
    set reach "met at no pad value"
} else {
    set reach "met at both corners up to [femtofarads $largest] fF, of [femtofarads [lindex $pads end]] fF swept"
}
set title "Input pad capacitance, extracted layout, every binding row $reach"
lappend tables pad [comment $names]\n\n[sweep::list_table $title $header $rows]

# supply and common-mode rejection over mismatch at tt, high range
set folder [simulate rejection_tt rejection [list --corner tt --samples $samples] $sweep_config 0]
set found [llength [glob -type d -directory [file join $folder spec rejection] *]]
if {$found != $samples} {
    fail "$folder: $found run folders, $samples asked for"
}
set names {psrr_min_db cmrr_min_db supply_max_db common_max_db}
foreach name $names {
    set values($name) {}
}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set run [file join $folder spec rejection tt_sample_$sample]
    set figures [figures $run]
    foreach name $names {
        lappend values($name) [figure $figures $run $name]
    }
    copy_curve [file join $run rejection.txt] rejection_$sample.txt
}
proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    expr {([lindex $sorted [expr {($count - 1) / 2}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}
}
set rows [list \
    [list "PSRR, least from 10 MHz to 2 GHz (dB)" \
        [format %.1f [tcl::mathfunc::min {*}$values(psrr_min_db)]] [format %.1f [median $values(psrr_min_db)]]] \
    [list "CMRR, least from 10 MHz to 2 GHz (dB)" \
        [format %.1f [tcl::mathfunc::min {*}$values(cmrr_min_db)]] [format %.1f [median $values(cmrr_min_db)]]] \
    [list "supply to differential output, largest (dB)" \
        [format %.1f [tcl::mathfunc::max {*}$values(supply_max_db)]] [format %.1f [median $values(supply_max_db)]]] \
    [list "common-mode emf to differential output, largest (dB)" \
        [format %.1f [tcl::mathfunc::max {*}$values(common_max_db)]] [format %.1f [median $values(common_max_db)]]]]
set header {figure "worst sample" "median sample"}
set title "Supply and common-mode rejection over $samples mismatch samples, high range, tt, 1.8 V, 27 C, extracted layout"
lappend tables rejection [comment rejection_tt]\n\n[sweep::list_table $title $header $rows]

foreach {name text} $tables {
    write_table $name $text
}

# the plots' key labels
set lines {}
foreach corner $corners {
    lappend lines "label_$corner = \"[dict get $labels $corner]\""
}
spill [file join $out labels.gp] [join $lines \n]\n

# plots
draw {wake pad rejection}
report_times
