set terminal pngcairo size 900,600 font "sans,9" noenhanced
set output "doc/eye.png"
eye(range, millivolts) = sprintf("build/datasheet/eye/tt.%s.%d.txt", range, millivolts)

# best phase and inner height from reduce/eye.tcl, written by the datasheet
load "build/datasheet/eye/marks.gp"

set multiplot layout 2,2 title "Eye through the Verilog-A model at tt fitted parameters, make eye" font "sans,10"
set xrange [-400:400]
set xtics 100
set grid xtics ytics
set xlabel "time from the middle between crossings (ps)"
set ylabel "differential load voltage (mV)"
unset key
set style arrow 1 nohead dt 2 lw 1.5 lc rgb "#c0392b"

set title sprintf("high range, 40 mVpp EMF, inner height %.2f dB over EMF/2", height_hi_40)
set arrow 1 from best_hi_40, graph 0 to best_hi_40, graph 1 as 1
set label 1 "best phase" at best_hi_40 - 8, graph 0.5 right tc rgb "#c0392b"
plot eye("hi", 40) using 1:2 with lines lw 0.6 lc rgb "#1f4e9a"

set title sprintf("high range, 100 mVpp EMF, inner height %.2f dB over EMF/2", height_hi_100)
set arrow 1 from best_hi_100, graph 0 to best_hi_100, graph 1 as 1
set label 1 "best phase" at best_hi_100 - 8, graph 0.5 right tc rgb "#c0392b"
plot eye("hi", 100) using 1:2 with lines lw 0.6 lc rgb "#1f4e9a"

set title sprintf("low range, 40 mVpp EMF, inner height %.2f dB over EMF/2", height_lo_40)
set arrow 1 from best_lo_40, graph 0 to best_lo_40, graph 1 as 1
set label 1 "best phase" at best_lo_40 - 8, graph 0.5 right tc rgb "#c0392b"
plot eye("lo", 40) using 1:2 with lines lw 0.6 lc rgb "#2e8b57"

set title sprintf("low range, 100 mVpp EMF, inner height %.2f dB over EMF/2", height_lo_100)
set arrow 1 from best_lo_100, graph 0 to best_lo_100, graph 1 as 1
set label 1 "best phase" at best_lo_100 - 8, graph 0.5 right tc rgb "#c0392b"
plot eye("lo", 100) using 1:2 with lines lw 0.6 lc rgb "#2e8b57"

unset multiplot
