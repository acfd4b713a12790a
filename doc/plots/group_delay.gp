set terminal pngcairo size 900,420 font "sans,9" noenhanced
set output "doc/group_delay.png"
curves(corner, range, temp) = sprintf("build/datasheet/curves/%s_%s_%d_curves.txt", corner, range, temp)
load "build/datasheet/labels.gp"

set multiplot layout 1,2 title "Group delay of S21, extracted layout, signoff sim sp at tt, ss_hot and ff_cold, each with --at temp=-20,27,105" font "sans,10"
set xlabel "frequency"
set ylabel "group delay (ps)"
set logscale x
set xrange [0.999e7:1.001e10]
set yrange [0:250]
set xtics ("10 MHz" 1e7, "100 MHz" 1e8, "1 GHz" 1e9, "10 GHz" 1e10)
set grid xtics ytics
set key bottom left

# the specification's band, 50 MHz to 1 GHz
set arrow from 5e7, graph 0 to 5e7, graph 1 nohead dt 3 lc rgb "#808080"
set arrow from 1e9, graph 0 to 1e9, graph 1 nohead dt 3 lc rgb "#808080"

# tt at 27 C bold, ss and ff thin, dashed at -20 C
set title "high range"
plot curves("tt", "high", 27) using 1:6 with lines lw 2.5 lc rgb "#1f4e9a" title label_tt.", 27 C", \
     curves("ss_hot", "high", -20) using 1:6 with lines lw 1.2 dt 2 lc rgb "#c0392b" title label_ss_hot.", -20 C", \
     curves("ss_hot", "high", 105) using 1:6 with lines lw 1.2 lc rgb "#c0392b" title label_ss_hot.", 105 C", \
     curves("ff_cold", "high", -20) using 1:6 with lines lw 1.2 dt 2 lc rgb "#8e44ad" title label_ff_cold.", -20 C", \
     curves("ff_cold", "high", 105) using 1:6 with lines lw 1.2 lc rgb "#8e44ad" title label_ff_cold.", 105 C"

# two 100 nF coupling networks into 100 ohm add fc / (2 pi f^2) each
set title "low range"
unset key
set label "the rise below 50 MHz is the bench's 100 nF coupling" at 1.2e7, graph 0.06 font "sans,8"
plot curves("tt", "low", 27) using 1:6 with lines lw 2.5 lc rgb "#1f4e9a", \
     curves("ss_hot", "low", -20) using 1:6 with lines lw 1.2 dt 2 lc rgb "#c0392b", \
     curves("ss_hot", "low", 105) using 1:6 with lines lw 1.2 lc rgb "#c0392b", \
     curves("ff_cold", "low", -20) using 1:6 with lines lw 1.2 dt 2 lc rgb "#8e44ad", \
     curves("ff_cold", "low", 105) using 1:6 with lines lw 1.2 lc rgb "#8e44ad"

unset multiplot
