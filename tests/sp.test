package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root reduce sp.tcl]
source [file join $root tests cases synthetic.tcl]
synthetic::workspace
unset -nocomplain env(SIGNOFF_DIR)

set pi [expr {acos(-1)}]
set grid [synthetic::grid 1e6 2e10 50]

# a data set around S21 = 5 / (1 + j f / 1.5 GHz), with any S replaceable
proc reference {name args} {
    set s [dict create \
        grid $::grid \
        s11 [synthetic::constant $::grid {0.1 0.0}] \
        s21 [synthetic::pole $::grid 5.0 1.5e9] \
        s12 [synthetic::constant $::grid {0.001 0.0}] \
        s22 [synthetic::constant $::grid {0.1 0.0}] \
        noise_grid {} noise {}]
    set s [dict merge $s $args]
    set directory [synthetic::folder $name]
    dict with s {
        synthetic::sp_files $directory $grid $s11 $s21 $s12 $s22 $noise_grid $noise
    }
    return $directory
}

proc reduce_folder {directory} {
    synthetic::run sp.tcl --dir $directory
}

proc figure {result name} {
    dict get [synthetic::figures $result] $name
}

# single pole
set pole 1.5e9
set tau [expr {1.0 / (2.0 * $pi * $pole)}]
proc pole_delay {f} {
    global tau pole
    expr {$tau / (1.0 + ($f / $pole) ** 2)}
}
set single [reduce_folder [reference single]]

test sp-1.1 {single pole: every figure printed, and nothing else} -body {
    list [dict get $single status] [lsort [dict keys [synthetic::figures $single]]]
} -result {0 {bw3db_ghz delta_max gd_mean_ps gd_var_ps k_min nf_500m_db nf_max_db s11_max_db s21_100m_db s22_max_db}}

test sp-1.2 {single pole: S21 at 100 MHz} -body {
    set expected [expr {20.0 * log10(5.0) - 10.0 * log10(1.0 + (1e8 / $pole) ** 2)}]
    synthetic::close_to [figure $single s21_100m_db] $expected 0.001
} -result 1

test sp-1.3 {single pole: -3 dB point from the 100 MHz value} -body {
    set expected [expr {$pole * sqrt(10.0 ** 0.3 * (1.0 + (1e8 / $pole) ** 2) - 1.0) / 1e9}]
    synthetic::close_to [figure $single bw3db_ghz] $expected [expr {0.002 * $expected}]
} -result 1

test sp-1.4 {single pole: group delay 1/(2 pi fp) at low frequency} -body {
    set delay [sp::group_delay $grid [synthetic::pole $grid 5.0 $pole]]
    set index [lsearch -exact [lmap f $grid {format %g $f}] 1e+07]
    synthetic::close_to [lindex $delay $index] [pole_delay 1e7] [expr {0.001 * $tau}]
} -result 1

test sp-1.5 {single pole: group-delay variation from 50 MHz to 1 GHz} -body {
    set expected [expr {([pole_delay 5e7] - [pole_delay 1e9]) * 1e12}]
    synthetic::close_to [figure $single gd_var_ps] $expected [expr {0.005 * $expected}]
} -result 1

test sp-1.6 {single pole: noise figure with the gain interpolated at 500 MHz} -body {
    # noise grid of 10 a decade, which misses 500 MHz
    set gain [expr {2.5 / sqrt(1.0 + (5e8 / $pole) ** 2)}]
    set expected [expr {10.0 * log10(1.0 + 9e-18 / (4.0 * 1.380649e-23 * 290.0 * 100.0 * $gain ** 2))}]
    synthetic::close_to [figure $single nf_500m_db] $expected 0.005
} -result 1

test sp-1.7 {single pole: mean group delay from 50 MHz to 1 GHz} -body {
    set expected [expr {(atan(1e9 / $pole) - atan(5e7 / $pole)) / (2.0 * $pi * (1e9 - 5e7)) * 1e12}]
    synthetic::close_to [figure $single gd_mean_ps] $expected [expr {0.002 * $expected}]
} -result 1

test sp-2.1 {a conjugated S21 fails with no figure printed} -body {
    set result [reduce_folder [reference conjugated s21 [lmap s [synthetic::pole $grid 5.0 1.5e9] {complex::conjugate $s}]]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
        [string match "*phase sign is reversed*" [dict get $result stderr]]
} -result {1 {} 1}

# broken inputs, each in place of one good file
proc broken {name file case} {
    global root
    set directory [reference $name]
    file copy -force [file join $root tests cases $case] [file join $directory $file]
    set result [reduce_folder $directory]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
}

test sp-3.1 {a forward table cut mid-line fails} -body {
    broken truncated sp_forward.txt truncated_row.txt
} -result {1 {}}

test sp-3.2 {a reverse table with a header and no rows fails} -body {
    broken header sp_reverse.txt header_only.txt
} -result {1 {}}

test sp-3.3 {a garbled forward table fails} -body {
    broken garbled sp_forward.txt garbled.txt
} -result {1 {}}

test sp-3.4 {a missing noise file fails} -body {
    set directory [reference missing]
    file delete [file join $directory sp_noise.txt]
    set result [reduce_folder $directory]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
        [string match "*sp_noise.txt: no such file*" [dict get $result stderr]]
} -result {1 {} 1}

test sp-3.5 {forward and reverse on different grids fail} -body {
    set directory [reference grids]
    set other [reference other grid [synthetic::grid 1e6 2e10 40] \
        s11 [synthetic::constant [synthetic::grid 1e6 2e10 40] {0.1 0.0}] \
        s21 [synthetic::pole [synthetic::grid 1e6 2e10 40] 5.0 1.5e9] \
        s12 [synthetic::constant [synthetic::grid 1e6 2e10 40] {0.001 0.0}] \
        s22 [synthetic::constant [synthetic::grid 1e6 2e10 40] {0.1 0.0}]]
    file copy -force [file join $other sp_reverse.txt] [file join $directory sp_reverse.txt]
    set result [reduce_folder $directory]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
} -result {1 {}}

test sp-3.6 {a zero emf in the forward table fails} -body {
    set directory [reference zero_emf]
    set path [file join $directory sp_forward.txt]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines 3]]
    lset fields 1 0.00000000e+00
    lset fields 2 0.00000000e+00
    lset lines 3 " [join $fields {  }] "
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set result [reduce_folder $directory]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
        [string match "*ed is zero*" [dict get $result stderr]]
} -result {1 {} 1}

# S11 with a -12 dB peak in band and a -3 dB one above 1 GHz
proc s11_case {name corners} {
    global grid
    figure [reduce_folder [reference $name s11 [synthetic::shaped $grid $corners]]] s11_max_db
}

test sp-4.1 {S11 maximum early in the band} -body {
    s11_case s11_early {{1e6 -25 0} {1e7 -25 0} {1.99526231496888e7 -12 0} {3.98107170553497e7 -25 0}
        {6.30957344480193e8 -25 0} {7.94328234724281e8 -15 0} {1e9 -25 0} {1.99526231496888e9 -3 0} {2e10 -25 0}}
} -result -12

test sp-4.2 {S11 maximum late in the band} -body {
    s11_case s11_late {{1e6 -25 0} {1e7 -25 0} {1.99526231496888e7 -15 0} {3.98107170553497e7 -25 0}
        {6.30957344480193e8 -25 0} {7.94328234724281e8 -12 0} {1e9 -25 0} {1.99526231496888e9 -3 0} {2e10 -25 0}}
} -result -12

test sp-4.3 {S22 maximum in band, above a larger peak out of band} -body {
    set s22 [synthetic::shaped $grid {{1e6 -25 0} {3.16227766016838e8 -25 0} {3.98107170553497e8 -9 0}
        {5.01187233627272e8 -25 0} {1.99526231496888e9 -25 0} {2.51188643150958e9 -2 0} {2e10 -25 0}}]
    figure [reduce_folder [reference s22_known s22 $s22]] s22_max_db
} -result -9

# one port near -8 dB in band and the other flat, each way round
proc reflection_case {name s11 s22} {
    set figures [synthetic::figures [reduce_folder [reference $name s11 $s11 s22 $s22]]]
    lmap figure {s11_max_db s22_max_db} {format %.4f [dict get $figures $figure]}
}

set peak [synthetic::shaped $grid {{1e6 -30 0} {1e8 -30 0} {1.25892541179417e8 -8 0} {1.58489319246111e8 -30 0} {2e10 -30 0}}]

test sp-4.4 {S22 larger than S11 is read from the reverse drive} -body {
    reflection_case s22_larger [synthetic::constant $grid {0.1 0.0}] $peak
} -result {-20.0000 -8.0000}

test sp-4.5 {S11 larger than S22 is read from the forward drive} -body {
    reflection_case s11_larger $peak [synthetic::constant $grid {0.1 0.0}]
} -result {-8.0000 -20.0000}

# K with S12 S21 kept real, S21 = 2 e^(-jwt) and S12 = |S12| e^(+jwt)
proc k_case {name s12_magnitude} {
    global grid
    set s21 [lmap s [synthetic::delay $grid 100e-12] {complex::scale $s 2.0}]
    set s12 [lmap m $s12_magnitude s [synthetic::delay $grid -100e-12] {complex::scale $s [complex::magnitude $m]}]
    reduce_folder [reference $name s11 [synthetic::constant $grid {0.2 0.0}] \
        s22 [synthetic::constant $grid {0.2 0.0}] s21 $s21 s12 $s12]
}

# by hand, 1 - 0.04 - 0.04 + (0.04 - 0.05 * 2)^2 over 2 * 0.05 * 2
set k_known [expr {(1.0 - 0.04 - 0.04 + 0.0036) / 0.2}]

test sp-5.1 {K of a known two-port} -body {
    set result [k_case k_known [synthetic::constant $grid {0.05 0.0}]]
    synthetic::close_to [figure $result k_min] $k_known 1e-4
} -result 1

test sp-5.2 {a unilateral two-port reads as K = 1e9} -body {
    figure [k_case k_unilateral [synthetic::constant $grid {0.0 0.0}]] k_min
} -result 1e+09

test sp-5.3 {a unilateral two-port with |S11| above 1 reads as K = -1e9} -body {
    set directory [reference k_active s11 [synthetic::constant $grid {1.2 0.0}] \
        s12 [synthetic::constant $grid {0.0 0.0}]]
    figure [reduce_folder $directory] k_min
} -result -1e+09

set bump [expr {20.0 * log10(0.05)}]

test sp-5.4 {K minimum early in the band, below a second dip out of band} -body {
    set shape [synthetic::shaped $grid [list {1e6 -40 0} {1.58489319246111e7 -40 0} [list 1.99526231496888e7 $bump 0] \
        {2.51188643150958e7 -40 0} {1.25892541179417e10 -40 0} {1.58489319246111e10 -14 0} {2e10 -40 0}]]
    synthetic::close_to [figure [k_case k_early $shape] k_min] $k_known 1e-4
} -result 1

test sp-5.5 {K minimum late in the band} -body {
    set shape [synthetic::shaped $grid [list {1e6 -40 0} {1.58489319246111e7 -40 0} {1.99526231496888e7 -30 0} \
        {2.51188643150958e7 -40 0} {6.30957344480193e9 -40 0} [list 7.94328234724281e9 $bump 0] {1e10 -40 0} {2e10 -40 0}]]
    synthetic::close_to [figure [k_case k_late $shape] k_min] $k_known 1e-4
} -result 1

# |det S| with S12 S21 kept real, S21 = gain e^(-jwt) and S12 = |S12| e^(+jwt)
proc delta_case {name s11 s22 gain s12_magnitude} {
    global grid
    set s21 [lmap s [synthetic::delay $grid 100e-12] {complex::scale $s $gain}]
    set s12 [lmap m $s12_magnitude s [synthetic::delay $grid -100e-12] {complex::scale $s [complex::magnitude $m]}]
    synthetic::figures [reduce_folder [reference $name s11 [synthetic::constant $grid [list $s11 0.0]] \
        s22 [synthetic::constant $grid [list $s22 0.0]] s21 $s21 s12 $s12]]
}

test sp-5.6 {K above 1 with |det S| above 1, which K alone would pass} -body {
    # by hand, det = 0.2 * 0.2 - 0.4 * 5 = -1.96, and
    # K = (1 - 0.04 - 0.04 + 1.96^2) / (2 * 0.4 * 5) = 4.7616 / 4 = 1.1904
    set figures [delta_case delta_high 0.2 0.2 5.0 [synthetic::constant $grid {0.4 0.0}]]
    list [synthetic::close_to [dict get $figures k_min] 1.1904 1e-4] \
        [synthetic::close_to [dict get $figures delta_max] 1.96 1e-4] \
        [expr {[dict get $figures delta_max] > 1.0}]
} -result {1 1 1}

test sp-5.7 {|det S| takes S11 S22 less S12 S21, not their sum} -body {
    # by hand, det = 0.3 * 0.5 - 0.25 * 2 = -0.35, where the sum would read 0.65
    set figures [delta_case delta_sign 0.3 0.5 2.0 [synthetic::constant $grid {0.25 0.0}]]
    synthetic::close_to [dict get $figures delta_max] 0.35 1e-4
} -result 1

test sp-5.8 {a passive matched line of 6 dB loss with a 1.5 GHz pole} -body {
    # S11 = S22 = 0 and S12 = S21, so |det S| = |S21|^2, largest at 10 MHz:
    # 0.25 / (1 + (10 MHz / 1.5 GHz)^2) = 0.2499889
    set line [synthetic::pole $grid 0.5 1.5e9]
    set figures [synthetic::figures [reduce_folder [reference delta_passive \
        s11 [synthetic::constant $grid {0.0 0.0}] s22 [synthetic::constant $grid {0.0 0.0}] \
        s21 $line s12 $line]]]
    list [synthetic::close_to [dict get $figures delta_max] 0.2499889 1e-6] \
        [expr {[dict get $figures k_min] > 1.0}]
} -result {1 1}

# |det S| = 2 |S12| with S11 = S22 = 0, a larger value out of band at both ends
set edge_high [expr {20.0 * log10(0.3)}]
set edge_low [expr {20.0 * log10(0.2)}]
set outside [expr {20.0 * log10(0.45)}]

test sp-5.9 {|det S| largest at the 10 MHz band edge} -body {
    set shape [synthetic::shaped $grid [list [list 1e6 $outside 0] [list 1e7 $edge_high 0] {1.99526231496888e7 -40 0} \
        {5.01187233627272e9 -40 0} [list 1e10 $edge_low 0] [list 2e10 $outside 0]]]
    format %.5f [dict get [delta_case delta_start 0.0 0.0 2.0 $shape] delta_max]
} -result 0.60000

test sp-5.10 {|det S| largest at the 10 GHz band edge} -body {
    set shape [synthetic::shaped $grid [list [list 1e6 $outside 0] [list 1e7 $edge_low 0] {1.99526231496888e7 -40 0} \
        {5.01187233627272e9 -40 0} [list 1e10 $edge_high 0] [list 2e10 $outside 0]]]
    format %.5f [dict get [delta_case delta_end 0.0 0.0 2.0 $shape] delta_max]
} -result 0.60000

test sp-5.11 {a garbled reverse table prints no delta_max} -body {
    set directory [reference delta_garbled]
    file copy -force [file join $root tests cases garbled.txt] [file join $directory sp_reverse.txt]
    set result [reduce_folder $directory]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
        [string match "*sp_reverse.txt: line 3 holds*" [dict get $result stderr]]
} -result {1 {} 1}

# delay of tau0 + 2 c f plus a 5 GHz pole, rising or falling over the band
proc delay_case {name delay curvature} {
    global pi
    set grid [synthetic::grid 1e6 1.2e10 50]
    set s21 [synthetic::product [synthetic::pole $grid 5.0 5e9] [synthetic::delay $grid $delay $curvature]]
    set result [reduce_folder [reference $name grid $grid s21 $s21 \
        s11 [synthetic::constant $grid {0.1 0.0}] s12 [synthetic::constant $grid {0.001 0.0}] \
        s22 [synthetic::constant $grid {0.1 0.0}]]]
    set total [lmap f {5e7 1e9} {
        expr {$delay + 2.0 * $curvature * $f + 1.0 / (2.0 * $pi * 5e9) / (1.0 + ($f / 5e9) ** 2)}
    }]
    set expected [expr {abs([lindex $total 1] - [lindex $total 0]) * 1e12}]
    synthetic::close_to [figure $result gd_var_ps] $expected [expr {0.005 * $expected}]
}

test sp-6.1 {group-delay spread with the longest delay late} -body {
    delay_case delay_rising 50e-12 1.5e-20
} -result 1

test sp-6.2 {group-delay spread with the longest delay early} -body {
    delay_case delay_falling 100e-12 -1.5e-20
} -result 1

test sp-7.1 {noise figure of a flat gain of 5 with 3 nV/rtHz at its output} -body {
    # by hand, 9e-18 / (4 * 1.380649e-23 * 290 * 100 * 2.5^2) is 0.899127, so 2.7855 dB
    set s21 [lmap s [synthetic::delay $grid 100e-12] {complex::scale $s 5.0}]
    set result [reduce_folder [reference noise_flat s21 $s21]]
    synthetic::close_to [figure $result nf_500m_db] 2.7855 0.0005
} -result 1

# noise of 3 nV/rtHz behind a flat gain of 5, with three peaks on the noise grid
proc noise_peaks {name peaks} {
    global grid
    set noise_grid [synthetic::grid 1e6 2e10 10]
    set noise [lmap f $noise_grid {
        set density 3e-9
        foreach {at value} $peaks {
            if {abs($f - $at) < 1e-6 * $at} {
                set density $value
            }
        }
        set density
    }]
    set s21 [lmap s [synthetic::delay $grid 100e-12] {complex::scale $s 5.0}]
    reduce_folder [reference $name s21 $s21 noise_grid $noise_grid noise $noise]
}

proc flat_noise_figure {density} {
    expr {10.0 * log10(1.0 + $density ** 2 / (4.0 * 1.380649e-23 * 290.0 * 100.0 * 2.5 ** 2))}
}

test sp-7.2 {noise figure maximum in band, between larger peaks out of band} -body {
    set result [noise_peaks nf_inside {5.01187233627272e7 20e-9 3.98107170553497e8 6e-9 1.99526231496888e9 20e-9}]
    synthetic::close_to [figure $result nf_max_db] [flat_noise_figure 6e-9] 0.0005
} -result 1

test sp-7.3 {noise figure maximum at the 100 MHz band edge} -body {
    set result [noise_peaks nf_edge {1e8 6e-9 5.01187233627272e7 20e-9}]
    synthetic::close_to [figure $result nf_max_db] [flat_noise_figure 6e-9] 0.0005
} -result 1

test sp-8.1 {data ending at 5 GHz: no k_min or delta_max, the rest printed, exit non-zero} -body {
    set short [synthetic::grid 1e6 5e9 50]
    set result [reduce_folder [reference short_top grid $short \
        s11 [synthetic::constant $short {0.1 0.0}] s21 [synthetic::pole $short 5.0 1.5e9] \
        s12 [synthetic::constant $short {0.001 0.0}] s22 [synthetic::constant $short {0.1 0.0}]]]
    list [expr {[dict get $result status] != 0}] [lsort [dict keys [synthetic::figures $result]]] \
        [string match "*k_min not decided*outside the data*" [dict get $result stderr]] \
        [string match "*delta_max not decided*outside the data*" [dict get $result stderr]]
} -result {1 {bw3db_ghz gd_mean_ps gd_var_ps nf_500m_db nf_max_db s11_max_db s21_100m_db s22_max_db} 1 1}

test sp-8.2 {data starting at 20 MHz: no s11_max_db, s22_max_db, k_min or delta_max} -body {
    set late [synthetic::grid 2e7 2e10 50]
    set result [reduce_folder [reference late_start grid $late \
        s11 [synthetic::constant $late {0.1 0.0}] s21 [synthetic::pole $late 5.0 1.5e9] \
        s12 [synthetic::constant $late {0.001 0.0}] s22 [synthetic::constant $late {0.1 0.0}]]]
    list [expr {[dict get $result status] != 0}] [lsort [dict keys [synthetic::figures $result]]]
} -result {1 {bw3db_ghz gd_mean_ps gd_var_ps nf_500m_db nf_max_db s21_100m_db}}

test sp-8.3 {a gain that never falls 3 dB leaves the bandwidth undecided} -body {
    set s21 [lmap s [synthetic::delay $grid 100e-12] {complex::scale $s 5.0}]
    set result [reduce_folder [reference flat s21 $s21]]
    list [expr {[dict get $result status] != 0}] [dict exists [synthetic::figures $result] bw3db_ghz] \
        [string match "*bw3db_ghz not decided*" [dict get $result stderr]]
} -result {1 0 1}

test sp-8.4 {noise data ending below 500 MHz leave both NF figures undecided} -body {
    set noise_grid [synthetic::grid 1e6 4e8 10]
    set result [reduce_folder [reference noise_short noise_grid $noise_grid \
        noise [synthetic::constant $noise_grid 3e-9]]]
    list [expr {[dict get $result status] != 0}] [dict exists [synthetic::figures $result] nf_500m_db] \
        [dict exists [synthetic::figures $result] nf_max_db]
} -result {1 0 0}

test sp-8.5 {noise data starting above 100 MHz leave the NF maximum undecided} -body {
    set noise_grid [synthetic::grid 2e8 2e10 10]
    set result [reduce_folder [reference noise_late noise_grid $noise_grid \
        noise [synthetic::constant $noise_grid 3e-9]]]
    list [expr {[dict get $result status] != 0}] [dict exists [synthetic::figures $result] nf_500m_db] \
        [dict exists [synthetic::figures $result] nf_max_db] \
        [string match "*nf_max_db not decided*outside the data*" [dict get $result stderr]]
} -result {1 1 0 1}

test sp-9.1 {SIGNOFF_DIR names the run folder, and --dir overrides it} -body {
    set env(SIGNOFF_DIR) [reference environment]
    set from_environment [synthetic::run sp.tcl]
    set env(SIGNOFF_DIR) [file join $env(SIGNOFF_DIR) nowhere]
    set overridden [synthetic::run sp.tcl --dir [reference environment]]
    set missing [synthetic::run sp.tcl]
    unset env(SIGNOFF_DIR)
    list [dict get $from_environment status] [dict get $overridden status] \
        [expr {[dict get $missing status] != 0}] [dict get $missing stdout]
} -result {0 0 1 {}}

test sp-9.2 {an unknown argument fails} -body {
    set result [synthetic::run sp.tcl --dir [reference arguments] --corner tt]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
} -result {1 {}}

# curves for plots, from a reduced folder
proc curves {directory name} {
    reduce_folder $directory
    set channel [open [file join $directory $name] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list [lindex $lines 0] [lmap line [lrange $lines 1 end] {regexp -all -inline {\S+} $line}]
}

proc row_at {rows f} {
    foreach row $rows {
        if {abs([lindex $row 0] - $f) < 1e-5 * $f} {
            return $row
        }
    }
    error "no row at $f Hz"
}

test sp-10.1 {single pole: curves file header and one row per frequency} -body {
    lassign [curves [reference curves_single] sp_curves.txt] header rows
    list $header [expr {[llength $rows] == [llength $grid]}] [lsort -unique [lmap row $rows {llength $row}]]
} -result {{# frequency_hz s21_db s21_phase_deg s11_db s22_db group_delay_ps} 1 6}

test sp-10.2 {single pole: curves at 100 MHz} -body {
    set s22 [synthetic::constant $grid {0.05 0.0}]
    lassign [curves [reference curves_values s22 $s22] sp_curves.txt] header rows
    lassign [row_at $rows 1e8] f s21_db phase s11_db s22_db delay
    list [synthetic::close_to $s21_db [expr {20.0 * log10(5.0 / sqrt(1.0 + (1e8 / $pole) ** 2))}] 1e-4] \
        [synthetic::close_to $phase [expr {-atan(1e8 / $pole) * 180.0 / $pi}] 1e-4] \
        [synthetic::close_to $s11_db -20.0 1e-4] [synthetic::close_to $s22_db [expr {20.0 * log10(0.05)}] 1e-4] \
        [synthetic::close_to $delay [expr {[pole_delay 1e8] * 1e12}] [expr {0.001 * $tau * 1e12}]]
} -result {1 1 1 1 1}

test sp-10.3 {S21 phase is unwrapped past -180 degrees} -body {
    lassign [curves [reference curves_delay s21 [synthetic::delay $grid 100e-12]] sp_curves.txt] header rows
    synthetic::close_to [lindex [row_at $rows 1e10] 2] -360.0 0.001
} -result 1

test sp-10.4 {noise figure file on the noise grid} -body {
    set s21 [lmap s [synthetic::delay $grid 100e-12] {complex::scale $s 5.0}]
    lassign [curves [reference curves_noise s21 $s21] sp_nf.txt] header rows
    list $header [llength $rows] [lsort -unique [lmap row $rows {format %.4f [lindex $row 1]}]]
} -result {{# frequency_hz nf_db} 44 2.7855}

test sp-10.5 {a noise grid outside the S-parameter grid writes no NF file and fails} -body {
    set late [synthetic::grid 2e7 2e10 50]
    set directory [reference curves_late grid $late \
        s11 [synthetic::constant $late {0.1 0.0}] s21 [synthetic::pole $late 5.0 1.5e9] \
        s12 [synthetic::constant $late {0.001 0.0}] s22 [synthetic::constant $late {0.1 0.0}]]
    set channel [open [file join $directory sp_nf.txt] w]
    puts $channel "# stale"
    close $channel
    set result [reduce_folder $directory]
    list [expr {[dict get $result status] != 0}] [file exists [file join $directory sp_nf.txt]] \
        [file exists [file join $directory sp_curves.txt]] \
        [string match "*sp_nf.txt not written*" [dict get $result stderr]]
} -result {1 0 1 1}

# band-pass behind a termination: S21 = 5 (j f / fl) / (1 + j f / fl) / (1 + j f / fh)
set wide [synthetic::grid 1e4 2e10 50]
set low_corner 3e5
proc band_pass {f} {
    global low_corner pole
    set x [expr {$f / $low_corner}]
    set high [complex::divide {5.0 0.0} [list 1.0 [expr {$f / $pole}]]]
    complex::multiply $high [complex::divide [list 0.0 $x] [list 1.0 $x]]
}
proc band_pass_db {f} {
    expr {20.0 * log10([complex::magnitude [band_pass $f]] / 1.1)}
}

# the -3 dB point below 100 MHz, by bisection on the analytic response
proc band_pass_lower {} {
    set target [expr {[band_pass_db 1e8] - 3.0}]
    set a 1e4
    set b 1e8
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($a * $b)}]
        if {[band_pass_db $middle] > $target} {
            set b $middle
        } else {
            set a $middle
        }
    }
    expr {sqrt($a * $b)}
}

proc pins_reference {name s21} {
    set directory [synthetic::folder $name]
    synthetic::sp_files $directory $::wide [synthetic::constant $::wide {0.1 0.0}] $s21 \
        [synthetic::constant $::wide {0.001 0.0}] [synthetic::constant $::wide {0.1 0.0}]
    synthetic::run sp.tcl --dir $directory --pins 1
}

set band [pins_reference band [lmap f $wide {band_pass $f}]]

test sp-11.1 {band-pass: pin figures printed with the others} -body {
    list [dict get $band status] [lsort [dict keys [synthetic::figures $band]]]
} -result {0 {bw3db_ghz delta_max gd_mean_ps gd_var_ps k_min nf_500m_db nf_max_db pin_bw3db_ghz pin_gain_100m_db pin_lf3db_mhz s11_max_db s21_100m_db s22_max_db}}

test sp-11.2 {band-pass: pin gain is vout over vin, not over half the emf} -body {
    synthetic::close_to [figure $band pin_gain_100m_db] [band_pass_db 1e8] 0.001
} -result 1

test sp-11.3 {band-pass: lower -3 dB point} -body {
    set expected [expr {[band_pass_lower] / 1e6}]
    list [synthetic::close_to [figure $band pin_lf3db_mhz] $expected [expr {0.005 * $expected}]] \
        [expr {abs([figure $band pin_lf3db_mhz] - $low_corner / 1e6) < 0.02 * $low_corner / 1e6}]
} -result {1 1}

test sp-11.4 {band-pass: upper -3 dB point of the pin gain} -body {
    set expected [figure $band bw3db_ghz]
    synthetic::close_to [figure $band pin_bw3db_ghz] $expected [expr {0.002 * $expected}]
} -result 1

test sp-11.5 {a response with no lower corner in the sweep prints none and fails} -body {
    set flat [pins_reference flat [synthetic::pole $wide 5.0 $pole]]
    list [expr {[dict get $flat status] != 0}] [dict exists [synthetic::figures $flat] pin_lf3db_mhz] \
        [dict exists [synthetic::figures $flat] pin_gain_100m_db] \
        [string match "*pin_lf3db_mhz not decided*down to the first point*" [dict get $flat stderr]]
} -result {1 0 1 1}

test sp-11.6 {--pins takes 0 or 1 only} -body {
    set result [synthetic::run sp.tcl --dir [reference pins_option] --pins yes]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
} -result {1 {}}

synthetic::cleanup
cleanupTests
